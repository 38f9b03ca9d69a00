* power: average power of the whole macro, logic included, at 100 MHz with a read and a write every cycle
* Edge n (at (n+0.5)*tck) writes row max(n-1, 0) with 0x5555 on even n and 0xAAAA on odd n (every write bitline
* pair toggles each cycle) and reads row max(n-2, 0), the row written on the edge before, so every RD pin toggles
* each cycle. Defined start (.ic on each cell's Q and QB): row 0 holds 0xAAAA, row r >= 1 the word written on edge r, so
* each write of edges 1-16 flips every cell of its row (edge 1 writes row 0, which edge 0 set to 0x5555).
* Edge 0 settles the logic; the supply's energy is taken over the 16 whole cycles of edges 1-16, between quiet
* instants 0.3 ns before a CLK rise. The macro has its own supply (Vvdd); the kit buffers that drive its pins have
* another (Vpins), not counted. The rails are not bounced here: the row judges the macro's own energy at the typical
* supply, and the unbounced rails put the full supply across the macro during evaluation.
* Prints avg_mw, and the same over the first and the second 8 cycles (a check that one cycle settles).
.param tck_ns=10
.param tck={tck_ns*1e-9}
.include ../cells/theta_port.spice

Vvdd vdd_m 0 {vdd}
Vpins vdd_p 0 {vdd}

Vclk clk_i 0 PULSE(0 {vdd} {0.5*tck} 0.1n 0.1n {0.5*tck-0.1e-9} {tck})
Xbuf_clk clk_i 0 0 vdd_p vdd_p clk sky130_fd_sc_hd__clkbuf_4
* WA = max(n-1, 0): bit i rises 0.5 ns after edge 2^i and toggles every 2^i cycles.
Vwa0 wa0_i 0 PULSE(0 {vdd} {1.5*tck+0.5e-9} 0.1n 0.1n {1*tck-0.1e-9} {2*tck})
Vwa1 wa1_i 0 PULSE(0 {vdd} {2.5*tck+0.5e-9} 0.1n 0.1n {2*tck-0.1e-9} {4*tck})
Vwa2 wa2_i 0 PULSE(0 {vdd} {4.5*tck+0.5e-9} 0.1n 0.1n {4*tck-0.1e-9} {8*tck})
Vwa3 wa3_i 0 PULSE(0 {vdd} {8.5*tck+0.5e-9} 0.1n 0.1n {8*tck-0.1e-9} {16*tck})
* RA = max(n-2, 0): the same, one cycle later.
Vra0 ra0_i 0 PULSE(0 {vdd} {2.5*tck+0.5e-9} 0.1n 0.1n {1*tck-0.1e-9} {2*tck})
Vra1 ra1_i 0 PULSE(0 {vdd} {3.5*tck+0.5e-9} 0.1n 0.1n {2*tck-0.1e-9} {4*tck})
Vra2 ra2_i 0 PULSE(0 {vdd} {5.5*tck+0.5e-9} 0.1n 0.1n {4*tck-0.1e-9} {8*tck})
Vra3 ra3_i 0 PULSE(0 {vdd} {9.5*tck+0.5e-9} 0.1n 0.1n {8*tck-0.1e-9} {16*tck})
* The word: even bits follow wdp (high on even edges), odd bits wdn.
Vwdp wdp_i 0 PULSE({vdd} 0 {0.5*tck+0.5e-9} 0.1n 0.1n {tck-0.1e-9} {2*tck})
Vwdn wdn_i 0 PULSE(0 {vdd} {0.5*tck+0.5e-9} 0.1n 0.1n {tck-0.1e-9} {2*tck})
Xbuf_wa0 wa0_i 0 0 vdd_p vdd_p wa0 sky130_fd_sc_hd__buf_2
Xbuf_wa1 wa1_i 0 0 vdd_p vdd_p wa1 sky130_fd_sc_hd__buf_2
Xbuf_wa2 wa2_i 0 0 vdd_p vdd_p wa2 sky130_fd_sc_hd__buf_2
Xbuf_wa3 wa3_i 0 0 vdd_p vdd_p wa3 sky130_fd_sc_hd__buf_2
Xbuf_ra0 ra0_i 0 0 vdd_p vdd_p ra0 sky130_fd_sc_hd__buf_2
Xbuf_ra1 ra1_i 0 0 vdd_p vdd_p ra1 sky130_fd_sc_hd__buf_2
Xbuf_ra2 ra2_i 0 0 vdd_p vdd_p ra2 sky130_fd_sc_hd__buf_2
Xbuf_ra3 ra3_i 0 0 vdd_p vdd_p ra3 sky130_fd_sc_hd__buf_2
Xbuf_wdp wdp_i 0 0 vdd_p vdd_p wdp sky130_fd_sc_hd__buf_4
Xbuf_wdn wdn_i 0 0 vdd_p vdd_p wdn sky130_fd_sc_hd__buf_4
Xtie 0 0 vdd_p vdd_p tie_hi tie_lo sky130_fd_sc_hd__conb_1

* WE and RE tied high.
Xdut clk tie_hi wa0 wa1 wa2 wa3 wdp wdn wdp wdn wdp wdn wdp wdn wdp wdn wdp wdn wdp wdn wdp wdn
+ tie_hi ra0 ra1 ra2 ra3 rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11 rd12 rd13 rd14 rd15 vdd_m 0 theta_port
Crd0 rd0 0 20f
Crd1 rd1 0 20f
Crd2 rd2 0 20f
Crd3 rd3 0 20f
Crd4 rd4 0 20f
Crd5 rd5 0 20f
Crd6 rd6 0 20f
Crd7 rd7 0 20f
Crd8 rd8 0 20f
Crd9 rd9 0 20f
Crd10 rd10 0 20f
Crd11 rd11 0 20f
Crd12 rd12 0 20f
Crd13 rd13 0 20f
Crd14 rd14 0 20f
Crd15 rd15 0 20f

* Defined start: .ic on each cell's Q and QB, with uic (no operating point): the cells start in their states,
* every other node at 0 V, and the logic powers up before edge 0, whose CLK rise and the low phase before it
* set every flop and latch (an operating point holding 256 nodes takes ngspice about 1 s an iteration here).
* Row 0 holds 0xAAAA, even rows >= 2 0x5555, odd rows 0xAAAA.
.ic v(xdut.xcore.xc0_0.q)=0 v(xdut.xcore.xc0_0.qb)={vdd} v(xdut.xcore.xc0_1.q)={vdd} v(xdut.xcore.xc0_1.qb)=0 v(xdut.xcore.xc0_2.q)=0 v(xdut.xcore.xc0_2.qb)={vdd} v(xdut.xcore.xc0_3.q)={vdd} v(xdut.xcore.xc0_3.qb)=0
+ v(xdut.xcore.xc0_4.q)=0 v(xdut.xcore.xc0_4.qb)={vdd} v(xdut.xcore.xc0_5.q)={vdd} v(xdut.xcore.xc0_5.qb)=0 v(xdut.xcore.xc0_6.q)=0 v(xdut.xcore.xc0_6.qb)={vdd} v(xdut.xcore.xc0_7.q)={vdd} v(xdut.xcore.xc0_7.qb)=0
+ v(xdut.xcore.xc0_8.q)=0 v(xdut.xcore.xc0_8.qb)={vdd} v(xdut.xcore.xc0_9.q)={vdd} v(xdut.xcore.xc0_9.qb)=0 v(xdut.xcore.xc0_10.q)=0 v(xdut.xcore.xc0_10.qb)={vdd} v(xdut.xcore.xc0_11.q)={vdd} v(xdut.xcore.xc0_11.qb)=0
+ v(xdut.xcore.xc0_12.q)=0 v(xdut.xcore.xc0_12.qb)={vdd} v(xdut.xcore.xc0_13.q)={vdd} v(xdut.xcore.xc0_13.qb)=0 v(xdut.xcore.xc0_14.q)=0 v(xdut.xcore.xc0_14.qb)={vdd} v(xdut.xcore.xc0_15.q)={vdd} v(xdut.xcore.xc0_15.qb)=0
.ic v(xdut.xcore.xc1_0.q)=0 v(xdut.xcore.xc1_0.qb)={vdd} v(xdut.xcore.xc1_1.q)={vdd} v(xdut.xcore.xc1_1.qb)=0 v(xdut.xcore.xc1_2.q)=0 v(xdut.xcore.xc1_2.qb)={vdd} v(xdut.xcore.xc1_3.q)={vdd} v(xdut.xcore.xc1_3.qb)=0
+ v(xdut.xcore.xc1_4.q)=0 v(xdut.xcore.xc1_4.qb)={vdd} v(xdut.xcore.xc1_5.q)={vdd} v(xdut.xcore.xc1_5.qb)=0 v(xdut.xcore.xc1_6.q)=0 v(xdut.xcore.xc1_6.qb)={vdd} v(xdut.xcore.xc1_7.q)={vdd} v(xdut.xcore.xc1_7.qb)=0
+ v(xdut.xcore.xc1_8.q)=0 v(xdut.xcore.xc1_8.qb)={vdd} v(xdut.xcore.xc1_9.q)={vdd} v(xdut.xcore.xc1_9.qb)=0 v(xdut.xcore.xc1_10.q)=0 v(xdut.xcore.xc1_10.qb)={vdd} v(xdut.xcore.xc1_11.q)={vdd} v(xdut.xcore.xc1_11.qb)=0
+ v(xdut.xcore.xc1_12.q)=0 v(xdut.xcore.xc1_12.qb)={vdd} v(xdut.xcore.xc1_13.q)={vdd} v(xdut.xcore.xc1_13.qb)=0 v(xdut.xcore.xc1_14.q)=0 v(xdut.xcore.xc1_14.qb)={vdd} v(xdut.xcore.xc1_15.q)={vdd} v(xdut.xcore.xc1_15.qb)=0
.ic v(xdut.xcore.xc2_0.q)={vdd} v(xdut.xcore.xc2_0.qb)=0 v(xdut.xcore.xc2_1.q)=0 v(xdut.xcore.xc2_1.qb)={vdd} v(xdut.xcore.xc2_2.q)={vdd} v(xdut.xcore.xc2_2.qb)=0 v(xdut.xcore.xc2_3.q)=0 v(xdut.xcore.xc2_3.qb)={vdd}
+ v(xdut.xcore.xc2_4.q)={vdd} v(xdut.xcore.xc2_4.qb)=0 v(xdut.xcore.xc2_5.q)=0 v(xdut.xcore.xc2_5.qb)={vdd} v(xdut.xcore.xc2_6.q)={vdd} v(xdut.xcore.xc2_6.qb)=0 v(xdut.xcore.xc2_7.q)=0 v(xdut.xcore.xc2_7.qb)={vdd}
+ v(xdut.xcore.xc2_8.q)={vdd} v(xdut.xcore.xc2_8.qb)=0 v(xdut.xcore.xc2_9.q)=0 v(xdut.xcore.xc2_9.qb)={vdd} v(xdut.xcore.xc2_10.q)={vdd} v(xdut.xcore.xc2_10.qb)=0 v(xdut.xcore.xc2_11.q)=0 v(xdut.xcore.xc2_11.qb)={vdd}
+ v(xdut.xcore.xc2_12.q)={vdd} v(xdut.xcore.xc2_12.qb)=0 v(xdut.xcore.xc2_13.q)=0 v(xdut.xcore.xc2_13.qb)={vdd} v(xdut.xcore.xc2_14.q)={vdd} v(xdut.xcore.xc2_14.qb)=0 v(xdut.xcore.xc2_15.q)=0 v(xdut.xcore.xc2_15.qb)={vdd}
.ic v(xdut.xcore.xc3_0.q)=0 v(xdut.xcore.xc3_0.qb)={vdd} v(xdut.xcore.xc3_1.q)={vdd} v(xdut.xcore.xc3_1.qb)=0 v(xdut.xcore.xc3_2.q)=0 v(xdut.xcore.xc3_2.qb)={vdd} v(xdut.xcore.xc3_3.q)={vdd} v(xdut.xcore.xc3_3.qb)=0
+ v(xdut.xcore.xc3_4.q)=0 v(xdut.xcore.xc3_4.qb)={vdd} v(xdut.xcore.xc3_5.q)={vdd} v(xdut.xcore.xc3_5.qb)=0 v(xdut.xcore.xc3_6.q)=0 v(xdut.xcore.xc3_6.qb)={vdd} v(xdut.xcore.xc3_7.q)={vdd} v(xdut.xcore.xc3_7.qb)=0
+ v(xdut.xcore.xc3_8.q)=0 v(xdut.xcore.xc3_8.qb)={vdd} v(xdut.xcore.xc3_9.q)={vdd} v(xdut.xcore.xc3_9.qb)=0 v(xdut.xcore.xc3_10.q)=0 v(xdut.xcore.xc3_10.qb)={vdd} v(xdut.xcore.xc3_11.q)={vdd} v(xdut.xcore.xc3_11.qb)=0
+ v(xdut.xcore.xc3_12.q)=0 v(xdut.xcore.xc3_12.qb)={vdd} v(xdut.xcore.xc3_13.q)={vdd} v(xdut.xcore.xc3_13.qb)=0 v(xdut.xcore.xc3_14.q)=0 v(xdut.xcore.xc3_14.qb)={vdd} v(xdut.xcore.xc3_15.q)={vdd} v(xdut.xcore.xc3_15.qb)=0
.ic v(xdut.xcore.xc4_0.q)={vdd} v(xdut.xcore.xc4_0.qb)=0 v(xdut.xcore.xc4_1.q)=0 v(xdut.xcore.xc4_1.qb)={vdd} v(xdut.xcore.xc4_2.q)={vdd} v(xdut.xcore.xc4_2.qb)=0 v(xdut.xcore.xc4_3.q)=0 v(xdut.xcore.xc4_3.qb)={vdd}
+ v(xdut.xcore.xc4_4.q)={vdd} v(xdut.xcore.xc4_4.qb)=0 v(xdut.xcore.xc4_5.q)=0 v(xdut.xcore.xc4_5.qb)={vdd} v(xdut.xcore.xc4_6.q)={vdd} v(xdut.xcore.xc4_6.qb)=0 v(xdut.xcore.xc4_7.q)=0 v(xdut.xcore.xc4_7.qb)={vdd}
+ v(xdut.xcore.xc4_8.q)={vdd} v(xdut.xcore.xc4_8.qb)=0 v(xdut.xcore.xc4_9.q)=0 v(xdut.xcore.xc4_9.qb)={vdd} v(xdut.xcore.xc4_10.q)={vdd} v(xdut.xcore.xc4_10.qb)=0 v(xdut.xcore.xc4_11.q)=0 v(xdut.xcore.xc4_11.qb)={vdd}
+ v(xdut.xcore.xc4_12.q)={vdd} v(xdut.xcore.xc4_12.qb)=0 v(xdut.xcore.xc4_13.q)=0 v(xdut.xcore.xc4_13.qb)={vdd} v(xdut.xcore.xc4_14.q)={vdd} v(xdut.xcore.xc4_14.qb)=0 v(xdut.xcore.xc4_15.q)=0 v(xdut.xcore.xc4_15.qb)={vdd}
.ic v(xdut.xcore.xc5_0.q)=0 v(xdut.xcore.xc5_0.qb)={vdd} v(xdut.xcore.xc5_1.q)={vdd} v(xdut.xcore.xc5_1.qb)=0 v(xdut.xcore.xc5_2.q)=0 v(xdut.xcore.xc5_2.qb)={vdd} v(xdut.xcore.xc5_3.q)={vdd} v(xdut.xcore.xc5_3.qb)=0
+ v(xdut.xcore.xc5_4.q)=0 v(xdut.xcore.xc5_4.qb)={vdd} v(xdut.xcore.xc5_5.q)={vdd} v(xdut.xcore.xc5_5.qb)=0 v(xdut.xcore.xc5_6.q)=0 v(xdut.xcore.xc5_6.qb)={vdd} v(xdut.xcore.xc5_7.q)={vdd} v(xdut.xcore.xc5_7.qb)=0
+ v(xdut.xcore.xc5_8.q)=0 v(xdut.xcore.xc5_8.qb)={vdd} v(xdut.xcore.xc5_9.q)={vdd} v(xdut.xcore.xc5_9.qb)=0 v(xdut.xcore.xc5_10.q)=0 v(xdut.xcore.xc5_10.qb)={vdd} v(xdut.xcore.xc5_11.q)={vdd} v(xdut.xcore.xc5_11.qb)=0
+ v(xdut.xcore.xc5_12.q)=0 v(xdut.xcore.xc5_12.qb)={vdd} v(xdut.xcore.xc5_13.q)={vdd} v(xdut.xcore.xc5_13.qb)=0 v(xdut.xcore.xc5_14.q)=0 v(xdut.xcore.xc5_14.qb)={vdd} v(xdut.xcore.xc5_15.q)={vdd} v(xdut.xcore.xc5_15.qb)=0
.ic v(xdut.xcore.xc6_0.q)={vdd} v(xdut.xcore.xc6_0.qb)=0 v(xdut.xcore.xc6_1.q)=0 v(xdut.xcore.xc6_1.qb)={vdd} v(xdut.xcore.xc6_2.q)={vdd} v(xdut.xcore.xc6_2.qb)=0 v(xdut.xcore.xc6_3.q)=0 v(xdut.xcore.xc6_3.qb)={vdd}
+ v(xdut.xcore.xc6_4.q)={vdd} v(xdut.xcore.xc6_4.qb)=0 v(xdut.xcore.xc6_5.q)=0 v(xdut.xcore.xc6_5.qb)={vdd} v(xdut.xcore.xc6_6.q)={vdd} v(xdut.xcore.xc6_6.qb)=0 v(xdut.xcore.xc6_7.q)=0 v(xdut.xcore.xc6_7.qb)={vdd}
+ v(xdut.xcore.xc6_8.q)={vdd} v(xdut.xcore.xc6_8.qb)=0 v(xdut.xcore.xc6_9.q)=0 v(xdut.xcore.xc6_9.qb)={vdd} v(xdut.xcore.xc6_10.q)={vdd} v(xdut.xcore.xc6_10.qb)=0 v(xdut.xcore.xc6_11.q)=0 v(xdut.xcore.xc6_11.qb)={vdd}
+ v(xdut.xcore.xc6_12.q)={vdd} v(xdut.xcore.xc6_12.qb)=0 v(xdut.xcore.xc6_13.q)=0 v(xdut.xcore.xc6_13.qb)={vdd} v(xdut.xcore.xc6_14.q)={vdd} v(xdut.xcore.xc6_14.qb)=0 v(xdut.xcore.xc6_15.q)=0 v(xdut.xcore.xc6_15.qb)={vdd}
.ic v(xdut.xcore.xc7_0.q)=0 v(xdut.xcore.xc7_0.qb)={vdd} v(xdut.xcore.xc7_1.q)={vdd} v(xdut.xcore.xc7_1.qb)=0 v(xdut.xcore.xc7_2.q)=0 v(xdut.xcore.xc7_2.qb)={vdd} v(xdut.xcore.xc7_3.q)={vdd} v(xdut.xcore.xc7_3.qb)=0
+ v(xdut.xcore.xc7_4.q)=0 v(xdut.xcore.xc7_4.qb)={vdd} v(xdut.xcore.xc7_5.q)={vdd} v(xdut.xcore.xc7_5.qb)=0 v(xdut.xcore.xc7_6.q)=0 v(xdut.xcore.xc7_6.qb)={vdd} v(xdut.xcore.xc7_7.q)={vdd} v(xdut.xcore.xc7_7.qb)=0
+ v(xdut.xcore.xc7_8.q)=0 v(xdut.xcore.xc7_8.qb)={vdd} v(xdut.xcore.xc7_9.q)={vdd} v(xdut.xcore.xc7_9.qb)=0 v(xdut.xcore.xc7_10.q)=0 v(xdut.xcore.xc7_10.qb)={vdd} v(xdut.xcore.xc7_11.q)={vdd} v(xdut.xcore.xc7_11.qb)=0
+ v(xdut.xcore.xc7_12.q)=0 v(xdut.xcore.xc7_12.qb)={vdd} v(xdut.xcore.xc7_13.q)={vdd} v(xdut.xcore.xc7_13.qb)=0 v(xdut.xcore.xc7_14.q)=0 v(xdut.xcore.xc7_14.qb)={vdd} v(xdut.xcore.xc7_15.q)={vdd} v(xdut.xcore.xc7_15.qb)=0
.ic v(xdut.xcore.xc8_0.q)={vdd} v(xdut.xcore.xc8_0.qb)=0 v(xdut.xcore.xc8_1.q)=0 v(xdut.xcore.xc8_1.qb)={vdd} v(xdut.xcore.xc8_2.q)={vdd} v(xdut.xcore.xc8_2.qb)=0 v(xdut.xcore.xc8_3.q)=0 v(xdut.xcore.xc8_3.qb)={vdd}
+ v(xdut.xcore.xc8_4.q)={vdd} v(xdut.xcore.xc8_4.qb)=0 v(xdut.xcore.xc8_5.q)=0 v(xdut.xcore.xc8_5.qb)={vdd} v(xdut.xcore.xc8_6.q)={vdd} v(xdut.xcore.xc8_6.qb)=0 v(xdut.xcore.xc8_7.q)=0 v(xdut.xcore.xc8_7.qb)={vdd}
+ v(xdut.xcore.xc8_8.q)={vdd} v(xdut.xcore.xc8_8.qb)=0 v(xdut.xcore.xc8_9.q)=0 v(xdut.xcore.xc8_9.qb)={vdd} v(xdut.xcore.xc8_10.q)={vdd} v(xdut.xcore.xc8_10.qb)=0 v(xdut.xcore.xc8_11.q)=0 v(xdut.xcore.xc8_11.qb)={vdd}
+ v(xdut.xcore.xc8_12.q)={vdd} v(xdut.xcore.xc8_12.qb)=0 v(xdut.xcore.xc8_13.q)=0 v(xdut.xcore.xc8_13.qb)={vdd} v(xdut.xcore.xc8_14.q)={vdd} v(xdut.xcore.xc8_14.qb)=0 v(xdut.xcore.xc8_15.q)=0 v(xdut.xcore.xc8_15.qb)={vdd}
.ic v(xdut.xcore.xc9_0.q)=0 v(xdut.xcore.xc9_0.qb)={vdd} v(xdut.xcore.xc9_1.q)={vdd} v(xdut.xcore.xc9_1.qb)=0 v(xdut.xcore.xc9_2.q)=0 v(xdut.xcore.xc9_2.qb)={vdd} v(xdut.xcore.xc9_3.q)={vdd} v(xdut.xcore.xc9_3.qb)=0
+ v(xdut.xcore.xc9_4.q)=0 v(xdut.xcore.xc9_4.qb)={vdd} v(xdut.xcore.xc9_5.q)={vdd} v(xdut.xcore.xc9_5.qb)=0 v(xdut.xcore.xc9_6.q)=0 v(xdut.xcore.xc9_6.qb)={vdd} v(xdut.xcore.xc9_7.q)={vdd} v(xdut.xcore.xc9_7.qb)=0
+ v(xdut.xcore.xc9_8.q)=0 v(xdut.xcore.xc9_8.qb)={vdd} v(xdut.xcore.xc9_9.q)={vdd} v(xdut.xcore.xc9_9.qb)=0 v(xdut.xcore.xc9_10.q)=0 v(xdut.xcore.xc9_10.qb)={vdd} v(xdut.xcore.xc9_11.q)={vdd} v(xdut.xcore.xc9_11.qb)=0
+ v(xdut.xcore.xc9_12.q)=0 v(xdut.xcore.xc9_12.qb)={vdd} v(xdut.xcore.xc9_13.q)={vdd} v(xdut.xcore.xc9_13.qb)=0 v(xdut.xcore.xc9_14.q)=0 v(xdut.xcore.xc9_14.qb)={vdd} v(xdut.xcore.xc9_15.q)={vdd} v(xdut.xcore.xc9_15.qb)=0
.ic v(xdut.xcore.xc10_0.q)={vdd} v(xdut.xcore.xc10_0.qb)=0 v(xdut.xcore.xc10_1.q)=0 v(xdut.xcore.xc10_1.qb)={vdd} v(xdut.xcore.xc10_2.q)={vdd} v(xdut.xcore.xc10_2.qb)=0 v(xdut.xcore.xc10_3.q)=0 v(xdut.xcore.xc10_3.qb)={vdd}
+ v(xdut.xcore.xc10_4.q)={vdd} v(xdut.xcore.xc10_4.qb)=0 v(xdut.xcore.xc10_5.q)=0 v(xdut.xcore.xc10_5.qb)={vdd} v(xdut.xcore.xc10_6.q)={vdd} v(xdut.xcore.xc10_6.qb)=0 v(xdut.xcore.xc10_7.q)=0 v(xdut.xcore.xc10_7.qb)={vdd}
+ v(xdut.xcore.xc10_8.q)={vdd} v(xdut.xcore.xc10_8.qb)=0 v(xdut.xcore.xc10_9.q)=0 v(xdut.xcore.xc10_9.qb)={vdd} v(xdut.xcore.xc10_10.q)={vdd} v(xdut.xcore.xc10_10.qb)=0 v(xdut.xcore.xc10_11.q)=0 v(xdut.xcore.xc10_11.qb)={vdd}
+ v(xdut.xcore.xc10_12.q)={vdd} v(xdut.xcore.xc10_12.qb)=0 v(xdut.xcore.xc10_13.q)=0 v(xdut.xcore.xc10_13.qb)={vdd} v(xdut.xcore.xc10_14.q)={vdd} v(xdut.xcore.xc10_14.qb)=0 v(xdut.xcore.xc10_15.q)=0 v(xdut.xcore.xc10_15.qb)={vdd}
.ic v(xdut.xcore.xc11_0.q)=0 v(xdut.xcore.xc11_0.qb)={vdd} v(xdut.xcore.xc11_1.q)={vdd} v(xdut.xcore.xc11_1.qb)=0 v(xdut.xcore.xc11_2.q)=0 v(xdut.xcore.xc11_2.qb)={vdd} v(xdut.xcore.xc11_3.q)={vdd} v(xdut.xcore.xc11_3.qb)=0
+ v(xdut.xcore.xc11_4.q)=0 v(xdut.xcore.xc11_4.qb)={vdd} v(xdut.xcore.xc11_5.q)={vdd} v(xdut.xcore.xc11_5.qb)=0 v(xdut.xcore.xc11_6.q)=0 v(xdut.xcore.xc11_6.qb)={vdd} v(xdut.xcore.xc11_7.q)={vdd} v(xdut.xcore.xc11_7.qb)=0
+ v(xdut.xcore.xc11_8.q)=0 v(xdut.xcore.xc11_8.qb)={vdd} v(xdut.xcore.xc11_9.q)={vdd} v(xdut.xcore.xc11_9.qb)=0 v(xdut.xcore.xc11_10.q)=0 v(xdut.xcore.xc11_10.qb)={vdd} v(xdut.xcore.xc11_11.q)={vdd} v(xdut.xcore.xc11_11.qb)=0
+ v(xdut.xcore.xc11_12.q)=0 v(xdut.xcore.xc11_12.qb)={vdd} v(xdut.xcore.xc11_13.q)={vdd} v(xdut.xcore.xc11_13.qb)=0 v(xdut.xcore.xc11_14.q)=0 v(xdut.xcore.xc11_14.qb)={vdd} v(xdut.xcore.xc11_15.q)={vdd} v(xdut.xcore.xc11_15.qb)=0
.ic v(xdut.xcore.xc12_0.q)={vdd} v(xdut.xcore.xc12_0.qb)=0 v(xdut.xcore.xc12_1.q)=0 v(xdut.xcore.xc12_1.qb)={vdd} v(xdut.xcore.xc12_2.q)={vdd} v(xdut.xcore.xc12_2.qb)=0 v(xdut.xcore.xc12_3.q)=0 v(xdut.xcore.xc12_3.qb)={vdd}
+ v(xdut.xcore.xc12_4.q)={vdd} v(xdut.xcore.xc12_4.qb)=0 v(xdut.xcore.xc12_5.q)=0 v(xdut.xcore.xc12_5.qb)={vdd} v(xdut.xcore.xc12_6.q)={vdd} v(xdut.xcore.xc12_6.qb)=0 v(xdut.xcore.xc12_7.q)=0 v(xdut.xcore.xc12_7.qb)={vdd}
+ v(xdut.xcore.xc12_8.q)={vdd} v(xdut.xcore.xc12_8.qb)=0 v(xdut.xcore.xc12_9.q)=0 v(xdut.xcore.xc12_9.qb)={vdd} v(xdut.xcore.xc12_10.q)={vdd} v(xdut.xcore.xc12_10.qb)=0 v(xdut.xcore.xc12_11.q)=0 v(xdut.xcore.xc12_11.qb)={vdd}
+ v(xdut.xcore.xc12_12.q)={vdd} v(xdut.xcore.xc12_12.qb)=0 v(xdut.xcore.xc12_13.q)=0 v(xdut.xcore.xc12_13.qb)={vdd} v(xdut.xcore.xc12_14.q)={vdd} v(xdut.xcore.xc12_14.qb)=0 v(xdut.xcore.xc12_15.q)=0 v(xdut.xcore.xc12_15.qb)={vdd}
.ic v(xdut.xcore.xc13_0.q)=0 v(xdut.xcore.xc13_0.qb)={vdd} v(xdut.xcore.xc13_1.q)={vdd} v(xdut.xcore.xc13_1.qb)=0 v(xdut.xcore.xc13_2.q)=0 v(xdut.xcore.xc13_2.qb)={vdd} v(xdut.xcore.xc13_3.q)={vdd} v(xdut.xcore.xc13_3.qb)=0
+ v(xdut.xcore.xc13_4.q)=0 v(xdut.xcore.xc13_4.qb)={vdd} v(xdut.xcore.xc13_5.q)={vdd} v(xdut.xcore.xc13_5.qb)=0 v(xdut.xcore.xc13_6.q)=0 v(xdut.xcore.xc13_6.qb)={vdd} v(xdut.xcore.xc13_7.q)={vdd} v(xdut.xcore.xc13_7.qb)=0
+ v(xdut.xcore.xc13_8.q)=0 v(xdut.xcore.xc13_8.qb)={vdd} v(xdut.xcore.xc13_9.q)={vdd} v(xdut.xcore.xc13_9.qb)=0 v(xdut.xcore.xc13_10.q)=0 v(xdut.xcore.xc13_10.qb)={vdd} v(xdut.xcore.xc13_11.q)={vdd} v(xdut.xcore.xc13_11.qb)=0
+ v(xdut.xcore.xc13_12.q)=0 v(xdut.xcore.xc13_12.qb)={vdd} v(xdut.xcore.xc13_13.q)={vdd} v(xdut.xcore.xc13_13.qb)=0 v(xdut.xcore.xc13_14.q)=0 v(xdut.xcore.xc13_14.qb)={vdd} v(xdut.xcore.xc13_15.q)={vdd} v(xdut.xcore.xc13_15.qb)=0
.ic v(xdut.xcore.xc14_0.q)={vdd} v(xdut.xcore.xc14_0.qb)=0 v(xdut.xcore.xc14_1.q)=0 v(xdut.xcore.xc14_1.qb)={vdd} v(xdut.xcore.xc14_2.q)={vdd} v(xdut.xcore.xc14_2.qb)=0 v(xdut.xcore.xc14_3.q)=0 v(xdut.xcore.xc14_3.qb)={vdd}
+ v(xdut.xcore.xc14_4.q)={vdd} v(xdut.xcore.xc14_4.qb)=0 v(xdut.xcore.xc14_5.q)=0 v(xdut.xcore.xc14_5.qb)={vdd} v(xdut.xcore.xc14_6.q)={vdd} v(xdut.xcore.xc14_6.qb)=0 v(xdut.xcore.xc14_7.q)=0 v(xdut.xcore.xc14_7.qb)={vdd}
+ v(xdut.xcore.xc14_8.q)={vdd} v(xdut.xcore.xc14_8.qb)=0 v(xdut.xcore.xc14_9.q)=0 v(xdut.xcore.xc14_9.qb)={vdd} v(xdut.xcore.xc14_10.q)={vdd} v(xdut.xcore.xc14_10.qb)=0 v(xdut.xcore.xc14_11.q)=0 v(xdut.xcore.xc14_11.qb)={vdd}
+ v(xdut.xcore.xc14_12.q)={vdd} v(xdut.xcore.xc14_12.qb)=0 v(xdut.xcore.xc14_13.q)=0 v(xdut.xcore.xc14_13.qb)={vdd} v(xdut.xcore.xc14_14.q)={vdd} v(xdut.xcore.xc14_14.qb)=0 v(xdut.xcore.xc14_15.q)=0 v(xdut.xcore.xc14_15.qb)={vdd}
.ic v(xdut.xcore.xc15_0.q)=0 v(xdut.xcore.xc15_0.qb)={vdd} v(xdut.xcore.xc15_1.q)={vdd} v(xdut.xcore.xc15_1.qb)=0 v(xdut.xcore.xc15_2.q)=0 v(xdut.xcore.xc15_2.qb)={vdd} v(xdut.xcore.xc15_3.q)={vdd} v(xdut.xcore.xc15_3.qb)=0
+ v(xdut.xcore.xc15_4.q)=0 v(xdut.xcore.xc15_4.qb)={vdd} v(xdut.xcore.xc15_5.q)={vdd} v(xdut.xcore.xc15_5.qb)=0 v(xdut.xcore.xc15_6.q)=0 v(xdut.xcore.xc15_6.qb)={vdd} v(xdut.xcore.xc15_7.q)={vdd} v(xdut.xcore.xc15_7.qb)=0
+ v(xdut.xcore.xc15_8.q)=0 v(xdut.xcore.xc15_8.qb)={vdd} v(xdut.xcore.xc15_9.q)={vdd} v(xdut.xcore.xc15_9.qb)=0 v(xdut.xcore.xc15_10.q)=0 v(xdut.xcore.xc15_10.qb)={vdd} v(xdut.xcore.xc15_11.q)={vdd} v(xdut.xcore.xc15_11.qb)=0
+ v(xdut.xcore.xc15_12.q)=0 v(xdut.xcore.xc15_12.qb)={vdd} v(xdut.xcore.xc15_13.q)={vdd} v(xdut.xcore.xc15_13.qb)=0 v(xdut.xcore.xc15_14.q)=0 v(xdut.xcore.xc15_14.qb)={vdd} v(xdut.xcore.xc15_15.q)={vdd} v(xdut.xcore.xc15_15.qb)=0
.save i(Vvdd) v(clk) v(rd0) v(rd1) v(xdut.wwl0) v(xdut.wwl15) v(xdut.rwl0) v(xdut.rwl14)
+ v(xdut.xcore.xc0_0.q) v(xdut.xcore.xc7_0.q) v(xdut.xcore.xc15_0.q)
* The supply's energy over the 16 whole cycles of edges 1-16 (from 0.3 ns before edge 1 to 0.3 ns before
* edge 17), and over their first and second halves. The control language takes no parameters: the times
* are those of tck = 10 ns, and the bench fails (quit 1) if the run's cycle is another.
Vtck_ref tck_ref 0 {tck_ns}
.save v(vdd_m) v(tck_ref)
.tran 0.2n {17.5*tck} uic

.control
run
write power.raw
meas tran tck_now find v(tck_ref) at=1n
if abs(tck_now - 10) > 1e-6
  echo "power: the measure windows are written for a 10 ns cycle, not $&tck_now ns"
  quit 1
end
meas tran vsup find v(vdd_m) at=1n
meas tran iavg avg i(Vvdd) from=14.7n to=174.7n
meas tran iavg1 avg i(Vvdd) from=14.7n to=94.7n
meas tran iavg2 avg i(Vvdd) from=94.7n to=174.7n
let avg_mw = -iavg * vsup * 1e3
let avg_first8_mw = -iavg1 * vsup * 1e3
let avg_last8_mw = -iavg2 * vsup * 1e3
echo "avg_mw = $&avg_mw"
echo "avg_first8_mw = $&avg_first8_mw"
echo "avg_last8_mw = $&avg_last8_mw"
.endc
.end
