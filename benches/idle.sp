idle: drain from 0.8 V on storage with no RF, bridge latched by a burst
.include circuits/rectcore.sp
.include circuits/pgood.sp
.include circuits/gisbulkrect.sp
.include benches/board.inc
.include benches/match.inc

.param pin_dbm=-7 pull_n=1 pull_p=0 states=2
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
* at tt but takes far longer at ss_cold. After the burst one node is pulled to VSS through
* 100 kohm for 0.7 us, then the switch opens and the latch holds itself. The first run
* latches RFNB low, the second RFPB, since the two states leak through different devices.
vdecn decide_n 0 pwl(0 0 330n 0 331n {pull_n} 1u {pull_n} 1.001u 0)
sdecn RFNB pulled_n decide_n 0 swdecide
rdecn pulled_n 0 100k
vdecp decide_p 0 pwl(0 0 330n 0 331n {pull_p} 1u {pull_p} 1.001u 0)
sdecp RFPB pulled_p decide_p 0 swdecide
rdecp pulled_p 0 100k
.model swdecide sw vt=0.5 ron=1 roff=1e12

* how many latched states to read, handed to the control block through a source
vstates states_node 0 {states}
rstates states_node 0 1meg

* next stages and the open test bus
cpg PGOOD 0 50f
rtb1 TB_PWP 0 10g
rtb2 TB_PWN 0 10g
rtb3 TB_NWP 0 10g
rtb4 TB_NWN 0 10g
rtb5 TB_VOUT 0 10g

.ic v(VOUT)=0.8

.control
let i_state = 0*vector(2)
let latched_runs = 0
let i_cl = 0
* The mismatch row reads the first state only (states=1), because on the nominal part
* both states draw the same to 0.1 nA and the detector sets the spread.
let k = 0
let states = @vstates[dc]
while k < states
  if k eq 1
    alterparam pull_n=0
    alterparam pull_p=1
    reset
  end
  save VOUT RFPB RFNB vhold#branch vclamp#branch
  tran 50p 10u 0 500p uic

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

  * read only a latched bridge (the pulled node at VSS, the other at VOUT) whose drain has stopped moving
  let low_node = vecmax(rfnb*edge - 10*(1 - edge))
  let high_node = vecmin(rfpb*edge + 10*(1 - edge))
  if k eq 1
    let low_node = vecmax(rfpb*edge - 10*(1 - edge))
    let high_node = vecmin(rfnb*edge + 10*(1 - edge))
  end
  let latched = (low_node lt 0.05) and (high_node gt vout_held - 0.05)
  let steady = abs(i_second - i_first) lt 0.1*abs(i_all) + 1n
  echo "state $&k: low node $&low_node V, high node $&high_node V, drain $&i_first A then $&i_second A"
  if latched and steady
    let i_state[k] = i_all
    let latched_runs = latched_runs + 1
    let i_cl = mean(iclamp*window)/mean(window)
  end
  let k = k + 1
end

if latched_runs eq states
  let i_drain = 1e6*vecmax(i_state)
  let i_rfnb_low = 1e6*i_state[0]
  let i_clamp = 1e6*i_cl
  echo "i_drain_ua = $&i_drain"
  echo "i_drain_rfnb_low_ua = $&i_rfnb_low"
  if states eq 2
    let i_rfpb_low = 1e6*i_state[1]
    echo "i_drain_rfpb_low_ua = $&i_rfpb_low"
  end
  echo "i_clamp_ua = $&i_clamp"
end
.endc
.end
