* rf_logic phase timing at tt, 1.8 V, 27 C: four cycles at T = 10 ns, four at T = 5 ns, then the
* clock stopped low. Loads are the logic's fan-out in the macro (the interface section of the plan).
* Prints the CLK -> REN delay, t_d, t_w, t_e and each window as the gap between the two edges
* (positive = in the intended order), standby current with the clock stopped, and power at 100 MHz.
* Run from the project root: ngspice -b tests/cases/logic/logic_tt.sp
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include cells/rf_logic.spice
.option klu
.temp 27
.param vdd=1.8

vdd VDD 0 {vdd}
vss VSS 0 0

* Clock: rises (50 %) at 2.05, 12.05, 22.05, 32.05 (T = 10 ns) and 42.05, 47.05, 52.05, 57.05 (T = 5 ns),
* 50 % duty, 0.1 ns edges; stopped low from 59.55 ns.
vclk CLK 0 pwl(0 0 2n 0 2.1n {vdd} 7n {vdd} 7.1n 0 12n 0 12.1n {vdd} 17n {vdd} 17.1n 0
+ 22n 0 22.1n {vdd} 27n {vdd} 27.1n 0 32n 0 32.1n {vdd} 37n {vdd} 37.1n 0
+ 42n 0 42.1n {vdd} 44.5n {vdd} 44.6n 0 47n 0 47.1n {vdd} 49.5n {vdd} 49.6n 0
+ 52n 0 52.1n {vdd} 54.5n {vdd} 54.6n 0 57n 0 57.1n {vdd} 59.5n {vdd} 59.6n 0)
* Address and word (every bit of WA, WD, RA): all bits toggle 0.5 ns after each CLK rise.
vdat DAT 0 pwl(0 0 2.5n 0 2.6n {vdd} 12.5n {vdd} 12.6n 0 22.5n 0 22.6n {vdd} 32.5n {vdd} 32.6n 0
+ 42.5n 0 42.6n {vdd} 47.5n {vdd} 47.6n 0 52.5n 0 52.6n {vdd} 57.5n {vdd} 57.6n 0)
* Enables: high, except low for the cycle at 52 ns (set after the 47 ns rise, back after the 52 ns rise).
ven ENA 0 pwl(0 {vdd} 47.5n {vdd} 47.6n 0 52.5n 0 52.6n {vdd})

xl CLK ENA DAT DAT DAT DAT DAT DAT DAT DAT DAT DAT DAT DAT DAT DAT DAT DAT DAT DAT DAT DAT
+ ENA DAT DAT DAT DAT
+ WAQ0 WAQ1 WAQ2 WAQ3 WDQ0 WDQ1 WDQ2 WDQ3 WDQ4 WDQ5 WDQ6 WDQ7 WDQ8 WDQ9 WDQ10 WDQ11 WDQ12 WDQ13 WDQ14 WDQ15
+ WEN WEND RAQ0 RAQ1 RAQ2 RAQ3 REN RLE PRE_B VDD VSS rf_logic

* Loads: precharge gates of 16 columns, 16 RD latch enables, decoder enables, 16 write drivers,
* address inputs of the decoders (the interface section), word into each driver.
cpre PRE_B 0 100f
crle RLE 0 80f
cren REN 0 20f
cwen WEN 0 20f
cwend WEND 0 60f
cwa0 WAQ0 0 20f
cwa1 WAQ1 0 20f
cwa2 WAQ2 0 20f
cwa3 WAQ3 0 20f
cra0 RAQ0 0 20f
cra1 RAQ1 0 20f
cra2 RAQ2 0 20f
cra3 RAQ3 0 20f
cwd0 WDQ0 0 5f
cwd1 WDQ1 0 5f
cwd2 WDQ2 0 5f
cwd3 WDQ3 0 5f
cwd4 WDQ4 0 5f
cwd5 WDQ5 0 5f
cwd6 WDQ6 0 5f
cwd7 WDQ7 0 5f
cwd8 WDQ8 0 5f
cwd9 WDQ9 0 5f
cwd10 WDQ10 0 5f
cwd11 WDQ11 0 5f
cwd12 WDQ12 0 5f
cwd13 WDQ13 0 5f
cwd14 WDQ14 0 5f
cwd15 WDQ15 0 5f

.param h='vdd/2' lo='0.1*vdd' hi='0.9*vdd'

* T = 10 ns, the cycle rising at 12.05 ns (falling at 17.05, next rise 22.05).
.meas tran clk_ren_10 trig v(CLK) val=h rise=1 td=11n targ v(REN) val=h rise=1 td=11n
.meas tran clk_rle_10 trig v(CLK) val=h rise=1 td=11n targ v(RLE) val=h rise=1 td=11n
.meas tran clk_preb_10 trig v(CLK) val=h rise=1 td=11n targ v(PRE_B) val=h rise=1 td=11n
.meas tran t_d_10 trig v(CLK) val=h fall=1 td=16n targ v(xl.clk_d) val=h fall=1 td=16n
.meas tran t_w_10 trig v(xl.lg) val=h rise=1 td=16n targ v(xl.lg_dw) val=h rise=1 td=16n
.meas tran t_e_10 trig v(xl.lg_w) val=h rise=1 td=16n targ v(xl.lg_de) val=h rise=1 td=16n
.meas tran t_d_rise_10 trig v(CLK) val=h rise=1 td=11n targ v(xl.clk_d) val=h rise=1 td=11n
.meas tran clk_wend_10 trig v(CLK) val=h fall=1 td=16n targ v(WEND) val=h fall=1 td=16n
.meas tran wen_width_10 trig v(WEN) val=h rise=1 td=16n targ v(WEN) val=h fall=1 td=16n
.meas tran wend_width_10 trig v(WEND) val=h rise=1 td=16n targ v(WEND) val=h fall=1 td=16n
.meas tran a1 when v(PRE_B)=hi rise=1 td=11n
.meas tran a2 when v(REN)=lo rise=1 td=11n
.meas tran preb90_ren10_10 param='a2-a1'
.meas tran b1 when v(RLE)=lo fall=1 td=16n
.meas tran b2 when v(PRE_B)=hi fall=1 td=16n
.meas tran rle10_preb90_10 param='b2-b1'
.meas tran c1 when v(REN)=lo fall=1 td=16n
.meas tran c2 when v(WEN)=lo rise=1 td=16n
.meas tran ren10_wen10_10 param='c2-c1'
.meas tran d1 when v(WEN)=lo fall=1 td=16n
.meas tran d2 when v(WEND)=hi fall=1 td=16n
.meas tran wen10_wend90_10 param='d2-d1'
.meas tran e1 when v(WEND)=lo fall=1 td=16n
.meas tran e2 when v(CLK)=h rise=1 td=16n
.meas tran wend10_clk_10 param='e2-e1'
.meas tran f1 when v(xl.clk_d)=h fall=1 td=16n
.meas tran f2 when v(RAQ0)=h cross=1 td=16n
.meas tran clkd_raq_10 param='f2-f1'
.meas tran f3 when v(RLE)=lo fall=1 td=16n
.meas tran rle10_raq_10 param='f2-f3'

* T = 5 ns, the cycle rising at 47.05 ns (falling at 49.55, next rise 52.05).
.meas tran clk_ren_5 trig v(CLK) val=h rise=1 td=46n targ v(REN) val=h rise=1 td=46n
.meas tran t_d_5 trig v(CLK) val=h fall=1 td=49n targ v(xl.clk_d) val=h fall=1 td=49n
.meas tran t_w_5 trig v(xl.lg) val=h rise=1 td=49n targ v(xl.lg_dw) val=h rise=1 td=49n
.meas tran t_e_5 trig v(xl.lg_w) val=h rise=1 td=49n targ v(xl.lg_de) val=h rise=1 td=49n
.meas tran clk_wend_5 trig v(CLK) val=h fall=1 td=49n targ v(WEND) val=h fall=1 td=49n
.meas tran wen_width_5 trig v(WEN) val=h rise=1 td=49n targ v(WEN) val=h fall=1 td=49n
.meas tran wend_width_5 trig v(WEND) val=h rise=1 td=49n targ v(WEND) val=h fall=1 td=49n
.meas tran g1 when v(PRE_B)=hi rise=1 td=46n
.meas tran g2 when v(REN)=lo rise=1 td=46n
.meas tran preb90_ren10_5 param='g2-g1'
.meas tran h1 when v(RLE)=lo fall=1 td=49n
.meas tran h2 when v(PRE_B)=hi fall=1 td=49n
.meas tran rle10_preb90_5 param='h2-h1'
.meas tran i1 when v(REN)=lo fall=1 td=49n
.meas tran i2 when v(WEN)=lo rise=1 td=49n
.meas tran ren10_wen10_5 param='i2-i1'
.meas tran j1 when v(WEN)=lo fall=1 td=49n
.meas tran j2 when v(WEND)=hi fall=1 td=49n
.meas tran wen10_wend90_5 param='j2-j1'
.meas tran k1 when v(WEND)=lo fall=1 td=49n
.meas tran k2 when v(CLK)=h rise=1 td=49n
.meas tran wend10_clk_5 param='k2-k1'
.meas tran l1 when v(xl.clk_d)=h fall=1 td=49n
.meas tran l2 when v(RAQ0)=h cross=1 td=49n
.meas tran clkd_raq_5 param='l2-l1'

* The cycle at 52 ns has RE and WE low: REN, RLE and WEN must stay low (volts).
.meas tran ren_max_re0 max v(REN) from=52n to=57n
.meas tran rle_max_re0 max v(RLE) from=52n to=57n
.meas tran wen_max_we0 max v(WEN) from=52n to=57n
.meas tran wend_max_we0 max v(WEND) from=52n to=57n
* Registered and latched values after the 57 ns rise: WAQ0 = 1 (DAT high at 57.05), RAQ0 = 0.
.meas tran waq0_58 find v(WAQ0) at=58n
.meas tran raq0_62 find v(RAQ0) at=62n

* Supply: power over two 10 ns cycles, every input toggling; standby with the clock stopped low.
.meas tran i_avg_100mhz avg i(vdd) from=12.05n to=32.05n
.meas tran p_100mhz param='-i_avg_100mhz*vdd'
.meas tran i_avg_stby avg i(vdd) from=70n to=80n
.meas tran i_standby param='-i_avg_stby'

.control
set num_threads=1
tran 5p 80n
quit
.endc
.end
