Crossings
=========

The sign-off corners pair slow transistors with cold and high passives, and
fast transistors with hot and low passives. The specification's ranges allow
the other pairings too, so each block's shortest bench was run once at four
crossings with ``make crossings`` (benches/crossings.toml), outside CI. Drawn
blocks (bridge, wellsw, clamp, testgate) are simulated from their extraction,
the rest from the schematic.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Temperature
     - Resistors and capacitors
   * - ss_hot
     - ss
     - 70 C
     - high
   * - ff_cold
     - ff
     - 0 C
     - low
   * - ss_rclow
     - ss
     - 0 C
     - low
   * - ff_rchigh
     - ff
     - 70 C
     - high

Results
-------

The figures come from one run of each bench at each crossing with the present
netlists (``make crossings``). refstart also ran with a 10 us ramp, where the
reference was settled before the ramp ended at every crossing. pgood_th ran
without mismatch.

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - Row
     - ss_hot
     - ff_cold
     - ss_rclow
     - ff_rchigh
   * - pce, PCE at -7 dBm into 2 kohm
     - at least 30%
     - 36.1%
     - 37.0%
     - 30.0%
     - 38.8%
   * - pce, return loss
     - at most -20 dB at tt
     - -24.2 dB
     - -24.5 dB
     - -22.6 dB
     - -17.9 dB
   * - pce, largest junction forward bias
     - at most 0.3 V
     - 0.212 V
     - 0.233 V
     - 0.279 V
     - 0.234 V
   * - powerup, VOUT settled into 20 kohm
     - at least 0.95 V
     - 1.000 V
     - 0.997 V
     - 1.075 V
     - 0.911 V
   * - powerup, PGOOD delay
     - at most 1000 ns
     - 634 ns
     - 449 ns
     - 432 ns
     - 692 ns
   * - testmode, well error
     - at most 50 mV
     - 2.3 mV
     - 1.4 mV
     - 3.7 mV
     - 7.5 mV
   * - testmode, forcing current
     - RF and VOUT metal sized for 10 mA
     - 8.7 mA
     - 10.4 mA
     - 8.3 mA
     - 10.7 mA
   * - tgread, test-gate read error
     - at most 5 mV
     - 0.001 mV
     - 0.001 mV
     - 0.002 mV
     - 0.001 mV
   * - clamp, current at 1.0 V
     - under 1 uA
     - 0.091 uA
     - 0.045 uA
     - 0.033 uA
     - 0.273 uA
   * - clamp, VOUT at 1.7 mA
     - 
     - 1.336 V
     - 1.401 V
     - 1.466 V
     - 1.272 V
   * - clamp, knee at 100 uA
     - 
     - 1.236 V
     - 1.318 V
     - 1.380 V
     - 1.174 V
   * - refstart, settled after a 100 ns ramp
     - at most 300 ns
     - 236 ns
     - 358 ns
     - 548 ns
     - 187 ns
   * - refstart, READY on a settled reference
     - READY after settling
     - yes
     - no, 20 ns early
     - no, 105 ns early
     - yes
   * - refmin, lowest VOUT within 5%
     - at most 0.6 V
     - 0.795 V
     - 0.805 V
     - 0.875 V
     - 0.61 V
   * - pgood_th, rising threshold, nominal
     - 0.68 to 0.92 V with 3 sigma
     - 0.807 V
     - 0.768 V
     - 0.826 V
     - 0.779 V
   * - pgood_th, falling threshold, nominal
     - 
     - 0.772 V
     - 0.734 V
     - 0.781 V
     - 0.752 V

Three rows break at the crossings, and each stands on the pending list.

- The reference is slow at the two cold crossings with low resistors, and
  READY rises before it has settled. The design failures follow the
  waveform at ss_rclow. The kick trials of the third detector pass did not
  shorten it, so the case is listed as crossing-ref-startup.
- refmin misses at every crossing, as it does at the sign-off corners
  (detector_headroom).
- VOUT into 20 kohm is 0.911 V at ff_rchigh, as at ff_hot (light_load).

The return loss of -17.9 dB at ff_rchigh is outside the -20 dB of our own
row, which is judged at tt only because the match is set there. PCE at that
crossing is 38.8%, so the mismatch costs little where the bridge is fast. PCE
at ss_rclow reads 30.01% against 30%, with a return loss of -22.6 dB, and is
the thinnest margin of the macro. Slow transistors set the crest drop there as
at ss_cold. A later change to the bridge, the match or the layout must be run
at this crossing again.
