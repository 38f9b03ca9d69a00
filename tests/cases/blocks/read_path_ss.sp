* The read path CLK -> REN -> RWL at ss, 1.62 V, -40 C, with 0.15 V supply and ground bounce (1.32 V across the rails).
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
.param vd=1.62 b=0.15
.include read_path.inc
.end
