* pgcmp: divider, current-mode comparator and PGOOD driver
.subckt pgcmp VOUT VSS VBP READY PGOOD

* divider, 0.25 uA at 0.8 V
xrt1 VOUT NT1 VSS sky130_fd_pr__res_high_po w=0.35 l=428
xrt2 NT1 TAP VSS sky130_fd_pr__res_high_po w=0.35 l=428
xrb1 TAP NB1 VSS sky130_fd_pr__res_high_po w=0.35 l=470
xrb2 NB1 NB2 VSS sky130_fd_pr__res_high_po w=0.35 l=470
xrb3 NB2 NB3 VSS sky130_fd_pr__res_high_po w=0.35 l=470
xrb4 NB3 HYST VSS sky130_fd_pr__res_high_po w=0.35 l=470
xrb5 HYST VSS VSS sky130_fd_pr__res_high_po w=0.35 l=245 $ sets the hysteresis

* Shorting the bottom segment while PGOOD is low raises the trip point.
xmh HYST PGOODB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ well below xrb5

* comparator
xmc1 CMP VBP VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copies of xmp1
xmc2 CMP VBP VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmc3 CMP TAP CS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copies of the xmn2 diode
xmc4 CMP TAP CS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The source drop is 3.4 times the reference's PTAT step, which cancels most of the VGS drift with temperature.
xrs1 CS NS1 VSS sky130_fd_pr__res_high_po w=0.35 l=400
xrs2 NS1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=400

* gate with READY and drive
xmi1 ABOVE CMP VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi2 ABOVE CMP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmg1 PGOODB ABOVE VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmg2 PGOODB READY VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmg3 PGOODB ABOVE NG VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stacked pair at twice the width
xmg4 NG READY VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmd1 PGOOD PGOODB VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 50 fF in a few ns
xmd2 PGOOD PGOODB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pgcmp
