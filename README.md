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

RESULTS_TABLE

## Set-up and use

On a fresh machine with the tools below, from the project's root:

    make sim        # the whole macro's pattern at typical (CORNER=tt VDD=1.8 TEMP=27; e.g. CORNER=ss VDD=1.62 TEMP=-40)
    make test       # installs the Python packages of requirements.txt, then runs every test and the sign-off

`make sim` prints the pattern's figures (bit_errors, bits_checked, access_ns, each access step, each
window's smallest gap). `make mc BLOCK=cell SEEDS=30` gives the cell's hold SNM and write trip under
mismatch (CORNER, VDD and TEMP as above; 1.62 V unless VDD is given). `make layout`, `make pex-pattern`
and `make model` stop with a message: the drawn core and the model are not built yet (see
`signoff/pending`). `make netlists` regenerates every generated view in place.

`make test` is the project's test command (CI runs it through `.ci/run`): pytest on the measurement
scripts and the logic's netlist writer, a rebuild of every generated view (xschem netlists, the logic's
SPICE, the core's SPICE, the pattern's stimulus) for comparison, and `signoff run signoff/theta_port.toml`.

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
