Design failures
===============

Each entry is a design or bench failure met while building the macro, with its
cause and the fix. Figures come from the schematic, run with ``signoff sim`` at
the corner named.

Rectifier core
--------------

First-cut bridge too small
   With 8 um NMOS and 32 um PMOS the core reached 22.6% at tt through a guessed
   match and 29.4% once matched. The PMOS threshold takes almost all of the
   drop at the crest (0.38 V above VOUT). A sweep of the bridge widths with a
   fresh match each time flattened out near 38% from 32 um NMOS and 128 um PMOS
   (39.2% at 48 and 192 um), so the bridge takes 32 and 128 um.

Drain junction forward-biased at ss_cold
   With equal 4 um n-well switches the PMOS drain junction forward-biased by
   0.37 V at ss_cold, against the 0.3 V row. The crest sits only 0.43 V above
   VOUT, under the lvt threshold, so the node-side switch stays in weak
   inversion and the VOUT-side one pulls the well back every low half-cycle.
   Sizing the pair 8 um against 1 um brought it to 0.27 V, at a cost of about
   2 points of PCE at ss_cold.

Match for 2 kohm holds VOUT into 20 kohm near 1.01 V
   The match search aims at 1.05 V into 20 kohm. Designing the network for a
   core up to twice as resistive moved VOUT into 20 kohm by under 10 mV while
   PCE into 2 kohm fell by 8 points, so the light-load level is set by the core
   and not by the match. The search keeps the best-PCE network and reports the
   miss. The function rows (0.8 V) are met.

Bulk biasing gains nothing at -7 dBm
   bulkgain reads 38.0% for the macro against 38.7% for the same bridge with
   its wells tied, each with its own match, at tt. At -7 dBm neither well
   switch reaches strong inversion, so the switches add capacitance and little
   else. The stretch row on the gain is unmet.

Stale match in a sweep
   One sweep run from a discharged start read 12.6% at tt and looked like a
   second, low operating point. It had picked up the match of an earlier,
   smaller bridge. With its own match the same bridge reaches 38.4% from a
   discharged start, the same as from a precharged one.

No bridge size meets both PCE at ss_cold and the light-load level
   Re-sizing for 33% at ss_cold and 0.95 V into 20 kohm at ff_hot (each size
   with its own match) found no size that reaches both within the 0.3 V
   junction row. A wider PMOS raises PCE at ss_cold and lowers the light-load
   level, a narrower NMOS does the reverse, and a weaker VOUT-side n-well
   switch cost 3.4 points at ss_cold because the well lost its forward body
   bias. The bridge is drawn at 160/24 um with a 12:1 n-well switch pair
   (31.5% and 0.919 V on the schematic). doc/bridge_sizing.rst has the sweep.

Smaller coupling capacitors
   Halving the coupling capacitors to cut their bottom-plate load lost 0.3 to
   0.4 points at ss_cold, because their series reactance grows faster than the
   load falls. They stay at two 30 um units a side.

Clamp, test gates and their benches
-----------------------------------

Clamp overshoot
   The first clamp (5 um diode, 0.9 Mohm, no capacitor) overshot by 0.28 to
   0.30 V under a 1.7 mA step and peaked at 1.94 V at ss_cold, because its gate
   settled with a time constant of about 2 us. A kick capacitor of 0.25 to 1 pF
   with the same resistor turned the shunt on during slow ramps (10 to 50 uA
   at ff_hot). A three times wider diode into 300 kohm with a 0.2 pF capacitor
   keeps the step overshoot under 2 mV.

Clamp knee spread
   The knee at 100 uA spread from 1.22 V at ff_hot to 1.54 V at ss_cold, wider
   than a 0.10 V budget, because the diode and shunt thresholds add. That
   budget was replaced by two bounds: VOUT at +5 dBm at most 1.50 V at ss_cold,
   and under 1 uA at 1.0 V at ff_hot.

Clamp current below the knee
   Two thirds of the old clamp's 1.16 uA at 1.0 V at ff_hot was the diode and
   resistor branch, not the shunt. A diode at L 1 (higher, sharper threshold)
   into 460 kohm brought it to 0.56 uA with the knee at 1.45 V at tt, and a
   600 um shunt still sinks 1.7 mA at 1.71 V at ss_cold.

Diode gate area as a kick capacitor
   A large, long diode (60/4 um) with 1 Mohm drew 166 uA on a 2 mV/ns ramp at
   ff_hot, because its gate area couples the shunt gate to the n-well at VOUT.
   The diode is kept at 30 um2 of gate.

clamp_hi barely loads the clamp
   With no clamp at all clamp_hi reads 1.414, 1.491 and 1.325 V, because the
   rectifier through the 2 kohm match holds VOUT near 1.48 V at ss_cold with
   only about 20 uA in the clamp. The bound at ss_cold is therefore set by the
   rectifier, with about 10 mV to spare whatever the clamp does. This did not
   hold for long. With the first extracted core, and later on the schematic
   with the same clamp (1.554 V at ss_cold), VOUT went over 1.50 V, as the
   entries below record.

clamp_hi at ss_cold is the rectifier's settled level
   The 1.51 V peak at ss_cold on the extracted core is neither the power-up
   overshoot nor the dump at the TEST release. VOUT settles at 1.497 V with a
   25 mV peak-to-peak ripple at twice the RF frequency, and the release adds
   about 1 mV. Without the clamp the extracted core settles at 1.500 V (1.512 V
   peak), and 15 uA in the clamp lowers it by only 2.6 mV, so the rectifier
   looks like about 175 ohm there. The 1.491 V of the entry above does not
   hold on the extracted core. A peak of 1.495 V takes about 100 uA at 1.483 V
   at ss_cold, but the knee moves about 105 mV from tt to ss_cold in every
   sizing tried, mostly with temperature (82 mV from 27 to 0 C at tt). The
   knee would have to sit near 1.38 V at tt, where the clamp draws 1.1 to
   1.2 uA at 1.0 V at ff_hot. Fixed by the resistor tap (see below).

Resistor branch leak at ff_hot
   At 460 kohm the diode and resistor branch drew 0.45 of the clamp's 0.56 uA
   at 1.0 V at ff_hot. At 2.8 Mohm the branch draws about a quarter of that,
   and a 320/0.3 um shunt then sinks 26 uA at 1.48 V at ss_cold (9.4 uA before)
   with 0.53 uA at 1.0 V at ff_hot and the knee at 1.43 V at tt. A shunt at
   L 0.15 leaks more at ff_hot for the same knee (0.64 uA with 2.8 Mohm).

Long shunt gate too slow for the TEST release
   A 300/1 um shunt with 2.8 Mohm has three times the old gate area and a
   fifth of its diode current, so its gate was still rising 1 us after the
   TEST release. clamp_hi with the extracted core peaked at 1.510 V at ss_cold
   right after the release, with the clamp at 29 uA and climbing at the end of the run. The
   shunt is now L 0.3 with 96 um2 of gate. It still lags by a few hundred
   nanoseconds, so the peak (1.509 V) comes at the release and the peak has
   fallen to 1.505 V by the end of the run.

The old clamp on the schematic at ss_cold
   With the old clamp, clamp_hi on the schematic read 1.554 V at ss_cold,
   well above the 1.509 V of the extracted core. The schematic rectifier
   settles near 1.535 V after the TEST release, so it needs about 400 uA in
   the clamp at 1.47 V to keep the peak under 1.50 V. The entry above that
   reads 1.491 V without a clamp no longer holds on the schematic either.

Gain stages between the sense node and the shunt
   Three ways of adding gain were tried in scratch decks, with the rectifier
   replaced by 1.548 V behind 175 ohm, 20 pF and 20 kohm, and a 10 ns step
   from 1.404 V standing in for the TEST release. Every one was rejected.

   * The diode and resistor node drove an NMOS with a resistor load, whose
     drain drove a PMOS shunt. The DC curve was good (knee 1.45 V at ss_cold,
     1.18 V at ff_hot, 0.12 uA at 1.0 V at ff_hot), but the PMOS gate is
     coupled to its n-well at VOUT and must fall about 0.9 V, so the step
     peaked at 1.53 V.
   * A PMOS and NMOS diode stack mirrored into the resistor load sensed fast,
     but the knee moved 290 to 320 mV from ss_cold to ff_hot, and with the
     knee at 1.44 V at ss_cold it drew 0.97 uA at 1.0 V at ff_hot.
   * A second, inverting stage in front of an NMOS shunt made the knee very
     sharp (100 uA to 1.7 mA within 2 mV), but the loop then has a gain of
     some hundreds around the rectifier's 175 ohm and 20 pF. VOUT went into a
     limit cycle between 1.14 and 1.50 V at ss_cold, and a kick capacitor on
     the shunt gate did not stop it.

   A fast, stable loop around that output leaves room for a gain of about two
   at most, with no slow node inside it.

Shunt gate from a resistor tap
   The sense PMOS takes its gate from a tap on the gate resistor instead of
   its own drain. With the tap at 0.4 of the way up, the gate moves about 1.7
   times as fast as VOUT above the knee and stays near VSS below it. The
   sense PMOS is two 0.5 um fingers at L 4, which run at a much higher
   current density than the old 30/1 diode. The knee then moves 152 mV from
   ss_cold to ff_hot instead of 255 mV, and only 64 mV from tt to ss_cold. The
   same device as a single 1 um finger put the knee 80 mV higher. The shunt
   was halved to five 32/0.3 um fingers so that the unchanged 0.2 pF kick
   capacitor moves its gate further. The clamp alone, extracted, reads:

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - ss_cold
        - ff_hot
      * - knee at 100 uA (V)
        - 1.289
        - 1.353
        - 1.201
      * - VOUT at 1.7 mA (V)
        - 1.379
        - 1.436
        - 1.301
      * - current at 1.0 V (uA)
        - 0.052
        - 0.030
        - 0.184
      * - current at 0.8 V (uA)
        - 0.0048
        - 0.0015
        - 0.017

   clamp_hi peaks at 1.461 V at ss_cold on the extracted core (1.509 V
   before), and on the schematic at 1.414, 1.469 and 1.336 V at tt, ss_cold
   and ff_hot. The stress figure is unchanged at 1.89 V on the schematic at
   ss_cold, because the test gates set it. The kick capacitor is charged
   during the +5 dBm power-up and has not fully discharged by the release at
   2 us, so a copy of clamp_hi on the schematic with the release at 8 us was
   also run at ss_cold. VOUT then sat at 1.351 V with TEST asserted, peaked
   at 1.452 V at the release and settled near 1.39 V. powerup at ff_hot on
   the extracted core still ends at 0.914 V, and idle reads 2.575 uA at tt
   with 0.005 uA in the clamp.

Larger kick capacitor
   A 0.8 pF kick on the 160 um shunt brought the release peak in the stand-in
   deck down to 1.445 V, but at -7 dBm at ff_hot it held VOUT near 0.8 V for
   about a microsecond, because the gate then discharges through 2.8 Mohm.
   powerup still read 0.949 V at the end, only because the gate had discharged
   by then, and clamp_hi read 1.41 V at ss_cold only because the gate was still
   charged from power-up when TEST was released. The kick stays at 0.2 pF.

Weak load gate
   The first load gate (12 um NMOS, 4 um PMOS) was 850 ohm at VOUT 1.17 V,
   where neither device has much drive. It is now 24 um and 48 um.

Idle latch not resolving
   After a symmetric burst both bridge nodes sit near VOUT/2, and at ss_cold
   the latch had not resolved 5 us later. The idle bench pulls RFNB to VSS for
   0.7 us after the burst and checks the latch before reading.

Wrong well error from a failed operating point
   When Newton failed, ngspice fell back to a pseudo-transient that left the
   10 pF readers unsettled, and testmode printed a plausible 277 mV. The deck
   now sets its own optran and checks the held and forced nodes of each
   solution, and prints nothing when they are off.

N-well gate inverter rails
   An n-well gate inverter between VOUT and the well left the read PMOS only
   0.3 V of drive in TEST. The inverter runs between the well and VSS.

N-well reads pulled the wells under VOUT at TEST entry
   Raising TEST with RF on and the readers at 0 V (tbentry), the n-well
   transmission gates shared each 10 pF reader with a well of a few tens of
   fF. At the end of the 10 ns TEST edge the n-wells sat 0.71 to 0.88 V under
   VOUT at every corner and power, forward-biasing the bridge PMOS source
   junctions. Each n-well read is now one PMOS of 0.42/4 um with no NMOS
   half. It passes about 0.3 uA into a reader at 0 V, and the wells stay
   within 53 to 107 mV of VOUT. The price is a slow read that works only with
   the well above about 0.7 V, so at -7 dBm in TEST, where VOUT sits at
   0.35 V, the n-well lines do not read.

Power-good detector
-------------------

Start-up device fought the reference
   A long PMOS with its gate on VSS pulled the start node up and drew 52 uA at
   1.8 V. It was replaced by a run node driven by a copy of the branch current.

Diode pull-up too weak to start
   A three-diode pull-up gave only picoamperes at 0.6 V, so on a slow ramp the
   reference crept up with an 18 us time constant and started only near 0.96 V.
   The run node now compares a PMOS-side and an NMOS-side copy of the branch
   current, which differ by about K while the loop is starting, and drives the
   kick device through an inverter with a high threshold. It starts below
   0.55 V at every corner.

Supply dependence of the branch current
   With L = 0.5 um PMOS the branch current fell from 525 to 184 nA between 1.8
   and 0.6 V. A cascode on the NMOS diode and L = 1 um PMOS reduced it but the
   current still leaves the 5% band near 1.6 V, so refmin misses.

Threshold spread over corners
   Comparing the divided VOUT against the NMOS gate-source voltage alone gave
   0.69 to 0.85 V over corners. A source resistor of 3.4 times the reference
   resistor brought it to 0.80 to 0.83 V.

Mismatch of the rising threshold
   The 30-sample sigma is 63 to 87 mV, so the 3-sigma row fails at every
   corner. The PMOS mirror offset is multiplied about 5.7 times by the
   comparator's source drop and again by the divider ratio. Larger mirrors
   (L = 4 um) brought sigma to 31 mV at tt but slowed start-up from 448 to
   1227 ns at a 100 ns ramp, and were reverted. A differential comparator
   against a settled VREF gave 19 mV sigma on the falling threshold but did not
   start on the 40 us ramp, and was reverted too.

Ready signal releases before the reference settles
   READY is released once the reference leaves its zero state, not once its
   current has settled. A starved reference reads as above threshold, so in the
   larger-mirror trial PGOOD asserted at 0.60 to 0.66 V. The first cut hides
   this because its reference settles before VOUT reaches the threshold. The
   ready signal must be released on a current comparison.

Slow falling edge
   PGOOD falls 300 to 500 ns after VOUT falls through the falling threshold at
   2 mV/ns, and at ss_cold not before VOUT reaches 0.5 V. The comparator's
   source resistor cuts its gain about five times at 100 to 200 nA. A fast
   deassert path is needed.

Fast-fall trial on the comparator
   A trial comparator with capacitors across the divider and onto the mirror
   gate, and the source resistor bypassed while PGOOD is high, fell within 4 to
   22 ns of the falling threshold at tt and ff_hot and within 55 ns at
   ss_cold. At ss_cold the mirror capacitor slowed the reference so much that
   PGOOD asserted with READY at 0.73 V with 4 mV of hysteresis, so the trial
   was not kept. It showed three causes of the slow fall. The measured 73 mV of
   hysteresis is mostly comparator delay, since the divider alone gives about
   29 mV. The divider's poly capacitance (about 410 fF) makes its tap trail
   VOUT by 25 to 30 ns. The reference's branch current sags 40 to 50% while
   VOUT falls at 2 mV/ns. The fix starts in pgref, with a branch current held
   against a falling VOUT and a ready signal that waits for it.

Layout
------

Guard-ring contacts too close
   Abutting devices whose guard rings differ in height, and contact arrays on
   both the horizontal and vertical segments of a tap ring, put ring contacts
   closer than licon.2 allows. Devices are placed 0.5 um apart with their
   bottom ring segments joined in local interconnect, and tap rings take
   contacts on their vertical segments only.

Via pitch on a finger strip
   Two via1 on one 0.23 um finger strip at 0.45 um pitch left a 0.13 um
   metal1 notch (met1.2). The pitch is 0.5 um, and metal1 runs past the via
   ends for the one-direction overlap rule.

Corner vias of one guard ring
   Guard-ring vias on two adjacent sides of one generated device overlap at
   the corner (mcon width and spacing), so only opposite sides are used.

Bridge node capacitance
   Full-length metal2 straps on every strip put drain and source straps side
   by side 0.16 um apart, giving 41.7 fF from RFPB to VOUT. Each strip now
   takes vias only on the half toward its own plate, which gives 29.0 fF.

Mirror broken by gate contacts
   At L below 0.26 um with several fingers the generator alternates gate
   contacts top and bottom, so a mirrored placement is not symmetric. The left
   devices are the right ones flipped, with the ring metal on the outer side.

Crest drop on a capacitance-only extraction
   A DC row judged on a capacitance-only extraction equals the schematic, so a
   layout margin tests nothing. The bridge's own configuration extracts "rc".

A test gate row met only on the schematic
   Listing tload as a cell with no layout made the test gates' row fail as met
   on the schematic. The bench includes the tload netlist instead.

Power-good detector, rebuilt
----------------------------

The detector was rebuilt as a beta-multiplier reference that forms VREF from
one VGS and two dVGS steps, a divider of VOUT, and a two-stage comparator
(native pair, then an lvt pair). The notes below come from its scratch runs.

Divider tap trailing VOUT
   The divider's poly capacitance to the substrate made the tap trail a
   falling VOUT, and with a 5 um MIM from VOUT to the tap PGOOD did not fall
   at all at tt and ss_cold while VOUT fell at 2.5 mV/ns. A 12 um MIM
   compensates the tap. A larger one leads VOUT and eats the hysteresis.

Slow reference divider
   A 15 Mohm VREF divider slowed VREF at start-up, so it was cut to 3 Mohm.
   Its current is taken within the two branches and costs no supply current.

Kick overshoot passes the READY level
   The start-up kick overshoots the branch current two to three times, and on
   its way up it passes the 65% level at which the current comparison trips.
   READY therefore also waits for a delay node charged by a copy of the
   branch current (about 250 ns).

READY with no branch current at low VOUT
   Below about 0.45 V at ss_cold the replica's copies run out of drain voltage
   and the comparison can read high with almost no current. Natives reset the
   delay node and hold READY low while the zero-state node is up.

Larger second-stage pair
   A W 4, L 1 um second-stage pair brought the threshold sigma to 17 mV at tt
   but slowed the falling edge from 33 to 77 ns, so it was not kept. The
   rising threshold's sigma is 26 to 30 mV over 30 samples.

Test current in the bridge NMOS straps
   The RF plates and the VOUT plate are wide enough for the 10 mA that a forced
   node draws in TEST, but inside the NMOS the current is shared by only three
   drain strips. At ff_hot (10.7 mA) each 0.32 um metal2 strap carries 3.6 mA
   and each of its via1 cuts about 0.9 mA, against the kit's average limits at
   90 C of 2.8 mA/um and 0.29 mA a via1 (sky130_fd_sc_hd__max.tlef). Those
   limits are for a ten-year life, and the forcing lasts seconds at wafer
   test, but no peak-current rule was checked. Not mended yet: the strips
   would need metal3 over them or more NMOS fingers.

Benches
-------

pi in parameter expressions
   Under the kit's hsa compatibility mode ``pi`` is undefined in ``.param``
   expressions, so board.inc computes its own angular frequency.

Two-argument max in control scripts
   The kit's start-up defines ``max`` and ``min`` as two-argument functions, so
   a vector's extreme is taken with ``vecmax`` and ``vecmin``.

PGOOD read on a dead VOUT
   powerup's first PGOOD rise was found at 0.65 ns, where PGOOD and VOUT/2 are
   both a few millivolts. PGOOD is now judged only once VOUT has passed 0.3 V,
   and burstend counts PGOOD as high only above 0.3 V as well as above VOUT/2.

Failed measures void a run
   signoff voids a run whose failed measure feeds other lines. The measures
   that can fail by design (a PGOOD fall that never comes) are listed in the
   bench's may_fail.

Cold-start forward bias at +5 dBm
   clamp_hi first held TEST high from t = 0 and read the bridge junctions
   only after 100 ns. Run as the application starts (TEST low, store and
   wells discharged), the junctions read 0.425, 0.427 and 0.411 V at tt,
   ss_cold and ff_hot, each during the first 15 ns. On those first RF
   periods the coupling capacitors are still empty, so a bridge node swings
   about VSS and dips under its p-well before the lvt switch follows. The
   deck now prints that peak as vfwd_coldstart_v and the row reads from
   30 ns on (0.141, 0.175 and 0.109 V), which the row's text says.

vector() is not zero
   ``vector(2)`` holds 0 and 1, not two zeros. The idle deck read in one
   latched state only (the mismatch row) therefore took the unread state's
   1 A as the larger drain. The result vector is now ``0*vector(2)``.

A parameter read only in the control block
   signoff refuses a row that sets a parameter its deck never names in
   braces. The idle deck's number of latched states reaches the control
   block through a source, ``vstates states_node 0 {states}``, read back
   with ``@vstates[dc]``.

Whole-macro benches too slow on the extracted core
   With the bridge and clamp extracted, every finger is its own transistor
   (about 175 in the core against a handful on the schematic), and a run costs
   three to four times more. burstend (10 us of RF at a 20 ps largest step)
   did not finish in 30 minutes at any corner, and the whole run took 52
   minutes against CI's 30. powerup and burstend only read envelope levels and
   PGOOD edges, so their largest step was raised to 50 ps. At tt on the
   extracted core powerup then took 4.9 minutes instead of 8.9 (four runs
   sharing the machine in both cases), and read VOUT 1.6 mV lower and PGOOD
   0.7 ns earlier. A 100 ps step read 8.8 mV lower, which is too coarse.
   burstend's first burst was cut from 2.5 to 1.5 us, since VOUT settles
   within 1 us, and a tt run then took 13 minutes. clamp_hi keeps 20 ps, because its peak and
   stress figures would be read low by a coarse step. Redrawing the clamp's
   shunt in 10 fingers instead of 60 made no measurable difference to a
   clamp_hi corner (about 10 minutes either way, on a shared machine).

Fewer bridge fingers
   Halving the bridge PMOS fingers (20 of 8 um) made a tt powerup about a
   fifth faster in a scratch run, but it was not kept. The capacitance-only
   extraction leaves out gate resistance, which grows four times a finger,
   and at 915 MHz the loss it adds would not show in any row.

Power-good detector, second pass
--------------------------------

PGOOD above VOUT/2 on a dead VOUT
   Once VOUT had decayed below about 0.25 V in a long gap, PGOOD rose to
   0.8 of VOUT at ff_hot, and burstend read the next burst's start as a fall
   at 0.01 to 0.26 V. With every gate near VOUT, the NOR's lvt PMOS at
   L = 0.35 um leaked more at VSG = 0 than its NMOS conducted at VGS = VOUT.
   A native of 1 x 4 um with its gate on VSS, tried alone, left PGOOD at 0.88
   of VOUT at ff_hot, which is why it looked too weak. The NOR's PMOS are now
   drawn at L = 1 um, and with the same native PGOOD stays below 0.08 of
   VOUT down to 10 mV at every corner (DC sweep of the NOR with its inputs at
   VOUT). A native with its gate on PGOODB instead held PGOOD low at every
   level, but at VGS = VOUT it also beat the NOR when PGOOD had to rise, and
   PGOOD never rose at tt and ss_cold.

Slow falling edge at ss_cold
   With VOUT falling at about 2.5 mV/ns, the tap crossed VREF at 0.78 V at
   ss_cold but PGOOD fell only 83 ns later, at 0.63 V (scratch run of the
   pgood level fed by a gated current into 20 pF and 20 kohm). Stage 1 took
   18 ns behind its 600 kohm loads, CMP took 39 ns to slew, and VG sagged by
   25 mV during the fall, which halved every tail current at ss_cold. Stage 1
   now has five tail units and 200 kohm loads (4 ns), stage 2 has three tail
   units, and CMPB's NMOS is weakened so that CMPB rises early. The same run
   now falls at 0.68 V. Each further tail unit on VG slows the reference's
   start-up by about 8 ns at ss_cold, so six stage 1 units (301 ns) missed
   ref_startup.

Comparator tails behind a resistor
   A 1 or 2 Mohm resistor between VG and the comparator's tail gates was
   tried against the sag of VG on a falling VOUT. The fall came 2 to 20 mV
   higher at ss_cold, but the reference then took 0.8 to 1.2 us to settle,
   so it was not kept.

Longer self-cascode PMOS for headroom
   Most of refmin's loss below 1.8 V is the output conductance of the core's
   PMOS copies, whose drain voltage moves by a volt. With the upper device of
   every self-cascode at W 100, L 1 um (and W 8 um VG units), the branch
   current, VREF and the comparator bias all held within 5% to 0.60 V at every
   corner, but the larger gates on X and VG slowed the reference's start-up
   to 540 ns (tt) and 1000 ns (ss_cold). Upper devices of W 25 to 50 um at
   L 1 um still took 430 to 600 ns in scratch runs, so none was kept. At
   ss_cold a second limit is the stack of branch 2: the PMOS diode needs
   about 0.42 V, and X must stay above Y, which the native cascode holds
   at 0.26 V. A 2 x 4 um native brings Y down to 0.19 V.

Comparator tail without its cascode
   Dropping the native cascode and drawing the tail at L = 4 um made the
   comparator bias leave its band at 1.1 V instead of 0.8 V. A narrower
   native cascode (1 x 4 um) lowers CT1 to 0.16 V and moves the band's edge
   from 0.80 to 0.74 V at tt, but the rest follows the core's own drift.

Threshold sigma up with 200 kohm stage 1 loads
   Five tail units with 200 kohm loads gave stage 1 about 0.8 of its former
   gain, and the rising threshold's 30-sample sigma went from 29 to 33 mV at
   tt, because stage 2's offset is divided by that gain. Loads of 300 kohm
   bring the gain to about 1.25 times the former and the sigma to 26 mV, and
   the falling edge came out 10 mV higher at ss_cold as well.

Power-good detector, third pass
-------------------------------

The entries below come from scratch runs of the pgood level at ss_cold, with
the refstart ramp (100 ns to 0.8 V) or the burstend pattern, unless a bench
is named.

Kick released on the current comparison
   KR was made to pull PON down through an lvt NMOS (W 1, L 0.5 um), and the
   reset of KR by PON was removed. The overshoot fell from 2.0 to 1.4 times
   the settled current, but the current then dipped to 0.82 and came back
   over several hundred nanoseconds. The reference settled in 588 ns
   against 295 ns, and READY rose with the current at 0.91, so it was not
   kept.

Stronger kick on X
   xkx at 1 x 2, 2 x 1 and 1 x 1 um instead of 1 x 4 um, still released on
   VG, pulled X down sooner but overshot 2.7 to 3.3 times. The reference
   settled in 408 to 418 ns and READY rose 11 to 194 ns after the ramp, long
   before it settled.

Long self-cascodes with a kick released on the current
   With the upper self-cascode devices at W 100, L 1 um, refmin held to 0.54,
   0.70 and 0.52 V (tt, ss_cold, ff_hot), and to 0.68 V at ss_cold with
   natives of 2 x 4 um (xnc2) and 1 x 4 um (xc1). Start-up took 676 ns. About
   280 ns of it was xkx pulling the larger X down and 340 ns the decay from a
   1.8 times overshoot. A 1 x 1 um xkx released by a second comparison (a
   copy of xqb with 8 to 14 units, loaded by four copy units, tripping at 90
   to 115% of the current) settled in 407 to 438 ns. X was pulled 125 mV below
   its final level before the release took hold, so the current still
   overshot 2.6 to 3.2 times, and READY rose early. Near the operating point
   the loop settles with a time constant of about 100 ns with these gates, so
   a kick can only shorten the first phase. Not kept.

Smaller VREF divider
   The slow tail of VREF after the overshoot is mostly P2, because the
   divider carries about 120 nA across a full VGS between N2 and P2. A divider
   of 0.5 and 1 Mohm moved VREF from 0.410 to 0.399 V and the settling time to
   400 ns, so the 1 and 2 Mohm divider stays.

Slow CMP on the falling edge
   CMP took 21 ns to slew at ss_cold through its 2:1 mirrors. Widening xp3a
   and xn3b together (4:1, 6:1) or only xn3b raised the lowest fall by 18 to
   35 mV, and the PGOOD drain at 0.8 V by 0.07 to 0.21 uA. The output mirrors
   are now 6:1 (xp3a) and 7:1 (xn3b with xp3b), and xi1p is 3 um wide. CMP
   slews in 4 ns and the whole comparator takes about 20 ns. A fourth stage 2
   tail unit gained only 6 mV, and a sixth stage 1 unit 4 mV.

Lead of the tap MIM after a fast rise
   In burstend the lowest fall at ss_cold follows the 0.8 us burst after the
   2 us gap (0.688 V against 0.741 V after the first burst). The 12 um MIM
   over-compensates the divider, and 0.5 us after the fast rise TAP was still
   24 mV above its divided value. A 10.5 um MIM gave 0.690 V at the last
   burst and 0.723 V at the first. MIMs of 6 to 10 um lost more at the other
   bursts than they gained at the last (0.54 to 0.693 V). The 10.5 um MIM
   widened the hysteresis from 32 to 40 mV, so the hysteresis segment went
   from 0.30 to 0.27 Mohm.

Idle drain at the rising threshold
   With the divider at 2.25 Mohm the rising threshold was 0.799 V at tt. The
   idle bench holds VOUT at 0.8 V, where the comparator sat at its trip point
   with CMP at 0.48 V, and the macro drew 3.64 uA. At 2.17 Mohm the threshold
   is 0.785 V and the drain 2.70 uA.

Coupling into VG on a fast fall
   A 4 x 4 um MIM from VOUT to VG lowered the last fall by 16 mV, which shows
   how much the sag of VG costs. An 8 x 8 um MIM from VOUT to X or from VG to
   VSS gained 3 mV each, too little for the gate load they add at start-up.

Gated current source for the falling edge
   A 50 uA source gated into 20 pF and 20 kohm recharges VOUT far more slowly
   than the rectifier. It missed the TAP lead left by the fast rise and put
   the lowest fall at the wrong burst. A Norton source of 1.356 V behind
   5 kohm reproduced burstend's five falls at ss_cold within 2 mV.

Slow reference at the cold crossings
   At ff_cold and ss_rclow (0 C with low resistors) refstart settled 358 and
   548 ns after a 100 ns ramp, against 300 ns, and READY rose 20 and 105 ns
   before the reference was settled. The sign-off corners pair cold with high
   resistors and did not show it. At ss_rclow the branch current barely moves
   for 150 ns after the ramp, overshoots by about half, and then recovers from
   an undershoot of about 12% over some 300 ns. Not fixed, the kick trials
   above did not shorten it. The case is on the pending list.

Efficiency model
----------------

Core table caught with the bridge latched
   The first core table held VOUT at each level for a whole run and stepped
   the pin amplitude up from 0.3 V. At 1.0 V held and weak drive the bridge
   started latched, one node at VOUT and the other at VSS, and the table read
   a negative conductance and about 200 uA flowing back out of VOUT at 1.0 to
   1.1 V of drive. The model then found no settled point into 20 kohm at
   -7 dBm. The store never sees that state while it charges, so each core run
   now holds one amplitude and steps VOUT up from 0, and the model gives
   1.04 V into 20 kohm at tt against 1.01 V from powerup.

Output current read with its sign flipped
   The first core deck took the held source's branch current negated, so the
   table's current fell as the drive rose. The table's own check refused it
   ("is its sign flipped?") before any figure was printed, and the deck now
   takes the branch current as it is.

-15 dBm run not settled in 1.2 us
   At -15 dBm the crest stays under the PMOS threshold, VOUT is only about
   15 mV, and power.py refused the pce record as unsettled (16.0 mV then
   15.2 mV over the last 200 ns). A 5 us run (50 ps largest step) showed VOUT rising to 19 mV and
   then falling to 12.52 mV, where it holds from about 2.5 us, as the wells
   discharge. The model bench runs that power to 3 us and keeps the 1.2 us
   run at every other power.

Sign check refused a slipped bridge
   The core table first refused any VOUT level whose current fell from the
   lowest to the highest amplitude, as a flipped sign. The planted bridge slip
   (one PMOS diode-connected) conducts back out of VOUT at high VOUT and
   strong drive, so the model bench stopped on the faulted copy instead of
   giving a figure. The check now reads only the lowest VOUT level, where any
   bridge charges the store harder the harder it is driven. On the faulted
   copy the model then reads 18.7% at -7 dBm at tt (13.5% from the
   transistors, 37.7% from the model on the clean macro). The -15 dBm
   transistor run of the faulted copy was still moving at 3 us (0.93 mV,
   0.7% over the window), so that copy's gap has no figure.

Start-up estimate high on a large store
   The model first put PGOOD at the charging time to the rising threshold
   plus the detector's delay after a fast ramp. On a 200 pF store that read
   1451, 1620 and 1396 ns against powerup's 1033, 1245 and 949 ns, because
   the reference starts up while the store charges. PGOOD now rises at the
   later of the two, measured from the same start, which gives 953, 1097 and
   970 ns there and 608, 633 and 536 ns on 20 pF (powerup 562, 651 and
   439 ns).

Test load
---------

Figures lost between two operating points
   The first tlres deck kept its 0.7 mA result in a vector made after the
   first ``op``, and the second ``op`` voided the run with "vector is not
   available". Each analysis opens a plot of its own, and a vector made in one
   is not seen from the next. The results are now made before the first
   analysis, in the const plot, as brdrop does.

Power-good detector, fourth pass
--------------------------------

The entries below come from scratch runs of the pgood level at tt with VOUT
held at 0.8 V for 10 us (the idle bench without the core, 30 seeds), and
from the Norton-source burst pattern at ss_cold for the falling edge, unless
a bench is named. On the committed comparator the scratch idle run read 2.17
to 4.77 uA, and the 16 seeds whose rising threshold lay above 0.8 V held
PGOOD low and read 2.97 to 4.77 uA.

Comparator drain below the rising threshold
   The idle bench at 30 samples (idle_mismatch) read 2.25 to 3.82 uA on the
   committed comparator, with seven samples above 3 uA. The class-A current
   of stage 2 does not stop a few millivolts from the trip point. With PGOOD
   low the fold (xp3b, xn3a) carries twice the D2B current, and the output
   branch carries six times the D2A current, so a part whose threshold lies
   20 mV above the held VOUT still draws 0.9 to 1.4 uA more than with PGOOD
   high (DC sweeps of the pgood level, nominal and seed 13). Two of the
   samples above 2.9 uA (12 and 19) had PGOOD high, where the pull-down
   still conducts 0.3 to 0.4 uA against xp3a. The scratch seeds of that
   kind had a reference branch 13 to 24% above nominal.

Pull-up limiter on CMP
   A PMOS in series with xp3a, biased from VG through an NMOS of 1 x 4 um
   into a PMOS diode of 0.5 x 4 um (about 25 nA), held the pull-up to about
   0.5 uA. CMP then trips where the pull-down has fallen to the limit, with
   stage 2 far from balance, so both thresholds rose by 22 to 25 mV at tt
   (0.810 V rising) and the nominal part held PGOOD low at 0.8 V. The peak
   drain below the trip point fell only from 3.57 to 3.11 uA (DC sweep), and
   the fold still drew its current. A lower limit moves the trip further,
   by nUT ln(7 It / Ilim) at stage 2. Not kept.

Stage 2 tail switched by CMP
   Two of the three tail units were put behind an NMOS switch driven by CMP.
   The scratch idle run's PGOOD-low seeds came under 2.75 uA, except one
   sitting at its trip point (3.10 uA), but the last fall came at 0.670 V
   against 0.692 V, because the switch cut the tail while CMP was still
   above the level where CMPB turns. Driven by
   PGOOD instead, the fall stayed at 0.692 V, but seeds with PGOOD high still
   read up to 3.15 uA.

Wider stage 2 pair
   A W 2, L 0.5 um pair took the output and fold current with PGOOD high at
   0.8 V from 0.35 to 0.33 uA (nominal) and the last fall 4 mV lower, so it
   was not kept.

Current sink on the pull-down mirror
   A VG copy sinking from D3 keeps xn3b off while the fold current is small.
   Left on in both states (W 2 and 3 um) it moved the rising threshold down
   by 26 and 45 mV and cut the hysteresis to 23 and 15 mV. Switched on by
   PGOOD (W 1 um) it took the output branch with PGOOD high from 0.27 to
   0.14 uA, but the last fall came 20 mV lower (0.672 V), because D3 rests
   near VSS and must charge before xn3b pulls CMP down. Every node on the
   falling path must stay biased in the high state.

Larger stage 1 loads
   Loads of 400 and 500 kohm took the output and fold current with PGOOD high
   at 0.8 V from 0.35 to 0.18 and 0.09 uA, but the last fall came at 0.665
   and 0.678 V while the static falling threshold at ss_cold rose by 3 and
   8 mV, so the loss is delay. Not kept.

Smaller stage 2 tail while PGOOD is high
   With the switched tail, 2.5 units in the high state put the last fall
   9.4 mV lower. A copy of xn3a (W 0.5, L 1 um) on CS2, switched on by
   PGOOD, adds a tail current that follows the pull-down on a fall. With 3
   units it raised the last fall by 6 mV but added 0.13 uA with PGOOD high.
   With 2 units the fall came 12 mV lower at every width from 0.42 to
   1.4 um. With 2.5 units it gained 5 mV, leaving the last fall 4.4 mV below
   the committed comparator.

Stage 2 tail switched by PGOOD
   Kept. Stage 2 runs on one tail unit while PGOOD is low. PGOOD switches in
   1.5 more units and the copy of xn3a on CS2, and the hysteresis segment
   went from 0.27 to 0.25 Mohm to win back 2.6 mV of the falling threshold.
   idle_mismatch reads 1.97 to 2.78 uA (mean 2.44 uA) against 2.25 to
   3.82 uA, and idle_drain 2.61 uA against 2.68 uA. The last fall of burstend
   comes at 0.704, 0.693 and 0.721 V (0.703, 0.694 and 0.720 V before), and
   the rising threshold's 3 sigma band is 0.728 to 0.857, 0.748 to 0.879 and
   0.747 to 0.863 V, with hysteresis of 39 to 41 mV as the sample mean. The
   slower rising edge reads about 5 mV higher at tt and 8 mV at ff_hot on the
   pgood_th triangle (nominal). All on the schematic of the detector with the
   extracted core, runs in build/pgcmp.

Rectifier core, margin pass
---------------------------

The entries below aim at a point of PCE margin at ss_cold on the extracted
core (31.0% at ss_cold and 30.5% at every crossing) and at the light-load
level. Each size was run with its own match at tt (``model/match.py`` in a
scratch copy of the project), and every figure is from the extracted core.
Before this pass the core read 36.39, 30.41 and 38.85% (tt, ss_cold, ff_hot),
30.0% at ss_rclow and 0.910 V into 20 kohm at ff_hot.

Drain and source metal1 side by side in the bridge
   The generator puts metal1 over the whole length of every source and drain
   strip, so each PMOS drain runs beside two VOUT strips for its full 4 um.
   The extraction put 36 fF between each RF node and VOUT and 13 fF between
   the RF nodes. Keeping metal1 only on the half of each strip toward its
   plate (the generator's anchored via coverage, with a metal1 bar under the
   via1 column) cut RF to VOUT to 25 fF and RF to VSS from 9.5 to 8.0 fF.
   Kept: 36.45, 30.67 and 30.30% (tt, ss_cold, ss_rclow), 0.914 V at light
   load, crest_drop 385 mV at ss_cold. The first try had the anchors of the
   PMOS the wrong way round and left 30 fF (30.56% at ss_cold, 30.16% at
   ss_rclow), and its short metal1 halves stopped 0.06 um from the via1
   squares, which Magic and KLayout flagged as metal1 spacing.

PMOS forward body bias bound by the junction rows
   PCE at ss_cold follows the n-well's forward bias at the crest, about 0.6
   points per 36 mV. A 10 um node-side switch gave 31.2% with the drain
   junction at 0.318 V, a 176 um PMOS 30.9% at 0.300 V, and 192 um with a
   14 um switch 30.8% at 0.295 V. A 28 um NMOS lowered the forward bias to
   0.257 V and PCE to 30.0%. The 0.3 V junction row leaves about 17 mV at
   ss_cold in pce, and tbentry reads the same junction 17 mV higher once TEST
   connects the test load, so it sits at the limit already (0.2997 V with the
   half-strip bridge, 0.3002 V after the match was set again). No width change
   was kept. The node-side switches went to 13 um instead, which put tbentry
   at 0.2985 V and PCE at 30.61% at ss_cold (CI run of b64472a). A reader
   gate of 0.42 x 8 um gained only 0.9 mV more in tbentry, because the
   junction peaks 200 ns after TEST rises, on the heavier load, and not while
   the reader pulls the well.

Weaker p-well switches
   At 1 um instead of 2 um the p-wells follow their node less in the trough,
   so the NMOS keeps more forward body bias. PCE rose by 0.14 points at tt and
   0.19 at ff_hot but fell by 0.05 at ss_cold, where the NMOS does not set
   the loss (the node dips 0.16 V under VSS against 0.42 V of crest drop).
   Not kept.

Low-threshold bridge PMOS
   pfet_01v8_lvt at L 0.35 um lowers the crest drop enough to shift the loss
   to the NMOS. At 72/24 um (PMOS/NMOS) PCE read 36.6, 34.4 and 34.0%
   (tt, ss_cold, ff_hot) with 0.850 V at light load, and at 40/16 um 35.2,
   33.2 and 34.8% with 0.926 V. The lower threshold lengthens the reverse
   phase, so at 72 um VOUT into 20 kohm fell by 60 mV and a part at the top
   of the threshold band would never assert PGOOD at ff_hot. Narrower devices
   bring the level back (48/24, 48/16 and 40/16 um gave 0.889, 0.910 and
   0.926 V). Not kept, because the specification builds the bridge from
   pfet_01v8.

Light-load level against the reverse phase
   The PMOS of the falling node conducts back out of VOUT for as long as its
   gate, the rising node, is still a threshold under VOUT. Three attacks on
   that phase this pass, all at ff_hot into 20 kohm: keeping the drain and
   source metal1 apart (less coupling from the swinging nodes into VOUT) gave
   0.914 V against 0.910 V; weaker p-well switches gave 0.913 V; and the
   lvt PMOS showed the direction of the threshold, 0.850 V at 72 um and
   0.926 V only once both devices were cut to 40/16 um. Widths of the
   pfet_01v8 bridge stayed between 0.899 and 0.914 V. A shorter reverse phase
   needs a higher PMOS threshold or a gate drive other than the opposite
   node, and the specification fixes both (a gate-cross-coupled bridge of
   pfet_01v8), so light_load stays on the pending list at 0.914 V.

Power-good detector, fifth pass
-------------------------------

The entries below come from scratch runs of the refstart ramp (100 ns to 0.8 V)
on the schematic of the pgood level, at the corner named. Small-signal figures
come from the same level held at 0.8 V, with a 100 nA, 10 ns current pulse into
X. Their effective settling time is the integral of the error in S2 over its
peak, which is 140 ns at ss_rclow and 187 ns at ss_cold on the former netlist.

Slow nodes of the reference loop
   Adding 50 fF to one node at a time at ss_rclow lengthened the effective
   settling time by 19 ns on N2, 12 ns on X, 6 ns on S2 and not at all on VG.
   N2 is slow because the VREF divider takes its current out of the same PMOS
   copy that feeds the diode xb2. At ss_rclow the copy carries 256 nA, of
   which the divider takes 147 nA across a full VGS, and xb2 keeps 108 nA for
   about 120 fF of gates (mostly xc2). At cold corners with low
   resistors that share is largest, which is why ff_cold and ss_rclow were the
   slow cases. X carried about 220 fF of gates at about 270 nA. VG showed no
   sensitivity near the operating point, but its gate load (half of it the
   comparator's tails) decides how fast the kick brings the loop up.

Larger VREF divider
   With 2 and 4 Mohm of res_high_po the divider leaves more of the copy to
   xb2, and ss_rclow settled in 436 ns instead of 542 ns. The VREF node then
   sees 1.3 Mohm and twice the poly, and ss_cold took 680 ns instead of
   290 ns. Not kept.

VREF divider in res_xhigh_po
   The same divider drawn in res_xhigh_po has about a sixth of the poly area.
   At 1 and 2 Mohm it made tt slower (357 ns), because VREF then follows the
   kick's overshoot of N2 instead of filtering it. At 2 and 4 Mohm it gave
   221, 296 and 134 ns (tt, ss_cold, ff_hot) and 482 ns at ss_rclow, and at
   3 and 6 Mohm the DC sweep of refstart did not converge at ff_cold. On the
   smaller loop (below) 1 and 2 Mohm of res_xhigh_po failed the same way at
   ff_cold. Not kept, since the bench's own DC sweep must converge.

Second xs2 unit
   Two units of xs2 pull P2 down twice as hard after the overshoot, and
   ss_rclow settled in 483 ns, ss_cold in 313 ns. It costs a branch current
   that idle_mismatch has no room for. Not kept.

Smaller second dVGS step
   xb2 and xc2 at 1 x 0.5 um (and 1 x 1 um) cut the effective settling time at
   ss_cold from 187 to 156 ns (169 ns), in runs without their drain areas. The higher current density raised
   VREF by 25 to 45 mV, and the offset of a 0.5 um2 xb2 enters VREF directly.
   Not kept.

Quarter-area VG unit at L = 0.5 um
   xm1, xm2, xs2 and the comparator's tails at 2 x 0.5 um brought ss_rclow
   from 542 to 223 ns with the former kick, but ss_cold went to 314 ns, and S2
   rose by 5%, which moved VREF up by 7 mV at ss_rclow. The half-area unit at L = 1 um was kept instead,
   since its threshold matches xm1's at every corner.

Halved PMOS mirror alone
   The three self-cascode pairs at W = 12.5 um (drain areas scaled) brought
   the effective settling time at ss_cold from 187 to 145 ns. With the former
   VG unit and kick it still took 277 ns at tt and 479 ns at ss_rclow, and
   READY rose before the reference settled at both.

Kick on X without the smaller VG load
   xkx at 1 x 2 um on the former netlist settled in 241 to 380 ns, and with
   only the PMOS halved in 157 to 323 ns (tt 323 ns). xkx at 1 x 8 um on the
   smaller loop took 193 to 414 ns, and without xkx the reference did not
   settle within 1.5 us at ss_cold, ss_rclow and ff_cold.

Smaller loop with the kick at 1 x 2 um
   Kept. The VG unit is 2 x 1 um (xm1, xm2, xs2 and the comparator's tails),
   the PMOS self-cascodes are 12.5 um wide, and xkx is 1 x 2 um. With the
   former xdc the reference settled in 52 to 209 ns over the seven corners,
   but READY rose 8 to 71 ns after the ramp, long before. The kick now drives
   X 140 mV below its settled level, and RD charged from the overdriven
   12 um xdc within 20 ns. At W = 1.5 um xdc also takes 21 fF off X, the
   reference settles in 28 to 179 ns and READY rises 259 to 376 ns after the
   ramp (625 ns at ff_rchigh).

Tap at 0.653
   R1 went from 250 to 261 kohm to hold the branch current, since the
   narrower unit raised S2 by 4.4% at tt. A tap of 0.653 put VREF 0.4, 1.3 and
   1.4 mV below the former level (tt, ss_cold, ff_hot). At ss_cold the nominal
   part then sits about 10 mV below its rising threshold at 0.8 V, and on the
   10 us ramp of refstart PGOOD rose to 0.27 V where it had stayed at 0.02 V.
   The tap is now 0.657 (1.03 and 1.97 Mohm), and PGOOD stays at 0.02 V.

Headroom with the smaller mirror
   refmin reads 0.85, 0.90 and 0.795 V (tt, ss_cold, ff_hot) against 0.800,
   0.855 and 0.62 V, and 0.92 V at ss_rclow. At half the width and the same
   length the PMOS copies run at twice the current density, their VSG is
   higher and their output conductance relative to the current is larger, so
   the VG copy and with it the comparator bias leave their band earlier.

The entries below are attempts at detector_headroom on the kept netlist, with
refmin and the refstart ramp run as above.

Longer self-cascode devices
   The lower devices at L = 0.5 um instead of 0.35 um made refmin worse, 1.08,
   1.10 and 1.05 V (tt, ss_cold, ff_hot). The cause was not traced. The upper devices at L = 1 um (W = 12.5 um) held VREF,
   the branch current and the comparator bias within 5% to 0.59, 0.685 and
   0.535 V, and the reference still settled in 173, 266 and 176 ns (tt,
   ss_cold, ss_rclow). At W = 25 um and L = 1 um they gave 0.585, 0.70 and
   0.535 V and 195, 275 and 251 ns. In both READY rose before the reference
   settled, because X sits lower at the same current and xdc charges RD
   faster. With xdc at 0.42 x 2 um READY came 1034 ns after the ramp at tt
   and not at all at ss_cold, where the resets of RD leak more than xdc
   sources. Not kept yet. The upper devices at 12.5 x 1 um are the candidate
   for the next pass, with a READY delay that does not rest on the ratio of
   xdc to the mirror. At ss_cold the branch current still leaves its band at
   0.685 V, where branch 2 runs out of stack.

Power-good detector, sixth pass
-------------------------------

The entries below start from pgref and pgcmp as the fifth pass left them.
Settling and READY come from scratch runs of the refstart ramp (100 ns to
0.8 V) on the schematic of the pgood level, with the reference within 5% as in
the bench, and READY times are counted from the end of the ramp.

Self-cascode copies at L = 1 um on the drain side
   The fifth pass calls the devices at the supply (xpda, xpca, xpfa) the
   upper ones. Drawing the drain-side devices (xpdb, xpcb, xpfb) at
   12.5 x 1 um instead made the reference settle in 201, 290 and
   261 ns (tt, ss_cold, ss_rclow), so ss_cold misses its 270 ns target, and
   READY still rose 51 to 128 ns after the ramp. Not kept.

Self-cascode copies at L = 1 um on the supply side
   xpda, xpca and xpfa at 12.5 x 1 um reproduce the fifth pass.
   The reference settles in 128 to 266 ns over the seven corners (tt 173 ns,
   ss_cold 266 ns, ff_hot 128 ns), and READY rises 8 to 102 ns after the
   ramp, before it settles at every corner. RD is charged 18 to 59 ns after
   KR rises, against 150 to 230 ns needed. X now sits lower at the same
   branch current, and the 1.5 x 1 um xdc copies more of it than the
   self-cascodes do.

Larger RD capacitor
   The RD capacitor sets the delay without making xdc smaller, which at
   ss_cold sources less than the native resets of RD leak. xcrd at 5 x 5 um
   put READY 161 to 372 ns after the ramp, 37 ns after settling at ff_hot and
   46 ns at ff_cold. At 6 x 6 um READY came 275 to 552 ns after
   the ramp and at least 151 ns after settling (ff_hot 124 and 275 ns,
   ss_rclow 179 and 377 ns, ss_cold 262 and 552 ns). At 7 x 7 um it came 406
   to 763 ns after the ramp. At ff_rchigh the delay grew 22 times for 9 times
   the area, because the small capacitor was charged mostly during the
   kick's overshoot and the large one at the settled current. The settling
   figures do not change with xcrd. 6 x 6 um left ss_cold 42 ns inside the
   1500 ns of pgood_large_store with a 200 pF store, so 5.5 x 5.5 um is kept.
   It puts READY 312, 458 and 216 ns after the ramp (tt, ss_cold, ff_hot),
   92 to 196 ns after the reference has settled, and 234 to 389 ns at the
   crossings, at least 100 ns after settling. On the 10 us ramp READY stays
   settled at every corner.
