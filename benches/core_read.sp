* core_read: RWL to RD of a read of 1, and of a read of 0 after it, one word of the extracted core (rf_core), ideal
* drivers, no bounce
* The plan's timing budget gives RWL at 90 % to RBL at the sense trip 0.8 ns and the sense inverter, RD latch and
* driver to RD at 50 % into 20 fF 0.6 ns: 1.4 ns from RWL at 90 % to RD at 50 %, measured here in every column.
* Sequence (ideal sources, 0.1 ns edges, RLE held high, so that each RD latch follows its column's sense output,
* a 0 once the replica column has resolved and pulled RLEQB low):
*   0 - 1 ns     every WWL high, WBL low, WBLB high: every cell written 0 (the operating point starts there);
*                PRE_B low: every RBL precharged
*   1 - 2 ns     WWL15 alone high, WBL high, WBLB low: row 15 (the farthest from the read columns) written 1
*   2.5 ns       PRE_B high: precharge off, each RBL held by its keeper
*   3 - 4 ns     RWL0 high: row 0 read (every column 0), which clears every RD latch to 0
*   4.2 - 5 ns   PRE_B low: precharge
*   5.5 ns       RWL15 rises: row 15's read stacks discharge RBL against the keeper, RD rises
*   7.5 ns       RWL15 falls; RLE falls (7.55 ns), so that the RD latches hold their 1 through the precharge
*   7.7 - 8.5 ns PRE_B low: precharge
*   8.9 ns       RLE rises; 9.0 ns RWL0 rises: row 0 read again, every RD cleared from 1 to 0 once the replica
*                column has resolved and pulled RLEQB low (the clear path, which sets the access of a 0)
* The 15 other cells in each column store 0, so their stacks take no charge from RBL: the slowest 1.
* Prints rwl_rd_ns (the slowest column), rwl_rd_min_ns (the fastest), rd_clear_v (the highest RD after the read of
* row 0, before row 15's), rd_high_v (the lowest RD before the precharge), rwl_rd0_ns (RWL0 at 90 % to RD at
* 50 % falling in the second read of row 0, the slowest column) and rd_low_v (the highest RD at the end).
.param tr=0.1n

Vvdd vdd 0 {vdd}
Vlo lo 0 0
Vwwl wwl 0 pwl(0 {vdd} 1n {vdd} {1n+tr} 0)
Vwwl15 wwl15 0 pwl(0 {vdd} 2n {vdd} {2n+tr} 0)
Vwbl wbl 0 pwl(0 0 1n 0 {1n+tr} {vdd} 2.3n {vdd})
Vwblb wblb 0 pwl(0 {vdd} 1n {vdd} {1n+tr} 0 2.3n 0 {2.3n+tr} {vdd})
Vpre pre_b 0 pwl(0 0 2.5n 0 {2.5n+tr} {vdd} 4.2n {vdd} {4.2n+tr} 0 5n 0 {5n+tr} {vdd} 7.7n {vdd} {7.7n+tr} 0
+ 8.5n 0 {8.5n+tr} {vdd})
Vrle rle 0 pwl(0 {vdd} 7.55n {vdd} {7.55n+tr} 0 8.9n 0 {8.9n+tr} {vdd})
Vrwl0 rwl0 0 pwl(0 0 3n 0 {3n+tr} {vdd} 4n {vdd} {4n+tr} 0 9n 0 {9n+tr} {vdd})
Vrwl15 rwl15 0 pwl(0 0 5.5n 0 {5.5n+tr} {vdd} 7.5n {vdd} {7.5n+tr} 0)

Xdut wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl15
+ rwl0 lo lo lo lo lo lo lo lo lo lo lo lo lo lo rwl15
+ wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl
+ wblb wblb wblb wblb wblb wblb wblb wblb wblb wblb wblb wblb wblb wblb wblb wblb
+ pre_b rle rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11 rd12 rd13 rd14 rd15 vdd 0 rf_core
* RD loads: 20 fF each (the plan's RD pin load).
Crd0 rd0 0 20f
Crd1 rd1 0 20f
Crd2 rd2 0 20f
Crd3 rd3 0 20f
Crd4 rd4 0 20f
Crd5 rd5 0 20f
Crd6 rd6 0 20f
Crd7 rd7 0 20f
Crd8 rd8 0 20f
Crd9 rd9 0 20f
Crd10 rd10 0 20f
Crd11 rd11 0 20f
Crd12 rd12 0 20f
Crd13 rd13 0 20f
Crd14 rd14 0 20f
Crd15 rd15 0 20f
.csparam vsup={vdd}
.save v(rwl0) v(rwl15) v(rd0) v(rd1) v(rd2) v(rd3) v(rd4) v(rd5) v(rd6) v(rd7) v(rd8) v(rd9) v(rd10) v(rd11) v(rd12)
+ v(rd13) v(rd14) v(rd15)

.control
tran 5p 10.5n
meas tran t_rwl when v(rwl15)=0.9*vsup rise=1
meas tran t_rwl0 when v(rwl0)=0.9*vsup rise=2
let worst = 0
let best = 1
let rdmin = vsup
let rdclr = 0
let worst0 = 0
let rdlow = 0
let c = 0
repeat 16
  meas tran v_clr find v(rd$&c) at=5.4n
  meas tran t_rd when v(rd$&c)=0.5*vsup rise=1 td=5.4n
  meas tran v_end find v(rd$&c) at=7.65n
  meas tran t_rd0 when v(rd$&c)=0.5*vsup fall=1 td=8.95n
  meas tran v_low find v(rd$&c) at=10.45n
  let d0 = (t_rd0 - t_rwl0) * 1e9
  if d0 gt worst0
    let worst0 = d0
  end
  if v_low gt rdlow
    let rdlow = v_low
  end
  let d = (t_rd - t_rwl) * 1e9
  if d gt worst
    let worst = d
  end
  if d lt best
    let best = d
  end
  if v_end lt rdmin
    let rdmin = v_end
  end
  if v_clr gt rdclr
    let rdclr = v_clr
  end
  let c = c + 1
end
echo "rwl_rd_ns = $&worst"
echo "rwl_rd_min_ns = $&best"
echo "rd_clear_v = $&rdclr"
echo "rd_high_v = $&rdmin"
echo "rwl_rd0_ns = $&worst0"
echo "rd_low_v = $&rdlow"
.endc
.end
