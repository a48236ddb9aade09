* rectcore: coupling capacitors, bridge and well switches, with estimated wire loads
.subckt rectcore RFP RFN RFPB RFNB VOUT VSS PWP PWN NWP NWN
xcc RFP RFN RFPB RFNB ccouple
xbr RFPB RFNB VOUT VSS PWP PWN NWP NWN bridge
xsw RFPB RFNB VOUT VSS PWP PWN NWP NWN wellsw

* wire loads
* MIM bottom plates over field
cwrfp RFP VSS 60f
cwrfn RFN VSS 60f
* bridge nodes: top plates, bridge drains and the switch sources
cwrfpb RFPB VSS 25f
cwrfnb RFNB VSS 25f
* two pocket junctions a p-well (bridge and switch pockets) against the deep n-well at VOUT
cwpwp PWP VOUT 40f
cwpwn PWN VOUT 40f
* n-wells of the bridge PMOS and its switches against the substrate
cwnwp NWP VSS 40f
cwnwn NWN VSS 40f
* deep n-well floors and VOUT metal
cwvout VOUT VSS 80f
.ends rectcore
