gisbulkrect datasheet
=====================

gisbulkrect is a 915 MHz RF-to-DC rectifier macro in SKY130. It takes the
differential signal of a battery-free tag's antenna through a board balun and
match, and charges the storage node VOUT, which supplies the tag's always-on
wake-up receiver. The macro has no supply pin. Everything inside it, the
power-good detector and the test gates included, runs from VOUT. Its main
figure is the power conversion efficiency (PCE) at -7 dBm available power into
2 kohm.

RFP and RFN sit on the outer plates of two cap_mim_m3_1 coupling capacitors
(two 30 x 30 um units a side). Their inner plates are the bridge nodes RFPB and
RFNB, so the bridge finds its own DC level and the board sees no DC path. The
bridge is gate-cross-coupled and full-wave. Each node has an nfet_01v8 (24 um,
L 0.15 um) to VSS and a pfet_01v8 (160 um, L 0.15 um) to VOUT, and every device
takes its gate from the opposite node. While RFPB is high, its PMOS conducts
into VOUT and the NMOS on RFNB holds that node at VSS. The next half cycle swaps
the roles. Each NMOS sits in its own deep n-well pocket (deep n-well at VOUT)
and each PMOS in its own n-well, so the four wells PWP, PWN, NWP and NWN are
free to move.

The wells are switched with the RF. Two cross-coupled lvt switches at L 0.35 um per well hold each p-well at
the lower of its drain and VSS and each n-well at the higher of its drain and
VOUT, so the junctions stay reverse-biased when the nodes swing beyond the
rails. A switch turns fully on only once its node is a threshold outside the
rail. At -7 dBm the crest stands less than that above VOUT, so both n-well
switches run in weak inversion and the n-well settles between VOUT and the
crest, where the 12:1 ratio of the switch pair puts it. A lower well gives the
conducting PMOS forward body bias and a lower threshold, but forward-biases its
drain junction, and we hold every bridge junction to 0.3 V of forward bias at
-7 and +5 dBm. At high power the switches follow the nodes fully.

A shunt clamp limits VOUT at high input power. The shunt is an nfet_01v8 of
160/0.3 um from VOUT to VSS. A long, narrow sense PMOS (1/4 um in two fingers)
drives its gate from VOUT into a 2.8 Mohm res_high_po and takes its own gate
from a tap of that resistor, so the shunt gate moves about 1.7 times as fast as
VOUT above the knee and sits near VSS below it. A 0.2 pF MIM from VOUT kicks the
gate on a fast step. The clamp has to keep VOUT at or under 1.50 V at +5 dBm,
which keeps the bridge's devices inside the kit's 1.95 V model range, and draw
under 1 uA at 1.0 V, the light-load level.

The power-good detector raises PGOOD once VOUT has passed about 0.8 V and drops
it again 30 to 50 mV lower. A beta-multiplier reference of lvt and native
devices in weak inversion forms VREF, and a two-stage comparator holds a
res_high_po divider of VOUT against it. A small segment of the divider is
shorted while PGOOD is low, which gives the hysteresis. A start-up kick takes the reference out of
its zero-current state, and PGOOD stays low until a READY signal shows that the
reference's branch current has settled. PGOOD swings between VSS and VOUT. The
Power-good detector document describes the circuit in full.

TEST selects the test mode. While TEST is high (1.8 V from the tester), a
transmission gate puts a 2 kohm res_high_po test load on VOUT, and five more
copy PWP, PWN, NWP, NWN and VOUT onto the test bus lines TB_PWP to TB_VOUT. The
load gate's NMOS takes TEST itself, so it conducts with VOUT at only a few
hundred millivolts. The wells swing outside the rails, so the half of each
well's read gate on that side has its body on the well and is held off by an
inverter between the well and the opposite rail. RFPB and RFNB are brought out
only so that a tester can force the bridge nodes at DC.

The coupling capacitors, the bridge, the well switches, the clamp, the test
gates and the test load are drawn. The detector is still a schematic, and the
macro has no assembled layout yet, so its outline and pin positions are not
fixed.

::

   board (benches only)                       gisbulkrect
                                  ccouple        bridge + wellsw
 50 ohm --> lattice --> L-match --> RFP --||-- RFPB --+---------+
 source     balun                   RFN --||-- RFNB --+ 4 MOS   +---+-- VOUT --+-------+-------+
                                                      | 8 well  |   |          |       |       |
                                                      | switches|   |        clamp   pgood   tload
                                                      +----+----+   |                  |       |
                                              PWP PWN NWP NWN       |                PGOOD  load gate
                                                           |        |                          |
                                                        testgate ---+------------------------- TEST
                                                           |
                                           TB_PWP TB_PWN TB_NWP TB_NWN TB_VOUT

Ports
-----

.. csv-table::
   :header: "Port", "Direction", "Function"
   :widths: 22, 14, 64

   "RFP, RFN", "RF input", "Differential drive from the board match, on the outer plates of the coupling capacitors"
   "RFPB, RFNB", "analog", "Bridge nodes, forced at DC by the tester. Open in the application"
   "VOUT", "power output", "Storage node and the only supply of the macro"
   "VSS", "ground", "Substrate and return"
   "TEST", "input", "Test mode while high (1.8 V). Tied low in the application"
   "PGOOD", "output", "High (at VOUT) once VOUT has passed the rising threshold, low below the falling threshold"
   "TB_PWP, TB_PWN, TB_NWP, TB_NWN", "analog output", "The four wells while TEST is high, open otherwise"
   "TB_VOUT", "analog output", "VOUT while TEST is high, open otherwise"

PWP and NWP are the wells of the two transistors whose drain is RFPB, and PWN
and NWN those on RFNB.

Operating conditions
--------------------

.. csv-table::
   :header: "Condition", "Value", "Notes"
   :widths: 30, 25, 45

   "Input frequency", "915 MHz", ""
   "Input power, available from a 50 ohm source", "-15 to +5 dBm", "Through the board network below"
   "Storage output VOUT", "0 to 1.8 V", ""
   "Temperature", "0 to 70 C", ""
   "Storage capacitor on VOUT", "20 pF", "The application's part, ideal in the benches"
   "Load on VOUT", "2 kohm or 20 kohm", "2 kohm for PCE, 20 kohm for the PGOOD, light-load and +5 dBm rows"
   "TEST", "0 V, or 1.8 V", "Tied low in the application, driven to 1.8 V by the tester"
   "RFPB, RFNB", "open", "In the application"
   "TB lines", "open", "In the application (10 Gohm in the benches)"
   "Load on PGOOD", "50 fF", "As simulated"

The benches drive the macro from a 50 ohm source through a lumped lattice balun
and an L-match, every part with a Q of 30 at 915 MHz. In the balun, lb runs from
the source to the positive leg and cb to the negative leg, with a second cb from
the positive leg to ground and a second lb from the negative leg to ground. The
L-match puts half of lm in series with each leg and csh across RFP and RFN. The
values are lb 16.05 nH, cb 1.8855 pF, lm 125.1 nH (62.6 nH a leg) and csh 20 fF,
from benches/match.inc, which ``make match`` wrote from its search at tt on the
extracted core (return loss -25.5 dB in that run). They are held at every
corner. The search takes the core's own capacitance as the shunt arm and leaves
csh at its 20 fF minimum, so any pad or board capacitance at RFP and RFN
detunes the match.

Electrical characteristics
--------------------------

The figures are from ``.ci/run`` on a clean clone of commit b64472a with an
empty HOME. The whole-macro configuration ended SIGNOFF OPEN with 24 of 27
specification items passed and every miss on the pending list, and the six
drawn blocks' configurations ended SIGNOFF PASS. The corners are tt (27 C),
ss_cold (ss, 0 C, resistors and capacitors high) and ff_hot (ff, 70 C, low).
Extracted means that the drawn blocks were simulated from their Magic
extraction (capacitance only), with the rest as schematics and estimated wire
loads. pgood_th ran 30 mismatch samples a corner, and its range is the mean
plus or minus 3 sigma. The Row column says whose limit it is: the
specification's, a stretch row of the specification (printed, gates nothing),
the project's own, or a drawn block's own row judged on that block alone.

.. csv-table::
   :header: "Parameter", "Limit", "Row", "tt", "ss_cold", "ff_hot", "Source", "State"
   :widths: 30, 10, 9, 8, 8, 8, 14, 13

   "PCE at -7 dBm into 2 kohm (%)", "at least 30", "specification", "36.4", "30.6", "39.4", "extracted core", "met"
   "PGOOD delay after a -7 dBm burst, 20 pF, 20 kohm (ns)", "at most 1000", "specification", "485", "638", "346", "extracted core, detector schematic", "met"
   "PGOOD rising threshold, 3 sigma (V)", "0.68 to 0.92", "specification", "0.723 to 0.856", "0.746 to 0.880", "0.725 to 0.855", "schematic", "met"
   "Idle drain at 0.8 V, no RF (uA)", "at most 3 at tt", "specification", "2.73", "not judged", "not judged", "extracted core, detector schematic", "met"
   "VOUT at +5 dBm into 20 kohm (V)", "at most 1.95", "specification", "1.40", "1.46", "1.31", "extracted core", "met"
   "Well error on the test bus (mV)", "at most 50", "specification", "1.7", "3.7", "7.5", "extracted core", "met"
   "VOUT settled at -7 dBm into 20 kohm (V)", "at least 0.8", "specification", "1.01", "1.08", "0.91", "extracted core", "met"
   "Reference settled after a 100 ns ramp (ns)", "at most 300", "specification", "171", "262", "124", "schematic", "met"
   "Reference settled after a 10 us ramp (ns)", "at most 300", "specification", "0", "0", "0", "schematic", "met"
   "Reference loop gain, largest over VOUT 0.6 to 1.8 V", "at most 0.8", "specification", "0.44", "0.45", "0.40", "schematic", "met"
   "Model against transistor PCE, -15 to 0 dBm (points)", "at most 3 at tt", "specification", "1.58", "not judged", "not judged", "model against extracted core", "met"
   "PCE at -7 dBm into 2 kohm (%)", "at least 45 at tt", "stretch", "36.4", "not judged", "not judged", "extracted core", "unmet"
   "PCE gain over tied wells (points)", "at least 3 at tt", "stretch", "-1.06", "not judged", "not judged", "extracted core", "unmet"
   "Return loss at -7 dBm (dB)", "at most -20 at tt", "project", "-25.3", "not judged", "not judged", "extracted core", "met"
   "Idle drain with VOUT held at 0.8 V from power-on, each of 30 mismatch samples (uA)", "at most 3 at tt", "project", "2.02 to 2.89", "not judged", "not judged", "extracted core, detector schematic", "met"
   "VOUT settled at -7 dBm into 20 kohm, light load (V)", "at least 0.95", "project", "1.01", "1.08", "0.914", "extracted core", "open"
   "Bridge junction forward bias at -7 dBm (V)", "at most 0.3", "project", "0.21", "0.28", "0.23", "extracted core", "met"
   "Bridge junction forward bias at +5 dBm, from 30 ns (V)", "at most 0.3", "project", "0.119", "0.172", "0.067", "extracted core", "met"
   "Bridge junction forward bias from TEST's rise, readers at 0 V, -7 and +5 dBm (V)", "at most 0.3", "project", "0.219", "0.298", "0.264", "extracted core", "met"
   "VOUT at +5 dBm, clamp budget (V)", "at most 1.50", "project", "1.395", "1.458", "1.310", "extracted core", "met"
   "Largest device voltage at +5 dBm (V)", "at most 1.95", "project", "1.83", "1.84", "1.83", "extracted core", "met"
   "Forcing current of a bridge node in TEST (mA)", "at most 10", "project", "9.46", "8.28", "10.71", "extracted core", "open"
   "PGOOD delay with a 200 pF store, -7 dBm, 20 kohm (ns)", "at most 1500", "project", "937", "1347", "922", "extracted core, detector schematic", "met"
   "PGOOD delay at +5 dBm (ns)", "at most 1000", "project", "677", "886", "432", "extracted core, detector schematic", "met"
   "VOUT at PGOOD's fall after a burst (V)", "at least 0.6", "project", "0.706", "0.718", "0.706", "extracted core, detector schematic", "met"
   "Lowest VOUT with PGOOD high over re-bursts (V)", "at least 0.68", "project", "0.706", "0.710", "0.706", "extracted core, detector schematic", "met"
   "READY before a settled reference, 100 ns and 10 us ramps", "none", "project", "none", "none", "none", "schematic", "met"
   "Lowest VOUT with the detector within 5% (V)", "at most 0.6", "project", "0.59", "0.685", "0.535", "schematic", "open"
   "TB_VOUT against VOUT at -7 dBm, TEST high (mV)", "at most 5", "project", "0.002", "0.001", "0.003", "extracted core", "met"
   "Bridge, RF node above VOUT at 200 uA, VOUT 0.4 V (mV)", "at most 422", "block", "303", "385", "187", "extracted bridge (rc)", "met"
   "Well switches, well against its terminal in TEST's forced states (mV)", "at most 30", "block", "0.29", "1.88", "7.38", "extracted well switches", "met"
   "Clamp, current at VOUT 1.0 V (uA)", "under 1", "block", "0.052", "0.030", "0.18", "extracted clamp", "met"
   "Test gates, TB line against its node, TEST high (mV)", "at most 5", "block", "0.123", "0.200", "0.079", "extracted test gates", "met"
   "Coupling capacitors, series capacitance of each side at 915 MHz (pF)", "at least 3.0", "block", "3.83", "4.27", "3.41", "extracted coupling capacitors", "met"
   "Test load, resistance at 0.7 mA (kohm)", "1.66 to 2.36", "block", "2.004", "2.247", "1.753", "extracted test load (rc)", "met"

The open rows stand on the pending list. The light-load level misses at ff_hot
because the cross-coupled PMOS conducts back out of VOUT at light load (Bridge
sizing, "Where the light-load charge goes"), and the detector leaves its 5% band
above 0.6 V because its bias currents fall with VOUT (Design failures, the
detector passes). The forcing current of a bridge node in TEST reaches 10.7 mA
at ff_hot against the 10 mA the bridge's plates are drawn for, so the tester
procedure below bounds it.

The idle rows hold VOUT at 0.8 V from power-on, so the detector starts from
zero and a part whose rising threshold lies above 0.8 V keeps PGOOD low. With
PGOOD high, as after a burst, a part whose falling threshold lies just under
0.8 V draws more, and some mismatch samples then exceed 3 uA. No bench of the
project runs that case, and it stands on the pending list (idle-after-burst).

Main curves
-----------

The three datasheet plots and the power-up waveform were made on the netlists
of commit 5d7583e (``make datasheet-plots``, ``make plots``), before the
comparator got its switched tail, which moved the threshold means by 1 to
5 mV, and before the coupling capacitors and test gates were redrawn, which moved PCE by 0.05
to 0.4 points. They were not made again for this landing.

.. image:: datasheet_pce.png
   :alt: PCE against input power at three corners

PCE against available input power at tt, ss_cold and ff_hot, from transistor
runs and from the model.

.. image:: datasheet_load.png
   :alt: VOUT and PCE against load at -7 dBm

VOUT and PCE against load resistance at -7 dBm, with the model as curves and
transistor runs as points.

.. image:: datasheet_pgood.png
   :alt: PGOOD thresholds over mismatch samples

Rising and falling PGOOD thresholds of the 30 mismatch samples at each of the
three corners.

.. image:: powerup_tt.png
   :alt: Power-up waveform at tt

VOUT and PGOOD after a -7 dBm burst into 20 pF and 20 kohm at tt on the
extracted core (``make plots``). PGOOD waits for the reference's READY, so it
rises some hundreds of nanoseconds after VOUT has settled.

.. image:: layout.png
   :alt: Drawn blocks

The six drawn blocks at one scale, plotted from the GDS that Magic writes
(``make layout-plot``).

Efficiency model
----------------

A Python model (model/rectifier.py) gives PCE against input power and load,
the output ripple, the PGOOD delay against input power and storage
capacitance, and the spread of the rising threshold. It solves the board at
915 MHz with the core as a large-signal admittance and output current,
tabulated from runs of the extracted core alone over pin amplitude and VOUT,
and takes the clamp and detector currents, the detector's delay and its
threshold samples from runs of those blocks. Its equations and limits are in
the efficiency model document. The model bench runs those block runs and the
whole macro at seven input powers and compares the two.

The figures are from ``make datasheet-plots`` on the netlists of commit
5d7583e (model bench at each corner, extracted core), before the coupling
capacitors and test load were drawn and the comparator got its switched tail.
On the netlists of commit b64472a, CI's model bench gives a largest gap of
1.58 points at tt (1.72 points on those of commit a201c4f). The PGOOD delays were computed again
from that run's saved parameters after the start-up formula was corrected
(design failures, efficiency model).

.. csv-table::
   :header: "Figure", "Limit", "tt", "ss_cold", "ff_hot", "Source"
   :widths: 38, 12, 10, 10, 10, 20

   "Largest model against transistor PCE gap, -15 to 0 dBm (points)", "at most 3 at tt", "1.52", "1.94", "2.75", "model and extracted core"
   "PCE at -7 dBm into 2 kohm (%)", "", "37.7", "32.4", "40.6", "model"
   "VOUT at -7 dBm into 20 kohm (V)", "", "1.038", "1.104", "0.938", "model"
   "Ripple at -7 dBm, 2 kohm, 20 pF (mV peak to peak)", "", "5.3", "4.9", "5.5", "model"
   "PGOOD delay at -7 dBm, 20 kohm, 20 pF (ns)", "", "608", "633", "536", "model"
   "PGOOD delay at -7 dBm, 20 kohm, 200 pF (ns)", "", "953", "1097", "970", "model"
   "Rising threshold, mean and sigma of 12 samples (V, mV)", "", "0.786, 20.1", "0.810, 21.4", "0.795, 19.1", "model from pgood_th samples"

PGOOD delay at tt against storage capacitance, into 20 kohm (model). At
-12 dBm VOUT settles under the rising threshold and PGOOD never asserts.

.. csv-table::
   :header: "Input power (dBm)", "20 pF (ns)", "50 pF (ns)", "100 pF (ns)", "200 pF (ns)"

   "-9", "608", "608", "863", "1716"
   "-7", "608", "608", "608", "953"
   "-5", "608", "608", "608", "618"
   "0", "608", "608", "608", "608"

The detector's own start-up, about 600 ns, sets the delay up to about 100 pF
at -7 dBm, and the store's charging beyond that. These are quasi-static
estimates. The project's row pgood_large_store holds the transistor figure on
a 200 pF store (powerup at cstore 200p), which the model puts 80 to 150 ns
under or over.

Bulk biasing against input power
--------------------------------

At -7 dBm the technique gains little in this kit. The crest stays under the lvt
threshold, so the n-well switches never leave weak inversion and the wells sit
between the rails rather than on them. The same bridge with its wells tied to
VSS and VOUT gives its conducting devices a forward body bias, and so a lower
threshold, while its junctions pass negligible current at the few tenths of a
volt they see (Design review, RV2). ``make bulkgain-sweep`` runs bulkgain at tt
from -15 to +5 dBm on the extracted core, each bridge through its own match
set at -7 dBm and held over power, into 2 kohm and 20 pF. The table is from
that run (the bulk-biasing record has the details).

=================  =============  =============  ========  ==================  ==================
Input power (dBm)  PCE switched   PCE tied       Gain      Largest junction    Largest junction
                   wells (%)      wells (%)      (points)  forward bias,       forward bias,
                                                           switched (V)        tied (V)
=================  =============  =============  ========  ==================  ==================
-15                none           none           none      0.186               0.341
-12                7.01           8.48           -1.46     0.231               0.327
-9                 23.37          24.52          -1.15     0.226               0.282
-7                 36.28          37.28          -0.99     0.214               0.235
-5                 48.44          49.54          -1.10     0.176               0.183
-3                 57.01          58.03          -1.02     0.121               0.132
0                  51.36          51.76          -0.39     0.064               0.123
+3                 35.41          35.51          -0.10     0.063               0.144
+5                 25.83          25.86          -0.03     0.063               0.164
=================  =============  =============  ========  ==================  ==================

The technique does not pay anywhere in the input range: the gain is negative at
every power that gives a figure and closes toward zero at high power without
crossing it. At -15 dBm the macro's VOUT (about 15 mV) had not settled in the
bench's 1.2 us, so power.py refused the record, and neither bridge rectifies
there. What the switched wells buy is junction margin. The macro's junctions
stay at 0.231 V or less at every power, while the tied bridge's pass the
0.3 V of the junction rows at -15 and -12 dBm.

Tester procedure
----------------

The macro is tested at wafer level in five steps, in the order below, with the
wafer at 27 C, where the idle drain is specified. Each limit is marked as the
specification's, the project's own row, or a limit of this procedure. The
procedure has not been run on silicon, and its steps were simulated only as far
as the table at the end says. The timing rows, the loop gain, the junction
forward bias, the device stress and PCE into 2 kohm are held by simulation
alone, because a wafer test cannot see them.

Set-up
~~~~~~

.. csv-table::
   :header: "Pin", "Instrument", "Use"
   :widths: 22, 38, 40

   "VOUT", "Source-measure unit, sensed at the pad", "Forces VOUT and reads its current, or reads VOUT in zero-current mode"
   "VSS", "Ground, sensed at the pad", "Return of the forcing currents"
   "TEST", "Voltage source, 0 or 1.8 V", "The benches drive it through 1 kohm"
   "RFP, RFN", "RF source through the characterisation board", "Steps c and e only, off otherwise"
   "RFPB, RFNB", "Source-measure unit through 1 ohm, Kelvin sense at the pad", "Steps a, b and e only, disconnected otherwise"
   "TB_PWP to TB_VOUT", "Voltmeter in zero-current mode (10 Gohm with 10 pF)", "Steps b and c"
   "PGOOD", "High-impedance digitiser, sampled with VOUT", "Step d, and read in steps a and e"

The characterisation board carries the network of the operating conditions,
with parts of Q 30, and the RF source is set for its available power at the
board's 50 ohm input. The board's loss is counted against the macro, as in the
benches, so parts of higher or lower Q read a higher or lower PCE. The probe
needles on RFPB and RFNB add capacitance at the bridge nodes that no bench
includes, so those lines are kept short and opened by relay during the RF
steps. Neither their effect on PCE nor that of pad capacitance at RFP and RFN
has been simulated.

In step b the bridge draws about 8 to 11 mA from each forced node (testmode on
the extracted core at the three corners and at the four crossings, Design
review RV9 and Crossings, "Results"). That current flows from the high node
through its PMOS into VOUT and from VSS through the NMOS into the low node, so
the VOUT source must sink it, and the probe card, the needles and the forcing
sources must carry it. The bridge's node and VOUT metal is sized for 10 mA, and
the NMOS drain straps carry more than the kit's ten-year average limit at that
current (Design failures, "Test current in the bridge NMOS straps"). Keep each
forced state as short as the readings allow.

a. Power-on and idle drain
~~~~~~~~~~~~~~~~~~~~~~~~~~

1. With RF off, TEST at 0 V and the TB lines and RFPB and RFNB open, ramp VOUT
   to 0.8 V from the source-measure unit with its current limited.
2. Latch the bridge. Pull RFNB to VSS for a moment through its forcing line
   (the idle bench uses 100 kohm for 0.7 us), then open it, so that RFNB sits at
   VSS and RFPB at VOUT.
3. Read the VOUT current once it has stopped moving.
4. Repeat steps 2 and 3 with RFPB pulled low instead. The two latched states
   leak through different devices, and the larger reading is the result.

A current at the compliance limit points to a short, and a reading far below
the idle figure of the electrical characteristics points to an open VOUT
contact. Every other pin is checked by the steps that use it, since each of
them reads a known level on every line it touches. PGOOD is recorded but not
judged here, because 0.8 V lies inside the rising threshold's range.

.. csv-table::
   :header: "Reading", "Limit", "Held by"
   :widths: 40, 20, 40

   "VOUT current at 0.8 V, larger of the two latched states", "at most 3 uA", "The specification (idle drain at typical)"

b. Well switches in TEST
~~~~~~~~~~~~~~~~~~~~~~~~

1. With RF off and RFPB and RFNB open, raise TEST with VOUT held at 0 V and wait
   for the five TB readings to settle.
2. Ramp VOUT to 1.0 V. The n-well lines pass at most about 0.3 uA (a long
   PMOS, with no NMOS half), so a reader at 0 V can't pull its well under
   VOUT, and a line reads only once its well is above about 0.7 V.
3. Force RFPB to -0.3 V and RFNB to 1.3 V, each through 1 ohm with Kelvin sense.
4. Once both sensed nodes sit at their set levels, wait until the four well
   lines have stopped moving. A read 100 us after forcing fails at tt and
   ss_cold, because the n-well lines are still charging their readers and the
   p-well lines are still pulling their wells. Then read the four well lines
   and the sensed RFPB, RFNB, VOUT and VSS, and record both forcing currents.
5. Force the other order (RFPB at 1.3 V, RFNB at -0.3 V) and read again.
6. Open RFPB and RFNB, ramp VOUT to 0 V and lower TEST.

Each well is judged against its intended terminal computed from the sensed
voltages, because the 1 ohm alone drops about 10 mV at these currents and the
needles add their own drop. With the nominal forced levels the intended terminals are:

.. csv-table::
   :header: "Line", "Intended terminal", "RFPB -0.3 V, RFNB 1.3 V", "RFPB 1.3 V, RFNB -0.3 V"
   :widths: 16, 34, 25, 25

   "TB_PWP", "lower of RFPB and VSS", "-0.3 V", "0 V"
   "TB_PWN", "lower of RFNB and VSS", "0 V", "-0.3 V"
   "TB_NWP", "higher of RFPB and VOUT", "1.0 V", "1.3 V"
   "TB_NWN", "higher of RFNB and VOUT", "1.3 V", "1.0 V"

While TEST is high the test load is on VOUT, so the VOUT source also supplies
about 0.5 mA into it at 1.0 V, well within the rating of its 5.73 um wide
resistor.

.. csv-table::
   :header: "Reading", "Limit", "Held by"
   :widths: 40, 20, 40

   "Each well against its intended terminal, both orders", "within 50 mV", "The specification (test_wells)"
   "Forcing current per node", "at most 10 mA", "The project (test_force_current), open at ff_hot (10.7 mA). The set-up must carry about 11 mA"

c. PCE with the internal test load
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the application the 2 kohm load sits outside the macro. On the wafer, TEST
switches in the macro's own 2 kohm res_high_po load, and VOUT is read on
TB_VOUT. The value of that resistor spreads with the res_high_po corner, so the
step measures it at DC and computes PCE with the measured value.

Keep RF at -7 dBm or below while TEST is high. The test load itself is rated
for the 0.7 mA it carries at +5 dBm (5.73 um wide, 0.2 mA per um), but the
test mode at higher power has no row of its own yet. Raising TEST with RF on
and the readers at 0 V can also forward-bias the bridge's n-well junctions,
because the readers pull the n-wells down under VOUT, so TEST is raised with RF
off.

1. With RF off, RFPB and RFNB open and the VOUT unit in zero-current mode,
   raise TEST. VOUT falls to 0 V through the test load. Wait for the TB
   readings to settle.
2. Apply -7 dBm available. Once VOUT has settled, read TB_VOUT and the VOUT pad.
3. Switch RF off.
4. Force VOUT to the TB_VOUT reading of step 2 and read its current with TEST
   high, then with TEST low. The difference is the load current, with the idle
   drain at that level taken out, and the load resistance is the forced voltage
   over it. It includes the load gate, as the reading of step 2 does.
5. PCE is the TB_VOUT reading squared over the load resistance, divided by the
   available power.

For example, -7 dBm is 199.5 uW, so with a load of exactly 2.00 kohm a PCE of
30% needs 0.346 V on TB_VOUT. PCE goes as the square of VOUT, so a read error of
5 mV at that level moves PCE by about 0.9 points. Note that PCE is then taken at
the measured load and not at 2 kohm. The test load spreads from about 1.75 to
2.25 kohm over the corners (test load block row), so PCE at the measured load
can read several points above or below PCE into 2 kohm and does not screen the
pce row. The load curve under Main curves shows how far PCE moves with the
load.

.. csv-table::
   :header: "Reading", "Limit", "Held by"
   :widths: 40, 20, 40

   "TB_VOUT against the VOUT pad at -7 dBm, TEST high", "within 5 mV", "The project (tb_vout_read)"
   "PCE at -7 dBm with the measured test load", "recorded", "Nothing. The specification's pce row (PCE into 2 kohm) is held by simulation"
   "RF power while TEST is high", "at most -7 dBm", "This procedure, for the test mode at high power"

d. PGOOD thresholds
~~~~~~~~~~~~~~~~~~~

1. With RF off, TEST at 0 V and RFPB, RFNB and the TB lines open, drive VOUT
   from a source through about 100 ohm.
2. Ramp the source from 0 to 1.1 V and back to 0 V over 40 us or more.
3. Sample VOUT at the pad and PGOOD together. The rising threshold is VOUT where
   PGOOD first rises through VOUT/2 on the way up, and the falling threshold is
   VOUT where it falls through VOUT/2 on the way down. Ignore the ramp below
   about 0.45 V, where the detector is not yet powered (the bench starts
   looking 8 us into its ramp).

On the wafer the rising range applies to every die. PGOOD is driven by small
devices at L 0.5 to 1 um, so a reader with picofarads of capacitance delays its
edges and shifts both readings. The mean hysteresis of the 30-sample pgood_th
runs was 35.7, 40.4 and 35.0 mV at tt, ss_cold and ff_hot (Power-good detector,
"Results", schematic). No run printed its spread from part to part, so it is
recorded rather than used to reject a die.

.. csv-table::
   :header: "Reading", "Limit", "Held by"
   :widths: 40, 20, 40

   "Rising threshold", "0.68 to 0.92 V", "The specification (pgood_vth)"
   "Rising less falling threshold", "30 to 50 mV", "Design aim, recorded"

e. Clamp
~~~~~~~~

1. With RF off, TEST at 0 V and the bridge latched as in step a, force VOUT to
   1.0 V and read its current.
2. Connect 20 kohm from VOUT to VSS at the probe, with the VOUT unit in
   zero-current mode. Where the tester's RF source reaches it, apply +5 dBm
   available with TEST low, and read VOUT and PGOOD once settled.
3. Switch RF off.

The clamp has no supply of its own, so at the wafer its current at 1.0 V cannot
be told apart from the detector's. The clamp's row is held by simulation of the
drawn clamp alone (clamp bench), and the wafer reading is recorded beside the
idle drain of step a. The VOUT rows at +5 dBm are peaks in simulation, which
include the overshoot at start-up and the dump when TEST is released. The
wafer reads the settled level only. clamp_hi starts from a discharged store
with TEST low from t = 0, as this step and the application do, raises TEST at
1.2 us once VOUT has settled and releases it at 2 us, so the +5 dBm rows cover
the TEST pulse as well as the start-up.

.. csv-table::
   :header: "Reading", "Limit", "Held by"
   :widths: 40, 20, 40

   "Clamp current at VOUT 1.0 V", "under 1 uA", "The clamp's block row, simulation only. The wafer records the macro's drain"
   "VOUT at +5 dBm into 20 kohm, TEST low", "at most 1.50 V", "The project (clamp_level)"
   "VOUT at +5 dBm into 20 kohm, TEST low", "at most 1.95 V", "The specification (vout_max)"
   "PGOOD at +5 dBm", "high", "The project (pgood_high_power), settled state only"

What was simulated
~~~~~~~~~~~~~~~~~~

.. csv-table::
   :header: "Step", "Bench", "What the bench covers", "Not simulated"
   :widths: 6, 14, 40, 40

   "a", "idle", "VOUT held at 0.8 V through 10 ohm from t = 0, with a burst only to latch the bridge, both latched states, tt", "A latch set by the tester's forcing line"
   "b", "testmode, wsread, tgread", "Each order as its own DC solution, readers of 10 Gohm and 10 pF, every corner. A DC solution does not see the wait, and a read 100 us after forcing fails at tt and ss_cold", "Moving from one order to the other, TEST raised before VOUT, IR drop in the VSS and VOUT contacts"
   "c", "tbread", "TB_VOUT against VOUT in the settled state at -7 dBm with TEST high, readers started at their nodes", "Raising TEST with RF off, PCE with the internal load, the DC load measurement"
   "d", "pgood_th", "Detector alone, 40 us triangle through 100 ohm, PGOOD into 50 fF, 30 samples a corner", "The whole macro, slower ramps, a reader on PGOOD"
   "e", "clamp, clamp_hi", "Clamp alone on a DC sweep, and +5 dBm into 20 kohm from a discharged store, TEST low from t = 0 and high from 1.2 to 2 us. The +5 dBm rows cover the TEST pulse as well as the start-up", "The macro's drain at 1.0 V"
