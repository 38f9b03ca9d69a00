* power: average power of the whole macro, logic included, at 100 MHz with a read and a write every cycle
* Each cycle writes row (n mod 16) with a word that alternates 0xAAAA and 0x5555 (every write bitline pair
* toggles) and reads row (n+8) mod 16, whose words also alternate, so RD toggles each cycle. Ten warm-up
* cycles (so that every row read was written), then the supply's energy over 16 cycles (160 ns). The macro has its own supply (Vvdd); the kit buffers
* that drive its pins have another (Vpins), not counted. The rails are not bounced here: the row judges the
* macro's own energy at the typical supply (a bounced rail would pump its own charge through the macro's
* capacitance). Prints avg_mw.
.param tck_ns=10
.param tck={tck_ns*1e-9}
.include ../cells/theta_port.spice

Vvdd vdd_m 0 {vdd}
Vpins vdd_p 0 {vdd}

Vclk clk_i 0 PULSE(0 {vdd} {tck/2} 0.1n 0.1n {tck/2-0.1e-9} {tck})
Xbuf_clk clk_i 0 0 vdd_p vdd_p clk sky130_fd_sc_hd__clkbuf_4
* WA = n mod 16: bit i toggles every 2^i cycles, 0.5 ns after an edge. RA = WA + 8: RA3 is WA3 inverted.
Vwa0 wa0_i 0 PULSE(0 {vdd} {0.5*tck+0.5e-9} 0.1n 0.1n {1*tck-0.1e-9} {2*tck})
Vwa1 wa1_i 0 PULSE(0 {vdd} {1.5*tck+0.5e-9} 0.1n 0.1n {2*tck-0.1e-9} {4*tck})
Vwa2 wa2_i 0 PULSE(0 {vdd} {3.5*tck+0.5e-9} 0.1n 0.1n {4*tck-0.1e-9} {8*tck})
Vwa3 wa3_i 0 PULSE(0 {vdd} {7.5*tck+0.5e-9} 0.1n 0.1n {8*tck-0.1e-9} {16*tck})
Vra3 ra3_i 0 PULSE({vdd} 0 {7.5*tck+0.5e-9} 0.1n 0.1n {8*tck-0.1e-9} {16*tck})
* The word alternates every cycle: WD even bits follow wdp, odd bits wdn.
Vwdp wdp_i 0 PULSE(0 {vdd} {-0.5*tck+0.5e-9} 0.1n 0.1n {tck-0.1e-9} {2*tck})
Vwdn wdn_i 0 PULSE({vdd} 0 {-0.5*tck+0.5e-9} 0.1n 0.1n {tck-0.1e-9} {2*tck})
Xbuf_wa0 wa0_i 0 0 vdd_p vdd_p wa0 sky130_fd_sc_hd__buf_2
Xbuf_wa1 wa1_i 0 0 vdd_p vdd_p wa1 sky130_fd_sc_hd__buf_2
Xbuf_wa2 wa2_i 0 0 vdd_p vdd_p wa2 sky130_fd_sc_hd__buf_2
Xbuf_wa3 wa3_i 0 0 vdd_p vdd_p wa3 sky130_fd_sc_hd__buf_2
Xbuf_ra3 ra3_i 0 0 vdd_p vdd_p ra3 sky130_fd_sc_hd__buf_2
Xbuf_wdp wdp_i 0 0 vdd_p vdd_p wdp sky130_fd_sc_hd__buf_4
Xbuf_wdn wdn_i 0 0 vdd_p vdd_p wdn sky130_fd_sc_hd__buf_4
Xtie 0 0 vdd_p vdd_p tie_hi tie_lo sky130_fd_sc_hd__conb_1

Xdut clk tie_hi wa0 wa1 wa2 wa3 wdp wdn wdp wdn wdp wdn wdp wdn wdp wdn wdp wdn wdp wdn wdp wdn
+ tie_hi wa0 wa1 wa2 ra3 rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11 rd12 rd13 rd14 rd15 vdd_m 0 theta_port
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

.tran 50p {26.5*tck}
.meas tran iavg avg i(Vvdd) from={10.5*tck} to={26.5*tck}
.meas tran avg_mw param='-iavg*vdd*1e3'
.end
