* pgood: power-good detector level
.subckt pgood VOUT VSS PGOOD
* VLOOP is the mirror gate, brought out so that the loop can be opened in a testbench
xref VOUT VSS VBP VREF VREF READY pgref
xcmp VOUT VSS VBP READY PGOOD pgcmp

* wire loads
cw1 VBP VSS 3f
cw2 VREF VSS 2f
cw3 READY VSS 2f
.ends pgood
