tlres: test load alone, resistance with 0.7 mA and 0.18 mA forced into TLOAD
xdut TLOAD 0 tload
iforce 0 TLOAD 0.7m

.control
* Results are made before the first op, so they live in the const plot that every
* later op can still see.
let done = 0
let rload = vector(2)

* full test-mode current
op
if v(tload) gt 0
  let rload[0] = v(tload)/0.7m
  let done = done + 1
end

* the old rating point, near 0.35 V
* The kit's res_high_po model leaves out its voltage coefficients, so both figures
* read the same unless the model changes.
alter iforce dc=0.18m
op
if v(tload) gt 0
  let rload[1] = v(tload)/0.18m
  let done = done + 1
end

if done eq 2
  let rload = rload/1000
  let full_kohm = rload[0]
  let low_kohm = rload[1]
  echo "tload_kohm = $&full_kohm"
  echo "tload_180ua_kohm = $&low_kohm"
end
.endc
.end
