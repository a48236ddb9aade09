Bridge sizing
=============

The bridge has to do two jobs that pull against each other. Into 2 kohm at
-7 dBm it must convert well at ss_cold, where the pfet_01v8 threshold is
highest, and into 20 kohm it must hold VOUT at least 0.95 V at ff_hot, where
the threshold is lowest. The first bridge (PMOS 128 um, NMOS 32 um, n-well
switches 8 um and 1 um) gave 30.3% at ss_cold and 0.921 V into 20 kohm at
ff_hot, both on the schematic.

Where the power goes
--------------------

Into 2 kohm the PMOS works near its threshold at the crest, so PCE at ss_cold
is set by the crest drop (0.4 to 0.5 V above VOUT). Two things lower it: a
wider PMOS, and forward body bias from an n-well that sits below the crest.
The n-well is not held at either rail at this power. Both n-well switches are
in weak inversion and the well settles where they balance, typically 30 to
100 mV above VOUT. The lower the well, the lower the PMOS threshold while it
conducts, and the more the drain junction forward-biases at the crest. With a
weak VOUT-side switch (0.42 um at L 1) the well rose toward the crest, the
forward bias fell to 0.15 V and PCE at ss_cold fell by 3.4 points. So the
useful range for the well is set by the 0.3 V junction row, and the switch
ratio is chosen to sit just inside it.

Into 20 kohm the PMOS is fully on at the crest (the crest stands only 64 mV
above VOUT at ff_hot), so VOUT follows the swing of the bridge nodes. What
limits the swing is the charge that flows back out of VOUT while a node falls
below VOUT and its PMOS gate, the opposite node, is still low. That window
grows as the PMOS threshold falls, which is why VOUT drops from 1.01 V at tt to
0.92 V at ff_hot. A narrower NMOS helps here because it conducts less while
its drain rises from the trough, and a wider PMOS hurts. The n-well cannot
help at this load, since the crest is barely above VOUT.

Where the light-load charge goes
--------------------------------

To find what holds the 20 kohm level down at ff_hot, a scratch copy of the
macro put a zero-volt source in the VOUT lead of every block, and powerup was
run once at ff_hot on the extracted core. The currents were averaged over the
last 0.5 us, where VOUT sits at 0.914 V.

.. list-table::
   :header-rows: 1

   * - Path
     - Average current (uA)
   * - Bridge to VOUT, forward half of each cycle
     - 200.1
   * - VOUT back into the bridge
     - 149.2
   * - 20 kohm load
     - 45.7
   * - Power-good detector
     - 4.07
   * - Well switches
     - 0.85
   * - Clamp
     - 0.16
   * - Test gates
     - 0.10

The bridge hands back three quarters of what it delivers. That return is an
upper bound on the reverse conduction, because it also holds the displacement
current through the PMOS gate overlap and the n-well junctions, which swing
with the opposite node. Among the macro's own loads only the detector counts.
It draws more than the whole macro's idle drain at tt (2.59 uA at 0.8 V),
because the beta multiplier's current goes as the inverse square of its
resistor, which is low at ff_hot. Removing it entirely would raise
VOUT by about 14 mV (the bridge looks like about 3.4 kohm between the 2 kohm
and 20 kohm operating points), not the 36 mV the row needs. The cause is the
reverse conduction of the PMOS, and the sweep below is the way we found to
move it, at the cost of PCE at ss_cold.

Sweep
-----

Each size was given its own match at tt by ``make match`` before the corner
runs, because a shared match mixes detuning into the comparison. The figures
come from ``make bridge-sweep`` (model/bridge_sweep.py, one scratch copy of
the project a size), on the schematic with the estimated wire loads of the
first macro and junction areas for 0.29 um of diffusion between gates.
Widths are in um, written PMOS/NMOS/node-side switch/VOUT-side switch, and a
switch given as W:L has that length (the others are at L 0.35). The forward
bias is the largest over the four bridge junctions at ss_cold.

.. list-table::
   :header-rows: 1

   * - Sizes
     - PCE tt
     - PCE ss_cold
     - PCE ff_hot
     - VOUT 20 kohm, ff_hot
     - Forward bias, ss_cold
   * - 128/32/8/1 (first cut)
     - 38.0%
     - 30.3%
     - 43.0%
     - 0.921 V
     - 0.265 V
   * - 128/24/8/1
     - 37.4%
     - 31.1%
     - 41.4%
     - 0.935 V
     - 0.297 V
   * - 144/24/8/1
     - 37.5%
     - 31.8%
     - 41.2%
     - 0.926 V
     - 0.315 V
   * - 160/24/8/1
     - 37.5%
     - 32.2%
     - 40.7%
     - 0.919 V
     - 0.328 V
   * - 160/24/12/1
     - 37.4%
     - 31.5%
     - 40.7%
     - 0.919 V
     - 0.293 V
   * - 160/20/8/1
     - 36.8%
     - 32.0%
     - 39.3%
     - 0.927 V
     - 0.328 V
   * - 128/16/8/1
     - 36.1%
     - 31.5%
     - 38.7%
     - 0.955 V
     - 0.329 V
   * - 128/16/12/1
     - 36.0%
     - 31.1%
     - 38.7%
     - 0.956 V
     - 0.310 V
   * - 144/16/12/1
     - 36.0%
     - 31.4%
     - 38.3%
     - 0.947 V
     - 0.312 V
   * - 160/24/8/0.42:1
     - 37.0%
     - 28.8%
     - 40.4%
     - 0.915 V
     - 0.150 V
   * - 160/24/8/0.42:2
     - 36.4%
     - 28.6%
     - 40.1%
     - 0.912 V
     - 0.138 V
   * - 192/24/8/0.42:1
     - 37.1%
     - 29.1%
     - 39.5%
     - 0.902 V
     - 0.157 V

Two more runs halved the coupling capacitors (one 30 um MIM a side, bottom
plate load halved) with 160/24/12/1 and 128/24/8/1. PCE at ss_cold fell to
31.1% and 30.8%, so the coupling capacitors stay at two units a side.

Choice
------

No size reaches both 33% at ss_cold and 0.95 V at ff_hot within the 0.3 V
junction row. The sizes that reach 0.95 V (NMOS 16 um) give 31.1% at ss_cold
and need a stronger node-side switch still, which costs more PCE. The PCE row
binds the extracted core, while the light-load row is our own guard for the
detector, so the bridge is drawn at 160/24/12/1, the best PCE at ss_cold with
the junction row met. Its light-load level of 0.92 V stays on the pending list.
The netlist now uses the drawn junction areas (0.33 um between gates), and the
figures of this size on the drawn core are in the README.

Margin on the drawn core
------------------------

With the whole core drawn, PCE at ss_cold had 0.41 points of margin
(30.41%), and the ss_rclow crossing read 30.0%. The candidates below were
each given their own match at tt and run on the extracted core. Widths are
written as above, and the lvt rows use pfet_01v8_lvt at L 0.35 um for the
PMOS. The forward bias is again the largest over the bridge junctions in pce
at ss_cold.

.. list-table::
   :header-rows: 1

   * - Sizes and layout
     - PCE tt
     - PCE ss_cold
     - PCE ff_hot
     - VOUT 20 kohm, ff_hot
     - Forward bias, ss_cold
   * - 160/24/12/1, full-strip metal1 (as drawn before)
     - 36.4%
     - 30.4%
     - 38.9%
     - 0.910 V
     - 0.282 V
   * - 160/24/12/1, half-strip metal1
     - 36.5%
     - 30.7%
     - not run
     - 0.914 V
     - 0.284 V
   * - 160/24/13/1, half-strip metal1 (drawn, CI run of b64472a)
     - 36.4%
     - 30.6%
     - 39.4%
     - 0.914 V
     - 0.280 V
   * - 160/24/10/1
     - 36.5%
     - 31.2%
     - 39.4%
     - 0.914 V
     - 0.318 V
   * - 176/24/12/1
     - 36.3%
     - 30.9%
     - 38.8%
     - 0.907 V
     - 0.300 V
   * - 192/24/14/1
     - 36.1%
     - 30.8%
     - 38.1%
     - 0.899 V
     - 0.295 V
   * - 160/28/12/1
     - 36.7%
     - 30.0%
     - 40.1%
     - 0.908 V
     - 0.257 V
   * - lvt 72/24/12/1
     - 36.6%
     - 34.4%
     - 34.0%
     - 0.850 V
     - 0.231 V
   * - lvt 48/24/12/1
     - 37.4%
     - 35.1%
     - 36.8%
     - 0.889 V
     - 0.246 V
   * - lvt 48/16/12/1
     - 35.1%
     - 33.2%
     - 34.1%
     - 0.910 V
     - 0.225 V
   * - lvt 40/16/12/1
     - 35.2%
     - 33.2%
     - 34.8%
     - 0.926 V
     - 0.243 V

The widths trade PCE at ss_cold against the n-well's forward bias, so the
junction row, and not the size, sets the ceiling near 31% at ss_cold. tbentry
reads that junction about 17 mV higher than pce, once TEST connects the test
load and the n-well reads start drawing from the wells. The half-strip metal1
is the one change that gains without raising the forward bias, and the
13 um node-side switches give back a few millivolts of forward bias so that
tbentry stays under 0.3 V. The lvt rows
show how much the pfet_01v8 threshold costs, but the specification builds
the bridge from pfet_01v8, so they were not drawn.
