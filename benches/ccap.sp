ccap: coupling capacitors alone, series capacitance of each side at 915 MHz
.param f0=915meg
xdut RFP RFN RFPB RFNB ccouple

* each pin driven through 1 ohm, each bridge node held at ground
vp sp 0 dc 0 ac 1
rp sp RFP 1
vn sn 0 dc 0 ac 1
rn sn RFN 1
vpb RFPB 0 0
vnb RFNB 0 0

.control
ac lin 1 915meg 915meg
let yp = -i(vp) / v(rfp)
let yn = -i(vn) / v(rfn)
let c_p = imag(yp) / (2 * pi * 915e6)
let c_n = imag(yn) / (2 * pi * 915e6)
let cser_pf = 1e12 * min(real(c_p), real(c_n))
let cser_p_pf = 1e12 * real(c_p)
let cser_n_pf = 1e12 * real(c_n)
echo "cser_pf = $&cser_pf"
echo "cser_p_pf = $&cser_p_pf"
echo "cser_n_pf = $&cser_n_pf"
.endc
.end
