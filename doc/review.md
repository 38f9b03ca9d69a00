# Theta-port review table

Each finding of the design reviews (DR1 to DR9 of the plan, DR10 and DR11 of the first cut, DR12 to DR14 of the drawn core), the test or run that covers it, its figure
now, and its status. "Met" means every run named here meets the finding's bar; a run that was not made is
said so. Figures name their run; "the sign-off run" is the CI run of commit b3775f3 (`bash .ci/run` on a clean clone held to 2 cores, 2026-12-26 23:12 to 2026-12-27 01:25 UTC, SIGNOFF PASS, exit 0; README, section Results; against the CI run of 4508eb7, 2026-12-26 19:28 to 21:13 UTC, whose pattern started from uic, the pattern's figures moved by 5.4 ps at most and every other figure came out the same), which simulates the extracted core (Magic's extraction of the drawn rf_core, couplings under 0.1 fF moved to ground) with the periphery's estimated wire loads.

| finding | test or run | figure now | status |
|---|---|---|---|
| DR1 Read access at SS, -40 C, with bounce | `pattern` at ss 1.62 V, -40 C and 85 C (row `read_access`), printing `step_clk_ren_ns`, `step_ren_rwl_ns`, `step_rwl_so_ns`, `step_so_rd_ns` beside the plan's budget | the sign-off run: access 3.572 ns at ss -40 C (a 0, cleared through the replica; a 1 2.979 ns), 2.851 ns at ss 85 C (limit 4.0 ns); steps of the 1 at ss -40 C against the plan's budget: CLK to REN 0.457 ns (0.6 for buffer and gate), REN to RWL 90 % 1.162 ns (0.8), RWL to sense output 0.826 ns (0.8), sense output to RD 0.534 ns (0.6) | met on the extracted core; the plan's 2.8 ns budget is not held (REN to RWL and RWL to SO over theirs) |
| DR2 Write end releases the bitlines while WWL is still open | `pattern` at every corner, -40 and 85 C: `gap_wwl_release_ns` (project row `gap_wwl_release`, 0.1 ns or more); `cell_write` starts from a known state, writes both ways and prints `flipped_both_high`; planted fault `tests/faults/dr2_release_with_wen.patch` (the drivers enabled by WEN, released with the word line's enable): the `decode` bench at tt (row `decode_release`, 0.1 ns or more) | the sign-off run: smallest gap_wwl_release_ns 0.335 ns (ff temp=-40); `flipped_both_high` 0 in every `cell_write` sample; the clean `decode` run's gap_release_ns 0.702 ns; the planted fault dr2_release_with_wen: caught (decode_release -0.311 ns under the patch, its operating point in 37 Newton iterations as the clean run's) | met; the planted fault is caught |
| DR3 RD dropped with RE low | `pattern` cycle 17: RE low after the read of row 15 (0xFFFF); RD must stay within 20 % of its rail over the whole cycle, not only at the compare (counted in `bit_errors`, rows `pattern_errors` and `pattern_tt`) | bit_errors 0 at every corner, -40 and 85 C, and at tt with a 5 ns cycle, the sign-off run; RLE stays low with RE low, so RLEQB stays high and RD holds | met |
| DR4 Model without the phase delay, clock buffer and RD latch | the `model` bench (row `model_access`, at most 10 % at every corner): the model (`model/`) sums the REN gate on the CLK pin, the read decoder to RWL at 90 %, the bitline discharge C_RBL dV / (I_stack - I_keeper) integrated at the bounce of each instant, the sense and the RD stage for a 1, and the replica's bitline, sense, RLEQB and the RD clear for a 0 (the worse is the access); device terms from DC runs at the corner, block terms from transients of the blocks alone, C_RBL from the extraction; the bench's own short read of the extracted macro is the reference, and `make model` prints each term beside the macro's step; pytest on the equations with hand-worked answers (tests/test_model.py) | `signoff sim signoff/theta_port.toml model --corner C`, 2026-12-26 18:14 to 18:20 UTC (the macro read from the operating point): access_error_pct 2.69 % (tt), 1.43 % (ss -40 C: model 3.619 ns, macro 3.568 ns, both a 0), 3.98 % (ff), 1.83 % (sf -40 C), 3.73 % (fs); the largest term error left, SOR to RLEQB, 7 to 18 % long (doc/notes.md, The error model); the sign-off run: the same five figures (largest 3.978 % at ff, least 1.433 % at ss) | met |
| DR5 Pattern blind to a write into the wrong row | the pattern's order (`measure/pattern_def.py`): all 16 words written, then each row read while the row read last gets its own inverse, then the inverses read while rows are written back; `tests/test_pattern_def.py` plants every one of the 240 single-row write aliases and 240 read aliases into a model of the array (no simulation) and each is caught; planted fault `tests/faults/dr5_wwl_alias.patch` (row 5's write select wired onto row 6's): the `decode` bench at tt, each write and read address once (row `decode_errors`, 0 cycles) | 240 of 240 write and 240 of 240 read aliases caught (pytest in the sign-off run); the clean `decode` run: 0 wrong cycles, 0 of 256 bits wrong (the bench starts from the operating point with the cells held, so the macro starts idle: doc/notes.md, The decode bench's start); the planted fault dr5_wwl_alias: caught (decode_errors 2 cycles under the patch: no WWL at address 5, WWL5 with WWL6 at address 6) | met; the planted fault is caught |
| DR6 Windows fixed in nanoseconds at every corner | `pattern` at every corner, -40 and 85 C: each window's smallest gap, as project rows at 0.1 ns or more (`gap_pre_rwl`, `gap_rle_pre`, `gap_rwl_wwl`, `gap_wwl_release`, `gap_wwl_waddr`, `gap_rlatch`) | smallest gaps over the 10 corner-temperatures and tt at 5 ns (the sign-off run): PRE_B-RWL 0.287 ns (ff temp=-40), RD latches closed-PRE_B 0.234 ns (ff temp=-40), RWL-WWL 0.606 ns (ff temp=-40), WWL-release 0.335 ns (ff temp=-40), WWL-new write inputs 1.698 ns (ss temp=-40), read latches 0.325 ns (ff temp=-40) | met |
| DR7 Sign-off run time | one-core timings of `pattern` and `cell_hold`, and the CI total (`doc/notes.md`, section Run times) | one `pattern` run: 15.1 to 21.7 minutes two at a time on 2 cores in the sign-off run (904 s at fs 85 C to 1,302 s at ff -40 C, whose operating point takes ngspice's transient operating point; 723 to 958 s in the CI of 4508eb7 on the same machine four hours earlier, the same work; the plan's budget: 6), after the pattern, decode and power benches took Newton tolerances of 50 uV and 1 nA and a 1 ns step limit (11 to 12 % less time, figures within 12 ps: doc/notes.md, Run times); one `cell_hold` run: 0.99 s (budget 3 s); CI total 132 minutes on 2 cores in the sign-off run (105 in the CI of 4508eb7 with the same benches but the pattern's start; the project allows 95 and CI 120, DR14) | open: CI over 95 minutes on 2 cores, and in the sign-off run over CI's 120, and the plan's 6 minutes a pattern run missed (`signoff/pending`, `run_time`) |
| DR8 Thin 4-sigma budgets | the sign-off run's goals `hold_snm_4sigma_mv` and `write_trip_4sigma_mv` (lowest mean less 4 times the largest sigma, 30 samples at each of the 10 corner-temperatures, fs 85 C and sf -40 C among them, 1.62 V); `make mc BLOCK=cell SEEDS=30` shows the sign-off's mean and sigma rows at each condition and works mean less 4 sigma from them (it judges nothing itself) | the sign-off run: hold_snm_4sigma_mv 485.92 mV (lowest mean at sf -40 C), write_trip_4sigma_mv 384.91 mV (lowest mean at fs -40 C); fs 85 C hold 654.8 mV mean, 10.7 mV sigma; sf -40 C write 700.9 mV mean, 30.1 mV sigma; no `cell_write` sample flipped with both bitlines high | met, by the sign-off's goals (the plan's 300 mV target too); the worst corners were not the ones the review named |
| DR9 Held-high margin measured after the bounce has gone | `rbl_hold` at ff 1.98 V 85 C: both bounce timings (a: return over 1 ns after CLK fall; b: return edge ending at CLK fall), `margin_mv` the worse at the end of evaluation (row `rbl_margin`), `margin_min_mv` the lowest over the whole evaluation window (project row `rbl_margin_min`) | the sign-off run: margin_mv 807.3 mV, margin_min_mv 806.85 mV (limit 150, target 300) | met |
| DR10 RD dips on every read of a 1 after a 1; power misses with an all-ones row | `pattern` at every corner, -40 and 85 C: `rd_dip_pct`, the largest RD excursion in % of the swing over reads that return the bit read before (project row `rd_dip`, at most 10 %); `power` at tt on the worst data (row 15 = 0xFFFF read every cycle, every write flipping its row); the replica's margin decks `tests/cases/blocks/rrep_margin_{ss,sf,tt,ff}.sp` on the drawn core's loads (RBL 18.49 fF, RBLR 16.88 fF, RLEQB 35.96 fF), nominal and 30 mismatch seeds at ss and sf -40 C (`tests/cases/blocks/rrep_margin_mc.py`) | the sign-off run: largest rd_dip_pct 1.06 % (sf temp=-40); power 0.938 mW at tt (limit 1.0); the replica decks (2026-12-26 13:17 to 13:26 UTC): SO to RLEQB 152 +/- 70 ps at ss -40 C (least 20 ps) and 142 +/- 40 ps at sf -40 C (least 70 ps) over 30 seeds, largest dip 0.085 %; RD fails only once RLEQB leads SO by about 0.5 ns (doc/notes.md, Margin) | met on the extracted core |
| DR11 The pattern starts from a failed operating point | every macro bench starts from `.ic` on every cell, from `scripts/gen_ic.py` (rebuilt and compared), from the operating point with those nodes held (DR12); the logic's write-enable flop starts cleared; `pattern` saves every cell's Q and prints `cells_flipped_both` (project row `pattern_cells_flipped`, 256, at every corner, -40 and 85 C); tests/test_pattern_flips.py on hand-worked sequences | the sign-off run: cells_flipped_both 256 in every run | met |
| DR12 The macro benches power up with a step of the full supply | every macro bench (`pattern`, `decode`, `rbl_hold`, `standby`, `power`, the `model` bench's macro read) starts from ngspice's operating point with the cells and the write-enable flop held by `.ic` (scripts/gen_ic.py, rebuilt and compared) and a first guess of the idle logic (`.nodeset`); the pattern also holds the idle macro's other states (the write flops, the RD latches) and takes a guess of the whole periphery, scaled to the supply, from its own operating point at tt 27 C (benches/pattern_guess.inc, scripts/gen_guess.py, rebuilt and compared); the model bench takes its guess from a first run of its own deck at 27 C; each prints `wl_start_pct`, the highest WWL or RWL before the first CLK rise in % of the supply (`measure/wl_start.py`, tests/test_wl_start.py on hand-worked cases), held to 10 % by the project rows `start_pattern`, `start_pattern_200mhz`, `start_decode`, `start_rbl_hold`, `start_standby`, `start_power`, `start_model` at the corners where each bench runs | the sign-off run: wl_start_pct of the pattern 0.0020 % at most (ff -40 C) over its 11 runs, 0.00014 % with the 5 ns cycle; wl_start_pct 0.0082 % (decode, tt), 0.0012 % (rbl_hold, ff), 0.0024 % (standby, ff), 0.0093 % (power, tt); each operating point direct, 37 to 48 Newton iterations; standby 0.1144 uA against 0.1565 from uic (the uic start left charge on the NOR stacks: doc/notes.md); the model bench's read: 0.0013 % at most (fs), every corner's operating point direct in 9 to 29 iterations; the pattern's operating point direct at every condition (11 to 32 iterations) but ff -40 C, where ngspice's transient operating point took 464 (about 2.5 minutes more; doc/notes.md, The pattern's start); its figures within 5.4 ps of the runs from uic | met |
| DR13 `make sim` prints figures of a netlist that is not signed off | `make sim` runs the sign-off's `pattern` on the extracted core (`make extract` first); `make sim SCHEMATIC=1` runs the pre-layout view and says so before and after its figures; `make sim CORNER=ss VDD=1.62 TEMP=-40` against the sign-off run's `read_access` at ss -40 C | `make sim CORNER=ss VDD=1.62 TEMP=-40` (tree of bbfb829, 2026-12-26 16:30 UTC): access_ns 3.5738 ns, the sign-off run's `read_access` at ss -40 C 3.5738 ns; `make sim SCHEMATIC=1` at the same corner (commit 0d9fe2e, 13:41 UTC): 2.8077 ns, its output saying that rf_core runs without its wires | met |
| DR14 CI fails on a slower host | every bench's `minutes` three times its slowest measured run, named beside it in the configurations; the planted fault DR2's operating point: 117 Newton iterations against the clean 61, past ngspice's direct limit of 100, so dynamic gmin stepping; cured by the idle logic's `.nodeset` (37 iterations clean and faulted; doc/notes.md, The macro benches' start); CI held to 2 cores on a clean clone, once at the end; the pattern's run time taken apart and four levers tried (doc/notes.md, Where the pattern's time goes) | the sign-off run: both planted faults caught (DR2 decode_release -0.311 ns, DR5 decode_errors 2 cycles), faults 383 s for both reruns, two at a time; time-outs: pattern 70 (its slowest run here 21.7 minutes), decode 30, power 16, model 10, rbl_hold 9, standby 7, core_read 9, logic_flow 3, pattern_guess 2 (run by `make rebuilt`), cell benches and logic 1 minute; CI 7,905 s (132 minutes) on 2 cores, 6,278 s (105 minutes) for the CI of 4508eb7; levers tried on the pattern: 2 to 7 % on a slice, none taken | time-outs and the faulted operating point met; CI over 95 minutes on 2 cores, and over 120 in the sign-off run: open (`signoff/pending`, `run_time`, with where the time goes and the attempts) |

The second review's cases are in `doc/design_review.rst`: case 1 (read latches opening while the read
closes) is covered by the project row `gap_rlatch` and by the pattern's input and compare timing; case 2
(inverses written into other rows) by the project row `pattern_cells_both`.
