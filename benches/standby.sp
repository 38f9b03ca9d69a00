* standby: supply current of the whole macro, logic included, with the clock stopped low and the bitlines precharged
* Every cell holds 1 (.ic on each cell's Q and QB) but row 0, which holds 0. Edge 0 writes row 0 with 0xFFFF and reads
* it (RE, RA = 0: the read row and every latch and flop of the logic pass through a defined state); then CLK stays
* low and every input low. The array ends holding all ones, the data that leaks most: each cell's read stack has its
* RD transistor on and only RA off against the precharged RBL (a cell at 0 puts two off transistors in series).
* The macro has its own supply (Vvdd), apart from the kit buffers that drive its pins (Vpins). The current is
* averaged over the last 40 ns of a 90 ns stop, after the self-timed write and the precharge are done.
* No bounce: nothing is evaluated in standby. Prints idd_ua, and wl_start_pct from its post script (DR12); the run
* fails (quit 1) unless all 256 cells hold 1.
.param tck_ns=10
.param tck={tck_ns*1e-9}
.include ../cells/theta_port.spice

Vvdd vdd_m 0 {vdd}
Vpins vdd_p 0 {vdd}

* One edge, at tck/2; CLK falls at tck and stays low.
Vclk clk_i 0 PWL(0 0 {0.5*tck} 0 {0.5*tck+0.1e-9} {vdd} {tck} {vdd} {tck+0.1e-9} 0)
* Edge 0: WE, WD = 0xFFFF, RE, every address 0; after it every input low.
Vwe we_i 0 PWL(0 {vdd} {0.5*tck+0.5e-9} {vdd} {0.5*tck+0.6e-9} 0)
Xbuf_clk clk_i 0 0 vdd_p vdd_p clk sky130_fd_sc_hd__clkbuf_4
Xbuf_we we_i 0 0 vdd_p vdd_p we sky130_fd_sc_hd__buf_4
Xtie 0 0 vdd_p vdd_p tie_hi tie_lo sky130_fd_sc_hd__conb_1

* WE, WD and RE share one buffered input (high for edge 0 only); the address pins are low.
Xdut clk we tie_lo tie_lo tie_lo tie_lo we we we we we we we we we we we we we we we we
+ we tie_lo tie_lo tie_lo tie_lo rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11 rd12 rd13 rd14 rd15 vdd_m 0 theta_port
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
* Row 0 holds 0, every other row 1 (the included file is written by scripts/gen_ic.py).
.include standby_ic.inc
* Cells holding 1: the sum of every cell's Q over VDD (a sensing source; it loads no node).
Bones ones 0 V=(
+ v(xdut.xcore.xc0_0_q)+v(xdut.xcore.xc0_1_q)+v(xdut.xcore.xc0_2_q)+v(xdut.xcore.xc0_3_q)+v(xdut.xcore.xc0_4_q)+v(xdut.xcore.xc0_5_q)+v(xdut.xcore.xc0_6_q)+v(xdut.xcore.xc0_7_q)+v(xdut.xcore.xc0_8_q)+v(xdut.xcore.xc0_9_q)+v(xdut.xcore.xc0_10_q)+v(xdut.xcore.xc0_11_q)+v(xdut.xcore.xc0_12_q)+v(xdut.xcore.xc0_13_q)+v(xdut.xcore.xc0_14_q)+v(xdut.xcore.xc0_15_q)+
+ v(xdut.xcore.xc1_0_q)+v(xdut.xcore.xc1_1_q)+v(xdut.xcore.xc1_2_q)+v(xdut.xcore.xc1_3_q)+v(xdut.xcore.xc1_4_q)+v(xdut.xcore.xc1_5_q)+v(xdut.xcore.xc1_6_q)+v(xdut.xcore.xc1_7_q)+v(xdut.xcore.xc1_8_q)+v(xdut.xcore.xc1_9_q)+v(xdut.xcore.xc1_10_q)+v(xdut.xcore.xc1_11_q)+v(xdut.xcore.xc1_12_q)+v(xdut.xcore.xc1_13_q)+v(xdut.xcore.xc1_14_q)+v(xdut.xcore.xc1_15_q)+
+ v(xdut.xcore.xc2_0_q)+v(xdut.xcore.xc2_1_q)+v(xdut.xcore.xc2_2_q)+v(xdut.xcore.xc2_3_q)+v(xdut.xcore.xc2_4_q)+v(xdut.xcore.xc2_5_q)+v(xdut.xcore.xc2_6_q)+v(xdut.xcore.xc2_7_q)+v(xdut.xcore.xc2_8_q)+v(xdut.xcore.xc2_9_q)+v(xdut.xcore.xc2_10_q)+v(xdut.xcore.xc2_11_q)+v(xdut.xcore.xc2_12_q)+v(xdut.xcore.xc2_13_q)+v(xdut.xcore.xc2_14_q)+v(xdut.xcore.xc2_15_q)+
+ v(xdut.xcore.xc3_0_q)+v(xdut.xcore.xc3_1_q)+v(xdut.xcore.xc3_2_q)+v(xdut.xcore.xc3_3_q)+v(xdut.xcore.xc3_4_q)+v(xdut.xcore.xc3_5_q)+v(xdut.xcore.xc3_6_q)+v(xdut.xcore.xc3_7_q)+v(xdut.xcore.xc3_8_q)+v(xdut.xcore.xc3_9_q)+v(xdut.xcore.xc3_10_q)+v(xdut.xcore.xc3_11_q)+v(xdut.xcore.xc3_12_q)+v(xdut.xcore.xc3_13_q)+v(xdut.xcore.xc3_14_q)+v(xdut.xcore.xc3_15_q)+
+ v(xdut.xcore.xc4_0_q)+v(xdut.xcore.xc4_1_q)+v(xdut.xcore.xc4_2_q)+v(xdut.xcore.xc4_3_q)+v(xdut.xcore.xc4_4_q)+v(xdut.xcore.xc4_5_q)+v(xdut.xcore.xc4_6_q)+v(xdut.xcore.xc4_7_q)+v(xdut.xcore.xc4_8_q)+v(xdut.xcore.xc4_9_q)+v(xdut.xcore.xc4_10_q)+v(xdut.xcore.xc4_11_q)+v(xdut.xcore.xc4_12_q)+v(xdut.xcore.xc4_13_q)+v(xdut.xcore.xc4_14_q)+v(xdut.xcore.xc4_15_q)+
+ v(xdut.xcore.xc5_0_q)+v(xdut.xcore.xc5_1_q)+v(xdut.xcore.xc5_2_q)+v(xdut.xcore.xc5_3_q)+v(xdut.xcore.xc5_4_q)+v(xdut.xcore.xc5_5_q)+v(xdut.xcore.xc5_6_q)+v(xdut.xcore.xc5_7_q)+v(xdut.xcore.xc5_8_q)+v(xdut.xcore.xc5_9_q)+v(xdut.xcore.xc5_10_q)+v(xdut.xcore.xc5_11_q)+v(xdut.xcore.xc5_12_q)+v(xdut.xcore.xc5_13_q)+v(xdut.xcore.xc5_14_q)+v(xdut.xcore.xc5_15_q)+
+ v(xdut.xcore.xc6_0_q)+v(xdut.xcore.xc6_1_q)+v(xdut.xcore.xc6_2_q)+v(xdut.xcore.xc6_3_q)+v(xdut.xcore.xc6_4_q)+v(xdut.xcore.xc6_5_q)+v(xdut.xcore.xc6_6_q)+v(xdut.xcore.xc6_7_q)+v(xdut.xcore.xc6_8_q)+v(xdut.xcore.xc6_9_q)+v(xdut.xcore.xc6_10_q)+v(xdut.xcore.xc6_11_q)+v(xdut.xcore.xc6_12_q)+v(xdut.xcore.xc6_13_q)+v(xdut.xcore.xc6_14_q)+v(xdut.xcore.xc6_15_q)+
+ v(xdut.xcore.xc7_0_q)+v(xdut.xcore.xc7_1_q)+v(xdut.xcore.xc7_2_q)+v(xdut.xcore.xc7_3_q)+v(xdut.xcore.xc7_4_q)+v(xdut.xcore.xc7_5_q)+v(xdut.xcore.xc7_6_q)+v(xdut.xcore.xc7_7_q)+v(xdut.xcore.xc7_8_q)+v(xdut.xcore.xc7_9_q)+v(xdut.xcore.xc7_10_q)+v(xdut.xcore.xc7_11_q)+v(xdut.xcore.xc7_12_q)+v(xdut.xcore.xc7_13_q)+v(xdut.xcore.xc7_14_q)+v(xdut.xcore.xc7_15_q)+
+ v(xdut.xcore.xc8_0_q)+v(xdut.xcore.xc8_1_q)+v(xdut.xcore.xc8_2_q)+v(xdut.xcore.xc8_3_q)+v(xdut.xcore.xc8_4_q)+v(xdut.xcore.xc8_5_q)+v(xdut.xcore.xc8_6_q)+v(xdut.xcore.xc8_7_q)+v(xdut.xcore.xc8_8_q)+v(xdut.xcore.xc8_9_q)+v(xdut.xcore.xc8_10_q)+v(xdut.xcore.xc8_11_q)+v(xdut.xcore.xc8_12_q)+v(xdut.xcore.xc8_13_q)+v(xdut.xcore.xc8_14_q)+v(xdut.xcore.xc8_15_q)+
+ v(xdut.xcore.xc9_0_q)+v(xdut.xcore.xc9_1_q)+v(xdut.xcore.xc9_2_q)+v(xdut.xcore.xc9_3_q)+v(xdut.xcore.xc9_4_q)+v(xdut.xcore.xc9_5_q)+v(xdut.xcore.xc9_6_q)+v(xdut.xcore.xc9_7_q)+v(xdut.xcore.xc9_8_q)+v(xdut.xcore.xc9_9_q)+v(xdut.xcore.xc9_10_q)+v(xdut.xcore.xc9_11_q)+v(xdut.xcore.xc9_12_q)+v(xdut.xcore.xc9_13_q)+v(xdut.xcore.xc9_14_q)+v(xdut.xcore.xc9_15_q)+
+ v(xdut.xcore.xc10_0_q)+v(xdut.xcore.xc10_1_q)+v(xdut.xcore.xc10_2_q)+v(xdut.xcore.xc10_3_q)+v(xdut.xcore.xc10_4_q)+v(xdut.xcore.xc10_5_q)+v(xdut.xcore.xc10_6_q)+v(xdut.xcore.xc10_7_q)+v(xdut.xcore.xc10_8_q)+v(xdut.xcore.xc10_9_q)+v(xdut.xcore.xc10_10_q)+v(xdut.xcore.xc10_11_q)+v(xdut.xcore.xc10_12_q)+v(xdut.xcore.xc10_13_q)+v(xdut.xcore.xc10_14_q)+v(xdut.xcore.xc10_15_q)+
+ v(xdut.xcore.xc11_0_q)+v(xdut.xcore.xc11_1_q)+v(xdut.xcore.xc11_2_q)+v(xdut.xcore.xc11_3_q)+v(xdut.xcore.xc11_4_q)+v(xdut.xcore.xc11_5_q)+v(xdut.xcore.xc11_6_q)+v(xdut.xcore.xc11_7_q)+v(xdut.xcore.xc11_8_q)+v(xdut.xcore.xc11_9_q)+v(xdut.xcore.xc11_10_q)+v(xdut.xcore.xc11_11_q)+v(xdut.xcore.xc11_12_q)+v(xdut.xcore.xc11_13_q)+v(xdut.xcore.xc11_14_q)+v(xdut.xcore.xc11_15_q)+
+ v(xdut.xcore.xc12_0_q)+v(xdut.xcore.xc12_1_q)+v(xdut.xcore.xc12_2_q)+v(xdut.xcore.xc12_3_q)+v(xdut.xcore.xc12_4_q)+v(xdut.xcore.xc12_5_q)+v(xdut.xcore.xc12_6_q)+v(xdut.xcore.xc12_7_q)+v(xdut.xcore.xc12_8_q)+v(xdut.xcore.xc12_9_q)+v(xdut.xcore.xc12_10_q)+v(xdut.xcore.xc12_11_q)+v(xdut.xcore.xc12_12_q)+v(xdut.xcore.xc12_13_q)+v(xdut.xcore.xc12_14_q)+v(xdut.xcore.xc12_15_q)+
+ v(xdut.xcore.xc13_0_q)+v(xdut.xcore.xc13_1_q)+v(xdut.xcore.xc13_2_q)+v(xdut.xcore.xc13_3_q)+v(xdut.xcore.xc13_4_q)+v(xdut.xcore.xc13_5_q)+v(xdut.xcore.xc13_6_q)+v(xdut.xcore.xc13_7_q)+v(xdut.xcore.xc13_8_q)+v(xdut.xcore.xc13_9_q)+v(xdut.xcore.xc13_10_q)+v(xdut.xcore.xc13_11_q)+v(xdut.xcore.xc13_12_q)+v(xdut.xcore.xc13_13_q)+v(xdut.xcore.xc13_14_q)+v(xdut.xcore.xc13_15_q)+
+ v(xdut.xcore.xc14_0_q)+v(xdut.xcore.xc14_1_q)+v(xdut.xcore.xc14_2_q)+v(xdut.xcore.xc14_3_q)+v(xdut.xcore.xc14_4_q)+v(xdut.xcore.xc14_5_q)+v(xdut.xcore.xc14_6_q)+v(xdut.xcore.xc14_7_q)+v(xdut.xcore.xc14_8_q)+v(xdut.xcore.xc14_9_q)+v(xdut.xcore.xc14_10_q)+v(xdut.xcore.xc14_11_q)+v(xdut.xcore.xc14_12_q)+v(xdut.xcore.xc14_13_q)+v(xdut.xcore.xc14_14_q)+v(xdut.xcore.xc14_15_q)+
+ v(xdut.xcore.xc15_0_q)+v(xdut.xcore.xc15_1_q)+v(xdut.xcore.xc15_2_q)+v(xdut.xcore.xc15_3_q)+v(xdut.xcore.xc15_4_q)+v(xdut.xcore.xc15_5_q)+v(xdut.xcore.xc15_6_q)+v(xdut.xcore.xc15_7_q)+v(xdut.xcore.xc15_8_q)+v(xdut.xcore.xc15_9_q)+v(xdut.xcore.xc15_10_q)+v(xdut.xcore.xc15_11_q)+v(xdut.xcore.xc15_12_q)+v(xdut.xcore.xc15_13_q)+v(xdut.xcore.xc15_14_q)+v(xdut.xcore.xc15_15_q)
+ )/v(vdd_m)

.save i(Vvdd) v(ones) v(clk) v(xdut.wen) v(xdut.pre_b) v(vdd_m)
+ v(xdut.wwl0) v(xdut.wwl1) v(xdut.wwl2) v(xdut.wwl3) v(xdut.wwl4) v(xdut.wwl5) v(xdut.wwl6) v(xdut.wwl7)
+ v(xdut.wwl8) v(xdut.wwl9) v(xdut.wwl10) v(xdut.wwl11) v(xdut.wwl12) v(xdut.wwl13) v(xdut.wwl14) v(xdut.wwl15)
+ v(xdut.rwl0) v(xdut.rwl1) v(xdut.rwl2) v(xdut.rwl3) v(xdut.rwl4) v(xdut.rwl5) v(xdut.rwl6) v(xdut.rwl7)
+ v(xdut.rwl8) v(xdut.rwl9) v(xdut.rwl10) v(xdut.rwl11) v(xdut.rwl12) v(xdut.rwl13) v(xdut.rwl14) v(xdut.rwl15)
* noinit: the operating point's node voltages are not listed in the run log.
.options noinit
.tran 50p {10*tck}

* The run log's account of the start (DR12): the operating point's Newton iterations are the total less the
* transient's, and its time the total analysis time less the transient's (rusage, after the run).
.control
run
rusage time trantime totiter traniter
write standby.raw
* The window in seconds (the control language takes no parameters): the last 40 ns of the 100 ns run.
meas tran iavg avg i(Vvdd) from=60n to=100n
meas tran cells_at_1 find v(ones) at=99.9n
let idd_ua = -iavg*1e6
if cells_at_1 < 255.9
  echo "standby: only $&cells_at_1 of 256 cells hold 1 at the end; the bench's data is not in the array"
  quit 1
end
echo "idd_ua = $&idd_ua"
.endc
.end
