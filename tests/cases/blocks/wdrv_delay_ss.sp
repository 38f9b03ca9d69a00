* rf_wdrv WEND -> bitline low delays at ss, 1.62 V, -40 C (writes run in CLK low, with no bounce).
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
.param vd=1.62
.include wdrv_delay.inc
.end
