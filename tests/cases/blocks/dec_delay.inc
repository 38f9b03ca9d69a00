* rf_dec: EN -> WL0 (rise at 90 %, fall at 10 % of the rails of the moment) with the address at 0.
* The corner deck sets .lib, .temp, .param vd (supply) and b (bounce). CLK rises at 3 ns and the rails
* bounce over 1 ns; EN rises at 4 ns (1.32 V across the rails at ss) with a 0.15 ns edge and falls at
* CLK fall (8 ns) as the rails return. WL0 carries the heavier write load: 16 rf_bitcell on their WWL
* (32 access gates) and 20 fF of wire; the other word lines 40 fF each.
.include leaves.inc
Vdd vdd 0 PWL(0 {vd} 3n {vd} 4n {vd-b} 8n {vd-b} 9n {vd})
Vss vss 0 PWL(0 0 3n 0 4n {b} 8n {b} 9n 0)
Ven nen 0 PWL(0 0 4n 0 4.15n 1 8n 1 8.15n 0)
Ben en 0 V=v(vss)+(v(vdd)-v(vss))*v(nen)
Xdec vss vss vss vss en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss rf_dec
Cw0 wl0 vss 20f
Xl0 vdd vdd wl0 vdd vss vdd vss rf_bitcell
Xl1 vdd vdd wl0 vdd vss vdd vss rf_bitcell
Xl2 vdd vdd wl0 vdd vss vdd vss rf_bitcell
Xl3 vdd vdd wl0 vdd vss vdd vss rf_bitcell
Xl4 vdd vdd wl0 vdd vss vdd vss rf_bitcell
Xl5 vdd vdd wl0 vdd vss vdd vss rf_bitcell
Xl6 vdd vdd wl0 vdd vss vdd vss rf_bitcell
Xl7 vdd vdd wl0 vdd vss vdd vss rf_bitcell
Xl8 vdd vdd wl0 vdd vss vdd vss rf_bitcell
Xl9 vdd vdd wl0 vdd vss vdd vss rf_bitcell
Xl10 vdd vdd wl0 vdd vss vdd vss rf_bitcell
Xl11 vdd vdd wl0 vdd vss vdd vss rf_bitcell
Xl12 vdd vdd wl0 vdd vss vdd vss rf_bitcell
Xl13 vdd vdd wl0 vdd vss vdd vss rf_bitcell
Xl14 vdd vdd wl0 vdd vss vdd vss rf_bitcell
Xl15 vdd vdd wl0 vdd vss vdd vss rf_bitcell
Cl1 wl1 vss 40f
Cl2 wl2 vss 40f
Cl3 wl3 vss 40f
Cl4 wl4 vss 40f
Cl5 wl5 vss 40f
Cl6 wl6 vss 40f
Cl7 wl7 vss 40f
Cl8 wl8 vss 40f
Cl9 wl9 vss 40f
Cl10 wl10 vss 40f
Cl11 wl11 vss 40f
Cl12 wl12 vss 40f
Cl13 wl13 vss 40f
Cl14 wl14 vss 40f
Cl15 wl15 vss 40f
Bo_en o_en 0 V=(v(en)-v(vss))/(v(vdd)-v(vss))
Bo_wl o_wl 0 V=(v(wl0)-v(vss))/(v(vdd)-v(vss))
.control
set num_threads=1
tran 5p 10n
meas tran t_en_r when v(o_en)=0.5 rise=1
meas tran t_wl_r when v(o_wl)=0.9 rise=1
meas tran t_en_f when v(o_en)=0.5 fall=1
meas tran t_wl_f when v(o_wl)=0.1 fall=1
meas tran wl1_max max v(wl1) from=3n to=10n
let en_wl_rise_ns = (t_wl_r - t_en_r)*1e9
let en_wl_fall_ns = (t_wl_f - t_en_f)*1e9
print en_wl_rise_ns en_wl_fall_ns wl1_max
.endc
