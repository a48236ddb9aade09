tbentry: TEST raised with RF on and a settled store, every reader starting at 0 V
.include circuits/rectcore.sp
.include circuits/pgood.sp
.include circuits/gisbulkrect.sp
.include benches/board.inc
.include benches/match.inc

.param pin_dbm=-7 ttest=1u
venv env 0 pwl(0 0 10n 1)
xboard env RFP RFN vs vport board pin_dbm={pin_dbm} lb={lb} cb={cb} lm={lm} csh={csh}

xdut RFP RFN RFPB RFNB VOUT 0 TEST PGOOD TB_PWP TB_PWN TB_NWP TB_NWN TB_VOUT gisbulkrect

* tester: TEST raised once VOUT has settled
vtest testsrc 0 pwl(0 0 {ttest} 0 {ttest+10n} {vdd})
rtest testsrc TEST 1k

* readers
rtb1 TB_PWP 0 10g
ctb1 TB_PWP 0 10p
rtb2 TB_PWN 0 10g
ctb2 TB_PWN 0 10p
rtb3 TB_NWP 0 10g
ctb3 TB_NWP 0 10p
rtb4 TB_NWN 0 10g
ctb4 TB_NWN 0 10p
rtb5 TB_VOUT 0 10g
ctb5 TB_VOUT 0 10p

* application
cst VOUT 0 20p
rl VOUT 0 20k
cpg PGOOD 0 50f

* The readers start discharged, as on a tester that raises TEST on a powered part.
.ic v(VOUT)=0 v(TB_PWP)=0 v(TB_PWN)=0 v(TB_NWP)=0 v(TB_NWN)=0 v(TB_VOUT)=0

.control
save VOUT TEST RFPB RFNB TB_PWP TB_PWN TB_NWP TB_NWN TB_VOUT xdut.pwp xdut.pwn xdut.nwp xdut.nwn
tran 10p 2.5u 0 20p uic

let pwp = xdut.pwp
let pwn = xdut.pwn
let nwp = xdut.nwp
let nwn = xdut.nwn
linearize vout test rfpb rfnb pwp pwn nwp nwn tb_pwp tb_pwn tb_nwp tb_nwn tb_vout

* TEST edge, where it passes 0.18 V (10% of the tester's 1.8 V)
let t_edge = vecmin(time + 1*(test lt 0.18))
let before = time lt t_edge
let t_test_ns = 1e9*t_edge
echo "t_test_ns = $&t_test_ns"

* settling before the edge, 50 ns means within 1% of the last one
let last = (time ge t_edge - 50n) and before
let vset = mean(vout*last)/mean(last)
let t_settle = 0
let k = 0
while (k + 2)*50n < t_edge
  let win = (time ge k*50n) and (time lt (k + 1)*50n)
  if abs(mean(vout*win)/mean(win) - vset) > 0.01*vset
    let t_settle = (k + 1)*50n
  end
  let k = k + 1
end
let t_settle_ns = 1e9*t_settle
echo "VOUT settled at $&vset V, within 1% from $&t_settle_ns ns"

* entry transient
let nwell_under = vecmax(max(vout - nwp, vout - nwn) - 10*before)
echo "nwell_under_vout_v = $&nwell_under"
let entry = (time ge t_edge) and (time lt t_edge + 200n)
let vlow = vecmin(vout + 10*(1 - entry))
let droop = vset - vlow
echo "vout_droop_v = $&droop"

* bridge junctions from TEST's edge on, and before it
* Before the edge the figures belong to the start-up: the first RF periods charge the coupling
* capacitors and forward-bias the p-wells for about 10 ns (clamp_hi prints the same peak), and
* at -7 dBm a junction stays near 0.3 V for longer while the store charges.
let fwd = max(pwp - rfpb, pwn - rfnb)
let fwd = max(fwd, max(pwp, pwn))
let fwd = max(fwd, max(rfpb - nwp, rfnb - nwn))
let fwd = max(fwd, max(vout - nwp, vout - nwn))
let cold = time lt 30n
let starting = before and (time ge 30n)
let vfwd = vecmax(fwd*(1 - before) - 10*before)
let vfwd_start = vecmax(fwd*starting - 10*(1 - starting))
let vfwd_cold = vecmax(fwd*cold - 10*(1 - cold))
echo "vfwd_max_v = $&vfwd"
echo "vfwd_startup_v = $&vfwd_start"
echo "vfwd_coldstart_v = $&vfwd_cold"

* each junction's peak and when, before and after the edge
let pwp_rfpb = pwp - rfpb
let pwn_rfnb = pwn - rfnb
let rfpb_nwp = rfpb - nwp
let rfnb_nwn = rfnb - nwn
let vout_nwp = vout - nwp
let vout_nwn = vout - nwn
foreach name pwp_rfpb pwn_rfnb pwp pwn rfpb_nwp rfnb_nwn vout_nwp vout_nwn
  let wave = $name - 10*(1 - before)
  let peak_before = vecmax(wave)
  let t_before_ns = 1e9*vecmin(time + 1*(wave lt peak_before))
  let wave = $name - 10*before
  let peak_after = vecmax(wave)
  let t_after_ns = 1e9*vecmin(time + 1*(wave lt peak_after))
  echo "junction $name peaks at $&peak_before V at $&t_before_ns ns with TEST low, $&peak_after V at $&t_after_ns ns after"
end
.endc
.end
