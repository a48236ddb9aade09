# gisbulkrect

gisbulkrect is a 915 MHz RF-to-DC rectifier macro in SKY130 that supplies the always-on wake-up receiver of a battery-free tag. Two MIM capacitors couple the differential antenna signal onto a gate-cross-coupled full-wave bridge (nfet_01v8 in deep n-well pockets, pfet_01v8), which charges the storage node VOUT. The bridge's four wells are switched with the RF by lvt switches at L 0.35 um, so each p-well sits at the lower of its drain and ground and each n-well at the higher of its drain and VOUT. A shunt clamp limits VOUT at high input power, a power-good detector running from VOUT raises PGOOD once VOUT has passed 0.8 V, and a TEST pin switches in a 2 kohm load and copies the four wells and VOUT onto a test bus.

```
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
```

## Results

The coupling capacitors, the bridge, the well switches, the clamp, the test gates and the test load are drawn (doc/layout.png), and every whole-macro figure below simulates their Magic extraction (capacitance only) with the kit's models. The detector is still a schematic, and the level files hold the estimated loads of the wires between cells. The corners are tt (27 C), ss_cold (ss, 0 C, resistors and capacitors high) and ff_hot (ff, 70 C, low). Rows marked open are on signoff/pending with their reason.

Whole macro, from `.ci/run` on a clean clone of commit b64472a with an empty HOME (SIGNOFF OPEN, 24 of 27 spec items passed, every miss on the pending list, the bridge fault caught). pgood_th has 30 mismatch samples a corner and the range is mean plus or minus 3 sigma.

| Row | Limit | tt | ss_cold | ff_hot | Source | State |
|---|---|---|---|---|---|---|
| PCE at -7 dBm into 2 kohm (%) | at least 30 | 36.4 | 30.6 | 39.4 | extracted core | met |
| PGOOD delay after a -7 dBm burst (ns) | at most 1000 | 485 | 638 | 346 | extracted core, detector schematic | met |
| PGOOD rising threshold, 3 sigma (V) | 0.68 to 0.92 | 0.723 to 0.856 | 0.746 to 0.880 | 0.725 to 0.855 | schematic | met |
| Idle drain at 0.8 V (uA) | at most 3 | 2.73 |  |  | extracted core, detector schematic | met |
| Idle drain with VOUT held at 0.8 V from power-on, each of 30 mismatch samples (uA) | at most 3 | 2.02 to 2.89 |  |  | extracted core, detector schematic | met |
| VOUT at +5 dBm into 20 kohm (V) | at most 1.95 | 1.40 | 1.46 | 1.31 | extracted core | met |
| Well error on the test bus (mV) | at most 50 | 1.7 | 3.7 | 7.5 | extracted core | met |
| VOUT settled at -7 dBm into 20 kohm (V) | at least 0.8 | 1.01 | 1.08 | 0.91 | extracted core | met |
| Reference settling, 100 ns ramp (ns) | at most 300 | 171 | 262 | 124 | schematic | met |
| Reference settling, 10 us ramp (ns) | at most 300 | 0 | 0 | 0 | schematic | met |
| Reference loop gain, largest over VOUT 0.6 to 1.8 V | at most 0.8 | 0.44 | 0.45 | 0.40 | schematic | met |
| READY before a settled reference, 100 ns and 10 us ramps | none | none | none | none | schematic | met |
| Model against transistor PCE, -15 to 0 dBm (points) | at most 3 | 1.58 |  |  | model against extracted core | met |
| Return loss at -7 dBm (dB) | at most -20 | -25.3 |  |  | extracted core | met |
| VOUT settled into 20 kohm, light load (V) | at least 0.95 | 1.01 | 1.08 | 0.914 | extracted core | open |
| Bridge junction forward bias at -7 dBm (V) | at most 0.3 | 0.21 | 0.28 | 0.23 | extracted core | met |
| Bridge junction forward bias at +5 dBm, from 30 ns (V) | at most 0.3 | 0.119 | 0.172 | 0.067 | extracted core | met |
| Bridge junction forward bias from TEST's rise, readers at 0 V, -7 and +5 dBm (V) | at most 0.3 | 0.219 | 0.298 | 0.264 | extracted core | met |
| VOUT at +5 dBm, clamp budget (V) | at most 1.50 | 1.395 | 1.458 | 1.310 | extracted core | met |
| Largest device voltage at +5 dBm (V) | at most 1.95 | 1.83 | 1.84 | 1.83 | extracted core | met |
| Forcing current of a bridge node in TEST (mA) | at most 10 | 9.46 | 8.28 | 10.71 | extracted core | open |
| PGOOD delay with a 200 pF store, -7 dBm (ns) | at most 1500 | 937 | 1347 | 922 | extracted core, detector schematic | met |
| PGOOD delay at +5 dBm (ns) | at most 1000 | 677 | 886 | 432 | extracted core, detector schematic | met |
| VOUT at PGOOD's fall after a burst (V) | at least 0.6 | 0.706 | 0.718 | 0.706 | extracted core, detector schematic | met |
| Lowest VOUT with PGOOD high over re-bursts (V) | at least 0.68 | 0.706 | 0.710 | 0.706 | extracted core, detector schematic | met |
| Lowest VOUT for the detector within 5% (V) | at most 0.6 | 0.59 | 0.685 | 0.535 | schematic | open |
| TB_VOUT against VOUT at -7 dBm, TEST high (mV) | at most 5 | 0.002 | 0.001 | 0.003 | extracted core | met |
| PCE at tt, stretch (%) | at least 45 | 36.4 |  |  | extracted core | unmet, gates nothing |
| PCE gain over tied wells, stretch (points) | at least 3 | -1.06 |  |  | extracted core | unmet, gates nothing |

clamp_hi runs the application's start-up at +5 dBm (TEST low from t = 0, 20 pF discharged), then raises TEST at 1.2 us once VOUT has settled and releases it at 2 us, and every figure covers both. During the first 15 ns of a start-up from a discharged store the coupling capacitors are still empty, so a bridge node swings about VSS and a junction forward-biases by 0.41 to 0.43 V (clamp_hi's vfwd_coldstart_v). The junction rows read from 30 ns on and say so, and the start-up peaks stand on the pending list. tbentry raises TEST at 1 us with RF on and every reader at 0 V. With the first test gates the n-wells fell 0.71 to 0.88 V under VOUT there, so each n-well read is now one long PMOS (0.42/4 um, no NMOS half) that passes about 0.3 uA into a reader at 0 V. The n-well lines then read only with the well above about 0.7 V, and they charge their readers slowly, so the tester procedure reads the wells only once every line has stopped moving. At ss_cold and -7 dBm the row is met by 1.5 mV (0.298 V), where the drain crest over its n-well in the test mode's own operating point (VOUT at 0.35 V on the 2 kohm test load) is about 18 mV higher than in pce, and it is this case that holds the n-well switch ratio at 13:1. The forcing current of a bridge node in TEST reaches 10.7 mA at ff_hot against the 10 mA the bridge's plates are drawn for, and the NMOS drain straps inside each device are not mended, so test_force_current is open.

The efficiency model (model/rectifier.py, doc/model.rst) solves the board at 915 MHz with the core as a large-signal admittance and output current, tabulated from runs of the extracted core alone over pin amplitude and VOUT, and takes the clamp and detector currents, the detector's delay and its threshold samples from runs of those blocks. The model bench makes those runs and the whole-macro pce run at seven powers from -15 to 0 dBm, at most four at once. Its largest gap is 1.58 points at tt in this landing's CI run, where the specification holds it, and was 1.94 and 2.75 points at ss_cold and ff_hot in the last `make datasheet-plots` run, on the previous landing's netlists. The model reads 1 to 2 points high near -7 dBm, and high by a factor of two in VOUT below -12 dBm, where the wells drift over microseconds and the table's 40 ns steps do not see it. An integrator's store may be larger than the 20 pF of the specification's rows, so the project row pgood_large_store holds PGOOD within 1.5 us on a 200 pF store (powerup at cstore 200p), where the store alone takes about 1 us to reach 0.8 V. The datasheet (doc/datasheet.rst) has the model's curves, the bulk-biasing sweep and the tester procedure. Dynamic bulk biasing does not pay anywhere from -15 to +5 dBm: the gain over tied wells is -1.46 to -0.03 points, and what the switched wells buy is junction margin, 0.231 V at most against the tied bridge's 0.341 V (doc/bulkgain.rst).

The detector holds PGOOD below VOUT/2 all the way down as VOUT decays (a native pull-down, with the NOR's PMOS at L 1 um). Its third pass gave stage 2 output mirrors of 6:1 and 7:1, so the comparator falls in about 20 ns at ss_cold, and trimmed the tap's MIM, so the burst after the 2 us gap no longer ends late. PGOOD now falls at 0.693 V or above, and no_low_pgood is met. The headroom row still misses, because the comparator bias and the core's PMOS copies lose current as VOUT falls. Longer self-cascodes fix that, but they slowed the start-up to 540 to 1000 ns, and no start-up kick tried brought it back (doc/detector.rst and doc/failures.rst). Stage 2 of the comparator runs class A, so a part held just under its rising threshold drew up to 1.4 uA more, and the idle drain over 30 mismatch samples at tt read up to 3.82 uA. Its fourth pass runs stage 2 on one tail unit while PGOOD is low and adds the rest while PGOOD is high, because only the falling edge must be fast and it always starts with PGOOD high. With VOUT held at 0.8 V from power-on, the project row idle_mismatch holds every one of the 30 samples at 3 uA. With PGOOD high, as after a burst, a part whose falling threshold lies just under 0.8 V draws more, and some mismatch samples then exceed 3 uA. No bench runs that case yet (idle-after-burst on the pending list).

The clamp budget of 1.50 V at +5 dBm is the project row clamp_level. At ss_cold the extracted rectifier by itself settles at 1.500 V and is stiff (about 175 ohm), so the clamp has to draw about 100 uA at 1.48 V there and under 1 uA at 1.0 V at ff_hot. A diode-connected sense device moved its knee too far over the corners for both. The sense PMOS (1/4 um in two fingers) now takes its gate from a tap of its 2.8 Mohm resistor, so the shunt gate (160/0.3 um) moves about 1.7 times as fast as VOUT above the knee. VOUT at +5 dBm peaks at 1.461 V at ss_cold, and the clamp draws 0.18 uA at 1.0 V at ff_hot. The knee at 100 uA is 1.29 V at tt, below the 1.45 V the architecture's budget named, because the two bounds above are what the bridge needs.

The bridge was re-sized for PCE at ss_cold and the light-load level at ff_hot together (doc/bridge_sizing.rst). No size reaches both 33% at ss_cold on the schematic and 0.95 V into 20 kohm at ff_hot within the 0.3 V junction row, so the bridge is drawn at 160 um PMOS and 24 um NMOS with a 12:1 n-well switch pair, the best PCE at ss_cold with the junction row met. Drawing added about 24 fF to the core's capacitance at the pins (185 to 209 fF), which costs about a point at ss_cold through the board, so PCE there is 30.5% extracted against 31.5% on the schematic. In this landing the bridge's source and drain strips keep their metal1 only on the half toward their plate, which took the extracted capacitance from each RF node to VOUT from 36 to 25 fF, and the node-side n-well switches went from 12 to 13 um, because the half-strip bridge had put tbentry's junction 0.2 mV over its limit at ss_cold. PCE at ss_cold moved from 30.41 to 30.61%, short of the 31.0% the drawn core is held to (pce-margin). Wider PMOS and weaker n-well switches reach 31% only with the drain junction at or over 0.3 V, and an lvt PMOS, which would reach 34%, is outside the specification's pfet_01v8 bridge (doc/bridge_sizing.rst). The board match was set again on the extracted core at tt (`make match`, RL -25.3 dB at tt) and is held at every corner, and so was the tied-well reference's (`make match-tied`). A run with the current of every block's VOUT lead recorded (powerup at ff_hot, extracted core) shows where the light-load charge goes. The bridge hands back about three quarters of the 200 uA it delivers, through reverse conduction and the displacement current of its gate overlap, and the detector's 4.1 uA is the largest of the macro's own loads, worth about 14 mV of VOUT (doc/bridge_sizing.rst).

The six drawn blocks each have a configuration of their own (signoff/ccouple.toml, bridge.toml, wellsw.toml, clamp.toml, testgate.toml, tload.toml) with zero DRC errors, an LVS match and one row on the block alone, judged on its extraction. All six ended SIGNOFF PASS in this landing's `.ci/run`, which gave the figures below.

| Block | Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| bridge | RF node above VOUT at 200 uA through one PMOS, VOUT at 0.4 V (mV), rc extraction | at most 422 (1.10 times the schematic's worst) | 303 | 385 | 187 |
| wellsw | well against its intended terminal in the test mode's forced states (mV) | at most 30 | 0.29 | 1.88 | 7.38 |
| clamp | clamp current at VOUT 1.0 V (uA) | under 1 | 0.052 | 0.030 | 0.18 |
| testgate | TB line against the node it reads, TEST high (mV) | at most 5 | 0.123 | 0.200 | 0.079 |
| ccouple | series capacitance of each side at 915 MHz (pF) | at least 3.0 (the schematic's lowest, 3.22 at ff_hot, less 5%) | 3.83 | 4.27 | 3.41 |
| tload | resistance at 0.7 mA (kohm), rc extraction | 1.66 to 2.36 (the schematic's corners widened by 5%) | 2.004 | 2.247 | 1.753 |

The coupling capacitors are two arrays of two 30 um MIM plates, bottom plates (metal3) on RFP and RFN and top plates on the bridge side, drawn the same way up so both pins see the same strap. Their extraction puts 32 fF from each bottom plate and 5 fF from each top plate to the substrate, which replaces that share of the level file's estimate (the pin runs keep 8 fF and the plate-to-bridge runs 7 fF). Magic also adds 0.16 pF between the plates of each side on top of the device's own 3.65 pF, which looks like the plate overlap counted a second time, so the drawn series capacitance reads about 5% high. Against a 45 ohm reactance at 915 MHz that is worth little. With the capacitors drawn, pce reads 36.17% at tt and 30.41% at ss_cold (`signoff sim ... pce`, against 36.28% and 30.46% with the estimate), and the return loss at tt is -25.4 dB, so the match was not set again. The test load is re-sized for the 0.6 to 0.7 mA it carries with TEST high at +5 dBm: a 5.73 um wide res_high_po (the kit's widest generator) 34 um long, 2.00 kohm at tt and about 0.12 mA/um. pgref and pgcmp stay schematics (detector-layout on the pending list). Their rows now leave room for extraction, but the layout was not started.

Three faults are planted. Two are in signoff/wellsw.toml. In the layout script, the n-well taps of the switch n-wells are dropped onto VOUT, and lvs catches it. The well-switch slip puts the node-side n-well switches' gates on their own bridge node in the schematic and the layout alike, so LVS still matches. ws_track catches it at about 0.7 V, and test_wells on the whole macro reads the same error in a scratch run. The third, in signoff/gisbulkrect.toml, is a bridge slip: the RFNB half's PMOS takes its gate from its own drain instead of from RFPB, in the schematic and the layout alike, so that device is diode-connected. pce catches it (13.5% at tt and 8.2% at ss_cold on the faulted copy). The model's core table comes from the same extraction, so the model moves with it: on the faulted copy at tt it reads 18.7% at -7 dBm against 37.7% on the clean one.

![Drawn core](doc/layout.png)

![Bridge nodes](doc/bridge_tt.png)

![Power-up](doc/powerup_tt.png)

The layout plot is made by `make layout-plot` (doc/layout_plot.py). The two waveform plots are made by `make plots` (doc/plots.py) from tt runs of pce and powerup on the extracted core of commit 5d7583e. They were not made again for this landing, whose pce reads 0.1 point lower at tt and whose PGOOD rises 2 ns earlier.

Each block's shortest bench was also run once at the four crossings that the corners miss (ss hot, ff cold, and each process with its passives flipped), with `make crossings` on the netlists of this landing (doc/crossings.rst). The reference settles within 200 ns at every crossing, with READY at least 100 ns after it. PCE at ss with low passives reads 30.21%, the thinnest margin found and under the 30.5% the drawn core is held to (pce-margin), and refmin reads 0.70 V there. `make refstart-sweep` shows the reference starting on every ramp from 100 ns to 40 us and at every held level from 0.5 to 1.8 V. READY comes early on the 1 us ramp to 0.8 V at tt and by 3 to 5 ns in three held-level cases, all listed as ready-early-cases.

The drawn bridge and clamp are simulated finger by finger, so the whole-macro benches run three to four times slower than on the schematic. powerup and burstend now take their largest time step at 50 ps, which reads VOUT 1.6 mV lower than 20 ps at tt. burstend's first burst is 1.5 us. `.ci/run` on that clean clone, with the locked limits beside it and an empty HOME, took 66 minutes on 8 cores, because `make crossings` and `make refstart-sweep` ran beside it for its first 45 minutes, and lock passed in every configuration. It runs `make pce` first, which printed 36.42% at tt. The whole-macro configuration took 61 minutes (spec 3451 s, then the bridge fault's three pce runs in 196 s), against 41 minutes on an otherwise idle machine in the previous landing. The previous landing added the idle drain over 30 samples (about 70 s a sample), tbentry (six runs of 2.5 us, 10 to 18 minutes each) and the six-level refloop. The model bench took about 70 CPU minutes in the previous landing's CI, against the 10 minutes the plan allowed it. Its -15 dBm pce run alone takes 3 us of simulated time, because VOUT there settles over about 2.5 us.

## Using it

Two commands do all the set-up and the work:

| Command | What it does |
|---|---|
| `make pce` | PCE at -7 dBm into 2 kohm at tt, drawn blocks from their extraction (the main job) |
| `make test` | the power and match routines' tests, the layouts (`make layout`), `signoff run` on each configuration in signoff/, and the pending list |

One bench at one corner while designing is `make sim BENCH=powerup CORNER=ss_cold`. `make match` searches the board match again at tt through signoff, so drawn blocks are matched from their extraction, rewrites benches/match.inc and reports VOUT into 20 kohm at ff_hot. It must be run again whenever the layout of bridge, wellsw or testgate changes. `make match-tied` does the same for the tied-well reference of bulkgain. Longer runs outside CI are `make bridge-sweep` (bridge sizes, each with its own match), `make crossings`, `make refstart-sweep` (the reference's start-up on ramps from 100 ns to 40 us and at held levels from 0.5 to 1.8 V), `make bulkgain-sweep` (bulk-biasing gain and junction forward bias from -15 to +5 dBm at tt) and `make datasheet-plots` (the model bench at every corner and pgood_th's samples, drawn into doc/datasheet_*.png).

The project needs `signoff`, the sign-off command installed on this machine, along with ngspice, Magic and the SKY130 kit under $PDK_ROOT. Both commands first build a Python virtual environment under build/venv (`make setup`), which sees the system's packages and installs what requirements.txt lists on top, so they also work on a Python that refuses system-wide installs. `.ci/run` installs python3-venv where it is missing, runs `make pce` on its clean checkout and then `make test`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on signoff/pending, which `make test` prints.

## Files

| Folder | Contents |
|---|---|
| layout/ | one Magic Tcl script a drawn block (ccouple, bridge, wellsw, clamp, testgate, tload), placing the kit's device generators |
| circuits/ | one hand-written SPICE subcircuit a block (ccouple, bridge, wellsw, testgate, tload, clamp, pgref, pgcmp), and the levels rectcore, pgood and gisbulkrect that connect them and hold the wire loads. rectcore_tied is the tied-well reference for bulkgain |
| benches/ | plain ngspice decks, one a bench, with the board network (board.inc) and the generated match values (match.inc, match_tied.inc) |
| model/ | rectifier.py (the efficiency model), characterise.py (the block runs that set its parameters), bench.py (the model bench), power.py (PCE and return loss from a settled record), match.py (the board match search), bridge_sweep.py (the bridge sizing sweep), bulkgain_sweep.py (the bulk-biasing sweep's table) |
| signoff/ | the whole macro's configuration, one configuration a drawn block, the locked limits and the pending list |
| tests/ | pytest tests, our own test inputs in tests/cases/, the planted faults in tests/faults/ |
| doc/ | the datasheet with the tester procedure, the design review table, the design failures met so far, the efficiency model, the bridge sizing, the bulk-biasing sweep, the detector, the crossings, and the plot scripts |
