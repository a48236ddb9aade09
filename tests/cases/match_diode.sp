match_diode: board into a diode rectifier beside a resistor, a load of known shape for model/match.py
.include benches/board.inc
.include benches/match.inc

.param pin_dbm=-7 rload=2k
venv env 0 pwl(0 0 10n 1)
xboard env rfp_m rfn_m vs vport board pin_dbm={pin_dbm} lb={lb} cb={cb} lm={lm} csh={csh}
vpinp rfp_m RFP 0
vpinn rfn_m RFN 0

* resistor and capacitance across the pins, diodes from each pin onto the store
rp RFP RFN 4k
cp RFP RFN 150f
d1 RFP VOUT dtest
d2 RFN VOUT dtest
cst VOUT 0 20p
rl VOUT 0 {rload}
.model dtest d is=1e-12 n=1.0 cjo=20f

.control
save vs vport vpinp#branch vpinn#branch RFP RFN VOUT
tran 5p 1200n 1000n 20p uic
set wr_singlescale
set wr_vecnames
let iport = (vs - vport)/50
linearize vs vport iport vout
wrdata record.txt vs vport iport vout
setplot tran1
let ipinp = vpinp#branch
let ipinn = vpinn#branch
linearize rfp rfn ipinp ipinn
wrdata pins.txt rfp rfn ipinp ipinn
.endc
.end
