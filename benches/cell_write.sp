* cell_write: write trip of one rf_bitcell at {vdd}
* The cell starts holding a 1 (Q = {vdd}, QB = 0). From 1 to 5 ns WWL is open with both bitlines at
* {vdd}: a 6T read of the cell, which must keep its 1 (a flip here is a failure, not a trip). WWL closes
* for 2 ns, so a read that left the cell undecided shows as the state it falls into, then opens again;
* from 8 ns WBL, the bitline on the 1 side, falls slowly from {vdd} to 0 (30 ns, 54 mV/ns at 1.62 V)
* while WBLB stays at {vdd}. The write trip is WBL's voltage when Q and QB cross. The read port is idle
* (RWL = 0, RBL at {vdd}).
* Prints flipped_both_high = 1 when the 6T read flipped the cell (Q below QB after WWL closed) or left
* it undecided (Q less than vdd/4 above QB at the end of the read), else 0; and trip_mv, which is 0 when
* flipped_both_high = 1 or when the cell is not written at all. qb_read, the 0 node's rise during the
* read, is printed too.

xc wbl wblb wwl rbl rwl vdd 0 rf_bitcell

vdd   vdd  0 {vdd}
vwblb wblb 0 {vdd}
vrbl  rbl  0 {vdd}
vrwl  rwl  0 0
vwwl  wwl  0 pwl(0 0 1n 0 1.1n {vdd} 5n {vdd} 5.1n 0 7n 0 7.1n {vdd})
vwbl  wbl  0 pwl(0 {vdd} 8n {vdd} 38n 0)

.ic v(xc.q)={vdd} v(xc.qb)=0
.csparam vsup={vdd}

.control
tran 10p 40n
* the 6T read: the 1 must stay well above the 0 while WWL is open, and win once WWL closes
meas tran q_read find v(xc.q) at=4.9n
meas tran qb_read find v(xc.qb) at=4.9n
meas tran q_kept find v(xc.q) at=6.9n
meas tran qb_kept find v(xc.qb) at=6.9n
let flipped = (q_kept lt qb_kept) or ((q_read - qb_read) lt (vsup / 4))
* the write: measured only where the cell ends written and its read did not flip it, so that no
* measure fails
meas tran q_end find v(xc.q) at=39.9n
meas tran qb_end find v(xc.qb) at=39.9n
let written = q_end lt qb_end
let trip = 0
if written and not flipped
  meas tran wbl_trip find v(wbl) when v(xc.q)=v(xc.qb) td=8n
  let trip = wbl_trip * 1000
end
echo "flipped_both_high = $&flipped"
echo "trip_mv = $&trip"
.endc

.end
