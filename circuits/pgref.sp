* pgref: reference for the power-good detector
* VREF = a*N2 + (1-a)*P2 with a = RB/(RA+RB). N2 is an NMOS VGS stacked on the core's
* dVGS (S2), P2 adds a second dVGS, so VREF holds VGS and two dVGS steps in the ratio that
* flattens it over the corners. It depends on the branch current only through logarithms.
.subckt pgref VOUT VSS VREF VG VGL READY PON

* core: NMOS beta multiplier, K = 16, about 170 nA a branch at tt
* Gates on VG and X are kept small, because near its operating point the loop settles with their
* capacitance times nUT over the branch current.
* VGL is the gate of xm2, joined to VG at the level and brought out so that refloop can open the loop
* PMOS mirror as self-cascodes, so the copies see the same drain voltage as the diode
xpda PA X VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ 12.5 x 1 um; at L = 0.5 um the copies' output conductance moved the bias, and refmin read 0.85 V at tt
xpdb X X PA VOUT sky130_fd_pr__pfet_01v8_lvt w=12.5 l=0.35 m=2 mult=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
xpca PB X VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
xpcb VG X PB VOUT sky130_fd_pr__pfet_01v8_lvt w=12.5 l=0.35 m=2 mult=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
xm1 VG VG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of VG, 2 x 1 um; the comparator's tails use the same unit
xnc2 X VG Y VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ native cascode holds the drain of xm2 near VG
xm2 Y VGL S2 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=16 mult=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr1 S2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=261 $ 261 kohm, since the narrower unit raises S2 by 4%; S2/R1 is the branch current read by the benches

* second dVGS step stacked on S2 (bulks at their sources), and the divider that forms VREF
xpfa PD2 X VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
xpfb N2 X PD2 VOUT sky130_fd_pr__pfet_01v8_lvt w=12.5 l=0.35 m=2 mult=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
xb2 N2 N2 S2 S2 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcc2 VOUT N2 Q2 VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xc2 Q2 N2 P2 P2 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=16 mult=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2 P2 VG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xra N2 VREF VSS sky130_fd_pr__res_high_po w=0.35 l=1030 $ 1.03 Mohm
xrb VREF P2 VSS sky130_fd_pr__res_high_po w=0.35 l=1970 $ 1.97 Mohm, a tap of 0.657

* start-up kick
* PON is held up by a native current source and lifted with VOUT through xcpon, and is pulled
* down once VG conducts. While it is high, xkv drives VG from PON and xkx pulls the PMOS gate X
* down. Both are natives so that the kick works at VOUT = 0.5 V at ss_cold.
xpon VOUT PON PON VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcpon VOUT PON sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xponn PON VG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xkv VOUT PON VG VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkx X PON VSS VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 x 2 um; at 1 x 4 um the reference settled 77 ns later at ss_cold

* READY: a current comparison of S2 against a replica dVGS. QA carries 6 copy units and QB
* one, so KR rises once S2 exceeds nUT ln 6, about 65% of its settled value.
xqfa QA X VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=1 m=6 mult=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqa QA QA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqfb KR X VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqb KR QA S2 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkrl KR PON VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr1p KRB KR VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr1n KRB KR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* KR must hold while a small copy of the branch current charges RD, which takes a few hundred ns
* after PON falls, because the kick overshoots by up to 2.3x and the loop then settles within
* about 270 ns.
* Below about 0.45 V at ss_cold leakage can lift KR with no branch current at all, so both
* resets of RD are natives, which still conduct with the gate drive left at those levels.
xdc RD X VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ small, so RD charges slowly even while the kick overdrives X
xdr1 RD KRB VSS VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdr2 RD PON VSS VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcrd RD VSS sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 $ sets the delay; a smaller xdc would source less than the resets of RD leak at ss_cold
xd1p RDB RD VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd1n RDB RD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* READY = NOR(RDB, PON)
xr2p RM RDB VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xr3p READY PON RM VOUT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xr2n READY RDB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr3n READY PON VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr4n READY PON VSS VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds READY at VSS while the logic is short of supply
.ends pgref
