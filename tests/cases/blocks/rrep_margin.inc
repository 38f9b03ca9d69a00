* The replica read column's timing (the design review, DR10): rf_rrep on RBLR (16 rf_repcell) gives RLEQB, the
* clear enable of the RD latches, to three read columns (rf_rcol, 16 rf_bitcell each) and 13 more rf_rcol standing
* for the rest of RLEQB's load. Row 0 is read.
* Wire loads are the drawn core's (`make extract`, 2026-12-26 13:15 UTC; for each net the sum of every capacitor
* with the net on either terminal, couplings included, lumped here to VSS): RBL 17.7 to 18.5 fF, of which the
* largest (18.49 fF) is put on each read column; RBLR 16.88 fF; RLEQB 35.96 fF. The first cut's estimates were
* 15.08 fF on RBL and RBLR and 17 fF on RLEQB.
* The corner deck sets .lib (a _mm section and `.option seed=N` for a mismatch sample), .temp and .param vd
* (supply) and b (bounce, 0.15 V on each rail, as the pattern bench). Cycle as rcol_access.inc: CLK rises at
* 3 ns (PRE_B rises, RLE opens), RWL0 at 90 % at 4.5 ns, CLK falls at 8 ns.
*  col  : reads 1 after a 1 (RD starts at 1): the dip of DR10
*  cola : reads 1 after a 0 (RD starts at 0): access of a 1
*  colz : reads 0 after a 1 (RD starts at 1): access of a 0
.include leaves.inc
Vdd vdd 0 PWL(0 {vd} 3n {vd} 4n {vd-b} 8n {vd-b} 9n {vd})
Vss vss 0 PWL(0 0 3n 0 4n {b} 8n {b} 9n 0)
Vpre npre 0 PWL(0 0 3n 0 3.05n 1 8.5n 1 8.55n 0)
Vrle nrle 0 PWL(0 0 3.1n 0 3.2n 1 8n 1 8.1n 0)
Vrwl nrwl 0 PWL(0 0 4.2n 0 4.5n 1 8n 1 8.3n 0)
Bpre pre_b 0 V=v(vss)+(v(vdd)-v(vss))*v(npre)
Brle rle 0 V=v(vss)+(v(vdd)-v(vss))*v(nrle)
Brwl rwl0 0 V=v(vss)+(v(vdd)-v(vss))*v(nrwl)
Xrep rblr pre_b rle rleqb vdd vss rf_rrep
Cwr rblr vss 16.88f
Crleq rleqb vss 35.96f

Xcol rbl_col pre_b rle rleqb rd_col vdd vss rf_rcol
Cw_col rbl_col vss 18.49f
Crd_col rd_col vss 20f
Xcol_0 vdd vdd vss rbl_col rwl0 vdd vss rf_bitcell
Xcol_1 vdd vdd vss rbl_col vss vdd vss rf_bitcell
Xcol_2 vdd vdd vss rbl_col vss vdd vss rf_bitcell
Xcol_3 vdd vdd vss rbl_col vss vdd vss rf_bitcell
Xcol_4 vdd vdd vss rbl_col vss vdd vss rf_bitcell
Xcol_5 vdd vdd vss rbl_col vss vdd vss rf_bitcell
Xcol_6 vdd vdd vss rbl_col vss vdd vss rf_bitcell
Xcol_7 vdd vdd vss rbl_col vss vdd vss rf_bitcell
Xcol_8 vdd vdd vss rbl_col vss vdd vss rf_bitcell
Xcol_9 vdd vdd vss rbl_col vss vdd vss rf_bitcell
Xcol_10 vdd vdd vss rbl_col vss vdd vss rf_bitcell
Xcol_11 vdd vdd vss rbl_col vss vdd vss rf_bitcell
Xcol_12 vdd vdd vss rbl_col vss vdd vss rf_bitcell
Xcol_13 vdd vdd vss rbl_col vss vdd vss rf_bitcell
Xcol_14 vdd vdd vss rbl_col vss vdd vss rf_bitcell
Xcol_15 vdd vdd vss rbl_col vss vdd vss rf_bitcell
Bo_rd_col o_rd_col 0 V=(v(rd_col)-v(vss))/(v(vdd)-v(vss))
Xcola rbl_cola pre_b rle rleqb rd_cola vdd vss rf_rcol
Cw_cola rbl_cola vss 18.49f
Crd_cola rd_cola vss 20f
Xcola_0 vdd vdd vss rbl_cola rwl0 vdd vss rf_bitcell
Xcola_1 vdd vdd vss rbl_cola vss vdd vss rf_bitcell
Xcola_2 vdd vdd vss rbl_cola vss vdd vss rf_bitcell
Xcola_3 vdd vdd vss rbl_cola vss vdd vss rf_bitcell
Xcola_4 vdd vdd vss rbl_cola vss vdd vss rf_bitcell
Xcola_5 vdd vdd vss rbl_cola vss vdd vss rf_bitcell
Xcola_6 vdd vdd vss rbl_cola vss vdd vss rf_bitcell
Xcola_7 vdd vdd vss rbl_cola vss vdd vss rf_bitcell
Xcola_8 vdd vdd vss rbl_cola vss vdd vss rf_bitcell
Xcola_9 vdd vdd vss rbl_cola vss vdd vss rf_bitcell
Xcola_10 vdd vdd vss rbl_cola vss vdd vss rf_bitcell
Xcola_11 vdd vdd vss rbl_cola vss vdd vss rf_bitcell
Xcola_12 vdd vdd vss rbl_cola vss vdd vss rf_bitcell
Xcola_13 vdd vdd vss rbl_cola vss vdd vss rf_bitcell
Xcola_14 vdd vdd vss rbl_cola vss vdd vss rf_bitcell
Xcola_15 vdd vdd vss rbl_cola vss vdd vss rf_bitcell
Bo_rd_cola o_rd_cola 0 V=(v(rd_cola)-v(vss))/(v(vdd)-v(vss))
Xcolz rbl_colz pre_b rle rleqb rd_colz vdd vss rf_rcol
Cw_colz rbl_colz vss 18.49f
Crd_colz rd_colz vss 20f
Xcolz_0 vdd vdd vss rbl_colz rwl0 vdd vss rf_bitcell
Xcolz_1 vdd vdd vss rbl_colz vss vdd vss rf_bitcell
Xcolz_2 vdd vdd vss rbl_colz vss vdd vss rf_bitcell
Xcolz_3 vdd vdd vss rbl_colz vss vdd vss rf_bitcell
Xcolz_4 vdd vdd vss rbl_colz vss vdd vss rf_bitcell
Xcolz_5 vdd vdd vss rbl_colz vss vdd vss rf_bitcell
Xcolz_6 vdd vdd vss rbl_colz vss vdd vss rf_bitcell
Xcolz_7 vdd vdd vss rbl_colz vss vdd vss rf_bitcell
Xcolz_8 vdd vdd vss rbl_colz vss vdd vss rf_bitcell
Xcolz_9 vdd vdd vss rbl_colz vss vdd vss rf_bitcell
Xcolz_10 vdd vdd vss rbl_colz vss vdd vss rf_bitcell
Xcolz_11 vdd vdd vss rbl_colz vss vdd vss rf_bitcell
Xcolz_12 vdd vdd vss rbl_colz vss vdd vss rf_bitcell
Xcolz_13 vdd vdd vss rbl_colz vss vdd vss rf_bitcell
Xcolz_14 vdd vdd vss rbl_colz vss vdd vss rf_bitcell
Xcolz_15 vdd vdd vss rbl_colz vss vdd vss rf_bitcell
Bo_rd_colz o_rd_colz 0 V=(v(rd_colz)-v(vss))/(v(vdd)-v(vss))
* the rest of RLEQB's load: 13 more read columns on one idle RBL
Xl0 rbll pre_b rle rleqb rdl0 vdd vss rf_rcol
Xl1 rbll pre_b rle rleqb rdl1 vdd vss rf_rcol
Xl2 rbll pre_b rle rleqb rdl2 vdd vss rf_rcol
Xl3 rbll pre_b rle rleqb rdl3 vdd vss rf_rcol
Xl4 rbll pre_b rle rleqb rdl4 vdd vss rf_rcol
Xl5 rbll pre_b rle rleqb rdl5 vdd vss rf_rcol
Xl6 rbll pre_b rle rleqb rdl6 vdd vss rf_rcol
Xl7 rbll pre_b rle rleqb rdl7 vdd vss rf_rcol
Xl8 rbll pre_b rle rleqb rdl8 vdd vss rf_rcol
Xl9 rbll pre_b rle rleqb rdl9 vdd vss rf_rcol
Xl10 rbll pre_b rle rleqb rdl10 vdd vss rf_rcol
Xl11 rbll pre_b rle rleqb rdl11 vdd vss rf_rcol
Xl12 rbll pre_b rle rleqb rdl12 vdd vss rf_rcol
Cwl rbll vss 200f
Xr0 rblr rwl0 vdd vss rf_repcell
Xr1 rblr vss vdd vss rf_repcell
Xr2 rblr vss vdd vss rf_repcell
Xr3 rblr vss vdd vss rf_repcell
Xr4 rblr vss vdd vss rf_repcell
Xr5 rblr vss vdd vss rf_repcell
Xr6 rblr vss vdd vss rf_repcell
Xr7 rblr vss vdd vss rf_repcell
Xr8 rblr vss vdd vss rf_repcell
Xr9 rblr vss vdd vss rf_repcell
Xr10 rblr vss vdd vss rf_repcell
Xr11 rblr vss vdd vss rf_repcell
Xr12 rblr vss vdd vss rf_repcell
Xr13 rblr vss vdd vss rf_repcell
Xr14 rblr vss vdd vss rf_repcell
Xr15 rblr vss vdd vss rf_repcell
.ic v(xcol_0.q)={vd} v(xcol_0.qb)=0 v(xcol_1.q)=0 v(xcol_1.qb)={vd} v(xcol_2.q)=0 v(xcol_2.qb)={vd} v(xcol_3.q)=0 v(xcol_3.qb)={vd} v(xcol_4.q)=0 v(xcol_4.qb)={vd} v(xcol_5.q)=0 v(xcol_5.qb)={vd}
.ic v(xcol_6.q)=0 v(xcol_6.qb)={vd} v(xcol_7.q)=0 v(xcol_7.qb)={vd} v(xcol_8.q)=0 v(xcol_8.qb)={vd} v(xcol_9.q)=0 v(xcol_9.qb)={vd} v(xcol_10.q)=0 v(xcol_10.qb)={vd} v(xcol_11.q)=0 v(xcol_11.qb)={vd}
.ic v(xcol_12.q)=0 v(xcol_12.qb)={vd} v(xcol_13.q)=0 v(xcol_13.qb)={vd} v(xcol_14.q)=0 v(xcol_14.qb)={vd} v(xcol_15.q)=0 v(xcol_15.qb)={vd} v(xcol.lb)=0 v(rd_col)={vd} v(xcola_0.q)={vd} v(xcola_0.qb)=0
.ic v(xcola_1.q)=0 v(xcola_1.qb)={vd} v(xcola_2.q)=0 v(xcola_2.qb)={vd} v(xcola_3.q)=0 v(xcola_3.qb)={vd} v(xcola_4.q)=0 v(xcola_4.qb)={vd} v(xcola_5.q)=0 v(xcola_5.qb)={vd} v(xcola_6.q)=0 v(xcola_6.qb)={vd}
.ic v(xcola_7.q)=0 v(xcola_7.qb)={vd} v(xcola_8.q)=0 v(xcola_8.qb)={vd} v(xcola_9.q)=0 v(xcola_9.qb)={vd} v(xcola_10.q)=0 v(xcola_10.qb)={vd} v(xcola_11.q)=0 v(xcola_11.qb)={vd} v(xcola_12.q)=0 v(xcola_12.qb)={vd}
.ic v(xcola_13.q)=0 v(xcola_13.qb)={vd} v(xcola_14.q)=0 v(xcola_14.qb)={vd} v(xcola_15.q)=0 v(xcola_15.qb)={vd} v(xcola.lb)={vd} v(rd_cola)=0 v(xcolz_0.q)=0 v(xcolz_0.qb)={vd} v(xcolz_1.q)=0 v(xcolz_1.qb)={vd}
.ic v(xcolz_2.q)=0 v(xcolz_2.qb)={vd} v(xcolz_3.q)=0 v(xcolz_3.qb)={vd} v(xcolz_4.q)=0 v(xcolz_4.qb)={vd} v(xcolz_5.q)=0 v(xcolz_5.qb)={vd} v(xcolz_6.q)=0 v(xcolz_6.qb)={vd} v(xcolz_7.q)=0 v(xcolz_7.qb)={vd}
.ic v(xcolz_8.q)=0 v(xcolz_8.qb)={vd} v(xcolz_9.q)=0 v(xcolz_9.qb)={vd} v(xcolz_10.q)=0 v(xcolz_10.qb)={vd} v(xcolz_11.q)=0 v(xcolz_11.qb)={vd} v(xcolz_12.q)=0 v(xcolz_12.qb)={vd} v(xcolz_13.q)=0 v(xcolz_13.qb)={vd}
.ic v(xcolz_14.q)=0 v(xcolz_14.qb)={vd} v(xcolz_15.q)=0 v(xcolz_15.qb)={vd} v(xcolz.lb)=0 v(rd_colz)={vd}
Bo_rwl o_rwl 0 V=(v(rwl0)-v(vss))/(v(vdd)-v(vss))
Bo_q o_rleq 0 V=(v(rleqb)-v(vss))/(v(vdd)-v(vss))
Bo_so o_so 0 V=(v(xcola.so)-v(vss))/(v(vdd)-v(vss))
Bo_sor o_sor 0 V=(v(xrep.sor)-v(vss))/(v(vdd)-v(vss))
Bo_rle o_rle 0 V=(v(rle)-v(vss))/(v(vdd)-v(vss))
* Prints (ps from RWL0 at 90 %, levels as fractions of the bounced rails): so (cola's SO at 50 %), sor (the
* replica's SOR at 50 %), so_to_q (cola's SO at 50 % to RLEQB at 50 %), one (cola's RD at 50 %), zero (colz's
* RD at 50 %), close (RLE at 10 % falling to RLEQB at 90 %), dip_pct (col's largest fall of RD, in % of the swing)
* and rd_min_pct (col's lowest RD, in % of the swing: it falls when the replica is too fast).
.control
set num_threads=1
option klu
tran 5p 10n uic
meas tran t_wl90 when v(o_rwl)=0.9 rise=1 td=3n
meas tran t_so when v(o_so)=0.5 rise=1 td=3n
meas tran t_sor when v(o_sor)=0.5 rise=1 td=3n
meas tran t_q when v(o_rleq)=0.5 fall=1 td=3n
meas tran t_qoff when v(o_rleq)=0.9 rise=1 td=7.9n
meas tran t_rleoff when v(o_rle)=0.1 fall=1 td=7.9n
meas tran rdmin min v(o_rd_col) from=3n to=8n
meas tran t_a when v(o_rd_cola)=0.5 rise=1 td=3n
meas tran t_z when v(o_rd_colz)=0.5 fall=1 td=3n
let so_ps = (t_so - t_wl90)*1e12
let sor_ps = (t_sor - t_wl90)*1e12
let q_ps = (t_q - t_so)*1e12
let one_ps = (t_a - t_wl90)*1e12
let zero_ps = (t_z - t_wl90)*1e12
let close_ps = (t_qoff - t_rleoff)*1e12
let dip_pct = (1 - rdmin)*100
let rd_min_pct = rdmin*100
echo "RESULT so=$&so_ps sor=$&sor_ps so_to_q=$&q_ps one=$&one_ps zero=$&zero_ps close=$&close_ps dip_pct=$&dip_pct rd_min_pct=$&rd_min_pct"
.endc
