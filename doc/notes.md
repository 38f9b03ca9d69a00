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

## Listed test misses

- `tests/test_pattern_def.py::test_each_read_while_another_row_read_the_cycle_before_is_written[18]`
  (xfail, not strict): cycle 18 writes row 15, which was read in cycle 16, not in cycle 17, the RE-low
  cycle (DR3), which reads no row. The property that the pattern keeps, the row written is the row of the
  last enabled read, is tested by `test_each_read_while_the_row_last_read_is_written` and passes.
