Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases
through it by hand at the worst corner. Each finding below gives the case that
broke the plan, how serious it was, what changed, and the bench or test that now
covers it. A second reading of the plan added two cases (R1, R2). The first
whole macro was then read as netlists and waveforms at every corner, which gave
RV1 to RV9, and a reading of the revised budgets gave RV10 to RV14 (second
table). Where the covering part is not built yet, the row says so, and the part
stands on the pending list.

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
     - The clamp sinks 1.7 mA at 1.44 V at ss_cold (extracted) and draws a
       few nA at 0.8 V. clamp_hi includes the load dump at TEST release.
     - clamp_hi, vout_max row, idle printing the clamp's current
   * - DR10
     - At +5 dBm a conducting bridge device sees VOUT plus both channel drops,
       above the kit's 1.95 V model range.
     - serious
     - A row holds the largest ``|VGS|``, ``|VGD|`` and ``|VDS|`` of every device at 1.95 V.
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
     - The model bench runs at most four simulations at once: the seven
       whole-macro pce runs (the -15 dBm one to 3 us, because it settles
       slowly), 16 core runs, the shunt and delay runs and 12 threshold
       samples. It takes about 70 CPU minutes, so it is the longest bench and
       its time is over the 10 minutes the plan allowed. The CI time is
       recorded in the README.
     - model bench, CI time in the README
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

Review of the first macro
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - RV1
     - PCE at ss_cold was 30.3% on the schematic against a 30% row that binds
       the extracted core. The board passes 79% of the delivered power, the
       core converts 38% of the rest, and the PMOS crest drop takes 0.50 V of a
       0.93 V differential peak. Drawing adds node capacitance.
     - serious
     - The bridge was re-sized at ss_cold with a fresh tt match for every size
       (``make bridge-sweep``, doc/bridge_sizing.rst). No size reaches 33%
       within the 0.3 V junction row. The best, 160/24 um with a 12:1 n-well
       switch pair, gives 31.5% on the schematic and 30.5% on the extracted
       core with its own match, so the binding row holds with half a point.
     - pce at every corner on the extracted core
   * - RV2
     - At -7 dBm both n-well switches stay in weak inversion. Tied wells give
       the conducting PMOS a forward body bias, which lowers its threshold,
       while the junction current at 0.3 V is negligible, so bulk biasing reads
       -0.76 points at tt.
     - serious
     - No circuit fix at -7 dBm with the specification's devices. The sizing
       sweep shows the same effect from the other side: an n-well held nearer
       the crest costs 3 points at ss_cold. ``make bulkgain-sweep`` gives the
       gain and both bridges' junction forward bias from -15 to +5 dBm, and
       the datasheet shows where the technique pays.
     - bulkgain at tt, bulk-gain sweep (doc/bulkgain.rst)
   * - RV3
     - VOUT settled at -7 dBm into 20 kohm was 0.921 V at ff_hot, the highest
       rising threshold the specification allows, so a detector at its upper
       edge asserts late or never.
     - serious
     - The light-load charge goes back out through the cross-coupled PMOS
       (see RV11). Project row light_load holds 0.95 V at every corner. The
       drawn bridge gives 0.918 V at ff_hot (extracted), so the row is open
       with its figure. The clamp (0.53 uA at 1.0 V) and the detector are not
       the loss.
     - light_load row on powerup
   * - RV4
     - The rising threshold's 30-sample sigma was 63 to 87 mV, so mean plus
       3 sigma reached 1.09 V, while three quarters of the idle budget went
       unused.
     - serious
     - The detector was rebuilt (doc/failures.rst): VREF is formed once in the
       reference from a VGS and two dVGS steps, and a two-stage differential
       comparator sees the divided VOUT against it, so each offset enters once
       through the divider. After the second pass (faster falling edge) the
       30-sample sigma is 25.8, 26.7 and 22.4 mV (tt, ss_cold, ff_hot), above
       the 24 mV aim at two corners, and mean plus or minus 3 sigma lies
       within 0.709 to 0.885 V at every corner, so pgood_vth is met. The
       detector takes more of the idle budget (idle 2.59 uA at tt on the
       extracted core).
     - pgood_vth, 30 samples at every corner, idle_drain
   * - RV5
     - The reference settled 448 ns (tt) and 645 ns (ss_cold) after a 100 ns
       ramp, against 300 ns.
     - serious
     - A native kick charges the mirror gates from a zero-state node until the
       branch current flows. The reference settles 224, 293 and 136 ns after a
       100 ns ramp. The ramps of 100 ns to 40 us and the held levels of 0.5 to
       1.8 V are in ``make refstart-sweep``, which was not run for this table.
     - ref_startup at both ramps, ``make refstart-sweep``
   * - RV6
     - After a burst PGOOD followed VOUT down to 0.03 to 0.31 V.
     - serious
     - The divider tap is compensated by a MIM from VOUT, and the PGOOD path
       falls through one inverter and a parallel pull-down. A native
       pull-down with the NOR's PMOS at L 1 um keeps PGOOD below 0.08 of VOUT
       as VOUT decays to zero, which ended the false falls at 0.01 to 0.26 V.
       With faster output mirrors in stage 2 and the tap's MIM trimmed,
       burstend gives PGOOD's lowest fall at 0.703, 0.690 and 0.719 V on the
       schematic core (0.694 V at ss_cold on the extracted core), so
       fall_level and no_low_pgood are met.
     - fall_level and no_low_pgood rows in burstend
   * - RV7
     - The clamp knee was 1.22 V at ff_hot, and nothing read the clamp's
       current at the light-load level.
     - minor
     - A clamp-alone bench prints the knee and the current at 1.0 V. A long,
       narrow sense PMOS whose gate sits on a tap of the 2.8 Mohm resistor
       drives a 160/0.3 um shunt. The knee is 1.289 V at tt and the clamp
       draws 0.18 uA at 1.0 V at ff_hot (extracted).
     - clamp bench, light_load_current row in signoff/clamp.toml
   * - RV8
     - The idle drain was read in one latched state only.
     - minor
     - idle latches RFNB low and then RFPB low, each in its own run, and
       prints the larger drain. On the schematic both read 0.770 uA at tt.
     - idle_drain
   * - RV9
     - In TEST the bridge draws 7.7 to 8.6 mA from each forced node.
     - minor
     - The RF and VOUT plates of the bridge layout are sized for 10 mA. On the
       extracted core a forced node draws 9.5, 8.3 and 10.7 mA at tt, ss_cold
       and ff_hot, and the NMOS drain straps inside the device carry 3.6 mA
       each, above the kit's ten-year average limit. Open (design failures).
     - testmode on the extracted core
   * - RV10
     - At 50 mV of hysteresis and 50 ns of falling delay, PGOOD dropped at
       0.66 V on a 1.9 mV/ns fall at tt.
     - serious
     - Hysteresis 30 to 50 mV and a falling delay of at most 20 ns at ss_cold,
       so that PGOOD falls above 0.69 V. The hysteresis is 35 to 40 mV. The
       comparator falls in about 20 ns at ss_cold, with 6:1 and 7:1 output
       mirrors in stage 2 rather than more tail current, because each
       further tail unit on VG slows the reference's start-up past 300 ns
       (RV6).
     - fall_level and no_low_pgood rows
   * - RV11
     - VOUT into 20 kohm tracks the PMOS threshold (1.012 V at tt, 0.921 V at
       ff_hot), and a wider PMOS for RV1 lowers it further.
     - serious
     - The sweep sizes the bridge for both at once. A narrower NMOS (24 um)
       raised the light-load level by 14 mV and PCE at ss_cold by 0.8 points.
       Both targets together are out of reach of sizing, see RV1 and RV3.
     - light_load row, doc/bridge_sizing.rst
   * - RV12
     - A mean of 0.83 V plus 3 times 30 mV is exactly 0.920 V, and the sigma of
       30 fixed-seed samples scatters by about 13%, so a design at 30 mV fails
       for about half of the seeds.
     - serious
     - The detector is designed for a sigma of at most 24 mV with corner means
       within 30 mV of 0.80 V. In pgood_th with 30 samples on the schematic
       the means are 0.791, 0.813 and 0.800 V, within the aim, and the sigma
       is 23.4, 24.5 and 21.0 mV, just above the aim at ss_cold, so the row
       is met with a little less margin against seed scatter than planned.
     - pgood_vth
   * - RV13
     - At -12 dB return loss 6.3% is reflected, so a -10 dB row lets ss_cold
       lose 2 points. A match set once goes stale when a block is drawn later,
       and the wires between drawn cells are in no extracted cell.
     - serious
     - The return_loss row is -20 dB. ``make match`` runs through signoff, so
       it sees the extraction of every drawn block, and it is run again after
       each layout change of bridge, wellsw or testgate. The level files keep
       the estimated loads of the wires between drawn cells.
     - return_loss row, pce on the extracted core
   * - RV14
     - The clamp budget allowed 1.85 V on VOUT while the bridge's devices see
       about 0.40 V more, so stress could reach 2.25 V.
     - serious
     - VOUT at +5 dBm at most 1.50 V at every corner, overshoot and the TEST
       release included, now the project row clamp_level. On the extracted
       core the rectifier alone settles at 1.500 V at ss_cold and looks like
       about 175 ohm, so the clamp needs about 100 uA at 1.48 V there while
       drawing under 1 uA at 1.0 V at ff_hot. A diode-connected sense device
       moved its knee too far over the corners for both. The sense PMOS now
       takes its gate from a tap of its resistor, so the shunt gate moves
       about 1.7 times as fast as VOUT above the knee, and the narrow device
       moves 152 mV from ss_cold to ff_hot instead of 255 mV. VOUT peaks at
       1.461 V at ss_cold on the extracted core, and clamp_level is met.
     - clamp_level, vout_max and stress rows in clamp_hi

Drawn core
----------

The landing with the drawn core was read again as a designer would, netlists,
benches, layout scripts and waveforms, and a second reading looked for faults
between the blocks and between the design and its benches. That gave RV15 to
RV23.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - RV15
     - ``make pce`` on a fresh clone stopped with no clamp layout, because the
       simulating targets did not build the layouts.
     - serious
     - Every target that simulates depends on ``layout``, and ``.ci/run``
       runs ``make pce`` on its clean checkout before ``make test``.
     - the main job in ``.ci/run``
   * - RV16
     - The plot scripts import matplotlib (and the layout plot klayout),
       which requirements.txt did not list, and a Python that refuses
       system-wide installs stops the set-up.
     - minor
     - requirements.txt lists every package the project imports. ``make
       setup`` builds a virtual environment under build/venv that sees the
       system's packages, and ``.ci/run`` installs python3-venv where it is
       missing.
     - ``.ci/run`` on a clean clone with an empty HOME
   * - RV17
     - PCE at ss_cold is 30.46% on the extracted core, 0.46 points over the
       row, and 30.01% at the ss_rclow crossing. The PMOS sets the crest
       drop.
     - serious
     - Open. With the coupling capacitors drawn it read 30.41% at ss_cold
       (pce, CI run of f9d27b9). Metal1 on only the plate's half of each
       bridge strip took 11 fF from each RF node to VOUT, and the n-well
       switches went to 13 um to keep tbentry's junction under 0.3 V. PCE
       now reads 30.61% at ss_cold (CI run of b64472a) and 30.21% at
       ss_rclow (crossings record), against the aim of 31.0% and 30.5%. The
       junction rows bound the n-well's forward bias, which sets PCE at
       ss_cold, and the lvt PMOS that reaches 33 to 35% is outside the
       specification's bridge (pce-margin on the pending list).
     - pce at ss_cold and at the crossings
   * - RV18
     - clamp_hi held TEST high from t = 0 and read the junctions after
       100 ns, so the application's start-up at +5 dBm (TEST low, 20 pF
       discharged, clamp gate low on the step) was never run.
     - serious
     - clamp_hi starts with TEST low from t = 0, then raises TEST at 1.2 us
       once VOUT has settled and releases it at 2 us. Every figure covers
       both. VOUT peaks at 1.394, 1.457 and 1.308 V and stress at 1.834,
       1.841 and 1.830 V (tt, ss_cold, ff_hot, extracted core, CI run of
       f9d27b9). The junctions read 0.41 to 0.43 V during the first 15 ns,
       while the coupling capacitors charge (printed as vfwd_coldstart_v and
       listed as open), and 0.120, 0.173 and 0.069 V from 30 ns on, the
       window that vfwd_clamp states.
     - vout_max, clamp_level, stress, vfwd_clamp, pgood_high_power
   * - RV19
     - refloop measured the reference's loop gain at VOUT 1.8 V only.
     - serious
     - refloop steps VOUT through 0.6, 0.75, 0.8, 1.0, 1.46 and 1.8 V and
       gives a gain only where the opened copy's branch current is within
       30% of the closed copy's. The gain rises slowly with VOUT, and the
       largest is 0.407, 0.417 and 0.346 (tt, ss_cold, ff_hot, schematic),
       at 1.8 V. Note that both copies are the same circuit at DC, so the
       current check only catches an opened copy that solved into the
       zero-current state.
     - ref_loop
   * - RV20
     - idle holds VOUT at 0.8 V, near the detector's own threshold, and a
       part whose rising threshold lies just above 0.8 V keeps stage 2 of
       the comparator in its class-A range.
     - serious
     - The drain over 30 mismatch samples at tt read 2.25 to 3.82 uA, seven
       over 3 uA, because the output branch and the fold of stage 2 carry
       class-A current over about 20 mV below the trip point. Stage 2 now
       runs on one tail unit while PGOOD is low and adds 1.5 units, and a
       copy of the pull-down's mirror, while PGOOD is high, since only the
       falling edge must be fast and it always starts with PGOOD high. The
       samples read 1.97 to 2.78 uA (idle bench, schematic detector,
       extracted core), and the other detector rows hold (Power-good
       detector).
     - idle_drain, idle_mismatch (30 samples at tt)
   * - RV21
     - TEST raised with RF on and the readers at 0 V: the n-well read gates
       dump a 10 pF reader onto a well of about 30 fF.
     - serious
     - The entry run (tbentry) first showed the n-wells 0.73 to 0.85 V under
       VOUT at every corner and power. Each n-well read is now one long PMOS
       (0.42/4 um, body on the well) with no NMOS half, because the well never
       goes below VOUT. In saturation it passes about 0.3 uA into a reader
       at 0 V, which the well switches supply, so the wells stay within 53 to
       107 mV of VOUT and the junctions within 0.30 V from TEST's rise on.
       A line then charges its reader slowly and reads only with its well
       above about 0.7 V, which the tester procedure says.
     - tbentry_junction (tbentry at -7 and +5 dBm)
   * - RV22
     - The test load's 1 um resistor carried 0.6 to 0.7 mA at +5 dBm with
       TEST high, the forcing current had no row, and the NMOS drain straps
       carry 3.6 mA (RV9).
     - minor
     - The test load is a 5.73 um wide res_high_po, 34 um long, 2.00 kohm at
       tt, drawn with its own row (tload_res). test_force_current bounds the
       current of a forced node at 10 mA, which the bridge's plates are
       drawn for. It reads 9.46, 8.28 and 10.71 mA (tt, ss_cold, ff_hot), so
       it is open at ff_hot, and the straps are not mended. Both stand on
       the pending list.
     - tload_res, test_force_current
   * - RV23
     - The README's results table had a row without source and state and
       one with a cell too many.
     - minor
     - Every row has every column.
     - reading
   * - RV24
     - Tester steps b, c and e and the idle mismatch row claimed more than
       the circuit does.
     - minor
     - Step b waits for the wells, step c records PCE, step e describes
       clamp_hi, idle rows start from power-on.
     - reading

Planted faults
--------------

Each fault is a slip a designer could make, planted by signoff in a copy of the
project, and the row that must catch it.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
   * - wellsw_nwell_tie_vout
     - The n-well taps of the switch n-wells dropped onto VOUT in the layout
     - lvs in signoff/wellsw.toml
   * - wellsw_gate_on_node
     - The node-side n-well switches' gates on their own bridge node, in the
       schematic and the layout alike
     - ws_track in signoff/wellsw.toml
   * - bridge_pmos_gate_on_drain
     - The RFNB half's PMOS gate on its own drain instead of RFPB, in the
       schematic and the layout alike, so that PMOS is diode-connected. The
       model's core table is taken from the same extraction, so the model's
       PCE at -7 dBm moves from 37.7% to 18.7% at tt (model bench run on the
       faulted copy)
     - pce in signoff/gisbulkrect.toml (13.5% at tt and 8.2% at ss_cold on
       the faulted copy)
