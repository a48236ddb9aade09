* refstart: reference start-up from a discharged detector
.include circuits/pgood.sp

.param tramp=100n
.param vend=0.8
vsrc src 0 dc 1.8 pwl(0 0 {tramp} {vend})
rsrc src vout 100
xdut vout 0 pgood pgood
cload pgood 0 50f

* the ramp's parameters, read back by the control block
vtramp par_tramp 0 {tramp}
vvend par_vend 0 {vend}

.control
save v(vout) v(src) v(xdut.vref) v(xdut.xref.s2) v(pgood) v(xdut.ready) v(par_tramp) v(par_vend)

op
let vend_v = v(par_vend)
let vcross_v = vend_v - 1e-4
let t_stop_v = v(par_tramp) + 4e-6
if t_stop_v lt 12e-6
  let t_stop_v = 12e-6
end
set vend = "$&vend_v"
set vcross = "$&vcross_v"
set t_stop = "$&t_stop_v"

* settled values from the running state, swept down from 1.8 V
dc vsrc 1.85 $vend -0.01
let n = length(v(vout)) - 1
let vref_dc = v(xdut.vref)[n]
let ibr_dc = v(xdut.xref.s2)[n]

* The drop on the core's resistor stands for the branch current, since the resistor is the same in both runs.
tran 1n $t_stop uic
let vref_err = abs(v(xdut.vref)/dc1.vref_dc - 1)
let ibr_err = abs(v(xdut.xref.s2)/dc1.ibr_dc - 1)
let outside = (vref_err gt 0.05) | (ibr_err gt 0.05)
let t_out = vecmax(time * outside)
let t_ramp = -1
meas tran t_ramp when v(src)=$vcross rise=1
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
* READY must come on a settled branch current: once VOUT is at its final level it may not be high while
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
