* bridge: gate-cross-coupled full-wave bridge, bodies on the switched wells
.subckt bridge RFPB RFNB VOUT VSS PWP PWN NWP NWN

* low side, each in its own deep n-well pocket
* 32 um in 8 fingers: keeps the low node within 0.2 V of VSS at -7 dBm, tt
xmnp RFPB RFNB VSS PWP sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.80 pd=34.3 ps=42.9
xmnn RFNB RFPB VSS PWN sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.80 pd=34.3 ps=42.9

* high side
* 128 um in 32 fingers: the PMOS threshold sets the crest drop, so it takes most of the
* node capacitance; PCE flattens past this (39% at 192 um, tt, schematic sweep)
xmpp RFPB RFNB VOUT NWP sky130_fd_pr__pfet_01v8 w=128 l=0.15 nf=32 ad=18.6 as=19.7 pd=137 ps=146
xmpn RFNB RFPB VOUT NWN sky130_fd_pr__pfet_01v8 w=128 l=0.15 nf=32 ad=18.6 as=19.7 pd=137 ps=146
.ends bridge
