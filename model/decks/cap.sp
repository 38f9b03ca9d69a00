* model cap: the devices' own capacitance on a read bitline (RBL) and on the replica's (RBLR), charge over swing
* The extraction's capacitors give the wires (model/loads.py); the junctions and gates on the line are the devices'.
* Each line is driven from the bounced VDD down to the bounced VSS in {t_ramp} by one source x through its own
* ammeter, once in a transient and once in a DC sweep of x: the charge the line takes beyond its DC current,
* integrated between two levels and divided by their difference, is its devices' capacitance there
* (model/blocks.py). On RBL: the read column (rf_rcol as drawn, model/loads.py), 15 read
* stacks of rows not read and the read row's stack, on; on RBLR: the replica (rf_rrep as drawn) and its
* 16 rf_repcell, one on. The lines' own wires are left out here: the extraction's sum stands for them.
.param bounce=0.15
.param t_ramp=2n
.include params.inc
.include drawn.spice
Vvdd vdd_b 0 {vdd-bounce}
Vvss vss_b 0 {bounce}
Vx x 0 PWL(0 {vdd-bounce} 0.5n {vdd-bounce} {0.5n+t_ramp} {bounce})
Vax x rbl 0
Vay x rblr 0
Xcol rbl vdd_b vdd_b vdd_b rd vdd_b vss_b rf_rcol_drawn
Crd rd vss_b 20f
Xrep rblr vdd_b vdd_b rleqb vdd_b vss_b rf_rrep_drawn
Crleqb rleqb vss_b {c_rleqb}
Xon rbl vdd_b vdd_b vss_b rf_repcell
Xonr rblr vdd_b vdd_b vss_b rf_repcell
Xoff0 rbl vss_b vdd_b vss_b rf_repcell
Xoff1 rbl vss_b vdd_b vss_b rf_repcell
Xoff2 rbl vss_b vdd_b vss_b rf_repcell
Xoff3 rbl vss_b vdd_b vss_b rf_repcell
Xoff4 rbl vss_b vdd_b vss_b rf_repcell
Xoff5 rbl vss_b vdd_b vss_b rf_repcell
Xoff6 rbl vss_b vdd_b vss_b rf_repcell
Xoff7 rbl vss_b vdd_b vss_b rf_repcell
Xoff8 rbl vss_b vdd_b vss_b rf_repcell
Xoff9 rbl vss_b vdd_b vss_b rf_repcell
Xoff10 rbl vss_b vdd_b vss_b rf_repcell
Xoff11 rbl vss_b vdd_b vss_b rf_repcell
Xoff12 rbl vss_b vdd_b vss_b rf_repcell
Xoff13 rbl vss_b vdd_b vss_b rf_repcell
Xoff14 rbl vss_b vdd_b vss_b rf_repcell
Xoffr0 rblr vss_b vdd_b vss_b rf_repcell
Xoffr1 rblr vss_b vdd_b vss_b rf_repcell
Xoffr2 rblr vss_b vdd_b vss_b rf_repcell
Xoffr3 rblr vss_b vdd_b vss_b rf_repcell
Xoffr4 rblr vss_b vdd_b vss_b rf_repcell
Xoffr5 rblr vss_b vdd_b vss_b rf_repcell
Xoffr6 rblr vss_b vdd_b vss_b rf_repcell
Xoffr7 rblr vss_b vdd_b vss_b rf_repcell
Xoffr8 rblr vss_b vdd_b vss_b rf_repcell
Xoffr9 rblr vss_b vdd_b vss_b rf_repcell
Xoffr10 rblr vss_b vdd_b vss_b rf_repcell
Xoffr11 rblr vss_b vdd_b vss_b rf_repcell
Xoffr12 rblr vss_b vdd_b vss_b rf_repcell
Xoffr13 rblr vss_b vdd_b vss_b rf_repcell
Xoffr14 rblr vss_b vdd_b vss_b rf_repcell
.ic v(rd)=0 v(xcol.lb)={vdd}
.csparam vdd_c={vdd}
.options noinit
.tran 2p {t_ramp+1n}
.control
run
wrdata cap_tran.txt v(x) i(vax) i(vay)
dc Vx 0 $&vdd_c 2m
wrdata cap_dc.txt i(vax) i(vay)
.endc
.end
