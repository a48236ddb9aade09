* refmin: detector headroom on a falling VOUT
.include circuits/pgood.sp

vsrc vout 0 1.8
xdut vout 0 pgood pgood
cload pgood 0 50f

.control
save v(vout) v(xdut.vref) v(xdut.xref.s2) v(xdut.xcmp.st1) v(xdut.xcmp.cs2)
dc vsrc 1.8 0.4 -0.005

* Branch current as the drop on the core's resistor, comparator bias as the drop on the input stage's tail resistor
let ibr = v(xdut.xref.s2)
let icmp = v(xdut.xcmp.st1)
let flag_vref = abs(v(xdut.vref)/v(xdut.vref)[0] - 1) gt 0.05
let flag_ibr = abs(ibr/ibr[0] - 1) gt 0.05
let flag_icmp = abs(icmp/icmp[0] - 1) gt 0.05
let flag_all = flag_vref | flag_ibr | flag_icmp

* lowest VOUT reached before the first point outside 5%, for each quantity and for all three
foreach name vref ibr icmp all
  let flags = flag_$name
  let vlow = -1
  let k = 0
  let n = length(flags)
  while k < n
    if flags[k] > 0
      break
    end
    let k = k + 1
  end
  if (k > 0) & (k < n)
    let vlow = v(vout)[k - 1]
    echo "vout_min_$name = $&vlow"
  end
end
if vlow > 0
  echo "vout_min_v = $&vlow"
end
.endc
.end
