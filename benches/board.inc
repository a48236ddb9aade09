* board: 50 ohm source, lattice balun and L-match, every part with Q 30 at 915 MHz
* ENV is the RF envelope (0 to 1), VS the open-circuit EMF, VPORT the source terminal

.subckt board ENV P N VS VPORT params: pin_dbm=-7 lb=20n cb=1.5p lm=140n csh=20f
.param f0=915e6 qpart=30 rsrc=50
.param w0={2*3.141592653589793*f0}
.param vpk={sqrt(8*rsrc*1e-3*pwr(10, pin_dbm/10))}

* source
bsrc VS 0 v={vpk*v(ENV)*sin(2*pi*f0*time)}
rsrc VS VPORT {rsrc}

* lattice balun
lb1 VPORT lb1x {lb}
rlb1 lb1x bp {w0*lb/qpart}
cb1 VPORT cb1x {cb}
rcb1 cb1x bn {1/(w0*cb*qpart)}
cb2 bp cb2x {cb}
rcb2 cb2x 0 {1/(w0*cb*qpart)}
lb2 bn lb2x {lb}
rlb2 lb2x 0 {w0*lb/qpart}

* L-match: series inductor in each leg, shunt capacitor across the pins
lm1 bp lm1x {lm/2}
rlm1 lm1x P {w0*lm/2/qpart}
lm2 bn lm2x {lm/2}
rlm2 lm2x N {w0*lm/2/qpart}
csh P cshx {csh}
rcsh cshx N {1/(w0*csh*qpart)}
.ends board
