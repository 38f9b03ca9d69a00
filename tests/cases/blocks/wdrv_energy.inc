* rf_wdrv: power of one column's driver at 100 MHz, a write every cycle with the word bit toggling each write (the
* power bench's data), and that every write flips the cell. The corner deck sets .lib, .temp and .param vd. Each
* bitline carries 16 rf_bitcell and 16 fF of wire (the core's estimate); cell 0's WWL opens 0.7 ns into each
* 2 ns WEND pulse. D and WEND come from kit buffers on their own supply (Vin), so the driver's supply (Vdd)
* counts the bitlines and the driver itself, and Vin the load of its inputs.
* Prints drv_uw and in_uw (averages over 8 cycles, after 2 that settle) and Q of cell 0 after three writes.
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include leaves.inc
Vdd vdd 0 {vd}
Vin vin 0 {vd}
Vd d_i 0 PULSE(0 {vd} 10.5n 0.1n 0.1n 9.9n 20n)
Xbd d_i 0 0 vin vin d sky130_fd_sc_hd__buf_2
Vwe we_i 0 PULSE(0 {vd} 6.5n 0.1n 0.1n 2n 10n)
Xbw we_i 0 0 vin vin wend sky130_fd_sc_hd__buf_4
Vww wwl 0 PULSE(0 {vd} 7.2n 0.1n 0.1n 0.8n 10n)
Xdrv d wend wbl wblb vdd 0 rf_wdrv
Cw1 wbl 0 16f
Cw2 wblb 0 16f
Xc0 wbl wblb wwl vdd 0 vdd 0 rf_bitcell
Xc1 wbl wblb 0 vdd 0 vdd 0 rf_bitcell
Xc2 wbl wblb 0 vdd 0 vdd 0 rf_bitcell
Xc3 wbl wblb 0 vdd 0 vdd 0 rf_bitcell
Xc4 wbl wblb 0 vdd 0 vdd 0 rf_bitcell
Xc5 wbl wblb 0 vdd 0 vdd 0 rf_bitcell
Xc6 wbl wblb 0 vdd 0 vdd 0 rf_bitcell
Xc7 wbl wblb 0 vdd 0 vdd 0 rf_bitcell
Xc8 wbl wblb 0 vdd 0 vdd 0 rf_bitcell
Xc9 wbl wblb 0 vdd 0 vdd 0 rf_bitcell
Xc10 wbl wblb 0 vdd 0 vdd 0 rf_bitcell
Xc11 wbl wblb 0 vdd 0 vdd 0 rf_bitcell
Xc12 wbl wblb 0 vdd 0 vdd 0 rf_bitcell
Xc13 wbl wblb 0 vdd 0 vdd 0 rf_bitcell
Xc14 wbl wblb 0 vdd 0 vdd 0 rf_bitcell
Xc15 wbl wblb 0 vdd 0 vdd 0 rf_bitcell
.ic v(xc0.q)={vd} v(xc0.qb)=0
.control
set num_threads=1
tran 10p 100n
meas tran idd avg i(Vdd) from=19.9n to=99.9n
meas tran iin avg i(Vin) from=19.9n to=99.9n
meas tran vsup find v(vdd) at=1n
let drv_uw = -idd*vsup*1e6
let in_uw = -iin*vsup*1e6
meas tran q_w1 find v(xc0.q) at=9.5n
meas tran q_w2 find v(xc0.q) at=19.5n
meas tran q_w3 find v(xc0.q) at=29.5n
print drv_uw in_uw q_w1 q_w2 q_w3
.endc
