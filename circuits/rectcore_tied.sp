* rectcore_tied: reference core for bulkgain, the same bridge with its wells on VSS and VOUT
.subckt rectcore_tied RFP RFN RFPB RFNB VOUT VSS
xcc RFP RFN RFPB RFNB ccouple
xbr RFPB RFNB VOUT VSS VSS VSS VOUT VOUT bridge

* wire loads, as in rectcore less the switch pockets
cwrfp RFP VSS 60f
cwrfn RFN VSS 60f
cwrfpb RFPB VSS 25f
cwrfnb RFNB VSS 25f
cwvout VOUT VSS 140f
.ends rectcore_tied
