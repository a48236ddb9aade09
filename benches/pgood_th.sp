* pgood_th: power-good thresholds on a slow triangle of VOUT
.include circuits/pgood.sp

vsrc src 0 pwl(0 0 20u 1.1 40u 0)
rsrc src vout 100
xdut vout 0 pgood pgood
cload pgood 0 50f
bhalf half 0 v=v(vout)/2

.control
save v(vout) v(pgood) v(half)
tran 20n 40u 0 50n

* PGOOD at VOUT/2, skipping the first volts where the logic is unpowered
let t_rise = -1
let t_fall = -1
meas tran t_rise when v(pgood)=v(half) rise=1 td=8u
meas tran t_fall when v(pgood)=v(half) fall=1 td=20u
if t_rise > 0
  meas tran vth_rise find v(vout) at=$&t_rise
  echo "vth_rise_v = $&vth_rise"
end
if t_fall > 0
  meas tran vth_fall find v(vout) at=$&t_fall
  echo "vth_fall_v = $&vth_fall"
end
.endc
.end
