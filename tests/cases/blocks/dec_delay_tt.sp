* rf_dec EN -> WL delays at tt, 1.8 V, 27 C, with 0.15 V supply and ground bounce.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vd=1.8 b=0.15
.include dec_delay.inc
.end
