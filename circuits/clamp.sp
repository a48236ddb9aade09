* clamp: shunt clamp on VOUT, knee near 1.45 V
.subckt clamp VOUT VSS

* gate drive
* L 1 rather than 0.5 because the longer PMOS has a higher threshold and less DIBL, which halves
* the light-load current at ff_hot for the same knee at tt. Its gate area couples GATE to the
* n-well at VOUT like the kick capacitor, so it is not made longer.
xd GATE GATE VOUT VOUT sky130_fd_pr__pfet_01v8 w=30 l=1 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16 $ wide enough to charge the shunt gate on a fast step
xr GATE VSS VSS sky130_fd_pr__res_high_po w=0.35 l=500 $ 460 kohm, 1 uA in the diode at the knee

* The gate settles through the resistor far slower than a 10 ns envelope
* edge, so a small capacitor kicks the gate on fast steps. It is kept small because it also
* turns the shunt on during a slow power-up ramp. The top plate is on GATE, so the bottom
* plate's parasitic lands on VOUT.
xcf GATE VOUT sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF

* shunt
* 600 um still sinks 1.7 mA at 1.71 V at ss_cold. A wider shunt only leaks more at 1.0 V and
* gives the diode more gate charge to move on a step.
xm VOUT GATE VSS VSS sky130_fd_pr__nfet_01v8 w=600 l=0.15 nf=60 ad=99 as=101.9 pd=619.8 ps=640.38
.ends clamp
