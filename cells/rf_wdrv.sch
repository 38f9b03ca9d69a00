v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rf_wdrv: write driver, two tristate inverters and an equaliser} 0 -140 0 0 0.4 0.4 {}
T {PMOS at L = 0.2 um for standby leakage (L = 0.15 um leaks ~57 nA/um at ff 85 C).} 0 -110 0 0 0.25 0.25 {}
T {While WEND: WBL = D and WBLB = !D. Otherwise both float, shorted by the equaliser MQN/MQP: they settle at VDD/2,} 0 -90 0 0 0.25 0.25 {}
T {so the next write lifts one line by VDD/2 (half the charge of restoring a line from 0 V; the power bench's toggling words).} 0 -70 0 0 0.25 0.25 {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=WEND}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=WBL}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=WBLB}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -200 200 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 60 0 0 {name=MDIP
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
C {devices/lab_pin.sym} 120 90 0 0 {name=l1 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 80 60 0 1 {name=l2 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 120 30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 60 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {D complement: D settles at CLK rise, long before WEND} 190 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 60 0 0 {name=MDIN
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
C {devices/lab_pin.sym} 540 30 0 0 {name=l5 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 500 60 0 1 {name=l6 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 540 90 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 60 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {D complement NMOS} 610 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 60 0 0 {name=MEIP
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
C {devices/lab_pin.sym} 960 90 0 0 {name=l9 sig_type=std_logic lab=EB}
C {devices/lab_pin.sym} 920 60 0 1 {name=l10 sig_type=std_logic lab=WEND}
C {devices/lab_pin.sym} 960 30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 960 60 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {EB = !WEND for the pull-up stacks and the equaliser's NMOS} 1030 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 60 0 0 {name=MEIN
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
C {devices/lab_pin.sym} 1380 30 0 0 {name=l13 sig_type=std_logic lab=EB}
C {devices/lab_pin.sym} 1340 60 0 1 {name=l14 sig_type=std_logic lab=WEND}
C {devices/lab_pin.sym} 1380 90 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 60 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {WEND complement NMOS} 1450 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 260 0 0 {name=MTE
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
C {devices/lab_pin.sym} 120 230 0 0 {name=l17 sig_type=std_logic lab=WBL}
C {devices/lab_pin.sym} 80 260 0 1 {name=l18 sig_type=std_logic lab=WEND}
C {devices/lab_pin.sym} 120 290 0 0 {name=l19 sig_type=std_logic lab=TS}
C {devices/lab_pin.sym} 120 260 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {WEND nearest the output; with MTD 2.0 um the written cell lifts the low line 0.13 V at tt as WWL opens (1.0 um each: 0.19 V, past 10 %)} 190 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 260 0 0 {name=MTD
W=2.0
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
C {devices/lab_pin.sym} 540 230 0 0 {name=l21 sig_type=std_logic lab=TS}
C {devices/lab_pin.sym} 500 260 0 1 {name=l22 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 540 290 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 260 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {WBL pulls low when D = 0 (DB high); wider than MTE: D is not switched every write} 610 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 260 0 0 {name=MTPE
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
C {devices/lab_pin.sym} 960 290 0 0 {name=l25 sig_type=std_logic lab=WBL}
C {devices/lab_pin.sym} 920 260 0 1 {name=l26 sig_type=std_logic lab=EB}
C {devices/lab_pin.sym} 960 230 0 0 {name=l27 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 960 260 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {WBL pull-up stack, on while WEND and D = 1: lifts the line from VDD/2} 1030 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 260 0 0 {name=MTPD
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
C {devices/lab_pin.sym} 1380 290 0 0 {name=l29 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 1340 260 0 1 {name=l30 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 1380 230 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 260 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {WBL pull-up, data} 1450 215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 460 0 0 {name=MCE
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
C {devices/lab_pin.sym} 120 430 0 0 {name=l33 sig_type=std_logic lab=WBLB}
C {devices/lab_pin.sym} 80 460 0 1 {name=l34 sig_type=std_logic lab=WEND}
C {devices/lab_pin.sym} 120 490 0 0 {name=l35 sig_type=std_logic lab=CS}
C {devices/lab_pin.sym} 120 460 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {WEND nearest the output: WEND is the late input} 190 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 460 0 0 {name=MCD
W=2.0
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
C {devices/lab_pin.sym} 540 430 0 0 {name=l37 sig_type=std_logic lab=CS}
C {devices/lab_pin.sym} 500 460 0 1 {name=l38 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 540 490 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 460 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {WBLB pulls low when D = 1} 610 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 460 0 0 {name=MCPE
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
C {devices/lab_pin.sym} 960 490 0 0 {name=l41 sig_type=std_logic lab=WBLB}
C {devices/lab_pin.sym} 920 460 0 1 {name=l42 sig_type=std_logic lab=EB}
C {devices/lab_pin.sym} 960 430 0 0 {name=l43 sig_type=std_logic lab=CP}
C {devices/lab_pin.sym} 960 460 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {WBLB pull-up stack, on while WEND and D = 0} 1030 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 460 0 0 {name=MCPD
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
C {devices/lab_pin.sym} 1380 490 0 0 {name=l45 sig_type=std_logic lab=CP}
C {devices/lab_pin.sym} 1340 460 0 1 {name=l46 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 1380 430 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 460 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {WBLB pull-up, data} 1450 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 660 0 0 {name=MQN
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
C {devices/lab_pin.sym} 120 630 0 0 {name=l49 sig_type=std_logic lab=WBL}
C {devices/lab_pin.sym} 80 660 0 1 {name=l50 sig_type=std_logic lab=EB}
C {devices/lab_pin.sym} 120 690 0 0 {name=l51 sig_type=std_logic lab=WBLB}
C {devices/lab_pin.sym} 120 660 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {equaliser NMOS, on while WEND is low; minimum: 8 ns to settle} 190 615 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 660 0 0 {name=MQP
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
C {devices/lab_pin.sym} 540 690 0 0 {name=l53 sig_type=std_logic lab=WBL}
C {devices/lab_pin.sym} 500 660 0 1 {name=l54 sig_type=std_logic lab=WEND}
C {devices/lab_pin.sym} 540 630 0 0 {name=l55 sig_type=std_logic lab=WBLB}
C {devices/lab_pin.sym} 540 660 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {equaliser PMOS: with MQN it passes the mid-rail level} 610 615 0 0 0.2 0.2 {}
