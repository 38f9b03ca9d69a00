* rf_rcol standby at ff, 1.98 V, 85 C: clock stopped low, PRE_B low (precharge on), RLE low and RLEQB high, every RWL low.
* Column 0 holds RD = 0, column 1 holds RD = 1. Each RBL carries 16 rf_bitcell storing 1 (Q high: RD on,
* the stack leaks through RA with the full RBL voltage across it) and 15 fF of wire. The column's own supply
* (Vc0, Vc1) carries its devices and the stacks' leakage from RBL; the cells' 6T supply is apart (Vk).
* Current averaged from a transient over 10..20 ns (an operating point may leave a latch undefined).
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 85
.include leaves.inc
Vk vddk 0 1.98
Vc0 vdd0 0 1.98
Vc1 vdd1 0 1.98
Xcol0 rbl0 0 0 vdd0 rd0 vdd0 0 rf_rcol
Xcol1 rbl1 0 0 vdd1 rd1 vdd1 0 rf_rcol
Cw0 rbl0 0 15f
Cw1 rbl1 0 15f
Crd0 rd0 0 20f
Crd1 rd1 0 20f
Xc00 vddk vddk 0 rbl0 0 vddk 0 rf_bitcell
Xc01 vddk vddk 0 rbl0 0 vddk 0 rf_bitcell
Xc02 vddk vddk 0 rbl0 0 vddk 0 rf_bitcell
Xc03 vddk vddk 0 rbl0 0 vddk 0 rf_bitcell
Xc04 vddk vddk 0 rbl0 0 vddk 0 rf_bitcell
Xc05 vddk vddk 0 rbl0 0 vddk 0 rf_bitcell
Xc06 vddk vddk 0 rbl0 0 vddk 0 rf_bitcell
Xc07 vddk vddk 0 rbl0 0 vddk 0 rf_bitcell
Xc08 vddk vddk 0 rbl0 0 vddk 0 rf_bitcell
Xc09 vddk vddk 0 rbl0 0 vddk 0 rf_bitcell
Xc010 vddk vddk 0 rbl0 0 vddk 0 rf_bitcell
Xc011 vddk vddk 0 rbl0 0 vddk 0 rf_bitcell
Xc012 vddk vddk 0 rbl0 0 vddk 0 rf_bitcell
Xc013 vddk vddk 0 rbl0 0 vddk 0 rf_bitcell
Xc014 vddk vddk 0 rbl0 0 vddk 0 rf_bitcell
Xc015 vddk vddk 0 rbl0 0 vddk 0 rf_bitcell
.ic v(xc00.q)=1.98 v(xc00.qb)=0 v(xc01.q)=1.98 v(xc01.qb)=0 v(xc02.q)=1.98 v(xc02.qb)=0 v(xc03.q)=1.98 v(xc03.qb)=0 v(xc04.q)=1.98 v(xc04.qb)=0 v(xc05.q)=1.98 v(xc05.qb)=0 v(xc06.q)=1.98 v(xc06.qb)=0 v(xc07.q)=1.98 v(xc07.qb)=0 v(xc08.q)=1.98 v(xc08.qb)=0 v(xc09.q)=1.98 v(xc09.qb)=0 v(xc010.q)=1.98 v(xc010.qb)=0 v(xc011.q)=1.98 v(xc011.qb)=0 v(xc012.q)=1.98 v(xc012.qb)=0 v(xc013.q)=1.98 v(xc013.qb)=0 v(xc014.q)=1.98 v(xc014.qb)=0 v(xc015.q)=1.98 v(xc015.qb)=0 v(xcol0.lb)=1.98 v(rd0)=0
Xc10 vddk vddk 0 rbl1 0 vddk 0 rf_bitcell
Xc11 vddk vddk 0 rbl1 0 vddk 0 rf_bitcell
Xc12 vddk vddk 0 rbl1 0 vddk 0 rf_bitcell
Xc13 vddk vddk 0 rbl1 0 vddk 0 rf_bitcell
Xc14 vddk vddk 0 rbl1 0 vddk 0 rf_bitcell
Xc15 vddk vddk 0 rbl1 0 vddk 0 rf_bitcell
Xc16 vddk vddk 0 rbl1 0 vddk 0 rf_bitcell
Xc17 vddk vddk 0 rbl1 0 vddk 0 rf_bitcell
Xc18 vddk vddk 0 rbl1 0 vddk 0 rf_bitcell
Xc19 vddk vddk 0 rbl1 0 vddk 0 rf_bitcell
Xc110 vddk vddk 0 rbl1 0 vddk 0 rf_bitcell
Xc111 vddk vddk 0 rbl1 0 vddk 0 rf_bitcell
Xc112 vddk vddk 0 rbl1 0 vddk 0 rf_bitcell
Xc113 vddk vddk 0 rbl1 0 vddk 0 rf_bitcell
Xc114 vddk vddk 0 rbl1 0 vddk 0 rf_bitcell
Xc115 vddk vddk 0 rbl1 0 vddk 0 rf_bitcell
.ic v(xc10.q)=1.98 v(xc10.qb)=0 v(xc11.q)=1.98 v(xc11.qb)=0 v(xc12.q)=1.98 v(xc12.qb)=0 v(xc13.q)=1.98 v(xc13.qb)=0 v(xc14.q)=1.98 v(xc14.qb)=0 v(xc15.q)=1.98 v(xc15.qb)=0 v(xc16.q)=1.98 v(xc16.qb)=0 v(xc17.q)=1.98 v(xc17.qb)=0 v(xc18.q)=1.98 v(xc18.qb)=0 v(xc19.q)=1.98 v(xc19.qb)=0 v(xc110.q)=1.98 v(xc110.qb)=0 v(xc111.q)=1.98 v(xc111.qb)=0 v(xc112.q)=1.98 v(xc112.qb)=0 v(xc113.q)=1.98 v(xc113.qb)=0 v(xc114.q)=1.98 v(xc114.qb)=0 v(xc115.q)=1.98 v(xc115.qb)=0 v(xcol1.lb)=0 v(rd1)=1.98
.control
set num_threads=1
tran 20p 20n
meas tran i0 avg i(Vc0) from=10n to=20n
meas tran i1 avg i(Vc1) from=10n to=20n
meas tran rd0v find v(rd0) at=20n
meas tran rd1v find v(rd1) at=20n
let col_rd0_na = -i0*1e9
let col_rd1_na = -i1*1e9
print col_rd0_na col_rd1_na rd0v rd1v
.endc
.end
