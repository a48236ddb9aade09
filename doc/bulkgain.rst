Bulk biasing against input power
================================

What the well switches do
-------------------------

The bridge's four wells are not tied to the rails. Lvt switches at L 0.35 um
put each p-well at the lower of its drain and VSS, and each n-well at the
higher of its drain and VOUT. So while a bridge node swings below VSS or above
VOUT, the well follows it and the drain junction stays off. The reference
(circuits/rectcore_tied.sp) is the same drawn bridge with its p-wells on VSS
and its n-wells on VOUT, and the macro's clamp and detector sit on its storage.
The bulkgain bench runs the two side by side, and ``gain_pts`` is the macro's
PCE less the reference's.

Why it gains little at -7 dBm
-----------------------------

The switches turn on only once their node is a threshold outside the rail. At
-7 dBm at tt the high bridge node crests 0.22 V above VOUT and the low one dips
0.26 V below VSS (pce bench), both under the lvt threshold. So the n-well
switches stay in weak inversion all cycle (design review, RV2). The p-wells stay
within 6 mV of VSS. The n-wells neither reach the crest nor hold VOUT: a drain
rises 0.21 V above its n-well and VOUT 0.06 V above it (pce at tt). Tied
wells, on the other hand, give the conducting devices a forward body bias. The
conducting PMOS has its source at the crest node, above its n-well at VOUT, and
the conducting NMOS has its source at the low node, under its p-well at VSS.
That lowers their thresholds, while the junction current at 0.2 to 0.35 V is
negligible in this kit. So the tied bridge is about a point better at -7 dBm:
the stretch row bulk_gain asks for at least 3 points and reads -0.99.

Each bridge has its own board match (benches/match.inc and
benches/match_tied.inc), set at -7 dBm at tt by model/match.py. The sweep
holds both matches at every power, as the application's fixed board does.
The tied match is current for the drawn bridge: power.py on the bench's
record_tied.txt at -7 dBm at tt gives a return loss of -25.8 dB, as its file
states, against the -20 dB the match is held to. The match search was not run
again.

Results
-------

``make bulkgain-sweep`` runs bulkgain at tt at nine input powers, two at a
time, on this landing's netlists: bridge, wellsw, clamp and testgate from their
extraction, and the coupling capacitors, test load and detector from their
schematics. Both bridges drive 2 kohm and 20 pF through their -7 dBm matches.
PCE is load power over available power. The forward biases are the largest
over the settled window (the last 200 ns of 1.2 us). For the macro this is a
p-well over its drain or VSS, or a drain or VOUT over its n-well, as in pce.
For the tied bridge it is a bridge node below VSS or above VOUT. The run took
55 minutes on two cores.

=======  =============  ============  ========  ==============  =============
pin_dbm  PCE macro (%)  PCE tied (%)  gain_pts  vfwd macro (V)  vfwd tied (V)
=======  =============  ============  ========  ==============  =============
    -15             --            --        --           0.186          0.341
    -12           7.01          8.48     -1.46           0.231          0.327
     -9          23.37         24.52     -1.15           0.226          0.282
     -7          36.28         37.28     -0.99           0.214          0.235
     -5          48.44         49.54     -1.10           0.176          0.183
     -3          57.01         58.03     -1.02           0.121          0.132
      0          51.36         51.76     -0.39           0.064          0.123
      3          35.41         35.51     -0.10           0.063          0.144
      5          25.83         25.86     -0.03           0.063          0.164
=======  =============  ============  ========  ==============  =============

-15 dBm gives no PCE and no gain. The macro's VOUT is not settled at the end
of the run: it reads 15.9 mV and then 15.2 mV over the two halves of the
window, a 4.5% change against power.py's 0.5% limit. power.py refuses the
record, so the target ends with an error after printing the table. power.py's
limits were left as they are. The junction figures of that run are in the
table. For scale, power.py on the tied record alone reads 0.73% PCE and 21 mV
there, so neither bridge rectifies at -15 dBm.

The -7 dBm row gives the same figures as bulkgain's own signoff run (PCE 36.28%
and 37.28%), and the macro's 0.214 V matches pce's vfwd_max_v. The rise and
fall of PCE over power comes mostly from the held match. The macro's return
loss is -25.5 dB at -7 dBm, -18.8 dB at -9 dBm and -8.2 dB at -12 dBm. At -5,
-3, 0, +3 and +5 dBm it is -15.7, -12.1, -8.5, -5.6 and -4.6 dB. The tied
bridge's is within 0.8 dB of the macro's at every power, so the gain compares
like with like. At +3 and +5 dBm VOUT reaches 1.19 and 1.28 V, close to the
clamp's knee (1.29 V at 100 uA at tt). So the clamp conducts there, on both
bridges alike. The bench does not record the clamp's current.

Where the technique pays
------------------------

It does not pay anywhere from -15 to +5 dBm. gain_pts is negative at every
power that gives a figure, -12 to +5 dBm. It is -1.46 points at -12 dBm, about
-1 from -9 to -3 dBm, and it closes to -0.39, -0.10 and -0.03 points at 0, +3
and +5 dBm. It does not cross zero. -15 dBm gives no figure, but the macro's
unsettled VOUT there (about 15.5 mV, against the tied bridge's settled 21 mV)
points the same way.

The tied bridge's junctions forward-bias past 0.3 V only at -15 and -12 dBm
(0.341 and 0.327 V). There neither bridge rectifies much (the tied bridge's
PCE is 0.73% and 8.48%), and at -12 dBm the switched wells lose the most. From -9 dBm up the tied junctions stay at
0.28 V or less, and at 0.12 to 0.16 V from 0 dBm up, because strongly
conducting devices hold the bridge nodes close to the rails. So the tied
junctions never conduct enough to cost efficiency. At high power the switches
follow fully and hold the macro's junctions at 0.063 V. As the gate drive
grows, the tied bridge's lower thresholds count for less. So the two bridges
converge, but they do not trade places by +5 dBm.

What the switched wells do buy is junction margin, not efficiency. The macro's
junctions stay under the 0.3 V of the junction rows at every power, 0.231 V at
most (at -12 dBm). The tied bridge passes 0.3 V at -15 and -12 dBm.
