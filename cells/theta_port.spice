* theta_port: the Theta-port macro, 16 words x 16 bits, one write and one read port (SPICE above the leaf cells).
* Pins as the plan's interface: CLK; WE, WA[3:0], WD[15:0] registered at CLK rise; RE, RA[3:0] latched while
* CLK is low; RD[15:0] out; VDD, VSS. The leaf cells come from their xschem netlists; the logic from
* cells/rf_logic.spice (kit cells); the array and read row from cells/rf_core.spice; the decoders from cells/rf_dec.spice.
.include rf_logic.spice
.include rf_dec.spice
.include rf_core.spice

.subckt theta_port CLK WE WA0 WA1 WA2 WA3 WD0 WD1 WD2 WD3 WD4 WD5 WD6 WD7 WD8 WD9 WD10 WD11 WD12 WD13 WD14 WD15 RE RA0 RA1 RA2 RA3 RD0 RD1 RD2 RD3 RD4 RD5 RD6 RD7 RD8 RD9 RD10 RD11 RD12 RD13 RD14 RD15 VDD VSS
* Estimated wire loads of the periphery that is not drawn, lumped at the far end of each net (to VSS), at
* 0.2 fF/um as the core's (plate plus coupling to neighbours at minimum pitch); they count in access and power.
* The floorplan they assume, around the drawn core (50.29 x 107.4 um; cell 2.77 x 5.32 um; word lines leave it
* on the left, write bitlines at the top, the read row with PRE_B, RLE and RD at the bottom): the two decoders
* left of the core, the read decoder against it (RWL under 1 um: no load) and the write decoder outside it, each
* a column about 12 um wide; the write drivers above the core at the column pitch; the logic above the
* decoders at the top-left corner, beside the driver row and the two predecoders. The predecoded lines are in
* cells/rf_dec.spice.
* CLK: 20 um (from the pin at the logic's top edge to its clock buffers and gates) x 0.2 fF/um = 4.0 fF
Cw_clk CLK VSS 4.0f
* REN: 27 um (5 um out of the logic, 12 um across the write decoder, 10 um along the read predecoder's 4 NAND3s) x 0.2 fF/um = 5.4 fF
Cw_ren REN VSS 5.4f
* WEN: 15 um (5 um out of the logic, 10 um along the write predecoder's 4 NAND3s) x 0.2 fF/um = 3.0 fF
Cw_wen WEN VSS 3.0f
* RAQ0: 27 um (as REN: out of the logic, across the write decoder, into the read predecoder) x 0.2 fF/um = 5.4 fF
Cw_raq0 RAQ0 VSS 5.4f
* RAQ1: 27 um (as REN: out of the logic, across the write decoder, into the read predecoder) x 0.2 fF/um = 5.4 fF
Cw_raq1 RAQ1 VSS 5.4f
* RAQ2: 27 um (as REN: out of the logic, across the write decoder, into the read predecoder) x 0.2 fF/um = 5.4 fF
Cw_raq2 RAQ2 VSS 5.4f
* RAQ3: 27 um (as REN: out of the logic, across the write decoder, into the read predecoder) x 0.2 fF/um = 5.4 fF
Cw_raq3 RAQ3 VSS 5.4f
* WAQ0: 15 um (as WEN: out of the logic into the write predecoder) x 0.2 fF/um = 3.0 fF
Cw_waq0 WAQ0 VSS 3.0f
* WAQ1: 15 um (as WEN: out of the logic into the write predecoder) x 0.2 fF/um = 3.0 fF
Cw_waq1 WAQ1 VSS 3.0f
* WAQ2: 15 um (as WEN: out of the logic into the write predecoder) x 0.2 fF/um = 3.0 fF
Cw_waq2 WAQ2 VSS 3.0f
* WAQ3: 15 um (as WEN: out of the logic into the write predecoder) x 0.2 fF/um = 3.0 fF
Cw_waq3 WAQ3 VSS 3.0f
* WDQ_j: 5 um out of the logic, 1.6 um over the core's supply strap, then along the driver row to column j's
* driver at 2.77 um x (j + 0.5).
* WDQ0: 8 um = 1.6 fF
Cw_wdq0 WDQ0 VSS 1.6f
* WDQ1: 10.8 um = 2.2 fF
Cw_wdq1 WDQ1 VSS 2.2f
* WDQ2: 13.5 um = 2.7 fF
Cw_wdq2 WDQ2 VSS 2.7f
* WDQ3: 16.3 um = 3.3 fF
Cw_wdq3 WDQ3 VSS 3.3f
* WDQ4: 19.1 um = 3.8 fF
Cw_wdq4 WDQ4 VSS 3.8f
* WDQ5: 21.8 um = 4.4 fF
Cw_wdq5 WDQ5 VSS 4.4f
* WDQ6: 24.6 um = 4.9 fF
Cw_wdq6 WDQ6 VSS 4.9f
* WDQ7: 27.4 um = 5.5 fF
Cw_wdq7 WDQ7 VSS 5.5f
* WDQ8: 30.1 um = 6.0 fF
Cw_wdq8 WDQ8 VSS 6.0f
* WDQ9: 32.9 um = 6.6 fF
Cw_wdq9 WDQ9 VSS 6.6f
* WDQ10: 35.7 um = 7.1 fF
Cw_wdq10 WDQ10 VSS 7.1f
* WDQ11: 38.5 um = 7.7 fF
Cw_wdq11 WDQ11 VSS 7.7f
* WDQ12: 41.2 um = 8.2 fF
Cw_wdq12 WDQ12 VSS 8.2f
* WDQ13: 44 um = 8.8 fF
Cw_wdq13 WDQ13 VSS 8.8f
* WDQ14: 46.8 um = 9.4 fF
Cw_wdq14 WDQ14 VSS 9.4f
* WDQ15: 49.5 um = 9.9 fF
Cw_wdq15 WDQ15 VSS 9.9f
* WEND: 50.9 um (5 um out of the logic, 1.6 um over the strap, 16 x 2.77 um along all 16 drivers) x 0.2 fF/um = 10.2 fF
Cw_wend WEND VSS 10.2f
* WWL_r: 12 um across the read decoder into the core (each row r).
Cw_wwl0 WWL0 VSS 2.4f
Cw_wwl1 WWL1 VSS 2.4f
Cw_wwl2 WWL2 VSS 2.4f
Cw_wwl3 WWL3 VSS 2.4f
Cw_wwl4 WWL4 VSS 2.4f
Cw_wwl5 WWL5 VSS 2.4f
Cw_wwl6 WWL6 VSS 2.4f
Cw_wwl7 WWL7 VSS 2.4f
Cw_wwl8 WWL8 VSS 2.4f
Cw_wwl9 WWL9 VSS 2.4f
Cw_wwl10 WWL10 VSS 2.4f
Cw_wwl11 WWL11 VSS 2.4f
Cw_wwl12 WWL12 VSS 2.4f
Cw_wwl13 WWL13 VSS 2.4f
Cw_wwl14 WWL14 VSS 2.4f
Cw_wwl15 WWL15 VSS 2.4f
* PRE_B: 99.7 um (5 um out of the logic, 92.7 um down beside the read decoder to the read row's port at 14.7 um, 2 um in) x 0.2 fF/um = 19.9 fF
Cw_pre_b PRE_B VSS 19.9f
* RLE: 94 um (5 um out of the logic, 87.0 um down beside the read decoder to the read row's port at 20.4 um, 2 um in) x 0.2 fF/um = 18.8 fF
Cw_rle RLE VSS 18.8f
* Logic: write flops, read latches, phase generator (PRE_B, REN, RLE, WEN, WEND).
Xlogic CLK WE WA0 WA1 WA2 WA3 WD0 WD1 WD2 WD3 WD4 WD5 WD6 WD7 WD8 WD9 WD10 WD11 WD12 WD13 WD14 WD15 RE RA0 RA1 RA2 RA3 WAQ0 WAQ1 WAQ2 WAQ3 WDQ0 WDQ1 WDQ2 WDQ3 WDQ4 WDQ5 WDQ6 WDQ7 WDQ8 WDQ9 WDQ10 WDQ11 WDQ12 WDQ13 WDQ14 WDQ15 WEN WEND RAQ0 RAQ1 RAQ2 RAQ3 REN RLE PRE_B VDD VSS rf_logic
* Write decoder: WAQ and the write pulse WEN open one WWL.
Xwdec WAQ0 WAQ1 WAQ2 WAQ3 WEN WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 VDD VSS rf_dec
* Read decoder: RAQ (decoded while CLK is low) and REN open one RWL.
Xrdec RAQ0 RAQ1 RAQ2 RAQ3 REN RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDD VSS rf_dec
* Write drivers, one a column: WBL = WDQ, WBLB = !WDQ while WEND; otherwise both float, equalised at VDD/2.
Xwdrv0 WDQ0 WEND WBL0 WBLB0 VDD VSS rf_wdrv
Xwdrv1 WDQ1 WEND WBL1 WBLB1 VDD VSS rf_wdrv
Xwdrv2 WDQ2 WEND WBL2 WBLB2 VDD VSS rf_wdrv
Xwdrv3 WDQ3 WEND WBL3 WBLB3 VDD VSS rf_wdrv
Xwdrv4 WDQ4 WEND WBL4 WBLB4 VDD VSS rf_wdrv
Xwdrv5 WDQ5 WEND WBL5 WBLB5 VDD VSS rf_wdrv
Xwdrv6 WDQ6 WEND WBL6 WBLB6 VDD VSS rf_wdrv
Xwdrv7 WDQ7 WEND WBL7 WBLB7 VDD VSS rf_wdrv
Xwdrv8 WDQ8 WEND WBL8 WBLB8 VDD VSS rf_wdrv
Xwdrv9 WDQ9 WEND WBL9 WBLB9 VDD VSS rf_wdrv
Xwdrv10 WDQ10 WEND WBL10 WBLB10 VDD VSS rf_wdrv
Xwdrv11 WDQ11 WEND WBL11 WBLB11 VDD VSS rf_wdrv
Xwdrv12 WDQ12 WEND WBL12 WBLB12 VDD VSS rf_wdrv
Xwdrv13 WDQ13 WEND WBL13 WBLB13 VDD VSS rf_wdrv
Xwdrv14 WDQ14 WEND WBL14 WBLB14 VDD VSS rf_wdrv
Xwdrv15 WDQ15 WEND WBL15 WBLB15 VDD VSS rf_wdrv
* The core: 16x16 cells and the read row (precharge, keeper, sense, RD latch and driver).
Xcore WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15 PRE_B RLE RD0 RD1 RD2 RD3 RD4 RD5 RD6 RD7 RD8 RD9 RD10 RD11 RD12 RD13 RD14 RD15 VDD VSS rf_core
.ends theta_port
