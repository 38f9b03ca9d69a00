* Replica read column timing (DR10) at ff, 1.98 V, -40 C, with 0.15 V supply and ground bounce; nominal devices.
* A mismatch sample: the section ff_mm in place of ff, and ".option seed=N" (rrep_margin_mc.py writes them; the design
* notes, DR10, Margin: on the drawn loads only the nominal deck has been run at this corner).
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp -40
.param vd=1.98 b=0.15
.include rrep_margin.inc
.end
