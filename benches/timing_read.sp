* timing_read: setup and hold of RE and RA at CLK, and RD's access and retain, on the whole macro with bounce
* A characterisation bench for the datasheet (scripts/timing.py bisects {skew_ns}); no sign-off row reads it.
* RE and RA pass through latches open while CLK is low (rtl/rf_logic.sv), so the read address is decoded before
* CLK rise: their setup includes that decode. One input moves from its old to its new level {skew_ns} after the
* CLK edge that starts the read under test (edge 1; both at the input sources, 50 % points; negative: before):
*   case 1  RE   (dir 1: 0 -> 1, dir 0: 1 -> 0)   RA = 0; RD keeps 0x00FF (no read) or reads row 0, 0x5555
*   case 2  RA0  (dir 1: 0 -> 1, dir 0: 1 -> 0)   RE = 1; RD reads row 0 (0x5555) or row 1 (0xAAAA)
*   case 3  RA2  (dir 1: 0 -> 1, dir 0: 1 -> 0)   RE = 1; row 0 or row 4 (0xAAAA): the predecoded line of the
*           most load, PY0, against PY1, on the predecoder without the enable, which must settle before REN
*           (cells/rf_dec.spice)
*   edge 0  reads row 15 (0x00FF), so that RD holds a word unlike both outcomes; 1 ns after it RA and RE take
*           their old levels
*   edge 1  the read under test; the run ends at CLK fall
* No write: WE, WA and WD are tied low. Defined start (DR11, DR12): benches/timing_read_ic.inc (scripts/gen_ic.py),
* the operating point with the cells and the write-enable flop held, as the decode bench starts.
* Prints pin_skew_ns (the moving pin's 50 % crossing less the CLK pin's, after their input buffers) and rd<j>_e
* (RD before CLK falls); scripts/timing.py reads timing_read.raw for RD at 4.0 ns after the CLK pin's rise (the
* access limit), RD's access, and its retain (how long the word read at edge 0 stays after the rise of edge 1).
.param skew_ns=0 case=2 dir=1
.param tck_ns=10
.param tck={tck_ns*1e-9}
.param bounce=0.15
.param t0={tck/2}
.param t1={t0+tck}
.param ts={t1+skew_ns*1e-9}
* level at edge 0, then old and new level (0 or 1) at edge 1
.param re_o={case==1?1-dir:1}  re_n={case==1?dir:1}
.param ra0_o={case==2?1-dir:0} ra0_n={case==2?dir:0}
.param ra2_o={case==3?1-dir:0} ra2_n={case==3?dir:0}
.include ../cells/theta_port.spice
.include timing_read_ic.inc

* Bounced rails, clock and buffers as in the decode bench.
Vvdd vdd_b 0 PULSE({vdd} {vdd-bounce} {tck/2} 1n 1n {tck/2-1e-9} {tck})
Vvss vss_b 0 PULSE(0 {bounce} {tck/2} 1n 1n {tck/2-1e-9} {tck})
Vclk clk_i 0 PULSE(0 {vdd} {tck/2} 0.1n 0.1n {tck/2-0.1e-9} {tck})
Xbuf_clk clk_i vss_b vss_b vdd_b vdd_b clk sky130_fd_sc_hd__clkbuf_4
* The moving input's 50 % point at ts + 0.05 ns, as the clock source's at t1 + 0.05 ns.
Vre re_i 0 PWL(0 {vdd} {t0+1n} {vdd} {t0+1.1n} {re_o*vdd} {ts} {re_o*vdd} {ts+0.1n} {re_n*vdd})
Vra0 ra0_i 0 PWL(0 {vdd} {t0+1n} {vdd} {t0+1.1n} {ra0_o*vdd} {ts} {ra0_o*vdd} {ts+0.1n} {ra0_n*vdd})
Vra1 ra1_i 0 PWL(0 {vdd} {t0+1n} {vdd} {t0+1.1n} 0)
Vra2 ra2_i 0 PWL(0 {vdd} {t0+1n} {vdd} {t0+1.1n} {ra2_o*vdd} {ts} {ra2_o*vdd} {ts+0.1n} {ra2_n*vdd})
Vra3 ra3_i 0 PWL(0 {vdd} {t0+1n} {vdd} {t0+1.1n} 0)
Xbuf_re re_i vss_b vss_b vdd_b vdd_b re sky130_fd_sc_hd__buf_2
Xbuf_ra0 ra0_i vss_b vss_b vdd_b vdd_b ra0 sky130_fd_sc_hd__buf_2
Xbuf_ra1 ra1_i vss_b vss_b vdd_b vdd_b ra1 sky130_fd_sc_hd__buf_2
Xbuf_ra2 ra2_i vss_b vss_b vdd_b vdd_b ra2 sky130_fd_sc_hd__buf_2
Xbuf_ra3 ra3_i vss_b vss_b vdd_b vdd_b ra3 sky130_fd_sc_hd__buf_2

* WE, WA and WD tied to the (bounced) ground: no write.
Xdut clk vss_b vss_b vss_b vss_b vss_b vss_b vss_b vss_b vss_b vss_b vss_b vss_b vss_b vss_b vss_b vss_b vss_b
+ vss_b vss_b vss_b vss_b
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

* The moving pin, for its 50 % crossing.
* (ngspice gave 0 for a comparison in braces on a B-source line, {case==3}: the selectors are parameters.)
.param m1={case==1?1:0} m2={case==2?1:0} m3={case==3?1:0}
Bmv mv 0 V={m1}*v(re)+{m2}*v(ra0)+{m3}*v(ra2)
.save v(clk) v(mv) v(vdd_b) v(vss_b) v(rd0) v(rd1) v(rd2) v(rd3) v(rd4) v(rd5) v(rd6) v(rd7) v(rd8)
+ v(rd9) v(rd10) v(rd11) v(rd12) v(rd13) v(rd14) v(rd15)
.options noinit vntol=5e-5 abstol=1e-9
* The measures run in .control: ngspice in batch mode runs the transient a second time when the deck holds both
* .meas lines and a .control section that runs (doc/notes.md, The datasheet's benches). .control reads no {}
* expressions, so the times and levels it needs come in as .csparam.
.csparam tend={t1+tck/2}
.csparam te={t1+0.45*tck}
.csparam tdmv={ts-1n}
.csparam half={vdd/2}
.csparam vsup={vdd}

.control
tran 0.2n $&tend 0 1n
rusage time trantime totiter traniter
meas tran t_clk when v(clk)=$&half rise=2
meas tran t_mv when v(mv)=$&half cross=1 td=$&tdmv
let pin_skew = (t_mv - t_clk) * 1e9
echo "pin_skew_ns = $&pin_skew"
echo "vdd_v = $&vsup"
meas tran rd0_e find v(rd0) at=$&te
meas tran rd1_e find v(rd1) at=$&te
meas tran rd2_e find v(rd2) at=$&te
meas tran rd3_e find v(rd3) at=$&te
meas tran rd4_e find v(rd4) at=$&te
meas tran rd5_e find v(rd5) at=$&te
meas tran rd6_e find v(rd6) at=$&te
meas tran rd7_e find v(rd7) at=$&te
meas tran rd8_e find v(rd8) at=$&te
meas tran rd9_e find v(rd9) at=$&te
meas tran rd10_e find v(rd10) at=$&te
meas tran rd11_e find v(rd11) at=$&te
meas tran rd12_e find v(rd12) at=$&te
meas tran rd13_e find v(rd13) at=$&te
meas tran rd14_e find v(rd14) at=$&te
meas tran rd15_e find v(rd15) at=$&te
set filetype=binary
write timing_read.raw
.endc
.end
