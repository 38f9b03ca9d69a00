* rf_wdrv power at 100 MHz with toggling words, tt, 1.8 V, 27 C.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vd=1.8
.include wdrv_energy.inc
.end
