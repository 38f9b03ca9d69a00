* The read path from the CLK pin to RWL0, with PRE_B beside it: the logic's read-phase gates as rtl/rf_logic.sv
* instantiates them (kit cells), the read rf_dec with its wire loads, RWL0 loaded by 17 read stacks and its
* wire. The corner deck sets .lib, .temp, .param vd (supply) and b (bounce). CLK rises at 3 ns through a kit
* clock buffer, as the pattern bench drives it, while the rails bounce over 1 ns (the plan's bounce); re_l is
* high and clk_d still low (it rises t_d later). Loads are the macro's gates plus the estimated wires of
* cells/theta_port.spice: REN 5.4 fF, PRE_B about 100 fF of precharge gates and 20 fF of wire, RLE 80 and
* 19 fF, RWL0 19 fF of wire (the core's estimate) and 17 read stacks (16 cells and the replica).
* Prints CLK 50 % -> REN 50 %, REN 50 % -> RWL0 90 %, CLK -> RWL0 90 % (the pattern's steps), the window from
* PRE_B at 90 % to RWL0 at 10 % (gap_pre_rwl), and CLK falling 50 % -> RWL0 below 10 %.
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include leaves.inc
Vdd vdd 0 PWL(0 {vd} 3n {vd} 4n {vd-b} 8n {vd-b} 9n {vd})
Vss vss 0 PWL(0 0 3n 0 4n {b} 8n {b} 9n 0)
Vclk clk_i 0 PULSE(0 {vd} 3n 0.1n 0.1n 4.9n 20n)
Xbuf_clk clk_i vss vss vdd vdd clk sky130_fd_sc_hd__clkbuf_4
Cw_clk clk vss 4f
* rf_logic's cells on the CLK pin and on clk_b (LG and the delay chain)
Xckb clk vss vss vdd vdd clk_b sky130_fd_sc_hd__clkbuf_4
Xckf clk vss vss vdd vdd clk_f sky130_fd_sc_hd__clkbuf_4
Cclkf clk_f vss 60f
Xlg clk_b vss vss vss vdd vdd lg sky130_fd_sc_hd__nor2_4
Clg lg vss 20f
Xdd0 clk_b vss vss vdd vdd dly sky130_fd_sc_hd__clkdlybuf4s50_1
Xpre clk vss vss vss vdd vdd pre_n sky130_fd_sc_hd__nor2_8
Xprd pre_n vss vss vdd vdd pre_b sky130_fd_sc_hd__clkinv_16
Cpre pre_b vss 120f
Xrle clk vdd vss vss vdd vdd rle sky130_fd_sc_hd__and2_4
Crle rle vss 99f
Xren clk vdd vss vss vdd vdd ren sky130_fd_sc_hd__and2_4
Cw_ren ren vss 5.4f
* the read decoder, address 0 (PX0 and PY0 carry the longest wires)
Xdec vss vss vss vss ren rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 vdd vss rf_dec
Cw0 rwl0 vss 19f
Xl0 vdd vdd vss vdd rwl0 vdd vss rf_bitcell
Xl1 vdd vdd vss vdd rwl0 vdd vss rf_bitcell
Xl2 vdd vdd vss vdd rwl0 vdd vss rf_bitcell
Xl3 vdd vdd vss vdd rwl0 vdd vss rf_bitcell
Xl4 vdd vdd vss vdd rwl0 vdd vss rf_bitcell
Xl5 vdd vdd vss vdd rwl0 vdd vss rf_bitcell
Xl6 vdd vdd vss vdd rwl0 vdd vss rf_bitcell
Xl7 vdd vdd vss vdd rwl0 vdd vss rf_bitcell
Xl8 vdd vdd vss vdd rwl0 vdd vss rf_bitcell
Xl9 vdd vdd vss vdd rwl0 vdd vss rf_bitcell
Xl10 vdd vdd vss vdd rwl0 vdd vss rf_bitcell
Xl11 vdd vdd vss vdd rwl0 vdd vss rf_bitcell
Xl12 vdd vdd vss vdd rwl0 vdd vss rf_bitcell
Xl13 vdd vdd vss vdd rwl0 vdd vss rf_bitcell
Xl14 vdd vdd vss vdd rwl0 vdd vss rf_bitcell
Xl15 vdd vdd vss vdd rwl0 vdd vss rf_bitcell
Xl16 vdd vdd vss vdd rwl0 vdd vss rf_bitcell
Cl1 rwl1 vss 30f
Cl2 rwl2 vss 30f
Cl3 rwl3 vss 30f
Cl4 rwl4 vss 30f
Cl5 rwl5 vss 30f
Cl6 rwl6 vss 30f
Cl7 rwl7 vss 30f
Cl8 rwl8 vss 30f
Cl9 rwl9 vss 30f
Cl10 rwl10 vss 30f
Cl11 rwl11 vss 30f
Cl12 rwl12 vss 30f
Cl13 rwl13 vss 30f
Cl14 rwl14 vss 30f
Cl15 rwl15 vss 30f
* levels as fractions of the rails of the moment
Bo_clk o_clk 0 V=(v(clk)-v(vss))/(v(vdd)-v(vss))
Bo_ren o_ren 0 V=(v(ren)-v(vss))/(v(vdd)-v(vss))
Bo_wl o_wl 0 V=(v(rwl0)-v(vss))/(v(vdd)-v(vss))
Bo_pre o_pre 0 V=(v(pre_b)-v(vss))/(v(vdd)-v(vss))
.ic v(pre_b)=0 v(rwl0)=0
.control
set num_threads=1
option klu
tran 5p 12n
meas tran t_clk when v(o_clk)=0.5 rise=1
meas tran t_ren when v(o_ren)=0.5 rise=1
meas tran t_wl when v(o_wl)=0.9 rise=1
meas tran t_wl10 when v(o_wl)=0.1 rise=1
meas tran t_pre when v(o_pre)=0.9 rise=1
meas tran t_clkf when v(o_clk)=0.5 fall=1
meas tran t_wlf when v(o_wl)=0.1 fall=1
let clk_ren_ns = (t_ren - t_clk)*1e9
let ren_rwl_ns = (t_wl - t_ren)*1e9
let clk_rwl_ns = (t_wl - t_clk)*1e9
let gap_pre_rwl_ns = (t_wl10 - t_pre)*1e9
let clk_rwl_close_ns = (t_wlf - t_clkf)*1e9
print clk_ren_ns ren_rwl_ns clk_rwl_ns gap_pre_rwl_ns clk_rwl_close_ns
.endc
