* pgcmp: divider, comparator and PGOOD driver
.subckt pgcmp VOUT VSS VREF VG READY PON PGOOD

* divider, about 0.17 uA at 0.8 V: TAP = VOUT*RB/(RT+RB+RH), and RH is shorted while PGOOD
* is low, which raises the rising threshold. xct compensates the tap's capacitance to VSS and
* over-compensates a little, so that TAP leads on a fast fall. A larger MIM also leaves TAP high
* for about a microsecond after a fast rise, and a short burst then ends with PGOOD falling late.
xrt VOUT TAP VSS sky130_fd_pr__res_high_po w=0.35 l=2170 $ 2.17 Mohm
xrb TAP NH VSS sky130_fd_pr__res_high_po w=0.35 l=2350 $ 2.35 Mohm
xrh NH VSS VSS sky130_fd_pr__res_high_po w=0.35 l=250 $ 0.25 Mohm, sets the hysteresis
xmh NH PGOODB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xct VOUT TAP sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5

* stage 1: native pair at VREF's level, resistive loads, tail mirrored from VG
* ST1 reads the tail current for refmin (drop on RT1)
* Tail units are 2 x 1 um like xm1 in pgref, since every gate on VG slows the reference's start-up.
xn1a D1A TAP CS1 VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn1b D1B VREF CS1 VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrl1a VOUT D1A VSS sky130_fd_pr__res_high_po w=0.35 l=321 $ 300 kohm
xrl1b VOUT D1B VSS sky130_fd_pr__res_high_po w=0.35 l=321
xc1 CS1 VG CT1 VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ native cascode holds the tail's drain near VG
xt1 CT1 VG ST1 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 units, so stage 1 settles in 4 ns at ss_cold
xrt1 ST1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=21.5 $ 20 kohm

* stage 2: lvt pair on stage 1's outputs, PMOS diode loads, mirrored push-pull output
* CMP is high while TAP is above VREF
* The tail runs at one unit while PGOOD is low, because a part held just below its rising threshold
* would otherwise draw the output branch's class-A current for as long as it sits there. Only the
* falling edge is fast, and it always starts with PGOOD high.
xn2a D2A D1B CS2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2b D2B D1A CS2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt2 CS2 VG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 unit, enough for the slow rising edge
xs2 CS2 PGOOD T2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt2s T2 VG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=1 m=2 mult=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5 units more while PGOOD is high; with 1 unit the last fall came 8 mV lower at ss_cold
xp2a D2A D2A VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2b D2B D2B VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3a CMP D2A VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 6:1, so CMP slews in 4 ns at ss_cold
xp3b D3 D2B VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn3a D3 D3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbst CS2 D3 T3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ copy of xn3a, so the tail grows with the pull-down on a fall
xs3 T3 PGOOD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off while PGOOD is low, where the fold takes the whole tail and the copy would run away
xn3b CMP D3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.75 l=1 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ 7:1 from D2B, a little above the PMOS side, so CMP trips early on a fall
xlk CMP VSS VSS VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few nA, so a starved stage 2 reads low

* PGOOD = NOR(CMPB, READYB): the falling path is one inverter and a parallel pull-down.
* lvt NMOS are drawn at L = 0.5 um, where they are strongest at low gate drive.
xi1p CMPB CMP VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ strong, so CMPB rises early on a falling CMP
xi1n CMPB CMP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak for the same reason
xr1p READYB READY VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr1n READYB READY VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo1p NO CMPB VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xo2p PGOOD READYB NO VOUT sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xo1n PGOOD CMPB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xo2n PGOOD READYB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd3 PGOOD PON VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the zero-state node holds PGOOD low
xh1p PGOODB PGOOD VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh1n PGOODB PGOOD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pull-down with no supply
* With VOUT below about 0.1 V every gate is near VSS, and at ff_hot the NOR's PMOS leak more than
* its NMOS, so PGOOD drifts above VOUT/2. The native conducts at VGS = 0 and holds PGOOD near VSS.
* The NOR's PMOS are drawn at L = 1 um (higher threshold) so that a native of 1 x 4 um can win, and
* the native then costs 1 to 9 nA while PGOOD is high.
xlow PGOOD VSS VSS VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pgcmp
