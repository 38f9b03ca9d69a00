* rbl_hold: a held-high read bitline against its sense trip point, 15 leaking read stacks, with bounce (DR9)
* Every cell starts at 1 (.ic on each cell's Q and QB); row 0 is then rewritten through the macro's own write port,
* and RE is high on every edge, RA = WA = 0:
*   edge 0  reads row 0 (1: RBL discharges)   writes row 0 := 0x0000
*   edge 1  reads row 0 (0: RBL held high)    writes row 0 := 0xFFFF   bounce (a): return over 1 ns after CLK fall
*   edge 2  reads row 0 (1: RBL discharges)   writes row 0 := 0x0000
*   edge 3  reads row 0 (0: RBL held high)    no write                 bounce (b): return edge ends at CLK fall
* In each held-high read the selected cell stores 0 and the 15 others in its column store 1 (their read stacks
* on at the RD gate, off at RWL), in all 16 columns; the row was written 0 in the cycle before, so the node between
* its two read transistors starts near 0 and takes its charge from RBL when RWL opens; the RBL was discharged by
* the read before and restored by one precharge.
* Bounce (the plan, section Margin...budgets): VDD falls and VSS rises by 150 mV over 1 ns from each CLK rise;
* edges 0-1 use timing (a), edges 2-3 timing (b). Input buffers and RD loads sit on the bounced rails.
* Sense trip point: RBL at which a copy of the read column's sense output sits at the middle of its rails, found by a
* servo at DC, at three rail offsets; measure/rbl_hold.py interpolates it along the rails' offset at each moment.
* measure/rbl_hold.py (reads rbl_hold.raw) prints margin_mv (RBL above the trip at the end of evaluation: CLK fall,
* or the RD latch closed, whichever is later; the lowest column, the worse timing), margin_min_mv (the lowest over
* both evaluation windows), each timing's margin and the trip points, and wl_start_pct (the highest word line before
* the first CLK rise, DR12); it fails if a cell does not hold the data.
.param tck_ns=10
.param tck={tck_ns*1e-9}
.param bounce=0.15
.include ../cells/theta_port.spice

* Bounced rails (edge n at (n+0.5)*tck, CLK fall at (n+1)*tck).
Vvdd vdd_b 0 PWL(0 {vdd}
+ {0.5*tck} {vdd} {0.5*tck+1e-9} {vdd-bounce} {1*tck} {vdd-bounce} {1*tck+1e-9} {vdd}
+ {1.5*tck} {vdd} {1.5*tck+1e-9} {vdd-bounce} {2*tck} {vdd-bounce} {2*tck+1e-9} {vdd}
+ {2.5*tck} {vdd} {2.5*tck+1e-9} {vdd-bounce} {3*tck-1e-9} {vdd-bounce} {3*tck} {vdd}
+ {3.5*tck} {vdd} {3.5*tck+1e-9} {vdd-bounce} {4*tck-1e-9} {vdd-bounce} {4*tck} {vdd})
Vvss vss_b 0 PWL(0 0
+ {0.5*tck} 0 {0.5*tck+1e-9} {bounce} {1*tck} {bounce} {1*tck+1e-9} 0
+ {1.5*tck} 0 {1.5*tck+1e-9} {bounce} {2*tck} {bounce} {2*tck+1e-9} 0
+ {2.5*tck} 0 {2.5*tck+1e-9} {bounce} {3*tck-1e-9} {bounce} {3*tck} 0
+ {3.5*tck} 0 {3.5*tck+1e-9} {bounce} {4*tck-1e-9} {bounce} {4*tck} 0)
Vvdd_ref vdd_ref 0 {vdd}

* Clock and inputs through kit buffers on the bounced rails; inputs change 0.5 ns after an edge.
Vclk clk_i 0 PULSE(0 {vdd} {0.5*tck} 0.1n 0.1n {0.5*tck-0.1e-9} {tck})
Xbuf_clk clk_i vss_b vss_b vdd_b vdd_b clk sky130_fd_sc_hd__clkbuf_4
* WE high on edges 0-2; WD (all 16 bits) 0, 1, 0 on edges 0, 1, 2.
Vwe we_i 0 PWL(0 {vdd} {2.5*tck+0.5e-9} {vdd} {2.5*tck+0.6e-9} 0)
Vwd wd_i 0 PULSE(0 {vdd} {0.5*tck+0.5e-9} 0.1n 0.1n {tck-0.1e-9} {2*tck})
Xbuf_we we_i vss_b vss_b vdd_b vdd_b we sky130_fd_sc_hd__buf_2
Xbuf_wd wd_i vss_b vss_b vdd_b vdd_b wd sky130_fd_sc_hd__buf_8
* RE tied high and every address pin low, at the macro's own rails.

Xdut clk we vss_b vss_b vss_b vss_b wd wd wd wd wd wd wd wd wd wd wd wd wd wd wd wd
+ vdd_b vss_b vss_b vss_b vss_b rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11 rd12 rd13 rd14 rd15 vdd_b vss_b theta_port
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

* Sense trip point: copies of the read column (precharge off: PRE_B at their VDD; RD latch closed: RLE at their VSS, RLEQB at their VDD) on
* fixed rails at rail offset 0, bounce/2 and bounce (VDD down and VSS up by that much). In each Xtrip, a servo drives
* RBL to mid + 20 * (SO - mid), mid the middle of its rails, through 10 kohm into 1 pF (the RC keeps the loop well
* posed against the sense PMOS's gate-drain capacitance, which a direct drive turns into a negative capacitance);
* it holds SO within a few mV of mid: RBL is then the trip point, at DC (the operating point), whatever the sense
* node's speed. Each Xramp sees one RBL ramp, up over 2 cycles and
* down over the next 2: its sense output must cross mid-rail once each way, and the servo's trip must lie between
* the two crossings (a check on the servo, not a measure: the ramp's crossings lag by tens of mV).
Vrep0_hi rep0_hi 0 {vdd}
Vrep0_lo rep0_lo 0 0
Vrep1_hi rep1_hi 0 {vdd-bounce/2}
Vrep1_lo rep1_lo 0 {bounce/2}
Vrep2_hi rep2_hi 0 {vdd-bounce}
Vrep2_lo rep2_lo 0 {bounce}
Btrip0 trip0_drv 0 V=(v(rep0_hi)+v(rep0_lo))/2+20*(v(xtrip0.so)-(v(rep0_hi)+v(rep0_lo))/2)
Rtrip0 trip0_drv trip0_rbl 10k
Ctrip0 trip0_rbl 0 1p
Btrip1 trip1_drv 0 V=(v(rep1_hi)+v(rep1_lo))/2+20*(v(xtrip1.so)-(v(rep1_hi)+v(rep1_lo))/2)
Rtrip1 trip1_drv trip1_rbl 10k
Ctrip1 trip1_rbl 0 1p
Btrip2 trip2_drv 0 V=(v(rep2_hi)+v(rep2_lo))/2+20*(v(xtrip2.so)-(v(rep2_hi)+v(rep2_lo))/2)
Rtrip2 trip2_drv trip2_rbl 10k
Ctrip2 trip2_rbl 0 1p
Xtrip0 trip0_rbl rep0_hi rep0_lo rep0_hi trip0_rd rep0_hi rep0_lo rf_rcol
Xtrip1 trip1_rbl rep1_hi rep1_lo rep1_hi trip1_rd rep1_hi rep1_lo rf_rcol
Xtrip2 trip2_rbl rep2_hi rep2_lo rep2_hi trip2_rd rep2_hi rep2_lo rf_rcol
Vramp ramp_rbl 0 PWL(0 0 {2*tck} {vdd} {4*tck} 0)
Xramp0 ramp_rbl rep0_hi rep0_lo rep0_hi ramp0_rd rep0_hi rep0_lo rf_rcol
Xramp1 ramp_rbl rep1_hi rep1_lo rep1_hi ramp1_rd rep1_hi rep1_lo rf_rcol
Xramp2 ramp_rbl rep2_hi rep2_lo rep2_hi ramp2_rd rep2_hi rep2_lo rf_rcol

* Defined start (the design review, DR11 and DR12): ngspice's operating point with each cell's Q and QB and the
* logic's write-enable flop held by .ic (no uic; the .ic are released when the transient begins), as in the decode
* bench: the macro powered and idle, CLK low, every predecoded line at its idle level and no word line open before
* edge 0. From uic (every other node at 0 V, the supply at full value at t = 0) the predecoded lines charge late
* behind the word-line NORs, and a word line can open at power-up and flip its row (DR12; the design notes, The
* macro benches' start). The post script prints the highest WWL and RWL before the first CLK rise (wl_start_pct).
* Every cell holds 1 (the included file is written by scripts/gen_ic.py).
.include rbl_hold_ic.inc
.save v(vdd_ref) v(clk) v(xdut.rle) v(vdd_b) v(vss_b)
+ v(xdut.wwl0) v(xdut.wwl1) v(xdut.wwl2) v(xdut.wwl3) v(xdut.wwl4) v(xdut.wwl5) v(xdut.wwl6) v(xdut.wwl7)
+ v(xdut.wwl8) v(xdut.wwl9) v(xdut.wwl10) v(xdut.wwl11) v(xdut.wwl12) v(xdut.wwl13) v(xdut.wwl14) v(xdut.wwl15)
+ v(xdut.rwl0) v(xdut.rwl1) v(xdut.rwl2) v(xdut.rwl3) v(xdut.rwl4) v(xdut.rwl5) v(xdut.rwl6) v(xdut.rwl7)
+ v(xdut.rwl8) v(xdut.rwl9) v(xdut.rwl10) v(xdut.rwl11) v(xdut.rwl12) v(xdut.rwl13) v(xdut.rwl14) v(xdut.rwl15)
+ v(xdut.xcore.rbl0) v(xdut.xcore.rbl1) v(xdut.xcore.rbl2) v(xdut.xcore.rbl3) v(xdut.xcore.rbl4) v(xdut.xcore.rbl5)
+ v(xdut.xcore.rbl6) v(xdut.xcore.rbl7) v(xdut.xcore.rbl8) v(xdut.xcore.rbl9) v(xdut.xcore.rbl10) v(xdut.xcore.rbl11)
+ v(xdut.xcore.rbl12) v(xdut.xcore.rbl13) v(xdut.xcore.rbl14) v(xdut.xcore.rbl15)
+ v(rep0_hi) v(rep0_lo) v(rep1_hi) v(rep1_lo) v(rep2_hi) v(rep2_lo) v(trip0_rbl) v(trip1_rbl) v(trip2_rbl)
+ v(xtrip0.so) v(xtrip1.so) v(xtrip2.so) v(ramp_rbl) v(xramp0.so) v(xramp1.so) v(xramp2.so)
+ v(xdut.xcore.xc0_0_q) v(xdut.xcore.xc0_1_q) v(xdut.xcore.xc0_2_q) v(xdut.xcore.xc0_3_q) v(xdut.xcore.xc0_4_q) v(xdut.xcore.xc0_5_q) v(xdut.xcore.xc0_6_q) v(xdut.xcore.xc0_7_q) v(xdut.xcore.xc0_8_q) v(xdut.xcore.xc0_9_q) v(xdut.xcore.xc0_10_q) v(xdut.xcore.xc0_11_q) v(xdut.xcore.xc0_12_q) v(xdut.xcore.xc0_13_q) v(xdut.xcore.xc0_14_q) v(xdut.xcore.xc0_15_q)
+ v(xdut.xcore.xc1_0_q) v(xdut.xcore.xc1_1_q) v(xdut.xcore.xc1_2_q) v(xdut.xcore.xc1_3_q) v(xdut.xcore.xc1_4_q) v(xdut.xcore.xc1_5_q) v(xdut.xcore.xc1_6_q) v(xdut.xcore.xc1_7_q) v(xdut.xcore.xc1_8_q) v(xdut.xcore.xc1_9_q) v(xdut.xcore.xc1_10_q) v(xdut.xcore.xc1_11_q) v(xdut.xcore.xc1_12_q) v(xdut.xcore.xc1_13_q) v(xdut.xcore.xc1_14_q) v(xdut.xcore.xc1_15_q)
+ v(xdut.xcore.xc2_0_q) v(xdut.xcore.xc2_1_q) v(xdut.xcore.xc2_2_q) v(xdut.xcore.xc2_3_q) v(xdut.xcore.xc2_4_q) v(xdut.xcore.xc2_5_q) v(xdut.xcore.xc2_6_q) v(xdut.xcore.xc2_7_q) v(xdut.xcore.xc2_8_q) v(xdut.xcore.xc2_9_q) v(xdut.xcore.xc2_10_q) v(xdut.xcore.xc2_11_q) v(xdut.xcore.xc2_12_q) v(xdut.xcore.xc2_13_q) v(xdut.xcore.xc2_14_q) v(xdut.xcore.xc2_15_q)
+ v(xdut.xcore.xc3_0_q) v(xdut.xcore.xc3_1_q) v(xdut.xcore.xc3_2_q) v(xdut.xcore.xc3_3_q) v(xdut.xcore.xc3_4_q) v(xdut.xcore.xc3_5_q) v(xdut.xcore.xc3_6_q) v(xdut.xcore.xc3_7_q) v(xdut.xcore.xc3_8_q) v(xdut.xcore.xc3_9_q) v(xdut.xcore.xc3_10_q) v(xdut.xcore.xc3_11_q) v(xdut.xcore.xc3_12_q) v(xdut.xcore.xc3_13_q) v(xdut.xcore.xc3_14_q) v(xdut.xcore.xc3_15_q)
+ v(xdut.xcore.xc4_0_q) v(xdut.xcore.xc4_1_q) v(xdut.xcore.xc4_2_q) v(xdut.xcore.xc4_3_q) v(xdut.xcore.xc4_4_q) v(xdut.xcore.xc4_5_q) v(xdut.xcore.xc4_6_q) v(xdut.xcore.xc4_7_q) v(xdut.xcore.xc4_8_q) v(xdut.xcore.xc4_9_q) v(xdut.xcore.xc4_10_q) v(xdut.xcore.xc4_11_q) v(xdut.xcore.xc4_12_q) v(xdut.xcore.xc4_13_q) v(xdut.xcore.xc4_14_q) v(xdut.xcore.xc4_15_q)
+ v(xdut.xcore.xc5_0_q) v(xdut.xcore.xc5_1_q) v(xdut.xcore.xc5_2_q) v(xdut.xcore.xc5_3_q) v(xdut.xcore.xc5_4_q) v(xdut.xcore.xc5_5_q) v(xdut.xcore.xc5_6_q) v(xdut.xcore.xc5_7_q) v(xdut.xcore.xc5_8_q) v(xdut.xcore.xc5_9_q) v(xdut.xcore.xc5_10_q) v(xdut.xcore.xc5_11_q) v(xdut.xcore.xc5_12_q) v(xdut.xcore.xc5_13_q) v(xdut.xcore.xc5_14_q) v(xdut.xcore.xc5_15_q)
+ v(xdut.xcore.xc6_0_q) v(xdut.xcore.xc6_1_q) v(xdut.xcore.xc6_2_q) v(xdut.xcore.xc6_3_q) v(xdut.xcore.xc6_4_q) v(xdut.xcore.xc6_5_q) v(xdut.xcore.xc6_6_q) v(xdut.xcore.xc6_7_q) v(xdut.xcore.xc6_8_q) v(xdut.xcore.xc6_9_q) v(xdut.xcore.xc6_10_q) v(xdut.xcore.xc6_11_q) v(xdut.xcore.xc6_12_q) v(xdut.xcore.xc6_13_q) v(xdut.xcore.xc6_14_q) v(xdut.xcore.xc6_15_q)
+ v(xdut.xcore.xc7_0_q) v(xdut.xcore.xc7_1_q) v(xdut.xcore.xc7_2_q) v(xdut.xcore.xc7_3_q) v(xdut.xcore.xc7_4_q) v(xdut.xcore.xc7_5_q) v(xdut.xcore.xc7_6_q) v(xdut.xcore.xc7_7_q) v(xdut.xcore.xc7_8_q) v(xdut.xcore.xc7_9_q) v(xdut.xcore.xc7_10_q) v(xdut.xcore.xc7_11_q) v(xdut.xcore.xc7_12_q) v(xdut.xcore.xc7_13_q) v(xdut.xcore.xc7_14_q) v(xdut.xcore.xc7_15_q)
+ v(xdut.xcore.xc8_0_q) v(xdut.xcore.xc8_1_q) v(xdut.xcore.xc8_2_q) v(xdut.xcore.xc8_3_q) v(xdut.xcore.xc8_4_q) v(xdut.xcore.xc8_5_q) v(xdut.xcore.xc8_6_q) v(xdut.xcore.xc8_7_q) v(xdut.xcore.xc8_8_q) v(xdut.xcore.xc8_9_q) v(xdut.xcore.xc8_10_q) v(xdut.xcore.xc8_11_q) v(xdut.xcore.xc8_12_q) v(xdut.xcore.xc8_13_q) v(xdut.xcore.xc8_14_q) v(xdut.xcore.xc8_15_q)
+ v(xdut.xcore.xc9_0_q) v(xdut.xcore.xc9_1_q) v(xdut.xcore.xc9_2_q) v(xdut.xcore.xc9_3_q) v(xdut.xcore.xc9_4_q) v(xdut.xcore.xc9_5_q) v(xdut.xcore.xc9_6_q) v(xdut.xcore.xc9_7_q) v(xdut.xcore.xc9_8_q) v(xdut.xcore.xc9_9_q) v(xdut.xcore.xc9_10_q) v(xdut.xcore.xc9_11_q) v(xdut.xcore.xc9_12_q) v(xdut.xcore.xc9_13_q) v(xdut.xcore.xc9_14_q) v(xdut.xcore.xc9_15_q)
+ v(xdut.xcore.xc10_0_q) v(xdut.xcore.xc10_1_q) v(xdut.xcore.xc10_2_q) v(xdut.xcore.xc10_3_q) v(xdut.xcore.xc10_4_q) v(xdut.xcore.xc10_5_q) v(xdut.xcore.xc10_6_q) v(xdut.xcore.xc10_7_q) v(xdut.xcore.xc10_8_q) v(xdut.xcore.xc10_9_q) v(xdut.xcore.xc10_10_q) v(xdut.xcore.xc10_11_q) v(xdut.xcore.xc10_12_q) v(xdut.xcore.xc10_13_q) v(xdut.xcore.xc10_14_q) v(xdut.xcore.xc10_15_q)
+ v(xdut.xcore.xc11_0_q) v(xdut.xcore.xc11_1_q) v(xdut.xcore.xc11_2_q) v(xdut.xcore.xc11_3_q) v(xdut.xcore.xc11_4_q) v(xdut.xcore.xc11_5_q) v(xdut.xcore.xc11_6_q) v(xdut.xcore.xc11_7_q) v(xdut.xcore.xc11_8_q) v(xdut.xcore.xc11_9_q) v(xdut.xcore.xc11_10_q) v(xdut.xcore.xc11_11_q) v(xdut.xcore.xc11_12_q) v(xdut.xcore.xc11_13_q) v(xdut.xcore.xc11_14_q) v(xdut.xcore.xc11_15_q)
+ v(xdut.xcore.xc12_0_q) v(xdut.xcore.xc12_1_q) v(xdut.xcore.xc12_2_q) v(xdut.xcore.xc12_3_q) v(xdut.xcore.xc12_4_q) v(xdut.xcore.xc12_5_q) v(xdut.xcore.xc12_6_q) v(xdut.xcore.xc12_7_q) v(xdut.xcore.xc12_8_q) v(xdut.xcore.xc12_9_q) v(xdut.xcore.xc12_10_q) v(xdut.xcore.xc12_11_q) v(xdut.xcore.xc12_12_q) v(xdut.xcore.xc12_13_q) v(xdut.xcore.xc12_14_q) v(xdut.xcore.xc12_15_q)
+ v(xdut.xcore.xc13_0_q) v(xdut.xcore.xc13_1_q) v(xdut.xcore.xc13_2_q) v(xdut.xcore.xc13_3_q) v(xdut.xcore.xc13_4_q) v(xdut.xcore.xc13_5_q) v(xdut.xcore.xc13_6_q) v(xdut.xcore.xc13_7_q) v(xdut.xcore.xc13_8_q) v(xdut.xcore.xc13_9_q) v(xdut.xcore.xc13_10_q) v(xdut.xcore.xc13_11_q) v(xdut.xcore.xc13_12_q) v(xdut.xcore.xc13_13_q) v(xdut.xcore.xc13_14_q) v(xdut.xcore.xc13_15_q)
+ v(xdut.xcore.xc14_0_q) v(xdut.xcore.xc14_1_q) v(xdut.xcore.xc14_2_q) v(xdut.xcore.xc14_3_q) v(xdut.xcore.xc14_4_q) v(xdut.xcore.xc14_5_q) v(xdut.xcore.xc14_6_q) v(xdut.xcore.xc14_7_q) v(xdut.xcore.xc14_8_q) v(xdut.xcore.xc14_9_q) v(xdut.xcore.xc14_10_q) v(xdut.xcore.xc14_11_q) v(xdut.xcore.xc14_12_q) v(xdut.xcore.xc14_13_q) v(xdut.xcore.xc14_14_q) v(xdut.xcore.xc14_15_q)
+ v(xdut.xcore.xc15_0_q) v(xdut.xcore.xc15_1_q) v(xdut.xcore.xc15_2_q) v(xdut.xcore.xc15_3_q) v(xdut.xcore.xc15_4_q) v(xdut.xcore.xc15_5_q) v(xdut.xcore.xc15_6_q) v(xdut.xcore.xc15_7_q) v(xdut.xcore.xc15_8_q) v(xdut.xcore.xc15_9_q) v(xdut.xcore.xc15_10_q) v(xdut.xcore.xc15_11_q) v(xdut.xcore.xc15_12_q) v(xdut.xcore.xc15_13_q) v(xdut.xcore.xc15_14_q) v(xdut.xcore.xc15_15_q)
* noinit: the operating point's node voltages are not listed in the run log.
.options noinit
.tran 20p {4*tck+2.5e-9}

* The run log's account of the start (DR12): the operating point's Newton iterations are the total less the
* transient's, and its time the total analysis time less the transient's (rusage, after the run).
.control
set filetype=binary
run
rusage time trantime totiter traniter
write rbl_hold.raw
.endc
.end
