# Theta-port review table

Each finding of the design review of the plan (DR1 to DR9), the test or run that covers it, its figure
now, and its status. "Met" means every run named here meets the finding's bar; a run that was not made is
said so. Figures name their run; "the sign-off run" is RUN_NAME.

| finding | test or run | figure now | status |
|---|---|---|---|
| DR1 Read access at SS, -40 C, with bounce | `pattern` at ss 1.62 V, -40 C and 85 C (row `read_access`), printing `step_clk_ren_ns`, `step_ren_rwl_ns`, `step_rwl_so_ns`, `step_so_rd_ns` beside the plan's budget | DR1_FIGURE | DR1_STATUS |
| DR2 Write end releases the bitlines while WWL is still open | `pattern` at every corner, -40 and 85 C: `gap_wwl_release_ns` (project row `gap_wwl_release`, 0.1 ns or more); `cell_write` starts from a known state, writes both ways and prints `flipped_both_high` (a flip with both bitlines high is a failure, not a trip) | DR2_FIGURE | DR2_STATUS |
| DR3 RD dropped with RE low | `pattern` cycle 17: RE low after the read of row 15 (0xFFFF); RD must stay within 20 % of its rail over the whole cycle, not only at the compare (counted in `bit_errors`, rows `pattern_errors` and `pattern_tt`) | DR3_FIGURE | DR3_STATUS |
| DR4 Model without the phase delay, clock buffer and RD latch | the `model` bench (row `model_access`) | the model is not built | open: listed in `signoff/pending` (`model`, `theta_port:spec:model_access`) |
| DR5 Pattern blind to a write into the wrong row | the pattern's order (`measure/pattern_def.py`): all 16 words written, then each row read while the row read last gets its own inverse, then the inverses read while rows are written back; `tests/test_pattern_def.py` plants every one of the 240 single-row write aliases and 240 read aliases into a model of the array (no simulation) and each is caught. The planted patch on the transistor netlist (a WWL select aliased onto another row, making `pattern_errors` fail) | 240 of 240 write and 240 of 240 read aliases caught (pytest, 2026-12-25); the planted patch is not built | partly: the order is checked; the planted patch is open in `signoff/pending` (`faults`) |
| DR6 Windows fixed in nanoseconds at every corner | `pattern` at every corner, -40 and 85 C: each window's smallest gap, as project rows at 0.1 ns or more (`gap_pre_rwl`, `gap_rle_pre`, `gap_rwl_wwl`, `gap_wwl_release`, `gap_wwl_waddr`, `gap_rlatch`) | DR6_FIGURE | DR6_STATUS |
| DR7 Sign-off run time | one-core timings of `pattern` and `cell_hold`, and the CI total (`docs/notes.md`, section Run times) | DR7_FIGURE | DR7_STATUS |
| DR8 Thin 4-sigma budgets | `make mc BLOCK=cell SEEDS=30` (`scripts/mc.py signoff/theta_port.toml tt,ss,ff,sf,fs 1.62 -40,85 30 --jobs 2`, 2026-12-25): hold SNM and write trip, 30 samples at each of the 10 corner-temperatures, fs 85 C and sf -40 C among them; the goals in the sign-off run | hold: lowest mean less 4 times the largest sigma 485.9 mV (lowest mean at sf -40 C); write trip 384.9 mV (lowest mean at fs -40 C); fs 85 C hold 654.8 mV mean, 10.7 mV sigma; sf -40 C write 700.9 mV mean, 30.1 mV sigma; no sample flipped with both bitlines high | met (the plan's 300 mV target too); the worst corners were not the ones the review named |
| DR9 Held-high margin measured after the bounce has gone | `rbl_hold` at ff 1.98 V 85 C: both bounce timings (a: return over 1 ns after CLK fall; b: return edge ending at CLK fall), `margin_mv` the worse at the end of evaluation (row `rbl_margin`), `margin_min_mv` the lowest over the whole evaluation window (project row `rbl_margin_min`) | DR9_FIGURE | DR9_STATUS |

The second review's cases are in `doc/design_review.rst`: case 1 (read latches opening while the read
closes) is covered by the project row `gap_rlatch` and by the pattern's input and compare timing; case 2
(inverses written into other rows) by the project row `pattern_cells_both`.
