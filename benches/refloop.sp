* refloop: loop gain of the reference's positive feedback
.include circuits/pgref.sp

vsrc vout 0 1.8

* opened at the mirror gate, closed at DC through the inductor
xopen vout 0 vbp_open vref_open vloop ready_open pgref
lbreak vref_open vloop 1e12
cinject vloop inject 1
vac inject 0 dc 0 ac 1

* closed copy for the running operating point
xrun vout 0 vbp_run vref_run vref_run ready_run pgref

.control
op
let ibr_open = v(vout) - v(xopen.nr)
let ibr_run = v(vout) - v(xrun.nr)
let ratio = ibr_open / ibr_run
echo "ibr_ratio = $&ratio"

ac dec 20 1 10g
let gain = mag(v(vref_open) / v(vloop))
let gmax = vecmax(gain)
if (op1.ratio gt 0.7) & (op1.ratio lt 1.3)
  echo "loop_gain = $&gmax"
end
.endc
.end
