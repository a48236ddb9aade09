tbread: VOUT read on the test bus at -7 dBm into the test load
.include circuits/rectcore.sp
.include circuits/pgood.sp
.include circuits/gisbulkrect.sp
.include benches/board.inc
.include benches/match.inc

.param pin_dbm=-7 vstart=0.4
venv env 0 pwl(0 0 10n 1)
xboard env RFP RFN vs vport board pin_dbm={pin_dbm} lb={lb} cb={cb} lm={lm} csh={csh}

xdut RFP RFN RFPB RFNB VOUT 0 TEST PGOOD TB_PWP TB_PWN TB_NWP TB_NWN TB_VOUT gisbulkrect

* tester: TEST at vdd, every bus line into a 10 Gohm, 10 pF reader
vtest testsrc 0 {vdd}
rtest testsrc TEST 1k
rtb1 TB_PWP 0 10g
ctb1 TB_PWP 0 10p
rtb2 TB_PWN 0 10g
ctb2 TB_PWN 0 10p
rtb3 TB_NWP 0 10g
ctb3 TB_NWP 0 10p
rtb4 TB_NWN 0 10g
ctb4 TB_NWN 0 10p
rtb5 TB_VOUT 0 10g
ctb5 TB_VOUT 0 10p

* storage only, the 2 kohm is the macro's own test load
cst VOUT 0 20p
cpg PGOOD 0 50f

* Start the readers with the nodes they read, so that a discharged 10 pF does not
* pull an n-well down through its gate during the first nanoseconds.
.ic v(VOUT)={vstart} v(TB_VOUT)={vstart} v(TB_NWP)={vstart} v(TB_NWN)={vstart} v(TB_PWP)=0 v(TB_PWN)=0

.control
save VOUT TB_VOUT
tran 10p 1u 0 20p uic
linearize vout tb_vout
let last = time ge 800n
let before = (time ge 600n) and (time lt 800n)
let vout_last = mean(vout*last)/mean(last)
let vout_before = mean(vout*before)/mean(before)
let tb_last = mean(tb_vout*last)/mean(last)
let drift = vout_last - vout_before
echo "VOUT moved $&drift V from 600-800 ns to 800-1000 ns"

* no figure unless VOUT has settled to 2 mV
if abs(drift) lt 2m
  let err = 1000*abs(tb_last - vout_last)
  echo "tbvout_err_mv = $&err"
  echo "vout_test_v = $&vout_last"
end
.endc
.end
