# clamp: shunt clamp layout from the kit's device generators
cd build/layout

# start from an empty cell, since load would otherwise open an old clamp.mag and draw over it
file delete -force clamp.mag
load clamp -silent
units internal
snap internal

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# A via's metals reach 0.04 um past its ends, for the one-direction overlap rule.
proc via {layer x1 y1 x2 y2} {
    set metals [dict get {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}} $layer]
    foreach metal $metals {
        rect $metal $x1 [expr {$y1 - 0.04}] $x2 [expr {$y2 + 0.04}]
    }
    rect $layer $x1 $y1 $x2 $y2
}

# Each generator draws its device centred on its own origin, so the device is
# moved to put that origin at (x, y) and every coordinate below is an offset from it.
proc place {name x y} {
    select cell $name
    set def [instance list celldef $name]
    delete
    getcell $def child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

# devices
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__nfet_01v8 xm w 10 l 0.15 nf 60 guard 1 \
    viagt 100 viagb 100
place xm 0 0
magic::gencell sky130::sky130_fd_pr__pfet_01v8 xd w 15 l 1 nf 2 guard 1 \
    viagl 100 viagr 100
place xd 19.5 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 xr w 0.35 l 25 nx 20 guard 1 viagb 100
place xr 0 24
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcf w 10 l 10
place xcf 30 2.5

# shunt gates, contacted on alternate sides
rect metal1 -13.825 5.16 14.305 5.39
rect metal1 -14.305 -5.39 13.825 -5.16
rect metal1 -0.2 5.16 0.2 5.47
via via1 -0.13 5.18 0.13 5.44
rect metal1 -13.2 -5.47 -12.8 -5.16
via via1 -13.13 -5.44 -12.87 -5.18

# shunt drains (odd strips) and sources (even strips) onto metal2 buses
for {set k 0} {$k <= 60} {incr k} {
    set x [expr {-14.4 + 0.48 * $k}]
    if {$k % 2} {
        via via1 [expr {$x - 0.13}] 0.9 [expr {$x + 0.13}] 2.5
    } else {
        via via1 [expr {$x - 0.13}] -2.5 [expr {$x + 0.13}] -0.9
    }
}
rect metal2 -14.6 0.8 14.6 4.6
rect metal2 -14.6 -4.6 14.6 -0.8
via via2 -14.4 3.0 14.4 4.4
via via2 -14.4 -4.4 14.4 -3.0

# shunt guard ring to the VSS bus
rect metal1 9.8 -6.0 10.2 -5.6
via via1 9.87 -5.93 10.13 -5.67
rect metal2 9.8 -6.0 10.2 -4.6

# diode: gate to drain, sources to the n-well ring
rect metal1 18.375 7.705 20.625 7.935
rect metal1 19.3 7.4 19.7 7.935
via via1 19.37 7.47 19.63 7.73
rect metal1 17.755 -7.0 18.095 7.0
rect metal1 20.905 -7.0 21.245 7.0
via via1 20.945 0.9 21.205 2.0
rect metal2 20.85 0.8 21.6 4.6
via via2 20.95 2.8 21.5 4.2

# resistor segments in series, the first to the gate net and the last to the ring
for {set k 0} {$k < 19} {incr k} {
    set x1 [expr {-7.885 + 0.83 * $k - 0.125}]
    set x2 [expr {-7.885 + 0.83 * ($k + 1) + 0.125}]
    if {$k % 2} {
        rect metal1 $x1 9.45 $x2 11.555
    } else {
        rect metal1 $x1 36.445 $x2 38.55
    }
}
rect metal1 -8.045 9.45 -7.725 9.85
via via1 -8.015 9.52 -7.755 9.78
rect metal1 7.76 8.9 8.01 9.5

# resistor ring to the shunt ring
rect metal1 8.2 5.8 8.6 8.8

# gate net on metal2, and up to the capacitor's top plate
rect metal2 -16.8 6.9 22.3 7.5
rect metal2 -0.2 5.1 0.2 7.5
rect metal2 -16.8 -5.5 -12.8 -5.1
rect metal2 -16.8 -5.5 -16.3 7.5
rect metal2 -8.05 6.9 -7.72 9.85
rect metal2 21.5 6.9 22.3 11.0
rect metal2 21.5 10.0 29.5 11.8
via via2 27.7 10.2 29.3 11.6
rect metal3 27.5 10.0 29.5 11.8
via via3 27.7 10.2 29.3 11.6
rect metal4 27.5 7.0 29.5 11.8

# VOUT and VSS straps on metal3
rect metal3 -14.6 0.8 25.0 4.6
rect metal3 -20.0 -4.6 14.6 -0.8

# ports
box values -20.0um -4.6um -18.0um -0.8um
label VSS center metal3
port make
box values 23.0um 0.8um 25.0um 4.6um
label VOUT center metal3
port make

select top cell
drc catchup
puts "DRC count: [drc list count total]"
writeall force
quit -noprompt
