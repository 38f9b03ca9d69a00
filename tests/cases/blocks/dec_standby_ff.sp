* rf_dec standby at ff, 1.98 V, 85 C: EN low, address 5 (A0 = A2 = 1), every WL low.
* Current averaged from a transient over 10..20 ns. Word lines loaded by 40 fF each.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 85
.include leaves.inc
Vdd vdd 0 1.98
Xdec vdd 0 vdd 0 0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 rf_dec
Cl0 wl0 0 40f
Cl1 wl1 0 40f
Cl2 wl2 0 40f
Cl3 wl3 0 40f
Cl4 wl4 0 40f
Cl5 wl5 0 40f
Cl6 wl6 0 40f
Cl7 wl7 0 40f
Cl8 wl8 0 40f
Cl9 wl9 0 40f
Cl10 wl10 0 40f
Cl11 wl11 0 40f
Cl12 wl12 0 40f
Cl13 wl13 0 40f
Cl14 wl14 0 40f
Cl15 wl15 0 40f
.control
set num_threads=1
tran 20p 20n
meas tran idd avg i(Vdd) from=10n to=20n
meas tran wlmax max v(wl5) from=10n to=20n
let dec_na = -idd*1e9
print dec_na wlmax
.endc
.end
