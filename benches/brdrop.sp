brdrop: bridge alone, crest drop of each PMOS at 200 uA into a held VOUT
.param iforce_p=200u iforce_n=0 rhold_p=1e15 rhold_n=1m

xdut RFPB RFNB VOUT 0 0 0 VOUT VOUT bridge

* VOUT held, 200 uA into one node, the other held at VSS by a resistor that the second
* order opens
vvout VOUT 0 0.4
ifp 0 RFPB {iforce_p}
ifn 0 RFNB {iforce_n}
rhp RFPB 0 {rhold_p}
rhn RFNB 0 {rhold_n}

.control
optran 1 1 1 0 10u 0

let done = 0
let drop = vector(2)

* first half: 200 uA into RFPB, RFNB held at VSS
op
let good = abs(v(vout) - 0.4) lt 1m
let good = good and (abs(v(rfnb)) lt 1m) and (v(rfpb) gt v(vout))
if good
  let drop[0] = v(rfpb) - v(vout)
  let done = done + 1
end

* second half, a fresh parse: 200 uA into RFNB, RFPB held at VSS
alterparam iforce_p=0
alterparam iforce_n=200u
alterparam rhold_p=1m
alterparam rhold_n=1e15
reset
op
let good = abs(v(vout) - 0.4) lt 1m
let good = good and (abs(v(rfpb)) lt 1m) and (v(rfnb) gt v(vout))
if good
  let drop[1] = v(rfnb) - v(vout)
  let done = done + 1
end

if done eq 2
  let drop = 1000*drop
  let worst = vecmax(drop)
  let drop_p = drop[0]
  let drop_n = drop[1]
  echo "crest_drop_mv = $&worst"
  echo "drop_p_mv = $&drop_p"
  echo "drop_n_mv = $&drop_n"
end
.endc
.end
