* The read path CLK -> REN -> RWL and the PRE_B window at ff, 1.98 V, 85 C, with 0.15 V supply and ground bounce.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 85
.param vd=1.98 b=0.15
.include read_path.inc
.end
