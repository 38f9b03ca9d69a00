# Theta-port design notes

Each design failure met while building the macro: what was seen, its cause, and the fix. Figures name
the run that made them (command, corner, date). Where the plan was changed, the reason is given here.

## Changes to the plan

- **Read latches** (the plan: open while CLK is low): open only while CLK and CLK_D are both low, so a new
  RE or RA reaches the read decoder and RLE only after the read word line and the RD latch enable have
  closed (second review, case 1; measured as `gap_rlatch_ns`).
- **Write pulse**: timed from the read-latch gate LG (= !CLK & !CLK_D) through delay chains that reset one
  gate after LG falls, not from CLK delayed through the chains (the failure at ss -40 C below).
- **Pattern order** (the plan: row k read while its inverse goes into a row already read): each row is
  rewritten with its own inverse while the next row is read, downwards, then with its word again while
  the inverses are read, upwards (second review, case 2; `measure/pattern_def.py` gives the reason and
  the DR5 argument).
- **Access budget at ss -40 C**: measured 3.16 ns against the plan's 2.8 ns (limit 4.0 ns). The steps
  (`signoff sim signoff/theta_port.toml pattern --corner ss --at vdd=1.62 --at temp=-40 --at tck_ns=10`,
  the command of `make sim CORNER=ss`, with bounce, 2026-12-25 13:00 UTC): CLK pin to REN at 50 % 0.92 ns
  (budget 0.6 ns for the clock buffer and the REN gate), REN to RWL at 90 % 1.19 ns (budget 0.8 ns),
  RWL to the sense output at 50 % 0.68 ns (0.8 ns), sense output to RD at 50 % 0.37 ns (0.6 ns). The
  kit's clock buffer and AND gate and the decoder at 1.32 V are slower than the plan guessed from
  Liberty; the read row is faster.

## Failures and fixes

### Read row and decoders (first cut)

- **PMOS leakage in standby.** The first cut of `rf_rcol`, `rf_predec` and `rf_wlnor` used L = 0.15 um
  PMOS. At ff 85 C such a device leaks about 57 nA per um of width against about 0.13 nA/um at
  L = 0.2 um (block decks `tests/cases/blocks/rcol_standby_ff.sp`, `dec_standby_ff.sp`, ngspice 45,
  2026-12-25), so the wide NOR and driver PMOS alone would have taken several uA of the 15 uA standby
  row. Fix: every PMOS that is off in standby at L = 0.2 um; only the precharge PMOS, which is on in
  standby, keeps L = 0.15 um. Decoder standby after the fix: 5.3 nA (`dec_standby_ff.sp`, ff 1.98 V
  85 C, 2026-12-25).
- **RD latch as a transmission gate.** A pass-gate latch between the sense inverter and the RD driver
  loaded the sense output and let the driver's gate float for a moment at RLE's edges. Fix: a clocked
  inverter (RLE at the rail end of the stacks, SO nearest the output) and a clocked feedback inverter
  from RD that is off while RLE is high, so the open latch never fights itself.
- **Slow NOR rise in the word-line decoder at ss.** The series PMOS of `rf_wlnor`'s NOR2 set the WL
  rise at ss -40 C bounced. Fix: the NOR PMOS widened to 4 um (L = 0.2 um); decoder EN to WL 90 %
  0.88 ns rise at ss -40 C bounced, 0.41 ns at tt (`tests/cases/blocks/dec_delay_ss.sp`,
  `dec_delay_tt.sp`, 2026-12-25). The 0.8 ns budget step is still exceeded at ss by 0.08 ns; the whole
  access at ss is what the `read_access` row judges.

### Logic

- **Kit delay cell that ngspice cannot simulate at ss -40 C.** `sky130_fd_sc_hd__dlygate4sd3_1` holds a
  pfet_01v8_hvt of W 0.42, L 0.5 whose ss model bin fails ngspice's parameter check at -40 C. Fix: the
  phase generator's delays are `clkdlybuf4s50_1` and `clkdlybuf4s25_1` cells.

### Whole macro (the `pattern` bench at tt 85 C, run folder of `signoff sim signoff/theta_port.toml pattern --corner tt`, 2026-12-25)

- **Bitlines released while the write word line was still open (DR2).** With WEND outlasting WEN by
  two delay cells (about 0.45 ns), the drivers released WBL/WBLB 0.21 ns *before* WWL fell below 10 %
  (gap_wwl_release_ns = -0.21), so the cell just written saw a 6T read. Cause: the word line's fall
  took 0.78 ns from WEN at 50 %, against 0.18 ns for its rise: the predecoder's EN pull-up PMOS
  (1 um) charged four NOR inputs, and the WL driver's NMOS (2.5 um) was a fifth the strength of its
  12 um PMOS. Fix: EN pull-up PMOS 3 um in `rf_predec`, WL driver NMOS 5 um and its first stage PMOS
  3.4 um in `rf_wlnor`, and a third delay cell in the WEND chain.
- **Precharge still on when RWL opened.** PRE_B reached 90 % only 0.096 ns before the read RWL
  reached 10 % (the window asks 0.1 ns). Cause: PRE_B drives 16 precharge gates (about 100 fF) from a
  nor2_4 and a clkinv_8. Fix: nor2_8 and clkinv_16; the access path is not slowed.

- **Write pulse swallowed at ss -40 C under the bounce.** `signoff sim signoff/theta_port.toml pattern
  --corner ss --at vdd=1.62 --at temp=-40 --at tck_ns=10` (the command of `make sim CORNER=ss`,
  2026-12-25 12:40 UTC)
  read 276 of 560 bits wrong: every bit that should read 1 read 0 (access_one_ns = 10, a whole cycle),
  because no write had taken place. WEN opened WWL for only about 0.5 ns, and WEND rose 0.7 ns after WWL
  had closed, to 1.1 V. Cause: WEN and WEND were timed by CLK delayed, both edges, through chains of
  five and eight kit delay cells; the rising edge crossed the chains during the read phase, under the
  bounce (1.32 V across the rails), where a `clkdlybuf4s50_1` takes 2.29 ns against 0.64 ns at 1.62 V
  (ss -40 C, a three-cell deck run by hand, 2026-12-25), so it reached the write gates well inside the
  low phase. Fix: the write pulse is timed from LG (the read-latch gate, !CLK & !CLK_D) alone, in the
  low phase: LG_W = LG & (LG delayed by t_w) ends WEN, LG_E = LG & (LG_W delayed by t_e) ends WEND, and
  both fall one gate after LG at CLK rise. `tests/cases/logic/logic_ss_bounce.sp` (ss -40 C, bounce,
  ngspice 45, 2026-12-25): t_d 1.31 ns, WEN 1.66 ns wide, WEND 3.25 ns wide (cut by the next CLK rise,
  1.5 ns after WEN has fallen); at tt (`logic_tt.sp`): WEN 0.99 ns, WEND 1.91 ns.

### Defined start of the macro benches (the design review, DR11)

- **The pattern began from a failed operating point.** ngspice's operating point before the `pattern`
  transient had every cell at Q = QB = 0.35 V (the design review, DR11), so the first 16 writes landed on
  cells with no state. Fix: every macro bench starts from `.ic` on each cell's Q and QB with `uic` (no
  operating point), from one generator, `scripts/gen_ic.py`, into included files (`benches/*_ic.inc`,
  rebuilt and compared by `make rebuilt` and the sign-off's `[[rebuilt]]`); in `pattern` each row starts
  as the inverse of the first word written into it, so every write of the pattern is a flip.
- **A write before edge 0.** The first run with that start (`signoff sim signoff/theta_port.toml pattern
  --corner tt`, its tt 5 ns run, 2026-12-25 18:13 UTC) printed `cells_flipped_both = 0`: from all nodes
  at 0 V the logic's write-enable flop came up holding 1, and the low phase before edge 0 made a real write
  pulse that opened WWL15 to 1.87 V (every other WWL rose to 0.29 V for a few hundred ps while the
  decoders powered up), so no row's start could be taken as known. Fix: the start files also clear that
  flop (`.ic` on its slave node, its inverse and its output), and `measure/pattern.py` no longer infers
  the start from the word lines: the bench saves every cell's Q and a row counts as started only if each
  of its cells holds its start at edge 0. Check: the same deck cut at 4 ns (ngspice by hand in a copy of
  that run folder, 2026-12-25 18:16 UTC): WWL15 at most 0.31 V before edge 0, every row holding its start;
  WEN still peaks at 1.1 V for about 1 ps at t = 0, the power-up of its and3b with its inputs at 0 V.

### The decode bench and its planted faults (DR2, DR5)

- **The same write before edge 0 in `decode`.** The first `decode` run (`signoff sim
  signoff/theta_port.toml decode --corner tt`, 2026-12-25 17:55 UTC) counted one wrong cycle, the
  power-up: WWL15 open from 0.7 to 1.7 ns, before edge 0, from the write-enable flop that came up holding 1
  (the bullet above). Fix: the same start file (`benches/decode_ic.inc` clears that flop). Rerun (same
  command, 18:22 UTC): wrong_cycles 0, wl_wrong_cycles 0, bit_errors 0 of 256, gap_release_ns 0.786
  (row: at least 0.1); no operating point (skipped by `uic`).
- **Planted faults**, each a patch of `tests/faults/` applied with `patch -p1` to a copy of the project, and
  the same command run in that copy (2026-12-25, 18:22 and 18:27 UTC): DR2 (the drivers' enable taken
  from WEN in place of WEND) gives gap_release_ns -0.250: the bitline driven low passes 10 % 0.25 ns before
  WWL is below 10 % (bit_errors 0 at tt: the cells held), so `decode_release` fails. DR5 (the write
  decoder with row 5's select wired onto row 6's) gives wrong_cycles 2 (no WWL at address 5; WWL5 and
  WWL6 at address 6) and bit_errors 16 (row 5 read back as its start word 0xAAAA), so `decode_errors`
  fails (and `decode_release`, -10 ns: the write to address 5 opens no WWL).
- **Run times**, one core each, two at once on the 8-core machine with other runs beside them: the clean
  `decode` run 4 min 48 s, DR2 4 min 36 s, DR5 4 min 43 s; the two faults together 9 min 19 s.

### RD moves only when its bit does (the design review, DR10)

- **RD glitched on every read of the bit read before.** The first cut's RD latch in `rf_rcol` was
  transparent while RLE was high, and RLE opens one gate after CLK rise while RBL is still precharged: the
  latch passed SO = 0 and every RD holding 1 that read 1 fell to 0 V, then rose again once RBL had
  discharged (the design review, DR10: 1.043 mW at tt in `power` with an all-ones row read every cycle,
  against the 1.0 mW row). Cause: the latch was enabled from the clock alone, not from the sense having
  resolved.
- **First fix tried, rejected: the whole latch opened late.** RLEQ = RLE AND (a replica column's sense
  output through two inverters), a NAND and a driver into the 16 latch enables, the latch unchanged.
  Single-column deck (one read column, the replica column and 13 more latch loads, ss -40 C, 1.62 V,
  bounced, ngspice 45 run by hand, 2026-12-25): no dip, but RD of a 1 reached 50 %
  2.23 ns after RWL at 90 % and RD of a 0 3.26 ns, against 1.08 ns for the first cut's 1: the replica path
  took 0.9 ns after SO, and the first cut's 0 path (RLE's inverter, 0.42 um, into a 1.26 um clocked PMOS
  driving the 6 um driver gate) had been hidden by an early RLE. About 5.3 ns of access at ss: over the
  4.0 ns row.
- **Fix: a latch that a 1 sets at once and that clears only once a replica column has resolved.** In
  `rf_rcol` the set path (SO high, RLE high) pulls LB low and RD high as soon as the sense fires, as
  before; the clear path (SO still low, RLEQB low) pulls LB high only once RLEQB falls; the feedback from
  RD that holds LB low is cut by RLEQB, the one that holds it high by SO, so neither fights a path that
  is driving. A 1 read after a 1 never clears. RLEQB comes from `rf_rrep`, the replica column: rf_rcol's
  precharge, keeper and skewed sense on RBLR, which carries 16 `rf_repcell` (the bitcell's read stack
  with its stored node tied to VDD, one a row at column 16, the far end of the RWL) and RBL's wire, and
  RLEQB = NAND(RLE, SOR). The clear path is 4.0 um PMOS (1.26 um took 1.3 ns to raise LB at ss), the
  NAND's NMOS 4.0 um and its RLE PMOS 8.0 um (RLEQB closes 0.55 ns after RLE at ss against 0.9 ns with
  4.0 um). With RE low there is no RWL and RLE stays low, so RLEQB stays high and RD holds (DR3; the
  pattern's RE-low cycle after the all-ones read). The RLEQB wire (85 um, 17 fF) and RBLR's (15.08 fF)
  are in `rf_core`'s estimated loads; RWL is one cell longer (95 um, 19 fF).
- **Margin** on the drawn core's loads (tests/cases/blocks/rrep_margin_{ss,sf,tt,ff}.sp with RBL 18.49 fF, the
  largest of the 16 read bitlines, on each read column, RBLR 16.88 fF and RLEQB 35.96 fF: each the sum of every
  capacitor touching the net in the extraction of `make extract`, 2026-12-26 13:15 UTC, lumped to VSS; ngspice
  45 run by hand through `python3 tests/cases/blocks/rrep_margin_mc.py DECK [--seeds 1-30] --out RUN`, two runs
  at once, bounced by 0.15 V on each rail). so_to_q is SO at 50 % in a column reading a 1 after a 0 to RLEQB at
  50 %; dip is the largest fall of RD, rd_min its lowest level, both in % of the swing, in the read of a 1 after
  a 1 (the figure that fails when the replica is too fast). Nominal (2026-12-26 13:17 UTC for sf, 13:25 to 13:26
  UTC for ss, tt, ff): ss 1.62 V -40 C so_to_q 187 ps, dip 0.072 %, rd_min 99.93 %; sf 1.62 V -40 C 159 ps,
  0.070 %, 99.93 %; tt 1.8 V 27 C 116 ps, 0.100 %, 99.90 %; ff 1.98 V -40 C 67 ps, 0.114 %, 99.89 %. Mismatch,
  30 seeds (`--seeds 1-30`, the kit's `_mm` section and `.option seed=N`, every device drawn, replica included):
  ss -40 C (13:17 to 13:22 UTC) so_to_q 152 +/- 70 ps, least 20 ps (seed 27), largest dip 0.085 %, lowest rd_min
  99.915 %; sf -40 C (13:22 to 13:25 UTC) 142 +/- 40 ps, least 70 ps (seed 27), largest dip 0.075 %, lowest
  rd_min 99.925 %. No seed dips RD by more than 0.09 %. The drawn RBL now carries more than RBLR (18.49 against
  16.88 fF; both 15.08 in the first cut), so the replica resolves earlier against the read column: at ss the
  margin's mean is 2.2 sigma, which under a normal draw leaves about 1.4 % of columns with RLEQB falling before
  SO (not seen in the 30 seeds). RLEQB may lead SO by far more: the nominal ss deck with the column reading a 1
  after a 1 given a heavier RBL (24 to 72 fF in place of 18.49, copies run by hand, 2026-12-26 13:28 to 13:29
  UTC), its SO rising 139 ps before RLEQB falls to 806 ps after: dip 0.03 % at -139 ps, 0.35 % at 187 ps, 1.07 %
  at 345 ps, 0.99 % at 500 ps, then 69 % at 653 ps and 104 % at 806 ps (the clear path needs about 0.6 ns to
  flip RD). The margin to the 10 % row is thus about 0.5 ns of RLEQB's lead at ss -40 C: the seeds' mean so_to_q
  (152 ps) lies 9 sigma (70 ps) from it. The block deck's dips (at most 0.09 % at sf -40 C) do not account for
  the pattern's 1.06 % at sf -40 C; that dip's source was not looked for here. The first cut's figures
  (estimated loads, 2026-12-25 18:30 UTC): SO to RLEQB nominal 0.18, 0.11 and 0.06 ns at ss, tt and ff, under
  mismatch 202 +/- 53 ps at ss (least 103), 118 +/- 21 at tt (20 seeds), 65 +/- 11 at ff, largest dip 0.16 %,
  and a read stack with both thresholds raised 200 mV (5 sigma) dipped RD 5.7 % at ss. One ff sample (seed 14)
  then came out with every cell at Q = 0, its operating point failed (the tool notes, ngspice): the decks start
  from `.ic` with `uic` since.
- **Results.** `signoff sim signoff/theta_port.toml pattern --corner ss --at temp=-40 --at tck_ns=10`
  (2026-12-25 18:48 UTC): bit_errors 0 of 560, cells flipped both ways 256, access
  3.71 ns (a 0, cleared by RLEQB; a 1 3.26 ns, against 3.16 ns in the first cut; steps of the 1: CLK to REN
  0.92, REN to RWL 1.20, RWL to SO 0.73, SO to RD 0.40 ns), rd_dip_pct 0.92 (row: at most 10), gaps
  pre_rwl 1.68, rle_pre 0.55, rwl_wwl 1.14, wwl_release 1.14, wwl_waddr 1.85, rlatch 0.64 ns. The same
  command with `--corner ff` (18:47 UTC): bit_errors 0, access 1.04 ns, rd_dip_pct
  0.39, gaps pre_rwl 0.40, rle_pre 0.18 (0.38 ns in the first cut: RLEQB closes after RLE), rwl_wwl 0.50,
  wwl_release 0.39, wwl_waddr 3.45, rlatch 0.26 ns. At ff 85 C (`--corner ff --at temp=85 --at tck_ns=10`,
  19:13 UTC): bit_errors 0, rd_dip_pct 0.40, gap_rle_pre 0.21 ns, every other gap
  0.28 ns or more. At tt -40 C with the 5 ns cycle (`--corner tt --at temp=-40 --at tck_ns=5`,
  19:13 UTC): bit_errors 0, access 1.68 ns, rd_dip_pct 0.52, every gap 0.27 ns or more.
  `signoff sim signoff/theta_port.toml power --corner tt`
  with the bench's new data (row 15 = 0xFFFF read every cycle, every write
  flipping its row, 18:24 UTC): 0.892 mW (row: at most 1.0), first and last 8 cycles 0.892 and 0.895 mW;
  RD stayed at 1.80 V over the 16 cycles measured.
- The access at ss is now set by the clear of a 0 (3.71 ns, 0.29 ns under the row); the plan's budget
  gave 0.6 ns from the sense to RD, and the clear takes about 0.9 ns from SO (RLEQB 0.2 ns, LB and RD
  0.7 ns at the bounced 1.32 V). A 6.0 um clear path with a 6.0 um NAND took 0.1 ns off the 0 and put
  0.06 ns on the 1 and 0.14 ns on RLEQB's closing at ss (the single-column deck): not taken.
- **`rbl_hold`'s trip servos settle later.** `signoff sim signoff/theta_port.toml rbl_hold --corner ff`
  (2026-12-25 19:06 UTC) stopped in its post script: "replica 1's servo does
  not hold its sense output at mid-rail". Cause: SO now also drives the 4.0 um clear-path PMOS (1.26 um
  before), so the servos that hold SO at mid-rail settle more slowly: their RBL still moves by 0.37, 1.13
  and 4.60 mV after 6 ns (the script's SETTLE; it allows 1 mV), by 0.01, 0.04 and 0.30 mV after 10 ns.
  Fix (in `measure/rbl_hold.py`): read the servos from 10 ns. With that on a copy of the script, the same
  raw file gives trips of 1023.2 and 993.1 mV (nominal and bounced rails), margin_mv 798.6 and
  margin_min_mv 789.3 (rows: at least 150). `standby` at ff (`signoff sim signoff/theta_port.toml standby --corner ff`, same date):
  0.119 uA against 0.063 uA in the first cut (rows: at most 15 and 5), the clear-path and NAND devices'
  leakage.

### The drawn core (`layout/`, `make layout`)

- **Stale cells read back.** A second build in the same folder read the previous build's `.mag` files back
  and placed every cell twice (Magic reported 7,905 problems). Fix: `layout/rf_core.tcl` deletes
  `build/layout/*.mag` and `*.ext` before it draws.
- **Fingered series devices failed LVS.** MCP1 and MCP2 of the RD stage (4.0 um each, in series) were
  drawn as two fingers each with separate middle nodes; netgen merges parallel devices but not parallel
  series stacks. Fix: the middle nodes are contacted and joined (CP in `rf_rcol`, NX in `rf_rrep`).
- **Strap rails out of date.** The rail positions in `rf_core.tcl` were a copy of those in
  `rf_rcol.tcl`; when the read column's rows moved they left thin met1 slivers (rule m1.1). Fix: the rail
  positions are defined once, in `rf_rcol.tcl`.
- **Poly contact too close to p diffusion.** The kit asks 0.235 um there (0.19 um to n diffusion): the
  cell's pfet row moved up 0.05 um.
- **Sizes** (`make layout`, 2026-12-25 19:05 UTC): cell 2.77 x 5.32 um = 14.7 um2 (the plan: about 22 um2);
  core 50.29 x 107.4 um, 5,407.4 um2 by the sign-off's figure `rf_core.area_um2` (the plan: 6,500 um2),
  with the replica column and the read row. `signoff run signoff/rf_core.toml` (2026-12-25 19:35 UTC):
  SIGNOFF PASS (drc, lvs, pex, and `core_rwl_rd` at tt, ss and ff).
- **Extracted line capacitance against the first cut's estimates** (`build/extracted/rf_core.spice`, all
  wire capacitance of the net to every other net, 2026-12-25; estimates of `scripts/gen_core.py`, 0.2 fF/um
  on a 5.0 x 4.4 um cell): RBL 22.5 fF (estimate 15.08), WBL 16.4 to 17.7 fF (16.08), WBLB 14.0 to 18.0 fF
  (16.08), RWL 12.9 fF (19), WWL 14.6 fF (18), RBLR 19.0 fF (15.08), RLEQB 57.8 fF (17). RBL is half again
  the estimate and RLEQB over three times (a full-width met1 line and a met2 track in every read column);
  the word lines are shorter than estimated (the cell is 2.77 um wide, not 5.0). The schematic that the
  sign-off run simulates still carries the estimates (`signoff/pending`, `extracted_signoff`).
- **Two binding rows miss on the extracted core (open).** `make pex-pattern CORNER=ss` (ss 1.62 V -40 C,
  bounced, 2026-12-25 20:10 UTC): read access 4.17 ns against the 4.0 ns row (3.71 ns on the schematic).
  Cause: the drawn RBL carries 22.5 fF against the 15.08 fF estimate, so RWL to SO takes 0.94 ns against
  0.73, and the access is set by the clear of a 0 (RLEQB from the replica, then LB and RD at the bounced
  1.32 V: SO to RD 0.54 ns); a 1 takes 3.56 ns. `signoff sim signoff/theta_port_pex.toml power` at tt
  (19:33 UTC): 1.022 mW against the 1.0 mW row (0.892 mW on the schematic): 16 read bitlines of 22.5 fF and
  the replica's discharged every cycle with the all-ones data, and RLEQB's 57.8 fF. Not fixed yet; both
  stand in `signoff/pending` (`extracted_signoff`) with these figures. Levers seen: a shorter RBL in the
  drawing (its met1 runs the full read-row height past the read column), a faster clear path (a 6 um clear
  took 0.1 ns off on the schematic), RLEQB on a narrower wire.
- **Probing the extracted core (tool).** The sign-off maps a probe written as in the schematic,
  `v(xdut.x1.n)`, onto the extraction's flat name `xdut.x1_n` only where the deck instantiates the drawn
  cell itself: the macro decks reach rf_core one level down (`xdut.xcore.xc0_0.q`), and there the `.ic`
  and `.save` names were left as written, so ngspice stopped with ".ic syntax error" (the pattern through
  `signoff/theta_port_pex.toml` at ff, 2026-12-25 18:35 UTC; a direct instance in `benches/core_read.sp`
  was mapped). Fix in the project: `scripts/gen_core.py` writes rf_core flat with the extraction's names
  (Xc3_5's Q is `xc3_5_q`), and the decks and scripts probe those names, which exist in both netlists.

- **Read bitline and RLEQB redrawn for their load (issue 6).** The first drawing gave each RBL 22.5 fF, 8.1
  of them from WBL and WBLB beside it in met2 over 107 um, and RLEQB 57.8 fF, 17.5 of them from the 16 SO
  tracks beside its met2 track in each read column. Fix: RBL runs alone in met2 (0.62 um from the cell's
  centre, near its drain), WBL in met3 and WBLB in met4 on the cell's edges (the rf_core ports WBL and WBLB
  are labelled on met3 and met4); RLEQB runs on two met4 rails across the read row, each over its clear-path
  gates' contacts, with no track down the column; XMFN2 is contacted right under its row. The read stack, the
  cell's tap edges, the read column's tap strip, its four-finger p row and the RLEQB rails are procs drawn
  once and used by rf_repcell and rf_rrep too. After (`make layout`, 2026-12-25 23:37 UTC; the sum of every
  capacitor touching the net in the sign-off's extraction): RBL 17.7 to 18.5 fF (22.5 before), RBLR 16.9
  (19.0), RLEQB 36.0 (57.8), WBL 14.2 to 16.5, WBLB 12.8 to 16.5, RWL 11.9 (12.9), WWL 14.0 (14.6), PRE_B
  13.7, RLE 15.5; all wiring 1,628 fF (1,702). `signoff run signoff/rf_core.toml` (23:36 UTC): SIGNOFF PASS,
  `core_rwl_rd` 0.449/0.654/0.329 ns at tt/ss/ff (0.486/0.706/0.357 before); the bench now also reads a 0
  after the 1s, and RWL to RD of that 0 (the RLEQB clear) is 0.634/0.921/0.475 ns (0.676/0.976/0.507 on the
  old drawing, `signoff sim signoff/rf_core.toml core_read --corner C`, 23:19 to 23:33 UTC). Cell and core
  area unchanged.
- **The goals of 16 fF for RBL and 25 fF for RLEQB were not reached.** A minimum-width met2 RBL alone in the
  array still takes about 1.0 fF a row (0.33 to substrate and rails, 0.19 to the neighbouring RBLs, 0.15 to
  the write bitlines, 0.14 to the RWL), and the read column's track 3.5 fF; about 1.8 fF a column of RLEQB
  is the clear-path gates' own poly, contacts and via pads (0.45 of it XMCP2's poly over the n-well).
  Remaining levers: a shorter cell; row pairs sharing the read drain (the drain sits 0.72 um from the shared
  VSS edge, behind the p tap and the VSS rail, so it needs a new bottom half of the cell); a redrawn XMCP2
  row. Tried and dropped (each by `make layout`, 2026-12-25): RBL in met3 over the cell's centre, 20.9 fF
  (the neighbouring RBLs on met3 added 2.4 fF on each side); alternating met3 and met4 columns, 1 fF less
  for a second cell drawing; RLEQB rails in met3, 41.4 fF against 39.2 in met4; XMCP2's fingers contacted
  one by one and joined in met1, 0.6 fF more on RLEQB; WBLB in met4 over the cell's centre, no gain on RBL.
- **Via1 on the narrowed RBL track had no met2 cover** (m2.5, 34 marks): the read column's RBL track went
  from 0.26 to 0.14 um. Fix: a met2 pad at each via1.
- **li over the moved RLEQB poly contact** (li.5): keeping 0.17 um of li from the LB contact left 0.075 um of
  li over the contact on one side. Fix: the contact moved 0.005 um lower, 0.08 um on both sides and 0.205 um
  to the diffusion.

### Periphery wire loads, read path and power (issue 6, 2026-12-25)

- **Periphery wire loads.** The undrawn periphery now carries estimated wire loads, lumped at the far end of
  each net at 0.2 fF/um as the core's, with the floorplan they assume written beside them (decoders left of
  the core, the read one against it; write drivers above the core at the column pitch; the logic at the
  top-left corner beside the driver row and the predecoders). In cells/rf_dec.spice: PX_i 74-90 um
  (14.8-18.0 fF), PY_j 26-90 um (5.3-18.0 fF). In cells/theta_port.spice: CLK 20 um 4.0 fF, REN 27 um
  5.4 fF, WEN 15 um 3.0 fF, RAQ 27 um 5.4 fF and WAQ 15 um 3.0 fF each, WDQ_j 8-50 um 1.6-9.9 fF, WEND
  50.9 um 10.2 fF, each WWL 12 um 2.4 fF, PRE_B 99.7 um 19.9 fF, RLE 94 um 18.8 fF. Cost on the schematic
  core: read access at ss 1.62 V -40 C 3.71 -> 4.07 ns (`signoff sim signoff/theta_port.toml pattern
  --corner ss --at temp=-40`, 2026-12-25 22:50 UTC; CLK to REN 1.06 ns, REN to RWL 1.42 ns); power at tt
  0.892 -> 0.929 mW. The flop clock inside the logic (clk_f) has no load yet: it is an inner net of the
  generated netlist.
- **Read access at ss -40 C missed 4.0 ns on the extracted core (4.17 ns; more with the wire loads).**
  Cause: REN sat two kit cells behind the CLK pin (clkbuf_4, then and2_2 into about 45 fF), 1.06 ns at the
  bounced 1.32 V rail. Fix: REN and RLE each one and2_4 on the CLK pin (rtl/rf_logic.sv). Block deck
  tests/cases/blocks/read_path_ss.sp: CLK to RWL at 90 % 2.47 -> 1.61 ns; nand2_4 with clkinv_8 gave
  1.26 ns but left PRE_B at 90 % only 0.19 ns before RWL at 10 % at ff 1.98 V 85 C (read_path_ff.sp;
  and2_4 0.29 ns). Macro: 3.24 ns on the schematic core (23:12 UTC), 3.66 ns on the extracted core
  (`signoff sim` of signoff/theta_port_pex.toml with the core as drawn at 19:38 UTC, `pattern --corner ss --at temp=-40 --at
  tck_ns=10`, 23:50 UTC; CLK to REN 0.43 ns, REN to RWL 1.17 ns, RWL to SO 0.88 ns, SO to RD 0.53 ns).
- **Power at tt missed 1.0 mW on the extracted core (1.022 mW, more with the wire loads).** Shares at tt
  with the wire loads (a copy of the macro with one supply a block, run by hand, schematic core, the power bench's data,
  22:50 UTC): logic 0.327 mW, core 0.315, write drivers 0.190, write decoder 0.053, read decoder 0.044.
  Causes: each write discharged one bitline of each column to 0 V and recharged it to VDD (the drivers held
  both lines high between writes), C x VDD^2 a column and write; and the drivers' enable devices put about
  200 fF on WEND. Fix (cells/rf_wdrv.sch): tristate outputs with an equaliser (a minimum transmission gate
  between WBL and WBLB, on while WEND is low), so between writes the pair floats at VDD/2 and a write lifts
  one line by VDD/2 only; enable devices 1.5 um (NMOS) and 1.0 um (PMOS). tests/cases/blocks/
  wdrv_energy_tt.sp (one column, toggling words, 100 MHz): driver 12.8 uW and its inputs 8.6 uW before,
  9.4 and 7.6 uW after. Macro after: 0.977 mW on the extracted core (00:25 UTC).
- **Equaliser, first sizing: the written cell lifted the low bitline past 10 %.** With 1.0 um stacks the
  decode bench's decode_release fell to -0.99 ns at tt (the first cut of the equaliser, 00:10 UTC): when WWL
  opens, the cell's stored 1 lifts the just-driven line to 0.18-0.19 V, which the row reads as a release.
  Fix: data NMOS 2.0 um, enable NMOS 1.5 um (0.13 V in the block deck, against 0.19 V); decode_release
  0.70 ns (00:18 UTC).
- **A release before WWL closes is less forgiving with the equaliser.** At ss -40 C with a 5 ns cycle (no
  row: the logic holds the 5 ns cycle at tt and faster only) WEND falls 1.7 ns before WWL closes; 0 bits
  wrong with the old drivers, 44 with the equaliser, whose pair at VDD/2 disturbs a cell with its WWL open
  more than two high lines did. gap_wwl_release (every corner, 10 ns) is what keeps writes safe.
- **Power-up glitch on the word lines in the decode bench (fixed in the bench's start).** With the predecoded
  lines' 15-18 fF of wire, the decode bench's power-up (uic, the supply at full value at t = 0) opened WWL0,
  RWL0 and RWL1 for about 0.1 ns (peaks 1.1-1.4 V at 0.18 ns): the lines start near 0.7 V, the selected state,
  and take 0.2 ns to rise through their pull-ups, while the NOR and driver follow at once. decode_errors read
  1 cycle at tt. Wider predecoder pull-ups (EN PMOS 3 -> 5 um, address PMOS 1 -> 2 um) only lowered the peak
  from 0.92 to 0.74 V in a block deck (rf_dec alone at tt); the same deck with the supply ramped over 1 ns
  peaks at 0.38 V, as without the wires: the glitch needs the instant supply step, which no chip makes. Fix:
  see The decode bench's start, below.
- **The decode bench's start.** The decode bench checks that no word line opens before edge 0, so it must
  begin with the macro idle, not powering up. It now starts from ngspice's operating point with the cells'
  Q and QB and the write-enable flop held by the same `.ic` (no `uic`; the `.ic` are released when the
  transient begins): CLK low, every predecoded line at its idle level, no word line above 0 V before edge 0.
  The other macro benches keep `uic`: their figures begin after edge 0 and `pattern` checks each row's start
  at edge 0, and the operating point costs about 37 s a run (90 iterations of the whole macro; `decode` cut
  to 8 ns by hand in a copy of the CI's run folder, tt, 2026-12-26 04:20 UTC: 45 s of analysis, 7.8 s of it
  the transient). A measure that this start exposed: before the first write each bitline pair floats at its
  leakage level (about 0.2 V; from uic it began at 0 V), which moves across 10 % of the swing as the bounced
  rails move, and `measure/decode.py` took that for a release (gap_release_ns -1.48 ns). The bitline driven
  low is now taken from the first sample below 10 % once the write's WWL has passed 90 % (the drivers drive
  before WWL opens; tests/test_decode_measure.py, test_floating_pair_before_the_first_write, which the old
  measure fails). `signoff sim signoff/theta_port.toml decode --corner tt` (extracted core, 2026-12-26 04:27
  UTC): wrong_cycles 0, bit_errors 0 of 256, gap_release_ns 0.702. The planted faults on this start
  (`signoff run signoff/theta_port.toml --only faults`, 04:30 to 04:38 UTC): DR2 gap_release_ns -0.312 ns,
  DR5 wrong_cycles 2 (no WWL at address 5; WWL5 with WWL6 at address 6): both caught.
- **Flop clock and hold.** The flop clock inside the logic (clk_f: 21 dfxtp_1 clock pins, about 36 fF) had
  no wire load; with its estimate (116 um, 23.2 fF, `rtl/wire_loads.txt`, added to the generated netlist by
  `scripts/netlist_logic.py --wires`) the pattern at ss 1.62 V -40 C read 238 bits wrong and flipped 50
  cells (`signoff sim signoff/theta_port.toml pattern --corner ss --at temp=-40 --at tck_ns=10`, 2026-12-26
  04:31 UTC): every write landed one row on, in the row of the next cycle's address. Cause: a hold miss at
  the write flops. The bench's inputs change 0.5 ns after its clock edge and reach the flops 0.38 to 0.47 ns
  after the macro's CLK pin; the clkbuf_4 put clk_f 0.48 ns after CLK at the bounced 1.32 V rail (the same
  run's deck cut to 26 ns by hand, clk_f saved). Fix: clk_f from a clkbuf_16 (0.29 ns; a clkbuf_8 gave 0.35
  ns). The hold margin at ss -40 C with bounce is then about 0.09 ns at the first input change (0.38 ns
  against 0.29 ns); the datasheet's hold time of WE, WA and WD is to be measured (issue 7). Cost, between
  the CI runs of fbafcd7 and 977d8be (which also changed the pattern's Newton tolerances, figures within
  12 ps): power at tt 0.920 -> 0.940 mW; read access at ss -40 C 3.536 -> 3.574 ns, CLK to REN 0.431 ->
  0.456 ns (the clkbuf_16's input and the slower CLK edge at the pin).
- **`rbl_hold` counted a CLK rise at power-up.** `signoff sim signoff/theta_port.toml rbl_hold --corner ff`
  (2026-12-26 00:57 UTC, extracted core, REN and RLE on the CLK pin) stopped in its post script: "5 CLK rises,
  expected 4". From the uic start CLK stands at 0.97 V at 0.2 ps and passes mid-rail (0.99 V at ff) upward
  before it falls low by 0.5 ns; at tt the same start stays under mid-rail (0.80 V against 0.90). An `.ic` on
  CLK and on the bench's clock buffer did not hold it (CLK at 0.97 V again after 0.2 ps; not kept). Fix (in
  `measure/rbl_hold.py`): CLK rises are counted once CLK has first been below 10 % of the supply
  (tests/cases/rbl_hold/start_glitch.json); the same raw file then gives margin_mv 807.7 and margin_min_mv
  807.2 mV (rows: at least 150).

### The macro benches' start (DR12)

- **Three macro benches powered up in the deck.** `rbl_hold`, `standby` and `power` started with `uic`: the
  cells' Q and QB from `.ic`, every other node at 0 V and the supply at full value at t = 0. In a short
  macro deck of the error model (branch issue7-wip, sf -40 C) that start opened WWL0 to 1.37 V 0.34 ns into
  the run and flipped row 0 (the design review, DR12). No chip steps its supply in zero time, and `standby`
  and `power` check no cell before their figures. Fix: the three start as `decode` does, from ngspice's
  operating point with the cells and the write-enable flop held by `.ic` (no `uic`). A supply ramp was
  not tried: with `uic` the cells' `.ic` would stand at full value across a supply still at 0 V. Each of
  the four benches now prints `wl_start_pct`: the highest WWL or RWL before the first CLK rise, in % of the
  supply (`measure/wl_start.py`, one function for all four; tests/cases/wl_start). Rows start_decode,
  start_rbl_hold, start_standby and start_power hold it to 10 % at most, at the corners each bench
  already runs. Each run logs its operating point's Newton iterations and time (`rusage` after `run`).
- **The pattern kept uic (fixed: The pattern's start, below).** The pattern checks each row's start at edge 0, so a row flipped at
  power-up cannot pass it, but DR12 asks that no macro bench start with a step of the full supply, and from
  uic its word lines do rise before edge 0 (WWL15 to 0.31 V at tt with the 5 ns cycle, 17 % of the supply:
  The defined start, above). Three attempts at the start the other four benches now have, each on a branch
  that did not land (2026-12-26): (1) `benches/pattern_ic.inc` with the idle logic's `.nodeset`, no uic,
  `signoff sim signoff/theta_port.toml pattern --corner C --at temp=T` at five conditions (16:21 UTC): the
  operating point converged directly at ss -40 C only; ff -40 C, fs 85 C, sf -40 C and tt -40 C with the
  5 ns cycle fell back on dynamic gmin stepping. (2) The same decks cut to the operating point and one
  step, with `itl1=300`, ngspice by hand (16:24 UTC): gmin stepping at all four (fs 85 C: 456 iterations,
  173 s of analysis). (3) Also a `.nodeset` of the 20 write flops' slave latches, which the start leaves
  free (16:27 UTC): direct at fs 85 C (84 iterations, 56 s), gmin stepping at ff, sf and tt -40 C. The
  other four benches run at tt 27 C and ff 85 C only; Newton's trouble is at -40 C, which only the pattern
  visits. Not taken: 11 runs with minutes of gmin stepping each would add to a CI already over its time
  (DR14). A fourth attempt found the cause (The error model, below), and a fifth the fix (The pattern's start). The ss run of attempt (1), whose operating point had converged,
  and a `make sim` run beside it were stopped by the kernel for lack of memory (too many ngspice runs at once
  on 24 GB, 16:28 UTC); no figure of theirs is kept.
- **The planted fault DR2's operating point needed gmin stepping (DR14).** `signoff sim
  signoff/theta_port.toml decode --corner tt` on a copy of the project with
  tests/faults/dr2_release_with_wen.patch applied (2026-12-26 13:15 to 13:23 UTC, 444 s wall, six other
  simulations on the machine) logged "Starting dynamic gmin stepping" and then its completion; it gave
  gap_release_ns -0.312. Cause: Newton iterations. The operating point alone (the same deck cut to one 0.2 ns
  step, `itl1=400`, `rusage`; ngspice by hand in a copy of that run folder, 13:17 to 13:27 UTC) took
  61 iterations (29.8 s) on the clean design and 117 (50.7 s) with the fault. ngspice's limit for a direct
  Newton solve is 100 (`itl1`), so the faulted run fell back on dynamic gmin stepping: about 7 minutes on
  CI's host. Every node but the held ones starts at 0 V, and Newton works through the logic's delay chains
  from there. With the fault, WEN also enables the 16 write drivers. The likely reason for the extra
  iterations is that WEN's and3b stands high in Newton's early iterates (as it does for a picosecond of a
  uic power-up, above), which enables the drivers against the held cells; this was not traced iteration by
  iteration. Holding WEN and WEND at 0 V by `.ic` is not robust: it gave 71 iterations on the fault, but the
  clean design then failed 400 and fell back on gmin stepping (209 s). Not kept. Fix: the start files of
  the four benches (`scripts/gen_ic.py`) give Newton a first guess of the logic's phase nets at their idle
  levels with CLK low (`.nodeset`, held for the first iterations only, so the operating point is the
  circuit's own). The guessed levels are those of the clean operating point found without them, each
  within 12 nV of its rail (the same by-hand deck, 13:46 UTC). With the guess, 37 iterations on both
  (18.7 s with the fault, 14.5 s clean; the same by-hand decks).
  The patches are unchanged: each applies to the new files (`patch --dry-run`). The fault still releases the
  drivers with WEN and is still caught.
- **Runs with the new start** (`signoff sim signoff/theta_port.toml BENCH --corner C`, 2026-12-26, each with
  up to six other simulations on the 8-core machine; wall time of the whole command; the operating point's
  iterations and seconds from the run log; figures against the README's Results):
  `decode` tt 13:27 to 13:33 UTC: 371 s, operating point 37 iterations in 23.9 s, no gmin or source
  stepping; wrong_cycles 0, bit_errors 0 of 256, gap_release_ns 0.702 (0.702), wl_start_pct 0.0082.
  `decode` tt with the DR2 patch, 13:27 to 13:33: 340 s, 37 iterations in 14.8 s; gap_release_ns -0.311:
  caught (row: at least 0.1). `decode` tt with the DR5 patch, 13:44 to 13:49: 340 s,
  37 iterations in 13.8 s; wrong_cycles 2: caught (row: at most 0).
  `rbl_hold` ff 13:41 to 13:44: 157 s, 48 iterations in 20.0 s; margin_mv 807.30 (807.32), margin_min_mv
  806.85, wl_start_pct 0.0012. Before the `.nodeset` was added (cells held only, 13:23 to 13:26): 179 s,
  73 iterations in 31.5 s, margin_mv 807.35.
  `standby` ff 13:35 to 13:37: 126 s, 48 iterations in 19.7 s; idd_ua 0.1144 (0.1565), wl_start_pct 0.0024.
  `power` tt 13:35 to 13:40: 301 s, 38 iterations in 15.1 s; avg_mw 0.9376 (0.94017), wl_start_pct 0.0093.
- **`standby` read 27 % lower.** The old figure held the uic power-up's charge. The same ff deck was run
  from 95 to 100 ns with every node saved, once with the old start (`uic`) and once with the new one
  (ngspice by hand in a copy of the run folder, 13:41 to 13:43 UTC). From uic, the series nodes of the
  word-line NORs' pull-up stacks (NS) in rows 5 to 7 and 9 to 11 of both decoders stood at 2.08 V at
  100 ns: 0.1 V above the 1.98 V supply, still falling about 0.3 mV a nanosecond. The new start had them at
  their leakage level, 1.92 V, and other stack nodes of the predecoders differed by up to 0.21 V. Current
  from 95 to 100 ns: 0.134 uA from uic, 0.109 uA from the operating point. The new figure is the idle
  macro's. Both meet the rows (at most 15 uA, stretch 5 uA).
- **`power`'s three averages do not nest (open, found in the runs above).** In the `power` run at tt above the
  whole-window average (0.93758 mW) lies below both of its halves (0.93853 and 0.94088 mW), which cannot be
  for windows that tile; the run log shows ngspice's `meas ... avg` taking the whole window to 175 ns, not to
  the 174.7 ns the deck asks. The same raw file integrated by trapezoids in Python (by hand, 2026-12-26
  13:50 UTC) gives 0.93657 mW over 14.7 to 174.7 ns, between its halves (0.93466 and 0.93848). The bench's
  figure is thus 0.1 % above the integral; both meet the 1.0 mW row. Not changed yet: the
  bench's figure is the higher of the two, so the row is judged on the safe side.

### The pattern's start (DR12)

All runs of this section: the `pattern` deck as `signoff sim signoff/theta_port.toml pattern --corner tt --at
temp=27` writes it, cut to the operating point and one 1 ps step (`.tran 1p 2p`), the corner's model header and
supply put in by hand, ngspice 45 by hand with the run folder's `.spiceinit`, up to six at once on the 8-core
machine (2026-12-26, 22:12 to 22:50 UTC); times are wall times of the whole deck (about 16 s of it expansion and
parsing), iterations are the operating point's (ngspice's total less the transient's).

- **The idle macro's states were left to Newton.** From uic the pattern's flops and latches took whatever state
  the power-up left them in. From an operating point they take whatever state Newton lands in: with CLK low the
  20 write flops' slave latches (WAQ, WDQ) and the 16 RD latches hold, and nothing in the deck says what. At
  27 C the operating points of the tt, ff and sf models (each at 1.8 V) came out in different states: WDQ and
  WAQ, so the write drivers' data and the predecoders, and the RD latches differed, 414 to 433 nodes by more
  than 5 % of the supply. So no one guess could serve every corner. Fix: the pattern's start file holds these
  states as it holds the write-enable flop (scripts/gen_ic.py, STATE_LINES: each write flop's Q low, each RD
  latch's LB high so RD low). The read address latches are open with CLK low and follow their pins.
- **A guess of the whole periphery, scaled to the supply.** With the states held, the 27 C operating points of
  the three models agree within 0.14 of the supply on every node (the nodes that differ are leakage-set
  internal nodes of stacks). `benches/pattern_guess.inc` is Newton's first guess of every macro node that the
  start file does not hold, as its fraction of the supply at tt 1.8 V 27 C (`{f*vdd}`), written by
  scripts/gen_guess.py from a run of `benches/pattern_guess.sp` (the pattern's bench circuit, now
  `benches/pattern_bench.inc`, at its operating point) that `make rebuilt` makes through `signoff sim` (about
  40 s) and CI compares. With it the operating point converges directly at tt, ss, sf and fs at -40 C (30 or 31
  iterations, 36 to 41 s) and at ff, fs and sf at 85 C (15 to 17 iterations, 28 to 47 s).
- **ff -40 C (1.98 V) does not converge directly.** With the tt 27 C guess, Newton's direct solve failed and
  dynamic gmin stepping, ngspice's next step, had not ended after 7.8 minutes (stopped); with the converged tt
  -40 C operating point as the guess, none had ended after 6.8 minutes, and with FN held (below) and `itl1=400`,
  none after 7.6 minutes (each stopped). ngspice's transient operating point (optran: the circuit integrated with its sources
  at their values until it settles, then solved, the held nodes held throughout), reached directly with
  `gminsteps=0 srcsteps=0`, converged in 2 min 40 s, but left each RD latch's FN at 2.8 V, above both rails:
  FN lies between MFN2 (on, from LB) and MFN1 (off), and at -40 C both currents are far below the bench's
  current tolerance (`abstol=1e-9`), so the solver may leave it anywhere. Every other node was within 0.01 V of
  the guess. Fix: FN is held as well, at 0.7 of the supply (its level at the other corners: 0.63 to 0.76), and
  the pattern goes from a failed direct solve straight to optran: 3 min 11 s at ff -40 C (464 iterations),
  against 36 s where Newton converges directly. Which nodes stall the direct solve at ff -40 C was not found:
  a run with optran cut to 2 ps after the direct solve also converged, so the direct solve's start is what
  fails, not the point.
- **What the pattern prints.** `measure/pattern.py` now also prints wl_start_pct (measure/wl_start.py); rows
  start_pattern (both temperatures, every corner) and start_pattern_200mhz (the 5 ns run) hold it to 10 %.
- **Whole runs with the new start** (`signoff sim signoff/theta_port.toml pattern --corner C --at temp=-40 --at
  tck_ns=10`, ss, ff and tt at once, one a core, 2026-12-26 22:51 to 23:12 UTC), against the same runs in the CI
  of 4508eb7 (from uic): 0 bits wrong, 256 cells read and flipped both ways, as before. ss: access 3.5738 ->
  3.5722 ns, every window within 5.6 ps, the slowest 1's steps within 13.3 ps (step_ren_rwl; at ss -40 C the
  time-step control's own scatter moves such figures by tens of ps from cycle to cycle: Where the pattern's time
  goes, below); ff: every figure within 0.8 ps; tt: within 1.5 ps. wl_start_pct 0.00005 % (ss), 0.0020 % (ff),
  0.00001 % (tt): no word line moves before edge 0, where from uic WWL15 had reached 17 %. Operating point: 30
  Newton iterations at ss and tt; at ff, 464 through optran. ngspice's analysis time 1,008 s (ss), 1,203 s (ff)
  and 1,053 s (tt), three runs at once.

### `make sim` showed a core that is not signed off (DR13)

- **The specification's command simulated the pre-layout core.** `make sim` ran the pattern with
  `--schematic`, so rf_core came from `cells/rf_core.spice`, which since the core was drawn carries no wire
  loads (the extraction adds them; LVS refuses ideal capacitors in the reference). A user read an access at
  ss 1.62 V -40 C of 2.808 ns against the 3.574 ns that the sign-off measured on the extracted core (the
  design review, DR13). Cause: the target was written before the core was drawn and was not moved with the
  sign-off. Fix: `make sim` builds the extraction (`make extract`, about 11 s) and runs the same `signoff sim`
  as the sign-off's `pattern` rows, on the extracted core; `make sim SCHEMATIC=1` keeps the pre-layout view
  and prints, before and after its figures, that rf_core runs without its wires. `make sim SCHEMATIC=1
  CORNER=ss VDD=1.62 TEMP=-40` (commit 0d9fe2e, 2026-12-26 13:41 to 13:57 UTC, 15 min 33 s on one core):
  access_ns 2.8077, RWL to SO 0.444 ns, 0 bits wrong, every window 0.81 ns or more.
  `make sim CORNER=ss VDD=1.62 TEMP=-40` (the tree of commit bbfb829, 2026-12-26 16:30 to 16:47 UTC, 1,007 s
  on one core): access_ns 3.5738, RWL to SO 0.816 ns, rd_dip_pct 0.991, every figure equal to the CI run of
  that commit at ss -40 C.

## Run times (DR7)

- ngspice's subcircuit expansion of this macro (about 3,500 kit devices) takes about 11 s under
  signoff's start-up file (`ngbehavior=hsa`); without it (a plain `ngspice -b` on a copy of the run
  folder with no `.spiceinit`), the same deck took 330 s to expand, since each device's binned model
  cards are then kept for every instance. Run the benches through `signoff sim`, or copy the run
  folder's `spice/.spiceinit` beside a deck run by hand.
- **One `pattern` run on one core**: 15 min 11 s wall, 906 s of CPU, 2.9 GB (`make sim`, tt 1.8 V 27 C,
  2026-12-25 12:20 UTC, with one other ngspice run on the machine); 13 min 28 s at tt, 13 min 47 s at
  ss -40 C, 12 min 19 s at ss 85 C and 13 min 7 s at ff 85 C (`signoff sim ... pattern --corner C
  --at temp=T`, 2026-12-25 13:00 UTC, five runs at once on an 8-core machine). The plan's budget of
  6 minutes is not met. The run takes 14,718 time points over 510 ns; ngspice's own account of the
  first 40 ns (`rusage all`): 20,452 equations, 69 % of the time in device evaluation, 14 % in
  factoring, 28 % of the time points rejected.
- **Time-step control** (the first 220 ns of the tt pattern, compared with the whole tt run above at
  every 90 % crossing of every saved node; ngspice run by hand in a copy of the run folder,
  2026-12-25): trapezoidal with `trtol=1` (the sign-off's setting) is the reference; a 0.5 ns step
  limit in place of 0.2 ns took as long (390 s) and moved crossings by up to 19 ps; Gear with
  `trtol=1` took 539 s (14 ps); Gear with the default `trtol` took 254 s but moved WEND's edges by
  96 ps, too much against windows of 100 ps. Earlier (first cut, 2026-12-25): the default `trtol=7`
  with trapezoidal moved edges by 30 to 60 ps against a 20 ps step limit; `trtol=1` stayed within 7 ps.
  So the sign-off keeps `trtol=1`, and the run time is what the 3,500 devices cost.
- **One `cell_hold` run on one core**: 0.99 s wall, 0.76 s of CPU (`taskset -c 5 signoff sim
  signoff/theta_port.toml cell_hold --corner tt --samples 0 --at temp=85 --at vdd=1.62`,
  2026-12-25); the plan's budget is 3 s. The 600 mismatch runs of `make mc` took 3 min 52 s with two
  commands at once (2026-12-25).
- **CI total**: 4,965 s (83 minutes) for `bash .ci/run` on a clean clone of commit d5bd472 with an
  empty HOME, held to 2 cores (`taskset -c 0,1`), 2026-12-25 14:02 UTC: 12 macro transients (five
  corners at -40 and 85 C, and tt with a 5 ns cycle), 600 mismatch runs, `rbl_hold`, `standby`, `power`,
  pytest and the rebuilt views; SIGNOFF OPEN, exit 0. The limit is 120 minutes. `pattern_tt` is judged
  on the tt runs at -40 and 85 C that binding row 1 makes anyway, which saves a thirteenth transient.

- **The extracted core, and why the sign-off run stays on the schematic.** The first 60 ns of the tt
  85 C pattern with the 5 ns cycle (its run folder's deck with `.tran` cut to 60 ns, ngspice 45 by hand on
  one core each, the two at once, 2026-12-25 19:27 UTC): 182 s with the schematic core, 263 s with the
  extracted one (1.45 times). ngspice's own account (`rusage all`, the same decks, 19:32 to 19:48 UTC,
  with other runs on the machine, so the seconds are longer than those above): the same steps, 3,065 and
  3,050 time points of which 784 and 785 rejected, so the extraction adds no time steps; 20,624 against
  21,054 equations, but 143,232 against 190,970 non-zeroes (the extraction's 9,621 capacitors, and 2,398
  devices against 2,312: fingers drawn as devices), matrix load 138 against 225 s and factoring 23 against
  61 s. Whole runs: the pattern at ff 1.98 V 85 C on the extracted core went over the bench's 20-minute
  time-out at -40 C (now 45 minutes, a time-out only). With 12 macro transients of 12 to 15 minutes on the
  schematic, 1.45 times as long puts CI on 2 cores past its 110 minutes, so the sign-off run (CI) still
  judges the schematic with estimated loads and `signoff/theta_port_pex.toml` runs the same benches on the
  extraction (`signoff/pending`, `extracted_signoff`). Not tried yet: merging the extraction's coupling
  capacitors to ground, which would change what is signed off, and fewer drawn fingers.
- **Run time of the whole machine's load.** Several helpers' runs at once on the 8-core machine (up to ten
  ngspice runs, about 3 GB each) slowed each run by up to 1.7 times against the figures above, and one ran
  out of memory (the kernel stopped an ngspice run at 19:34 UTC); timings here are from runs with at most
  four at once unless said.

- **CI total, this design**: 6,651 s (111 minutes) for `bash .ci/run` on a clean clone of commit b599ae2
  with an empty HOME, held to 2 cores (`taskset -c 0,1`), 2026-12-25 20:01 UTC: exit 0, SIGNOFF OPEN for
  `theta_port` (spec 6,029 s, faults 266 s) and SIGNOFF PASS for `rf_core` (its three `core_read` runs
  332 s). Over the 110 minutes that CI on a 2-core machine allows. The pattern pairs took 13 to 14 minutes
  at tt, ss and ff, 22 minutes at sf and 28 at fs (each pair two runs at once, one a core); the sf and fs
  runs store no more time points than the others (13,255 to 15,042 rows against 14,718 at tt in the first
  cut), and over their first 80 ns sf and tt take the same time, 2,563 and 2,824 time points, 11,796 and
  12,087 iterations (`rusage all` on copies of the CI's run folders cut to 80 ns, ngspice by hand on one
  core each, 21:26 UTC): where the extra time falls is not found yet. Saving every cell's Q (256 more
  vectors) costs nothing measurable (the first 60 ns of the tt 5 ns pattern with and without: 240 and
  245 s, 21:12 UTC).

- **The sf and fs runs are not slower on a core of their own.** The same sf and tt patterns (10 ns,
  -40 C), each alone on a core of its own (`taskset -c 6` and `-c 7 signoff sim signoff/theta_port.toml
  pattern --corner sf|tt --at temp=-40`, 2026-12-25 22:46 to 23:01 UTC,
  with up to five other ngspice runs on the other cores): sf 858 s, tt 894 s. The pattern's time points are
  spread evenly over the run at every corner (40 ns bins of the CI's raw files: 906 to 1,235 points each,
  no dense stretch). So nothing in the sf and fs corners is slow. The likely cause in CI: while its sf and
  fs pairs ran (20:46 to 21:33 UTC), other ngspice runs on the machine (by hand, not held to other cores)
  could take turns on the two cores CI was held to; this was not proven by a rerun of the whole CI. The
  next CI timing is made with nothing else on its cores.
- **The extraction's small couplings cost the extracted run its extra time.** ngspice's account of the first
  60 ns of the tt 85 C pattern with the 5 ns cycle (each deck by hand on one core, `rusage all`, two at a time,
  2026-12-25 22:52 to 23:00 UTC, rf_core as drawn at commit d747cd7): Magic's extraction as it is (9,621
  capacitors, 8,669 of them couplings between signal nets): 221 s, matrix load 133 s, factoring 43 s; the
  same with the 7,057 couplings under 0.1 fF moved to ground at both ends (2,595 capacitors;
  `scripts/pex_reduce.py`): 171 s, load 109 s, factoring 23 s; the schematic core with estimated loads:
  169 s. Time points and iterations are the same in all three (2,265 to 2,324 accepted, 784 to 830
  rejected): each coupling adds two off-diagonal entries to the matrix and fill-in to its factors, which
  the grounded capacitors do not. The moved couplings are 196 fF of Magic's 1,016 fF of couplings; no net
  loses capacitance (a moved coupling counts on both sides). The share moved, by net: RBL 10 %, RWL 19 %,
  WBL and WBLB 18 to 22 %, WWL 35 % (many crossings of a few aF each), each cell's Q and QB 24 to 27 %,
  RLEQB, RBLR, SO and the RD latch under 4 %; every RBL-to-RBL (0.16 fF), RBL-to-WBL/WBLB (3.8 and
  4.4 fF) and RWL-to-RBL (0.14 fF) coupling stays. The sign-off therefore simulates rf_core from this
  reduced netlist (`extracted` in signoff/theta_port.toml; `make extract`); it holds all of Magic's
  capacitance, as the sign-off asks of a project's own netlist.
- **The reduced netlist against Magic's whole extraction, on one macro run each.** The pattern at ss
  1.62 V -40 C with bounce (`signoff sim` of signoff/theta_port.toml's benches with rf_core from the drawing
  of 23:13 UTC, the same geometry as the committed one, once with Magic's netlist as it is and once with the
  reduced one as `extracted`, 2026-12-25 23:34 UTC,
  each on a core of its own, with the periphery as it stood then): access 3.5324 and 3.5345 ns, the 1 read
  2.9437 and 2.9412 ns, RWL to SO 0.824 and 0.819 ns, rd_dip_pct 0.989 and 0.991, every window within 6 ps
  of the other (gap_rle_pre 0.683 and 0.686 ns); 0 bits wrong and 256 cells flipped both ways in both. Run
  time 21 min 40 s and 16 min 2 s.

- **CI total, the extracted sign-off**: 7,293 s (122 minutes) for `bash .ci/run` on a clean clone of commit
  fbafcd7 with an empty HOME, held to 2 cores (`taskset -c 0,1`) with no other simulation on those cores,
  2026-12-26 01:15 UTC: exit 2, SIGNOFF FAIL (the DR5 fault refused; spec OPEN) for `theta_port`, SIGNOFF PASS for `rf_core`. The pattern pairs
  (two runs at once, one a core) took 16 to 20 minutes at every corner, sf and fs included (tt 01:20 to 01:40,
  ss to 01:56, ff to 02:15, sf to 02:33, fs to 02:52 UTC), against 13 to 14 minutes for the schematic pairs
  of the first cut's CI; the time points are about as many (15,397 at tt -40 C against 14,666), so each
  point costs more. The run ended SIGNOFF FAIL: the sign-off refused the planted fault DR5, whose row
  (`decode_errors`) fails on the clean design too (its power-up glitch, above), and no pending row named the
  fault; the row `theta_port:faults:dr5_wwl_alias` was added after the run. Which part of the change makes
  each time point cost more (the extraction's devices and its 979 kept couplings, the periphery's gates and
  loads, or two runs sharing memory) was not found; the bullets below give where the time goes now and what
  cut it, and that the same work varies by a fifth with the host's load.

- **CI total, commit 977d8be**: 6,536 s (109 minutes) for `bash .ci/run` on a clean clone of commit 977d8be
  with an empty HOME, held to 2 cores (`taskset -c 0,1`) with nothing else running on the machine,
  2026-12-26 05:26 to 07:18 UTC: exit 0, SIGNOFF OPEN for `theta_port` (spec 23 of 24, `model_access`
  pending; faults 2 of 2 caught) and SIGNOFF PASS for `rf_core`. Pytest, the build and the rf_core sign-off
  342 s (its three `core_read` runs 154 to 166 s each, two at once, against about 92 s each one at a time
  in the CI of fbafcd7: `-j 2` saved nothing there), spec 5,812 s, faults 378 s. The pattern runs, two at a
  time: tt -40 C 1,096 s, tt 85 C 964, ss 979 and 848, ff 933 and 807, sf 1,061 and 943, fs 1,005 and 901,
  tt with the 5 ns cycle 744; 10,281 s of core time against 11,727 s in the CI of fbafcd7 (12 % less);
  `decode` 330 s, `power` 271, `rbl_hold` 139, `standby` 106, the 600 mismatch runs 197 s on both cores.
  Within the 110 minutes by one: a slower host or one more macro run puts it over (the model's bench, issue 7,
  is to simulate a few read cycles of the macro at each corner).
- **Where the pattern's time goes, and what was cut (2026-12-26).** The first 60 ns of the tt 85 C pattern
  (10 ns cycle), from the CI's run folder of fbafcd7 (the extracted core), ngspice 45 by hand, each deck
  alone on a core of its own (`taskset -c 4..7`, four at once, 04:24 UTC), `rusage all`: 2,047 time points
  (512 of them rejected), 8,334 Newton iterations, 114 s of analysis, 13 ms an iteration, 70 % of it loading
  the devices (about 3,900 kit devices: the extracted core 2,398, the logic about 830, decoders, drivers and
  the bench's input buffers the rest; the kit's model cards set rbodymod = 1 and a drain and source sheet
  resistance, which give each device internal nodes: 21,000 equations). Accepted points cluster where the circuit moves: 100 a cycle in the 2 ns
  after CLK rise (the read), 150 from CLK fall to 3.8 ns after it (the write, WEND's delay chain), and the
  0.2 ns step limit in the quiet rest. Tried on that slice: `itl4=40` no change (the rejections are the
  truncation error's, not Newton's); `bypass=0` 137 s (the sign-off's bypass saves 20 %); `trtol=2` 83 s but
  WEND's falling edges moved 40 to 52 ps, `trtol=3` 70 s and 86 ps (rejected, as Gear was: windows are judged
  at 0.1 ns); Newton tolerances of 50 uV and 1 nA (`vntol=5e-5 abstol=1e-9`, HSPICE's ABSV and ABSI) 109 s;
  the step limit at 1 ns 111 s; both 102 s (1,461 accepted, 510 rejected, 7,875 iterations), every crossing
  of every saved node at 10, 50 and 90 % within 8.3 ps (WEND) except the power-up glitch before edge 0. Whole
  runs with and without both (`signoff sim signoff/theta_port.toml pattern --corner C --at temp=-40 --at
  tck_ns=10`, each on a core of its own with up to six other runs on the machine, 04:31 to 04:52 UTC): ff
  1,249 -> 1,104 s, every printed figure within 1.5 ps (access 1.0184 and 1.0183 ns, gap_rle_pre 0.2326 and
  0.2316 ns); ss 1,202 -> 1,072 s, every figure within 12 ps (gap_wwl_release 1.0318 and 1.0199 ns, the
  largest; access not measured in that pair: both runs had the hold miss of Flop clock and hold, the same
  circuit in each). The `pattern` bench takes both (`.options` and `.tran` in benches/pattern.sp), and so do
  the two other macro benches of many cycles, `decode` and `power` (17 cycles each; checked below); the
  sign-off's options (`trtol=1`, the time-step control) and `rbl_hold`, `standby`, `cell_hold`,
  `cell_write` and `core_read` are unchanged. With the flop clock's fix the three runs (ss and ff -40 C,
  tt with the 5 ns cycle; 04:55 to 05:14 UTC, three at once, one a core, nothing else on the machine) took
  1,128, 1,122 and 885 s: 0 bits wrong, 256 cells flipped both ways, access 3.574 ns at ss -40 C. Tried
  as well, on the 60 ns slice with both settings: `xmu` 0.45, 0.4 and 0.3 (trapezoidal damped towards
  backward Euler): 1,418 to 1,437 accepted points against 1,461, no faster (05:20 UTC). That slice with both
  settings took 102 s at 04:24 and 126 s at 05:20 UTC, four decks at once each time: this machine is a
  virtual one, and the same work varies by a fifth with the host's load.
- **Run time and the machine's load.** The same decks take longer when the other cores are busy: the tt
  -40 C pattern took 894 s alone on a core with up to five other ngspice runs on the machine (2026-12-25),
  1,167 s in CI's pair on cores 0 and 1 (fbafcd7), and the ss and ff runs above 1,072 to 1,249 s with six
  others. The cores share one 32 MB L3 cache and the memory; each run holds about 3 GB. The final CI
  timing is made with nothing else running on the machine.

- **CI total, commit bbfb829**: 6,673 s (111 minutes) for `bash .ci/run` on a clean clone of commit bbfb829
  with an empty HOME, held to 2 cores (`taskset -c 0,1`) with nothing else running on the machine,
  2026-12-26 14:26 to 16:17 UTC: exit 0, SIGNOFF OPEN for `theta_port` (spec 27 of 28, `model_access` pending;
  faults 2 of 2 caught) and SIGNOFF PASS for `rf_core`. Pytest, the build and the rf_core sign-off 313 s, spec
  6,027 s, faults 338 s. The pattern runs, two at a time: tt -40 C 1,092 s, tt 85 C 955, ss 1,007 and 878, ff
  1,065 and 912, sf 1,088 and 972, fs 953 and 866, tt with the 5 ns cycle 802; 10,590 s of core time against
  10,281 s in the CI of 977d8be (the same benches: the pattern was not changed in between, so about 3 % is
  the host). `decode` 340 s, `power` 304, `rbl_hold` 166, `standby` 141 (each now with its operating point,
  37 to 48 Newton iterations, no gmin stepping), the faulted `decode` reruns 329 and 332 s (37 iterations
  each). Over the project's 95 minutes by 16: `signoff/pending`, `run_time`.

- **CI total, with the model and the logic's bench and flow in** (the datasheet's timing benches are not run by
  it): 6,278 s (105 minutes)
  for `bash .ci/run` on a clean clone of commit 4508eb7 with an empty HOME, held to 2 cores (`taskset -c 0,1`),
  nothing else running, 2026-12-26 19:28 to 21:13 UTC: exit 0, SIGNOFF PASS for `theta_port` (spec 38 of 38,
  5,676 s; faults 294 s) and for `rf_core`; the pre-phase (pytest, the rebuilt views with the logic's flow, the
  layout and the rf_core sign-off) 314 s. The 11 pattern runs took 723 to 958 s each (two at a time, one a core;
  tt -40 C the slowest, tt with the 5 ns cycle the fastest), against 802 to 1,092 s in the CI of bbfb829 with the
  same deck and the same figures: the same work on a machine with nothing else on it this time. The model bench
  108 to 174 s a corner (644 s for five), decode 305 s, power 294 s, rbl_hold 142 s, standby 111 s, the logic's
  bench 3 s and its flow 72 s. Within the 110 minutes the model issue set; over the project's 95 (`signoff/pending`,
  `run_time`).

- **CI total, the pattern from its operating point**: 7,905 s (132 minutes) for `bash .ci/run` on a clean clone of
  commit b3775f3 with an empty HOME, held to 2 cores (`taskset -c 0,1`), nothing else running, 2026-12-26 23:12 to
  2026-12-27 01:25 UTC: exit 0, SIGNOFF PASS for `theta_port` (spec 40 of 40, 7,116 s; faults 383 s) and for
  `rf_core` (spec 298 s); the pre-phase with the new pattern_guess run about 406 s. The 11 pattern runs took 904 to
  1,302 s each (two at a time, one a core; fs 85 C the fastest, ff -40 C, with its transient operating point, the
  slowest), 11,549 s of core time, against 723 to 958 s in the CI of 4508eb7 four hours earlier, where the pattern
  started from uic. The same work: the runs take no more time points from the operating point (ss and ff -40 C by
  hand: 13,962 and 14,738 accepted against 14,064 and 14,843 from uic). What the start itself costs was measured on
  a 60 ns slice (the tt 5 ns deck of this CI cut to 60 ns with `rusage all`, once as it is and once with the held
  states and the guess taken out and `uic` put back; each on a core of its own, both at once, 2026-12-27 01:29 UTC):
  196 s against 183 s, 13,543 iterations against 13,873, device load 139 against 125 s, the same fill-in; some of
  it the operating point's iterations, which cost far more each than a transient's (about half a second each in the
  op-only decks of The pattern's start, above, against about 10 ms), the rest not found. The slice deck of 2026-12-26 (Where the pattern's time goes, below) took 158 s alone
  on core 0 at 01:26 UTC, within the 151 to 175 s it took then. So the machine does not run one deck slower than it
  did, but CI's two runs at a time took a fifth to a third longer than four hours before: the host's load, which
  no run here controls. Over the project's 95 minutes and, in this run, over CI's 120 (`signoff/pending`,
  `run_time`).

### Where the pattern's time goes (DR14)

The aim (the design review, DR14): each `pattern` run 20 % shorter, with no corner, temperature or case lost and
`trtol=1` kept; a change is taken only if every 10/50/90 % crossing of every saved node on the 60 ns slice moves
by at most about 10 ps and every figure of a whole run stays within 12 ps and the same bit counts, against the
committed bench at the same corner. **Not met: nothing found cuts 20 %, and nothing was taken.** The committed
bench and `make extract` are unchanged; the finger merge was tried on a copy of `scripts/pex_reduce.py` and not
kept.

- **The slice.** The deck of `signoff sim signoff/theta_port.toml pattern --corner tt --at temp=85 --at
  tck_ns=5` (commit 07eddbc, 2026-12-26 13:16 UTC; the run was stopped once its folder was written), `.tran` cut
  to 60 ns (12 cycles), `rusage all`, ngspice 45 by hand with the folder's `.spiceinit` beside the deck, each
  deck on a core of its own (`taskset -c N`). Seconds below are compared only between decks run at the same
  time, since the committed deck itself took 151, 163, 168 and 175 s at four times of the afternoon.
- **What a time point costs.** The committed deck (13:17 UTC, with two whole runs and other helpers' runs on the
  machine): 175 s of analysis (192 s in all: expansion 15.5 s, parsing 5.1 s); 3,332 time points, 2,469 accepted
  and 863 (26 %) rejected; 13,352 Newton iterations (4.0 a point), 13 ms each; 21,592 equations, 151,150
  non-zeroes; device load 119 s (68 %), factoring 26 s (15 %), solving 5.6 s, truncation error 5.3 s. The 4,016
  kit FETs by block: the extracted core 2,398 (60 %), the logic 860 (21 %; its 21 flops 504), the two decoders
  368 (9 %), the 16 write drivers 224 (6 %), the bench's input buffers 166 (4 %: 26 `buf_2` and the clock's
  `clkbuf_4`). Each FET brings five internal nodes (the kit's `rbodymod = 1` and its drain and source sheet
  resistance), so the equations are mostly the devices' own; ngspice holds 2.9 GB a run, 640,180 deck lines
  after expansion (the kit's FET wrappers copy their model cards for each instance).
- **Where the points fall.** Accepted points of that slice by time after CLK rise (cycles 3 to 12): 206 a cycle:
  54 in the first 0.75 ns (steps of 13 to 14 ps: the read, the clock tree, the bounce ramp, the inputs' edges),
  37 in the next 1 ns, 6 from 1.75 to 2.5 ns (steps of 86 to 190 ps) and 110 from CLK fall to the next rise (the
  write; at 5 ns WEND's delay chain reaches into the next cycle). The whole ss -40 C run (below): 274 accepted a
  cycle; the write's chain keeps steps at 20 to 100 ps up to the next CLK rise, so the 1 ns step limit is never
  reached in a cycle at ss. The slice's deck with the 10 ns cycle, cut to 32 ns and every node saved (13:40
  UTC): 35 points from 7.5 to 8.25 ns after CLK rise (WEND's chain and the decoders), 18 in the next 1 ns (the
  write drivers' release) and 2 from 9.25 to 10 ns, the pattern's only quiet stretch at tt. The circuit moves in
  nearly every step.
- **Breakpoints (lever b).** Each cycle has eight: CLK's ramp at +0 and +0.1 ns, the inputs' ramp at +0.5 and
  +0.6 ns, the bounce ramp's end at +1 ns, and the same three at CLK fall and +1 ns after it. After each, the
  step falls from 6 to 30 ps to 2 to 3.5 ps (ngspice takes a tenth and the first order) and doubles back in 3 to
  4 points. The inputs already switch together (gen_stim writes every pin's edge at the same time); the bounce
  and clock share their corners at CLK rise and fall. Tried: the rails and the 26 inputs as B sources with the
  same waveforms (`pwl(time, ...)`, and the PULSE written with `floor`; equal to the PULSE within 1e-15 V on a
  small deck) but no breakpoints of their own, the clock's kept: 2,316 accepted (-6 %), 921 rejected (+7 %),
  13,071 iterations (-2 %); with merged fingers, run beside the same without (13:36 UTC, three decks at once):
  148.1 s against 144.7 s, 12,987 against 13,384 iterations. No time saved (the steps cut at the corners come
  back as rejections where a step runs into an edge); WWL7's fall moved 11.1 ps. Dropped.
- **Fingers (lever a).** 68 transistors of the core's read columns and replica are drawn as 2 to 4 fingers (86
  devices). Merged into one instance each with `m` and the fingers' junction areas and perimeters averaged (sums
  kept; a copy of `pex_reduce.py` that merges them; netgen matched the merged netlist against the sign-off's extraction,
  2,396 devices each): 2,312 devices in the core, 21,162 equations, 13,384 iterations (+0.2 %); 144.7 s against
  151.3 s for the committed deck beside it (13:36 UTC, -4.4 %). Every crossing on the slice within 11.0 ps
  (WWL7's fall at 42.8 ns, after WEN's fall 9.9 ps). Whole runs (`signoff sim signoff/theta_port.toml pattern
  --corner ss|ff --at temp=-40 --at tck_ns=10`, a core each, 2026-12-26 13:46 UTC, three at once with a second
  run of the committed bench at ss beside them): ss 891 s against 918 s (-2.9 %), ff 930 s (the committed
  bench's ss and ff took 1,050 and 1,058 s at 13:17 UTC, two at once with other helpers' runs on the machine,
  not beside these). ff: 0 bits wrong, every figure within 1.4 ps (access 1.0251 and 1.0250 ns). ss: 0 bits
  wrong of 560, 256 cells read both ways and 256 flipped, access 3.5738 and 3.5729 ns, but gap_wwl_waddr 1.6970
  -> 1.7105 ns (+13.5 ps), step_ren_rwl -10.8 ps and gap_rwl_wwl -10.2 ps: over the 12 ps. Not taken.
- **Bench buffers (lever a).** Four groups of three WD pins carry the same level in every cycle (WD0, 5, 10;
  WD1, 6, 11; WD2, 7, 8; WD3, 4, 9); one `buf_2` with `m=3` driving the three pins tied is the same circuit
  (identical flop D pins whose state follows D and the clock alone) and saves 8 buffers (48 devices). With
  merged fingers, beside the committed deck (14:03 UTC): 152.1 s against 163.1 s (-6.7 %, of which the fingers
  about 4 %), 20,890 equations, 13,347 iterations, every crossing within 11.1 ps. About 2 % for a bench whose
  pins no longer have a driver each; not taken.
- **Settings (lever c).** Newton tolerances of 100 uV and 10 nA (`vntol=1e-4 abstol=1e-8`, with merged fingers,
  13:41 UTC): 13,331 iterations against 13,384, 151.8 s: the 4 iterations a point do not fall further. Dropped.
  Not tried: `reltol` and `chgtol`, which set the truncation error's tolerance as `trtol` does (with `chgtol`'s
  1e-14 C, not the node charges, setting it for the small nodes): the same as loosening `trtol`.
- **The reference's own scatter.** The same circuit with the core's device lines in reverse order (14:03 UTC,
  beside the committed deck) takes other steps (2,489 accepted, 13,470 iterations) and moves WWL7's fall by 11.4
  ps on the slice: as much as the fingers or the breakpoints did. Within the whole ss -40 C run, WEN falls 8.873
  to 8.907 ns after CLK rise over 47 cycles (34 ps), and between the committed and the merged-finger runs WEN's
  fall moves -26 to +22 ps from cycle to cycle (mean -0.4 ps) and WEND's -55 to +45 ps; at ff -40 C 3.5 and 4.8
  ps. The same null change on a whole run (`signoff sim ... pattern --corner ss --at temp=-40 --at tck_ns=10`
  with the reduced netlist's device lines reversed, 14:07 UTC, 945 s): WEN's fall moves -26 to +29 ps and WEND's
  -55 to +52 ps from cycle to cycle against the committed run, and the printed figures by up to 5.2 ps
  (gap_rwl_wwl; gap_wwl_waddr +4.7 ps). The slow edges of WEND's delay chain at ss -40 C turn the time-step
  control's own error into tens of ps on those edges; a printed figure, the smallest over the cycles, moves by a
  draw of that scatter. The fingers' +13.5 ps and the null change's +4.7 ps on gap_wwl_waddr are two such draws:
  at ss -40 C the 12 ps rule cannot tell an exact change from none. WEND's scatter against the windows judged at
  0.1 ns is not looked into here.
- **The model library (a measurement, not a lever).** The same slice with the kit's ngspice library (`.lib
  .../libs.tech/ngspice/sky130.lib.spice tt`, binned model cards shared by all instances) in place of the
  combined library that the sign-off supplies, beside the committed deck (14:11 UTC): 130 s against 168 s (-23
  %), 9.2 against 12.5 ms an iteration, 14,942 equations, 327 MB against 2,965 MB; but 14,054 iterations and
  WWL's falls moved by up to 147 ps: another model set, which moves the figures. The model set is the
  sign-off's; not a change to the bench.
- **So.** The pattern's time is its circuit at `trtol=1`: 4,016 devices and some 20,000 internal nodes, moving
  in nearly every step, 4 iterations a point, a quarter of the points rejected. The levers of the bench and of
  the reduced netlist give 2 to 7 % on the slice (the fingers 4 %, the shared buffers 2 %, the breakpoints
  nothing), and none was taken.

## Listed test misses

- `tests/test_pattern_def.py::test_each_read_while_another_row_read_the_cycle_before_is_written[18]`
  (xfail, not strict): cycle 18 writes row 15, which was read in cycle 16, not in cycle 17, the RE-low
  cycle (DR3), which reads no row. The property that the pattern keeps, the row written is the row of the
  last enabled read, is tested by `test_each_read_while_the_row_last_read_is_written` and passes.

## The logic's bench and flow

rf_logic has its own bench (`logic`: `make logic`, rtl/tb/) and goes through OpenROAD-flow-scripts to GDS
(`logic_flow`: `make flow`, flow/). cells/rf_logic.spice, which every macro bench simulates, is now written from
the flow's routed netlist (`make rebuilt` -> rtl/build.sh -> flow/flow.sh), and came out byte for byte the same
as the committed file (`make rebuilt REBUILT=...`, 2026-12-26 17:47 to 17:48 UTC, 48 s on this host; every other
rebuilt view unchanged too). So no macro figure moves.

- **The flow adds no logic.** Synthesis stays rtl/synth.tcl's: it also writes its netlist as Verilog (`VOUT`),
  which the flow takes as SYNTH_NETLIST_FILES. Every instance and net is dont_touch before floorplan
  (flow/keep.tcl), so the stock repair steps find nothing to buffer, size or remove ("Instance count before 69,
  after 69" in the placement's repair_design); port buffering, tie repair, CTS repair, incremental repair and
  antenna repair are off (flow/config.mk); clock-tree synthesis and clock-inverter cloning are replaced by
  no-ops (flow/no_cts.tcl): the clock tree is the hand-made one. Added: 24 tapvpwrvgnd_1 and fill_1 to fill_8
  (no decap cells; none holds a transistor). The router found 0 antenna violations with the repair off.
- **The flow's netlist differs from synthesis only in its writing.** OpenROAD writes the ports in its own order
  and Yosys's made-up flop names escaped (`\$auto$ff.cc:337:slice$84`), so the first conversion named those cells
  X_auto_ff_cc_337_slice_84 and put CLK PRE_B RE ... first. Fix: scripts/netlist_logic.py names a cell whose
  name starts with `$` after the escape as it names Yosys's own (type and output net), and `--ports-like` takes
  the port order from the synthesised JSON. With both, the same 51 lines.
- **STA timed the read latches' closing through the delay chain.** LG = !CLK & !CLK_D (u_lg, nor2_4) falls on
  clk_b's rise, t_d before CLK_D's; STA captured the hold check at the later input, through u_dd0 and u_dd1:
  hold slack -1.824 ns at the slow corner on RE (flow/sta.tcl by hand on the first routed block, 2026-12-26
  about 17:39 UTC). Fix: for the hold check alone the B-to-Y arc of u_lg is cut (flow/sta.tcl); setup keeps the
  whole network (launch through a latch at its latest opening, capture at its earliest closing: both right).
  Also met: the SDC's `WA*` matched WAQ too (input delays on output ports, ignored with a warning); the ports
  are now named by their buses.
- **Figures of the routed block** (`signoff sim signoff/theta_port.toml logic_flow --corner tt`, 2026-12-26
  17:45:06 and 17:46:05 UTC, taskset to two cores, NUM_CORES=2; both runs alike): setup slack 0.393 ns at ss
  -40 C 1.60 V (RAQ through the latch opening against its 1.5 ns output delay) and 0.205 ns at ff -40 C 1.95 V
  (RA against the latch opening, with the 5.0 ns input delay); hold slack 0.111 ns at ss (RE into its latch with
  the 0.38 ns minimum input delay) and 0.277 ns at ff; Magic full DRC 0; LVS (Magic extraction against the
  SPICE of the routed netlist, Netgen) 0; SPICE lines differing from cells/rf_logic.spice 0. The DRC does see
  errors: with a 0.1 um met2 square painted into the routed block it counted 1 (met2.6; flow/drc.tcl on a copy,
  by hand, 2026-12-26 17:51 UTC). Run time 58.5 s and
  60.2 s (the flow 0.90 and 0.93 min): the bench's time-out is 3 minutes. With the rebuild, CI gains about 2
  minutes on 2 cores (flow twice, about 50 s each, and the logic bench's 5 s), against a CI already over the
  project's 95 minutes (the pending row run_time).
- **LVS against OpenROAD's own netlist failed on the supplies.** `write_verilog -include_pwr_gnd` of the final
  odb left every cell's VPWR and VGND unconnected (`_noconnect_`), so Netgen counted 252 nets against 74. Fix:
  LVS against the SPICE that netlist_logic.py writes from the routed netlist without wire loads (what the macro
  simulates), with the layout's bus labels WA[0] flattened to WA0 as that script does. Both sides: 45 cells, 74
  nets, a unique match; the kit's setup ignores tap and fill cells.
- **The kit's cell models have no delays**, so with them alone CLK_D equals CLK and LG_W equals LG: WEN would
  never pulse. Fix: the bench annotates SDF that OpenSTA writes from the kit's Liberty (rtl/tb/sdf.tcl) onto the
  kit's timing views (Icarus with -gspecify): RTL at tt, and the synthesised netlist at tt, ss -40 C 1.60 V and
  ff -40 C 1.95 V, all with the same 432 cycles (directed, then 400 random from seed 20261226; decoy inputs that
  the latches and flops must not pass; the clock stopped high and low for 60 ns).
- **The reference's first write window was too narrow.** It judged WEN and WEND low 0.3 ns before CLK rise: at
  ss every write failed (836 failures in net_ss, rtl/tb/run.sh by hand, 2026-12-26 17:43 UTC). At the ss Liberty
  LG rises 2.1 ns after CLK falls and t_w is three delay cells more, so WEN ends 0.1 ns before the next rise and
  WEND, whose t_e would end later, is cut when LG falls after CLK rise, as rtl/rf_logic.sv draws it. The plan asks
  for the write in the low phase, not that it end before CLK rise; the reference now judges each pulse by its
  edges once the next high phase has settled: one pulse of each with WE, none without, none starting in the
  high phase, WEN starting after REN fell, WEND falling after WEN. Figures (`signoff sim
  signoff/theta_port.toml logic --corner tt`, 2026-12-26 17:45 UTC): 0 failures in 53,508 checks over 432
  cycles and four runs; WEN's shortest pulse 1.289 ns at tt, 2.475 ns at ss, 0.857 ns at ff; WEND's least hold
  past WEN 1.279, 0.782 and 0.856 ns; WEND's latest fall 0.843 ns after CLK rise at ss (1.089 and 2.402 ns
  before it at tt and ff). At ss, then, WEND's hold is LG's fall, not t_e, in Liberty delays without bounce; the
  pattern bench judges the same windows on transistors with bounce (DR2, DR6).
- **What the bench does not catch.** Two faults were planted by hand in copies (2026-12-26 17:44 UTC): REN on
  the RE pin instead of the latched RE, caught in every run (and kept as a pytest case,
  tests/test_logic_flow.py); WEN ended by LG_E as WEND is, caught only at ss (209 failures): at tt and ff the
  and3b_4 of WEND falls 15 ps after the and3b_2 of WEN, which the order check accepts. How long WEND must
  outlast WEN is a transistor figure (the word line's fall from WEN, about 0.8 ns at tt), judged in the pattern
  bench; the logic bench prints it (wend_hold_min_ns_*) and sets no bound on it.
- **The row logic_checks** holds the count at 46,656 or more: the 27 checks that every cycle makes whatever its
  inputs (8 outputs sampled in the high phase and 6 in the low one, 6 edge counts in the high phase, 5 in the low one, 2 for the write
  pulses), times 432 cycles, times 4 runs. A run that stopped early or skipped a phase falls below it.

## The error model

The model (`model/`, the plan's section Model, the design review, DR4) gives read access as the worse of two
paths from the CLK rise at the pin, each the sum of its terms, every term at the bounced rails:

- a 1 (set): t_clk + t_ren + t_dec + t_rbl + t_sense + t_rd;
- a 0 (clear through the replica, DR10): t_clk + t_ren + t_dec + t_rblr + t_sense_r + t_rleqb + t_clear;
- t_rbl = C_RBL dV / (I_stack - I_keeper), integrated from the bounced supply where the precharge lets go (PRE_B
  at 90 %) down to the sense trip; t_rblr the same on the replica's bitline, one `rf_repcell` on.

Where each term comes from (the bench `model`, `model/bench.py`): I_stack, I_keeper, the off stacks' leakage and
the sense trip from DC sweeps of the kit's devices at the corner, at five rail bounces from 0 to 150 mV
(`model/decks/dev.sp`); t_ren and t_dec from one transient of the logic (its CLK pin and REN gate) and the read
decoder with the core's RWL load (`periph.sp`); t_sense and t_rd from the read column alone (`col.sp`); t_sense_r,
t_rleqb and t_clear from the replica column and 16 columns' clear paths alone (`rep.sp`); C_RBL is the extracted
wire on the column's RBL (every capacitor of `build/layout/rf_core.pex.spice` touching the net, less those to the
column's own inner nets, which the column's deck holds: 16.53 fF of the 18.49 fF sum, column 14) plus the
devices' own capacitance on the line, measured as charge over swing in `cap.sp` (15.0 to 19.3 fF by corner).
t_clk is 0 by construction: the REN gate sits on the CLK pin (rf_logic, DR1). No term is read from the macro's
run, and nothing is fitted. The held-high bitline's droop is the bounce plus the keeper against 15 off stacks'
leakage (0.002 to 0.017 mV of leakage; 150 mV of bounce); the bit-error probability is the Gaussian tail
Q(margin / sigma), margin = the held bitline less the sense trip at the corner's bounced rails and temperature,
sigma = the trip's mismatch: the kit's threshold sigma of about 55 mV at an nfet of 0.42/0.15 um (the plan,
section Margin; DR8), scaled by 1/sqrt(W L) to the sense inverter's devices (the same coefficient taken for the
PMOS, not measured here), weighted by the trip's sensitivity to each threshold from the DC runs.

The reference is the bench's own short read of the extracted macro (`model/decks/read.sp`, `model/macro.py`):
from the operating point with every cell and the write-enable flop held (DR12), Newton's first guess of the
periphery being the same circuit's operating point at 27 C from a first short run; row 1 written with ~W, row 0
written with W while row 1 is read, then row 0 read, every RD flipping; access measured as `pattern` measures it.

Failures met, with cause and fix:

- **The discharge waveform stepped at once.** The first block run of the read column (ss -40 C, run by hand
  through the model's functions on a copy of a sign-off run folder's header and cells, 2026-12-26 17:41 UTC)
  gave t_sense = -0.15 ns: the PWL that drives RBL was integrated with its limits swapped, so RBL fell in one
  step. Fixed in `equations.discharge_wave` (since replaced by `discharge_ode`); t_sense then 0.47 ns.
- **The macro's operating point at -40 C needed dynamic gmin stepping.** The first reference run (ss -40 C,
  from the operating point with the cells and the write-enable flop held and Newton's guess of the idle logic,
  as `decode`; by hand, 17:39 UTC) spent 94 s of its 121 s of analysis in gmin stepping; through `signoff sim
  signoff/theta_port.toml model --corner ss` (17:45 UTC) 236 s wall, and the operating point it reached had
  every write word line at 0.79 V (mid-rail: the tool notes' non-physical start). Attempts, none enough at ss
  and sf -40 C: Newton's guess of the periphery's idle nets (predecoded lines, word lines, bitlines, the released
  write bitlines at mid-rail, the read stacks' inner nodes); the 20 write flops' slaves held (`.ic`), with and
  without the RD latches held; `itl1=200` (each `signoff sim ... model --corner ss` or `sf`, 17:47 to 18:00 UTC,
  stopped once gmin stepping began). Operating-point-only decks had seemed to converge in 75 and 84 iterations,
  but `.op` ignores `.ic`, so they tested another circuit. tt 27 C and ff 85 C converged directly. Fix: the
  reference first started from a supply ramp (DR12's other start: uic, every node at 0 V, both rails rising to
  VDD over 2 ns with CLK low; commit f9ddcc5). While the logic powered up, word lines opened: the highest WWL or
  RWL before the first CLK rise was 103 to 104 % of VDD at every corner, and at sf WWL15 stood open at 1.62 V at
  the first edge (the write-enable flop powered up holding 1), which DR12 does not allow a macro bench. Cause of
  the cold failure, found on the pattern's own start (`pattern` deck at tt -40 C with `tran 1p 2p` in place of its
  transient, ngspice by hand on copies of a `signoff sim` run folder, 2026-12-26 17:49 to 18:12 UTC): the same
  start converges directly at 27 C (38 Newton iterations) but not at -40 C; with a `.nodeset` of every node of the
  periphery (logic, decoders, drivers, bitlines and word lines: 1,166 nodes) at its value in the 27 C operating
  point, the -40 C one converged directly (202 iterations, operating point and first steps); with the logic's
  nodes alone, the core's alone, the decoders' and the rest without the logic, or the logic with only one of them,
  it did not; `gminsteps=0` (source stepping: failed after 358 s) and `itl1=1000` did not either. So no small set
  of nodes is at fault: at -40 C the idle periphery's off stacks and released bitlines leak so little that
  Newton needs a close guess of all of it. Fix: the model bench, a command, first runs the same read deck at
  27 C for its operating point alone (`model/macro.py`, `macro_guess`, about 25 s), then runs the read at the
  corner from the operating point with the cells held and that guess as `.nodeset` (released before the operating
  point is final, so the operating point is the circuit's own at the corner). Every corner's operating point then
  converged directly, in 9 to 29 iterations; the highest word line before the first edge, now taken against the
  bounced rails by measure/wl_start.py as in the other macro benches, is under 0.001 % at ss (project row
  `start_model`, at most 10 %). The runs below.
- **Device terms at the full bounce while the fast corners discharge during the bounce.** First full run at
  ff 85 C (`signoff sim signoff/theta_port.toml model --corner ff`, 17:52 UTC): access_error_pct 5.34 (model
  1.152 ns, macro 1.093 ns), RWL to SO 0.287 ns against 0.258 ns. At ff the word line reaches 90 % 0.48 ns after
  CLK, half-way through the rails' 1 ns bounce edge, while the DC tables were taken at the full 150 mV. Fix:
  the DC sweep at five bounces and the discharge integrated in time, C dV/dt = -(I_stack - I_keeper) at the
  bounce of each instant (`equations.discharge_ode`): t_rbl 0.159 to 0.143 ns.
- **The block decks used the leaf schematics' diffusions.** The sense, latch and replica stages came out 4 to
  8 % slower than the macro's at every corner (ff: SO to RD 0.181 against 0.169 ns, SOR to RLEQB 0.134 against
  0.123, RLEQB to RD 0.273 against 0.255). Cause: the schematics give each device one finger with W x 0.29 um
  of diffusion a side; the drawn column has two-finger devices sharing diffusions. Fix: the read column and the
  replica in the block decks are taken from the extraction itself (`loads.drawn_blocks`: every device and
  capacitor on the block's own nets). That first counted RLEQB's couplings to the 16 columns' LB and SO twice
  (in the blocks and in RLEQB's lumped wire, 11.5 of its 35.96 fF): t_rleqb 0.154 ns at ff; fix: each line's
  lumped wire leaves out the capacitors to the blocks' inner nets (`loads.outside_caps`): 0.142 ns.
- **Not resolved, within the row:** SOR to RLEQB stays 7 to 18 % long at every corner (tt 0.191 against
  0.162 ns), the largest term error left; RLEQB's remaining wire (24.47 fF) is lumped to ground at its far end.

Results from the operating-point start, each `signoff sim signoff/theta_port.toml model --corner C --out FOLDER`,
2026-12-26, ss and sf at once (18:14 to 18:17 UTC), then tt, ff and fs at once (18:18 to 18:20 UTC), with other
simulations on the machine; the row model_access holds access_error_pct to 10 %:

| corner | model ns (0) | macro ns (worst, a 0) | error % | model decks s | macro guess and read s |
|---|---|---|---|---|---|
| tt 1.8 V 27 C | 1.684 | 1.640 | 2.69 | 24 | 93 |
| ss 1.62 V -40 C | 3.619 | 3.568 | 1.43 | 23 | 97 |
| ff 1.98 V 85 C | 1.137 | 1.094 | 3.98 | 22 | 98 |
| sf 1.62 V -40 C | 3.295 | 3.235 | 1.83 | 22 | 168 |
| fs 1.98 V 85 C | 1.374 | 1.324 | 3.73 | 27 | 94 |

The same from the supply ramp (commit f9ddcc5, 18:03 to 18:08 UTC, 79 to 92 s a run), with margin, sigma and
the error probability of each corner:

| corner | model ns (1 / 0) | macro ns (1 / 0) | error % | margin mV | sigma mV | P(bit error) |
|---|---|---|---|---|---|---|
| tt 1.8 V 27 C | 1.375 / 1.684 | 1.368 / 1.641 | 2.62 | 787 | 29.5 | 1.1e-156 |
| ss 1.62 V -40 C | 2.984 / 3.619 | 2.988 / 3.571 | 1.35 | 690 | 35.5 | 2.4e-84 |
| ff 1.98 V 85 C | 0.924 / 1.137 | 0.909 / 1.094 | 3.96 | 838 | 25.4 | 2.1e-238 |
| sf 1.62 V -40 C | 2.660 / 3.295 | 2.634 / 3.235 | 1.84 | 819 | 34.4 | 2.4e-125 |
| fs 1.98 V 85 C | 1.120 / 1.374 | 1.113 / 1.325 | 3.72 | 737 | 26.2 | 8.1e-175 |

A run from the operating point costs about 120 s of one core (the model's decks about 23 s, the guess about 25 s,
the read about 70 s), against the 70 s a corner aimed at; the bench's time-out is three times the slowest, sf's
190 s. The macro's access at ss -40 C (3.568 ns, a 0) sits within 0.01 ns of the sign-off pattern's 3.574 ns. The
held bitline droops by 150.00 mV at every corner, the bounce: the 15 off stacks leak 1 to 29 pA against a keeper of 1 to 10 uA at the trip.

## The datasheet's benches

The pin timing of the datasheet (setup and hold at CLK, RD's access and retain) comes from two characterisation
benches, `timing_write` and `timing_read`, and a driver, `scripts/timing.py` (`make timing`). No sign-off row
names them, and `signoff run` runs no bench that no row names: its spec check lists such benches in a note, "not
run, as no row uses them" (read in the sign-off's source, its spec check's account of what was left out; no
whole sign-off was run to see it). So they stand in `signoff/theta_port.toml` without a row, and CI spends no
time on them. Each run starts from the operating point with the cells and the write-enable flop held, as
`decode` does (DR12), and is two or three cycles: the write or read whose input moves against CLK at its edge,
then one or two reads that decide (the write bench), or a read of row 15 first so that RD holds a word unlike
both outcomes (the read bench). A run is NEW (the input's new level taken), OLD (its old one) or BAD (a word
that is neither; a read must also be right at 4.0 ns after the CLK pin's rise). The driver bisects the skew
between a NEW and an OLD end, splits the interval into a setup and a hold search at the first BAD run, and
stops at 20 ps; setup and hold are quoted at the pins from the last passing run on each side.

Failures met while building them (each fixed before the runs of the datasheet):
- **The transient ran twice.** `signoff sim signoff/theta_port.toml timing_write --corner ss --at skew_ns=-2
  --at case=2 --at dir=1` (2026-12-26 17:39 UTC) logged two analyses, 64 s and then 134 s in all: with `.meas`
  lines in the deck and a `.control` section that runs, ngspice in batch mode runs the transient again after
  the control section (seen again on a three-line RC deck by hand: four "Doing analysis"/"Measurements" lines
  with the `.meas`, one without). Fix: the measures are `meas` commands inside `.control`, fed by `.csparam`
  (as `cell_write` does); one analysis a run since.
- **A comparison in braces on a B-source line gave 0.** The read bench's probe of the moving pin,
  `Bmv mv 0 V={case==1}*v(re) + ...`, stayed at 0 V, so the measure of its crossing found nothing (`signoff sim
  ... timing_read --corner ss --at skew_ns=-2 --at case=3 --at dir=1`, 17:40 UTC). On a three-line deck by hand,
  `V={case==3}*v(a)` and `V={case==3?1:0}*v(a)` both gave 0 with case = 3, while `.param m3={case==3?1:0}` and
  `V={m3}*v(a)` gave v(a). Fix: the selectors are parameters; the same for `{(rb==1)*vdd}` in a PWL.
- **"the deck never uses {dir}".** The sign-off's check that a deck uses each parameter that `--at` sets reads
  `.param` lines up to the first blank after `=`, so `{case==1 ? 1-dir : 1}` hid `dir`. Fix: no blanks inside
  such expressions.

Runs: `python3 scripts/timing.py --corners ss,ff --jobs 3 --stop-at 19:33 --bracket ...` (the searches of `make timing`) (first brackets at
the sources: write inputs -0.64 to +0.64 ns, read inputs -2.56 to +0.64 ns, -1.28 to +0.64 at ff), on this
branch, 2026-12-26 17:45 to 19:24 UTC, three runs at a time beside other runs on the machine: 273 runs (124 write,
149 read), a write run 48 to 105 s (mean 69 s) and a read run 49 to 89 s (mean 57 s), each ngspice about 2.9
GB; all 26 searches (13 input edges at ss and ff) finished within 20 ps, none cut by the stop time.
Figures and what they show are in the datasheet, section Pin timing. Findings worth a designer's eye:
- The write flops' window is sharp (setup plus hold 10 to 20 ps, the bisection's step) and sits after the CLK
  pin's rise (about 0.25 ns at ss -40 C, 0.08 ns at ff 85 C): the flop clock comes 0.29 ns after CLK through
  `clkbuf_16`. An input must not change for about 0.26 ns after the CLK rise at ss.
- The read latches hold a falling RA or RE about 0.3 ns longer than a rising one at ss -40 C (RA0: hold 0.281
  ns falling, -0.022 ns rising; RE: 0.298 and -0.033). A reading not checked by any run: LG falls slowly at the
  bounced supply, and the latch's NMOS pass device, which passes a 0, turns off later than its PMOS. The
  pattern's read inputs change 0.5 ns after the edge at their sources; with these benches' buffers a falling
  input reaches the pin about 0.04 ns earlier against CLK than at the source (RA0 at ss: 0.340 ns at the
  source, 0.298 ns at the pins), so about 0.15 ns of margin, if the pattern's buffers are the same (not
  checked here).
- Between a read input's setup and hold the read is not merely late: RD showed 0xFFFF (both rows read at once)
  or 0x55FF (bits that should clear did not) at 4.5 ns.
