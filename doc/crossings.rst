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
     - 30.0%
     - 39.1%
   * - pce, largest junction forward bias
     - at most 0.3 V
     - 0.212 V
     - 0.233 V
     - 0.279 V
     - 0.233 V
   * - testmode, well error
     - at most 50 mV
     - 2.3 mV
     - 1.4 mV
     - 3.7 mV
     - 7.5 mV
   * - tgread, test-gate read error
     - at most 5 mV
     - 0.001 mV
     - 0.001 mV
     - 0.002 mV
     - 0.001 mV
   * - clamp, current at 1.0 V
     - under 1 uA
     - 0.38 uA
     - 0.22 uA
     - 0.19 uA
     - 0.53 uA
   * - clamp, knee at 100 uA
     - near 1.45 V at tt
     - 1.368 V
     - 1.472 V
     - 1.589 V
     - 1.256 V

Every row holds at every crossing. The thin one is PCE at ss_rclow, which
reads 30.00% against 30%, with a return loss of -22.6 dB. Slow transistors
set the crest drop there as at ss_cold. A later change to the bridge, the
match or the layout must be run at this crossing again.
