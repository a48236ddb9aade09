pce: efficiency at -7 dBm into 2 kohm, settled from a discharged start
.include circuits/rectcore.sp
.include circuits/pgood.sp
.include circuits/gisbulkrect.sp
.include benches/board.inc
.include benches/match.inc

.param pin_dbm=-7 rload=2k
venv env 0 pwl(0 0 10n 1)
xboard env rfp_m rfn_m vs vport board pin_dbm={pin_dbm} lb={lb} cb={cb} lm={lm} csh={csh}

* pin current sense, for the core's admittance
vpinp rfp_m RFP 0
vpinn rfn_m RFN 0

xdut RFP RFN RFPB RFNB VOUT 0 TEST PGOOD TB_PWP TB_PWN TB_NWP TB_NWN TB_VOUT gisbulkrect
vtest TEST 0 0

* application: storage and load
cst VOUT 0 20p
rl VOUT 0 {rload}

* next stages and the open test bus
cpg PGOOD 0 50f
rtb1 TB_PWP 0 10g
rtb2 TB_PWN 0 10g
rtb3 TB_NWP 0 10g
rtb4 TB_NWN 0 10g
rtb5 TB_VOUT 0 10g

.control
save vs vport vpinp#branch vpinn#branch RFP RFN VOUT RFPB RFNB xdut.pwp xdut.pwn xdut.nwp xdut.nwn
tran 5p 1200n 1000n 20p uic

* settled record for model/power.py
let iport = (vs - vport)/50
linearize vs vport iport vout
set wr_singlescale
set wr_vecnames
wrdata record.txt vs vport iport vout
setplot tran1
let ipinp = vpinp#branch
let ipinn = vpinn#branch
linearize rfp rfn ipinp ipinn
wrdata pins.txt rfp rfn ipinp ipinn
setplot tran1
linearize rfpb rfnb vout
wrdata bridge.txt rfpb rfnb vout
setplot tran1

* bridge junctions: p-well over its drain or VSS, drain or VOUT over its n-well
let fwd_p = max(vecmax(xdut.pwp - rfpb), vecmax(xdut.pwn - rfnb))
let fwd_s = max(vecmax(xdut.pwp), vecmax(xdut.pwn))
let fwd_np = max(vecmax(rfpb - xdut.nwp), vecmax(rfnb - xdut.nwn))
let fwd_ns = max(vecmax(vout - xdut.nwp), vecmax(vout - xdut.nwn))
let vfwd = max(max(fwd_p, fwd_s), max(fwd_np, fwd_ns))
let vdiff = vecmax(rfpb - rfnb)
let vdrop_p = max(vecmax(rfpb - vout), vecmax(rfnb - vout))
let vdrop_n = -min(vecmin(rfpb), vecmin(rfnb))
echo "vfwd_max_v = $&vfwd"
echo "vfwd_pwell_drain_v = $&fwd_p"
echo "vfwd_pwell_vss_v = $&fwd_s"
echo "vfwd_drain_nwell_v = $&fwd_np"
echo "vfwd_vout_nwell_v = $&fwd_ns"
echo "vdiff_pk_v = $&vdiff"
echo "vcrest_over_vout_v = $&vdrop_p"
echo "vlow_under_vss_v = $&vdrop_n"
.endc
.end
