v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rf_wlnor: row select NOR2 and non-inverting word-line driver} 0 -120 0 0 0.4 0.4 {}
T {PMOS at L = 0.2 um for standby leakage (L = 0.15 um leaks ~57 nA/um at ff 85 C).} 0 -90 0 0 0.25 0.25 {}
T {WL = NOR(PA, PB) through two inverters. One size for both ports: sized on the write word line (32 access gates + 20 fF).} 0 -70 0 0 0.25 0.25 {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=PA}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=PB}
C {devices/opin.sym} -200 80 0 0 {name=p3 lab=WL}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 60 0 0 {name=MNPB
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
C {devices/lab_pin.sym} 120 90 0 0 {name=l1 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} 80 60 0 1 {name=l2 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 120 30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 60 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {NOR series PMOS wide (L = 0.2 um): the NOR rise is the slowest step at ss} 190 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 60 0 0 {name=MNPA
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
C {devices/lab_pin.sym} 540 90 0 0 {name=l5 sig_type=std_logic lab=NO}
C {devices/lab_pin.sym} 500 60 0 1 {name=l6 sig_type=std_logic lab=PA}
C {devices/lab_pin.sym} 540 30 0 0 {name=l7 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} 540 60 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {PA (the late predecode, carrying EN) nearest the output} 610 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 60 0 0 {name=MNNA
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
C {devices/lab_pin.sym} 960 30 0 0 {name=l9 sig_type=std_logic lab=NO}
C {devices/lab_pin.sym} 920 60 0 1 {name=l10 sig_type=std_logic lab=PA}
C {devices/lab_pin.sym} 960 90 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 960 60 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {NOR pull-down: kept small, it loads PA (the WL rise path)} 1030 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 60 0 0 {name=MNNB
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
C {devices/lab_pin.sym} 1380 30 0 0 {name=l13 sig_type=std_logic lab=NO}
C {devices/lab_pin.sym} 1340 60 0 1 {name=l14 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1380 90 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 60 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {NOR pull-down} 1450 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 260 0 0 {name=MB1P
W=3.4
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
C {devices/lab_pin.sym} 120 290 0 0 {name=l17 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 80 260 0 1 {name=l18 sig_type=std_logic lab=NO}
C {devices/lab_pin.sym} 120 230 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 260 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {first driver stage PMOS (WL fall path): drives MB2P + MB2N} 190 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 260 0 0 {name=MB1N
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
C {devices/lab_pin.sym} 540 230 0 0 {name=l21 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 500 260 0 1 {name=l22 sig_type=std_logic lab=NO}
C {devices/lab_pin.sym} 540 290 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 260 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {first driver stage NMOS: WL rise path} 610 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 260 0 0 {name=MB2P
W=12.0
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
C {devices/lab_pin.sym} 960 290 0 0 {name=l25 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 920 260 0 1 {name=l26 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 960 230 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 960 260 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {WL driver PMOS: ~50 fF word line at 1.32 V ss; NMOS below as strong, since WL fall ends each access (windows, DR2)} 1030 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 260 0 0 {name=MB2N
W=5.0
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
C {devices/lab_pin.sym} 1380 230 0 0 {name=l29 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 1340 260 0 1 {name=l30 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1380 290 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 260 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {WL driver NMOS} 1450 215 0 0 0.2 0.2 {}
