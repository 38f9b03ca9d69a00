* rf_rcol read path: RWL0 at 90 % -> RBL at the sense trip -> SO -> RD at 50 % into 20 fF.
* The corner deck sets .lib, .temp and .param vd (supply) and b (bounce, 0.15 V on each rail).
* Cycle: CLK rises at 3 ns (PRE_B rises, RLE opens), the rails bounce over 1 ns (VDD - b, VSS + b),
* RWL0 opens at 4.2 ns with a 0.3 ns edge (cell 0 stores 1); CLK falls at 8 ns (RLE and RWL close,
* the rails return over 1 ns), PRE_B falls at 8.5 ns and restores RBL.
* Load: 16 rf_bitcell on RBL and 15 fF of wire; cells 1..15 store 0 (no leakage helps the fall).
* A second rf_rcol (Xt) on fixed bounced rails gives the sense trip from a DC sweep (VIN = SO).
.include leaves.inc
Vdd vdd 0 PWL(0 {vd} 3n {vd} 4n {vd-b} 8n {vd-b} 9n {vd})
Vss vss 0 PWL(0 0 3n 0 4n {b} 8n {b} 9n 0)
* controls as fractions of the rails, made rail-relative by B sources
Vpre npre 0 PWL(0 0 3n 0 3.05n 1 8.5n 1 8.55n 0)
Vrle nrle 0 PWL(0 0 3.1n 0 3.2n 1 8n 1 8.1n 0)
Vrwl nrwl 0 PWL(0 0 4.2n 0 4.5n 1 8n 1 8.3n 0)
Bpre pre_b 0 V=v(vss)+(v(vdd)-v(vss))*v(npre)
Brle rle 0 V=v(vss)+(v(vdd)-v(vss))*v(nrle)
Brwl rwl0 0 V=v(vss)+(v(vdd)-v(vss))*v(nrwl)
* RLEQB (the replica's clear enable, DR10) as RLE's complement: set and clear paths both open with RLE, so
* the deck times the set path of a read of 1 alone (the replica's timing: rrep_margin.inc).
Brleqb rleqb 0 V=v(vss)+(v(vdd)-v(vss))*(1-v(nrle))
Xcol rbl pre_b rle rleqb rd vdd vss rf_rcol
Cw rbl vss 15f
Crd rd vss 20f
Xc0 vdd vdd vss rbl rwl0 vdd vss rf_bitcell
Xc1 vdd vdd vss rbl vss vdd vss rf_bitcell
Xc2 vdd vdd vss rbl vss vdd vss rf_bitcell
Xc3 vdd vdd vss rbl vss vdd vss rf_bitcell
Xc4 vdd vdd vss rbl vss vdd vss rf_bitcell
Xc5 vdd vdd vss rbl vss vdd vss rf_bitcell
Xc6 vdd vdd vss rbl vss vdd vss rf_bitcell
Xc7 vdd vdd vss rbl vss vdd vss rf_bitcell
Xc8 vdd vdd vss rbl vss vdd vss rf_bitcell
Xc9 vdd vdd vss rbl vss vdd vss rf_bitcell
Xc10 vdd vdd vss rbl vss vdd vss rf_bitcell
Xc11 vdd vdd vss rbl vss vdd vss rf_bitcell
Xc12 vdd vdd vss rbl vss vdd vss rf_bitcell
Xc13 vdd vdd vss rbl vss vdd vss rf_bitcell
Xc14 vdd vdd vss rbl vss vdd vss rf_bitcell
Xc15 vdd vdd vss rbl vss vdd vss rf_bitcell
.ic v(xc0.q)={vd} v(xc0.qb)=0 v(xc1.q)=0 v(xc1.qb)={vd} v(xc2.q)=0 v(xc2.qb)={vd} v(xc3.q)=0 v(xc3.qb)={vd} v(xc4.q)=0 v(xc4.qb)={vd} v(xc5.q)=0 v(xc5.qb)={vd} v(xc6.q)=0 v(xc6.qb)={vd} v(xc7.q)=0 v(xc7.qb)={vd} v(xc8.q)=0 v(xc8.qb)={vd} v(xc9.q)=0 v(xc9.qb)={vd} v(xc10.q)=0 v(xc10.qb)={vd} v(xc11.q)=0 v(xc11.qb)={vd} v(xc12.q)=0 v(xc12.qb)={vd} v(xc13.q)=0 v(xc13.qb)={vd} v(xc14.q)=0 v(xc14.qb)={vd} v(xc15.q)=0 v(xc15.qb)={vd}
* levels as fractions of the rails
Bo_rwl o_rwl 0 V=(v(rwl0)-v(vss))/(v(vdd)-v(vss))
Bo_rd o_rd 0 V=(v(rd)-v(vss))/(v(vdd)-v(vss))
Bo_rbl o_rbl 0 V=(v(rbl)-v(vss))/(v(vdd)-v(vss))
* trip of the sense inverter at the bounced rails
Vddt vddt 0 {vd-b}
Vsst vsst 0 {b}
Vin rblt 0 1
Xt rblt vddt vsst vddt rdt vddt vsst rf_rcol
.control
set num_threads=1
dc Vin 0 2 1m
meas dc vtrip when v(xt.so)=v(rblt)
set vt = $&vtrip
print vtrip
tran 5p 11n
meas tran t_wl90 when v(o_rwl)=0.9 rise=1
meas tran t_trip when v(rbl)=$vt fall=1
meas tran t_so when v(xcol.so)=$vt rise=1
meas tran t_rd when v(o_rd)=0.5 rise=1
meas tran t_pre when v(npre)=0.5 fall=1
meas tran t_restore when v(o_rbl)=0.95 rise=1 td=8.5n
let rbl_ns = (t_trip - t_wl90)*1e9
let sense_rd_ns = (t_rd - t_trip)*1e9
let access_ns = (t_rd - t_wl90)*1e9
let restore_ns = (t_restore - t_pre)*1e9
print rbl_ns sense_rd_ns access_ns restore_ns
.endc
