v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rf_bitcell: 8T register-file cell.
6T store (PU, PD, AX) written through WBL/WBLB by WWL;
decoupled read stack RBL - MRA (gate RWL) - RN - MRD (gate Q) - VSS,
so a stored 1 (Q high) discharges the precharged RBL and a read never disturbs Q/QB.} -400 -600 0 0 0.25 0.25 {}
C {iopin.sym} -380 -340 0 0 {name=p1 lab=WBL}
C {iopin.sym} -380 -310 0 0 {name=p2 lab=WBLB}
C {ipin.sym} -380 -280 0 0 {name=p3 lab=WWL}
C {iopin.sym} -380 -250 0 0 {name=p4 lab=RBL}
C {ipin.sym} -380 -220 0 0 {name=p5 lab=RWL}
C {iopin.sym} -380 -190 0 0 {name=p6 lab=VDD}
C {iopin.sym} -380 -160 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MPUQ
W=0.42
L=0.30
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
C {lab_pin.sym} 20 -70 0 1 {name=l_MPUQ_20_-70 sig_type=std_logic lab=Q}
C {lab_pin.sym} -20 -100 0 0 {name=l_MPUQ_-20_-100 sig_type=std_logic lab=QB}
C {lab_pin.sym} 20 -130 0 1 {name=l_MPUQ_20_-130 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -100 0 1 {name=l_MPUQ_20_-100 sig_type=std_logic lab=VDD}
T {MPUQ 0.42/0.30: weak long pull-up, so AX
wins the write; L 0.30 also cuts the pfet's
off current at ff 85 C from 57 nA/um (L
0.15) to pA} 60 -125 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MPDQ
W=1.00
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
C {lab_pin.sym} 20 120 0 1 {name=l_MPDQ_20_120 sig_type=std_logic lab=Q}
C {lab_pin.sym} -20 150 0 0 {name=l_MPDQ_-20_150 sig_type=std_logic lab=QB}
C {lab_pin.sym} 20 180 0 1 {name=l_MPDQ_20_180 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 150 0 1 {name=l_MPDQ_20_150 sig_type=std_logic lab=VSS}
T {MPDQ 1.00/0.15: strong pull-down: a 6T read
lifts the 0 node to 0.29 V at most (ff 85 C
1.98 V); 2.4x minimum width for less sigma-
Vt (hold SNM)} 60 125 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -350 0 0 {name=MAXQ
W=0.60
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
C {lab_pin.sym} 20 -380 0 1 {name=l_MAXQ_20_-380 sig_type=std_logic lab=WBL}
C {lab_pin.sym} -20 -350 0 0 {name=l_MAXQ_-20_-350 sig_type=std_logic lab=WWL}
C {lab_pin.sym} 20 -320 0 1 {name=l_MAXQ_20_-320 sig_type=std_logic lab=Q}
C {lab_pin.sym} 20 -350 0 1 {name=l_MAXQ_20_-350 sig_type=std_logic lab=VSS}
T {MAXQ 0.60/0.15: stronger than PU (write
trip), weaker than PD (PD/AX = 1.67, read
with both bitlines high)} 60 -375 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 550 -100 0 0 {name=MPUQB
W=0.42
L=0.30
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
C {lab_pin.sym} 570 -70 0 1 {name=l_MPUQB_570_-70 sig_type=std_logic lab=QB}
C {lab_pin.sym} 530 -100 0 0 {name=l_MPUQB_530_-100 sig_type=std_logic lab=Q}
C {lab_pin.sym} 570 -130 0 1 {name=l_MPUQB_570_-130 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 570 -100 0 1 {name=l_MPUQB_570_-100 sig_type=std_logic lab=VDD}
T {MPUQB 0.42/0.30: as MPUQ: symmetric store} 610 -125 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 150 0 0 {name=MPDQB
W=1.00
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
C {lab_pin.sym} 570 120 0 1 {name=l_MPDQB_570_120 sig_type=std_logic lab=QB}
C {lab_pin.sym} 530 150 0 0 {name=l_MPDQB_530_150 sig_type=std_logic lab=Q}
C {lab_pin.sym} 570 180 0 1 {name=l_MPDQB_570_180 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 570 150 0 1 {name=l_MPDQB_570_150 sig_type=std_logic lab=VSS}
T {MPDQB 1.00/0.15: as MPDQ: symmetric store} 610 125 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 -350 0 0 {name=MAXQB
W=0.60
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
C {lab_pin.sym} 570 -380 0 1 {name=l_MAXQB_570_-380 sig_type=std_logic lab=WBLB}
C {lab_pin.sym} 530 -350 0 0 {name=l_MAXQB_530_-350 sig_type=std_logic lab=WWL}
C {lab_pin.sym} 570 -320 0 1 {name=l_MAXQB_570_-320 sig_type=std_logic lab=QB}
C {lab_pin.sym} 570 -350 0 1 {name=l_MAXQB_570_-350 sig_type=std_logic lab=VSS}
T {MAXQB 0.60/0.15: as MAXQ: symmetric store} 610 -375 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -100 0 0 {name=MRA
W=0.84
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
C {lab_pin.sym} 1120 -130 0 1 {name=l_MRA_1120_-130 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 1080 -100 0 0 {name=l_MRA_1080_-100 sig_type=std_logic lab=RWL}
C {lab_pin.sym} 1120 -70 0 1 {name=l_MRA_1120_-70 sig_type=std_logic lab=RN}
C {lab_pin.sym} 1120 -100 0 1 {name=l_MRA_1120_-100 sig_type=std_logic lab=VSS}
T {MRA 0.84/0.15: read access at the RBL side:
one drain a cell on RBL. The 0.84 stack
gives 80 uA at ss -40 C, 1.32 V (30 fF to 60
% in 0.21 ns); off, 36 pA at ff 85 C 1.98 V} 1160 -125 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 150 0 0 {name=MRD
W=0.84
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
C {lab_pin.sym} 1120 120 0 1 {name=l_MRD_1120_120 sig_type=std_logic lab=RN}
C {lab_pin.sym} 1080 150 0 0 {name=l_MRD_1080_150 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1120 180 0 1 {name=l_MRD_1120_180 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 150 0 1 {name=l_MRD_1120_150 sig_type=std_logic lab=VSS}
T {MRD 0.84/0.15: read driver, gate on Q: a
stored 1 discharges RBL. As wide as MRA; the
stack figures above hold for the pair} 1160 125 0 0 0.18 0.18 {}
