* rf_dec: 4-to-16 row decoder, one for each port (SPICE above the leaf cells rf_predec and rf_wlnor).
* WL[4*j+i] = NOR(PX_i, PY_j) through a non-inverting driver; PXi is low iff EN and (A1,A0) = i,
* PYj is low iff (A3,A2) = j (that predecoder's EN is tied to VDD). Only PX carries EN, the late
* input (REN or WEN), so PX drives each rf_wlnor's PA, the input nearest the NOR's output.
* Loads: each PX line drives 4 PA inputs, each PY line 4 PB inputs; EN drives the 4 NAND3s of XPX; each
* predecoded line also carries its estimated wire (below).
.subckt rf_dec A0 A1 A2 A3 EN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS
* predecoder X: low address bits and the enable
XPX A0 A1 EN PX0 PX1 PX2 PX3 VDD VSS rf_predec
* predecoder Y: high address bits, always enabled
XPY A2 A3 VDD PY0 PY1 PY2 PY3 VDD VSS rf_predec
* Estimated wire loads (not drawn), lumped at the far end of each line (to VSS), at 0.2 fF/um as the core's
* (plate plus coupling to neighbours at minimum pitch). The floorplan they assume: the two decoders stand left
* of the core, one rf_wlnor a row at the core's row pitch of 5.32 um (row 0 at the bottom), their predecoders
* above the top row, beside the logic. Each predecoded line runs down its column from 5 um inside the
* predecoder to the lowest row it drives: PX_i to row i (its rows i, i+4, i+8, i+12 are spread over the
* column), PY_j to row 4j (its four rows are neighbours).
* PX0: 5 um + 16 rows x 5.32 um = 90.1 um x 0.2 fF/um = 18.0 fF
Cw_px0 PX0 VSS 18.0f
* PX1: 5 um + 15 rows x 5.32 um = 84.8 um x 0.2 fF/um = 17.0 fF
Cw_px1 PX1 VSS 17.0f
* PX2: 5 um + 14 rows x 5.32 um = 79.5 um x 0.2 fF/um = 15.9 fF
Cw_px2 PX2 VSS 15.9f
* PX3: 5 um + 13 rows x 5.32 um = 74.2 um x 0.2 fF/um = 14.8 fF
Cw_px3 PX3 VSS 14.8f
* PY0: 5 um + 16 rows x 5.32 um = 90.1 um x 0.2 fF/um = 18.0 fF
Cw_py0 PY0 VSS 18.0f
* PY1: 5 um + 12 rows x 5.32 um = 68.8 um x 0.2 fF/um = 13.8 fF
Cw_py1 PY1 VSS 13.8f
* PY2: 5 um + 8 rows x 5.32 um = 47.6 um x 0.2 fF/um = 9.5 fF
Cw_py2 PY2 VSS 9.5f
* PY3: 5 um + 4 rows x 5.32 um = 26.3 um x 0.2 fF/um = 5.3 fF
Cw_py3 PY3 VSS 5.3f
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
