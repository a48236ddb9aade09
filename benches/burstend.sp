burstend: PGOOD when a -7 dBm burst ends, and again after gaps of 0.2, 0.5, 1 and 2 us
.include circuits/rectcore.sp
.include circuits/pgood.sp
.include circuits/gisbulkrect.sp
.include benches/board.inc
.include benches/match.inc

.param pin_dbm=-7
* burst to 1.5 us (VOUT settles within 1 us), then gaps of 0.2, 0.5, 1 and 2 us,
* each followed by a 0.8 us burst
venv env 0 pwl(0 0 10n 1 1.5u 1 1.51u 0 1.71u 0 1.72u 1 2.52u 1 2.53u 0
+ 3.03u 0 3.04u 1 3.84u 1 3.85u 0 4.85u 0 4.86u 1 5.66u 1 5.67u 0 7.67u 0 7.68u 1 8.48u 1 8.49u 0)
xboard env RFP RFN vs vport board pin_dbm={pin_dbm} lb={lb} cb={cb} lm={lm} csh={csh}
xdut RFP RFN RFPB RFNB VOUT 0 TEST PGOOD TB_PWP TB_PWN TB_NWP TB_NWN TB_VOUT gisbulkrect
vtest TEST 0 0

* application
cst VOUT 0 20p
rl VOUT 0 20k
cpg PGOOD 0 50f
rtb1 TB_PWP 0 10g
rtb2 TB_PWN 0 10g
rtb3 TB_NWP 0 10g
rtb4 TB_NWN 0 10g
rtb5 TB_VOUT 0 10g

.control
save VOUT PGOOD
tran 20p 9u 0 50p uic

* PGOOD counts as high above VOUT/2; judged from the end of the first burst
let pgh = pgood - vout/2
let vfall = 10
let nfall = 0
let k = 1
while k < 6
  let tf = -1
  meas tran tf when pgh=0 fall=$&k from=1.5u
  if tf > 0
    meas tran vf find vout at=tf
    let vfall = min(vfall, vf)
    let nfall = nfall + 1
  end
  let k = k + 1
end
if nfall > 0
  echo "vout_at_fall_v = $&vfall"
end
echo "pgood_falls = $&nfall"

* lowest VOUT with PGOOD high after the first burst; high also means above 0.3 V,
* since a few tens of mV on a dead VOUT is low to any receiver
let hi = (pgh gt 0)*(pgood gt 0.3)
let late = time gt 1.5e-6
let masked = vout + 10*(1 - hi*late)
let vlow = vecmin(masked)
echo "vout_pgood_low_v = $&vlow"
.endc
.end
