# ccouple: two MIM arrays, bottom plates (metal3) on the RF pins, top plates (metal4) on the bridge side
cd build/layout
file delete -force ccouple.mag
load ccouple -silent
units internal
snap internal

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc port_label {name layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name center $layer
    port make
}

# The generator draws its array centred on its own origin: two 30 um plates whose top
# plates span x -32.06 to -2.46 and 1.00 to 30.60, with bottom plates to 15.2 um either side of y = 0.
proc place {name x y} {
    select cell $name
    set def [instance list celldef $name]
    delete
    getcell $def child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify $name
    select clear
}

# both arrays drawn the same way up, so each pin sees the same plate and strap
set pitch 36.0
foreach {side bottom top y} [list p RFP RFPB [expr {$pitch / 2}] n RFN RFNB [expr {-$pitch / 2}]] {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xc$side w 30 l 30 nx 2 ny 1
    place xc$side 0 $y

    # bottom plates joined across the gap between the two plates
    rect metal3 -0.7 [expr {$y - 15.2}] 0.7 [expr {$y + 15.2}]

    # top plates joined by a strap above the array, clear of the bottom plates' via strips
    set strap [expr {$y + 15.6}]
    rect metal4 -31.0 $strap 30.0 [expr {$strap + 1.6}]
    rect metal4 -18.0 [expr {$y + 14.0}] -16.0 [expr {$strap + 0.5}]
    rect metal4 14.8 [expr {$y + 14.0}] 16.8 [expr {$strap + 0.5}]

    port_label $bottom metal3 -0.6 [expr {$y - 1.0}] 0.6 [expr {$y + 1.0}]
    port_label $top metal4 -30.0 $strap -28.0 [expr {$strap + 1.6}]
}

select top cell
drc catchup
puts "DRC count: [drc list count total]"
writeall force
quit -noprompt
