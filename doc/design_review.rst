Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases
through it by hand at the worst corner. Each finding below gives the case that
broke the plan, how serious it was, what changed, and the bench or test that now
covers it. A second reading of the plan added the two cases at the end (R1, R2).
Where the covering part is not built yet, the row says so, and the part stands
on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR1
     - TEST at ss_cold with VOUT at 1.0 V and RFNB at 1.3 V. NWN is held by an
       lvt PMOS with only 0.3 V of drive, and a 10 Mohm reader pulls it down
       through the drain junction by about 0.4 V.
     - serious
     - The reader is 10 Gohm with 10 pF (an instrument in zero-current mode).
       Each order of forcing gets its own DC solution. The node-side n-well
       switch is 8 um wide.
     - testmode at every corner, printing each well against its sensed
       terminal
   * - DR2
     - The coupling capacitors block DC, so forcing RFP and RFN reaches
       nothing, and the forced bridge draws milliamperes.
     - serious
     - RFPB and RFNB are ports. They are forced through 1 ohm and sensed, and
       the forcing currents are printed.
     - testmode, both orders
   * - DR3
     - The pfet_01v8 threshold needs a 0.9 to 1.0 V differential peak, and the
       board loses about 20% at a 2 to 3 kohm core.
     - serious
     - The bridge was sized at ss_cold and tt by a sweep, with the node
       capacitance spent on the PMOS (128 um against 32 um NMOS).
     - pce at every corner, printing the differential peak and both device
       drops
   * - DR4
     - A match taken from one impedance guess reflects a third of the power,
       since the core's impedance depends on the drive the match gives it.
     - serious
     - model/match.py is a fixed-point search on settled runs through the
       lossy board, with the 20 kohm VOUT as a constraint. The return loss at tt
       is a row.
     - tests/test_match.py (a diode and resistor load), return_loss row
   * - DR5
     - At -7 dBm the well switches stay in weak inversion and a bridge junction
       forward-biases by up to 0.6 V. Nothing measured it.
     - serious
     - pce and clamp_hi print the largest forward bias of any bridge junction,
       held to 0.3 V. The n-well switches are sized 8:1 for it.
     - vfwd_pce and vfwd_clamp rows; bulkgain
   * - DR6
     - VOUT passes 0.6 to 0.68 V in about 15 ns while the reference may take
       300 ns, so a hold-off on a VOUT level lets an unsettled VREF assert PGOOD.
     - serious
     - PGOOD is held low by a ready signal from the reference. powerup gives
       no delay unless PGOOD first rises above 0.68 V and stays high. The ready
       signal still releases on start-up rather than on a settled current, which
       is open.
     - powerup at every corner, refstart
   * - DR7
     - A beta multiplier with pfet_01v8 mirrors needs over 1 V at ss_cold, and
       a starved reference can look settled.
     - serious
     - pgref and pgcmp use lvt devices in weak inversion. refstart judges
       against a DC sweep from 1.8 V, and refmin finds the lowest working VOUT.
     - refstart, refmin, detector_headroom row
   * - DR8
     - A 1 H and 1 F loop break is closed below 100 kHz at these node
       impedances, so the loop gain reads near 1.
     - serious
     - The loop is broken with 1e12 H and 1 F, and no gain is printed unless
       the branch current is within 30% of the running state.
     - refloop at every corner. The method was tried on a loop of known gain
       in a scratch deck only, which is not in CI.
   * - DR9
     - A clamp sized for 3 mA with a fast gate overshoots past 2 V and draws
       microamperes at 0.8 V.
     - serious
     - The clamp is sized for 1.7 mA at 1.70 V at ss_cold, with a small idle
       current. clamp_hi includes the load dump at TEST release.
     - clamp_hi, vout_max row, idle printing the clamp's current
   * - DR10
     - At +5 dBm a conducting bridge device sees VOUT plus both channel drops,
       above the kit's 1.95 V model range.
     - serious
     - A row holds the largest |VGS|, |VGD| and |VDS| of every device at 1.95 V.
     - stress row in clamp_hi
   * - DR11
     - After a burst VOUT falls from the falling threshold to 0.6 V in under
       100 ns, faster than the comparator, so PGOOD stays high below the
       detector's range.
     - serious
     - burstend with re-burst gaps, and a row on VOUT at PGOOD's fall. The
       comparator is still too slow, so the row is open.
     - fall_level and no_low_pgood rows in burstend
   * - DR12
     - Through a match for 2 kohm, VOUT into 20 kohm can settle below the
       highest corner threshold.
     - serious (estimate)
     - The match search checks VOUT into 20 kohm and stretches the design
       impedance toward it. The search reaches 1.01 V at tt, short of its
       1.05 V aim, whatever the stretch. The function rows hold 0.8 V.
     - powerup printing vout_end_v and the VOUT at PGOOD's rise
   * - DR13
     - The model bench's seven powers in series take about 25 minutes.
     - minor
     - The model runs at most four simulations at once. It comes with the
       model, which is not built yet.
     - not built yet
   * - DR14
     - PCE from the deck's source amplitude never exercises the source-power
       code.
     - minor
     - model/power.py takes the available power from the recorded
       open-circuit voltage and the delivered power from voltage and current,
       and refuses delivered above available.
     - tests/test_power.py
   * - DR15
     - The plan drew single devices where the specification asks for
       transmission gates.
     - minor
     - Every read path and the load switch is a transmission gate, with the
       well-side half bootstrapped.
     - testmode, stress row
   * - DR16
     - The idle bench starts from the bridge's symmetric point, which a
       symmetric latch may never leave.
     - minor
     - A burst comes first, then RF is removed and the current is read once
       settled. The burst alone left the latch unresolved at ss_cold after 5 us,
       so the bench also pulls RFNB to VSS through 100 kohm for 0.7 us after the
       burst, and checks the latch before it reads.
     - idle
   * - DR17
     - One shared match mixes detuning into the bulk-biasing comparison.
     - minor
     - Each bridge has its own match at tt (benches/match.inc and
       benches/match_tied.inc).
     - bulkgain
   * - R1
     - With TEST high at -7 dBm the 2 kohm load holds VOUT near 0.35 V, so a
       VOUT-supplied read gate on TB_VOUT has no drive and the reader sees
       well under VOUT.
     - serious
     - The NMOS of the VOUT read gate is driven by TEST at 1.8 V, and a new
       bench reads TB_VOUT against VOUT at -7 dBm with TEST high.
     - tb_vout_read row in tbread, every corner
   * - R2
     - PGOOD was never judged at high power, where VOUT rises at 85 mV/ns to
       1.5 to 1.7 V.
     - serious
     - clamp_hi prints the PGOOD delay, with no value unless PGOOD stays high
       to the end of the run.
     - pgood_high_power row in clamp_hi, every corner
