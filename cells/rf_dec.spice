* rf_dec: 4-to-16 row decoder, one for each port (SPICE above the leaf cells rf_predec and rf_wlnor).
* WL[4*j+i] = NOR(PX_i, PY_j) through a non-inverting driver; PXi is low iff EN and (A1,A0) = i,
* PYj is low iff (A3,A2) = j (that predecoder's EN is tied to VDD). Only PX carries EN, the late
* input (REN or WEN), so PX drives each rf_wlnor's PA, the input nearest the NOR's output.
* Loads: each PX line drives 4 PA inputs, each PY line 4 PB inputs; EN drives the 4 NAND3s of XPX.
.subckt rf_dec A0 A1 A2 A3 EN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS
* predecoder X: low address bits and the enable
XPX A0 A1 EN PX0 PX1 PX2 PX3 VDD VSS rf_predec
* predecoder Y: high address bits, always enabled
XPY A2 A3 VDD PY0 PY1 PY2 PY3 VDD VSS rf_predec
* rows: WL[4*j+i] from PX_i (late, on PA) and PY_j
XW0 PX0 PY0 WL0 VDD VSS rf_wlnor
XW1 PX1 PY0 WL1 VDD VSS rf_wlnor
XW2 PX2 PY0 WL2 VDD VSS rf_wlnor
XW3 PX3 PY0 WL3 VDD VSS rf_wlnor
XW4 PX0 PY1 WL4 VDD VSS rf_wlnor
XW5 PX1 PY1 WL5 VDD VSS rf_wlnor
XW6 PX2 PY1 WL6 VDD VSS rf_wlnor
XW7 PX3 PY1 WL7 VDD VSS rf_wlnor
XW8 PX0 PY2 WL8 VDD VSS rf_wlnor
XW9 PX1 PY2 WL9 VDD VSS rf_wlnor
XW10 PX2 PY2 WL10 VDD VSS rf_wlnor
XW11 PX3 PY2 WL11 VDD VSS rf_wlnor
XW12 PX0 PY3 WL12 VDD VSS rf_wlnor
XW13 PX1 PY3 WL13 VDD VSS rf_wlnor
XW14 PX2 PY3 WL14 VDD VSS rf_wlnor
XW15 PX3 PY3 WL15 VDD VSS rf_wlnor
.ends rf_dec
