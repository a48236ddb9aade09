* tload: TEST-mode load, 2 kohm to VSS
.subckt tload TLOAD VSS
* 2.00 kohm at tt; 1 um wide keeps 0.18 mA at 0.35 V under 0.2 mA/um
xr1 TLOAD VSS VSS sky130_fd_pr__res_high_po w=1.0 l=5.0
.ends tload
