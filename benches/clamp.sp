* clamp: the clamp alone, VOUT swept from a source
vout VOUT 0 0
xdut VOUT 0 clamp

.control
save VOUT vout#branch
dc vout 0 1.95 1m
let iclamp = -vout#branch
let n = length(iclamp)

* Each figure is taken by linear interpolation between the two sweep points around it,
* and is printed only when the sweep reaches it.
let k = 0
while k < n - 1
  if iclamp[k + 1] ge 100u
    break
  end
  let k = k + 1
end
if k < n - 1
  let knee = VOUT[k] + (100u - iclamp[k])*(VOUT[k + 1] - VOUT[k])/(iclamp[k + 1] - iclamp[k])
  echo "knee_v = $&knee"
end

let k = 0
while k < n - 1
  if iclamp[k + 1] ge 1.7m
    break
  end
  let k = k + 1
end
if k < n - 1
  let v1m7 = VOUT[k] + (1.7m - iclamp[k])*(VOUT[k + 1] - VOUT[k])/(iclamp[k + 1] - iclamp[k])
  echo "v_1m7_v = $&v1m7"
end

* 1.0 V and 0.8 V are exact sweep points
let i1v0 = 1e6*iclamp[1000]
let i0v8 = 1e6*iclamp[800]
echo "i_1v0_ua = $&i1v0"
echo "i_0v8_ua = $&i0v8"
.endc
.end
