* model read: a short read sequence of the whole macro, the reference the error model is judged against
* The macro starts as a chip does (the design review, DR12): from ngspice's operating point, idle with CLK low, every
* cell and the logic's write-enable flop held by .ic (start.inc, written by model/macro.py: rows 0 and 1 hold the
* inverse of the word written into them, the other rows all ones, so that each of their read stacks is on), then
* released when the transient begins. At -40 C Newton did not reach that operating point from the idle logic's
* guess alone (dynamic gmin stepping, minutes a run, once with every write word line at mid-rail: the design notes,
* The error model); so Newton's first guess of every periphery node (guess.inc, .nodeset, released before the
* operating point is final) is the same circuit's operating point at 27 C, where it converges directly, found by a
* first run of this deck (model/macro.py). Then three clock edges, 10 ns apart:
*   edge A (4 ns)  writes row 1 with ~W (RE low);
*   edge 0         writes row 0 with W and reads row 1: every RD goes to ~W;
*   edge 1         reads row 0: every RD flips, the bits of W that are 1 set by their sense, those that are 0
*                  cleared through the replica column (RLEQB). This read is the one measured.
* W (word.inc, written by model/bench.py) holds a 1 in the column with the largest extracted read bitline.
* Bounce as in the pattern bench (the plan, section Margin, "Bounce"): from each CLK rise VDD falls and VSS rises
* by 150 mV over 1 ns, stay there to CLK fall and return over 1 ns. Inputs change 0.5 ns after the edge before
* theirs, through kit buffers on the bounced rails. Access is measured as the pattern measures it (model/macro.py).
.param tck_ns=10
.param tck={tck_ns*1e-9}
.param ta=4n
.param t0={ta+tck}
.param bounce=0.15

* the rails, bounced on each evaluation
Vvdd vdd_b 0 PULSE({vdd} {vdd-bounce} {ta} 1n 1n {tck/2-1e-9} {tck})
Vvss vss_b 0 PULSE(0 {bounce} {ta} 1n 1n {tck/2-1e-9} {tck})
Vclk clk_i 0 PULSE(0 {vdd} {ta} 0.1n 0.1n {tck/2-0.1e-9} {tck})
Xbuf_clk clk_i vss_b vss_b vdd_b vdd_b clk sky130_fd_sc_hd__clkbuf_4
* WE high for edges A and 0; WA = 1 for edge A, 0 after; RE low for edge A, high after; RA = 1 for edge 0, 0
* for edge 1.
Vwe we_i 0 PWL(0 {vdd} {t0+0.5e-9} {vdd} {t0+0.6e-9} 0)
Vwa0 wa0_i 0 PWL(0 {vdd} {ta+0.5e-9} {vdd} {ta+0.6e-9} 0)
Vre re_i 0 PWL(0 0 {ta+0.5e-9} 0 {ta+0.6e-9} {vdd})
Vra0 ra0_i 0 PWL(0 {vdd} {t0+0.5e-9} {vdd} {t0+0.6e-9} 0)
Xbuf_we we_i vss_b vss_b vdd_b vdd_b we sky130_fd_sc_hd__buf_2
Xbuf_wa0 wa0_i vss_b vss_b vdd_b vdd_b wa0 sky130_fd_sc_hd__buf_4
Xbuf_re re_i vss_b vss_b vdd_b vdd_b re sky130_fd_sc_hd__buf_2
Xbuf_ra0 ra0_i vss_b vss_b vdd_b vdd_b ra0 sky130_fd_sc_hd__buf_2
* WA1-3 and RA1-3 low: tied to the bounced ground, as a buffer holding 0 would be. WD: ~W for edge A, W after
* (word.inc: a source and a kit buffer a bit).
.include word.inc
.include start.inc
.include guess.inc

Xdut clk we wa0 vss_b vss_b vss_b wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15
+ re ra0 vss_b vss_b vss_b rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11 rd12 rd13 rd14 rd15 vdd_b vss_b theta_port
Vvdd_ref vdd_ref 0 {vdd}
Vtck_ref tck_ref 0 {tck_ns}
Vt0_ref t0_ref 0 {t0*1e9}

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

.save v(vdd_ref) v(tck_ref) v(t0_ref) v(clk) v(vdd_b) v(vss_b) v(rd0) v(rd1) v(rd2) v(rd3) v(rd4) v(rd5) v(rd6)
+ v(rd7) v(rd8) v(rd9) v(rd10) v(rd11) v(rd12) v(rd13) v(rd14) v(rd15) v(xdut.ren) v(xdut.rle) v(xdut.pre_b)
+ v(xdut.xcore.rblr) v(xdut.xcore.xrrep_sor) v(xdut.xcore.rleqb)
.include save.inc
* Newton tolerances and step limit as in the pattern bench (the design notes, Run times).
.options noinit vntol=5e-5 abstol=1e-9
.tran 0.2n {t0+tck+tck/2} 0 1n

.control
run
rusage time trantime totiter traniter
set filetype=binary
write read.raw
.endc
.end
