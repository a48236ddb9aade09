* testgate: TEST-mode load gate and test-bus transmission gates
.subckt testgate TEST VOUT VSS PWP PWN NWP NWN TLOAD TB_PWP TB_PWN TB_NWP TB_NWN TB_VOUT

* TEST inverter, from VOUT
* L 0.5 keeps the off device's leakage out of the idle drain
xbp TESTB TEST VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbn TESTB TEST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* load gate to the 2 kohm test load
* The NMOS takes TEST itself, because VOUT is only 0.3 to 0.45 V at -7 dBm into the test load.
xln TLOAD TEST VOUT VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9 $ 50 ohm at VOUT 0.4 V, 2.5% of the load
xlp TLOAD TESTB VOUT VOUT sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ 160 ohm with the NMOS at VOUT 1.2 V, where the NMOS alone runs out of drive

* VOUT read gate
xrn TB_VOUT TEST VOUT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reader draws under 1 nA
xrp TB_VOUT TESTB VOUT VOUT sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reader draws under 1 nA

* p-well gates
* The NMOS sits in the well's own pocket. Its gate swings between VOUT and the well, so it
* stays off when the well is pulled below VSS. The inverter's NMOS is long because it
* fights the PMOS in TEST once the well is a threshold below VSS.
xgpp GPWP TESTB VOUT VOUT sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wins over xgnp
xgnp GPWP TESTB PWP PWP sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, see above
xtnp TB_PWP GPWP PWP PWP sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reader draws under 1 nA
xtpp TB_PWP TESTB PWP VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the well is never above VSS

xgpn GPWN TESTB VOUT VOUT sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wins over xgnn
xgnn GPWN TESTB PWN PWN sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, see above
xtnn TB_PWN GPWN PWN PWN sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reader draws under 1 nA
xtpn TB_PWN TESTB PWN VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the well is never above VSS

* n-well gates
* The PMOS sits in the well itself and its gate swings between the well and VSS.
* The inverter takes TEST directly, so its PMOS is off in TEST even with the well above VOUT.
* A reader still at 0 V when TEST rises would pull a 30 fF well far under VOUT through a
* strong gate and forward-bias the bridge PMOS. The read is therefore one long PMOS and no
* NMOS (the well never goes below VOUT): in saturation it passes at most about 0.3 uA,
* which the well switches supply, so a 10 pF reader charges slowly.
xgpnp GNWP TEST NWP NWP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the gate at the well
xgnnp GNWP TEST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ leakage only
xtpnp TB_NWP GNWP NWP NWP sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 0.3 uA into a reader at 0 V, see above

xgpnn GNWN TEST NWN NWN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the gate at the well
xgnnn GNWN TEST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ leakage only
xtpnn TB_NWN GNWN NWN NWN sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 0.3 uA into a reader at 0 V, see above
.ends testgate
