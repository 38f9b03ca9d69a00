v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rf_repcell: replica read stack, one a row, at the far end of its RWL (column 16)} 0 -120 0 0 0.4 0.4 {}
T {The bitcell's read stack alone, with the bitcell's sizes (MRA, MRD 0.84/0.15), so it draws a read cell's current:} 0 -90 0 0 0.25 0.25 {}
T {MRD's gate, the stored node in the bitcell, is tied to VDD: the replica always reads a 1 and pulls RBLR down on} 0 -70 0 0 0.25 0.25 {}
T {every enabled read. It holds no state (no defined start needed). Its column, rf_rrep, times the RD latches' clear (RLEQB).} 0 -50 0 0 0.25 0.25 {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=RBL}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=RWL}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 60 0 0 {name=MRA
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
C {devices/lab_pin.sym} 120 30 0 0 {name=l_MRA_d sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 80 60 0 1 {name=l_MRA_g sig_type=std_logic lab=RWL}
C {devices/lab_pin.sym} 120 90 0 0 {name=l_MRA_s sig_type=std_logic lab=RN}
C {devices/lab_pin.sym} 120 60 0 0 {name=l_MRA_b sig_type=std_logic lab=VSS}
T {access device: the bitcell's MRA (0.84/0.15), its gate on the row's RWL at the far end} 190 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 60 0 0 {name=MRD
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
C {devices/lab_pin.sym} 540 30 0 0 {name=l_MRD_d sig_type=std_logic lab=RN}
C {devices/lab_pin.sym} 500 60 0 1 {name=l_MRD_g sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 90 0 0 {name=l_MRD_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 60 0 0 {name=l_MRD_b sig_type=std_logic lab=VSS}
T {read device: the bitcell's MRD (0.84/0.15), gate tied to VDD (a stored 1)} 610 15 0 0 0.2 0.2 {}
