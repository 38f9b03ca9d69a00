* Replica read column timing (DR10) at ss, 1.62 V, -40 C, with 0.15 V supply and ground bounce; nominal devices.
* A mismatch sample: the section ss_mm in place of ss, and ".option seed=N" (rrep_margin_mc.py writes them; the design
* notes, DR10, Margin: seeds 1-30).
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
.param vd=1.62 b=0.15
.include rrep_margin.inc
.end
