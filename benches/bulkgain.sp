bulkgain: PCE of the macro against the same bridge with tied wells, each with its own match
.include circuits/rectcore.sp
.include circuits/rectcore_tied.sp
.include circuits/pgood.sp
.include circuits/gisbulkrect.sp
.include benches/board.inc
.include benches/match.inc
.include benches/match_tied.inc

.param pin_dbm=-7 rload=2k
venv env 0 pwl(0 0 10n 1)

* the macro
xboard env rfp_m rfn_m vs vport board pin_dbm={pin_dbm} lb={lb} cb={cb} lm={lm} csh={csh}
vpinp rfp_m RFP 0
vpinn rfn_m RFN 0
xdut RFP RFN RFPB RFNB VOUT 0 TEST PGOOD TB_PWP TB_PWN TB_NWP TB_NWN TB_VOUT gisbulkrect
vtest TEST 0 0
cst VOUT 0 20p
rl VOUT 0 {rload}
cpg PGOOD 0 50f

* tied-well reference, with the macro's clamp and detector on its storage
xboardt env rfpt_m rfnt_m vst vportt board pin_dbm={pin_dbm} lb={lb_tied} cb={cb_tied} lm={lm_tied} csh={csh_tied}
vpinpt rfpt_m RFPT 0
vpinnt rfnt_m RFNT 0
xref RFPT RFNT RFPBT RFNBT VOUTT 0 rectcore_tied
xclt VOUTT 0 clamp
xdett VOUTT 0 PGOODT pgood
cstt VOUTT 0 20p
rlt VOUTT 0 {rload}
cpgt PGOODT 0 50f

.control
save vs vport vpinp#branch vpinn#branch RFP RFN VOUT vst vportt vpinpt#branch vpinnt#branch RFPT RFNT VOUTT
save RFPB RFNB xdut.pwp xdut.pwn xdut.nwp xdut.nwn RFPBT RFNBT
tran 5p 1200n 1000n 20p uic

* bridge junctions over the settled window (the run keeps 1000 to 1200 ns), before vout is reused below
* macro, as in pce: p-well over its drain or VSS, drain or VOUT over its n-well
let fwd_p = max(vecmax(xdut.pwp - rfpb), vecmax(xdut.pwn - rfnb))
let fwd_s = max(vecmax(xdut.pwp), vecmax(xdut.pwn))
let fwd_np = max(vecmax(rfpb - xdut.nwp), vecmax(rfnb - xdut.nwn))
let fwd_ns = max(vecmax(vout - xdut.nwp), vecmax(vout - xdut.nwn))
let vfwd = max(max(fwd_p, fwd_s), max(fwd_np, fwd_ns))
* tied bridge: p-wells on VSS and n-wells on VOUTT, so a bridge node below VSS or above VOUTT
let fwdt_p = max(-vecmin(rfpbt), -vecmin(rfnbt))
let fwdt_n = max(vecmax(rfpbt - voutt), vecmax(rfnbt - voutt))
let vfwdt = max(fwdt_p, fwdt_n)
echo "vfwd_max_v = $&vfwd"
echo "vfwd_tied_max_v = $&vfwdt"

* settled records for model/power.py and model/match.py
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
setplot tran1

* the reference, under the macro's column names
let vs = vst
let vport = vportt
let iport = (vst - vportt)/50
let vout = voutt
linearize vs vport iport vout
wrdata record_tied.txt vs vport iport vout
setplot tran1
let rfp = rfpt
let rfn = rfnt
let ipinp = vpinpt#branch
let ipinn = vpinnt#branch
linearize rfp rfn ipinp ipinn
wrdata pins_tied.txt rfp rfn ipinp ipinn
.endc
.end
