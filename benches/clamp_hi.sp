clamp_hi: +5 dBm into 20 kohm from a discharged store, TEST low, then pulsed high once settled
.include circuits/rectcore.sp
.include circuits/pgood.sp
.include circuits/gisbulkrect.sp
.include benches/board.inc
.include benches/match.inc

.param pin_dbm=5 rload=20k tpulse=1.2u trelease=2u
venv env 0 pwl(0 0 10n 1)
xboard env RFP RFN vs vport board pin_dbm={pin_dbm} lb={lb} cb={cb} lm={lm} csh={csh}

xdut RFP RFN RFPB RFNB VOUT 0 TEST PGOOD TB_PWP TB_PWN TB_NWP TB_NWN TB_VOUT gisbulkrect

* The application's start-up runs with TEST low. Once VOUT has settled, the tester
* raises TEST and releases it with RF still on, which dumps the test load.
vtest testsrc 0 pwl(0 0 {tpulse} 0 {tpulse+10n} {vdd} {trelease} {vdd} {trelease+10n} 0)
rtest testsrc TEST 1k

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

.ic v(VOUT)=0

.control
save VOUT RFPB RFNB TEST PGOOD TB_PWP TB_PWN TB_NWP TB_NWN TB_VOUT
+ xdut.pwp xdut.pwn xdut.nwp xdut.nwn xdut.tload
+ xdut.xtest.testb xdut.xtest.gpwp xdut.xtest.gpwn xdut.xtest.gnwp xdut.xtest.gnwn
+ xdut.xclamp.gate
tran 10p 3u 0 20p uic

let pwp = xdut.pwp
let pwn = xdut.pwn
let nwp = xdut.nwp
let nwn = xdut.nwn
let tload = xdut.tload
let testb = xdut.xtest.testb
let gpwp = xdut.xtest.gpwp
let gpwn = xdut.xtest.gpwn
let gnwp = xdut.xtest.gnwp
let gnwn = xdut.xtest.gnwn
let gate = xdut.xclamp.gate

* peak storage voltage
let vmax = vecmax(vout)
echo "vout_max_v = $&vmax"

* device stress, one term for each terminal pair in use
* bridge
let s_br = max(vecmax(abs(rfpb - rfnb)), max(vecmax(abs(rfpb)), vecmax(abs(rfnb))))
let s_br = max(s_br, max(vecmax(abs(rfpb - vout)), vecmax(abs(rfnb - vout))))
* well switches
let s_sw = max(vecmax(abs(pwp)), vecmax(abs(pwn)))
let s_sw = max(s_sw, max(vecmax(abs(pwp - rfpb)), vecmax(abs(pwn - rfnb))))
let s_sw = max(s_sw, max(vecmax(abs(nwp - vout)), vecmax(abs(nwn - vout))))
let s_sw = max(s_sw, max(vecmax(abs(nwp - rfpb)), vecmax(abs(nwn - rfnb))))
let s_sw = max(s_sw, max(vecmax(abs(vout - rfpb)), vecmax(abs(vout - rfnb))))
* TEST inverter, load gate and VOUT read gate
let s_tg = max(vecmax(abs(test)), max(vecmax(abs(test - vout)), vecmax(abs(testb))))
let s_tg = max(s_tg, max(vecmax(abs(testb - vout)), vecmax(abs(test - testb))))
let s_tg = max(s_tg, max(vecmax(abs(test - tload)), vecmax(abs(vout - tload))))
let s_tg = max(s_tg, max(vecmax(abs(testb - tload)), vecmax(abs(test - tb_vout))))
let s_tg = max(s_tg, max(vecmax(abs(testb - tb_vout)), vecmax(abs(vout - tb_vout))))
* p-well gates
let s_pw = max(vecmax(abs(gpwp - testb)), max(vecmax(abs(gpwp - vout)), vecmax(abs(gpwp - pwp))))
let s_pw = max(s_pw, max(vecmax(abs(testb - pwp)), vecmax(abs(vout - pwp))))
let s_pw = max(s_pw, max(vecmax(abs(gpwp - tb_pwp)), vecmax(abs(tb_pwp - pwp))))
let s_pw = max(s_pw, max(vecmax(abs(testb - tb_pwp)), vecmax(abs(gpwn - testb))))
let s_pw = max(s_pw, max(vecmax(abs(gpwn - vout)), vecmax(abs(gpwn - pwn))))
let s_pw = max(s_pw, max(vecmax(abs(testb - pwn)), vecmax(abs(vout - pwn))))
let s_pw = max(s_pw, max(vecmax(abs(gpwn - tb_pwn)), vecmax(abs(tb_pwn - pwn))))
let s_pw = max(s_pw, vecmax(abs(testb - tb_pwn)))
* n-well gates
let s_nw = max(vecmax(abs(gnwp - test)), max(vecmax(abs(gnwp - nwp)), vecmax(abs(gnwp))))
let s_nw = max(s_nw, max(vecmax(abs(test - nwp)), vecmax(abs(nwp))))
let s_nw = max(s_nw, max(vecmax(abs(gnwp - tb_nwp)), vecmax(abs(tb_nwp - nwp))))
let s_nw = max(s_nw, max(vecmax(abs(test - tb_nwp)), vecmax(abs(gnwn - test))))
let s_nw = max(s_nw, max(vecmax(abs(gnwn - nwn)), vecmax(abs(gnwn))))
let s_nw = max(s_nw, max(vecmax(abs(test - nwn)), vecmax(abs(nwn))))
let s_nw = max(s_nw, max(vecmax(abs(gnwn - tb_nwn)), vecmax(abs(tb_nwn - nwn))))
let s_nw = max(s_nw, vecmax(abs(test - tb_nwn)))
* clamp
let s_cl = max(vecmax(abs(vout - gate)), max(vecmax(abs(gate)), vecmax(abs(vout))))
* Every device of the detector has its terminals between VSS and VOUT, so vout_max_v bounds it.
let vstress = max(max(max(s_br, s_sw), max(s_tg, s_pw)), max(s_nw, s_cl))
echo "vstress_max_v = $&vstress"
echo "vstress_bridge_v = $&s_br"
echo "vstress_wellsw_v = $&s_sw"
let s_test = max(max(s_tg, s_pw), s_nw)
echo "vstress_testgate_v = $&s_test"
echo "vstress_clamp_v = $&s_cl"

* bridge junctions
* On the first RF periods the coupling capacitors are still empty, so each bridge node swings
* about VSS and dips under its p-well before the lvt switch can follow: 0.42 V for about 10 ns
* at tt. That cold-start peak is printed on its own, and the row reads from 30 ns on.
linearize vout rfpb rfnb pwp pwn nwp nwn pgood
let fwd = max(pwp - rfpb, pwn - rfnb)
let fwd = max(fwd, max(pwp, pwn))
let fwd = max(fwd, max(rfpb - nwp, rfnb - nwn))
let fwd = max(fwd, max(vout - nwp, vout - nwn))
let cold = time lt 30n
let vfwd = vecmax(fwd*(1 - cold) - 10*cold)
let vfwd_cold = vecmax(fwd*cold - 10*(1 - cold))
echo "vfwd_max_v = $&vfwd"
echo "vfwd_coldstart_v = $&vfwd_cold"

* PGOOD through VOUT/2, and high from then on
* Both start at exactly 0 V, so a rise counts only once VOUT has passed 0.1 V.
let pgmargin = pgood - 0.5*vout
let up = (pgmargin gt 0) and (vout gt 0.1)
let t_rise = vecmin(time*up + (1 - up))
let lowest = vecmin(pgmargin + 10*(time lt t_rise))
if (t_rise lt 3u) and (lowest gt 0)
  let tpg_ns = t_rise*1e9
  echo "t_pgood_ns = $&tpg_ns"
end
.endc
.end
