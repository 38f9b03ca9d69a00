* model col: the read column's sense and RD latch and driver alone, reading a 1 (the terms t_sense and t_rd)
* rf_rcol as drawn (its devices and inner wires from the extraction, model/loads.py) and its RD pin's 20 fF;
* RBL follows the discharge the model computes (rbl.inc: C_RBL dV / (I_stack - I_keeper) from the DC tables, at
* the bounce of each instant), crossing the sense trip at t_trip. RLE is high (it rose about 1 ns before), RLEQB high (the replica has not fired), PRE_B high.
* Measured: RBL at the trip to SO at 50 % (t_sense), SO at 50 % to RD at 50 % rising (t_rd).
* Rails bounced as in the pattern from the CLK rise at t0; start from the operating point with RD held at 0.
.param t0=1n
.param bounce=0.15
.param tck=10n
.include params.inc
.include drawn.spice
.include rbl.inc
Vvdd vdd_b 0 PULSE({vdd} {vdd-bounce} {t0} 1n 1n {tck/2-1e-9} {tck})
Vvss vss_b 0 PULSE(0 {bounce} {t0} 1n 1n {tck/2-1e-9} {tck})
Xcol rbl vdd_b vdd_b vdd_b rd vdd_b vss_b rf_rcol_drawn
Crd rd vss_b 20f
.ic v(rd)=0 v(xcol.lb)={vdd}
.options noinit vntol=5e-5 abstol=1e-9
.tran 2p {t_trip+2n}
.control
run
wrdata col.txt v(rbl) v(xcol.so) v(rd) v(vdd_b) v(vss_b)
.endc
.end
