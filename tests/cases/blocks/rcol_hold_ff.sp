* rf_rcol held-high read bitline at ff, 1.98 V, 85 C, with 0.15 V supply and ground bounce (DR9).
* Cell 0 stores 0 and is read (RWL0 high, its stack leaks through RD); cells 1..15 store 1 with RWL low
* (their stacks leak through RA); 15 fF of wire. The keeper (gate SO) must hold RBL above the sense trip.
* Column a: rails bounce over 1 ns from CLK rise (3 ns), stay to CLK fall (8 ns), return over 1 ns after.
* Column b: the return edge ends at CLK fall (7 ns to 8 ns). Margin = RBL - trip at the end of
* evaluation (8 ns), trip at the rails of that moment (bounced for a, nominal for b); minimum over 4..8 ns for a.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 85
.include leaves.inc
Vdda vdda 0 PWL(0 1.98 3n 1.98 4n 1.83 8n 1.83 9n 1.98)
Vssa vssa 0 PWL(0 0 3n 0 4n 0.15 8n 0.15 9n 0)
Vddb vddb 0 PWL(0 1.98 3n 1.98 4n 1.83 7n 1.83 8n 1.98)
Vssb vssb 0 PWL(0 0 3n 0 4n 0.15 7n 0.15 8n 0)
Vpre npre 0 PWL(0 0 3n 0 3.05n 1)
Vrle nrle 0 PWL(0 0 3.1n 0 3.2n 1 8n 1 8.1n 0)
Vrwl nrwl 0 PWL(0 0 3.6n 0 3.8n 1 8n 1 8.2n 0)
Bprea prea 0 V=v(vssa)+(v(vdda)-v(vssa))*v(npre)
Brlea rlea 0 V=v(vssa)+(v(vdda)-v(vssa))*v(nrle)
Brwla rwla 0 V=v(vssa)+(v(vdda)-v(vssa))*v(nrwl)
Bpreb preb 0 V=v(vssb)+(v(vddb)-v(vssb))*v(npre)
Brleb rleb 0 V=v(vssb)+(v(vddb)-v(vssb))*v(nrle)
Brwlb rwlb 0 V=v(vssb)+(v(vddb)-v(vssb))*v(nrwl)
* RLEQB (the replica's clear enable, DR10) as RLE's complement: the latch's clear path open with RLE
Brleqa rleqa 0 V=v(vssa)+(v(vdda)-v(vssa))*(1-v(nrle))
Brleqb rleqb 0 V=v(vssb)+(v(vddb)-v(vssb))*(1-v(nrle))
Xcola rbla prea rlea rleqa rda vdda vssa rf_rcol
Xcolb rblb preb rleb rleqb rdb vddb vssb rf_rcol
Cwa rbla vssa 15f
Cwb rblb vssb 15f
Crda rda vssa 20f
Crdb rdb vssb 20f
Xca0 vdda vdda vssa rbla rwla vdda vssa rf_bitcell
Xca1 vdda vdda vssa rbla vssa vdda vssa rf_bitcell
Xca2 vdda vdda vssa rbla vssa vdda vssa rf_bitcell
Xca3 vdda vdda vssa rbla vssa vdda vssa rf_bitcell
Xca4 vdda vdda vssa rbla vssa vdda vssa rf_bitcell
Xca5 vdda vdda vssa rbla vssa vdda vssa rf_bitcell
Xca6 vdda vdda vssa rbla vssa vdda vssa rf_bitcell
Xca7 vdda vdda vssa rbla vssa vdda vssa rf_bitcell
Xca8 vdda vdda vssa rbla vssa vdda vssa rf_bitcell
Xca9 vdda vdda vssa rbla vssa vdda vssa rf_bitcell
Xca10 vdda vdda vssa rbla vssa vdda vssa rf_bitcell
Xca11 vdda vdda vssa rbla vssa vdda vssa rf_bitcell
Xca12 vdda vdda vssa rbla vssa vdda vssa rf_bitcell
Xca13 vdda vdda vssa rbla vssa vdda vssa rf_bitcell
Xca14 vdda vdda vssa rbla vssa vdda vssa rf_bitcell
Xca15 vdda vdda vssa rbla vssa vdda vssa rf_bitcell
.ic v(xca0.q)=0 v(xca0.qb)=1.98 v(xca1.q)=1.98 v(xca1.qb)=0 v(xca2.q)=1.98 v(xca2.qb)=0 v(xca3.q)=1.98 v(xca3.qb)=0 v(xca4.q)=1.98 v(xca4.qb)=0 v(xca5.q)=1.98 v(xca5.qb)=0 v(xca6.q)=1.98 v(xca6.qb)=0 v(xca7.q)=1.98 v(xca7.qb)=0 v(xca8.q)=1.98 v(xca8.qb)=0 v(xca9.q)=1.98 v(xca9.qb)=0 v(xca10.q)=1.98 v(xca10.qb)=0 v(xca11.q)=1.98 v(xca11.qb)=0 v(xca12.q)=1.98 v(xca12.qb)=0 v(xca13.q)=1.98 v(xca13.qb)=0 v(xca14.q)=1.98 v(xca14.qb)=0 v(xca15.q)=1.98 v(xca15.qb)=0
Xcb0 vddb vddb vssb rblb rwlb vddb vssb rf_bitcell
Xcb1 vddb vddb vssb rblb vssb vddb vssb rf_bitcell
Xcb2 vddb vddb vssb rblb vssb vddb vssb rf_bitcell
Xcb3 vddb vddb vssb rblb vssb vddb vssb rf_bitcell
Xcb4 vddb vddb vssb rblb vssb vddb vssb rf_bitcell
Xcb5 vddb vddb vssb rblb vssb vddb vssb rf_bitcell
Xcb6 vddb vddb vssb rblb vssb vddb vssb rf_bitcell
Xcb7 vddb vddb vssb rblb vssb vddb vssb rf_bitcell
Xcb8 vddb vddb vssb rblb vssb vddb vssb rf_bitcell
Xcb9 vddb vddb vssb rblb vssb vddb vssb rf_bitcell
Xcb10 vddb vddb vssb rblb vssb vddb vssb rf_bitcell
Xcb11 vddb vddb vssb rblb vssb vddb vssb rf_bitcell
Xcb12 vddb vddb vssb rblb vssb vddb vssb rf_bitcell
Xcb13 vddb vddb vssb rblb vssb vddb vssb rf_bitcell
Xcb14 vddb vddb vssb rblb vssb vddb vssb rf_bitcell
Xcb15 vddb vddb vssb rblb vssb vddb vssb rf_bitcell
.ic v(xcb0.q)=0 v(xcb0.qb)=1.98 v(xcb1.q)=1.98 v(xcb1.qb)=0 v(xcb2.q)=1.98 v(xcb2.qb)=0 v(xcb3.q)=1.98 v(xcb3.qb)=0 v(xcb4.q)=1.98 v(xcb4.qb)=0 v(xcb5.q)=1.98 v(xcb5.qb)=0 v(xcb6.q)=1.98 v(xcb6.qb)=0 v(xcb7.q)=1.98 v(xcb7.qb)=0 v(xcb8.q)=1.98 v(xcb8.qb)=0 v(xcb9.q)=1.98 v(xcb9.qb)=0 v(xcb10.q)=1.98 v(xcb10.qb)=0 v(xcb11.q)=1.98 v(xcb11.qb)=0 v(xcb12.q)=1.98 v(xcb12.qb)=0 v(xcb13.q)=1.98 v(xcb13.qb)=0 v(xcb14.q)=1.98 v(xcb14.qb)=0 v(xcb15.q)=1.98 v(xcb15.qb)=0
* sense trip at the bounced and at the nominal rails
Vddt vddt 0 1.83
Vsst vsst 0 0.15
Vin rblt 0 1
Xt rblt vddt vsst vddt rdt vddt vsst rf_rcol
Vddn vddn 0 1.98
Vin2 rbln 0 1
Xn rbln vddn 0 vddn rdn vddn 0 rf_rcol
.control
set num_threads=1
dc Vin 0 2 1m
meas dc trip_b when v(xt.so)=v(rblt)
set vtb = $&trip_b
dc Vin2 0 2 1m
meas dc trip_n when v(xn.so)=v(rbln)
set vtn = $&trip_n
tran 5p 8.5n
meas tran rbla_end find v(rbla) at=7.99n
meas tran rbla_min min v(rbla) from=4n to=7.99n
meas tran rblb_end find v(rblb) at=7.99n
meas tran rda_end find v(rda) at=7.99n
let margin_a_mv = (rbla_end - $vtb)*1000
let margin_min_mv = (rbla_min - $vtb)*1000
let margin_b_mv = (rblb_end - $vtn)*1000
echo trip_bounced = $vtb  trip_nominal = $vtn
print margin_a_mv margin_b_mv margin_min_mv rda_end
.endc
.end
