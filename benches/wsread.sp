wsread: well switches alone in the test mode's forced states, the bridge's junctions on the wells
.include circuits/bridge.sp

.param vforce_p=-0.3 vforce_n=1.3

xdut RFPB RFNB VOUT 0 PWP PWN NWP NWN wellsw
xbridge RFPB RFNB VOUT 0 PWP PWN NWP NWN bridge

* tester: VOUT held, bridge nodes forced through 1 ohm
vvout VOUT 0 1.0
vfp forcep 0 {vforce_p}
rfp forcep RFPB 1
vfn forcen 0 {vforce_n}
rfn forcen RFNB 1

* readers
rpwp PWP 0 10g
cpwp PWP 0 10p
rpwn PWN 0 10g
cpwn PWN 0 10p
rnwp NWP 0 10g
cnwp NWP 0 10p
rnwn NWN 0 10g
cnwn NWN 0 10p

.control
* A failed Newton solution would otherwise fall back to a 10 us pseudo-transient, which
* leaves the 10 Gohm, 10 pF readers unsettled and prints their error as a result.
optran 1 1 1 0 10u 0

let done = 0
let e1 = vector(4)
let e2 = vector(4)

* first order: RFPB low, RFNB high
op
let good = abs(v(vout) - 1.0) lt 1m
let good = good and (abs(v(rfpb) + 0.3) lt 50m) and (abs(v(rfnb) - 1.3) lt 50m)
if good
  let e1[0] = v(pwp) - min(v(rfpb), 0)
  let e1[1] = v(pwn) - min(v(rfnb), 0)
  let e1[2] = v(nwp) - max(v(rfpb), v(vout))
  let e1[3] = v(nwn) - max(v(rfnb), v(vout))
  let done = done + 1
end

* second order, a fresh parse with its own operating point
alterparam vforce_p=1.3
alterparam vforce_n=-0.3
reset
op
let good = abs(v(vout) - 1.0) lt 1m
let good = good and (abs(v(rfpb) - 1.3) lt 50m) and (abs(v(rfnb) + 0.3) lt 50m)
if good
  let e2[0] = v(pwp) - min(v(rfpb), 0)
  let e2[1] = v(pwn) - min(v(rfnb), 0)
  let e2[2] = v(nwp) - max(v(rfpb), v(vout))
  let e2[3] = v(nwn) - max(v(rfnb), v(vout))
  let done = done + 1
end

if done eq 2
  let e1 = 1000*e1
  let e2 = 1000*e2
  let worst = max(vecmax(abs(e1)), vecmax(abs(e2)))
  echo "track_err_mv = $&worst"
  let err_pwp_1 = e1[0]
  let err_pwn_1 = e1[1]
  let err_nwp_1 = e1[2]
  let err_nwn_1 = e1[3]
  let err_pwp_2 = e2[0]
  let err_pwn_2 = e2[1]
  let err_nwp_2 = e2[2]
  let err_nwn_2 = e2[3]
  echo "err_pwp_1_mv = $&err_pwp_1"
  echo "err_pwn_1_mv = $&err_pwn_1"
  echo "err_nwp_1_mv = $&err_nwp_1"
  echo "err_nwn_1_mv = $&err_nwn_1"
  echo "err_pwp_2_mv = $&err_pwp_2"
  echo "err_pwn_2_mv = $&err_pwn_2"
  echo "err_nwp_2_mv = $&err_nwp_2"
  echo "err_nwn_2_mv = $&err_nwn_2"
end
.endc
.end
