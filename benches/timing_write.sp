* timing_write: setup and hold of WE, WA and WD at CLK, on the whole macro with supply and ground bounce
* A characterisation bench for the datasheet (scripts/timing.py bisects {skew_ns}); no sign-off row reads it.
* One input (or the WD bus) moves from its old to its new level at edge 0, {skew_ns} after the CLK edge
* (both at the input sources, 50 % points; negative: before); the write flops take one or the other:
*   case 1  WE   (dir 1: 0 -> 1, dir 0: 1 -> 0)   WA = 0, WD = 0x5555
*   case 2  WA0  (dir 1: 0 -> 1, dir 0: 1 -> 0)   WE = 1, WD = 0x5555; the write lands in row 0 or row 1
*   case 3  WA2  (dir 1: 0 -> 1, dir 0: 1 -> 0)   WE = 1, WD = 0x5555; row 0 or row 4 (the predecoded
*           line of the most load, PY0, against PY1: rf_dec)
*   case 4  WD   every bit at once, even bits 0 -> 1 and odd bits 1 -> 0 (dir 1 only): 0xAAAA -> 0x5555 into
*           row 0; WD0 rises, WD15 (the farthest driver, rf_core's floorplan) falls
*   edge 0  the write under test (CLK low after it); WE falls 5 ns after the edge, so no later edge writes
*   edge 1  reads row 0 (RE rises 0.5 ns after edge 0 and is latched in CLK low)
*   edge 2  reads row 1 (case 2) or row 4 (case 3); cases 1 and 4 end after edge 1
* Defined start (DR11, DR12): every row holds 0xAAAA (benches/timing_write_ic.inc, scripts/gen_ic.py), the
* operating point with the cells and the write-enable flop held, as the decode bench starts.
* Prints rd<j>_a and rd<j>_b (RD at 4.5 ns after edges 1 and 2, before CLK falls), and pin_skew_ns: the moving
* pin's 50 % crossing less the CLK pin's, both after their input buffers (the figure the datasheet quotes);
* scripts/timing.py reads them from the run log and classifies the run as the new level taken, the old, or
* neither (a corrupted cycle).
.param skew_ns=0 case=2 dir=1
.param tck_ns=10
.param tck={tck_ns*1e-9}
.param bounce=0.15
.param t0={tck/2}
.param ts={t0+skew_ns*1e-9}
* old and new level (0 or 1) of each input at edge 0
.param we_o={case==1?1-dir:1}  we_n={case==1?dir:1}
.param wa0_o={case==2?1-dir:0} wa0_n={case==2?dir:0}
.param wa2_o={case==3?1-dir:0} wa2_n={case==3?dir:0}
.param de_o={case==4?0:1}      de_n=1
.param dd_o={case==4?1:0}      dd_n=0
* RA at edge 2: row 1 (case 2) or row 4 (case 3)
.param rb0={case==2?1:0} rb2={case==3?1:0}
.param tstop={(case==2||case==3)?3*tck:2*tck}
.include ../cells/theta_port.spice
.include timing_write_ic.inc

* Bounced rails, clock and buffers as in the decode bench.
Vvdd vdd_b 0 PULSE({vdd} {vdd-bounce} {tck/2} 1n 1n {tck/2-1e-9} {tck})
Vvss vss_b 0 PULSE(0 {bounce} {tck/2} 1n 1n {tck/2-1e-9} {tck})
Vclk clk_i 0 PULSE(0 {vdd} {tck/2} 0.1n 0.1n {tck/2-0.1e-9} {tck})
Xbuf_clk clk_i vss_b vss_b vdd_b vdd_b clk sky130_fd_sc_hd__clkbuf_4
* The moving input's 50 % point at ts + 0.05 ns, as the clock source's at t0 + 0.05 ns.
Vwe we_i 0 PWL(0 {we_o*vdd} {ts} {we_o*vdd} {ts+0.1n} {we_n*vdd} {t0+tck/2} {we_n*vdd} {t0+tck/2+0.1n} 0)
Vwa0 wa0_i 0 PWL(0 {wa0_o*vdd} {ts} {wa0_o*vdd} {ts+0.1n} {wa0_n*vdd})
Vwa1 wa1_i 0 0
Vwa2 wa2_i 0 PWL(0 {wa2_o*vdd} {ts} {wa2_o*vdd} {ts+0.1n} {wa2_n*vdd})
Vwa3 wa3_i 0 0
* WD: even bits (de) and odd bits (dd)
Vde de_i 0 PWL(0 {de_o*vdd} {ts} {de_o*vdd} {ts+0.1n} {de_n*vdd})
Vdd dd_i 0 PWL(0 {dd_o*vdd} {ts} {dd_o*vdd} {ts+0.1n} {dd_n*vdd})
* RE: low at edge 0, high from 0.5 ns after it. RA: 0 at edge 1, row rb at edge 2 (changed 0.5 ns after edge 1).
Vre re_i 0 PWL(0 0 {t0+0.5n} 0 {t0+0.6n} {vdd})
Vra0 ra0_i 0 PWL(0 0 {t0+tck+0.5n} 0 {t0+tck+0.6n} {rb0*vdd})
Vra2 ra2_i 0 PWL(0 0 {t0+tck+0.5n} 0 {t0+tck+0.6n} {rb2*vdd})
Xbuf_we we_i vss_b vss_b vdd_b vdd_b we sky130_fd_sc_hd__buf_2
Xbuf_re re_i vss_b vss_b vdd_b vdd_b re sky130_fd_sc_hd__buf_2
Xbuf_wa0 wa0_i vss_b vss_b vdd_b vdd_b wa0 sky130_fd_sc_hd__buf_2
Xbuf_wa1 wa1_i vss_b vss_b vdd_b vdd_b wa1 sky130_fd_sc_hd__buf_2
Xbuf_wa2 wa2_i vss_b vss_b vdd_b vdd_b wa2 sky130_fd_sc_hd__buf_2
Xbuf_wa3 wa3_i vss_b vss_b vdd_b vdd_b wa3 sky130_fd_sc_hd__buf_2
* One buffer for each WD pin, so that every pin sees its own driver (each drives one flop).
Xbuf_wd0 de_i vss_b vss_b vdd_b vdd_b wd0 sky130_fd_sc_hd__buf_2
Xbuf_wd1 dd_i vss_b vss_b vdd_b vdd_b wd1 sky130_fd_sc_hd__buf_2
Xbuf_wd2 de_i vss_b vss_b vdd_b vdd_b wd2 sky130_fd_sc_hd__buf_2
Xbuf_wd3 dd_i vss_b vss_b vdd_b vdd_b wd3 sky130_fd_sc_hd__buf_2
Xbuf_wd4 de_i vss_b vss_b vdd_b vdd_b wd4 sky130_fd_sc_hd__buf_2
Xbuf_wd5 dd_i vss_b vss_b vdd_b vdd_b wd5 sky130_fd_sc_hd__buf_2
Xbuf_wd6 de_i vss_b vss_b vdd_b vdd_b wd6 sky130_fd_sc_hd__buf_2
Xbuf_wd7 dd_i vss_b vss_b vdd_b vdd_b wd7 sky130_fd_sc_hd__buf_2
Xbuf_wd8 de_i vss_b vss_b vdd_b vdd_b wd8 sky130_fd_sc_hd__buf_2
Xbuf_wd9 dd_i vss_b vss_b vdd_b vdd_b wd9 sky130_fd_sc_hd__buf_2
Xbuf_wd10 de_i vss_b vss_b vdd_b vdd_b wd10 sky130_fd_sc_hd__buf_2
Xbuf_wd11 dd_i vss_b vss_b vdd_b vdd_b wd11 sky130_fd_sc_hd__buf_2
Xbuf_wd12 de_i vss_b vss_b vdd_b vdd_b wd12 sky130_fd_sc_hd__buf_2
Xbuf_wd13 dd_i vss_b vss_b vdd_b vdd_b wd13 sky130_fd_sc_hd__buf_2
Xbuf_wd14 de_i vss_b vss_b vdd_b vdd_b wd14 sky130_fd_sc_hd__buf_2
Xbuf_wd15 dd_i vss_b vss_b vdd_b vdd_b wd15 sky130_fd_sc_hd__buf_2
Xbuf_ra0 ra0_i vss_b vss_b vdd_b vdd_b ra0 sky130_fd_sc_hd__buf_2
Xbuf_ra2 ra2_i vss_b vss_b vdd_b vdd_b ra2 sky130_fd_sc_hd__buf_2
Vra1 ra1 vss_b 0
Vra3 ra3 vss_b 0

Xdut clk we wa0 wa1 wa2 wa3 wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15
+ re ra0 ra1 ra2 ra3 rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11 rd12 rd13 rd14 rd15 vdd_b vss_b theta_port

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

* The moving pin (WD0 for case 4), for its 50 % crossing.
* (ngspice gave 0 for a comparison in braces on a B-source line, {case==3}: the selectors are parameters.)
.param m1={case==1?1:0} m2={case==2?1:0} m3={case==3?1:0} m4={case==4?1:0}
Bmv mv 0 V={m1}*v(we)+{m2}*v(wa0)+{m3}*v(wa2)+{m4}*v(wd0)
.save v(clk) v(mv) v(rd0) v(rd1) v(rd2) v(rd3) v(rd4) v(rd5) v(rd6) v(rd7) v(rd8) v(rd9) v(rd10) v(rd11)
+ v(rd12) v(rd13) v(rd14) v(rd15)
.options noinit vntol=5e-5 abstol=1e-9
* The measures run in .control: ngspice in batch mode runs the transient a second time when the deck holds both
* .meas lines and a .control section that runs (doc/notes.md, The datasheet's benches). .control reads no {}
* expressions, so the times and levels it needs come in as .csparam.
.csparam tend={tstop}
.csparam ta={t0+tck+0.45*tck}
.csparam tb={tstop-0.05*tck}
.csparam tdmv={ts-1n}
.csparam half={vdd/2}
.csparam vsup={vdd}

.control
tran 0.2n $&tend 0 1n
rusage time trantime totiter traniter
meas tran t_clk when v(clk)=$&half rise=1
meas tran t_mv when v(mv)=$&half cross=1 td=$&tdmv
let pin_skew = (t_mv - t_clk) * 1e9
echo "pin_skew_ns = $&pin_skew"
echo "vdd_v = $&vsup"
meas tran rd0_a find v(rd0) at=$&ta
meas tran rd1_a find v(rd1) at=$&ta
meas tran rd2_a find v(rd2) at=$&ta
meas tran rd3_a find v(rd3) at=$&ta
meas tran rd4_a find v(rd4) at=$&ta
meas tran rd5_a find v(rd5) at=$&ta
meas tran rd6_a find v(rd6) at=$&ta
meas tran rd7_a find v(rd7) at=$&ta
meas tran rd8_a find v(rd8) at=$&ta
meas tran rd9_a find v(rd9) at=$&ta
meas tran rd10_a find v(rd10) at=$&ta
meas tran rd11_a find v(rd11) at=$&ta
meas tran rd12_a find v(rd12) at=$&ta
meas tran rd13_a find v(rd13) at=$&ta
meas tran rd14_a find v(rd14) at=$&ta
meas tran rd15_a find v(rd15) at=$&ta
meas tran rd0_b find v(rd0) at=$&tb
meas tran rd1_b find v(rd1) at=$&tb
meas tran rd2_b find v(rd2) at=$&tb
meas tran rd3_b find v(rd3) at=$&tb
meas tran rd4_b find v(rd4) at=$&tb
meas tran rd5_b find v(rd5) at=$&tb
meas tran rd6_b find v(rd6) at=$&tb
meas tran rd7_b find v(rd7) at=$&tb
meas tran rd8_b find v(rd8) at=$&tb
meas tran rd9_b find v(rd9) at=$&tb
meas tran rd10_b find v(rd10) at=$&tb
meas tran rd11_b find v(rd11) at=$&tb
meas tran rd12_b find v(rd12) at=$&tb
meas tran rd13_b find v(rd13) at=$&tb
meas tran rd14_b find v(rd14) at=$&tb
meas tran rd15_b find v(rd15) at=$&tb
.endc
.end
