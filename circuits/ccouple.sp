* ccouple: RF coupling capacitors, top plate on the bridge side
.subckt ccouple RFP RFN RFPB RFNB
* 2 x 30 x 30 um a side, about 3.7 pF, 47 ohm at 915 MHz against a 2 to 3 kohm core
xcp1 RFPB RFP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcp2 RFPB RFP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcn1 RFNB RFN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcn2 RFNB RFN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends ccouple
