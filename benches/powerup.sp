powerup: PGOOD after a -7 dBm burst, store discharged, 20 kohm
.include circuits/rectcore.sp
.include circuits/pgood.sp
.include circuits/gisbulkrect.sp
.include benches/board.inc
.include benches/match.inc

.param pin_dbm=-7 cstore=20p
venv env 0 pwl(0 0 10n 1)
xboard env RFP RFN vs vport board pin_dbm={pin_dbm} lb={lb} cb={cb} lm={lm} csh={csh}
xdut RFP RFN RFPB RFNB VOUT 0 TEST PGOOD TB_PWP TB_PWN TB_NWP TB_NWN TB_VOUT gisbulkrect
vtest TEST 0 0

* application
cst VOUT 0 {cstore}
rl VOUT 0 20k
cpg PGOOD 0 50f
rtb1 TB_PWP 0 10g
rtb2 TB_PWN 0 10g
rtb3 TB_NWP 0 10g
rtb4 TB_NWN 0 10g
rtb5 TB_VOUT 0 10g

.control
save VOUT PGOOD
tran 20p 3u 0 50p uic
set wr_singlescale
set wr_vecnames
wrdata waves.txt vout pgood

* PGOOD counts as high above VOUT/2, read once VOUT has 0.3 V to drive it
let pgh = pgood - vout/2
let tpg = -1
let vpg = -1
let pgmin = -1
let t03 = -1
meas tran t03 when vout=0.3 rise=1
if t03 > 0
  meas tran pg03 find pgh at=t03
  if pg03 > 0
    let vpg = 0.3
  else
    meas tran tpg when pgh=0 rise=1 from=$&t03
  end
end
if tpg > 0
  meas tran vpg find vout at=tpg
  let tpg1 = tpg + 5e-9
  meas tran pgmin min pgh from=$&tpg1 to=3u
end
meas tran vend avg vout from=2.8u to=3u
echo "vout_end_v = $&vend"
if vpg > 0
  echo "vout_at_pgood_v = $&vpg"
end

* only a clean first assertion counts: above 0.68 V and high to the end
if vpg > 0.68
  if pgmin > 0
    let tpg_ns = tpg*1e9
    echo "t_pgood_ns = $&tpg_ns"
  end
end
.endc
.end
