Efficiency model
================

The model treats the macro as a fundamental-frequency load on a linear board.
The board (50 ohm source, lattice balun, L-match, every part with Q 30) is
solved by nodal analysis at 915 MHz with the values in benches/match.inc. The
core (coupling capacitors, bridge, well switches, test gates with TEST low and
the test load) is a pair of tables over the differential pin amplitude ``A``
and VOUT ``V``: the DC current it pushes into VOUT, ``I(A, V)``, and its
admittance at the fundamental, ``Y(A, V) = G + jB``, between RFP and RFN. The
clamp and the detector are one shunt current ``Ish(V)``. Everything lives in
model/rectifier.py, and model/characterise.py makes the block runs that fill
it.

Equations
---------

A source of available power ``Pav`` has the EMF ``E = sqrt(8 Rs Pav)``. For a
core admittance ``Y`` the board gives a pin voltage ``H(Y) E``, so the settled
state at input power ``Pav`` into a load ``RL`` solves

.. code-block:: text

   A = |H(Y(A, V))| E
   I(A, V) = V / RL + Ish(V)
   PCE = V^2 / (RL Pav)

We find ``A`` for a given ``V`` by searching upward from the table's lowest
amplitude for the first crossing, then ``V`` for that ``A`` by bisection, and
iterate the pair with damping. The delivered power and the return loss come
from the port voltage of the same nodal solution.

The other figures follow from the same tables:

- Ripple. The store is recharged twice a period, so the peak-to-peak ripple is
  ``V / (RL 2 f0 C)``. At -7 dBm into 2 kohm and 20 pF that is about 5 mV.
- Start-up. With the drive following VOUT quasi-statically,
  ``t(V) = integral of C dv / (I(A(v), v) - v/RL - Ish(v))`` from 0. The
  reference starts up while the store charges, so PGOOD rises at
  ``t_edge + max(t(Vth), t_det)``, where ``t_edge`` is the 10 ns burst edge of
  the benches' source, ``Vth`` the mean rising threshold and ``t_det`` the
  detector's own start-up on a fast VOUT ramp.
- Threshold spread. The rising threshold is taken as normal, with the mean and
  sigma of the pgood_th samples, and the model gives its 3-sigma window and the
  share of parts inside 0.68 to 0.92 V.

Block runs
----------

All runs are made by the model bench at the corner it is run at, through
signoff's header and netlist, so the drawn blocks come from their extraction.

.. list-table::
   :header-rows: 1

   * - Run
     - What is simulated
     - Gives
   * - core, one a pin amplitude (16 from 0.3 to 2.5 V)
     - rectcore, testgate and tload, TEST low. RFP and RFN driven by a
       balanced sine through 1 ohm a side. VOUT held by a source and stepped up
       over 12 levels from 0 to 1.45 V, 40 ns a step
     - ``I`` and ``Y`` at each step, averaged over the last 16 periods
   * - shunt
     - clamp and detector, VOUT swept down from 1.8 V
     - ``Ish(V)``
   * - delay
     - detector from discharged, VOUT ramped to 1.0 V in 100 ns through
       100 ohm
     - ``t_det``, from the ramp's start to PGOOD
   * - sample, 12 of them
     - pgood_th with the kit's mismatch models, seeds 1 to 12
     - threshold mean and sigma

VOUT is stepped up inside each run because that is how the store charges in
use. A first table held VOUT and stepped the amplitude up instead, and at high
VOUT and low drive it caught the bridge latched, pumping current back out of
VOUT (design failures, efficiency model).

Against the transistors
-----------------------

The model bench (``signoff sim signoff/gisbulkrect.toml model --corner tt``)
also runs the pce deck, the whole macro on its board into 2 kohm, at -15, -12,
-9, -7, -5, -3 and 0 dBm, and prints the largest gap as ``model.pce_err_pts``.
The -15 dBm run ends at 3 us rather than 1.2 us, because its VOUT of about
11 mV takes about 2.5 us to settle. The figures below are from
``make datasheet-plots``, which ran the bench at all three corners on the
netlists of commit 5d7583e, with the drawn core extracted, before the coupling
capacitors and test load were drawn, the n-well reads were changed and the
comparator got its switched tail. The specification holds the gap at tt
only. On the netlists of commit b64472a, CI's model bench gives 38.00% against
36.42% at -7 dBm and a largest gap of 1.58 points at tt.

.. list-table::
   :header-rows: 1

   * - Input power (dBm)
     - tt model / transistors (%)
     - ss_cold model / transistors (%)
     - ff_hot model / transistors (%)
   * - -15
     - 0.77 / 0.20
     - 0.15 / 0.02
     - 3.68 / 0.93
   * - -12
     - 7.84 / 7.01
     - 2.69 / 2.00
     - 10.58 / 9.29
   * - -9
     - 24.89 / 23.37
     - 16.66 / 15.19
     - 29.02 / 27.14
   * - -7
     - 37.72 / 36.28
     - 32.40 / 30.46
     - 40.64 / 39.21
   * - -5
     - 49.03 / 48.44
     - 43.88 / 43.97
     - 49.17 / 49.62
   * - -3
     - 56.43 / 57.01
     - 53.74 / 54.83
     - 53.67 / 54.76
   * - 0
     - 52.75 / 51.36
     - 55.57 / 55.31
     - 46.18 / 45.31
   * - Largest gap (points)
     - 1.52
     - 1.94
     - 2.75

The model reads high by 1.5 to 2 points between -9 and -7 dBm. It sees the
core only at the fundamental, and the bridge's harmonic currents, which the
real board carries, are not in it. Below -12 dBm it reads high by a factor of
two in VOUT, most at ff_hot. There the bridge barely conducts and its wells
discharge over microseconds (a 5 us run at tt with a 50 ps largest step
showed VOUT at -15 dBm rising to 19 mV and falling to 12.5 mV), while each core step lasts 40 ns, so the table sees wells that
have not yet drifted. In points this costs little, because PCE is small there.

Into 20 kohm at -7 dBm the model gives 1.038, 1.104 and 0.938 V at tt,
ss_cold and ff_hot, about 25 mV above powerup. The ripple at -7 dBm into
2 kohm and 20 pF is 5.3 mV at tt.

Start-up
--------

The model puts PGOOD at 608, 633 and 536 ns after a -7 dBm burst into 20 pF
and 20 kohm, where powerup on the extracted core gives 562, 651 and 439 ns.
With a 200 pF store it gives 953, 1097 and 970 ns against powerup's 1033, 1245
and 949 ns (the model from the parameters that ``make datasheet-plots`` saved, and a
powerup run at 200 pF). A first
version added the detector's delay to the charging time and read about 400 ns
high on the large store, because the reference starts up while the store
charges.

PGOOD delay into 20 kohm from the model at tt, against input power and storage
capacitance. At -12 dBm VOUT settles below the rising threshold, so PGOOD
never asserts.

.. list-table::
   :header-rows: 1

   * - Input power (dBm)
     - 20 pF (ns)
     - 50 pF (ns)
     - 100 pF (ns)
     - 200 pF (ns)
   * - -9
     - 608
     - 608
     - 863
     - 1716
   * - -7
     - 608
     - 608
     - 608
     - 953
   * - -5
     - 608
     - 608
     - 608
     - 618
   * - 0
     - 608
     - 608
     - 608
     - 608

Up to 100 pF at -7 dBm the detector's own start-up (598 ns at tt from the
delay run) sets the delay, and the store's charging takes over beyond that.
The figures are quasi-static and ignore the board's ring-up beyond the 10 ns
burst edge, so they are estimates and powerup remains the reference.

Threshold spread
----------------

The 12 samples of the model bench give a rising threshold of 0.786 V with a
sigma of 20.1 mV at tt (0.810 V and 21.4 mV at ss_cold, 0.795 V and 19.1 mV
at ff_hot), so the 3-sigma window is 0.726 to 0.847 V at tt, inside 0.68 to
0.92 V. pgood_th's own 30 samples give 23.4 mV at tt. The 12 draws are the
same seeds as the first 12 of signoff's, so the model's sigma is a smaller
sample of the same parts.
