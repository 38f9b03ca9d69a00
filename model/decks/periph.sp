* model periph: the logic's clock path and REN gate, and the read decoder, alone (the terms t_clk, t_ren, t_dec)
* From a CLK rise at the macro's pin to REN at 50 % (the REN gate, rf_logic's and2_4 on the CLK pin), and from
* REN at 50 % to the read word line at 90 % of the bounced rails (rf_dec: predecode NAND3, NOR2, driver).
* The CLK pin is driven as in the pattern bench (a kit clkbuf_4 on the bounced rails) and carries the logic's own
* gates and its estimated pin wire (4.0 fF, cells/theta_port.spice); REN carries rf_dec's EN inputs and its wire
* (5.4 fF); RWL0, the row the macro's read uses, carries the 16 cells' and the replica's read-access gates
* (17 rf_repcell) and its extracted wire {c_rwl}; PRE_B and RLE their extracted and estimated wires lumped
* ({c_pre}, {c_rle}) with the gates they drive in the core (17 precharge PMOS; 16 latch-enable NMOS and the
* replica NAND's pair), as devices of the same sizes (cells/rf_rcol.sch, cells/rf_rrep.sch).
* Bounce as in the pattern: VDD falls and VSS rises by {bounce} V over 1 ns from the CLK rise at t0.
* Start: the operating point with CLK low, RE high and RA = 0 held by the inputs (the read latches are open
* while CLK is low), the write-enable flop cleared; no uic (the design review, DR12).
.param t0=1n
.param bounce=0.15
.param tck=10n
.include params.inc
Vvdd vdd_b 0 PULSE({vdd} {vdd-bounce} {t0} 1n 1n {tck/2-1e-9} {tck})
Vvss vss_b 0 PULSE(0 {bounce} {t0} 1n 1n {tck/2-1e-9} {tck})
Vclk clk_i 0 PULSE(0 {vdd} {t0} 0.1n 0.1n {tck/2-0.1e-9} {tck})
Xbuf_clk clk_i vss_b vss_b vdd_b vdd_b clk sky130_fd_sc_hd__clkbuf_4
Cw_clk clk vss_b 4.0f
Xlogic clk vss_b vss_b vss_b vss_b vss_b vss_b vss_b vss_b vss_b vss_b vss_b vss_b vss_b vss_b vss_b vss_b vss_b
+ vss_b vss_b vss_b vss_b vdd_b vss_b vss_b vss_b vss_b waq0 waq1 waq2 waq3 wdq0 wdq1 wdq2 wdq3 wdq4 wdq5 wdq6
+ wdq7 wdq8 wdq9 wdq10 wdq11 wdq12 wdq13 wdq14 wdq15 wen wend raq0 raq1 raq2 raq3 ren rle pre_b vdd_b vss_b rf_logic
Cw_ren ren vss_b 5.4f
Cw_raq0 raq0 vss_b 5.4f
Cw_raq1 raq1 vss_b 5.4f
Cw_raq2 raq2 vss_b 5.4f
Cw_raq3 raq3 vss_b 5.4f
Cpre pre_b vss_b {c_pre}
Crle rle vss_b {c_rle}
XMpre vdd_b pre_b vdd_b vdd_b sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad='1.5*0.29' as='1.5*0.29' pd='2*(1.5+0.29)' ps='2*(1.5+0.29)' m=17
XMcn1 vss_b rle vss_b vss_b sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad='1.26*0.29' as='1.26*0.29' pd='2*(1.26+0.29)' ps='2*(1.26+0.29)' m=16
XMnn2 vss_b rle vss_b vss_b sky130_fd_pr__nfet_01v8 L=0.15 W=4.0 nf=1 ad='4.0*0.29' as='4.0*0.29' pd='2*(4.0+0.29)' ps='2*(4.0+0.29)' m=1
XMnp1 vdd_b rle vdd_b vdd_b sky130_fd_pr__pfet_01v8 L=0.2 W=8.0 nf=1 ad='8.0*0.29' as='8.0*0.29' pd='2*(8.0+0.29)' ps='2*(8.0+0.29)' m=1
Xrdec raq0 raq1 raq2 raq3 ren rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ vdd_b vss_b rf_dec
* RWL0's load: 16 cells' read-access gates and the replica's (rf_repcell: the same stack), and the extracted wire
Xra0 vdd_b rwl0 vdd_b vss_b rf_repcell
Xra1 vdd_b rwl0 vdd_b vss_b rf_repcell
Xra2 vdd_b rwl0 vdd_b vss_b rf_repcell
Xra3 vdd_b rwl0 vdd_b vss_b rf_repcell
Xra4 vdd_b rwl0 vdd_b vss_b rf_repcell
Xra5 vdd_b rwl0 vdd_b vss_b rf_repcell
Xra6 vdd_b rwl0 vdd_b vss_b rf_repcell
Xra7 vdd_b rwl0 vdd_b vss_b rf_repcell
Xra8 vdd_b rwl0 vdd_b vss_b rf_repcell
Xra9 vdd_b rwl0 vdd_b vss_b rf_repcell
Xra10 vdd_b rwl0 vdd_b vss_b rf_repcell
Xra11 vdd_b rwl0 vdd_b vss_b rf_repcell
Xra12 vdd_b rwl0 vdd_b vss_b rf_repcell
Xra13 vdd_b rwl0 vdd_b vss_b rf_repcell
Xra14 vdd_b rwl0 vdd_b vss_b rf_repcell
Xra15 vdd_b rwl0 vdd_b vss_b rf_repcell
Xra16 vdd_b rwl0 vdd_b vss_b rf_repcell
Crwl rwl0 vss_b {c_rwl}
.ic v(xlogic.xdfxtp_1_we_q.a_891_413#)=0 v(xlogic.xdfxtp_1_we_q.a_1059_315#)={vdd} v(xlogic.we_q)=0
.nodeset v(xlogic.clk_b)=0 v(xlogic.clk_f)=0 v(xlogic.dly_d1)=0 v(xlogic.clk_d)=0 v(pre_b)=0 v(ren)=0 v(rle)=0
.options noinit vntol=5e-5 abstol=1e-9
.tran 5p {t0+4n}
.control
run
wrdata periph.txt v(clk) v(ren) v(rwl0) v(pre_b) v(rle) v(vdd_b) v(vss_b)
.endc
.end
