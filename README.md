# Theta-port

Theta-port is a 16-word by 16-bit register file for a wearable biosignal chip on SKY130
(`sky130_fd_pr` devices, `sky130_fd_sc_hd` logic): one write port and one read port in the same 10 ns
cycle at 1.8 V (1.62 to 1.98 V, -40 to 85 C). Its cells are 8T: a 6T store and a decoupled two-transistor
read stack that senses the stored node without loading it, so a read cannot disturb the cell while the
neighbouring DSP core bounces the shared rails. Read addresses are latched while the clock is low and
decoded before the clock rises; reads evaluate in the clock's high phase through a precharged read
bitline, a skewed-inverter sense and a transistor-level RD latch; writes happen in the low phase through
NAND-gated bitline drivers that hold the bitlines until the write word line has closed.

```
 CLK WE WA WD            RE RA                                    RD[15:0] (20 fF each)
  |  |  |  |              |  |                                       ^
 +------------------------------------------------+                  |
 | rf_logic  (SystemVerilog -> sky130_fd_sc_hd)    |                  |
 | write flops | read latches (open CLK, CLK_D low)|                  |
 | phase generator: PRE_B, REN, RLE, WEN, WEND     |                  |
 +------------------------------------------------+                  |
   |WAQ,WEN   |WDQ,WEND     |RAQ,REN     |PRE_B,RLE                  |
 +--------+ +-----------+ +--------+ +-----------------------------------+
 | rf_dec | | rf_wdrv   | | rf_dec | | rf_core                           |
 | write  | | x16       | | read   | |  16x16 rf_bitcell (8T)            |
 | 4->16  | | WBL/WBLB  | | 4->16  | |  16 rf_rcol: precharge, keeper,   |
 +--------+ +-----------+ +--------+ |  skewed sense, RD latch, driver   |
   WWL[15:0] ----------------- RWL[15:0] ->+-----------------------------+
```

## Results

Every row of the specification (binding and stretch) and the project's own rows, as `signoff run
signoff/theta_port.toml` judged them in the run named below (its `spec/table.md`). "On the schematic":
the drawn core is not built yet, so the rows are judged on the schematic netlists with estimated wire
loads, not on an extracted layout as the specification asks for its pattern, access and held-high
rows; that and the model stand in `signoff/pending`. The run's verdict: SIGNOFF OPEN (not signed off): everything that failed is listed in
`signoff/pending`.

Run: `bash .ci/run` (which runs `make test`, and so `signoff run -j 2 signoff/theta_port.toml`) on a
clean clone of commit d5bd472 with an empty HOME, held to 2 cores (`taskset -c 0,1`), 2026-12-25 14:02 to
15:25 UTC: 83 minutes in all. Temperatures are the corner's own unless the row names -40 and 85 C.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Bits read back wrong over the whole pattern, with supply and ground bounce | at most 0 | 0 | bits | tt temp=-40 | 0 | 0 | met on the schematic |
| Bits read back and compared: 16 address-unique words and their 16 inverses | at least 512 | 560 | bits | tt temp=-40 | 560 | 560 | met on the schematic |
| Read access, from the clock edge that starts evaluation to valid RD, worst over the pattern | at most 4 | 3.1634 | ns | ss temp=-40 | 2.3979 | 3.1634 | met on the schematic |
| Hold SNM of the 8T cell, mean of 30 mismatch samples, at 1.62 V | at least 200 | 536.96 | mV | sf temp=-40 vdd=1.62, mean of 30 samples | 536.96 | 681.06 | met on the schematic |
| Hold SNM sigma of 30 samples; no mean exceeds vdd/2 = 810 mV, so a larger sigma already fails the 4-sigma goal | at most 152 | 12.76 | mV | sf temp=85 vdd=1.62, sigma of 30 samples | 10.684 | 12.76 | met on the schematic |
| Write trip of the 8T cell, mean of 30 mismatch samples, at 1.62 V | at least 200 | 511.44 | mV | fs temp=-40 vdd=1.62, mean of 30 samples | 511.44 | 722.02 | met on the schematic |
| Write trip sigma of 30 samples; no trip exceeds vdd = 1620 mV, so a larger sigma already fails the 4-sigma goal | at most 355 | 31.634 | mV | fs temp=85 vdd=1.62, sigma of 30 samples | 30.101 | 31.634 | met on the schematic |
| Held-high RBL above the sense trip point at the end of evaluation, 15 leaking read stacks, bounce | at least 150 | 796.65 | mV | ff | 796.65 | 796.65 | met on the schematic |
| Supply current with the clock stopped and the bitlines precharged, logic included | at most 15 | 0.062534 | uA | ff | 0.062534 | 0.062534 | met on the schematic |
| Average power at 100 MHz, a read and a write every cycle, logic included | at most 1 | 0.84658 | mW | tt | 0.84658 | 0.84658 | met on the schematic |
| Model's read access time against the extracted macro at the same corner | at most 10 |  | % |  |  |  | not measured |
| The pattern at 200 MHz (5 ns cycle) | at most 0 | 0 | bits | tt tck_ns=5 | 0 | 0 | met on the schematic (stretch) |
| Standby current, stretch target | at most 5 | 0.062534 | uA | ff | 0.062534 | 0.062534 | met on the schematic (stretch) |
| Bits read back wrong over the whole pattern at the typical corner, with bounce | at most 0 | 0 | bits | tt temp=-40 | 0 | 0 | met on the schematic |
| Cells read back both as 0 and as 1 by the pattern (second review, case 2) | at least 256 | 256 | cells | tt temp=-40 | 256 | 256 | met on the schematic |
| PRE_B at 90 % before the read RWL at 10 % | at least 0.1 | 0.40143 | ns | ff temp=-40 | 0.40143 | 1.6763 | met on the schematic |
| RD latch enable RLE below 10 % before PRE_B falls through 90 % | at least 0.1 | 0.37574 | ns | ff temp=-40 | 0.37574 | 0.89235 | met on the schematic |
| RWL below 10 % before WWL opens past 10 % | at least 0.1 | 0.49935 | ns | ff temp=-40 | 0.49935 | 1.1394 | met on the schematic |
| WWL below 10 % before the write drivers release their bitlines (WEND below 90 %), DR2 | at least 0.1 | 0.39298 | ns | ff temp=-40 | 0.39298 | 1.1418 | met on the schematic |
| WWL below 10 % before a new write address, word or enable leaves the write flops | at least 0.1 | 1.8446 | ns | ss temp=-40 | 1.8446 | 3.4497 | met on the schematic |
| RWL below 10 % and RLE closed before the read latches pass a new RA or RE (second review, case 1) | at least 0.1 | 0.25616 | ns | ff temp=-40 | 0.25616 | 0.66151 | met on the schematic |
| Held-high RBL above the sense trip over the whole evaluation window, both bounce timings (DR9) | at least 150 | 789.34 | mV | ff | 789.34 | 789.34 | met on the schematic |

## Set-up and use

On a fresh machine with the tools below, from the project's root:

    make sim        # the whole macro's pattern at typical (CORNER=tt VDD=1.8 TEMP=27; e.g. CORNER=ss VDD=1.62 TEMP=-40)
    make test       # installs the Python packages of requirements.txt, then runs every test and the sign-off

`make sim` prints the pattern's figures (bit_errors, bits_checked, access_ns, each access step, each
window's smallest gap); one run takes about 15 minutes on one core. `make mc BLOCK=cell SEEDS=30` gives
the cell's hold SNM and write trip under mismatch, by default where the specification's rows hold them
(every corner, -40 and 85 C, 1.62 V; CORNER, VDD and TEMP on the command line narrow it; about 4
minutes). `make layout`, `make pex-pattern` and `make model` stop with a message: the drawn core and the
model are not built yet (see `signoff/pending`). `make netlists` regenerates every generated view in
place.

`make test` is the project's test command (CI runs it through `.ci/run`): pytest on the measurement
scripts and the logic's netlist writer, a rebuild of every generated view (xschem netlists, the logic's
SPICE, the core's SPICE, the pattern's stimulus) for comparison, and `signoff run signoff/theta_port.toml`
on as many cores as memory allows (`JOBS=N` to choose). It runs every bench at every corner the rows
name: 12 macro transients of 10 to 15 minutes each, 83 minutes in all on 2 cores (Results).

**Tools the project needs:** ngspice 45, xschem, Yosys (with read_slang), Python 3.11 with the packages of
`requirements.txt`, the SKY130 kit under `$PDK_ROOT` (sky130A), and `signoff`, the sign-off command that
judges every row of the specification. Only the last line `SIGNOFF PASS` of `signoff run` means signed off;
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its reason.

## Layout of the project

| folder | what |
|---|---|
| `cells/` | leaf cells as xschem schematics (`rf_bitcell`, `rf_rcol`, `rf_wdrv`, `rf_predec`, `rf_wlnor`) with their generated netlists; SPICE above them (`rf_dec`, `rf_core`, `theta_port`); the logic's generated netlist `rf_logic.spice` |
| `rtl/` | the logic in SystemVerilog, its Yosys script and `build.sh` |
| `benches/` | ngspice decks: `pattern`, `cell_hold`, `cell_write`, `rbl_hold`, `standby`, `power` |
| `measure/` | Python measurement scripts (pattern figures, SNM, held-high margin, raw-file reader) |
| `scripts/` | generators (core netlist, pattern stimulus, logic netlist) and `mc.py` |
| `signoff/` | the sign-off configuration, the locked limits (a copy) and the pending list |
| `tests/` | pytest; `tests/cases/` the project's own test inputs |
| `docs/` | `notes.md` (design failures, run times), `review.md` (the design review's findings and their tests) |
| `doc/` | `design_review.rst` (cases of the second review of the plan) |
