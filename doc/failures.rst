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
   The knee at 100 uA spreads from 1.22 V at ff_hot to 1.54 V at ss_cold, wider
   than the 0.10 V budget, because the diode and shunt thresholds add. Raising
   it would break 1.70 V at 1.7 mA at ss_cold, which has 40 mV to spare. This
   stands open.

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
