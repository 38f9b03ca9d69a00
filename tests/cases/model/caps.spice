* A hand-written core for model/loads.py: RBL0 carries 10 fF to VSS, 2 fF to RWL0 and 0.5 fF to RBL1 (12.5 fF);
* RBL1 carries 3 fF and that 0.5 fF (3.5 fF); a capacitor outside rf_core does not count.
.subckt rf_core RBL0 RBL1 RWL0 VSS
C1 RBL0 VSS 10f
C2 RWL0 rbl0 2e-15
Cc RBL0 RBL1 0.5f
C3 rbl1 VSS 3.0e-15
.ends rf_core
.subckt other RBL0 VSS
C9 RBL0 VSS 100f
.ends other
