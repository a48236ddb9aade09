testmode: well nodes on the test bus, bridge nodes forced in both orders
.include circuits/rectcore.sp
.include circuits/pgood.sp
.include circuits/gisbulkrect.sp

.param vforce_p=-0.3 vforce_n=1.3

xdut RFP RFN RFPB RFNB VOUT 0 TEST PGOOD TB_PWP TB_PWN TB_NWP TB_NWN TB_VOUT gisbulkrect

* tester: VOUT held, TEST at vdd, bridge nodes forced through 1 ohm and sensed at the pad
vvout VOUT 0 1.0
vtest testsrc 0 {vdd}
rtest testsrc TEST 1k
vfp forcep 0 {vforce_p}
rfp forcep RFPB 1
vfn forcen 0 {vforce_n}
rfn forcen RFNB 1

* RF pins without the board
rpinp RFP 0 1meg
rpinn RFN 0 1meg

* readers and the detector's next stage
cpg PGOOD 0 50f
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

.control
* Without this, a failed Newton solution falls back to a 10 us pseudo-transient, which leaves
* the 10 Gohm, 10 pF readers far from settled and prints a wrong error as if it were a result.
optran 1 1 1 0 10u 0

* The second order is a fresh parse, so it gets its own operating point and never starts
* from the first one.
let done = 0
let e1 = vector(4)
let e2 = vector(4)
let if1 = vector(2)
let if2 = vector(2)

op
* a solution counts only if the held and forced nodes sit where the tester put them
let good = abs(v(vout) - 1.0) lt 1m
let good = good and (abs(v(rfpb) + 0.3) lt 0.25) and (abs(v(rfnb) - 1.3) lt 0.25)
if good
  let e1[0] = v(tb_pwp) - min(v(rfpb), 0)
  let e1[1] = v(tb_pwn) - min(v(rfnb), 0)
  let e1[2] = v(tb_nwp) - max(v(rfpb), v(vout))
  let e1[3] = v(tb_nwn) - max(v(rfnb), v(vout))
  let if1[0] = abs(i(vfp))
  let if1[1] = abs(i(vfn))
  let done = done + 1
end

alterparam vforce_p=1.3
alterparam vforce_n=-0.3
reset
op
let good = abs(v(vout) - 1.0) lt 1m
let good = good and (abs(v(rfpb) - 1.3) lt 0.25) and (abs(v(rfnb) + 0.3) lt 0.25)
if good
  let e2[0] = v(tb_pwp) - min(v(rfpb), 0)
  let e2[1] = v(tb_pwn) - min(v(rfnb), 0)
  let e2[2] = v(tb_nwp) - max(v(rfpb), v(vout))
  let e2[3] = v(tb_nwn) - max(v(rfnb), v(vout))
  let if2[0] = abs(i(vfp))
  let if2[1] = abs(i(vfn))
  let done = done + 1
end

if done eq 2
  let e1 = 1000*e1
  let e2 = 1000*e2
  let worst = max(vecmax(abs(e1)), vecmax(abs(e2)))
  let ip = 1000*max(if1[0], if2[0])
  let in = 1000*max(if1[1], if2[1])
  echo "well_err_mv = $&worst"
  echo "i_force_p_ma = $&ip"
  echo "i_force_n_ma = $&in"
  let imax = max(ip, in)
  echo "i_force_max_ma = $&imax"
  let err_pwp_1 = e1[0]
  let err_pwp_2 = e2[0]
  let err_pwn_1 = e1[1]
  let err_pwn_2 = e2[1]
  let err_nwp_1 = e1[2]
  let err_nwp_2 = e2[2]
  let err_nwn_1 = e1[3]
  let err_nwn_2 = e2[3]
  echo "err_pwp_1_mv = $&err_pwp_1"
  echo "err_pwp_2_mv = $&err_pwp_2"
  echo "err_pwn_1_mv = $&err_pwn_1"
  echo "err_pwn_2_mv = $&err_pwn_2"
  echo "err_nwp_1_mv = $&err_nwp_1"
  echo "err_nwp_2_mv = $&err_nwp_2"
  echo "err_nwn_1_mv = $&err_nwn_1"
  echo "err_nwn_2_mv = $&err_nwn_2"
end
.endc
.end
