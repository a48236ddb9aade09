tgread: test gates alone, each TB line against the node it reads, wells at their test extremes
.include circuits/tload.sp
.param vpwp=-0.3 vpwn=0 vnwp=1.3 vnwn=1.0

xdut TEST VOUT 0 PWP PWN NWP NWN TLOAD TB_PWP TB_PWN TB_NWP TB_NWN TB_VOUT testgate
xload TLOAD 0 tload

* tester: TEST at vdd, VOUT and the wells held
vtest testsrc 0 {vdd}
rtest testsrc TEST 1k
vvout VOUT 0 1.0
vpwp PWP 0 {vpwp}
vpwn PWN 0 {vpwn}
vnwp NWP 0 {vnwp}
vnwn NWN 0 {vnwn}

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

.control
* A failed Newton solution would otherwise fall back to a 10 us pseudo-transient, which
* leaves the 10 Gohm, 10 pF readers unsettled and prints their error as a result.
optran 1 1 1 0 10u 0

let done = 0
let e1 = vector(5)
let e2 = vector(5)

* first solution: PWP and NWP at their extremes
op
let good = abs(v(vout) - 1.0) lt 1m
let good = good and (abs(v(test) - v(testsrc)) lt 1m)
let good = good and (abs(v(pwp) + 0.3) lt 1m) and (abs(v(pwn)) lt 1m)
let good = good and (abs(v(nwp) - 1.3) lt 1m) and (abs(v(nwn) - 1.0) lt 1m)
if good
  let e1[0] = v(tb_pwp) - v(pwp)
  let e1[1] = v(tb_pwn) - v(pwn)
  let e1[2] = v(tb_nwp) - v(nwp)
  let e1[3] = v(tb_nwn) - v(nwn)
  let e1[4] = v(tb_vout) - v(vout)
  let done = done + 1
end

* second solution, a fresh parse: PWN and NWN at their extremes
alterparam vpwp=0
alterparam vpwn=-0.3
alterparam vnwp=1.0
alterparam vnwn=1.3
reset
op
let good = abs(v(vout) - 1.0) lt 1m
let good = good and (abs(v(test) - v(testsrc)) lt 1m)
let good = good and (abs(v(pwp)) lt 1m) and (abs(v(pwn) + 0.3) lt 1m)
let good = good and (abs(v(nwp) - 1.0) lt 1m) and (abs(v(nwn) - 1.3) lt 1m)
if good
  let e2[0] = v(tb_pwp) - v(pwp)
  let e2[1] = v(tb_pwn) - v(pwn)
  let e2[2] = v(tb_nwp) - v(nwp)
  let e2[3] = v(tb_nwn) - v(nwn)
  let e2[4] = v(tb_vout) - v(vout)
  let done = done + 1
end

if done eq 2
  let worst = 1000*max(vecmax(abs(e1)), vecmax(abs(e2)))
  echo "read_err_mv = $&worst"
end
.endc
.end
