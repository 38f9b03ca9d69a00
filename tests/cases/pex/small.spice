* A hand-written stand-in for an extracted netlist, for tests/test_pex_reduce.py
.subckt blk A B Y VDD VSS
X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
C0 A VSS 1.0e-15
C1 Y VSS 0.5f
C2 A Y 0.05f
C3 A B 2.0e-16
C4 Y VDD 3e-17
C5 VDD VSS 1e-14
C6 B Y 9.9e-17
.ends blk
