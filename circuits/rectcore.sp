* rectcore: coupling capacitors, bridge and well switches, with estimated wire loads
.subckt rectcore RFP RFN RFPB RFNB VOUT VSS PWP PWN NWP NWN
xcc RFP RFN RFPB RFNB ccouple
xbr RFPB RFNB VOUT VSS PWP PWN NWP NWN bridge
xsw RFPB RFNB VOUT VSS PWP PWN NWP NWN wellsw

* wire loads between cells; the drawn bridge and well switches carry their own
* MIM bottom plates over field, two 31 um squares of metal3 (12.4 aF/um2, 41 aF/um) and the pin run
cwrfp RFP VSS 40f
cwrfn RFN VSS 40f
* MIM top plates and the 10 mA runs from the plates to the bridge and the switches
cwrfpb RFPB VSS 12f
cwrfnb RFNB VSS 12f
* ties between the bridge's pockets and n-wells and the switches'
cwpwp PWP VSS 3f
cwpwn PWN VSS 3f
cwnwp NWP VSS 3f
cwnwn NWN VSS 3f
* VOUT metal to the clamp, the test gates and the detector
cwvout VOUT VSS 40f
.ends rectcore
