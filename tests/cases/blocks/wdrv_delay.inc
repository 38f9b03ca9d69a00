* rf_wdrv: WEND rising -> the low bitline at 10 % of VDD, D = 0 (WBL falls) then D = 1 (WBLB falls).
* The corner deck sets .lib, .temp and .param vd. Each bitline carries 16 rf_bitcell (access devices)
* and 15 fF of wire. Cell 0 stores 1 and its WWL opens with WEND (2.1..3.0 ns): the write of 0 must flip it.
.include leaves.inc
Vdd vdd 0 {vd}
Vss vss 0 0
Vd d 0 PWL(0 0 5n 0 5.1n {vd})
Vwe wend 0 PWL(0 0 2n 0 2.1n {vd} 3.6n {vd} 3.7n 0 7n 0 7.1n {vd} 8.6n {vd} 8.7n 0)
Vww wwl 0 PWL(0 0 2.1n 0 2.2n {vd} 3n {vd} 3.1n 0)
Xdrv d wend wbl wblb vdd vss rf_wdrv
Cw1 wbl vss 15f
Cw2 wblb vss 15f
Xc0 wbl wblb wwl vdd vss vdd vss rf_bitcell
Xc1 wbl wblb vss vdd vss vdd vss rf_bitcell
Xc2 wbl wblb vss vdd vss vdd vss rf_bitcell
Xc3 wbl wblb vss vdd vss vdd vss rf_bitcell
Xc4 wbl wblb vss vdd vss vdd vss rf_bitcell
Xc5 wbl wblb vss vdd vss vdd vss rf_bitcell
Xc6 wbl wblb vss vdd vss vdd vss rf_bitcell
Xc7 wbl wblb vss vdd vss vdd vss rf_bitcell
Xc8 wbl wblb vss vdd vss vdd vss rf_bitcell
Xc9 wbl wblb vss vdd vss vdd vss rf_bitcell
Xc10 wbl wblb vss vdd vss vdd vss rf_bitcell
Xc11 wbl wblb vss vdd vss vdd vss rf_bitcell
Xc12 wbl wblb vss vdd vss vdd vss rf_bitcell
Xc13 wbl wblb vss vdd vss vdd vss rf_bitcell
Xc14 wbl wblb vss vdd vss vdd vss rf_bitcell
Xc15 wbl wblb vss vdd vss vdd vss rf_bitcell
.ic v(xc0.q)={vd} v(xc0.qb)=0
Bo_we o_we 0 V=v(wend)/v(vdd)
Bo_wbl o_wbl 0 V=v(wbl)/v(vdd)
Bo_wblb o_wblb 0 V=v(wblb)/v(vdd)
.control
set num_threads=1
tran 5p 10n
meas tran t_we1 when v(o_we)=0.5 rise=1
meas tran t_wbl when v(o_wbl)=0.1 fall=1
meas tran t_we2 when v(o_we)=0.5 rise=2
meas tran t_wblb when v(o_wblb)=0.1 fall=1
meas tran q_end find v(xc0.q) at=3.5n
let wend_wbl_ns = (t_wbl - t_we1)*1e9
let wend_wblb_ns = (t_wblb - t_we2)*1e9
print wend_wbl_ns wend_wblb_ns q_end
.endc
