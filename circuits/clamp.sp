* clamp: shunt clamp on VOUT, knee near 1.45 V
.subckt clamp VOUT VSS

* gate drive
* L 1 rather than 0.5 because the longer PMOS has a higher threshold and less DIBL, which halves
* the light-load current at ff_hot for the same knee at tt. Its gate area couples GATE to the
* n-well at VOUT like the kick capacitor, so it is not made longer.
xd GATE GATE VOUT VOUT sky130_fd_pr__pfet_01v8 w=30 l=1 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16 $ wide enough to charge the shunt gate on a fast step
* 2.8 Mohm, so the branch draws about 0.1 uA at 1.0 V at ff_hot. At 460 kohm it drew 0.45 of
* the clamp's 0.56 uA there and left nothing for a stronger shunt.
xr GATE VSS VSS sky130_fd_pr__res_high_po w=0.35 l=3000

* The gate settles through the resistor far slower than a 10 ns envelope
* edge, so a small capacitor kicks the gate on fast steps. It is kept small because it also
* turns the shunt on during a slow power-up ramp. The top plate is on GATE, so the bottom
* plate's parasitic lands on VOUT.
xcf GATE VOUT sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF

* shunt
* L 0.3 leaks far less than L 0.15 at 1.0 V at ff_hot for the same knee. The gate area is kept
* near 100 um2 because a longer, larger gate on 2.8 Mohm was too slow to follow the TEST release.
* Ten 32 um fingers, each gate contacted at both ends, keep the gate's RC far below the 10 ns edge.
xm VOUT GATE VSS VSS sky130_fd_pr__nfet_01v8 w=320 l=0.3 nf=10 ad=46.4 as=55.68 pd=322.9 ps=387.48
.ends clamp
