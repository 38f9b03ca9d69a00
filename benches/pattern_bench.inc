* The pattern's bench circuit, shared by benches/pattern.sp (the sign-off's run) and benches/pattern_guess.sp
* (its operating point at tt 27 C, from which benches/pattern_guess.inc is written): the cycle and the bounce,
* the macro, its stimulus (pattern_stim.spice), the bounced rails, the clock, the RD loads and the references
* that measure/pattern.py reads.
.param tck_ns=10
.param tck={tck_ns*1e-9}
.param bounce=0.15
.include ../cells/theta_port.spice
.include pattern_stim.spice

* Bounced rails: the macro, its input buffers and its RD loads sit on vdd_b and vss_b.
Vvdd vdd_b 0 PULSE({vdd} {vdd-bounce} {tck/2} 1n 1n {tck/2-1e-9} {tck})
Vvss vss_b 0 PULSE(0 {bounce} {tck/2} 1n 1n {tck/2-1e-9} {tck})

* Clock: rises at tck/2 + n*tck, 50 % duty, through a kit clock buffer on the bounced rails.
Vclk clk_i 0 PULSE(0 {vdd} {tck/2} 0.1n 0.1n {tck/2-0.1e-9} {tck})
Xbuf_clk clk_i vss_b vss_b vdd_b vdd_b clk sky130_fd_sc_hd__clkbuf_4

Xdut clk we wa0 wa1 wa2 wa3 wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15
+ re ra0 ra1 ra2 ra3 rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11 rd12 rd13 rd14 rd15 vdd_b vss_b theta_port
* References for measure/pattern.py: the corner's vdd and the cycle in ns, saved with the waves.
Vvdd_ref vdd_ref 0 {vdd}
Vtck_ref tck_ref 0 {tck_ns}

* Each RD pin loaded by 20 fF (the plan's interface).
Crd0 rd0 vss_b 20f
Crd1 rd1 vss_b 20f
Crd2 rd2 vss_b 20f
Crd3 rd3 vss_b 20f
Crd4 rd4 vss_b 20f
Crd5 rd5 vss_b 20f
Crd6 rd6 vss_b 20f
Crd7 rd7 vss_b 20f
Crd8 rd8 vss_b 20f
Crd9 rd9 vss_b 20f
Crd10 rd10 vss_b 20f
Crd11 rd11 vss_b 20f
Crd12 rd12 vss_b 20f
Crd13 rd13 vss_b 20f
Crd14 rd14 vss_b 20f
Crd15 rd15 vss_b 20f
