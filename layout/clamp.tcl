# clamp: shunt clamp layout from the kit's device generators
cd build/layout

# start from an empty cell, since load would otherwise open an old clamp.mag and draw over it
file delete -force clamp.mag
load clamp -silent
units internal
snap internal

# sizes, as in circuits/clamp.sp
set shunt_w 32
set shunt_l 0.3
set shunt_nf 5
set res_l 60
set res_nx 50
set res_tap 30

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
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
    getcell $def child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify $name
    select clear
}

# shunt geometry
# The finger pitch is the gate plus one contacted strip, for gates long enough
# to hold their own poly contact.
set pitch [expr {$shunt_l + 0.29}]
set shunt_x [expr {$shunt_nf * $pitch / 2}]
set shunt_y [expr {$shunt_w / 2.0}]
set gate_x [expr {($shunt_nf - 1) * $pitch / 2 + 0.48}]

# gate net row above the shunt, sense PMOS, capacitor and resistor positions
# The sense PMOS sits below the VOUT strap, so that its gates can be reached on metal4.
set row1 [expr {$shunt_y + 1.9}]
set row2 [expr {$shunt_y + 2.5}]
set spine [expr {-$shunt_x - 2.5}]
set diode_x [expr {$shunt_x + 8.1}]
set diode_y -3.0
set cap_x [expr {$diode_x + 13.5}]
set cap_y 2.5
set res_x [expr {($spine + $cap_x + 5.93) / 2}]
set res_y [expr {$row2 + 4.0 + $res_l / 2.0}]
set res_bottom [expr {$res_y - $res_l / 2.0}]
set res_first [expr {$res_x - ($res_nx - 1) * 0.83 / 2}]

# devices
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__nfet_01v8 xm w $shunt_w l $shunt_l nf $shunt_nf guard 1 \
    viagt 100 viagb 100
place xm 0 0
magic::gencell sky130::sky130_fd_pr__pfet_01v8 xd w 0.5 l 4 nf 2 guard 1 \
    viagl 100 viagr 100
place xd $diode_x $diode_y
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 xr w 0.35 l $res_l nx $res_nx guard 1 viagb 100
place xr $res_x $res_y
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcf w 10 l 10
place xcf $cap_x $cap_y

# shunt gates, contacted at both ends
rect metal1 [expr {-$gate_x}] [expr {$shunt_y + 0.16}] $gate_x [expr {$shunt_y + 0.39}]
rect metal1 [expr {-$gate_x}] [expr {-$shunt_y - 0.39}] $gate_x [expr {-$shunt_y - 0.16}]
rect metal1 -0.2 [expr {$shunt_y + 0.16}] 0.2 [expr {$shunt_y + 0.47}]
via via1 -0.13 [expr {$shunt_y + 0.18}] 0.13 [expr {$shunt_y + 0.44}]
rect metal1 -0.2 [expr {-$shunt_y - 0.47}] 0.2 [expr {-$shunt_y - 0.16}]
via via1 -0.13 [expr {-$shunt_y - 0.44}] 0.13 [expr {-$shunt_y - 0.18}]

# shunt drains (odd strips) and sources (even strips) onto metal2 buses
for {set k 0} {$k <= $shunt_nf} {incr k} {
    set x [expr {-$shunt_x + $pitch * $k}]
    if {$k % 2} {
        via via1 [expr {$x - 0.13}] 0.9 [expr {$x + 0.13}] 2.5
    } else {
        via via1 [expr {$x - 0.13}] -2.5 [expr {$x + 0.13}] -0.9
    }
}
rect metal2 [expr {-$shunt_x - 0.2}] 0.8 [expr {$shunt_x + 0.2}] 4.6
rect metal2 [expr {-$shunt_x - 0.2}] -4.6 [expr {$shunt_x + 0.2}] -0.8
via via2 [expr {-$shunt_x}] 3.0 $shunt_x 4.4
via via2 [expr {-$shunt_x}] -4.4 $shunt_x -3.0

# shunt guard ring to the VSS bus
set tap [expr {$shunt_x - 0.8}]
rect metal1 [expr {$tap - 0.2}] [expr {-$shunt_y - 1.0}] [expr {$tap + 0.2}] [expr {-$shunt_y - 0.6}]
via via1 [expr {$tap - 0.13}] [expr {-$shunt_y - 0.93}] [expr {$tap + 0.13}] [expr {-$shunt_y - 0.67}]
rect metal2 [expr {$tap - 0.2}] [expr {-$shunt_y - 1.0}] [expr {$tap + 0.2}] -4.6

# sense PMOS sources to the n-well ring, ring up to the VOUT strap
foreach side {-1 1} {
    set x1 [expr {$diode_x + $side * 4.175}]
    set x2 [expr {$diode_x + $side * 4.975}]
    rect metal1 [expr {min($x1, $x2)}] [expr {$diode_y - 0.25}] [expr {max($x1, $x2)}] [expr {$diode_y + 0.25}]
}
rect metal1 [expr {$diode_x + 4.745}] [expr {$diode_y + 0.3}] [expr {$diode_x + 5.1}] [expr {$diode_y + 1.055}]
via via1 [expr {$diode_x + 4.79}] [expr {$diode_y + 0.5}] [expr {$diode_x + 5.05}] [expr {$diode_y + 0.9}]
rect metal2 [expr {$diode_x + 4.7}] [expr {$diode_y + 0.4}] [expr {$diode_x + 5.2}] 4.4
via via2 [expr {$diode_x + 4.75}] 2.8 [expr {$diode_x + 5.15}] 4.2

# sense PMOS drain up to the gate net
rect metal1 [expr {$diode_x - 0.2}] [expr {$diode_y - 0.25}] [expr {$diode_x + 0.2}] [expr {$diode_y + 0.25}]
via via1 [expr {$diode_x - 0.13}] [expr {$diode_y - 0.13}] [expr {$diode_x + 0.13}] [expr {$diode_y + 0.13}]
rect metal2 [expr {$diode_x - 0.2}] [expr {$diode_y - 0.2}] [expr {$diode_x + 0.2}] $row2

# sense PMOS gates joined and stacked up to metal4
set tap_x [expr {$diode_x + 2.0}]
set tap_y [expr {$diode_y + 0.75}]
rect metal1 [expr {$diode_x - 4.125}] [expr {$diode_y + 0.455}] [expr {$diode_x + 4.125}] [expr {$diode_y + 0.685}]
rect metal1 [expr {$tap_x - 0.25}] [expr {$diode_y + 0.455}] [expr {$tap_x + 0.25}] [expr {$diode_y + 0.95}]
via via1 [expr {$tap_x - 0.13}] [expr {$tap_y - 0.13}] [expr {$tap_x + 0.13}] [expr {$tap_y + 0.13}]
# resistor segments in series, the first to the gate net and the last to the ring
for {set k 0} {$k < $res_nx - 1} {incr k} {
    set x1 [expr {$res_first + 0.83 * $k - 0.125}]
    set x2 [expr {$res_first + 0.83 * ($k + 1) + 0.125}]
    if {$k % 2} {
        rect metal1 $x1 [expr {$res_bottom - 2.05}] $x2 [expr {$res_bottom + 0.055}]
    } else {
        rect metal1 $x1 [expr {$res_y + $res_l / 2.0 - 0.055}] $x2 [expr {$res_y + $res_l / 2.0 + 2.05}]
    }
}
rect metal1 [expr {$res_first - 0.16}] [expr {$res_bottom - 2.05}] [expr {$res_first + 0.16}] [expr {$res_bottom - 1.65}]
via via1 [expr {$res_first - 0.13}] [expr {$res_bottom - 1.98}] [expr {$res_first + 0.13}] [expr {$res_bottom - 1.72}]
set res_last [expr {$res_first + 0.83 * ($res_nx - 1)}]

# resistor tap to the sense PMOS gates on metal4, clear of the capacitor
set strap_x [expr {$res_first + 0.83 * ($res_tap - 0.5)}]
set strap_y [expr {$res_bottom - 1.7}]
foreach {x y} [list $tap_x $tap_y $strap_x $strap_y] {
    rect metal2 [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
    via via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
    via via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
}
via via1 [expr {$strap_x - 0.13}] [expr {$strap_y - 0.13}] [expr {$strap_x + 0.13}] [expr {$strap_y + 0.13}]
rect metal4 [expr {$strap_x - 0.35}] [expr {$tap_y - 0.35}] [expr {$strap_x + 0.35}] [expr {$strap_y + 0.35}]
rect metal4 [expr {$tap_x - 0.35}] [expr {$tap_y - 0.35}] [expr {$strap_x + 0.35}] [expr {$tap_y + 0.35}]
rect metal1 [expr {$res_last - 0.125}] [expr {$res_bottom - 2.6}] [expr {$res_last + 0.125}] [expr {$res_bottom - 2.0}]

# resistor ring to the shunt ring
rect metal1 [expr {$shunt_x - 0.4}] [expr {$shunt_y + 0.8}] $shunt_x [expr {$res_bottom - 2.6}]

# gate net on metal2, and up to the capacitor's top plate
rect metal2 [expr {min($spine, $res_first - 0.165)}] $row1 [expr {$cap_x - 0.5}] $row2
rect metal2 -0.2 [expr {$shunt_y + 0.1}] 0.2 $row2
rect metal2 $spine [expr {-$shunt_y - 0.5}] 0.2 [expr {-$shunt_y - 0.1}]
rect metal2 $spine [expr {-$shunt_y - 0.5}] [expr {$spine + 0.5}] $row2
rect metal2 [expr {$res_first - 0.165}] $row1 [expr {$res_first + 0.165}] [expr {$res_bottom - 1.65}]
rect metal2 [expr {$diode_x - 0.2}] 7.4 [expr {$diode_x + 0.2}] $row2
rect metal2 [expr {$cap_x - 2.5}] $row1 [expr {$cap_x - 0.5}] [expr {$row1 + 1.8}]
via via2 [expr {$cap_x - 2.3}] [expr {$row1 + 0.2}] [expr {$cap_x - 0.7}] [expr {$row1 + 1.6}]
rect metal3 [expr {$cap_x - 2.5}] $row1 [expr {$cap_x - 0.5}] [expr {$row1 + 1.8}]
via via3 [expr {$cap_x - 2.3}] [expr {$row1 + 0.2}] [expr {$cap_x - 0.7}] [expr {$row1 + 1.6}]
rect metal4 [expr {$cap_x - 2.5}] [expr {$cap_y + 4.5}] [expr {$cap_x - 0.5}] [expr {$row1 + 1.8}]

# VOUT and VSS straps on metal3
rect metal3 [expr {-$shunt_x - 0.2}] 0.8 [expr {$cap_x - 5.0}] 4.6
rect metal3 [expr {$spine - 3.5}] -4.6 [expr {$shunt_x + 0.2}] -0.8

# ports
rect metal3 [expr {$spine - 3.5}] -4.6 [expr {$spine - 1.5}] -0.8
label VSS center metal3
port make
rect metal3 [expr {$cap_x - 7.0}] 0.8 [expr {$cap_x - 5.0}] 4.6
label VOUT center metal3
port make

select top cell
drc catchup
puts "DRC count: [drc list count total]"
writeall force
quit -noprompt
