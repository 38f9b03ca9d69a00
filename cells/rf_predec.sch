v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rf_predec: 2-to-4 predecoder, NAND3 of address and EN, outputs active low} 0 -120 0 0 0.4 0.4 {}
T {PMOS at L = 0.2 um for standby leakage (L = 0.15 um leaks ~57 nA/um at ff 85 C).} 0 -90 0 0 0.25 0.25 {}
T {Pk low iff EN high and (A1,A0) = k. EN is the late input: its NMOS sits at the output end of each stack.} 0 -70 0 0 0.25 0.25 {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=A0}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=A1}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=EN}
C {devices/opin.sym} -200 120 0 0 {name=p4 lab=P0}
C {devices/opin.sym} -200 160 0 0 {name=p5 lab=P1}
C {devices/opin.sym} -200 200 0 0 {name=p6 lab=P2}
C {devices/opin.sym} -200 240 0 0 {name=p7 lab=P3}
C {devices/iopin.sym} -200 280 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -200 320 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 60 0 0 {name=MI0P
W=0.84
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
C {devices/lab_pin.sym} 120 90 0 0 {name=l1 sig_type=std_logic lab=A0B}
C {devices/lab_pin.sym} 80 60 0 1 {name=l2 sig_type=std_logic lab=A0}
C {devices/lab_pin.sym} 120 30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 60 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {address complement: address settles a half cycle early, small} 190 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 60 0 0 {name=MI0N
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
C {devices/lab_pin.sym} 540 30 0 0 {name=l5 sig_type=std_logic lab=A0B}
C {devices/lab_pin.sym} 500 60 0 1 {name=l6 sig_type=std_logic lab=A0}
C {devices/lab_pin.sym} 540 90 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 60 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {minimum} 610 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 60 0 0 {name=MI1P
W=0.84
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
C {devices/lab_pin.sym} 960 90 0 0 {name=l9 sig_type=std_logic lab=A1B}
C {devices/lab_pin.sym} 920 60 0 1 {name=l10 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 960 30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 960 60 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {address complement, small} 1030 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 60 0 0 {name=MI1N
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
C {devices/lab_pin.sym} 1380 30 0 0 {name=l13 sig_type=std_logic lab=A1B}
C {devices/lab_pin.sym} 1340 60 0 1 {name=l14 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 1380 90 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 60 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {minimum} 1450 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 260 0 0 {name=MN0E
W=2.5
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
C {devices/lab_pin.sym} 120 230 0 0 {name=l17 sig_type=std_logic lab=P0}
C {devices/lab_pin.sym} 80 260 0 1 {name=l18 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 120 290 0 0 {name=l19 sig_type=std_logic lab=S0A}
C {devices/lab_pin.sym} 120 260 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {NAND3 stack wide: EN nearest the output; drives 4 NOR inputs (PA)} 190 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 260 0 0 {name=MN0H
W=2.5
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
C {devices/lab_pin.sym} 540 230 0 0 {name=l21 sig_type=std_logic lab=S0A}
C {devices/lab_pin.sym} 500 260 0 1 {name=l22 sig_type=std_logic lab=A1B}
C {devices/lab_pin.sym} 540 290 0 0 {name=l23 sig_type=std_logic lab=S0B}
C {devices/lab_pin.sym} 540 260 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {stack, address high bit} 610 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 260 0 0 {name=MN0L
W=2.5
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
C {devices/lab_pin.sym} 960 230 0 0 {name=l25 sig_type=std_logic lab=S0B}
C {devices/lab_pin.sym} 920 260 0 1 {name=l26 sig_type=std_logic lab=A0B}
C {devices/lab_pin.sym} 960 290 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 960 260 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {stack, address low bit} 1030 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 260 0 0 {name=MP0E
W=3.0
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
C {devices/lab_pin.sym} 1380 290 0 0 {name=l29 sig_type=std_logic lab=P0}
C {devices/lab_pin.sym} 1340 260 0 1 {name=l30 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1380 230 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 260 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {NAND3 pull-up on EN: 3 um, PX rises into 4 NOR inputs when EN falls, which starts the WL fall (windows, DR2)} 1450 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 460 0 0 {name=MP0H
W=1.0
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
C {devices/lab_pin.sym} 120 490 0 0 {name=l33 sig_type=std_logic lab=P0}
C {devices/lab_pin.sym} 80 460 0 1 {name=l34 sig_type=std_logic lab=A1B}
C {devices/lab_pin.sym} 120 430 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 460 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {pull-up} 190 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 460 0 0 {name=MP0L
W=1.0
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
C {devices/lab_pin.sym} 540 490 0 0 {name=l37 sig_type=std_logic lab=P0}
C {devices/lab_pin.sym} 500 460 0 1 {name=l38 sig_type=std_logic lab=A0B}
C {devices/lab_pin.sym} 540 430 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 460 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {pull-up} 610 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 460 0 0 {name=MN1E
W=2.5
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
C {devices/lab_pin.sym} 960 430 0 0 {name=l41 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 920 460 0 1 {name=l42 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 960 490 0 0 {name=l43 sig_type=std_logic lab=S1A}
C {devices/lab_pin.sym} 960 460 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {EN nearest the output} 1030 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 460 0 0 {name=MN1H
W=2.5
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
C {devices/lab_pin.sym} 1380 430 0 0 {name=l45 sig_type=std_logic lab=S1A}
C {devices/lab_pin.sym} 1340 460 0 1 {name=l46 sig_type=std_logic lab=A1B}
C {devices/lab_pin.sym} 1380 490 0 0 {name=l47 sig_type=std_logic lab=S1B}
C {devices/lab_pin.sym} 1380 460 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {stack, address high bit} 1450 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 660 0 0 {name=MN1L
W=2.5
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
C {devices/lab_pin.sym} 120 630 0 0 {name=l49 sig_type=std_logic lab=S1B}
C {devices/lab_pin.sym} 80 660 0 1 {name=l50 sig_type=std_logic lab=A0}
C {devices/lab_pin.sym} 120 690 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 660 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {stack, address low bit} 190 615 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 660 0 0 {name=MP1E
W=3.0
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
C {devices/lab_pin.sym} 540 690 0 0 {name=l53 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 500 660 0 1 {name=l54 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 540 630 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 660 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {pull-up on EN: 3 um, as MP0E} 610 615 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 660 0 0 {name=MP1H
W=1.0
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
C {devices/lab_pin.sym} 960 690 0 0 {name=l57 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 920 660 0 1 {name=l58 sig_type=std_logic lab=A1B}
C {devices/lab_pin.sym} 960 630 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 960 660 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {pull-up} 1030 615 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 660 0 0 {name=MP1L
W=1.0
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
C {devices/lab_pin.sym} 1380 690 0 0 {name=l61 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 1340 660 0 1 {name=l62 sig_type=std_logic lab=A0}
C {devices/lab_pin.sym} 1380 630 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 660 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {pull-up} 1450 615 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 860 0 0 {name=MN2E
W=2.5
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
C {devices/lab_pin.sym} 120 830 0 0 {name=l65 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 80 860 0 1 {name=l66 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 120 890 0 0 {name=l67 sig_type=std_logic lab=S2A}
C {devices/lab_pin.sym} 120 860 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {EN nearest the output} 190 815 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 860 0 0 {name=MN2H
W=2.5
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
C {devices/lab_pin.sym} 540 830 0 0 {name=l69 sig_type=std_logic lab=S2A}
C {devices/lab_pin.sym} 500 860 0 1 {name=l70 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 540 890 0 0 {name=l71 sig_type=std_logic lab=S2B}
C {devices/lab_pin.sym} 540 860 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {stack, address high bit} 610 815 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 860 0 0 {name=MN2L
W=2.5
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
C {devices/lab_pin.sym} 960 830 0 0 {name=l73 sig_type=std_logic lab=S2B}
C {devices/lab_pin.sym} 920 860 0 1 {name=l74 sig_type=std_logic lab=A0B}
C {devices/lab_pin.sym} 960 890 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 960 860 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {stack, address low bit} 1030 815 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 860 0 0 {name=MP2E
W=3.0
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
C {devices/lab_pin.sym} 1380 890 0 0 {name=l77 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 1340 860 0 1 {name=l78 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1380 830 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 860 0 0 {name=l80 sig_type=std_logic lab=VDD}
T {pull-up on EN: 3 um, as MP0E} 1450 815 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1060 0 0 {name=MP2H
W=1.0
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
C {devices/lab_pin.sym} 120 1090 0 0 {name=l81 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 80 1060 0 1 {name=l82 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 120 1030 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 1060 0 0 {name=l84 sig_type=std_logic lab=VDD}
T {pull-up} 190 1015 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1060 0 0 {name=MP2L
W=1.0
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
C {devices/lab_pin.sym} 540 1090 0 0 {name=l85 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 500 1060 0 1 {name=l86 sig_type=std_logic lab=A0B}
C {devices/lab_pin.sym} 540 1030 0 0 {name=l87 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 1060 0 0 {name=l88 sig_type=std_logic lab=VDD}
T {pull-up} 610 1015 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 1060 0 0 {name=MN3E
W=2.5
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
C {devices/lab_pin.sym} 960 1030 0 0 {name=l89 sig_type=std_logic lab=P3}
C {devices/lab_pin.sym} 920 1060 0 1 {name=l90 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 960 1090 0 0 {name=l91 sig_type=std_logic lab=S3A}
C {devices/lab_pin.sym} 960 1060 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {EN nearest the output} 1030 1015 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1060 0 0 {name=MN3H
W=2.5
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
C {devices/lab_pin.sym} 1380 1030 0 0 {name=l93 sig_type=std_logic lab=S3A}
C {devices/lab_pin.sym} 1340 1060 0 1 {name=l94 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 1380 1090 0 0 {name=l95 sig_type=std_logic lab=S3B}
C {devices/lab_pin.sym} 1380 1060 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {stack, address high bit} 1450 1015 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1260 0 0 {name=MN3L
W=2.5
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
C {devices/lab_pin.sym} 120 1230 0 0 {name=l97 sig_type=std_logic lab=S3B}
C {devices/lab_pin.sym} 80 1260 0 1 {name=l98 sig_type=std_logic lab=A0}
C {devices/lab_pin.sym} 120 1290 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 1260 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {stack, address low bit} 190 1215 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1260 0 0 {name=MP3E
W=3.0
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
C {devices/lab_pin.sym} 540 1290 0 0 {name=l101 sig_type=std_logic lab=P3}
C {devices/lab_pin.sym} 500 1260 0 1 {name=l102 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 540 1230 0 0 {name=l103 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 1260 0 0 {name=l104 sig_type=std_logic lab=VDD}
T {pull-up on EN: 3 um, as MP0E} 610 1215 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 1260 0 0 {name=MP3H
W=1.0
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
C {devices/lab_pin.sym} 960 1290 0 0 {name=l105 sig_type=std_logic lab=P3}
C {devices/lab_pin.sym} 920 1260 0 1 {name=l106 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 960 1230 0 0 {name=l107 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 960 1260 0 0 {name=l108 sig_type=std_logic lab=VDD}
T {pull-up} 1030 1215 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 1260 0 0 {name=MP3L
W=1.0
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
C {devices/lab_pin.sym} 1380 1290 0 0 {name=l109 sig_type=std_logic lab=P3}
C {devices/lab_pin.sym} 1340 1260 0 1 {name=l110 sig_type=std_logic lab=A0}
C {devices/lab_pin.sym} 1380 1230 0 0 {name=l111 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 1260 0 0 {name=l112 sig_type=std_logic lab=VDD}
T {pull-up} 1450 1215 0 0 0.2 0.2 {}
