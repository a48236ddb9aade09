Power-good detector
===================

The detector raises PGOOD once VOUT has passed about 0.80 V and drops it again
about 40 mV lower. It is two leaf cells joined at the level pgood: pgref builds
a reference voltage VREF and a bias line VG from a beta multiplier, and pgcmp
compares a divided VOUT against VREF and drives PGOOD. Everything runs from
VOUT, and the whole detector draws 1.89 uA with VOUT held at 0.8 V (tt, DC
operating point of the pgood level).

Reference
---------

The core is an NMOS beta multiplier in weak inversion with K = 16. The diode
xm1 sets VG, sixteen copies of it (xm2) sit on the node S2 above the 250 kohm
res_high_po R1, and a PMOS mirror forces the same current into both branches.
The PMOS devices are self-cascodes (a wide L = 0.5 um device in triode above an
L = 0.35 um pair), and a native cascode holds the drain of xm2 near VG, so the
copies see drain voltages close to the diode's. At tt, S2 sits at 85 mV.

A second dVGS step is stacked on S2. A PMOS copy feeds the diode xb2 (source and
bulk on S2), whose gate N2 drives sixteen copies (xc2) through a native follower
into the node P2, where an NMOS copy of VG sinks the branch current. N2 is then
one VGS and one dVGS above ground, and P2 is N2 less a second dVGS. VREF is the
tap of a 1 Mohm and 2 Mohm divider between them, so VREF = (2 N2 + P2)/3. The
VGS falls with temperature and the dVGS steps rise with it, and the 2:1 tap is
the ratio that flattens VREF over the three corners (0.400, 0.410 and 0.405 V at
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
peaks at two to three times its settled value about 50 ns after the ramp ends, and the loop then settles in 100 to
200 ns (the settling times are in the table below).

READY
~~~~~

READY must come from a settled branch current, never from leaving the zero
state or from a VOUT level. A replica compares S2 against a fixed dVGS: QA is a
diode carrying six copy units and xqb (gate QA, source S2) is loaded by one
unit, so KR rises once S2 exceeds nUT ln 6, which is roughly two thirds of its
settled value.
KR must then hold while a copy of the branch current charges the node RD
(about 250 ns), because the overshoot passes through the 65% level on its way
up. PON and a low KR both reset RD, and READY = NOR(RDB, PON). Both resets are
natives, and a third native holds READY at VSS while PON is up, because below
about 0.45 V at ss_cold the replica's copies run out of drain voltage and KR can
read high with almost no branch current.

Comparator
----------

The divider is res_high_po, 2.3 Mohm from VOUT to the tap TAP and 2.35 Mohm
plus 0.35 Mohm below it, about 0.16 uA at 0.8 V. While PGOOD is low the bottom
0.35 Mohm is shorted, which raises the rising threshold to
VREF (2.3 + 2.35)/2.35, about 0.79 V. The divider's poly capacitance to the
substrate makes TAP trail a falling VOUT. With a 5 x 5 um MIM from VOUT to TAP,
PGOOD did not fall at all at tt and ss_cold while VOUT fell at 2.5 mV/ns from
1.0 to 0.3 V (nominal scratch runs). A 12 x 12 um MIM compensates it. A
larger MIM leads VOUT instead of trailing it, which speeds the falling edge but eats the
hysteresis on the slow triangle, and 12 um with the 0.35 Mohm segment gives 40
to 43 mV.

Stage 1 is a native pair (W = 10, L = 2 um) at the level of VREF, with
600 kohm loads and a tail of two VG copies under a native cascode. Its tail
runs through a 50 kohm res_high_po, and the drop there (ST1) is the comparator
bias that refmin reads. Stage 2 is an lvt pair on stage 1's outputs with PMOS
diode loads, mirrored to a push-pull output CMP. CMP is high while TAP is above
VREF. A native with its gate on its source leaks a few nA from CMP, so a
comparator starved at low VOUT reads low. PGOOD = NOR(CMPB, READYB), and PON
also pulls PGOOD low.

Mismatch budget
---------------

The budget below comes from scratch runs of the pgood level on a slow rising
ramp of VOUT (0.6 to 1.0 V over 10 us) at tt, 30 fixed seeds. For each group
only that group's devices keep their mismatch, and copies of the kit's models
with the mismatch terms removed stand in for all others. The groups' root sum
of squares comes close to the total, so the devices outside them (tails,
start-up, READY and logic) add little. Each device's offset enters the
comparison once, through the divider ratio of about 2. A 120-seed run of all
devices at tt gives 26.8 mV.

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

Stage 2 sets the sigma. Its pair (W = 1, L = 0.5 um) sees only stage 1's gain,
which is about 3 by hand (the native pair's gm at half of a 240 nA tail times
600 kohm). A trial with a W = 4, L = 1 um pair and larger stage 2 mirrors
brought the total from 22 to 17 mV on the same 30 seeds, but the larger gates
slowed the falling edge from 33 to 77 ns at tt, so it was not kept. The PMOS mirrors of the core and of the second step
come next, at about 10 mV each.

Results
-------

The figures come from ``signoff sim`` on the schematic, with 30 mismatch
samples for pgood_th. The falling delay comes from a nominal scratch run of the
pgood level with VOUT falling at 2.5 mV/ns from 1.0 V. It is the time from VOUT
crossing the falling threshold of the slow triangle to PGOOD crossing VOUT/2. These runs had two small changes that circuits/pgcmp.sp does not
carry: the CMP leak at L = 4 um instead of 2 um, and the PGOOD leak tried above.
The whole-macro figures in the README come from the netlist as committed.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 28

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit, run
   * - Rising threshold, mean (V)
     - 0.788
     - 0.805
     - 0.803
     - pgood_th, 30 samples
   * - Rising threshold, sigma (mV)
     - 28.9
     - 29.8
     - 25.5
     - design aim 24, pgood_th
   * - Rising threshold, 3 sigma band (V)
     - 0.701 to 0.874
     - 0.716 to 0.894
     - 0.727 to 0.880
     - 0.68 to 0.92, pgood_th
   * - Hysteresis, sample mean (mV)
     - 40.1
     - 43.9
     - 41.0
     - 30 to 50, pgood_th
   * - Falling delay at 2.5 mV/ns (ns)
     - 34
     - 83
     - 14
     - 20 at ss_cold, nominal scratch run
   * - Reference settled, 100 ns ramp (ns)
     - 200
     - 258
     - 119
     - 300, refstart
   * - READY after the 100 ns ramp (ns)
     - 338
     - 378
     - 334
     - refstart
   * - Loop gain
     - 0.41
     - 0.42
     - 0.35
     - 0.8, refloop
   * - Lowest VOUT within 5% (V)
     - 0.795
     - 0.855
     - 0.62
     - 0.6, refmin
   * - PGOOD after power-up (ns)
     - 559
     - 645
     - 433
     - 1000, powerup
   * - PGOOD at +5 dBm (ns)
     - 868
     - 935
     - 697
     - 1000, clamp_hi
   * - VOUT when PGOOD falls (V)
     - 0.650
     - 0.585
     - 0.180
     - at least 0.6, burstend
   * - Lowest VOUT with PGOOD high (V)
     - 0.650
     - 0.585
     - 0.690
     - at least 0.68, burstend
   * - Macro drain at 0.8 V (uA)
     - 1.99
     - 1.87
     - 5.31
     - 3 at tt, idle

Start-up cases
--------------

``make refstart-sweep`` runs refstart on ramps from 100 ns to 40 us up to
0.8 V, and on 100 ns and 10 us ramps up to held levels from 0.5 to 1.8 V, at
every corner. Settled is judged against a DC sweep down from 1.85 V to the
same level, so at 0.5 and 0.6 V the reference is judged against its own
(starved) operating point there. Times are from the end of the ramp, and a
negative time means the reference was settled before the ramp ended.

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
     - 200
     - 338
     - 258
     - 378
     - 119
     - 334
   * - 0.8
     - 300 ns
     - 155
     - 277
     - 211
     - 334
     - 36
     - 202
   * - 0.8
     - 1 us
     - 2
     - 33
     - 89
     - 163
     - 0
     - -67
   * - 0.8
     - 3 us
     - 0
     - -820
     - 0
     - -472
     - 0
     - -1279
   * - 0.8
     - 10 us
     - 0
     - -4483
     - 0
     - -2894
     - 0
     - -5232
   * - 0.8
     - 40 us
     - 0
     - -23975
     - 0
     - -15103
     - 0
     - -22627
   * - 0.5
     - 100 ns
     - 712
     - 694 (a)
     - 1664
     - 1456 (a)
     - 318
     - 362
   * - 0.5
     - 10 us
     - 0
     - -2433
     - 98
     - 754
     - 0
     - -2679
   * - 0.6
     - 100 ns
     - 325
     - 467
     - 612
     - 713
     - 207
     - 323
   * - 0.6
     - 10 us
     - 0
     - -3309
     - 0
     - -920
     - 0
     - -3809
   * - 0.7
     - 100 ns
     - 226
     - 370
     - 350
     - 475
     - 112
     - 313
   * - 0.7
     - 10 us
     - 0
     - -3956
     - 0
     - -2041
     - 0
     - -4621
   * - 1.0
     - 100 ns
     - 373
     - 483
     - 455
     - 504
     - 248
     - 403
   * - 1.0
     - 10 us
     - 0
     - -5281
     - 0
     - -4142
     - 0
     - -6091
   * - 1.2
     - 100 ns
     - 408
     - 784
     - 490
     - 775
     - 283
     - 462
   * - 1.2
     - 10 us
     - 0
     - -5857
     - 0
     - -5208
     - 0
     - -6668
   * - 1.5
     - 100 ns
     - 444
     - 953
     - 530
     - 985
     - 303
     - 603
   * - 1.5
     - 10 us
     - 0
     - -6478
     - 0
     - -6031
     - 0
     - -7250
   * - 1.8
     - 100 ns
     - 470
     - 1083
     - 566
     - 1121
     - 318
     - 794
   * - 1.8
     - 10 us
     - 0
     - -6926
     - 0
     - -6566
     - 0
     - -7642

(a) READY rose while the branch current was still more than 5% away from its
settled value.

The reference leaves its zero state in every case. On ramps to 0.8 V it
settles within 300 ns at every corner. On 100 ns ramps to other levels it
takes longer, up to 566 ns at 1.8 V (ss_cold), and at 0.5 V it takes 712 ns
(tt) and 1664 ns (ss_cold).

Open points
-----------

Three rows are still missed, and the threshold sigma is above its design aim.
fall_level misses at ss_cold and ff_hot, no_low_pgood at tt and ss_cold, and
detector_headroom at every corner.

The falling edge is too slow at ss_cold. The drain junctions of the wide PMOS
copies sit in the n-well at VOUT, so a VOUT falling at 2.5 mV/ns pulls charge
out of the ground-referenced nodes VG and N2. The branch current then sags by
about 15% and VREF by about 25 mV during the fall, and the comparator's tails
follow VG down (nominal scratch run at ss_cold). Together with the slow
stage 1 (600 kohm loads with their own poly capacitance) this gives the 83 ns delay at ss_cold, so fall_level and
no_low_pgood miss there. A fix needs the copies' drains held against VOUT (a
cascode with a VOUT-referenced gate) or narrower copies, and a faster stage 1.

At ff_hot, fall_level reads 0.180 V although every real falling edge comes at
0.690 to 0.715 V. In the 2 us gap VOUT decays to about 13 mV, PGOOD leaks up
to within a few mV of it through the NOR's PMOS, and when the next burst starts
PGOOD crosses VOUT/2 from above at 0.024 and 0.179 V. PGOOD needs a pull-down
that wins against the PMOS leakage with almost no supply. A native of L = 4 um
with its gate on its source was tried and is too weak, so it is not in
circuits/pgcmp.sp.

The branch current and the comparator bias leave their 5% band near 0.8 V
(refmin). Most of the band is used between 1.8 and 0.8 V already, because the
self-cascode copies gain only about 3 in weak inversion and their drain voltage
moves by a volt. At ss_cold the PMOS gate drive (0.42 V) and the NMOS diode
(0.45 V) also leave too little drain voltage for the copies at 0.6 V.

The 30-sample sigma of the rising threshold is 26 to 30 mV against an aim of
24 mV. A 120-seed scratch run at tt gives 26.8 mV, so this is not sampling
scatter. Stage 2 is the group to enlarge once the falling edge has margin.

The kick overshoots more the higher VOUT ends, because PON rises with VOUT. On
100 ns ramps to held levels of 1.0 to 1.8 V the reference settles in 250 to
570 ns, and at 0.5 V (tt and ss_cold) READY rises while the current is still
moving, since the replica's copies have little drain voltage there. A kick
that lets go on the current comparison rather than on VG would fix both.
