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
op
let ibr_open = v(xopen.s2)
let ibr_run = v(xrun.s2)
let ratio = ibr_open / ibr_run
echo "ibr_ratio = $&ratio"

ac dec 20 1 10g
let gain = mag(v(vg_open) / v(vgl))
let gmax = vecmax(gain)
if (op1.ratio gt 0.7) & (op1.ratio lt 1.3)
  echo "loop_gain = $&gmax"
end
.endc
.end
