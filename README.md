# Theta-port

Theta-port is a 16-word by 16-bit register file for a wearable biosignal chip on SKY130
(`sky130_fd_pr` devices, `sky130_fd_sc_hd` logic): one write port and one read port in the same 10 ns
cycle at 1.8 V (1.62 to 1.98 V, -40 to 85 C). Its cells are 8T: a 6T store and a decoupled two-transistor
read stack that senses the stored node without loading it, so a read cannot disturb the cell while the
neighbouring DSP core bounces the shared rails. Read addresses are latched while the clock is low and
decoded before the clock rises; reads evaluate in the clock's high phase through a precharged read
bitline and a skewed-inverter sense into a transistor-level RD stage that a 1 sets at once and that is
cleared only once a replica read column (a read stack a row, tied to read a 1, at the far end of the read
word lines) has resolved, so RD moves only when its bit does; writes happen in the low phase through
tristate bitline drivers that hold the bitlines until the write word line has closed and then let each pair
float, equalised at VDD/2, so that the next write swings each line by half the supply.

```
 CLK WE WA WD            RE RA                                    RD[15:0] (20 fF each)
  |  |  |  |              |  |                                       ^
 +------------------------------------------------+                  |
 | rf_logic  (SystemVerilog -> sky130_fd_sc_hd)    |                  |
 | write flops | read latches (open CLK, CLK_D low)|                  |
 | phase generator: PRE_B, REN, RLE, WEN, WEND     |                  |
 +------------------------------------------------+                  |
   |WAQ,WEN   |WDQ,WEND     |RAQ,REN     |PRE_B,RLE                  |
 +--------+ +-----------+ +--------+ +----------------------------------------------+
 | rf_dec | | rf_wdrv   | | rf_dec | | rf_core (drawn in layout/, 50.3 x 107.4 um)  |
 | write  | | x16       | | read   | | 16x16 rf_bitcell (8T)  | 16 rf_repcell       |
 | 4->16  | | WBL/WBLB  | | 4->16  | | 16 rf_rcol: precharge, | rf_rrep: the        |
 +--------+ +-----------+ +--------+ | keeper, sense, RD set  | replica sense,      |
                                     | by SO, cleared by      | RLEQB =             |
                                     | RLEQB                  | NAND(RLE,SOR)       |
   WWL[15:0], RWL[15:0] -----------> +----------------------------------------------+
```

## Results

Every row of the specification (binding and stretch) and the project's own rows, as `signoff run
signoff/theta_port.toml` judged them in the run named below (its `spec/table.md`). Every bench that
instantiates the macro simulates the drawn core's extraction: Magic's, as the sign-off extracts it from
`build/layout/rf_core.gds`, with couplings under 0.1 fF moved to ground at both ends (`make extract`;
against Magic's whole extraction the pattern at ss -40 C moved access by 2 ps and every window by 6 ps or
less: doc/notes.md, Run times), and the undrawn periphery with its estimated wire loads. The table's
status words are the sign-off's own: it says "on the schematic" because the periphery (logic, decoders,
drivers) is not drawn and runs from its schematics, while rf_core runs from its extraction; `cell_hold`
and `cell_write` judge the cell's schematic, as the specification asks. The logic's rows (its own bench and
its OpenROAD flow) say "met": they simulate no corner of the macro.

Run: `bash .ci/run` (which runs `make test`: pytest, the rebuilt views with the pattern's operating-point guess,
the layout and its extraction, `signoff run -j 2 signoff/rf_core.toml` and `signoff run -j 2
signoff/theta_port.toml` with its two planted faults) on a clean clone of commit b3775f3 with an empty HOME, held to
2 cores (`taskset -c 0,1`), nothing else running on the machine, 2026-12-26 23:12 to 2026-12-27 01:25 UTC: exit 0
in 7,905 s, 132 minutes in all (pytest, the build with the logic's flow and the guess, and the rf_core sign-off
about 6.8 minutes, spec 118.6, faults 6.4). The verdict: **SIGNOFF PASS** for `theta_port` (spec 40 of 40 rows,
the goals, both planted faults caught) and SIGNOFF PASS for `signoff/rf_core.toml` (drc, lvs, pex, `core_read`).
Only that last line signs off. One of the project's own items stays open in `signoff/pending`, not a row of the
specification: `run_time`. CI on 2 cores took 132 minutes in this run against the 95 the project allows itself, and
the 120 that CI allows: the same benches took 105 minutes in the run of 4508eb7 on this machine four hours earlier
(each pattern run 904 to 1,302 s here, 723 to 958 s there, for no more time points: doc/notes.md, The pattern's start), so a host this slow does
not fit CI's limit (doc/notes.md, Run times). Every macro bench, the pattern now too, starts from the operating
point with the idle macro's states held (DR12). Against the previous sign-off run (commit 4508eb7, 2026-12-26 19:28
to 21:13 UTC) the pattern's figures moved by 5.4 ps at most (gap_rlatch's greatest, 0.82204 to 0.81668 ns; read
access 3.5738 to 3.5722 ns at ss -40 C); every other figure is the same. Temperatures are the corner's own unless
the row names -40 and 85 C. The datasheet ([doc/datasheet.md](doc/datasheet.md)) adds the pin timing and the main
curves; the error model's terms are shown by `make model`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Bits read back wrong over the whole pattern, with supply and ground bounce | at most 0 | 0 | bits | tt temp=-40 | 0 | 0 | met on the schematic |
| Bits read back and compared: 16 address-unique words and their 16 inverses | at least 512 | 560 | bits | tt temp=-40 | 560 | 560 | met on the schematic |
| Read access, from the clock edge that starts evaluation to valid RD, worst over the pattern | at most 4 | 3.5722 | ns | ss temp=-40 | 2.8512 | 3.5722 | met on the schematic |
| Hold SNM of the 8T cell, mean of 30 mismatch samples, at 1.62 V | at least 200 | 536.96 | mV | sf temp=-40 vdd=1.62, mean of 30 samples | 536.96 | 681.06 | met on the schematic |
| Hold SNM sigma of 30 samples; no mean exceeds vdd/2 = 810 mV, so a larger sigma already fails the 4-sigma goal | at most 152 | 12.76 | mV | sf temp=85 vdd=1.62, sigma of 30 samples | 10.684 | 12.76 | met on the schematic |
| Write trip of the 8T cell, mean of 30 mismatch samples, at 1.62 V | at least 200 | 511.44 | mV | fs temp=-40 vdd=1.62, mean of 30 samples | 511.44 | 722.02 | met on the schematic |
| Write trip sigma of 30 samples; no trip exceeds vdd = 1620 mV, so a larger sigma already fails the 4-sigma goal | at most 355 | 31.634 | mV | fs temp=85 vdd=1.62, sigma of 30 samples | 30.101 | 31.634 | met on the schematic |
| Held-high RBL above the sense trip point at the end of evaluation, 15 leaking read stacks, bounce | at least 150 | 807.3 | mV | ff | 807.3 | 807.3 | met on the schematic |
| Supply current with the clock stopped and the bitlines precharged, logic included | at most 15 | 0.1144 | uA | ff | 0.1144 | 0.1144 | met on the schematic |
| Average power at 100 MHz, a read and a write every cycle, logic included | at most 1 | 0.93758 | mW | tt | 0.93758 | 0.93758 | met on the schematic |
| Model's read access time against the extracted macro at the same corner | at most 10 | 3.9781 | % | ff | 1.4327 | 3.9781 | met on the schematic |
| The pattern at 200 MHz (5 ns cycle) | at most 0 | 0 | bits | tt tck_ns=5 | 0 | 0 | met on the schematic (stretch) |
| Standby current, stretch target | at most 5 | 0.1144 | uA | ff | 0.1144 | 0.1144 | met on the schematic (stretch) |
| Bits read back wrong over the whole pattern at the typical corner, with bounce | at most 0 | 0 | bits | tt temp=-40 | 0 | 0 | met on the schematic |
| Cells read back both as 0 and as 1 by the pattern (second review, case 2) | at least 256 | 256 | cells | tt temp=-40 | 256 | 256 | met on the schematic |
| Cells seen to flip both ways: written with the other value, then read back as it, to 1 and to 0 (DR11) | at least 256 | 256 | cells | tt temp=-40 | 256 | 256 | met on the schematic |
| Largest RD excursion from its rail, in % of the swing, in reads that return the bit read before (DR10) | at most 10 | 1.0591 | % | sf temp=-40 | 0.39166 | 1.0591 | met on the schematic |
| PRE_B at 90 % before the read RWL at 10 % | at least 0.1 | 0.2873 | ns | ff temp=-40 | 0.2873 | 1.1088 | met on the schematic |
| RD latches closed (RLE below 10 %, the replica's clear enable RLEQB above 90 %) before PRE_B falls through 90 % | at least 0.1 | 0.23429 | ns | ff temp=-40 | 0.23429 | 0.68208 | met on the schematic |
| RWL below 10 % before WWL opens past 10 % | at least 0.1 | 0.60634 | ns | ff temp=-40 | 0.60634 | 1.3814 | met on the schematic |
| WWL below 10 % before the write drivers release their bitlines (WEND below 90 %), DR2 | at least 0.1 | 0.33546 | ns | ff temp=-40 | 0.33546 | 1.0224 | met on the schematic |
| WWL below 10 % before a new write address, word or enable leaves the write flops | at least 0.1 | 1.6983 | ns | ss temp=-40 | 1.6983 | 3.3796 | met on the schematic |
| RWL below 10 % and the RD latches closed (RLE, RLEQB) before the read latches pass a new RA or RE (second review, case 1) | at least 0.1 | 0.32494 | ns | ff temp=-40 | 0.32494 | 0.81668 | met on the schematic |
| Cycles with a word line other than the addressed one open, or a word read back wrong (DR5) | at most 0 | 0 | cycles | tt | 0 | 0 | met on the schematic |
| WWL below 10 % before the bitline driven low leaves 10 %, at the bitlines themselves (DR2) | at least 0.1 | 0.70182 | ns | tt | 0.70182 | 0.70182 | met on the schematic |
| Held-high RBL above the sense trip over the whole evaluation window, both bounce timings (DR9) | at least 150 | 806.85 | mV | ff | 806.85 | 806.85 | met on the schematic |
| Highest WWL or RWL before the first CLK rise in the pattern bench, in % of the supply (DR12) | at most 10 | 0.0020117 | % | ff temp=-40 | 1.3084e-05 | 0.0020117 | met on the schematic |
| The same in the pattern at 200 MHz (the specification's stretch row's run, 5 ns cycle) | at most 10 | 0.00014349 | % | tt tck_ns=5 | 0.00014349 | 0.00014349 | met on the schematic |
| Highest WWL or RWL before the first CLK rise in the decode bench, in % of the supply (DR12) | at most 10 | 0.0082457 | % | tt | 0.0082457 | 0.0082457 | met on the schematic |
| Highest WWL or RWL before the first CLK rise in the rbl_hold bench, in % of the supply (DR12) | at most 10 | 0.0011774 | % | ff | 0.0011774 | 0.0011774 | met on the schematic |
| Highest WWL or RWL before the first CLK rise in the standby bench, in % of the supply (DR12) | at most 10 | 0.0024264 | % | ff | 0.0024264 | 0.0024264 | met on the schematic |
| Highest WWL or RWL before the first CLK rise in the power bench, in % of the supply (DR12) | at most 10 | 0.0093098 | % | tt | 0.0093098 | 0.0093098 | met on the schematic |
| Highest WWL or RWL before the first CLK rise in the model bench's macro read, in % of the supply (DR12) | at most 10 | 0.0012705 | % | fs | 7.9015e-05 | 0.0012705 | met on the schematic |
| rf_logic (RTL and synthesised netlist, tt, ss, ff delays) against the interface's reference: failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| Checks made by the logic bench: at least the 27 that every cycle makes (8 outputs sampled in the high phase and 6 in the low one, the phases' edges and the write pulse), in each of 432 cycles and 4 runs | at least 46656 | 53508 |  | tt | 53508 | 53508 | met |
| Worst setup slack of the routed rf_logic at the kit's ss -40 C 1.60 V, extracted wires | at least 0 | 0.393 | ns | tt | 0.393 | 0.393 | met |
| Worst hold slack of the routed rf_logic at the kit's ss -40 C 1.60 V, extracted wires | at least 0 | 0.111 | ns | tt | 0.111 | 0.111 | met |
| Worst setup slack of the routed rf_logic at the kit's ff -40 C 1.95 V, extracted wires | at least 0 | 0.205 | ns | tt | 0.205 | 0.205 | met |
| Worst hold slack of the routed rf_logic at the kit's ff -40 C 1.95 V, extracted wires | at least 0 | 0.277 | ns | tt | 0.277 | 0.277 | met |
| Magic full DRC of the routed rf_logic GDS | at most 0 | 0 |  | tt | 0 | 0 | met |
| Magic extraction of the routed rf_logic GDS against its final netlist, Netgen | at most 0 | 0 |  | tt | 0 | 0 | met |
| Lines in which the SPICE written from the routed netlist differs from cells/rf_logic.spice, which the macro's benches simulate | at most 0 | 0 |  | tt | 0 | 0 | met |

## The drawn core

`rf_core` is drawn by `layout/*.tcl` (Magic Tcl: paint and box commands, each block once, arrays by copy):
the 8T cell 2.77 x 5.32 um = 14.7 um2 (the plan: about 22 um2), mirrored row to row so that neighbours share
wells, rails and tap strips, the read stack on its own side; the read row and the replica's read column
pitch-matched to a cell column; the core 50.29 x 107.4 um, 5,407.4 um2 (the sign-off's `rf_core.area_um2`;
the plan: 6,500 um2). RBL runs alone in met2, WBL in met3 and WBLB in met4 (those two ports are labelled
there), RLEQB on two met4 rails across the read row: extracted, RBL 17.7 to 18.5 fF, RLEQB 36.0 fF, RWL
11.9 fF, WBL 14.2 to 16.5 fF (doc/notes.md, The drawn core). `signoff run signoff/rf_core.toml`
(2026-12-25 23:36 UTC): SIGNOFF PASS, with drc, lvs and pex, and RWL at 90 % to RD at 50 % of a 1 read in
the extracted core with ideal drivers 0.449 ns at tt, 0.654 ns at ss and 0.329 ns at ff (the plan's budget
for those steps: 1.4 ns). The PNGs are drawn from the built GDS by `scripts/plot_layout.py`.

![the 8T cell](doc/rf_bitcell.png) ![the core](doc/rf_core.png)

## Set-up and use

On a fresh machine with the tools below, from the project's root:

    make sim        # the whole macro's pattern at typical (CORNER=tt VDD=1.8 TEMP=27; e.g. CORNER=ss VDD=1.62 TEMP=-40)
    make test       # installs the Python packages of requirements.txt, then runs every test and the sign-off

`make sim` runs what the sign-off runs (the design review, DR13): it builds the core's extraction (`make
extract`, about 11 s) and simulates the pattern with rf_core from it and the periphery from its schematics with
their estimated wires, and prints the sign-off's figures (bit_errors, bits_checked, cells_flipped_both,
access_ns, each access step, rd_dip_pct, each window's smallest gap) and rows; one run takes 12 to 18 minutes
on one core. `make sim CORNER=ss VDD=1.62 TEMP=-40` gave access_ns = 3.5738 ns (on the tree of commit bbfb829,
2026-12-26 16:30 to 16:47 UTC, 1,007 s on one core), the same as the sign-off's `read_access` at ss -40 C
in the run named in Results (3.5738 ns), with every other figure of that run equal too. `make sim SCHEMATIC=1` runs the pre-layout
view instead (rf_core from `cells/rf_core.spice`, with no wire loads) and says before and after its figures
that the core's wires are missing: at ss 1.62 V -40 C it gave access_ns = 2.8077 ns, 0.77 ns faster than
signed off (`make sim SCHEMATIC=1 CORNER=ss VDD=1.62 TEMP=-40` on commit 0d9fe2e, 2026-12-26 13:41 to 13:57
UTC). `make layout` draws
the core from `layout/*.tcl` in batch Magic (`make gds`: build/layout/rf_core.gds, never committed), has
the sign-off extract it and writes the netlist that the macro's sign-off simulates (`make extract`:
build/layout/rf_core.pex.spice, Magic's extraction with couplings under 0.1 fF moved to ground at both
ends, `scripts/pex_reduce.py`), and runs the sign-off's drc, lvs and pex on it (`signoff/rf_core.toml`):
about 10 seconds (2026-12-26). `make pex-pattern CORNER=ff`, the specification's command, runs the same
as `make sim` (the pattern on the extracted core, at the corner's own supply and temperature), into its own
folder, and exits 1 when a row misses. `make mc BLOCK=cell
SEEDS=30` shows the sign-off's mean and sigma of the cell's hold SNM and write trip under mismatch, and
mean less 4 sigma worked from them, by default where the specification's rows hold them (every corner, -40
and 85 C, 1.62 V; CORNER, VDD and TEMP on the command line narrow it; about 4 minutes); it judges nothing
itself. `make model CORNER=tt` runs the sign-off's `model` bench at a corner and prints the error model
(`model/`) term by term beside the same steps of its own short read of the extracted macro, and the access
error (the row `model_access`, at most 10 % at every corner); it judges nothing itself (doc/notes.md, The
error model). `make logic` runs the logic's own bench (rtl/tb/: the RTL and the synthesised netlist in Icarus
against a reference of the interface, with the kit's cell delays) and `make flow` takes rf_logic through
OpenROAD-flow-scripts to GDS (flow/: timing at the kit's slow and fast corners, DRC and LVS of the routed block,
and the SPICE that the macro simulates written from the routed netlist; doc/notes.md, The logic's bench and
flow). `make datasheet` draws the datasheet's plots ([doc/datasheet.md](doc/datasheet.md)). `make netlists`
regenerates every generated view in place.

`make test` is the project's test command (CI runs it through `.ci/run`): pytest on the measurement
scripts and generators, a rebuild of every generated view (xschem netlists, the logic's SPICE, the core's
SPICE, the pattern's stimulus, the benches' start files) for comparison, the layout with the core's own
sign-off (`signoff run signoff/rf_core.toml`: drc, lvs, pex and the core's read time at tt, ss and ff), and
`signoff run signoff/theta_port.toml` on as many cores as memory allows (`JOBS=N` to choose), planted
faults included: 11 `pattern` transients of 12 to 16 minutes each on one core (the run in Results), on the extracted core,
the shorter macro benches (`power`, `rbl_hold`, `standby`, `decode` and the two faulted reruns of `decode`,
2 to 6 minutes each), the `model` bench at five corners (about 2 minutes each), the logic's bench and flow (about a minute) and 600 mismatch runs of the cell; its time on 2 cores is in Results.

**Tools the project needs:** ngspice 45, xschem, Yosys (with read_slang), Magic, Netgen and KLayout (for the
sign-off's drc, lvs and extraction), Icarus Verilog (the logic's bench), OpenROAD with OpenROAD-flow-scripts
under `$FLOW_HOME` and OpenSTA (the logic's flow), Python 3.11 with the packages of
`requirements.txt`, the SKY130 kit under `$PDK_ROOT` (sky130A), and `signoff`, the sign-off command that
judges every row of the specification. Only the last line `SIGNOFF PASS` of `signoff run` means signed off;
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its reason.

## Layout of the project

| folder | what |
|---|---|
| `cells/` | leaf cells as xschem schematics (`rf_bitcell`, `rf_rcol`, `rf_repcell`, `rf_rrep`, `rf_wdrv`, `rf_predec`, `rf_wlnor`) with their generated netlists; SPICE above them (`rf_dec`, `theta_port`, and `rf_core`, written flat by `scripts/gen_core.py`); the logic's generated netlist `rf_logic.spice` |
| `rtl/` | the logic in SystemVerilog, its Yosys script, `build.sh` and the estimated wire loads of its inner nets (`wire_loads.txt`); `rtl/tb/` the logic's own bench |
| `flow/` | the logic's OpenROAD flow (config, constraints, the scripts of its timing, DRC and LVS) |
| `model/` | the error model (its equations, the loads taken from the extraction, its block and device decks, and the `model` bench) |
| `benches/` | ngspice decks: `pattern`, `decode`, `cell_hold`, `cell_write`, `rbl_hold`, `standby`, `power`, `core_read`, and the start files that `scripts/gen_ic.py` writes |
| `measure/` | Python measurement scripts (pattern and decode figures, SNM, held-high margin, raw-file reader) |
| `scripts/` | generators (core netlist, pattern stimulus, benches' start files, logic netlist), `plot_layout.py` and `mc.py` |
| `layout/` | the core in Magic Tcl (`rf_core.tcl` and one file a block) |
| `signoff/` | the sign-off configurations (`theta_port.toml`, the macro on the extracted core; `rf_core.toml`, the drawn core alone), the locked limits (a copy) and the pending list |
| `tests/` | pytest; `tests/cases/` the project's own test inputs; `tests/faults/` the planted faults (patches) |
| `doc/` | `datasheet.md` (pins, cycle, pin timing, every row, the main curves, the model against transistors) with its plots and their tables (`doc/data/`), `notes.md` (design failures, run times), `review.md` (the design reviews' findings and their tests), `design_review.rst` (cases of the second review of the plan) |
