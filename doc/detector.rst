Power-good detector
===================

The detector raises PGOOD once VOUT has passed about 0.79 V and drops it again
about 40 mV lower. It is two leaf cells joined at the level pgood: pgref builds
a reference voltage VREF and a bias line VG from a beta multiplier, and pgcmp
compares a divided VOUT against VREF and drives PGOOD. Everything runs from
VOUT, and the whole detector draws 2.60 uA with VOUT held at 0.8 V and PGOOD
high (tt, scratch run of the pgood level on the schematic with VOUT held at
0.8 V for 10 us).

Reference
---------

The core is an NMOS beta multiplier in weak inversion with K = 16. The diode
xm1 sets VG, sixteen copies of it (xm2) sit on the node S2 above the 261 kohm
res_high_po R1, and a PMOS mirror forces the same current into both branches.
The PMOS devices are self-cascodes (a 12.5 x 1 um device in triode at the
supply below a 12.5 x 0.35 um pair), and a native cascode holds the drain of xm2 near VG, so the
copies see drain voltages close to the diode's. At tt, S2 sits at 85 mV.

A second dVGS step is stacked on S2. A PMOS copy feeds the diode xb2 (source and
bulk on S2), whose gate N2 drives sixteen copies (xc2) through a native follower
into the node P2, where an NMOS copy of VG sinks the branch current. N2 is then
one VGS and one dVGS above ground, and P2 is N2 less a second dVGS. VREF is the
tap of a 1.03 Mohm and 1.97 Mohm divider between them, so VREF is about
(2 N2 + P2)/3. The VGS falls with temperature and the dVGS steps rise with it,
and this tap is the ratio that flattens VREF over the three corners (0.400, 0.410 and 0.405 V at
tt, ss_cold and ff_hot with VOUT at 0.8 V, from DC sweeps of the pgood level). The branch current enters only
through logarithms. The divider current is taken from within the two branches,
so its size costs no supply current. It was cut from 15 to 3 Mohm to speed
VREF up at start-up.

Start-up
~~~~~~~~

A beta multiplier has a zero-current state, and the large gates on VG (the core
and the comparator's tail mirrors) charge slowly from a 170 nA branch. While
the node PON is high, two natives kick the loop. xkv drives VG from PON as a
follower, and xkx pulls the PMOS gate X down. PON is held up by a native
current source and lifted with VOUT by a 4 x 4 um MIM, and xponn pulls it down
once VG conducts. Natives are used because the kick must work at VOUT = 0.5 V
at ss_cold, where an lvt gate driven from PON would stay off.

The kick overshoots. In scratch runs of the refstart ramp the branch current
peaks at 1.7 to 2.3 times its settled value a few tens of nanoseconds after the
ramp ends, and the loop then settles. Near its operating point the loop settles
with the gate capacitance on its nodes times nUT over the current that charges
them. Held at 0.8 V and disturbed by a short current pulse into X, the slow
nodes were N2 and X. N2 is the gate of the sixteen xc2 devices, driven by the
diode xb2 with what the VREF divider leaves of its PMOS copy, and at cold
corners with low resistors the divider takes over half of that copy, which is
why ff_cold and ss_rclow were the slow cases. X carries the self-cascode copies
and the READY copies. The gate load on VG, half of it the comparator's tails,
sets how fast the kick brings the loop up.

Every gate on VG therefore uses a unit of 2 x 1 um (xm1, xm2, xs2 and the
tails in pgcmp), the PMOS self-cascodes are 12.5 um wide with the device at
the supply 1 um long, and xkx is 1 x 2 um. The narrower unit raises S2 by
4.4% at tt, so R1 is 261 kohm, and the VREF tap is 0.657 (1.03 and
1.97 Mohm). With the 1 um supply-side devices VREF sits 3.6, 1.8 and 10.7 mV
under the levels given above (tt, ss_cold, ff_hot), which moves the ff_hot
thresholds down by about 15 mV, still inside 0.68 to 0.92 V.

READY
~~~~~

READY must come from a settled branch current, never from leaving the zero
state or from a VOUT level. A replica compares S2 against a fixed dVGS: QA is a
diode carrying six copy units and xqb (gate QA, source S2) is loaded by one
unit, so KR rises once S2 exceeds nUT ln 6, which is roughly two thirds of its
settled value.
KR must then hold while a copy of the branch current charges the node RD,
because the overshoot passes through the 65% level on its way up. The copy
(xdc) is 1.5 x 1 um and RD carries a 5.5 x 5.5 um MIM, so the delay comes from
the capacitor. A smaller copy would source less than the resets of RD leak at
ss_cold. PON and a low KR both reset RD, and READY = NOR(RDB, PON). Both resets are
natives, and a third native holds READY at VSS while PON is up, because below
about 0.45 V at ss_cold the replica's copies run out of drain voltage and KR can
read high with almost no branch current.

Comparator
----------

The divider is res_high_po, 2.17 Mohm from VOUT to the tap TAP and 2.35 Mohm
plus 0.25 Mohm below it, about 0.17 uA at 0.8 V. While PGOOD is low the bottom
0.25 Mohm is shorted, which raises the rising threshold. VREF (2.17 + 2.35)/2.35
is 0.77 V, and the comparator's output mirrors (below) add about 16 mV. On the
slow triangle of pgood_th, stage 2's single tail unit while PGOOD is low adds
about 5 mV of delay, so the rising threshold reads 0.790 V at tt without
mismatch.

The divider's poly capacitance to the substrate makes TAP trail a falling VOUT.
With a 5 x 5 um MIM from VOUT to TAP, PGOOD did not fall at all at tt and
ss_cold while VOUT fell at 2.5 mV/ns from 1.0 to 0.3 V (nominal scratch runs).
The MIM is now 10.5 x 10.5 um, which over-compensates a little, so TAP leads on
a fast fall. The lead has a cost. After a fast rise TAP sits above its
divided value for about a microsecond, and in burstend the burst that follows
the 2 us gap is only 0.8 us long. With a 12 um MIM, TAP was still 24 mV high
when that burst ended, and PGOOD fell 53 mV lower than after the first burst.
A smaller MIM loses more lead than it saves (see the design failures). The
MIM also sets the hysteresis on the slow triangle, 39 to 41 mV as the sample
mean over the three corners with the 0.25 Mohm segment.

Stage 1 is a native pair (W = 10, L = 2 um) at the level of VREF, with
300 kohm loads and a tail of five VG copies under a native cascode. Its tail
runs through a 20 kohm res_high_po, and the drop there (ST1) is the comparator
bias that refmin reads. Stage 2 is an lvt pair on stage 1's outputs with PMOS
diode loads, a tail of VG copies, and a push-pull output CMP. The output
mirrors are 6:1 from D2A (xp3a) and 7:1 from D2B (xp3b and xn3b), so CMP slews
with up to seven times a stage 2 branch current. The pull-down side is the
larger one, which moves the trip point up and makes CMP fall earlier. CMP is
high while TAP is above VREF. A native with its gate on its source leaks a few
nA from CMP, so a comparator starved at low VOUT reads low.

The output branch and the fold (xp3b into xn3a) run class A, and below the
rising threshold they conduct over some 20 mV of VOUT, not only near the trip
point. With PGOOD low the fold carries twice the D2B current and xp3a sources
six times the D2A current into xn3b. With a fixed tail of three units, a part
whose threshold lay just above a held 0.8 V drew 0.9 to 1.4 uA more than one
with PGOOD high, and the idle bench read up to 3.82 uA over 30 samples. Only
the falling edge has to be fast, and it always starts with PGOOD high, so the
tail depends on PGOOD:

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - PGOOD
     - Stage 2 tail
     - Devices
   * - Low
     - 1 unit
     - xt2
   * - High
     - 2.5 units and a copy of the fold current
     - xt2, xt2s through xs2, xbst through xs3

The copy (xbst, the size of xn3a) adds tail current in proportion to the
pull-down current. Far from the trip point it adds a few tens of nA, and on a
fall it grows with the pull-down as CMP starts to move. It wins back about
half of the fall that the half unit taken from the high state cost at
ss_cold. With PGOOD low, the single unit cuts the class-A current of a part
held below its threshold to about a third. The rising edge is slower, which
reads about 5 mV higher on the pgood_th triangle and costs nothing in
powerup, where the reference's start-up sets the delay.
With VOUT held at 0.8 V from power-on, the idle bench now reads 1.97 to
2.78 uA over 30 samples (tt, schematic of the detector on the extracted core,
build/pgcmp/idle). With PGOOD high, as after a burst, a part whose falling
threshold lies just under 0.8 V draws more, and some mismatch samples then
exceed 3 uA.

PGOOD = NOR(CMPB, READYB), and PON also pulls PGOOD low. The inverter that
makes CMPB has a weak NMOS (W = 0.42, L = 1 um) and a strong PMOS
(W = 3, L = 0.35 um), so CMPB rises while CMP is still above mid-supply on a
falling edge. The NOR's PMOS are drawn at
L = 1 um, and a native of 1 x 4 um with its gate on VSS hangs on PGOOD. Once
VOUT has decayed below about 0.1 V every gate in the NOR sits near VSS, and at
ff_hot the lvt PMOS at L = 0.35 um leaked more than the NMOS conducted, so
PGOOD drifted up to 0.8 of VOUT. The native conducts at VGS = 0 and now
outweighs the longer PMOS at every corner. While PGOOD is high it costs 1 nA
at tt and 9 nA at ff_hot.

The falling delay is set by the tail currents, because VG sags during a fast
fall. The drain junctions of the wide PMOS copies sit in the n-well at VOUT,
so a falling VOUT pulls charge out of VG and N2. At ss_cold VG drops by 19 to
25 mV while VOUT falls at 2.5 mV/ns, which takes a half to a third off every
tail current, and VREF drops by about 27 mV. The table below follows one falling edge at ss_cold
through the comparator (scratch run of the pgood level, VOUT from a 50 uA
source gated off into 20 pF and 20 kohm, nominal devices). Times are from the
crossing of the stage before, and the first row is timed from TAP crossing
VREF.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Crossing
     - 2:1 output mirrors, 12 um MIM (ns)
     - Present sizes (ns)
   * - Stage 1 outputs
     - 6.5
     - 6.5
   * - Stage 2 outputs
     - 2.1
     - 3.1
   * - CMP at VOUT/2
     - 21.2
     - 4.2
   * - CMPB at VOUT/2
     - 8.8
     - 6.0
   * - PGOOD at VOUT/2
     - 4.9
     - 3.6
   * - VOUT at PGOOD's fall (V)
     - 0.693
     - 0.711

A gated current source understates how fast the rectifier recharges VOUT
after a gap, and so misses the TAP lead left by a fast rise. For the burstend
pattern we use a Norton source instead (1.356 V behind 5 kohm, gated, into
20 pF and 20 kohm), which reproduces VOUT's rise within a few millivolts. It
gave the five falls of burstend at ss_cold within 2 mV of the schematic run.
The table was taken with a fixed stage 2 tail of three units. With the
switched tail, the same Norton run puts the last fall 1.8 mV lower (0.690 V
against 0.692 V).

Every tail unit on VG also slows the reference's start-up by about 8 ns at
ss_cold, which is why stage 1 has five units and not six.

Mismatch budget
---------------

The groups below come from scratch runs of the pgood level on a slow rising
ramp of VOUT (0.6 to 1.0 V over 10 us) at tt, 30 fixed seeds, made before
stage 1 got its present tail and loads (two tail units and 600 kohm loads then).
For each group only that group's devices keep their mismatch, and copies of
the kit's models with the mismatch terms removed stand in for all others. The
groups' root sum of squares comes close to the total, so the devices outside
them (tails, start-up, READY and logic) add little. Each device's offset
enters the comparison once, through the divider ratio of about 2.

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - Group with mismatch
     - Sigma of the rising threshold (mV)
   * - All devices together
     - 29.1
   * - Core NMOS (xm1, xm2)
     - 3.1
   * - Core PMOS mirror
     - 10.1
   * - Core resistor
     - 0.2
   * - Second dVGS step
     - 9.1
   * - VREF divider
     - 0.2
   * - VOUT divider
     - 0.4
   * - Stage 1 pair
     - 3.5
   * - Stage 1 loads
     - 0.1
   * - Stage 2
     - 23.5
   * - Root sum of squares of the groups
     - 27.5

Stage 2 sets the sigma, because its pair (W = 1, L = 0.5 um) sees only stage
1's gain. With 300 kohm loads and five tail units that gain is about 1.25 times
what it was with 600 kohm and two units, and the 30-sample sigma fell from
29 to 26 mV at tt (pgood_th). Cutting the loads to 200 kohm instead raised it
to 33 mV. A trial with a W = 4, L = 1 um stage 2 pair brought the total to
17 mV but slowed the falling edge from 33 to 77 ns at tt, so it was not kept.
The PMOS mirrors of the core and of the second step come next, at about
10 mV each. The larger output mirrors of stage 2 brought the 30-sample sigma
to 23.4, 24.5 and 21.0 mV at tt, ss_cold and ff_hot, and with the switched
stage 2 tail it reads 21.5, 21.8 and 19.2 mV.

Results
-------

The tables in this section were made before the reference's loop was made
smaller (Start-up above). The rows on the present netlists are in the README,
from CI's run. All figures come from ``signoff sim signoff/gisbulkrect.toml BENCH --corner
tt,ss_cold,ff_hot`` on the schematic of pgref and pgcmp as then committed, with 30
mismatch samples for pgood_th. The whole-macro benches ran on the extracted
core and clamp. The idle bench was run at tt only, as its rows ask, and
clamp_hi at ss_cold only. The runs are in build/pgcmp.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 28

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit, bench
   * - Rising threshold, mean (V)
     - 0.793
     - 0.814
     - 0.805
     - pgood_th, 30 samples
   * - Rising threshold, sigma (mV)
     - 21.5
     - 21.8
     - 19.2
     - design aim 24, pgood_th
   * - Rising threshold, 3 sigma band (V)
     - 0.728 to 0.857
     - 0.748 to 0.879
     - 0.747 to 0.863
     - 0.68 to 0.92, pgood_th
   * - Hysteresis, sample mean (mV)
     - 39.1
     - 41.0
     - 41.3
     - 30 to 50, pgood_th
   * - Reference settled, 100 ns ramp (ns)
     - 223
     - 290
     - 136
     - 300, refstart
   * - Reference settled, 10 us ramp (ns)
     - 0
     - 0
     - 0
     - 300, refstart
   * - READY after the 100 ns ramp (ns)
     - 352
     - 404
     - 341
     - refstart
   * - Loop gain
     - 0.41
     - 0.42
     - 0.35
     - 0.8, refloop
   * - Lowest VOUT within 5% (V)
     - 0.800
     - 0.855
     - 0.62
     - 0.6, refmin
   * - VOUT when PGOOD falls (V)
     - 0.704
     - 0.693
     - 0.721
     - at least 0.6, burstend
   * - Lowest VOUT with PGOOD high (V)
     - 0.704
     - 0.693
     - 0.721
     - at least 0.68, burstend
   * - PGOOD after power-up (ns)
     - 560
     - 649
     - 438
     - 1000, powerup
   * - PGOOD after power-up, 200 pF store (ns)
     - 1033
     - 1243
     - 947
     - 1500, powerup
   * - PGOOD at +5 dBm (ns)
     - not run
     - 943
     - not run
     - 1000, clamp_hi
   * - Macro drain at 0.8 V (uA)
     - 2.61
     - not run
     - not run
     - 3 at tt, idle
   * - Macro drain held at 0.8 V from power-on, 30 samples (uA)
     - 1.97 to 2.78
     - not run
     - not run
     - 3 each at tt, idle

Before the switched stage 2 tail, the same benches read the last fall of
burstend at 0.703, 0.694 and 0.720 V, PGOOD after power-up at 562, 651 and
439 ns, and a macro drain of 2.68 uA at 0.8 V, on the extracted core. The
present clamp_hi deck gave PGOOD at +5 dBm 942 ns at ss_cold on that
comparator.

Start-up cases
--------------

``make refstart-sweep`` runs refstart on ramps from 100 ns to 40 us up to
0.8 V, and on 100 ns and 10 us ramps up to held levels from 0.5 to 1.8 V, at
every corner. The table comes from a run of the netlist before the switched
stage 2 tail, which moved the figures of the 100 ns ramp to 0.8 V by at most
4 ns. Settled is judged against a DC sweep down from 1.85 V to the same
level, so at 0.5 and 0.6 V the reference is judged against its own (starved)
operating point there. Times are from the end of the ramp, and a negative time means the
reference was settled or READY was up before the ramp ended.

.. list-table::
   :header-rows: 1
   :widths: 10 10 14 14 14 14 14 14

   * - Level (V)
     - Ramp
     - Settled, tt (ns)
     - READY, tt (ns)
     - Settled, ss_cold (ns)
     - READY, ss_cold (ns)
     - Settled, ff_hot (ns)
     - READY, ff_hot (ns)
   * - 0.8
     - 100 ns
     - 225
     - 352
     - 294
     - 406
     - 136
     - 341
   * - 0.8
     - 300 ns
     - 179
     - 301
     - 253
     - 363
     - 57
     - 232
   * - 0.8
     - 1 us
     - 0
     - 70
     - 118
     - 200
     - 9
     - 7 (a)
   * - 0.8
     - 3 us
     - 0
     - -611
     - 0
     - -427
     - 0
     - -1239
   * - 0.8
     - 10 us
     - 0
     - -4262
     - 0
     - -2744
     - 0
     - -5215
   * - 0.8
     - 40 us
     - 0
     - -23860
     - 0
     - -15073
     - 0
     - -22613
   * - 0.5
     - 100 ns
     - 840
     - 755 (a)
     - 1833
     - 2282
     - 388
     - 400
   * - 0.5
     - 10 us
     - 0
     - -2147
     - 248
     - 937
     - 0
     - -2664
   * - 0.6
     - 100 ns
     - 485
     - 506
     - 685
     - 763
     - 277
     - 351
   * - 0.6
     - 10 us
     - 0
     - -3023
     - 0
     - -791
     - 0
     - -3794
   * - 0.7
     - 100 ns
     - 259
     - 401
     - 398
     - 512
     - 189
     - 331
   * - 0.7
     - 10 us
     - 0
     - -3714
     - 0
     - -1902
     - 0
     - -4605
   * - 1.0
     - 100 ns
     - 406
     - 494
     - 502
     - 517
     - 277
     - 422
   * - 1.0
     - 10 us
     - 0
     - -5093
     - 0
     - -3955
     - 0
     - -6073
   * - 1.2
     - 100 ns
     - 434
     - 792
     - 530
     - 780
     - 303
     - 494
   * - 1.2
     - 10 us
     - 0
     - -5694
     - 0
     - -4818
     - 0
     - -6648
   * - 1.5
     - 100 ns
     - 467
     - 969
     - 562
     - 994
     - 321
     - 661
   * - 1.5
     - 10 us
     - 0
     - -6326
     - 0
     - -5927
     - 0
     - -7227
   * - 1.8
     - 100 ns
     - 489
     - 1100
     - 593
     - 1136
     - 333
     - 867
   * - 1.8
     - 10 us
     - 0
     - -6772
     - 0
     - -6510
     - 0
     - -7616

(a) READY rose while the branch current or VREF was still more than 5% away
from its settled value.

After a 100 ns ramp to 0.8 V the reference is within 5% and READY rises at the
times below (refstart, schematic of the detector, one run a corner and
crossing). On the 10 us ramp it has settled before the ramp ends everywhere.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12 12

   * - Figure (refstart, 100 ns ramp)
     - tt
     - ss_cold
     - ff_hot
     - ss_hot
     - ff_cold
     - ss_rclow
     - ff_rchigh
   * - Settled (ns)
     - 171
     - 262
     - 124
     - 194
     - 134
     - 178
     - 137
   * - READY (ns)
     - 312
     - 458
     - 216
     - 389
     - 234
     - 323
     - 386

``make refstart-sweep`` on the present reference (netlists of commit b64472a)
shows it leaving its zero state in every case. On ramps from 100 ns to 40 us
to 0.8 V it settles within 262 ns, and READY comes after it except on the 1 us
ramp at tt, where READY rises 32 ns before the ramp ends and the reference
settles 40 ns after it. On 100 ns ramps to held levels it takes up to 716 ns
at 1.8 V and 1896 ns at 0.5 V (ss_cold), and READY leads the settled
reference by 3 to 5 ns at 1.8 V (tt, ss_cold) and 0.6 V (ff_hot). These cases
lie outside the ready_settled row and stand on the pending list. The start-up
cases above and the paragraph below come from the former reference (25 um
self-cascodes, 4 x 1 um units on VG). On ramps to 0.8 V it
settled within 300 ns at every corner, the ref_startup row. On 100 ns ramps
to higher levels it takes longer, up to 593 ns at 1.8 V (ss_cold). At 0.5 V it takes 840 ns (tt)
and 1833 ns (ss_cold). READY comes early in two cases: on the 100 ns ramp to
0.5 V at tt, and on the 1 us ramp to 0.8 V at ff_hot, where it leads the
settled reference by 2 ns. Both stand on the pending list. The ready_settled
row holds READY to a settled reference on the 100 ns and 10 us ramps to
0.8 V.

At the cold crossings with low resistors that reference settled too slowly
and READY came early. The present one settles within 200 ns there (table
above).

Open points
-----------

detector_headroom is still missed at ss_cold. refmin reads 0.59, 0.685 and
0.535 V (tt, ss_cold, ff_hot) against 0.800, 0.855 and 0.62 V with the former
mirror. The core's PMOS copies drive VG and N2, so their drain voltage moves by
a volt between 1.8 and 0.8 V while the diode's stays at one VSG, and the VG
copy and with it the comparator bias lose current first. The supply-side
devices of the self-cascodes at L = 1 um fix that at tt and ff_hot. At ss_cold
the branch current itself leaves its band at 0.685 V, because the PMOS diode
needs about 0.42 V and X must stay above Y in branch 2 (design failures, fifth
and sixth passes).

The falling edge now loses most of its time before the comparator. VG sags by
about 20 mV during a fast fall and VREF drops by 30 mV with it, while the
comparator itself takes about 20 ns at ss_cold. The lowest fall in burstend
follows the short burst after the 2 us gap, where TAP still carries the lead
of the fast rise. Narrower PMOS copies, or a layout that keeps the copies'
drain junctions small, would reduce the sag.

With PGOOD high and VOUT at 0.8 V, the output branch and the fold still carry
about 0.3 uA at tt, because stage 1 saturates and stage 2 is never fully
switched. In the scratch idle run the highest seed (2.99 uA) had PGOOD high
and a reference branch 24% above nominal. Larger stage 1 loads cut this
current but slowed the fall at ss_cold (design failures, fourth pass).
