* cell_write: write trip of one rf_bitcell at {vdd}, both ways
* The cell starts holding a 1 (Q = {vdd}, QB = 0). Each half opens WWL for 4 ns with both bitlines at
* {vdd}: a 6T read of the cell, which must keep its state (a flip here is a failure, not a trip). WWL
* closes for 2 ns, so a read that left the cell undecided shows as the state it falls into, then opens
* again; one bitline, the one on the 1 side, then falls slowly from {vdd} to 0 (30 ns, 54 mV/ns at
* 1.62 V) while the other stays at {vdd}. A half's trip is that bitline's voltage when Q and QB cross.
*   half 1, 0 to 40 ns: Q = 1 read, then WBL falls from 8 ns: Q written to 0 (trip_q_mv)
*   half 2, 40 to 81 ns: WWL closes before WBL returns to {vdd} (the order the array keeps), the new
*   state Q = 0 is read, then WBLB falls from 49 ns: Q written back to 1 (trip_qb_mv)
* Under mismatch the two halves differ; the cell's write trip is the lower, as its hold SNM is its
* smaller lobe. The read port is idle (RWL = 0, RBL at {vdd}).
* Prints flipped_both_high = 1 when either 6T read flipped the cell (the 1 node below the 0 node after
* WWL closed) or left it undecided (the 1 node less than vdd/4 above the 0 node at the end of the
* read), else 0; half 2's read counts only where half 1 wrote the cell. Prints trip_q_mv and
* trip_qb_mv, each 0 when its write did not take, and trip_mv, the lower of the two, which is 0 when
* flipped_both_high = 1 or when either write did not take. A 0 is printed, not left out, so that such
* a sample stays in the row's 30 and pulls its mean down. Prints read_margin_mv, the 1 node above the
* 0 node at the end of the 6T reads (the lower of the two).

xc wbl wblb wwl rbl rwl vdd 0 rf_bitcell

vdd   vdd  0 {vdd}
vrbl  rbl  0 {vdd}
vrwl  rwl  0 0
vwwl  wwl  0 pwl(0 0 1n 0 1.1n {vdd} 5n {vdd} 5.1n 0 7n 0 7.1n {vdd}
+                40n {vdd} 40.1n 0 42n 0 42.1n {vdd} 46n {vdd} 46.1n 0 48n 0 48.1n {vdd})
vwbl  wbl  0 pwl(0 {vdd} 8n {vdd} 38n 0 41n 0 41.1n {vdd})
vwblb wblb 0 pwl(0 {vdd} 49n {vdd} 79n 0)

.ic v(xc.q)={vdd} v(xc.qb)=0
.csparam vsup={vdd}

.control
tran 10p 81n
* half 1, the 6T read of Q = 1: the 1 must stay well above the 0 while WWL is open, and win once
* WWL closes
meas tran q_read find v(xc.q) at=4.9n
meas tran qb_read find v(xc.qb) at=4.9n
meas tran q_kept find v(xc.q) at=6.9n
meas tran qb_kept find v(xc.qb) at=6.9n
meas tran q_end find v(xc.q) at=39.9n
meas tran qb_end find v(xc.qb) at=39.9n
* half 2, the 6T read of Q = 0
meas tran q_read2 find v(xc.q) at=45.9n
meas tran qb_read2 find v(xc.qb) at=45.9n
meas tran q_kept2 find v(xc.q) at=47.9n
meas tran qb_kept2 find v(xc.qb) at=47.9n
meas tran q_end2 find v(xc.q) at=80.9n
meas tran qb_end2 find v(xc.qb) at=80.9n
let flipped1 = (q_kept lt qb_kept) or ((q_read - qb_read) lt (vsup / 4))
* half 2's read is judged only where half 1 wrote the cell, since it reads the state half 1 wrote
let written1 = q_end lt qb_end
let flipped2 = written1 and ((qb_kept2 lt q_kept2) or ((qb_read2 - q_read2) lt (vsup / 4)))
let flipped = flipped1 or flipped2
* each trip is measured only where its write took and the read before it did not flip the cell, so
* that no measure fails; half 2 starts from the state that half 1 wrote
let written2 = written1 and (qb_end2 lt q_end2)
let trip_q = 0
let trip_qb = 0
if written1 and not flipped1
  meas tran wbl_trip find v(wbl) when v(xc.q)=v(xc.qb) td=8n
  let trip_q = wbl_trip * 1000
end
if written2 and not flipped
  meas tran wblb_trip find v(wblb) when v(xc.q)=v(xc.qb) td=49n
  let trip_qb = wblb_trip * 1000
end
let trip = 0
if trip_q gt 0 and trip_qb gt 0
  let trip = trip_q
  if trip_qb lt trip_q
    let trip = trip_qb
  end
end
* the 1 node above the 0 node at the end of the 6T reads, the lower of the two (half 2's only where
* half 1 wrote the cell): an analog figure beside the 0/1 flag; below vdd/4 it sets the flag
let read_margin = (q_read - qb_read) * 1000
if written1 and ((qb_read2 - q_read2) * 1000 lt read_margin)
  let read_margin = (qb_read2 - q_read2) * 1000
end
echo "flipped_both_high = $&flipped"
echo "read_margin_mv = $&read_margin"
echo "trip_q_mv = $&trip_q"
echo "trip_qb_mv = $&trip_qb"
echo "trip_mv = $&trip"
.endc

.end
