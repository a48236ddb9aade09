* refloop: loop gain of the reference's positive feedback
.include circuits/pgref.sp

vsrc vout 0 1.8

* opened at the gate of the K device (VGL), closed at DC through the inductor from the diode node VG
xopen vout 0 vref_open vg_open vgl ready_open pon_open pgref
lbreak vg_open vgl 1e12
cinject vgl inject 1
vac inject 0 dc 0 ac 1

* closed copy for the running operating point
xrun vout 0 vref_run vg_run vg_run ready_run pon_run pgref

.control
* results in the const plot, since each op and ac opens a plot of its own
compose levels values 0.6 0.75 0.8 1.0 1.46 1.8
let gains = vector(length(levels))
let done = 0
let index = 0

* every VOUT level, judged against the closed copy at that level
foreach name 0v60 0v75 0v80 1v00 1v46 1v80
  let level = levels[index]
  alter vsrc dc=$&level
  op
  let ratio = v(xopen.s2) / v(xrun.s2)
  echo "ibr_ratio_$name = $&ratio"

  if (ratio gt 0.7) & (ratio lt 1.3)
    ac dec 20 1 10g
    let gains[index] = vecmax(mag(v(vg_open) / v(vgl)))
    let gain = gains[index]
    echo "loop_gain_$name = $&gain"
    let done = done + 1
  end
  let index = index + 1
end

* worst level, only if every level gave a value
if done eq length(levels)
  let worst = vecmax(gains)
  echo "loop_gain = $&worst"
end
.endc
.end
