* pgref: self-biased reference for the power-good detector
.subckt pgref VOUT VSS VBP VREF VLOOP READY

* beta multiplier, about 100 nA a branch at tt
xmp1 VBP VBP VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide for headroom at ss_cold
xmp2a VREF VBP NR VOUT sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four units for k = 4
xmp2b VREF VBP NR VOUT sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp2c VREF VBP NR VOUT sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp2d VREF VBP NR VOUT sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn1 NC VLOOP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of xmn2
xmn2 VREF VREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak inversion at 100 nA
xmn3 VBP VLOOP NC VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode holds xmn1 near 0.1 V

* PTAT resistor, 480 kohm
xr1 VOUT NR1 VSS sky130_fd_pr__res_high_po w=0.35 l=117
xr2 NR1 NR2 VSS sky130_fd_pr__res_high_po w=0.35 l=117
xr3 NR2 NR3 VSS sky130_fd_pr__res_high_po w=0.35 l=117
xr4 NR3 NR VSS sky130_fd_pr__res_high_po w=0.35 l=117

* start-up
* RUN is held low from the zero state and pulled up by a branch copy once the loop runs.
xmu1 RUN VBP VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one branch current
xmu2 RUN VREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half a branch when settled, twice the copy while starting
xmu3 RUN VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ leak for the zero state
xmu4 START RUN VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trips with RUN close to VOUT
xmu5 START RUN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms1 VBP START VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ kick, off once RUN is high

* ready
xmr1 RDLY VBP VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one branch current
xmr2 RDLY START VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ reset while starting
xcr RDLY VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 32 fF
xmr3 RDYB RDLY VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmr4 RDYB RDLY VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmr5 READY RDYB VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmr6 READY RDYB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends pgref
