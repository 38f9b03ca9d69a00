v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rf_rrep: replica read column; RLEQB, the RD latches' clear enable, falls once the replica has resolved} 0 -200 0 0 0.4 0.4 {}
T {Front end as rf_rcol's (same precharge, keeper, skewed sense) on RBLR: 16 rf_repcell (one a row, each a stored 1)} 0 -170 0 0 0.25 0.25 {}
T {and RBLR's wire, so RBLR falls as the RBL of a column reading a 1, at every corner. RLEQB = NAND(RLE, SOR):} 0 -150 0 0 0.25 0.25 {}
T {it falls once SOR rises in an enabled read and rises with RLE's fall. A 1 sets its RD latch at once (RLE);} 0 -130 0 0 0.25 0.25 {}
T {only the clear waits for RLEQB, so a 1 read after a 1 never clears (DR10). Not a late enable of the whole latch:} 0 -110 0 0 0.25 0.25 {}
T {opened by RLE AND SOR through gates and a driver, the first-cut latch added 1.2 ns to a 1 and 2.2 ns to a 0 at ss.} 0 -90 0 0 0.25 0.25 {}
T {Margin on the drawn loads (rrep_margin decks, RBL 18.49, RBLR 16.88, RLEQB 35.96 fF): RLEQB falls 187 ps (ss -40 C} 0 -70 0 0 0.25 0.25 {}
T {bounced), 159 ps (sf -40 C) and 67 ps (ff) after a nominal SO; 30 mismatch seeds at ss and sf -40 C: least 20 ps,} 0 -50 0 0 0.25 0.25 {}
T {largest dip 0.085 %; RD fails only once RLEQB leads SO by about 0.5 ns (the design notes, DR10 Margin).} 0 -30 0 0 0.25 0.25 {}
T {RE low: no RWL and RLE low, so RLEQB stays high and every RD holds (DR3). No state: no defined start needed.} 0 -10 0 0 0.25 0.25 {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=RBLR}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=PRE_B}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=RLE}
C {devices/opin.sym} -200 120 0 0 {name=p4 lab=RLEQB}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -200 200 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 60 0 0 {name=MPRE
W=1.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 90 0 0 {name=l_MPRE_d sig_type=std_logic lab=RBLR}
C {devices/lab_pin.sym} 80 60 0 1 {name=l_MPRE_g sig_type=std_logic lab=PRE_B}
C {devices/lab_pin.sym} 120 30 0 0 {name=l_MPRE_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 60 0 0 {name=l_MPRE_b sig_type=std_logic lab=VDD}
T {precharge as rf_rcol's: RBLR restores as RBL does} 190 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 60 0 0 {name=MKEEP
W=0.42
L=1.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 90 0 0 {name=l_MKEEP_d sig_type=std_logic lab=RBLR}
C {devices/lab_pin.sym} 500 60 0 1 {name=l_MKEEP_g sig_type=std_logic lab=SOR}
C {devices/lab_pin.sym} 540 30 0 0 {name=l_MKEEP_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 60 0 0 {name=l_MKEEP_b sig_type=std_logic lab=VDD}
T {keeper as rf_rcol's: the replica stack fights the same current} 610 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 60 0 0 {name=MSP
W=4.0
L=0.2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 960 90 0 0 {name=l_MSP_d sig_type=std_logic lab=SOR}
C {devices/lab_pin.sym} 920 60 0 1 {name=l_MSP_g sig_type=std_logic lab=RBLR}
C {devices/lab_pin.sym} 960 30 0 0 {name=l_MSP_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 960 60 0 0 {name=l_MSP_b sig_type=std_logic lab=VDD}
T {sense as rf_rcol's (10x the NMOS): the same high trip} 1030 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 60 0 0 {name=MSN
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 30 0 0 {name=l_MSN_d sig_type=std_logic lab=SOR}
C {devices/lab_pin.sym} 1340 60 0 1 {name=l_MSN_g sig_type=std_logic lab=RBLR}
C {devices/lab_pin.sym} 1380 90 0 0 {name=l_MSN_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 60 0 0 {name=l_MSN_b sig_type=std_logic lab=VSS}
T {sense NMOS as rf_rcol's} 1450 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 260 0 0 {name=MNN1
W=4.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 230 0 0 {name=l_MNN1_d sig_type=std_logic lab=RLEQB}
C {devices/lab_pin.sym} 80 260 0 1 {name=l_MNN1_g sig_type=std_logic lab=SOR}
C {devices/lab_pin.sym} 120 290 0 0 {name=l_MNN1_s sig_type=std_logic lab=NX}
C {devices/lab_pin.sym} 120 260 0 0 {name=l_MNN1_b sig_type=std_logic lab=VSS}
T {NAND NMOS on SOR (late) nearest RLEQB, 4.0: RLEQB drives 16 clear gates (~120 fF); SOR then sees about rf_rcol's SO load} 190 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 260 0 0 {name=MNN2
W=4.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 230 0 0 {name=l_MNN2_d sig_type=std_logic lab=NX}
C {devices/lab_pin.sym} 500 260 0 1 {name=l_MNN2_g sig_type=std_logic lab=RLE}
C {devices/lab_pin.sym} 540 290 0 0 {name=l_MNN2_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 260 0 0 {name=l_MNN2_b sig_type=std_logic lab=VSS}
T {NAND NMOS on RLE (early) at the rail} 610 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 260 0 0 {name=MNP1
W=8.0
L=0.2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 960 290 0 0 {name=l_MNP1_d sig_type=std_logic lab=RLEQB}
C {devices/lab_pin.sym} 920 260 0 1 {name=l_MNP1_g sig_type=std_logic lab=RLE}
C {devices/lab_pin.sym} 960 230 0 0 {name=l_MNP1_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 960 260 0 0 {name=l_MNP1_b sig_type=std_logic lab=VDD}
T {NAND PMOS on RLE, 8.0: RLEQB closes 0.55 ns after RLE at ss, 0.24 ns at ff (4.0: 0.9 and 0.45 ns)} 1030 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 260 0 0 {name=MNP2
W=0.42
L=0.2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 290 0 0 {name=l_MNP2_d sig_type=std_logic lab=RLEQB}
C {devices/lab_pin.sym} 1340 260 0 1 {name=l_MNP2_g sig_type=std_logic lab=SOR}
C {devices/lab_pin.sym} 1380 230 0 0 {name=l_MNP2_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 260 0 0 {name=l_MNP2_b sig_type=std_logic lab=VDD}
T {NAND PMOS on SOR, minimum: RLE has already closed when SOR falls} 1450 215 0 0 0.2 0.2 {}
