* rf_wdrv writes at 100 MHz with toggling words at sf, 1.62 V, -40 C (the write trip's likely worst).
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice sf
.temp -40
.param vd=1.62
.include wdrv_energy.inc
.end
