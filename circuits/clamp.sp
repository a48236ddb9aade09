* clamp: shunt clamp on VOUT, knee near 1.45 V
.subckt clamp VOUT VSS

* gate drive
xd GATE GATE VOUT VOUT sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ with the shunt threshold sets the knee, 0.09 uA at VOUT 0.8 V (tt)
xr GATE VSS VSS sky130_fd_pr__res_high_po w=0.35 l=330 $ 300 kohm, 2 uA in the diode at the knee

* The gate settles in about 0.7 us through the resistor, far slower than a 10 ns envelope
* edge, so a small capacitor kicks the gate on fast steps. It is kept small because it also
* turns the shunt on during a slow power-up ramp (about 2 uA at 2 mV/ns, tt).
xcf VOUT GATE sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, overshoot under 5 mV at a 1.7 mA step

* shunt
xm VOUT GATE VSS VSS sky130_fd_pr__nfet_01v8 w=1200 l=0.15 nf=120 ad=174 as=176.9 pd=1234.8 ps=1255.38 $ 1.7 mA at 1.66 V at ss_cold
.ends clamp
