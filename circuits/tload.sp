* tload: TEST-mode load, 2 kohm to VSS
.subckt tload TLOAD VSS
* 2.00 kohm at tt. TEST high at +5 dBm puts 0.6 to 0.7 mA through it, so it takes the
* kit's widest generator width, 5.73 um, which keeps 0.7 mA near 0.12 mA/um against the
* 0.2 mA/um rating. At l 34.0 it reads 1.999 kohm at tt in ngspice.
xr1 TLOAD VSS VSS sky130_fd_pr__res_high_po w=5.73 l=34.0
.ends tload
