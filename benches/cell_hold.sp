* cell_hold: hold butterfly of one rf_bitcell at {vdd}
* The cell is held as in the array between accesses: WWL = RWL = 0, WBL = WBLB = RBL = {vdd}.
* Both halves of the butterfly come from the same instance xc (one mismatch draw): a swept source
* drives QB through 1 mOhm while Q sees it through 1 TOhm (Q = f(QB)); then the two resistor values
* are swapped and the sweep forces Q (QB = g(Q)). The curves go to hold_q.txt and hold_qb.txt in the
* run folder; measure/snm.py reads them and prints snm_mv.

xc wbl wblb wwl rbl rwl vdd 0 rf_bitcell

vdd   vdd  0 {vdd}
vwbl  wbl  0 {vdd}
vwblb wblb 0 {vdd}
vrbl  rbl  0 {vdd}
vwwl  wwl  0 0
vrwl  rwl  0 0

* loop break: a source at node frc forces one storage node, the other sees only 1 TOhm
vfrc  frc  0 0
rqb   frc  xc.qb 1m
rq    frc  xc.q  1T

* the sweep's end in .control, which reads no {} expressions
.csparam vsup={vdd}

.control
dc vfrc 0 $&vsup 10m
wrdata hold_q.txt v(xc.q)
alter rqb = 1T
alter rq = 1m
dc vfrc 0 $&vsup 10m
wrdata hold_qb.txt v(xc.qb)
.endc

.end
