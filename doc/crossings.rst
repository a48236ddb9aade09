Crossings
=========

The sign-off corners pair slow transistors with cold and high passives, and
fast transistors with hot and low passives. The specification's ranges allow
the other pairings too, so each block's shortest bench was run once at four
crossings with ``make crossings`` (benches/crossings.toml), outside CI. Drawn
blocks (ccouple, bridge, wellsw, clamp, testgate, tload) are simulated from
their extraction, the rest from the schematic.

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

The figures come from one run of each bench at each crossing with the
netlists of commit b64472a (``make crossings``). refstart also ran with a 10 us ramp, where the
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
     - 36.3%
     - 37.1%
     - 30.2%
     - 39.0%
   * - pce, return loss
     - at most -20 dB at tt
     - -24.0 dB
     - -24.5 dB
     - -23.2 dB
     - -17.9 dB
   * - pce, largest junction forward bias
     - at most 0.3 V
     - 0.211 V
     - 0.231 V
     - 0.278 V
     - 0.233 V
   * - powerup, VOUT settled into 20 kohm
     - at least 0.95 V
     - 1.001 V
     - 0.998 V
     - 1.077 V
     - 0.911 V
   * - powerup, PGOOD delay
     - at most 1000 ns
     - 578 ns
     - 388 ns
     - 443 ns
     - 528 ns
   * - powerup, PGOOD delay with a 200 pF store
     - at most 1500 ns
     - 1016 ns
     - 906 ns
     - 1251 ns
     - 865 ns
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
     - 0.108 mV
     - 0.132 mV
     - 0.200 mV
     - 0.079 mV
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
     - 194 ns
     - 134 ns
     - 178 ns
     - 137 ns
   * - refstart, READY after the ramp
     - after settling
     - 389 ns
     - 234 ns
     - 323 ns
     - 386 ns
   * - refmin, lowest VOUT within 5%
     - at most 0.6 V
     - 0.595 V
     - 0.58 V
     - 0.70 V
     - 0.525 V
   * - pgood_th, rising threshold, nominal
     - 0.68 to 0.92 V with 3 sigma
     - 0.812 V
     - 0.768 V
     - 0.828 V
     - 0.771 V
   * - pgood_th, falling threshold, nominal
     - 
     - 0.772 V
     - 0.731 V
     - 0.781 V
     - 0.734 V

Two rows break at the crossings, and each stands on the pending list.

- refmin misses at ss_rclow (0.70 V), as it does at ss_cold, because the
  branch current leaves its band first when the PMOS diode and X run out of
  stack (detector_headroom).
- VOUT into 20 kohm is 0.911 V at ff_rchigh, as at ff_hot (light_load).

The reference now settles within 200 ns at every crossing, and READY rises
at least 100 ns after it has settled, so the slow cold crossings of the
former reference are gone. PCE at ss_rclow reads 30.2% with a return loss of
-23.2 dB, still the thinnest margin of the macro and under the 30.5% the
drawn core is held to (pce-margin on the pending list). Slow transistors set
the crest drop there as at ss_cold. The return loss of -17.9 dB at ff_rchigh
is outside the -20 dB of our own row, which is judged at tt only because the
match is set there, and PCE at that crossing is 39.0%.
