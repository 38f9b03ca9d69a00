* pattern: the whole Theta-port macro writes and reads the specification's pattern, with supply and ground bounce
* The pattern (measure/pattern_def.py): all 16 address-unique words written; each row read while the row read
* last is written with its own inverse; an RE-low cycle after the all-ones read (DR3); a read and
* a write of the same row in one cycle; each inverse read while the row read last is written back
* with its word (DR5).
* Bounce (the plan, section Margin...budgets): VDD falls and VSS rises by 150 mV over 1 ns from each CLK rise,
* stay so to CLK fall and return over 1 ns after it; the input buffers sit on the same bounced rails.
* Prints (measure/pattern.py, which reads pattern.raw): bit_errors, bits_checked, access_ns, each access step's
* time and each window's smallest gap.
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

.save v(vdd_ref) v(tck_ref) v(clk) v(vdd_b) v(vss_b) v(rd0) v(rd1) v(rd2) v(rd3) v(rd4) v(rd5) v(rd6) v(rd7) v(rd8) v(rd9) v(rd10)
+ v(rd11) v(rd12) v(rd13) v(rd14) v(rd15) v(xdut.pre_b) v(xdut.rle) v(xdut.ren) v(xdut.wen) v(xdut.wend)
+ v(xdut.rwl0) v(xdut.rwl1) v(xdut.rwl2) v(xdut.rwl3) v(xdut.rwl4) v(xdut.rwl5) v(xdut.rwl6) v(xdut.rwl7)
+ v(xdut.rwl8) v(xdut.rwl9) v(xdut.rwl10) v(xdut.rwl11) v(xdut.rwl12) v(xdut.rwl13) v(xdut.rwl14) v(xdut.rwl15)
+ v(xdut.wwl0) v(xdut.wwl1) v(xdut.wwl2) v(xdut.wwl3) v(xdut.wwl4) v(xdut.wwl5) v(xdut.wwl6) v(xdut.wwl7)
+ v(xdut.wwl8) v(xdut.wwl9) v(xdut.wwl10) v(xdut.wwl11) v(xdut.wwl12) v(xdut.wwl13) v(xdut.wwl14) v(xdut.wwl15)
+ v(xdut.xlogic.re_l) v(xdut.xlogic.clk_b) v(xdut.waq0) v(xdut.waq1) v(xdut.waq2) v(xdut.waq3) v(xdut.raq0) v(xdut.raq1) v(xdut.raq2) v(xdut.raq3)
+ v(xdut.wdq0) v(xdut.wdq1) v(xdut.wdq2) v(xdut.wdq3) v(xdut.wdq4) v(xdut.wdq5) v(xdut.wdq6) v(xdut.wdq7)
+ v(xdut.wdq8) v(xdut.wdq9) v(xdut.wdq10) v(xdut.wdq11) v(xdut.wdq12) v(xdut.wdq13) v(xdut.wdq14) v(xdut.wdq15)
+ v(xdut.xcore.rbl0) v(xdut.xcore.rbl1) v(xdut.xcore.rbl2) v(xdut.xcore.rbl3) v(xdut.xcore.rbl4)
+ v(xdut.xcore.rbl5) v(xdut.xcore.rbl6) v(xdut.xcore.rbl7) v(xdut.xcore.rbl8) v(xdut.xcore.rbl9)
+ v(xdut.xcore.rbl10) v(xdut.xcore.rbl11) v(xdut.xcore.rbl12) v(xdut.xcore.rbl13) v(xdut.xcore.rbl14)
+ v(xdut.xcore.rbl15) v(xdut.xcore.xrc0.so) v(xdut.xcore.xrc1.so) v(xdut.xcore.xrc2.so) v(xdut.xcore.xrc3.so)
+ v(xdut.xcore.xrc4.so) v(xdut.xcore.xrc5.so) v(xdut.xcore.xrc6.so) v(xdut.xcore.xrc7.so) v(xdut.xcore.xrc8.so)
+ v(xdut.xcore.xrc9.so) v(xdut.xcore.xrc10.so) v(xdut.xcore.xrc11.so) v(xdut.xcore.xrc12.so)
+ v(xdut.xcore.xrc13.so) v(xdut.xcore.xrc14.so) v(xdut.xcore.xrc15.so)
.tran 0.2n {t_stop}

.control
run
set filetype=binary
write pattern.raw
.endc
.end
