idle: drain from 0.8 V on storage with no RF, bridge latched by a burst
.include circuits/rectcore.sp
.include circuits/pgood.sp
.include circuits/gisbulkrect.sp
.include benches/board.inc
.include benches/match.inc

.param pin_dbm=-7
venv env 0 pwl(0 0 10n 1 310n 1 320n 0)
xboard env RFP RFN vs vport board pin_dbm={pin_dbm} lb={lb} cb={cb} lm={lm} csh={csh}

xdut RFP RFN RFPB RFNB VOUT 0 TEST PGOOD TB_PWP TB_PWN TB_NWP TB_NWN TB_VOUT gisbulkrect
vtest TEST 0 0

* storage held at 0.8 V from the start
vhold hold 0 0.8
rhold hold VOUT 10
cst VOUT 0 20p

* A second clamp on its own 0.8 V source gives the clamp's share, because the
* macro's clamp has no current probe of its own.
vclamp vclamp 0 0.8
xclampref vclamp 0 clamp

* The burst leaves both bridge nodes near VOUT/2, where the latch resolves in about 1 us
* at tt but takes far longer at ss_cold. After the burst RFNB is pulled to VSS through
* 100 kohm for 0.7 us, then the switch opens and the latch holds itself.
vdecide decide 0 pwl(0 0 330n 0 331n 1 1u 1 1.001u 0)
sdecide RFNB pulled decide 0 swdecide
rdecide pulled 0 100k
.model swdecide sw vt=0.5 ron=1 roff=1e12

* next stages and the open test bus
cpg PGOOD 0 50f
rtb1 TB_PWP 0 10g
rtb2 TB_PWN 0 10g
rtb3 TB_NWP 0 10g
rtb4 TB_NWN 0 10g
rtb5 TB_VOUT 0 10g

.ic v(VOUT)=0.8

.control
save VOUT RFPB RFNB vhold#branch vclamp#branch
tran 50p 10u 0 50p uic

let idrain = -vhold#branch
let iclamp = -vclamp#branch
linearize vout rfpb rfnb idrain iclamp
let edge = (time ge 4.99u) and (time lt 5u)
let window = time ge 5u
let early = window and (time lt 7.5u)
let late = time ge 7.5u
let vout_held = mean(vout*window)/mean(window)
let i_all = mean(idrain*window)/mean(window)
let i_first = mean(idrain*early)/mean(early)
let i_second = mean(idrain*late)/mean(late)
let i_cl = mean(iclamp*window)/mean(window)

* read only a latched bridge (one node at VSS, the other at VOUT) whose drain has stopped moving
let low_node = min(vecmax(rfpb*edge - 10*(1 - edge)), vecmax(rfnb*edge - 10*(1 - edge)))
let high_node = max(vecmin(rfpb*edge + 10*(1 - edge)), vecmin(rfnb*edge + 10*(1 - edge)))
let latched = (low_node lt 0.05) and (high_node gt vout_held - 0.05)
let steady = abs(i_second - i_first) lt 0.1*abs(i_all) + 1n
echo "bridge low node $&low_node V, high node $&high_node V, drain $&i_first A then $&i_second A"
if latched and steady
  let i_drain = 1e6*i_all
  let i_clamp = 1e6*i_cl
  echo "i_drain_ua = $&i_drain"
  echo "i_clamp_ua = $&i_clamp"
end
.endc
.end
