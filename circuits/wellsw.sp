* wellsw: cross-coupled well switches, each well to the outer of its drain and rail
.subckt wellsw RFPB RFNB VOUT VSS PWP PWN NWP NWN

* p-wells to the lower of node and VSS
* 2 um at L 0.35: charges the 30 fF pocket within a quarter period once the node is a threshold below VSS
xsp1 PWP VSS RFPB PWP sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp2 PWP RFPB VSS PWP sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn1 PWN VSS RFNB PWN sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn2 PWN RFNB VSS PWN sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* n-wells to the higher of node and VOUT
* At -7 dBm the crest is only 0.35 to 0.45 V above VOUT, under the lvt threshold, so both
* switches work in weak inversion and the well settles where they balance. A lower well
* gives the conducting PMOS forward body bias, worth about 2 points of PCE per 100 mV at
* ss_cold, but forward-biases its drain junction. The 13:1 pair puts the well just inside
* the 0.3 V junction limit at ss_cold with the 160 um bridge PMOS, also once TEST connects
* the test load (tbentry, 1.5 mV below the limit; 12:1 went 0.2 mV over with the half-strip
* bridge). The wide one also holds the well in TEST with 0.3 V of drive.
xwp1 NWP VOUT RFPB NWP sky130_fd_pr__pfet_01v8_lvt w=13 l=0.35 nf=3 ad=2.86 as=2.86 pd=18.66 ps=18.66
xwp2 NWP RFPB VOUT NWP sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwn1 NWN VOUT RFNB NWN sky130_fd_pr__pfet_01v8_lvt w=13 l=0.35 nf=3 ad=2.86 as=2.86 pd=18.66 ps=18.66
xwn2 NWN RFNB VOUT NWN sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends wellsw
