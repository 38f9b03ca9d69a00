* standby: supply current of the whole macro, logic included, with the clock stopped low and the bitlines precharged
* Edge 0 writes row 0 with 0x5555 and edge 1 reads it; then CLK stays low, every input low. The macro has
* its own supply source (Vvdd), apart from the kit buffers that drive its pins (Vpins), and the current
* is averaged over the last 20 ns of a 100 ns stop, after the self-timed write and the precharge are done.
* No bounce: nothing is evaluated in standby. Prints idd_ua.
.param tck_ns=10
.param tck={tck_ns*1e-9}
.include ../cells/theta_port.spice

Vvdd vdd_m 0 {vdd}
Vpins vdd_p 0 {vdd}

* Two edges, at tck/2 and 3*tck/2; then CLK low.
Vclk clk_i 0 PWL(0 0 {0.5*tck} 0 {0.5*tck+0.1e-9} {vdd} {tck} {vdd} {tck+0.1e-9} 0
+ {1.5*tck} 0 {1.5*tck+0.1e-9} {vdd} {2*tck} {vdd} {2*tck+0.1e-9} 0)
* Cycle 0: WE, WA = 0, WD = 0x5555; cycle 1: RE, RA = 0; after it every input low.
Vwe we_i 0 PWL(0 {vdd} {0.5*tck+0.5e-9} {vdd} {0.5*tck+0.6e-9} 0)
Vwd wd_i 0 PWL(0 {vdd} {0.5*tck+0.5e-9} {vdd} {0.5*tck+0.6e-9} 0)
Vre re_i 0 PWL(0 0 {0.5*tck+0.5e-9} 0 {0.5*tck+0.6e-9} {vdd} {1.5*tck+0.5e-9} {vdd} {1.5*tck+0.6e-9} 0)
Xbuf_clk clk_i 0 0 vdd_p vdd_p clk sky130_fd_sc_hd__clkbuf_4
Xbuf_we we_i 0 0 vdd_p vdd_p we sky130_fd_sc_hd__buf_2
Xbuf_wd wd_i 0 0 vdd_p vdd_p wd sky130_fd_sc_hd__buf_4
Xbuf_re re_i 0 0 vdd_p vdd_p re sky130_fd_sc_hd__buf_2
Xtie 0 0 vdd_p vdd_p tie_hi tie_lo sky130_fd_sc_hd__conb_1

* WD0, WD2, ... follow wd; the odd bits and every address pin are low.
Xdut clk we tie_lo tie_lo tie_lo tie_lo wd tie_lo wd tie_lo wd tie_lo wd tie_lo wd tie_lo wd tie_lo wd tie_lo wd tie_lo
+ re tie_lo tie_lo tie_lo tie_lo rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11 rd12 rd13 rd14 rd15 vdd_m 0 theta_port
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

.tran 50p 100n
.meas tran iavg avg i(Vvdd) from=80n to=100n
.meas tran idd_ua param='-iavg*1e6'
.end
