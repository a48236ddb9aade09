* refstart: reference start-up from a discharged detector
.include circuits/pgood.sp

.param tramp=100n
vsrc src 0 dc 1.8 pwl(0 0 {tramp} 0.8)
rsrc src vout 100
xdut vout 0 pgood pgood
cload pgood 0 50f

.control
save v(vout) v(src) v(xdut.vref) v(xdut.xref.s2) v(pgood) v(xdut.ready)

* settled values from the running state, swept down from 1.8 V
dc vsrc 1.8 0.8 -0.01
let n = length(v(vout)) - 1
let vref_dc = v(xdut.vref)[n]
let ibr_dc = v(xdut.xref.s2)[n]

* The drop on the core's resistor stands for the branch current, since the resistor is the same in both runs.
tran 1n 12u uic
let vref_err = abs(v(xdut.vref)/dc1.vref_dc - 1)
let ibr_err = abs(v(xdut.xref.s2)/dc1.ibr_dc - 1)
let outside = (vref_err gt 0.05) | (ibr_err gt 0.05)
let t_out = vecmax(time * outside)
let t_ramp = -1
meas tran t_ramp when v(src)=0.7999 rise=1
let m = length(time) - 1
let ibr_end = ibr_err[m]
let pgood_max = vecmax(v(pgood))
echo "pgood_glitch_v = $&pgood_max"
if (t_ramp > 0) & (ibr_end le 0.05)
  let t_settle = 1e9 * (t_out - t_ramp)
  if t_settle lt 0
    let t_settle = 0
  end
  echo "t_settle_ns = $&t_settle"
end

* READY and PGOOD, read once VOUT has 0.3 V to drive them (as powerup and burstend do).
* READY must come on a settled branch current: once VOUT is at 0.8 V it may not be high while
* the reference is outside 5%, and PGOOD must stay low until READY rises.
let live = v(vout) gt 0.3
let rdy = live * (v(xdut.ready) gt v(vout)/2)
let ready_unsettled = vecmax(rdy * outside * (time ge t_ramp))
echo "ready_unsettled = $&ready_unsettled"
let t_rdy = vecmin(time + (1 - rdy))
if t_rdy < 1
  let t_ready = 1e9 * (t_rdy - t_ramp)
  echo "t_ready_ns = $&t_ready"
  let early = live * (time lt t_rdy)
  let pgood_before = vecmax(v(pgood) * early)
  echo "pgood_before_ready_v = $&pgood_before"
end
.endc
.end
