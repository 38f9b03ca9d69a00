v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rf_rcol: read column (precharge, keeper, skewed sense, set/clear RD latch and driver)} 0 -120 0 0 0.4 0.4 {}
T {PMOS at L = 0.2 um except the precharge (on in standby): L = 0.15 um leaks ~57 nA/um at ff 85 C, L = 0.2 um ~0.13 nA/um.} 0 -90 0 0 0.25 0.25 {}
T {RBL falls when a cell storing 1 is read; SO rises. RD = !LB. Set: SO high while RLE pulls LB low (RD to 1) at once.} 0 -70 0 0 0.25 0.25 {}
T {Clear: SO still low once RLEQB falls (rf_rrep: the replica column has resolved) pulls LB high (RD to 0). So RD moves only when its bit does (DR10): a 1 after a 1 never clears. Else the feedback from RD holds LB.} 0 -50 0 0 0.25 0.25 {}
T {Sizes from tests/cases/blocks rcol decks (access at ss -40 C bounced, held-high at ff 85 C bounced); the clear path from the replica deck (doc/notes.md, DR10).} 0 -30 0 0 0.25 0.25 {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=RBL}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=PRE_B}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=RLE}
C {devices/ipin.sym} -200 120 0 0 {name=p7 lab=RLEQB}
C {devices/opin.sym} -200 160 0 0 {name=p4 lab=RD}
C {devices/iopin.sym} -200 200 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -200 240 0 0 {name=p6 lab=VSS}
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
C {devices/lab_pin.sym} 120 90 0 0 {name=l1 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 80 60 0 1 {name=l2 sig_type=std_logic lab=PRE_B}
C {devices/lab_pin.sym} 120 30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 60 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {precharge: restores RBL (~30 fF) in ~1 ns at ss} 190 15 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 540 90 0 0 {name=l5 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 500 60 0 1 {name=l6 sig_type=std_logic lab=SO}
C {devices/lab_pin.sym} 540 30 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 60 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {keeper: long and narrow, weaker than one on-cell stack} 610 15 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 960 90 0 0 {name=l9 sig_type=std_logic lab=SO}
C {devices/lab_pin.sym} 920 60 0 1 {name=l10 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 960 30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 960 60 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {sense PMOS wide (10x the NMOS): trip skewed high} 1030 15 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 1380 30 0 0 {name=l13 sig_type=std_logic lab=SO}
C {devices/lab_pin.sym} 1340 60 0 1 {name=l14 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 1380 90 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 60 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {sense NMOS minimum: trip skewed high} 1450 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 260 0 0 {name=MCP1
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
C {devices/lab_pin.sym} 960 290 0 0 {name=l25 sig_type=std_logic lab=CP}
C {devices/lab_pin.sym} 920 260 0 1 {name=l26 sig_type=std_logic lab=SO}
C {devices/lab_pin.sym} 960 230 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 960 260 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {clear path: SO (early: low from precharge) at the rail end; 4.0 wide (1.26 took 1.3 ns to raise LB at ss -40 C bounced)} 1030 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 260 0 0 {name=MCP2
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
C {devices/lab_pin.sym} 1380 290 0 0 {name=l29 sig_type=std_logic lab=LB}
C {devices/lab_pin.sym} 1340 260 0 1 {name=l30 sig_type=std_logic lab=RLEQB}
C {devices/lab_pin.sym} 1380 230 0 0 {name=l31 sig_type=std_logic lab=CP}
C {devices/lab_pin.sym} 1380 260 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {clear path: RLEQB (late) nearest LB, 4.0 wide: LB rise is the access edge of a 0} 1450 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 460 0 0 {name=MCN2
W=1.26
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
C {devices/lab_pin.sym} 120 430 0 0 {name=l33 sig_type=std_logic lab=LB}
C {devices/lab_pin.sym} 80 460 0 1 {name=l34 sig_type=std_logic lab=SO}
C {devices/lab_pin.sym} 120 490 0 0 {name=l35 sig_type=std_logic lab=CN}
C {devices/lab_pin.sym} 120 460 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {set path NMOS: pulls LB (the driver gate) low when SO rises} 190 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 460 0 0 {name=MCN1
W=1.26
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
C {devices/lab_pin.sym} 540 430 0 0 {name=l37 sig_type=std_logic lab=CN}
C {devices/lab_pin.sym} 500 460 0 1 {name=l38 sig_type=std_logic lab=RLE}
C {devices/lab_pin.sym} 540 490 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 460 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {set path: RLE at the rail end (early); open all of RLE, so a 1 sets RD at once} 610 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 460 0 0 {name=MDRP
W=6.0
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
C {devices/lab_pin.sym} 960 490 0 0 {name=l41 sig_type=std_logic lab=RD}
C {devices/lab_pin.sym} 920 460 0 1 {name=l42 sig_type=std_logic lab=LB}
C {devices/lab_pin.sym} 960 430 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 960 460 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {RD driver PMOS: 20 fF pin at 1.32 V ss, RD rise is the access edge} 1030 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 460 0 0 {name=MDRN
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 430 0 0 {name=l45 sig_type=std_logic lab=RD}
C {devices/lab_pin.sym} 1340 460 0 1 {name=l46 sig_type=std_logic lab=LB}
C {devices/lab_pin.sym} 1380 490 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 460 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {RD driver NMOS: RD falls once RLEQB clears the latch} 1450 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 660 0 0 {name=MFP1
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
C {devices/lab_pin.sym} 120 690 0 0 {name=l49 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 80 660 0 1 {name=l50 sig_type=std_logic lab=RD}
C {devices/lab_pin.sym} 120 630 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 660 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {feedback from RD, minimum: only holds LB} 190 615 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 660 0 0 {name=MFP2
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
C {devices/lab_pin.sym} 540 690 0 0 {name=l53 sig_type=std_logic lab=LB}
C {devices/lab_pin.sym} 500 660 0 1 {name=l54 sig_type=std_logic lab=SO}
C {devices/lab_pin.sym} 540 630 0 0 {name=l55 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 540 660 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {feedback off once SO rises: no fight with the set path} 610 615 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 660 0 0 {name=MFN2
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
C {devices/lab_pin.sym} 960 630 0 0 {name=l57 sig_type=std_logic lab=LB}
C {devices/lab_pin.sym} 920 660 0 1 {name=l58 sig_type=std_logic lab=RLEQB}
C {devices/lab_pin.sym} 960 690 0 0 {name=l59 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 960 660 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {feedback off while RLEQB low: no fight with the clear path} 1030 615 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 660 0 0 {name=MFN1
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
C {devices/lab_pin.sym} 1380 630 0 0 {name=l61 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 1340 660 0 1 {name=l62 sig_type=std_logic lab=RD}
C {devices/lab_pin.sym} 1380 690 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 660 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {feedback from RD, minimum} 1450 615 0 0 0.2 0.2 {}
