# Theta-port datasheet

A 16-word by 16-bit register file for SKY130 (`sky130_fd_pr` devices, `sky130_fd_sc_hd` logic): one write
port and one read port in the same cycle, 10 ns at 1.8 V (the specification; 5 ns a stretch row), 8T cells
whose decoupled two-transistor read stack senses the stored node without loading it, so that a read cannot
disturb a cell while a neighbouring DSP core bounces the shared rails. Supply 1.62 to 1.98 V, -40 to 85 C;
margins are untrimmed. Write address, word and enable are registered at the CLK rise; read address and enable
are held by latches open while CLK is low, so the read address is decoded before the CLK rise; a read
evaluates while CLK is high, a write happens while CLK is low (the plan, sections Interface and cycle, and
Blocks).

Every figure below names the run that made it. "The sign-off run" is the one of the README's Results: CI of
commit bbfb829 (`bash .ci/run` on a clean clone with an empty HOME, held to 2 cores, nothing else running,
2026-12-26 14:26 to 16:17 UTC), whose verdict was SIGNOFF OPEN, exit 0 (not signed off): every row met but
`model_access` (the error model was not built then; its figures are under Model against transistors), both planted faults caught. The CI run of commit 4508eb7 (the same command, 2026-12-26 19:28 to 21:13 UTC), with the error model and the logic's bench and flow in, gave every one of those figures again unchanged, and SIGNOFF PASS: its model_access 1.43 to 3.98 %, the figures under Model against transistors. The CI run of commit b3775f3 (the same command, 2026-12-26 23:12 to 2026-12-27 01:25 UTC, SIGNOFF PASS), in which the pattern starts from the operating point (DR12), moved the pattern's figures by 5.4 ps at most (read access at ss -40 C 3.572 ns, a 1 2.979 ns) and left every other figure unchanged; the tables below keep the figures of bbfb829. Every bench that instantiates
the macro simulates the drawn core's extraction (Magic, capacitance only, couplings under 0.1 fF moved to
ground) and the undrawn periphery (logic, decoders, write drivers) from its schematics with estimated wire
loads; every such bench applies the specification's bounce (VDD down and VSS up by 150 mV over 1 ns from
each CLK rise, back over 1 ns after CLK fall) to the macro and to the kit buffers that drive its inputs.

## Pins

| pin | direction | level | load (kit Liberty, tt 1.8 V, not simulated) | meaning |
|---|---|---|---|---|
| CLK | in | CMOS, VSS to VDD | 35.1 fF: clkbuf_4 2.1, clkbuf_16 7.4, nor2_8 17.0, two and2_4 2.3 each, wire 4.0 (estimated) | one clock, 50 % duty; 10 ns cycle (5 ns stretch) |
| WE | in | CMOS | 1.7 fF (dfxtp_1 D) | write enable, registered at CLK rise |
| WA[3:0] | in | CMOS | 1.7 fF each (dfxtp_1 D) | write address, registered at CLK rise |
| WD[15:0] | in | CMOS | 1.7 fF each (dfxtp_1 D) | write word, registered at CLK rise |
| RE | in | CMOS | 1.8 fF (dlxtp_1 D) | read enable, latched while CLK is low |
| RA[3:0] | in | CMOS | 1.8 fF each (dlxtp_1 D) | read address, latched while CLK is low |
| RD[15:0] | out | CMOS | rated for 20 fF each (every bench loads each pin with 20 fF) | read word; holds its word with RE low |
| VDD, VSS | supply | 1.62 to 1.98 V | standby 0.114 uA at ff 1.98 V 85 C; 0.938 mW at 100 MHz, tt | the macro, its logic and (in the benches) its input drivers |

Input levels: every bench drives every input from a kit buffer (`sky130_fd_sc_hd__buf_2`, CLK a `clkbuf_4`)
on the macro's own bounced rails: full-swing CMOS. No other input level, slope or drive was simulated.
Input loads are the kit Liberty's pin capacitances of the cells each pin reaches (`tt_025C_1v80`), plus the
estimated CLK wire of `cells/theta_port.spice`; they were not simulated.

## The cycle

```
               edge n (CLK rise)                     CLK fall                       edge n+1
CLK       _____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\______________________________/‾‾‾‾‾‾‾
WE,WA,WD  ==X==|<-- setup | hold -->|===========================================X==|===== (edge n+1's)
               registered at the rise; WAQ, WDQ, WE_Q hold through the low phase
RE,RA     ==X==|<-- setup | hold -->|======== held ======|   latches open again (t_d after CLK fall)
PRE_B     ____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____________________/‾‾‾‾‾‾‾‾
                precharge off                                 precharge (RBL high)
RWL[RA]   ________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_________________________________
               read evaluation (RE high): RBL falls where the cell holds 1
RD        ====old word========X===== word of edge n (valid by t_access) =========================X===
               |<-- t_access (max) -->|                         |<-- t_retain (min) after edge n+1
WWL[WA]   ______________________________________________________/‾‾‾‾‾‾‾‾\____________________
                                                   write pulse in the low phase (WE_Q high)
WBL/WBLB  =================================================X== driven from WDQ ==X== released after WWL < 10 %
```

- Read: at the CLK rise, PRE_B rises, then RWL[RA] opens if RE; a cell storing 1 pulls its read bitline down
  and its sense output rises; the RD stage takes the sense output only in an enabled read, once the replica
  read column has resolved, so RD moves only when its bit does (the design review, DR10). With RE low RD holds
  its word. RD is valid at most 4.0 ns after the CLK rise (the specification).
- Write: while CLK is low, WWL[WA] pulses if WE; the drivers hold WBL/WBLB until that word line is below 10 %
  of VDD (DR2).
- The same address read and written in one cycle: the read returns the old word; the next cycle reads the new.
- Clock stopped low: read bitlines precharged, every word line off: standby.

## Pin timing

Run: `python3 scripts/timing.py --corners ss,ff --jobs 3` (the searches `make timing` runs; first brackets at
the sources -0.64 to +0.64 ns for the write inputs, -2.56 to +0.64 ns for the read inputs at ss and -1.28 to
+0.64 ns at ff), benches `timing_write` and `timing_read` on the extracted core with bounce, at ss (1.62 V, -40 C)
and ff (1.98 V, 85 C), on this branch (the benches of commit e987401), 2026-12-26 17:45 to 19:24 UTC, three
runs at a time: 273 runs, 26 searches, every one finished. Tables: `doc/data/timing.csv` and
`doc/data/rd_timing.csv`, each naming that run in its first line.

Conventions. Times are at the macro's pins: the input's 50 % crossing against the CLK pin's rising 50 % crossing,
both after the kit buffers that drive them. **Setup** is the latest change before the CLK rise that is still taken
(negative: the input may change that long after the rise). **Hold** is the earliest change after the rise that
leaves the cycle as if the input had not moved (negative: it may change that long before the rise). An input must
be stable from `setup` before to `hold` after the rise. A write input is taken when the word read back in the next
cycles is the one the new level writes (row and word); a read input when RD holds the right word both at 4.0 ns
after the CLK rise (the access limit, so a read input's setup includes the decode that must finish by then) and
before CLK falls. Each figure is from the last passing run on its side, within 10 to 20 ps of a run that failed
(the bisection stops at 20 ps; `setup_left_ns`, `hold_left_ns` in the table).

| input | edge | setup, ss (ns) | hold, ss (ns) | setup, ff (ns) | hold, ff (ns) | runs (ss, ff) |
|---|---|---|---|---|---|---|
| WE | rising | -0.232 | 0.243 | -0.071 | 0.092 | 9, 8 |
| WE | falling | -0.128 | 0.146 | -0.051 | 0.071 | 9, 8 |
| WA0 | rising | -0.253 | 0.264 | -0.071 | 0.092 | 9, 8 |
| WA0 | falling | -0.100 | 0.117 | -0.071 | 0.080 | 8, 9 |
| WA2 | rising | -0.253 | 0.264 | -0.071 | 0.092 | 9, 8 |
| WA2 | falling | -0.099 | 0.117 | -0.071 | 0.080 | 8, 9 |
| WD[15:0], all 16 at once | even bits rising, odd falling | -0.005 | 0.264 | -0.030 | 0.092 | 13, 9 |
| RE | rising | 0.293 | -0.033 | -0.015 | 0.032 | 14, 9 |
| RE | falling | -0.282 | 0.298 | -0.096 | 0.112 | 10, 9 |
| RA0 | rising | 0.306 | -0.022 | 0.075 | 0.031 | 14, 12 |
| RA0 | falling | 0.129 | 0.281 | -0.095 | 0.111 | 15, 9 |
| RA2 | rising | 0.655 | -0.022 | 0.378 | 0.031 | 16, 13 |
| RA2 | falling | 0.168 | 0.284 | 0.164 | 0.112 | 15, 13 |
| **all inputs (worst)** | | **0.655** (RA2 rising) | **0.298** (RE falling) | **0.378** (RA2 rising) | **0.112** (RE, RA2 falling) | |

What the table shows:
- Write inputs (WE, WA, WD: `dfxtp_1` flops clocked 0.29 ns after CLK through `clkbuf_16`): the window is sharp
  (setup plus hold 10 to 20 ps, the bisection's step) and lies after the CLK pin's rise: a write input must not
  change from the rise to 0.26 ns after it at ss, 0.09 ns at ff, and may change at any time outside that. WD with
  all 16 bits moving at once is 0.1 ns worse in setup at ss than a lone WA0 falling: in its failing runs the
  rising (even) bits took the new word and the falling (odd) bits the old one (RD 0xFFFF), so falling WD bits
  set its setup and rising ones its hold.
- Read inputs (RE, RA: `dlxtp_1` latches open while CLK is low): RA2 needs the most setup, 0.655 ns at ss, as
  expected from the decoder: RA2 and RA3 go to the predecoder without the enable, whose lines (PY0 the most
  loaded: 18 fF of wire) must settle before REN opens the word line, while RA0 and RA1 enter the NAND3s
  that REN itself gates. Hold is set by the latches closing at the CLK rise; a falling RE or RA is held about
  0.3 ns longer than a rising one at ss (0.281 to 0.298 ns against -0.022 to -0.033). Between setup and hold a
  read is not merely late: runs there read both rows at once (RD 0xFFFF) or left bits set (0x55FF), or had RD
  not valid at 4.0 ns.
- Covered: WE, WA0 and WA2, RE, RA0 and RA2, each both ways, and the whole WD bus at once (WD0 and every even bit
  rising, WD15 and every odd bit falling), at ss and ff. Not measured: WA1, WA3, RA1, RA3 alone (by the decoder's
  structure RA1 behaves as RA0 and RA3 as RA2; all four WA flops are the same cell with no wire of their own),
  each WD bit alone and each WD bit in the other direction, the corners tt, sf and fs, other supplies and
  temperatures, input slopes other than the kit buffers', and the 5 ns cycle.

RD:

| figure | value | corner | from |
|---|---|---|---|
| access, CLK rise to the last 50 % crossing of a changing RD bit | 3.577 ns | ss 1.62 V -40 C | the 5 read searches' earliest runs (input settled long before the edge); the sign-off run's `read_access`: 3.574 ns |
| access, the same | 1.101 ns | ff 1.98 V 85 C | as above; the sign-off run's pattern at ff 85 C: 1.103 ns |
| retain: the word of the last read stays within 10 % of its swing after the CLK rise that starts the next evaluation | at least 0.830 ns (0.887 ns to 50 %) | ff 1.98 V 85 C | the least over the 38 read runs at ff with a clean outcome |
| retain, the same | at least 2.733 ns (2.919 ns to 50 %) | ss 1.62 V -40 C | 39 read runs |

A flop that samples RD on the macro's CLK rise needs a hold time under 0.83 ns at ff, and its setup the 4.0 ns
access. With RE low RD holds its word indefinitely; a bit that does not change does not move by more than 1.06 %
of its swing in any read (the sign-off run's `rd_dip`, DR10).

## Every row: limit, worst figure, corner and run

All figures from the sign-off run (above) unless the row says otherwise; the worst over every corner and
temperature the row holds (corner ss 1.62 V -40 C, ff 1.98 V 85 C, sf 1.62 V -40 C, fs 1.98 V 85 C, tt 1.8
V 27 C; "temp" where the row runs at -40 and 85 C).

### The specification's binding rows

| row | limit | worst | where | status |
|---|---|---|---|---|
| The pattern reads back correctly at every corner, bounce, extracted: bits wrong | 0 | 0 of 560 checked | every corner, -40 and 85 C (11 runs) | met |
| Read access, CLK to valid RD, SS 1.62 V, worst temperature, bounce, extracted | at most 4.0 ns | 3.574 ns | ss -40 C (2.851 ns at 85 C) | met |
| Hold SNM, mean - 4 sigma over 30 seeds, 1.62 V, worst corner and temperature (schematic) | at least 200 mV | 485.9 mV (lowest mean 537.0 mV at sf -40 C, largest sigma 12.76 mV at sf 85 C) | sf | met |
| Write trip, mean - 4 sigma over 30 seeds, 1.62 V, worst corner and temperature (schematic) | at least 200 mV | 384.9 mV (lowest mean 511.4 mV at fs -40 C, largest sigma 31.63 mV at fs 85 C) | fs | met |
| Held-high RBL above the sense trip at the end of evaluation, 15 leaking stacks, FF 1.98 V 85 C, bounce, extracted | at least 150 mV | 807.3 mV | ff | met |
| Standby current, clock stopped, bitlines precharged, logic included, FF 1.98 V 85 C | at most 15 uA | 0.114 uA | ff | met |
| Average power, 100 MHz, a read and a write every cycle, logic included, typical | at most 1.0 mW | 0.938 mW | tt | met |
| Model access within 10 % of the extracted macro | at most 10 % | 3.98 % | ff | met in the model bench's own runs (see Model against transistors); not in the sign-off run of bbfb829, which had no model |

### Stretch rows

| row | limit | worst | where | status |
|---|---|---|---|---|
| The pattern at 200 MHz (5 ns cycle), typical | 0 bits wrong | 0 | tt 27 C | met |
| Standby current | at most 5 uA | 0.114 uA | ff | met |

### The project's own rows

| row | limit | worst | where | status |
|---|---|---|---|---|
| Pattern at the typical corner, bits wrong | 0 | 0 | tt -40 and 85 C | met |
| Cells read back both as 0 and as 1 | at least 256 | 256 | every corner | met |
| Cells seen to flip both ways (DR11) | at least 256 | 256 | every corner | met |
| RD excursion in reads that return the bit read before (DR10) | at most 10 % | 1.06 % | sf -40 C | met |
| PRE_B at 90 % before RWL at 10 % | at least 0.1 ns | 0.287 ns | ff -40 C | met |
| RD latches closed before PRE_B falls | at least 0.1 ns | 0.235 ns | ff -40 C | met |
| RWL below 10 % before WWL opens | at least 0.1 ns | 0.606 ns | ff -40 C | met |
| WWL below 10 % before the drivers release (DR2) | at least 0.1 ns | 0.335 ns | ff -40 C | met |
| WWL below 10 % before new write inputs leave the flops | at least 0.1 ns | 1.697 ns | ss -40 C | met |
| RWL and RD latches closed before the read latches pass a new RA or RE | at least 0.1 ns | 0.325 ns | ff -40 C | met |
| Decode: cycles with a wrong word line or word (DR5) | 0 | 0 | tt | met |
| Decode: WWL below 10 % before the bitline leaves 10 % (DR2) | at least 0.1 ns | 0.702 ns | tt | met |
| Held-high RBL above trip over the whole evaluation (DR9) | at least 150 mV | 806.9 mV | ff | met |
| Highest word line before the first CLK rise, decode / rbl_hold / standby / power (DR12) | at most 10 % | 0.0082 / 0.0012 / 0.0024 / 0.0093 % | tt / ff / ff / tt | met |
| The drawn core alone: RWL at 90 % to RD at 50 %, slowest column, extracted (`signoff/rf_core.toml`) | at most 1.4 ns | 0.654 ns | ss | met (that configuration: SIGNOFF PASS, with drc, lvs, pex) |
| Planted fault DR2 (drivers released with WEN) caught by decode_release | fails | -0.311 ns | tt | caught |
| Planted fault DR5 (WWL alias) caught by decode_errors | fails | 2 cycles | tt | caught |
| CI on 2 cores (the project's budget) | at most 95 min | 111 min | the sign-off run | open (`run_time` in the pending list) |

Core area (not a row): 5,407.4 um2, 50.29 x 107.4 um (the sign-off's `rf_core.area_um2`).

## Curves

### Read access against corner and temperature

![Read access against corner and temperature](access.png)

From `doc/data/access.csv` (`scripts/plot_access.py`): the pattern bench's access at every corner of the
sign-off run (the figure its post script prints: CLK at 50 % to the last 50 % crossing of an RD pin into its
value, worst over the pattern's reads, bounce on). The slow-NMOS corners carry the read path: ss -40 C
3.574 ns, sf -40 C 3.235 ns; every fast-NMOS corner is under 1.4 ns. Cold is slower at ss and sf (the read
stack's NMOS at -40 C under the bounced 1.32 V), while tt, ff and fs barely move with temperature.

### Hold butterfly at the worst hold corner

![Hold butterfly, sf, 1.62 V, -40 C, 30 samples](butterfly.png)

`signoff sim signoff/theta_port.toml cell_hold --corner sf --at vdd=1.62 --at temp=-40` (the row's 30
mismatch samples; sf -40 C has the lowest mean in the sign-off run), on the commit before the datasheet
(0e65d64), 2026-12-26 17:38 UTC: SNM mean 537.0 mV, sigma 11.7 mV over these 30 samples, lowest 507.5 mV (the
sample in red). The mean equals the sign-off run's at that corner; the sign-off's sigma row takes its largest
sigma, 12.76 mV, at sf 85 C. Plotted from `doc/data/butterfly.csv` (`scripts/plot_butterfly.py`).

### Write-trip spread

![Write trip over 30 samples, fs, 1.62 V, -40 C](write_trip.png)

`signoff sim signoff/theta_port.toml cell_write --corner fs --at vdd=1.62 --at temp=-40 --samples 30` (fs -40
C has the lowest write-trip mean in the sign-off run; the brief for this datasheet named sf -40 C, whose mean
is 700.9 mV), on the commit before the datasheet (0e65d64), 2026-12-26 17:38 UTC: mean 511.4 mV, sigma 30.6 mV,
mean - 4 sigma 389 mV, every sample above 443 mV. Plotted from `doc/data/write_trip.csv`
(`scripts/plot_write_trip.py`).

### Held-high read bitline under bounce

![Held-high RBL against the sense trip, ff](rbl_hold.png)

`signoff sim signoff/theta_port.toml rbl_hold --corner ff` (1.98 V, 85 C; column's other 15 rows store 1, the
read row 0), on the commit before the datasheet (0e65d64), 2026-12-26 17:38 UTC: margin at the end of
evaluation 807.3 mV (the worse of the two bounce timings), least over the evaluation window 806.9 mV, as in the
sign-off run. The plot shows the lowest of the 16 read bitlines and the sense trip point (replica columns at
three rail offsets, interpolated along the bounced rails) for both bounce timings. From
`doc/data/rbl_hold.csv` (`scripts/plot_rbl_hold.py`).

### Layout of the core

![The drawn core](rf_core.png)

The drawn core, 16 x 16 cells with the read row and the replica column (`layout/`, `make layout`; the plot is
`scripts/plot_layout.py`'s).

## Model against transistors

The error model (`model/`; `make model CORNER=tt`) gives read access as the worse of two paths, each a sum of
terms at the bounced rails: for a 1, the REN gate on the CLK pin, the read decoder to RWL at 90 %, the read
bitline's discharge C_RBL dV / (I_stack - I_keeper) to the sense trip, the sense and the RD stage into 20 fF; for
a 0, the same to RWL, then the replica column's bitline and sense, RLEQB and the RD clear (doc/notes.md, The error
model). Its terms come from DC runs of the kit's devices and transients of the blocks alone, and C_RBL from the
extraction; the transistors are the bench's own short read of the extracted macro from the operating point. Runs:
`signoff sim signoff/theta_port.toml model --corner C`, 2026-12-26 18:14 to 18:20 UTC:

| corner | model access | macro access | error | row model_access |
|---|---|---|---|---|
| tt 1.8 V 27 C | 1.684 ns | 1.640 ns | 2.69 % | at most 10 %: met |
| ss 1.62 V -40 C | 3.619 ns | 3.568 ns | 1.43 % | met |
| ff 1.98 V 85 C | 1.137 ns | 1.094 ns | 3.98 % | met |
| sf 1.62 V -40 C | 3.295 ns | 3.235 ns | 1.83 % | met |
| fs 1.98 V 85 C | 1.374 ns | 1.324 ns | 3.73 % | met |

Every worst access is a 0. At tt, step by step (model against macro, ns): CLK pin to REN 0.221 / 0.220, REN to
RWL at 90 % 0.459 / 0.457, RWL to SO 0.431 / 0.436, SO to RD 0.264 / 0.254 (a 1); RWL to the replica's SOR
0.397 / 0.402, SOR to RLEQB 0.191 / 0.162, RLEQB to RD 0.416 / 0.400 (a 0). The model also gives the held
bitline's droop (150 mV, all of it the bounce: 15 off stacks leak 1 to 29 pA) and the bit-error probability from
the sense margin and its mismatch sigma (1.1e-156 at tt, 2.4e-84 at ss -40 C, from the supply-ramp runs of
18:03 to 18:08 UTC in doc/notes.md, The error model).

## How to rebuild

- `make datasheet` redraws the four plots from `doc/data/`; each table's first line names its run, and each
  plot script's `--from` rebuilds its table from a run folder (see the script's header).
- `make timing` reruns the pin timing (about 200 macro transients of 1 to 2 minutes, three at a time by
  default; `TIMING_JOBS`, `TIMING_CORNERS`); it is never part of `make test`, and `signoff run` does not run
  its benches (no row names them).
