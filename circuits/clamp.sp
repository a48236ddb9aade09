* clamp: shunt clamp on VOUT, knee near 1.35 V at ss_cold
.subckt clamp VOUT VSS

* gate drive
* The sense PMOS takes its gate from a tap 0.4 of the way up the resistor, so GATE moves about
* 1.7 times as fast as VOUT above the knee and sits near VSS below it.
* Two 0.5 um fingers at L 4 run at a high current density, where the knee moves about 150 mV from
* ss_cold to ff_hot against 255 mV for the old 30/1 diode.
xd GATE TAP VOUT VOUT sky130_fd_pr__pfet_01v8 w=1 l=4 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16
* 2.8 Mohm in all, 1.7 above the tap and 1.1 below, so the branch draws about 80 nA at
* 1.0 V at ff_hot.
xra GATE TAP VSS sky130_fd_pr__res_high_po w=0.35 l=1800
xrb TAP VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1200

* The sense PMOS is far too weak to lift the gate on a 10 ns step, so a small capacitor
* kicks it. A larger one holds VOUT down during the -7 dBm power-up, because the gate then
* discharges through 2.8 Mohm for microseconds. The top plate is on GATE, so the bottom
* plate's parasitic lands on VOUT.
xcf GATE VOUT sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF

* shunt
* L 0.3 leaks far less than L 0.15 at 1.0 V at ff_hot. Five 32 um fingers are enough for the
* release at ss_cold and keep the gate at half the old area, so the kick moves it further.
xm VOUT GATE VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=0.3 nf=5 ad=27.84 as=27.84 pd=193.74 ps=193.74
.ends clamp
