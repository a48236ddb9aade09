* rectcore_tied: reference core for bulkgain, the same bridge with its wells on VSS and VOUT
.subckt rectcore_tied RFP RFN RFPB RFNB VOUT VSS
xcc RFP RFN RFPB RFNB ccouple
xbr RFPB RFNB VOUT VSS VSS VSS VOUT VOUT bridge

* wire loads between cells, as in rectcore less the switches
cwrfp RFP VSS 8f
cwrfn RFN VSS 8f
cwrfpb RFPB VSS 7f
cwrfnb RFNB VSS 7f
cwvout VOUT VSS 40f
.ends rectcore_tied
