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

Every figure below comes from the schematic (estimated wire loads, no layout yet), from the run `make test` (`signoff run signoff/gisbulkrect.toml`) at the landing that added this table. The corners are tt (27 C), ss_cold (ss, 0 C, resistors and capacitors high) and ff_hot (ff, 70 C, low). Rows marked open are on signoff/pending with their reason.

| Row | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| PCE at -7 dBm into 2 kohm (%) | at least 30 | 38.0 | 30.3 | 43.0 | met on the schematic, extracted core not built |
| PGOOD delay after a -7 dBm burst (ns) | at most 1000 | 339 | 363 | 408 | met |
| PGOOD rising threshold with 3 sigma of mismatch (V) | 0.68 to 0.92 | 0.57 to 1.01 | 0.61 to 0.98 | 0.57 to 1.09 | open |
| Idle drain at 0.8 V (uA) | at most 3 | 0.77 | | | met |
| VOUT at +5 dBm into 20 kohm (V) | at most 1.95 | 1.41 | 1.49 | 1.30 | met |
| Well error on the test bus (mV) | at most 50 | 1.7 | 3.7 | 3.9 | met |
| VOUT settled at -7 dBm into 20 kohm (V) | at least 0.8 | 1.01 | 1.08 | 0.92 | met |
| Reference settling, 100 ns ramp (ns) | at most 300 | 448 | 645 | 298 | open |
| Reference settling, 10 us ramp (ns) | at most 300 | 0 | 0 | 0 | met |
| Reference loop gain | at most 0.8 | 0.41 | 0.43 | 0.38 | met |
| Model against transistor PCE (points) | at most 3 | | | | open, model not built |
| Return loss at -7 dBm (dB) | at most -10 | -29.0 | | | met |
| Bridge junction forward bias at -7 dBm (V) | at most 0.3 | 0.26 | 0.27 | 0.20 | met |
| Bridge junction forward bias at +5 dBm (V) | at most 0.3 | 0.09 | 0.10 | 0.06 | met |
| Largest device voltage at +5 dBm (V) | at most 1.95 | 1.85 | 1.89 | 1.82 | met |
| PGOOD delay at +5 dBm (ns) | at most 1000 | 172 | 169 | 195 | met |
| VOUT at PGOOD's fall after a burst (V) | at least 0.6 | 0.09 | 0.31 | 0.03 | open |
| Lowest VOUT with PGOOD high over re-bursts (V) | at least 0.68 | 0.30 | 0.28 | 0.39 | open |
| Lowest VOUT for the detector within 5% (V) | at most 0.6 | 1.70 | 1.71 | 1.68 | open |
| TB_VOUT against VOUT at -7 dBm, TEST high (mV) | at most 5 | 0.00001 | 0.02 | 0.003 | met |
| PCE at tt, stretch (%) | at least 45 | 38.0 | | | unmet, gates nothing |
| PCE gain over tied wells, stretch (points) | at least 3 | -0.76 | | | unmet, gates nothing |

PCE at ss_cold was the first corner run after the bridge was sized (`signoff sim signoff/gisbulkrect.toml pce --corner ss_cold`), and it reads 30.3% on the schematic against the 30% row, so the extracted core will need more margin than this first cut has. At -7 dBm the differential peak at the bridge is 0.85 V at tt and the crest stands 0.29 V above VOUT, which is the pfet_01v8 threshold at work. The same bridge with its wells tied reaches 38.7% at tt with its own match, so at this power the well switches do not yet pay for their capacitance.

![Bridge nodes](doc/bridge_tt.png)

![Power-up](doc/powerup_tt.png)

Both plots are made by `make plots` (doc/plots.py) from tt runs of pce and powerup on the schematic. PGOOD rises at 339 ns, once the reference's ready signal is released, long after VOUT has passed the threshold.

The whole `make test` took about 5 minutes on 8 cores at this landing, 25 minutes of CPU.

## Using it

Two commands do all the set-up and the work:

| Command | What it does |
|---|---|
| `make pce` | PCE at -7 dBm into 2 kohm at tt, on the schematic (the main job) |
| `make test` | the power and match routines' tests, `signoff run` on each configuration in signoff/, and the pending list |

One bench at one corner while designing is `make sim BENCH=powerup CORNER=ss_cold`. `make match` searches the board match again at tt and rewrites benches/match.inc, and `make match-tied` does the same for the tied-well reference of bulkgain.

The project needs `signoff`, the sign-off command installed on this machine, along with ngspice and the SKY130 kit under $PDK_ROOT. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on signoff/pending, which `make test` prints.

## Files

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block (ccouple, bridge, wellsw, testgate, tload, clamp, pgref, pgcmp), and the levels rectcore, pgood and gisbulkrect that connect them and hold the wire loads. rectcore_tied is the tied-well reference for bulkgain |
| benches/ | plain ngspice decks, one a bench, with the board network (board.inc) and the generated match values (match.inc, match_tied.inc) |
| model/ | power.py (PCE and return loss from a settled record), match.py (the board match search) |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest tests, our own test inputs in tests/cases/, the planted fault in tests/faults/ |
| doc/ | the design review table and the design failures met so far |
