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
* Sense trip point: RBL at which a replica read column's sense output sits at the middle of its rails, found by a
* servo at DC, at three rail offsets; measure/rbl_hold.py interpolates it along the rails' offset at each moment.
* measure/rbl_hold.py (reads rbl_hold.raw) prints margin_mv (RBL above the trip at the end of evaluation: CLK fall,
* or the RD latch closed, whichever is later; the lowest column, the worse timing), margin_min_mv (the lowest over
* both evaluation windows), each timing's margin and the trip points; it fails if a cell does not hold the data.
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

* Sense trip point: replica read columns (precharge off: PRE_B at their VDD; RD latch closed: RLE at their VSS) on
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
Xtrip0 trip0_rbl rep0_hi rep0_lo trip0_rd rep0_hi rep0_lo rf_rcol
Xtrip1 trip1_rbl rep1_hi rep1_lo trip1_rd rep1_hi rep1_lo rf_rcol
Xtrip2 trip2_rbl rep2_hi rep2_lo trip2_rd rep2_hi rep2_lo rf_rcol
Vramp ramp_rbl 0 PWL(0 0 {2*tck} {vdd} {4*tck} 0)
Xramp0 ramp_rbl rep0_hi rep0_lo ramp0_rd rep0_hi rep0_lo rf_rcol
Xramp1 ramp_rbl rep1_hi rep1_lo ramp1_rd rep1_hi rep1_lo rf_rcol
Xramp2 ramp_rbl rep2_hi rep2_lo ramp2_rd rep2_hi rep2_lo rf_rcol

* Defined start: .ic on each cell's Q and QB, with uic (no operating point): the cells start in their states,
* every other node at 0 V, and the logic powers up before edge 0, whose CLK rise and the low phase before it
* set every flop and latch (an operating point holding 256 nodes takes ngspice about 1 s an iteration here).
* Every cell holds 1.
.ic v(xdut.xcore.xc0_0.q)={vdd} v(xdut.xcore.xc0_0.qb)=0 v(xdut.xcore.xc0_1.q)={vdd} v(xdut.xcore.xc0_1.qb)=0 v(xdut.xcore.xc0_2.q)={vdd} v(xdut.xcore.xc0_2.qb)=0 v(xdut.xcore.xc0_3.q)={vdd} v(xdut.xcore.xc0_3.qb)=0
+ v(xdut.xcore.xc0_4.q)={vdd} v(xdut.xcore.xc0_4.qb)=0 v(xdut.xcore.xc0_5.q)={vdd} v(xdut.xcore.xc0_5.qb)=0 v(xdut.xcore.xc0_6.q)={vdd} v(xdut.xcore.xc0_6.qb)=0 v(xdut.xcore.xc0_7.q)={vdd} v(xdut.xcore.xc0_7.qb)=0
+ v(xdut.xcore.xc0_8.q)={vdd} v(xdut.xcore.xc0_8.qb)=0 v(xdut.xcore.xc0_9.q)={vdd} v(xdut.xcore.xc0_9.qb)=0 v(xdut.xcore.xc0_10.q)={vdd} v(xdut.xcore.xc0_10.qb)=0 v(xdut.xcore.xc0_11.q)={vdd} v(xdut.xcore.xc0_11.qb)=0
+ v(xdut.xcore.xc0_12.q)={vdd} v(xdut.xcore.xc0_12.qb)=0 v(xdut.xcore.xc0_13.q)={vdd} v(xdut.xcore.xc0_13.qb)=0 v(xdut.xcore.xc0_14.q)={vdd} v(xdut.xcore.xc0_14.qb)=0 v(xdut.xcore.xc0_15.q)={vdd} v(xdut.xcore.xc0_15.qb)=0
.ic v(xdut.xcore.xc1_0.q)={vdd} v(xdut.xcore.xc1_0.qb)=0 v(xdut.xcore.xc1_1.q)={vdd} v(xdut.xcore.xc1_1.qb)=0 v(xdut.xcore.xc1_2.q)={vdd} v(xdut.xcore.xc1_2.qb)=0 v(xdut.xcore.xc1_3.q)={vdd} v(xdut.xcore.xc1_3.qb)=0
+ v(xdut.xcore.xc1_4.q)={vdd} v(xdut.xcore.xc1_4.qb)=0 v(xdut.xcore.xc1_5.q)={vdd} v(xdut.xcore.xc1_5.qb)=0 v(xdut.xcore.xc1_6.q)={vdd} v(xdut.xcore.xc1_6.qb)=0 v(xdut.xcore.xc1_7.q)={vdd} v(xdut.xcore.xc1_7.qb)=0
+ v(xdut.xcore.xc1_8.q)={vdd} v(xdut.xcore.xc1_8.qb)=0 v(xdut.xcore.xc1_9.q)={vdd} v(xdut.xcore.xc1_9.qb)=0 v(xdut.xcore.xc1_10.q)={vdd} v(xdut.xcore.xc1_10.qb)=0 v(xdut.xcore.xc1_11.q)={vdd} v(xdut.xcore.xc1_11.qb)=0
+ v(xdut.xcore.xc1_12.q)={vdd} v(xdut.xcore.xc1_12.qb)=0 v(xdut.xcore.xc1_13.q)={vdd} v(xdut.xcore.xc1_13.qb)=0 v(xdut.xcore.xc1_14.q)={vdd} v(xdut.xcore.xc1_14.qb)=0 v(xdut.xcore.xc1_15.q)={vdd} v(xdut.xcore.xc1_15.qb)=0
.ic v(xdut.xcore.xc2_0.q)={vdd} v(xdut.xcore.xc2_0.qb)=0 v(xdut.xcore.xc2_1.q)={vdd} v(xdut.xcore.xc2_1.qb)=0 v(xdut.xcore.xc2_2.q)={vdd} v(xdut.xcore.xc2_2.qb)=0 v(xdut.xcore.xc2_3.q)={vdd} v(xdut.xcore.xc2_3.qb)=0
+ v(xdut.xcore.xc2_4.q)={vdd} v(xdut.xcore.xc2_4.qb)=0 v(xdut.xcore.xc2_5.q)={vdd} v(xdut.xcore.xc2_5.qb)=0 v(xdut.xcore.xc2_6.q)={vdd} v(xdut.xcore.xc2_6.qb)=0 v(xdut.xcore.xc2_7.q)={vdd} v(xdut.xcore.xc2_7.qb)=0
+ v(xdut.xcore.xc2_8.q)={vdd} v(xdut.xcore.xc2_8.qb)=0 v(xdut.xcore.xc2_9.q)={vdd} v(xdut.xcore.xc2_9.qb)=0 v(xdut.xcore.xc2_10.q)={vdd} v(xdut.xcore.xc2_10.qb)=0 v(xdut.xcore.xc2_11.q)={vdd} v(xdut.xcore.xc2_11.qb)=0
+ v(xdut.xcore.xc2_12.q)={vdd} v(xdut.xcore.xc2_12.qb)=0 v(xdut.xcore.xc2_13.q)={vdd} v(xdut.xcore.xc2_13.qb)=0 v(xdut.xcore.xc2_14.q)={vdd} v(xdut.xcore.xc2_14.qb)=0 v(xdut.xcore.xc2_15.q)={vdd} v(xdut.xcore.xc2_15.qb)=0
.ic v(xdut.xcore.xc3_0.q)={vdd} v(xdut.xcore.xc3_0.qb)=0 v(xdut.xcore.xc3_1.q)={vdd} v(xdut.xcore.xc3_1.qb)=0 v(xdut.xcore.xc3_2.q)={vdd} v(xdut.xcore.xc3_2.qb)=0 v(xdut.xcore.xc3_3.q)={vdd} v(xdut.xcore.xc3_3.qb)=0
+ v(xdut.xcore.xc3_4.q)={vdd} v(xdut.xcore.xc3_4.qb)=0 v(xdut.xcore.xc3_5.q)={vdd} v(xdut.xcore.xc3_5.qb)=0 v(xdut.xcore.xc3_6.q)={vdd} v(xdut.xcore.xc3_6.qb)=0 v(xdut.xcore.xc3_7.q)={vdd} v(xdut.xcore.xc3_7.qb)=0
+ v(xdut.xcore.xc3_8.q)={vdd} v(xdut.xcore.xc3_8.qb)=0 v(xdut.xcore.xc3_9.q)={vdd} v(xdut.xcore.xc3_9.qb)=0 v(xdut.xcore.xc3_10.q)={vdd} v(xdut.xcore.xc3_10.qb)=0 v(xdut.xcore.xc3_11.q)={vdd} v(xdut.xcore.xc3_11.qb)=0
+ v(xdut.xcore.xc3_12.q)={vdd} v(xdut.xcore.xc3_12.qb)=0 v(xdut.xcore.xc3_13.q)={vdd} v(xdut.xcore.xc3_13.qb)=0 v(xdut.xcore.xc3_14.q)={vdd} v(xdut.xcore.xc3_14.qb)=0 v(xdut.xcore.xc3_15.q)={vdd} v(xdut.xcore.xc3_15.qb)=0
.ic v(xdut.xcore.xc4_0.q)={vdd} v(xdut.xcore.xc4_0.qb)=0 v(xdut.xcore.xc4_1.q)={vdd} v(xdut.xcore.xc4_1.qb)=0 v(xdut.xcore.xc4_2.q)={vdd} v(xdut.xcore.xc4_2.qb)=0 v(xdut.xcore.xc4_3.q)={vdd} v(xdut.xcore.xc4_3.qb)=0
+ v(xdut.xcore.xc4_4.q)={vdd} v(xdut.xcore.xc4_4.qb)=0 v(xdut.xcore.xc4_5.q)={vdd} v(xdut.xcore.xc4_5.qb)=0 v(xdut.xcore.xc4_6.q)={vdd} v(xdut.xcore.xc4_6.qb)=0 v(xdut.xcore.xc4_7.q)={vdd} v(xdut.xcore.xc4_7.qb)=0
+ v(xdut.xcore.xc4_8.q)={vdd} v(xdut.xcore.xc4_8.qb)=0 v(xdut.xcore.xc4_9.q)={vdd} v(xdut.xcore.xc4_9.qb)=0 v(xdut.xcore.xc4_10.q)={vdd} v(xdut.xcore.xc4_10.qb)=0 v(xdut.xcore.xc4_11.q)={vdd} v(xdut.xcore.xc4_11.qb)=0
+ v(xdut.xcore.xc4_12.q)={vdd} v(xdut.xcore.xc4_12.qb)=0 v(xdut.xcore.xc4_13.q)={vdd} v(xdut.xcore.xc4_13.qb)=0 v(xdut.xcore.xc4_14.q)={vdd} v(xdut.xcore.xc4_14.qb)=0 v(xdut.xcore.xc4_15.q)={vdd} v(xdut.xcore.xc4_15.qb)=0
.ic v(xdut.xcore.xc5_0.q)={vdd} v(xdut.xcore.xc5_0.qb)=0 v(xdut.xcore.xc5_1.q)={vdd} v(xdut.xcore.xc5_1.qb)=0 v(xdut.xcore.xc5_2.q)={vdd} v(xdut.xcore.xc5_2.qb)=0 v(xdut.xcore.xc5_3.q)={vdd} v(xdut.xcore.xc5_3.qb)=0
+ v(xdut.xcore.xc5_4.q)={vdd} v(xdut.xcore.xc5_4.qb)=0 v(xdut.xcore.xc5_5.q)={vdd} v(xdut.xcore.xc5_5.qb)=0 v(xdut.xcore.xc5_6.q)={vdd} v(xdut.xcore.xc5_6.qb)=0 v(xdut.xcore.xc5_7.q)={vdd} v(xdut.xcore.xc5_7.qb)=0
+ v(xdut.xcore.xc5_8.q)={vdd} v(xdut.xcore.xc5_8.qb)=0 v(xdut.xcore.xc5_9.q)={vdd} v(xdut.xcore.xc5_9.qb)=0 v(xdut.xcore.xc5_10.q)={vdd} v(xdut.xcore.xc5_10.qb)=0 v(xdut.xcore.xc5_11.q)={vdd} v(xdut.xcore.xc5_11.qb)=0
+ v(xdut.xcore.xc5_12.q)={vdd} v(xdut.xcore.xc5_12.qb)=0 v(xdut.xcore.xc5_13.q)={vdd} v(xdut.xcore.xc5_13.qb)=0 v(xdut.xcore.xc5_14.q)={vdd} v(xdut.xcore.xc5_14.qb)=0 v(xdut.xcore.xc5_15.q)={vdd} v(xdut.xcore.xc5_15.qb)=0
.ic v(xdut.xcore.xc6_0.q)={vdd} v(xdut.xcore.xc6_0.qb)=0 v(xdut.xcore.xc6_1.q)={vdd} v(xdut.xcore.xc6_1.qb)=0 v(xdut.xcore.xc6_2.q)={vdd} v(xdut.xcore.xc6_2.qb)=0 v(xdut.xcore.xc6_3.q)={vdd} v(xdut.xcore.xc6_3.qb)=0
+ v(xdut.xcore.xc6_4.q)={vdd} v(xdut.xcore.xc6_4.qb)=0 v(xdut.xcore.xc6_5.q)={vdd} v(xdut.xcore.xc6_5.qb)=0 v(xdut.xcore.xc6_6.q)={vdd} v(xdut.xcore.xc6_6.qb)=0 v(xdut.xcore.xc6_7.q)={vdd} v(xdut.xcore.xc6_7.qb)=0
+ v(xdut.xcore.xc6_8.q)={vdd} v(xdut.xcore.xc6_8.qb)=0 v(xdut.xcore.xc6_9.q)={vdd} v(xdut.xcore.xc6_9.qb)=0 v(xdut.xcore.xc6_10.q)={vdd} v(xdut.xcore.xc6_10.qb)=0 v(xdut.xcore.xc6_11.q)={vdd} v(xdut.xcore.xc6_11.qb)=0
+ v(xdut.xcore.xc6_12.q)={vdd} v(xdut.xcore.xc6_12.qb)=0 v(xdut.xcore.xc6_13.q)={vdd} v(xdut.xcore.xc6_13.qb)=0 v(xdut.xcore.xc6_14.q)={vdd} v(xdut.xcore.xc6_14.qb)=0 v(xdut.xcore.xc6_15.q)={vdd} v(xdut.xcore.xc6_15.qb)=0
.ic v(xdut.xcore.xc7_0.q)={vdd} v(xdut.xcore.xc7_0.qb)=0 v(xdut.xcore.xc7_1.q)={vdd} v(xdut.xcore.xc7_1.qb)=0 v(xdut.xcore.xc7_2.q)={vdd} v(xdut.xcore.xc7_2.qb)=0 v(xdut.xcore.xc7_3.q)={vdd} v(xdut.xcore.xc7_3.qb)=0
+ v(xdut.xcore.xc7_4.q)={vdd} v(xdut.xcore.xc7_4.qb)=0 v(xdut.xcore.xc7_5.q)={vdd} v(xdut.xcore.xc7_5.qb)=0 v(xdut.xcore.xc7_6.q)={vdd} v(xdut.xcore.xc7_6.qb)=0 v(xdut.xcore.xc7_7.q)={vdd} v(xdut.xcore.xc7_7.qb)=0
+ v(xdut.xcore.xc7_8.q)={vdd} v(xdut.xcore.xc7_8.qb)=0 v(xdut.xcore.xc7_9.q)={vdd} v(xdut.xcore.xc7_9.qb)=0 v(xdut.xcore.xc7_10.q)={vdd} v(xdut.xcore.xc7_10.qb)=0 v(xdut.xcore.xc7_11.q)={vdd} v(xdut.xcore.xc7_11.qb)=0
+ v(xdut.xcore.xc7_12.q)={vdd} v(xdut.xcore.xc7_12.qb)=0 v(xdut.xcore.xc7_13.q)={vdd} v(xdut.xcore.xc7_13.qb)=0 v(xdut.xcore.xc7_14.q)={vdd} v(xdut.xcore.xc7_14.qb)=0 v(xdut.xcore.xc7_15.q)={vdd} v(xdut.xcore.xc7_15.qb)=0
.ic v(xdut.xcore.xc8_0.q)={vdd} v(xdut.xcore.xc8_0.qb)=0 v(xdut.xcore.xc8_1.q)={vdd} v(xdut.xcore.xc8_1.qb)=0 v(xdut.xcore.xc8_2.q)={vdd} v(xdut.xcore.xc8_2.qb)=0 v(xdut.xcore.xc8_3.q)={vdd} v(xdut.xcore.xc8_3.qb)=0
+ v(xdut.xcore.xc8_4.q)={vdd} v(xdut.xcore.xc8_4.qb)=0 v(xdut.xcore.xc8_5.q)={vdd} v(xdut.xcore.xc8_5.qb)=0 v(xdut.xcore.xc8_6.q)={vdd} v(xdut.xcore.xc8_6.qb)=0 v(xdut.xcore.xc8_7.q)={vdd} v(xdut.xcore.xc8_7.qb)=0
+ v(xdut.xcore.xc8_8.q)={vdd} v(xdut.xcore.xc8_8.qb)=0 v(xdut.xcore.xc8_9.q)={vdd} v(xdut.xcore.xc8_9.qb)=0 v(xdut.xcore.xc8_10.q)={vdd} v(xdut.xcore.xc8_10.qb)=0 v(xdut.xcore.xc8_11.q)={vdd} v(xdut.xcore.xc8_11.qb)=0
+ v(xdut.xcore.xc8_12.q)={vdd} v(xdut.xcore.xc8_12.qb)=0 v(xdut.xcore.xc8_13.q)={vdd} v(xdut.xcore.xc8_13.qb)=0 v(xdut.xcore.xc8_14.q)={vdd} v(xdut.xcore.xc8_14.qb)=0 v(xdut.xcore.xc8_15.q)={vdd} v(xdut.xcore.xc8_15.qb)=0
.ic v(xdut.xcore.xc9_0.q)={vdd} v(xdut.xcore.xc9_0.qb)=0 v(xdut.xcore.xc9_1.q)={vdd} v(xdut.xcore.xc9_1.qb)=0 v(xdut.xcore.xc9_2.q)={vdd} v(xdut.xcore.xc9_2.qb)=0 v(xdut.xcore.xc9_3.q)={vdd} v(xdut.xcore.xc9_3.qb)=0
+ v(xdut.xcore.xc9_4.q)={vdd} v(xdut.xcore.xc9_4.qb)=0 v(xdut.xcore.xc9_5.q)={vdd} v(xdut.xcore.xc9_5.qb)=0 v(xdut.xcore.xc9_6.q)={vdd} v(xdut.xcore.xc9_6.qb)=0 v(xdut.xcore.xc9_7.q)={vdd} v(xdut.xcore.xc9_7.qb)=0
+ v(xdut.xcore.xc9_8.q)={vdd} v(xdut.xcore.xc9_8.qb)=0 v(xdut.xcore.xc9_9.q)={vdd} v(xdut.xcore.xc9_9.qb)=0 v(xdut.xcore.xc9_10.q)={vdd} v(xdut.xcore.xc9_10.qb)=0 v(xdut.xcore.xc9_11.q)={vdd} v(xdut.xcore.xc9_11.qb)=0
+ v(xdut.xcore.xc9_12.q)={vdd} v(xdut.xcore.xc9_12.qb)=0 v(xdut.xcore.xc9_13.q)={vdd} v(xdut.xcore.xc9_13.qb)=0 v(xdut.xcore.xc9_14.q)={vdd} v(xdut.xcore.xc9_14.qb)=0 v(xdut.xcore.xc9_15.q)={vdd} v(xdut.xcore.xc9_15.qb)=0
.ic v(xdut.xcore.xc10_0.q)={vdd} v(xdut.xcore.xc10_0.qb)=0 v(xdut.xcore.xc10_1.q)={vdd} v(xdut.xcore.xc10_1.qb)=0 v(xdut.xcore.xc10_2.q)={vdd} v(xdut.xcore.xc10_2.qb)=0 v(xdut.xcore.xc10_3.q)={vdd} v(xdut.xcore.xc10_3.qb)=0
+ v(xdut.xcore.xc10_4.q)={vdd} v(xdut.xcore.xc10_4.qb)=0 v(xdut.xcore.xc10_5.q)={vdd} v(xdut.xcore.xc10_5.qb)=0 v(xdut.xcore.xc10_6.q)={vdd} v(xdut.xcore.xc10_6.qb)=0 v(xdut.xcore.xc10_7.q)={vdd} v(xdut.xcore.xc10_7.qb)=0
+ v(xdut.xcore.xc10_8.q)={vdd} v(xdut.xcore.xc10_8.qb)=0 v(xdut.xcore.xc10_9.q)={vdd} v(xdut.xcore.xc10_9.qb)=0 v(xdut.xcore.xc10_10.q)={vdd} v(xdut.xcore.xc10_10.qb)=0 v(xdut.xcore.xc10_11.q)={vdd} v(xdut.xcore.xc10_11.qb)=0
+ v(xdut.xcore.xc10_12.q)={vdd} v(xdut.xcore.xc10_12.qb)=0 v(xdut.xcore.xc10_13.q)={vdd} v(xdut.xcore.xc10_13.qb)=0 v(xdut.xcore.xc10_14.q)={vdd} v(xdut.xcore.xc10_14.qb)=0 v(xdut.xcore.xc10_15.q)={vdd} v(xdut.xcore.xc10_15.qb)=0
.ic v(xdut.xcore.xc11_0.q)={vdd} v(xdut.xcore.xc11_0.qb)=0 v(xdut.xcore.xc11_1.q)={vdd} v(xdut.xcore.xc11_1.qb)=0 v(xdut.xcore.xc11_2.q)={vdd} v(xdut.xcore.xc11_2.qb)=0 v(xdut.xcore.xc11_3.q)={vdd} v(xdut.xcore.xc11_3.qb)=0
+ v(xdut.xcore.xc11_4.q)={vdd} v(xdut.xcore.xc11_4.qb)=0 v(xdut.xcore.xc11_5.q)={vdd} v(xdut.xcore.xc11_5.qb)=0 v(xdut.xcore.xc11_6.q)={vdd} v(xdut.xcore.xc11_6.qb)=0 v(xdut.xcore.xc11_7.q)={vdd} v(xdut.xcore.xc11_7.qb)=0
+ v(xdut.xcore.xc11_8.q)={vdd} v(xdut.xcore.xc11_8.qb)=0 v(xdut.xcore.xc11_9.q)={vdd} v(xdut.xcore.xc11_9.qb)=0 v(xdut.xcore.xc11_10.q)={vdd} v(xdut.xcore.xc11_10.qb)=0 v(xdut.xcore.xc11_11.q)={vdd} v(xdut.xcore.xc11_11.qb)=0
+ v(xdut.xcore.xc11_12.q)={vdd} v(xdut.xcore.xc11_12.qb)=0 v(xdut.xcore.xc11_13.q)={vdd} v(xdut.xcore.xc11_13.qb)=0 v(xdut.xcore.xc11_14.q)={vdd} v(xdut.xcore.xc11_14.qb)=0 v(xdut.xcore.xc11_15.q)={vdd} v(xdut.xcore.xc11_15.qb)=0
.ic v(xdut.xcore.xc12_0.q)={vdd} v(xdut.xcore.xc12_0.qb)=0 v(xdut.xcore.xc12_1.q)={vdd} v(xdut.xcore.xc12_1.qb)=0 v(xdut.xcore.xc12_2.q)={vdd} v(xdut.xcore.xc12_2.qb)=0 v(xdut.xcore.xc12_3.q)={vdd} v(xdut.xcore.xc12_3.qb)=0
+ v(xdut.xcore.xc12_4.q)={vdd} v(xdut.xcore.xc12_4.qb)=0 v(xdut.xcore.xc12_5.q)={vdd} v(xdut.xcore.xc12_5.qb)=0 v(xdut.xcore.xc12_6.q)={vdd} v(xdut.xcore.xc12_6.qb)=0 v(xdut.xcore.xc12_7.q)={vdd} v(xdut.xcore.xc12_7.qb)=0
+ v(xdut.xcore.xc12_8.q)={vdd} v(xdut.xcore.xc12_8.qb)=0 v(xdut.xcore.xc12_9.q)={vdd} v(xdut.xcore.xc12_9.qb)=0 v(xdut.xcore.xc12_10.q)={vdd} v(xdut.xcore.xc12_10.qb)=0 v(xdut.xcore.xc12_11.q)={vdd} v(xdut.xcore.xc12_11.qb)=0
+ v(xdut.xcore.xc12_12.q)={vdd} v(xdut.xcore.xc12_12.qb)=0 v(xdut.xcore.xc12_13.q)={vdd} v(xdut.xcore.xc12_13.qb)=0 v(xdut.xcore.xc12_14.q)={vdd} v(xdut.xcore.xc12_14.qb)=0 v(xdut.xcore.xc12_15.q)={vdd} v(xdut.xcore.xc12_15.qb)=0
.ic v(xdut.xcore.xc13_0.q)={vdd} v(xdut.xcore.xc13_0.qb)=0 v(xdut.xcore.xc13_1.q)={vdd} v(xdut.xcore.xc13_1.qb)=0 v(xdut.xcore.xc13_2.q)={vdd} v(xdut.xcore.xc13_2.qb)=0 v(xdut.xcore.xc13_3.q)={vdd} v(xdut.xcore.xc13_3.qb)=0
+ v(xdut.xcore.xc13_4.q)={vdd} v(xdut.xcore.xc13_4.qb)=0 v(xdut.xcore.xc13_5.q)={vdd} v(xdut.xcore.xc13_5.qb)=0 v(xdut.xcore.xc13_6.q)={vdd} v(xdut.xcore.xc13_6.qb)=0 v(xdut.xcore.xc13_7.q)={vdd} v(xdut.xcore.xc13_7.qb)=0
+ v(xdut.xcore.xc13_8.q)={vdd} v(xdut.xcore.xc13_8.qb)=0 v(xdut.xcore.xc13_9.q)={vdd} v(xdut.xcore.xc13_9.qb)=0 v(xdut.xcore.xc13_10.q)={vdd} v(xdut.xcore.xc13_10.qb)=0 v(xdut.xcore.xc13_11.q)={vdd} v(xdut.xcore.xc13_11.qb)=0
+ v(xdut.xcore.xc13_12.q)={vdd} v(xdut.xcore.xc13_12.qb)=0 v(xdut.xcore.xc13_13.q)={vdd} v(xdut.xcore.xc13_13.qb)=0 v(xdut.xcore.xc13_14.q)={vdd} v(xdut.xcore.xc13_14.qb)=0 v(xdut.xcore.xc13_15.q)={vdd} v(xdut.xcore.xc13_15.qb)=0
.ic v(xdut.xcore.xc14_0.q)={vdd} v(xdut.xcore.xc14_0.qb)=0 v(xdut.xcore.xc14_1.q)={vdd} v(xdut.xcore.xc14_1.qb)=0 v(xdut.xcore.xc14_2.q)={vdd} v(xdut.xcore.xc14_2.qb)=0 v(xdut.xcore.xc14_3.q)={vdd} v(xdut.xcore.xc14_3.qb)=0
+ v(xdut.xcore.xc14_4.q)={vdd} v(xdut.xcore.xc14_4.qb)=0 v(xdut.xcore.xc14_5.q)={vdd} v(xdut.xcore.xc14_5.qb)=0 v(xdut.xcore.xc14_6.q)={vdd} v(xdut.xcore.xc14_6.qb)=0 v(xdut.xcore.xc14_7.q)={vdd} v(xdut.xcore.xc14_7.qb)=0
+ v(xdut.xcore.xc14_8.q)={vdd} v(xdut.xcore.xc14_8.qb)=0 v(xdut.xcore.xc14_9.q)={vdd} v(xdut.xcore.xc14_9.qb)=0 v(xdut.xcore.xc14_10.q)={vdd} v(xdut.xcore.xc14_10.qb)=0 v(xdut.xcore.xc14_11.q)={vdd} v(xdut.xcore.xc14_11.qb)=0
+ v(xdut.xcore.xc14_12.q)={vdd} v(xdut.xcore.xc14_12.qb)=0 v(xdut.xcore.xc14_13.q)={vdd} v(xdut.xcore.xc14_13.qb)=0 v(xdut.xcore.xc14_14.q)={vdd} v(xdut.xcore.xc14_14.qb)=0 v(xdut.xcore.xc14_15.q)={vdd} v(xdut.xcore.xc14_15.qb)=0
.ic v(xdut.xcore.xc15_0.q)={vdd} v(xdut.xcore.xc15_0.qb)=0 v(xdut.xcore.xc15_1.q)={vdd} v(xdut.xcore.xc15_1.qb)=0 v(xdut.xcore.xc15_2.q)={vdd} v(xdut.xcore.xc15_2.qb)=0 v(xdut.xcore.xc15_3.q)={vdd} v(xdut.xcore.xc15_3.qb)=0
+ v(xdut.xcore.xc15_4.q)={vdd} v(xdut.xcore.xc15_4.qb)=0 v(xdut.xcore.xc15_5.q)={vdd} v(xdut.xcore.xc15_5.qb)=0 v(xdut.xcore.xc15_6.q)={vdd} v(xdut.xcore.xc15_6.qb)=0 v(xdut.xcore.xc15_7.q)={vdd} v(xdut.xcore.xc15_7.qb)=0
+ v(xdut.xcore.xc15_8.q)={vdd} v(xdut.xcore.xc15_8.qb)=0 v(xdut.xcore.xc15_9.q)={vdd} v(xdut.xcore.xc15_9.qb)=0 v(xdut.xcore.xc15_10.q)={vdd} v(xdut.xcore.xc15_10.qb)=0 v(xdut.xcore.xc15_11.q)={vdd} v(xdut.xcore.xc15_11.qb)=0
+ v(xdut.xcore.xc15_12.q)={vdd} v(xdut.xcore.xc15_12.qb)=0 v(xdut.xcore.xc15_13.q)={vdd} v(xdut.xcore.xc15_13.qb)=0 v(xdut.xcore.xc15_14.q)={vdd} v(xdut.xcore.xc15_14.qb)=0 v(xdut.xcore.xc15_15.q)={vdd} v(xdut.xcore.xc15_15.qb)=0
.save v(vdd_ref) v(clk) v(xdut.rle) v(xdut.rwl0) v(vdd_b) v(vss_b)
+ v(xdut.xcore.rbl0) v(xdut.xcore.rbl1) v(xdut.xcore.rbl2) v(xdut.xcore.rbl3) v(xdut.xcore.rbl4) v(xdut.xcore.rbl5)
+ v(xdut.xcore.rbl6) v(xdut.xcore.rbl7) v(xdut.xcore.rbl8) v(xdut.xcore.rbl9) v(xdut.xcore.rbl10) v(xdut.xcore.rbl11)
+ v(xdut.xcore.rbl12) v(xdut.xcore.rbl13) v(xdut.xcore.rbl14) v(xdut.xcore.rbl15)
+ v(rep0_hi) v(rep0_lo) v(rep1_hi) v(rep1_lo) v(rep2_hi) v(rep2_lo) v(trip0_rbl) v(trip1_rbl) v(trip2_rbl)
+ v(xtrip0.so) v(xtrip1.so) v(xtrip2.so) v(ramp_rbl) v(xramp0.so) v(xramp1.so) v(xramp2.so)
+ v(xdut.xcore.xc0_0.q) v(xdut.xcore.xc0_1.q) v(xdut.xcore.xc0_2.q) v(xdut.xcore.xc0_3.q) v(xdut.xcore.xc0_4.q) v(xdut.xcore.xc0_5.q) v(xdut.xcore.xc0_6.q) v(xdut.xcore.xc0_7.q) v(xdut.xcore.xc0_8.q) v(xdut.xcore.xc0_9.q) v(xdut.xcore.xc0_10.q) v(xdut.xcore.xc0_11.q) v(xdut.xcore.xc0_12.q) v(xdut.xcore.xc0_13.q) v(xdut.xcore.xc0_14.q) v(xdut.xcore.xc0_15.q)
+ v(xdut.xcore.xc1_0.q) v(xdut.xcore.xc1_1.q) v(xdut.xcore.xc1_2.q) v(xdut.xcore.xc1_3.q) v(xdut.xcore.xc1_4.q) v(xdut.xcore.xc1_5.q) v(xdut.xcore.xc1_6.q) v(xdut.xcore.xc1_7.q) v(xdut.xcore.xc1_8.q) v(xdut.xcore.xc1_9.q) v(xdut.xcore.xc1_10.q) v(xdut.xcore.xc1_11.q) v(xdut.xcore.xc1_12.q) v(xdut.xcore.xc1_13.q) v(xdut.xcore.xc1_14.q) v(xdut.xcore.xc1_15.q)
+ v(xdut.xcore.xc2_0.q) v(xdut.xcore.xc2_1.q) v(xdut.xcore.xc2_2.q) v(xdut.xcore.xc2_3.q) v(xdut.xcore.xc2_4.q) v(xdut.xcore.xc2_5.q) v(xdut.xcore.xc2_6.q) v(xdut.xcore.xc2_7.q) v(xdut.xcore.xc2_8.q) v(xdut.xcore.xc2_9.q) v(xdut.xcore.xc2_10.q) v(xdut.xcore.xc2_11.q) v(xdut.xcore.xc2_12.q) v(xdut.xcore.xc2_13.q) v(xdut.xcore.xc2_14.q) v(xdut.xcore.xc2_15.q)
+ v(xdut.xcore.xc3_0.q) v(xdut.xcore.xc3_1.q) v(xdut.xcore.xc3_2.q) v(xdut.xcore.xc3_3.q) v(xdut.xcore.xc3_4.q) v(xdut.xcore.xc3_5.q) v(xdut.xcore.xc3_6.q) v(xdut.xcore.xc3_7.q) v(xdut.xcore.xc3_8.q) v(xdut.xcore.xc3_9.q) v(xdut.xcore.xc3_10.q) v(xdut.xcore.xc3_11.q) v(xdut.xcore.xc3_12.q) v(xdut.xcore.xc3_13.q) v(xdut.xcore.xc3_14.q) v(xdut.xcore.xc3_15.q)
+ v(xdut.xcore.xc4_0.q) v(xdut.xcore.xc4_1.q) v(xdut.xcore.xc4_2.q) v(xdut.xcore.xc4_3.q) v(xdut.xcore.xc4_4.q) v(xdut.xcore.xc4_5.q) v(xdut.xcore.xc4_6.q) v(xdut.xcore.xc4_7.q) v(xdut.xcore.xc4_8.q) v(xdut.xcore.xc4_9.q) v(xdut.xcore.xc4_10.q) v(xdut.xcore.xc4_11.q) v(xdut.xcore.xc4_12.q) v(xdut.xcore.xc4_13.q) v(xdut.xcore.xc4_14.q) v(xdut.xcore.xc4_15.q)
+ v(xdut.xcore.xc5_0.q) v(xdut.xcore.xc5_1.q) v(xdut.xcore.xc5_2.q) v(xdut.xcore.xc5_3.q) v(xdut.xcore.xc5_4.q) v(xdut.xcore.xc5_5.q) v(xdut.xcore.xc5_6.q) v(xdut.xcore.xc5_7.q) v(xdut.xcore.xc5_8.q) v(xdut.xcore.xc5_9.q) v(xdut.xcore.xc5_10.q) v(xdut.xcore.xc5_11.q) v(xdut.xcore.xc5_12.q) v(xdut.xcore.xc5_13.q) v(xdut.xcore.xc5_14.q) v(xdut.xcore.xc5_15.q)
+ v(xdut.xcore.xc6_0.q) v(xdut.xcore.xc6_1.q) v(xdut.xcore.xc6_2.q) v(xdut.xcore.xc6_3.q) v(xdut.xcore.xc6_4.q) v(xdut.xcore.xc6_5.q) v(xdut.xcore.xc6_6.q) v(xdut.xcore.xc6_7.q) v(xdut.xcore.xc6_8.q) v(xdut.xcore.xc6_9.q) v(xdut.xcore.xc6_10.q) v(xdut.xcore.xc6_11.q) v(xdut.xcore.xc6_12.q) v(xdut.xcore.xc6_13.q) v(xdut.xcore.xc6_14.q) v(xdut.xcore.xc6_15.q)
+ v(xdut.xcore.xc7_0.q) v(xdut.xcore.xc7_1.q) v(xdut.xcore.xc7_2.q) v(xdut.xcore.xc7_3.q) v(xdut.xcore.xc7_4.q) v(xdut.xcore.xc7_5.q) v(xdut.xcore.xc7_6.q) v(xdut.xcore.xc7_7.q) v(xdut.xcore.xc7_8.q) v(xdut.xcore.xc7_9.q) v(xdut.xcore.xc7_10.q) v(xdut.xcore.xc7_11.q) v(xdut.xcore.xc7_12.q) v(xdut.xcore.xc7_13.q) v(xdut.xcore.xc7_14.q) v(xdut.xcore.xc7_15.q)
+ v(xdut.xcore.xc8_0.q) v(xdut.xcore.xc8_1.q) v(xdut.xcore.xc8_2.q) v(xdut.xcore.xc8_3.q) v(xdut.xcore.xc8_4.q) v(xdut.xcore.xc8_5.q) v(xdut.xcore.xc8_6.q) v(xdut.xcore.xc8_7.q) v(xdut.xcore.xc8_8.q) v(xdut.xcore.xc8_9.q) v(xdut.xcore.xc8_10.q) v(xdut.xcore.xc8_11.q) v(xdut.xcore.xc8_12.q) v(xdut.xcore.xc8_13.q) v(xdut.xcore.xc8_14.q) v(xdut.xcore.xc8_15.q)
+ v(xdut.xcore.xc9_0.q) v(xdut.xcore.xc9_1.q) v(xdut.xcore.xc9_2.q) v(xdut.xcore.xc9_3.q) v(xdut.xcore.xc9_4.q) v(xdut.xcore.xc9_5.q) v(xdut.xcore.xc9_6.q) v(xdut.xcore.xc9_7.q) v(xdut.xcore.xc9_8.q) v(xdut.xcore.xc9_9.q) v(xdut.xcore.xc9_10.q) v(xdut.xcore.xc9_11.q) v(xdut.xcore.xc9_12.q) v(xdut.xcore.xc9_13.q) v(xdut.xcore.xc9_14.q) v(xdut.xcore.xc9_15.q)
+ v(xdut.xcore.xc10_0.q) v(xdut.xcore.xc10_1.q) v(xdut.xcore.xc10_2.q) v(xdut.xcore.xc10_3.q) v(xdut.xcore.xc10_4.q) v(xdut.xcore.xc10_5.q) v(xdut.xcore.xc10_6.q) v(xdut.xcore.xc10_7.q) v(xdut.xcore.xc10_8.q) v(xdut.xcore.xc10_9.q) v(xdut.xcore.xc10_10.q) v(xdut.xcore.xc10_11.q) v(xdut.xcore.xc10_12.q) v(xdut.xcore.xc10_13.q) v(xdut.xcore.xc10_14.q) v(xdut.xcore.xc10_15.q)
+ v(xdut.xcore.xc11_0.q) v(xdut.xcore.xc11_1.q) v(xdut.xcore.xc11_2.q) v(xdut.xcore.xc11_3.q) v(xdut.xcore.xc11_4.q) v(xdut.xcore.xc11_5.q) v(xdut.xcore.xc11_6.q) v(xdut.xcore.xc11_7.q) v(xdut.xcore.xc11_8.q) v(xdut.xcore.xc11_9.q) v(xdut.xcore.xc11_10.q) v(xdut.xcore.xc11_11.q) v(xdut.xcore.xc11_12.q) v(xdut.xcore.xc11_13.q) v(xdut.xcore.xc11_14.q) v(xdut.xcore.xc11_15.q)
+ v(xdut.xcore.xc12_0.q) v(xdut.xcore.xc12_1.q) v(xdut.xcore.xc12_2.q) v(xdut.xcore.xc12_3.q) v(xdut.xcore.xc12_4.q) v(xdut.xcore.xc12_5.q) v(xdut.xcore.xc12_6.q) v(xdut.xcore.xc12_7.q) v(xdut.xcore.xc12_8.q) v(xdut.xcore.xc12_9.q) v(xdut.xcore.xc12_10.q) v(xdut.xcore.xc12_11.q) v(xdut.xcore.xc12_12.q) v(xdut.xcore.xc12_13.q) v(xdut.xcore.xc12_14.q) v(xdut.xcore.xc12_15.q)
+ v(xdut.xcore.xc13_0.q) v(xdut.xcore.xc13_1.q) v(xdut.xcore.xc13_2.q) v(xdut.xcore.xc13_3.q) v(xdut.xcore.xc13_4.q) v(xdut.xcore.xc13_5.q) v(xdut.xcore.xc13_6.q) v(xdut.xcore.xc13_7.q) v(xdut.xcore.xc13_8.q) v(xdut.xcore.xc13_9.q) v(xdut.xcore.xc13_10.q) v(xdut.xcore.xc13_11.q) v(xdut.xcore.xc13_12.q) v(xdut.xcore.xc13_13.q) v(xdut.xcore.xc13_14.q) v(xdut.xcore.xc13_15.q)
+ v(xdut.xcore.xc14_0.q) v(xdut.xcore.xc14_1.q) v(xdut.xcore.xc14_2.q) v(xdut.xcore.xc14_3.q) v(xdut.xcore.xc14_4.q) v(xdut.xcore.xc14_5.q) v(xdut.xcore.xc14_6.q) v(xdut.xcore.xc14_7.q) v(xdut.xcore.xc14_8.q) v(xdut.xcore.xc14_9.q) v(xdut.xcore.xc14_10.q) v(xdut.xcore.xc14_11.q) v(xdut.xcore.xc14_12.q) v(xdut.xcore.xc14_13.q) v(xdut.xcore.xc14_14.q) v(xdut.xcore.xc14_15.q)
+ v(xdut.xcore.xc15_0.q) v(xdut.xcore.xc15_1.q) v(xdut.xcore.xc15_2.q) v(xdut.xcore.xc15_3.q) v(xdut.xcore.xc15_4.q) v(xdut.xcore.xc15_5.q) v(xdut.xcore.xc15_6.q) v(xdut.xcore.xc15_7.q) v(xdut.xcore.xc15_8.q) v(xdut.xcore.xc15_9.q) v(xdut.xcore.xc15_10.q) v(xdut.xcore.xc15_11.q) v(xdut.xcore.xc15_12.q) v(xdut.xcore.xc15_13.q) v(xdut.xcore.xc15_14.q) v(xdut.xcore.xc15_15.q)
.tran 20p {4*tck+2.5e-9} uic

.control
set filetype=binary
run
write rbl_hold.raw
.endc
.end
