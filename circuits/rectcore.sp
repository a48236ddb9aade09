* rectcore: coupling capacitors, bridge and well switches, with estimated wire loads
.subckt rectcore RFP RFN RFPB RFNB VOUT VSS PWP PWN NWP NWN
xcc RFP RFN RFPB RFNB ccouple
xbr RFPB RFNB VOUT VSS PWP PWN NWP NWN bridge
xsw RFPB RFNB VOUT VSS PWP PWN NWP NWN wellsw

* wire loads between cells; the drawn capacitors, bridge and well switches carry their own
* pin runs to the MIM bottom plates
cwrfp RFP VSS 8f
cwrfn RFN VSS 8f
* 10 mA runs from the MIM top plates to the bridge and the switches
cwrfpb RFPB VSS 7f
cwrfnb RFNB VSS 7f
* ties between the bridge's pockets and n-wells and the switches'
cwpwp PWP VSS 3f
cwpwn PWN VSS 3f
cwnwp NWP VSS 3f
cwnwn NWN VSS 3f
* VOUT metal to the clamp, the test gates and the detector
cwvout VOUT VSS 40f
.ends rectcore
