* rf_wdrv WEND -> bitline low delays at tt, 1.8 V, 27 C (writes run in CLK low, with no bounce).
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vd=1.8
.include wdrv_delay.inc
.end
