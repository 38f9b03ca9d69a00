* Leaf cells for the block decks. An xschem leaf netlist keeps its .subckt line as a comment
* (**.subckt), so each is wrapped here with the same port order; rf_dec is included as written.
.subckt rf_bitcell WBL WBLB WWL RBL RWL VDD VSS
.include ../../../cells/rf_bitcell.spice
.ends rf_bitcell
.subckt rf_rcol RBL PRE_B RLE RLEQB RD VDD VSS
.include ../../../cells/rf_rcol.spice
.ends rf_rcol
.subckt rf_rrep RBLR PRE_B RLE RLEQB VDD VSS
.include ../../../cells/rf_rrep.spice
.ends rf_rrep
.subckt rf_repcell RBL RWL VDD VSS
.include ../../../cells/rf_repcell.spice
.ends rf_repcell
.subckt rf_predec A0 A1 EN P0 P1 P2 P3 VDD VSS
.include ../../../cells/rf_predec.spice
.ends rf_predec
.subckt rf_wlnor PA PB WL VDD VSS
.include ../../../cells/rf_wlnor.spice
.ends rf_wlnor
.subckt rf_wdrv D WEND WBL WBLB VDD VSS
.include ../../../cells/rf_wdrv.spice
.ends rf_wdrv
.include ../../../cells/rf_dec.spice
