* model rep: the replica column and the RD latches' clear alone, reading a 0 after a 1 (t_sense_r, t_rleqb, t_clear)
* rf_rrep as drawn (devices and inner wires from the extraction, model/loads.py); RBLR follows the discharge
* the model computes (rblr.inc: C_RBLR dV / (I_stack - I_keeper), one rf_repcell on), crossing the sense trip at t_trip. RLEQB carries its extracted wire and
* the 16 read columns' clear paths (rf_rcol as drawn, each RD at 1 with 20 fF, RBL held high: every
* column reads 0 after 1, the heaviest case). RLE is high, PRE_B high.
* Measured: RBLR at the trip to SOR at 50 % (t_sense_r), SOR at 50 % to RLEQB at 50 % falling (t_rleqb), RLEQB at
* 50 % to the last RD at 50 % falling (t_clear).
* Rails bounced as in the pattern from the CLK rise at t0; start from the operating point with every RD held at 1.
.param t0=1n
.param bounce=0.15
.param tck=10n
.include params.inc
.include drawn.spice
.include rblr.inc
Vvdd vdd_b 0 PULSE({vdd} {vdd-bounce} {t0} 1n 1n {tck/2-1e-9} {tck})
Vvss vss_b 0 PULSE(0 {bounce} {t0} 1n 1n {tck/2-1e-9} {tck})
Xrep rblr vdd_b vdd_b rleqb vdd_b vss_b rf_rrep_drawn
Crleqb rleqb vss_b {c_rleqb}
Xcol0 vdd_b vdd_b vdd_b rleqb rd0 vdd_b vss_b rf_rcol_drawn
Crd0 rd0 vss_b 20f
Xcol1 vdd_b vdd_b vdd_b rleqb rd1 vdd_b vss_b rf_rcol_drawn
Crd1 rd1 vss_b 20f
Xcol2 vdd_b vdd_b vdd_b rleqb rd2 vdd_b vss_b rf_rcol_drawn
Crd2 rd2 vss_b 20f
Xcol3 vdd_b vdd_b vdd_b rleqb rd3 vdd_b vss_b rf_rcol_drawn
Crd3 rd3 vss_b 20f
Xcol4 vdd_b vdd_b vdd_b rleqb rd4 vdd_b vss_b rf_rcol_drawn
Crd4 rd4 vss_b 20f
Xcol5 vdd_b vdd_b vdd_b rleqb rd5 vdd_b vss_b rf_rcol_drawn
Crd5 rd5 vss_b 20f
Xcol6 vdd_b vdd_b vdd_b rleqb rd6 vdd_b vss_b rf_rcol_drawn
Crd6 rd6 vss_b 20f
Xcol7 vdd_b vdd_b vdd_b rleqb rd7 vdd_b vss_b rf_rcol_drawn
Crd7 rd7 vss_b 20f
Xcol8 vdd_b vdd_b vdd_b rleqb rd8 vdd_b vss_b rf_rcol_drawn
Crd8 rd8 vss_b 20f
Xcol9 vdd_b vdd_b vdd_b rleqb rd9 vdd_b vss_b rf_rcol_drawn
Crd9 rd9 vss_b 20f
Xcol10 vdd_b vdd_b vdd_b rleqb rd10 vdd_b vss_b rf_rcol_drawn
Crd10 rd10 vss_b 20f
Xcol11 vdd_b vdd_b vdd_b rleqb rd11 vdd_b vss_b rf_rcol_drawn
Crd11 rd11 vss_b 20f
Xcol12 vdd_b vdd_b vdd_b rleqb rd12 vdd_b vss_b rf_rcol_drawn
Crd12 rd12 vss_b 20f
Xcol13 vdd_b vdd_b vdd_b rleqb rd13 vdd_b vss_b rf_rcol_drawn
Crd13 rd13 vss_b 20f
Xcol14 vdd_b vdd_b vdd_b rleqb rd14 vdd_b vss_b rf_rcol_drawn
Crd14 rd14 vss_b 20f
Xcol15 vdd_b vdd_b vdd_b rleqb rd15 vdd_b vss_b rf_rcol_drawn
Crd15 rd15 vss_b 20f
.ic v(rd0)={vdd} v(xcol0.lb)=0 v(rd1)={vdd} v(xcol1.lb)=0 v(rd2)={vdd} v(xcol2.lb)=0 v(rd3)={vdd} v(xcol3.lb)=0
.ic v(rd4)={vdd} v(xcol4.lb)=0 v(rd5)={vdd} v(xcol5.lb)=0 v(rd6)={vdd} v(xcol6.lb)=0 v(rd7)={vdd} v(xcol7.lb)=0
.ic v(rd8)={vdd} v(xcol8.lb)=0 v(rd9)={vdd} v(xcol9.lb)=0 v(rd10)={vdd} v(xcol10.lb)=0 v(rd11)={vdd} v(xcol11.lb)=0
.ic v(rd12)={vdd} v(xcol12.lb)=0 v(rd13)={vdd} v(xcol13.lb)=0 v(rd14)={vdd} v(xcol14.lb)=0 v(rd15)={vdd} v(xcol15.lb)=0
.options noinit vntol=5e-5 abstol=1e-9
.tran 2p {t_trip+2.5n}
.control
run
wrdata rep.txt v(rblr) v(xrep.sor) v(rleqb) v(vdd_b) v(vss_b) v(rd0) v(rd1) v(rd2) v(rd3) v(rd4) v(rd5) v(rd6) v(rd7) v(rd8) v(rd9) v(rd10) v(rd11) v(rd12) v(rd13) v(rd14) v(rd15)
.endc
.end
