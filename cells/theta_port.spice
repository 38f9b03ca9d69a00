* theta_port: the Theta-port macro, 16 words x 16 bits, one write and one read port (SPICE above the leaf cells).
* Pins as the plan's interface: CLK; WE, WA[3:0], WD[15:0] registered at CLK rise; RE, RA[3:0] latched while
* CLK is low; RD[15:0] out; VDD, VSS. The leaf cells come from their xschem netlists; the logic from
* cells/rf_logic.spice (kit cells); the array and read row from cells/rf_core.spice; the decoders from cells/rf_dec.spice.
.include rf_logic.spice
.include rf_dec.spice
.include rf_core.spice

.subckt theta_port CLK WE WA0 WA1 WA2 WA3 WD0 WD1 WD2 WD3 WD4 WD5 WD6 WD7 WD8 WD9 WD10 WD11 WD12 WD13 WD14 WD15 RE RA0 RA1 RA2 RA3 RD0 RD1 RD2 RD3 RD4 RD5 RD6 RD7 RD8 RD9 RD10 RD11 RD12 RD13 RD14 RD15 VDD VSS
* Logic: write flops, read latches, phase generator (PRE_B, REN, RLE, WEN, WEND).
Xlogic CLK WE WA0 WA1 WA2 WA3 WD0 WD1 WD2 WD3 WD4 WD5 WD6 WD7 WD8 WD9 WD10 WD11 WD12 WD13 WD14 WD15 RE RA0 RA1 RA2 RA3 WAQ0 WAQ1 WAQ2 WAQ3 WDQ0 WDQ1 WDQ2 WDQ3 WDQ4 WDQ5 WDQ6 WDQ7 WDQ8 WDQ9 WDQ10 WDQ11 WDQ12 WDQ13 WDQ14 WDQ15 WEN WEND RAQ0 RAQ1 RAQ2 RAQ3 REN RLE PRE_B VDD VSS rf_logic
* Write decoder: WAQ and the write pulse WEN open one WWL.
Xwdec WAQ0 WAQ1 WAQ2 WAQ3 WEN WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 VDD VSS rf_dec
* Read decoder: RAQ (decoded while CLK is low) and REN open one RWL.
Xrdec RAQ0 RAQ1 RAQ2 RAQ3 REN RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDD VSS rf_dec
* Write drivers, one a column: WBL = WDQ, WBLB = !WDQ while WEND; both high otherwise.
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
