* rbl_hold: a held-high read bitline against its sense trip point, 15 leaking read stacks, with bounce (DR9)
* Rows 1-15 are written with 0xFFFF (their read stacks on at the RD gate, off at RWL) and row 0 with 0x0000, through
* the macro's own write port (cycles 0-15). Cycle 16 reads row 0 with the plan's bounce (VDD down and VSS up
* 150 mV over 1 ns from CLK rise, back over 1 ns after CLK fall); cycle 17 reads it again with the return edge
* ending at CLK fall. Every column holds the same, so all 16 RBLs are measured.
* The sense trip point comes from two replica read columns whose RBL is swept (dc) at the bounced and at the
* nominal rails; measure/rbl_hold.py interpolates between them along the rails' position and prints
* margin_mv (RBL above trip at the end of evaluation, when RLE has closed, the worse of the two timings and all columns) and margin_min_mv (the
* smallest over both evaluation windows).
.param tck_ns=10
.param tck={tck_ns*1e-9}
.param bounce=0.15
.include ../cells/theta_port.spice
.param e16={16.5*tck}
.param e17={17.5*tck}

* Rails: bounce only on the two read cycles (cycles 0-15 only load the array).
Vvdd vdd_b 0 PWL(0 {vdd} {e16} {vdd} {e16+1e-9} {vdd-bounce} {e16+tck/2} {vdd-bounce} {e16+tck/2+1e-9} {vdd}
+ {e17} {vdd} {e17+1e-9} {vdd-bounce} {e17+tck/2-1e-9} {vdd-bounce} {e17+tck/2} {vdd})
Vvss vss_b 0 PWL(0 0 {e16} 0 {e16+1e-9} {bounce} {e16+tck/2} {bounce} {e16+tck/2+1e-9} 0
+ {e17} 0 {e17+1e-9} {bounce} {e17+tck/2-1e-9} {bounce} {e17+tck/2} 0)
Vvdd_ref vdd_ref 0 {vdd}

* Clock: edge n at tck/2 + n*tck. Inputs change 0.5 ns after the previous edge, through kit buffers on the rails.
Vclk clk_i 0 PULSE(0 {vdd} {tck/2} 0.1n 0.1n {tck/2-0.1e-9} {tck})
Xbuf_clk clk_i vss_b vss_b vdd_b vdd_b clk sky130_fd_sc_hd__clkbuf_4
* WA counts 0..15 over cycles 0-15: bit i toggles every 2^i cycles.
Vwa0 wa0_i 0 PULSE(0 {vdd} {0.5*tck+0.5e-9} 0.1n 0.1n {1*tck-0.1e-9} {2*tck})
Vwa1 wa1_i 0 PULSE(0 {vdd} {1.5*tck+0.5e-9} 0.1n 0.1n {2*tck-0.1e-9} {4*tck})
Vwa2 wa2_i 0 PULSE(0 {vdd} {3.5*tck+0.5e-9} 0.1n 0.1n {4*tck-0.1e-9} {8*tck})
Vwa3 wa3_i 0 PULSE(0 {vdd} {7.5*tck+0.5e-9} 0.1n 0.1n {8*tck-0.1e-9} {16*tck})
* WE high for cycles 0-15; WD 0x0000 in cycle 0 (row 0) and 0xFFFF after; RE high from cycle 16, RA = 0.
Vwe we_i 0 PWL(0 {vdd} {15.5*tck+0.5e-9} {vdd} {15.5*tck+0.6e-9} 0)
Vwd wd_i 0 PWL(0 0 {0.5*tck+0.5e-9} 0 {0.5*tck+0.6e-9} {vdd})
Vre re_i 0 PWL(0 0 {15.5*tck+0.5e-9} 0 {15.5*tck+0.6e-9} {vdd})
Vra ra_i 0 0
Xbuf_wa0 wa0_i vss_b vss_b vdd_b vdd_b wa0 sky130_fd_sc_hd__buf_2
Xbuf_wa1 wa1_i vss_b vss_b vdd_b vdd_b wa1 sky130_fd_sc_hd__buf_2
Xbuf_wa2 wa2_i vss_b vss_b vdd_b vdd_b wa2 sky130_fd_sc_hd__buf_2
Xbuf_wa3 wa3_i vss_b vss_b vdd_b vdd_b wa3 sky130_fd_sc_hd__buf_2
Xbuf_we we_i vss_b vss_b vdd_b vdd_b we sky130_fd_sc_hd__buf_2
Xbuf_wd wd_i vss_b vss_b vdd_b vdd_b wd sky130_fd_sc_hd__buf_8
Xbuf_re re_i vss_b vss_b vdd_b vdd_b re sky130_fd_sc_hd__buf_2
Xbuf_ra ra_i vss_b vss_b vdd_b vdd_b ra sky130_fd_sc_hd__buf_2

Xdut clk we wa0 wa1 wa2 wa3 wd wd wd wd wd wd wd wd wd wd wd wd wd wd wd wd
+ re ra ra ra ra rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11 rd12 rd13 rd14 rd15 vdd_b vss_b theta_port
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

* Replica read columns for the sense trip point: RBL driven by Vsweep; precharge off (PRE_B high), RD latch closed.
Vsweep rep_rbl 0 0
Vrep_vddb rep_vddb 0 {vdd-bounce}
Vrep_vssb rep_vssb 0 {bounce}
Vrep_vdd rep_vdd 0 {vdd}
Xrep_b rep_rbl rep_vddb 0 rep_rdb rep_vddb rep_vssb rf_rcol
Xrep_n rep_rbl rep_vdd 0 rep_rdn rep_vdd 0 rf_rcol

.save v(vdd_ref) v(clk) v(xdut.rle) v(vdd_b) v(vss_b) v(xdut.xcore.rbl0) v(xdut.xcore.rbl1) v(xdut.xcore.rbl2)
+ v(xdut.xcore.rbl3) v(xdut.xcore.rbl4) v(xdut.xcore.rbl5) v(xdut.xcore.rbl6) v(xdut.xcore.rbl7)
+ v(xdut.xcore.rbl8) v(xdut.xcore.rbl9) v(xdut.xcore.rbl10) v(xdut.xcore.rbl11) v(xdut.xcore.rbl12)
+ v(xdut.xcore.rbl13) v(xdut.xcore.rbl14) v(xdut.xcore.rbl15) v(xdut.rwl0) v(xdut.rwl1) v(xdut.rwl2)
+ v(xdut.rwl3) v(xdut.rwl4) v(xdut.rwl5) v(xdut.rwl6) v(xdut.rwl7) v(xdut.rwl8) v(xdut.rwl9) v(xdut.rwl10)
+ v(xdut.rwl11) v(xdut.rwl12) v(xdut.rwl13) v(xdut.rwl14) v(xdut.rwl15)
+ v(rep_rbl) v(xrep_b.so) v(xrep_n.so)
.dc Vsweep 0 {vdd} 5m
.tran 20p {18.5*tck}

.control
set filetype=binary
run
setplot dc1
write trip.raw
setplot tran1
write rbl_hold.raw
.endc
.end
