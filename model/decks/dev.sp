* model dev: the read path's device terms at the corner, DC, at the bounced rails (VDD - b, VSS + b)
* One sweep of the bitline's voltage x from VSS to VDD (absolute), at each rail bounce b from 0 to {bounce} in
* four steps (the rails move over the first 1 ns of evaluation, while the fast corners discharge the bitline),
* each device on its own ammeter:
*   i(vstk)   the read stack of a cell storing 1 in the read row (rf_bitcell's MRA and MRD, 0.84/0.15 each, and the
*             replica's rf_repcell, the same stack): word line and Q at the bounced VDD, source at the bounced VSS
*   i(voff)   the read stack of a cell storing 1 in a row not read: Q at the bounced VDD, its word line at the
*             bounced VSS (the leakiest off stack: the lower device on)
*   i(vkeep)  the keeper (rf_rcol's MKEEP, PMOS 0.42/1.0) with its gate, the sense output, at the bounced VSS
*   v(so)     the sense inverter (MSP 4.0/0.2, MSN 0.42/0.15) with x on its input: its trip is where v(so) = VDD/2,
*             the level at which the pattern measures SO
*   v(so_n), v(so_p)  the same inverter with {dvt} V more threshold on its NMOS (a source in its gate) or on its
*             PMOS: the trip's sensitivity to each threshold, for the mismatch sigma (model/bench.py)
.param bounce=0.15
.param dvt=0.01
.include params.inc
* the rails: VDD - b and VSS + b, with b the source Vbb
Vbb bb 0 {bounce}
Vref r 0 {vdd}
Evdd vdd_b 0 r bb 1
Evss vss_b 0 bb 0 1
Vx x 0 {vdd}
Vstk x dstk 0
XMRA dstk vdd_b rn vss_b sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad='0.84*0.29' as='0.84*0.29' pd='2*(0.84+0.29)' ps='2*(0.84+0.29)'
XMRD rn vdd_b vss_b vss_b sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad='0.84*0.29' as='0.84*0.29' pd='2*(0.84+0.29)' ps='2*(0.84+0.29)'
Voff x doff 0
XMRAo doff vss_b rno vss_b sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad='0.84*0.29' as='0.84*0.29' pd='2*(0.84+0.29)' ps='2*(0.84+0.29)'
XMRDo rno vdd_b vss_b vss_b sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad='0.84*0.29' as='0.84*0.29' pd='2*(0.84+0.29)' ps='2*(0.84+0.29)'
Vkeep dkeep x 0
XMKEEP dkeep vss_b vdd_b vdd_b sky130_fd_pr__pfet_01v8 L=1.0 W=0.42 nf=1 ad='0.42*0.29' as='0.42*0.29' pd='2*(0.42+0.29)' ps='2*(0.42+0.29)'
XMSP so x vdd_b vdd_b sky130_fd_pr__pfet_01v8 L=0.2 W=4.0 nf=1 ad='4.0*0.29' as='4.0*0.29' pd='2*(4.0+0.29)' ps='2*(4.0+0.29)'
XMSN so x vss_b vss_b sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='0.42*0.29' as='0.42*0.29' pd='2*(0.42+0.29)' ps='2*(0.42+0.29)'
XMSPn so_n x vdd_b vdd_b sky130_fd_pr__pfet_01v8 L=0.2 W=4.0 nf=1 ad='4.0*0.29' as='4.0*0.29' pd='2*(4.0+0.29)' ps='2*(4.0+0.29)'
Vgn x gn {-dvt}
XMSNn so_n gn vss_b vss_b sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='0.42*0.29' as='0.42*0.29' pd='2*(0.42+0.29)' ps='2*(0.42+0.29)'
Vgp gp x {-dvt}
XMSPp so_p gp vdd_b vdd_b sky130_fd_pr__pfet_01v8 L=0.2 W=4.0 nf=1 ad='4.0*0.29' as='4.0*0.29' pd='2*(4.0+0.29)' ps='2*(4.0+0.29)'
XMSNp so_p x vss_b vss_b sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='0.42*0.29' as='0.42*0.29' pd='2*(0.42+0.29)' ps='2*(0.42+0.29)'
.dc Vx 0 {vdd} 2m Vbb 0 {bounce} {bounce/4}
.control
run
wrdata dev.txt i(vstk) i(voff) i(vkeep) v(so) v(so_n) v(so_p)
.endc
.end
