* power: average power of the whole macro, logic included, at 100 MHz with a read and a write every cycle
* The worst data this bench knows (the design review, DR10): every cycle reads row 15, which holds 0xFFFF, and
* writes a word that flips every cell of its row.
*   Reads: all ones, so all 16 read stacks discharge their RBL and every sense fires each cycle, the most read
*   energy a cycle (a word of alternating bits, read after its inverse, discharges half the RBLs); and each read
*   returns the bit of the read before, the data that made every RD pin glitch to 0 V and back each cycle in the
*   first cut (1.043 mW at tt against the 1.0 mW row, DR10). A read whose RD pins toggle costs 16 x 20 fF x vdd^2
*   a cycle pair, about 0.05 mW at 1.8 V, less than the 8 RBL discharges it saves (about 30 fF each, with their
*   sense outputs, 0.08 mW or more).
*   Writes: edge n writes row max(n-1, 0) with 0x0000 on even n and 0xFFFF on odd n, so every write bitline pair
*   toggles each cycle and, from the defined start, each write of edges 1-16 flips every cell of its row (edge 16
*   writes row 15 after its read returns 0xFFFF).
* Defined start (.ic on each cell's Q and QB, written by scripts/gen_ic.py): row 0 holds 0xFFFF, row r >= 1 the
* inverse of the word edge r+1 writes (row 15 0xFFFF). The replica column (rf_repcell, rf_rrep) holds no state.
* Edge 0 settles the logic; the supply's energy is taken over the 16 whole cycles of edges 1-16, between quiet
* instants 0.3 ns before a CLK rise. The macro has its own supply (Vvdd); the kit buffers that drive its pins have
* another (Vpins), not counted. The rails are not bounced here: the row judges the macro's own energy at the typical
* supply, and the unbounced rails put the full supply across the macro during evaluation.
* Prints avg_mw, and the same over the first and the second 8 cycles (a check that one cycle settles); its post
* script prints wl_start_pct (DR12).
.param tck_ns=10
.param tck={tck_ns*1e-9}
.include ../cells/theta_port.spice

Vvdd vdd_m 0 {vdd}
Vpins vdd_p 0 {vdd}

Vclk clk_i 0 PULSE(0 {vdd} {0.5*tck} 0.1n 0.1n {0.5*tck-0.1e-9} {tck})
Xbuf_clk clk_i 0 0 vdd_p vdd_p clk sky130_fd_sc_hd__clkbuf_4
* WA = max(n-1, 0): bit i rises 0.5 ns after edge 2^i and toggles every 2^i cycles.
Vwa0 wa0_i 0 PULSE(0 {vdd} {1.5*tck+0.5e-9} 0.1n 0.1n {1*tck-0.1e-9} {2*tck})
Vwa1 wa1_i 0 PULSE(0 {vdd} {2.5*tck+0.5e-9} 0.1n 0.1n {2*tck-0.1e-9} {4*tck})
Vwa2 wa2_i 0 PULSE(0 {vdd} {4.5*tck+0.5e-9} 0.1n 0.1n {4*tck-0.1e-9} {8*tck})
Vwa3 wa3_i 0 PULSE(0 {vdd} {8.5*tck+0.5e-9} 0.1n 0.1n {8*tck-0.1e-9} {16*tck})
* RA = 15 on every edge (RA tied high, below): the all-ones row.
* The word: every bit follows wd, low for even edges and high for odd ones (it changes 0.5 ns after each edge).
Vwd wd_i 0 PULSE(0 {vdd} {0.5*tck+0.5e-9} 0.1n 0.1n {tck-0.1e-9} {2*tck})
Xbuf_wa0 wa0_i 0 0 vdd_p vdd_p wa0 sky130_fd_sc_hd__buf_2
Xbuf_wa1 wa1_i 0 0 vdd_p vdd_p wa1 sky130_fd_sc_hd__buf_2
Xbuf_wa2 wa2_i 0 0 vdd_p vdd_p wa2 sky130_fd_sc_hd__buf_2
Xbuf_wa3 wa3_i 0 0 vdd_p vdd_p wa3 sky130_fd_sc_hd__buf_2
Xbuf_wd wd_i 0 0 vdd_p vdd_p wd sky130_fd_sc_hd__buf_8
Xtie 0 0 vdd_p vdd_p tie_hi tie_lo sky130_fd_sc_hd__conb_1

* WE, RE and RA[3:0] tied high.
Xdut clk tie_hi wa0 wa1 wa2 wa3 wd wd wd wd wd wd wd wd wd wd wd wd wd wd wd wd
+ tie_hi tie_hi tie_hi tie_hi tie_hi rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11 rd12 rd13 rd14 rd15 vdd_m 0 theta_port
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

* Defined start (the design review, DR11 and DR12): ngspice's operating point with each cell's Q and QB and the
* logic's write-enable flop held by .ic (no uic; the .ic are released when the transient begins), as in the decode
* bench: the macro powered and idle, CLK low, every predecoded line at its idle level and no word line open before
* edge 0. From uic (every other node at 0 V, the supply at full value at t = 0) the predecoded lines charge late
* behind the word-line NORs, and a word line can open at power-up and flip its row (DR12; the design notes, The
* macro benches' start). measure/wl_start.py (its post script) prints the highest WWL and RWL before the first
* CLK rise (wl_start_pct).
.include power_ic.inc
.save i(Vvdd) v(clk) v(rd0) v(rd1) v(xdut.xcore.rleqb)
+ v(xdut.wwl0) v(xdut.wwl1) v(xdut.wwl2) v(xdut.wwl3) v(xdut.wwl4) v(xdut.wwl5) v(xdut.wwl6) v(xdut.wwl7)
+ v(xdut.wwl8) v(xdut.wwl9) v(xdut.wwl10) v(xdut.wwl11) v(xdut.wwl12) v(xdut.wwl13) v(xdut.wwl14) v(xdut.wwl15)
+ v(xdut.rwl0) v(xdut.rwl1) v(xdut.rwl2) v(xdut.rwl3) v(xdut.rwl4) v(xdut.rwl5) v(xdut.rwl6) v(xdut.rwl7)
+ v(xdut.rwl8) v(xdut.rwl9) v(xdut.rwl10) v(xdut.rwl11) v(xdut.rwl12) v(xdut.rwl13) v(xdut.rwl14) v(xdut.rwl15)
+ v(xdut.xcore.xc0_0_q) v(xdut.xcore.xc7_0_q) v(xdut.xcore.xc15_0_q)
* The supply's energy over the 16 whole cycles of edges 1-16 (from 0.3 ns before edge 1 to 0.3 ns before
* edge 17), and over their first and second halves. The control language takes no parameters: the times
* are those of tck = 10 ns, and the bench fails (quit 1) if the run's cycle is another.
Vtck_ref tck_ref 0 {tck_ns}
.save v(vdd_m) v(tck_ref)
* Newton tolerances and the step limit as in the pattern bench (50 uV, 1 nA, steps up to 1 ns; the design
* notes, Run times). noinit: the operating point's node voltages are not listed in the run log.
.options noinit vntol=5e-5 abstol=1e-9
.tran 0.2n {17.5*tck} 0 1n

* The run log's account of the start (DR12): the operating point's Newton iterations are the total less the
* transient's, and its time the total analysis time less the transient's (rusage, after the run).
.control
run
rusage time trantime totiter traniter
write power.raw
meas tran tck_now find v(tck_ref) at=1n
if abs(tck_now - 10) > 1e-6
  echo "power: the measure windows are written for a 10 ns cycle, not $&tck_now ns"
  quit 1
end
meas tran vsup find v(vdd_m) at=1n
meas tran iavg avg i(Vvdd) from=14.7n to=174.7n
meas tran iavg1 avg i(Vvdd) from=14.7n to=94.7n
meas tran iavg2 avg i(Vvdd) from=94.7n to=174.7n
let avg_mw = -iavg * vsup * 1e3
let avg_first8_mw = -iavg1 * vsup * 1e3
let avg_last8_mw = -iavg2 * vsup * 1e3
echo "avg_mw = $&avg_mw"
echo "avg_first8_mw = $&avg_first8_mw"
echo "avg_last8_mw = $&avg_last8_mw"
.endc
.end
