* bridge: gate-cross-coupled full-wave bridge, bodies on the switched wells
.subckt bridge RFPB RFNB VOUT VSS PWP PWN NWP NWN

* Junction areas follow the drawn finger pitch, 0.33 um of diffusion between gates.

* low side, each in its own deep n-well pocket
* 24 um in 6 fingers: narrower loses PCE at tt, wider conducts back at light load and
* lowers VOUT into 20 kohm (0.921 V at 32 um, 0.935 V at 24 um, ff_hot)
xmnp RFPB RFNB VSS PWP sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.96 as=5.28 pd=25.98 ps=34.64
xmnn RFNB RFPB VSS PWN sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.96 as=5.28 pd=25.98 ps=34.64

* high side
* 160 um in 40 fingers: the PMOS threshold sets the crest drop, so it takes most of the
* node capacitance. Wider lowers the light-load level and forward-biases the drain junction.
xmpp RFPB RFNB VOUT NWP sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=40 ad=26.4 as=27.72 pd=173.2 ps=181.9
xmpn RFNB RFPB VOUT NWN sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=40 ad=26.4 as=27.72 pd=173.2 ps=181.9
.ends bridge
