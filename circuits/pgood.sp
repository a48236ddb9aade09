* pgood: power-good detector level
.subckt pgood VOUT VSS PGOOD
* VG and VGL are joined here; refloop opens the loop between them
xref VOUT VSS VREF VG VG READY PON pgref
xcmp VOUT VSS VREF VG READY PON PGOOD pgcmp

* wire loads
cw1 VREF VSS 3f
cw2 VG VSS 3f
cw3 READY VSS 2f
cw4 PON VSS 2f
.ends pgood
