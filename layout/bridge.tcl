# bridge: RFPB half on the left, RFNB half its mirror image on the right
cd build/layout
file delete -force bridge.mag
load bridge
box values 0 0 0 0

# sizes, total width per device, at L 0.15
set nmos_w 24
set nmos_nf 6
set pmos_w 160
set pmos_nf 40

proc at {x1 y1 x2 y2} {
    box values [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
}

proc rect {layer x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square metal1 $x $y 0.16
    square metal2 $x $y 0.16
    square via1 $x $y 0.13
}

proc vwire {layer x y1 y2 {half 0.115}} {
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc hwire {layer y x1 x2 {half 0.115}} {
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# metal2 and metal3 stacked, with via2 over all of it
proc plate {x1 y1 x2 y2} {
    rect metal2 $x1 $y1 $x2 $y2
    rect metal3 $x1 $y1 $x2 $y2
    rect via2 [expr {min($x1, $x2) + 0.1}] [expr {min($y1, $y2) + 0.1}] \
        [expr {max($x1, $x2) - 0.1}] [expr {max($y1, $y2) - 0.1}]
}

proc port_label {name layer x y} {
    at [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name center $layer
    port make
}

# tap strap (n or p), with contacts along it and metal1 on top where asked
proc tap {kind x1 y1 x2 y2 {contacts 1} {metal 0}} {
    rect ${kind}subdiff $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    if {abs($y2 - $y1) > abs($x2 - $x1)} {
        lassign {0 0.2 0.03 0} dx dy gx gy
    } else {
        lassign {0.2 0 0 0.03} dx dy gx gy
    }
    if {$contacts} {
        rect ${kind}subdiffcont [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 - $dx}] [expr {$y2 - $dy}]
    }
    if {$metal} {
        rect viali [expr {$x1 + 1.5 * $dx}] [expr {$y1 + 1.5 * $dy}] [expr {$x2 - 1.5 * $dx}] [expr {$y2 - 1.5 * $dy}]
        rect metal1 [expr {$x1 + $dx - $gx}] [expr {$y1 + $dy - $gy}] [expr {$x2 - $dx + $gx}] [expr {$y2 - $dy + $gy}]
    }
}

# One multi-finger device with its guard ring, lower edge at y, its inner edge u from the
# axis on one side (-1 left, +1 right). The left copy is the right one flipped, so the
# alternating gate contacts mirror too, and the ring metal ends up on the outer side.
# Fingers are counted from the axis: strip j odd is the drain, even the source.
proc mos {name type w nf u y side} {
    global dev
    set finger_w [expr {double($w) / $nf}]
    set pitch 0.48
    set hx [expr {0.57 + $nf * $pitch / 2.0}]
    set hy [expr {($type eq "n" ? 0.785 : 0.83) + $finger_w / 2.0}]
    set xleft [expr {$side > 0 ? $u : -$u - 2.0 * $hx}]
    at $xleft $y $xleft $y
    # Metal1 only on the half of each strip toward its plate ('+' keeps the top half, '-'
    # the bottom), so drain and source metal1 never run side by side. Full strips put
    # 36 fF between each RF node and VOUT, half strips 25 fF.
    set drain_half [expr {$type eq "p" ? "-50" : "+50"}]
    set source_half [expr {$type eq "p" ? "+50" : "-50"}]
    magic::gencell sky130::sky130_fd_pr__${type}fet_01v8 $name w $finger_w l 0.15 nf $nf \
        guard 1 viagr 100 viadrn $drain_half viasrc $source_half
    select cell $name
    if {$side < 0} {
        sideways
    }
    set fixed [cellname property [instance list celldef] FIXED_BBOX]
    if {abs([lindex $fixed 2] - [lindex $fixed 0] - 400.0 * $hx) > 1 || \
            abs([lindex $fixed 3] - [lindex $fixed 1] - 400.0 * $hy) > 1} {
        error "$name: generator box $fixed, expected half sizes $hx $hy"
    }
    select clear

    set cy [expr {$y + $hy}]
    set strips {}
    for {set j 0} {$j <= $nf} {incr j} {
        lappend strips [expr {$side * ($u + 0.57 + $j * $pitch)}]
    }
    set dev($name,strips) $strips
    set dev($name,finger_w) $finger_w
    set dev($name,cy) $cy
    set dev($name,gate_dy) [expr {$finger_w / 2.0 + ($type eq "n" ? 0.275 : 0.32)}]
    set dev($name,outer) [expr {$side * ($u + 2.0 * $hx)}]
    set dev($name,top) [expr {$y + 2.0 * $hy}]
    return [expr {$u + 2.0 * $hx}]
}

# Each strip takes a metal1 bar and via1 on the half of it toward its plate, and a metal2
# strap from there out of the device: drains (odd strips) to y_drain, sources to y_source.
# Drain and source straps never run side by side, and no strap crosses a gate.
proc comb {name y_drain y_source} {
    global dev
    set cy $dev($name,cy)
    set reach [expr {$dev($name,finger_w) / 2.0 - 0.25}]
    set j 0
    foreach x $dev($name,strips) {
        set y_end [expr {$j % 2 ? $y_drain : $y_source}]
        set toward [expr {$y_end > $cy ? 1 : -1}]
        for {set d 0.25} {$d <= $reach + 0.001} {set d [expr {$d + 0.5}]} {
            via1 $x [expr {$cy + $toward * $d}]
        }
        vwire metal1 $x [expr {$cy + $toward * 0.09}] [expr {$cy + $toward * ($reach + 0.16)}] 0.16
        vwire metal2 $x [expr {$cy + $toward * 0.09}] $y_end 0.16
        incr j
    }
}

# gate contacts alternate top and bottom: a metal1 bar on each row, out to the spine
proc gate_bars {name spine} {
    global dev
    set cy $dev($name,cy)
    set outer_finger [expr {([lindex $dev($name,strips) end] + [lindex $dev($name,strips) end-1]) / 2.0}]
    foreach dy [list $dev($name,gate_dy) [expr {-$dev($name,gate_dy)}]] {
        hwire metal1 [expr {$cy + $dy}] [expr {min($spine, $outer_finger) - 0.145}] \
            [expr {max($spine, $outer_finger) + 0.145}]
    }
}

# body stub over the ring metal on the outer side, for the port label
proc body {name} {
    global dev
    set x $dev($name,outer)
    vwire metal1 $x [expr {$dev($name,cy) - 1.0}] [expr {$dev($name,cy) + 1.0}] 0.115
    return $x
}

# Floor plan, bottom to top: VSS plate, the two NMOS pockets in one deep n-well split by a
# divider on the axis, the RF plates, the two PMOS n-wells, the VOUT plate.
set divider 2.0
set ring_inside 1.1
set ring_outside 0.5
set hole_inner [expr {$divider / 2.0}]
set spine_u 0.6

# NMOS, 0.5 um inside their holes
set nmos_y 0.0
foreach side {-1 1} name {mnp mnn} {
    set nmos_outer [mos $name n $nmos_w $nmos_nf [expr {$hole_inner + 0.5}] $nmos_y $side]
}
set hole_outer [expr {$nmos_outer + 0.5}]
set hole_bottom [expr {$nmos_y - 0.5}]
set hole_top [expr {$dev(mnp,top) + 0.5}]
set dnwell_outer [expr {$hole_outer + $ring_inside}]
set dnwell_bottom [expr {$hole_bottom - $ring_inside}]
set dnwell_top [expr {$hole_top + $ring_inside}]

# PMOS, each in its own n-well, 4.5 um clear of the deep n-well
set nwell_inner 0.7
set pmos_y [expr {$dnwell_top + 4.5 + 0.3}]
foreach side {-1 1} name {mpp mpn} {
    set pmos_outer [mos $name p $pmos_w $pmos_nf [expr {$nwell_inner + 0.3}] $pmos_y $side]
    rect nwell [expr {$side * $nwell_inner}] [expr {$pmos_y - 0.265}] \
        [expr {$side * ($pmos_outer + 0.265)}] [expr {$dev($name,top) + 0.265}]
}

# deep n-well, its n-well ring and the holes
rect dnwell [expr {-$dnwell_outer}] $dnwell_bottom $dnwell_outer $dnwell_top
rect nwell [expr {-$dnwell_outer - $ring_outside}] [expr {$dnwell_bottom - $ring_outside}] \
    [expr {$dnwell_outer + $ring_outside}] [expr {$dnwell_top + $ring_outside}]
foreach side {-1 1} {
    at [expr {$side * $hole_inner}] $hole_bottom [expr {$side * $hole_outer}] $hole_top
    erase nwell
}

# n-tap ring around both holes and in the divider, metal1 on the two outer sides. The
# horizontal segments have no contacts of their own, to keep the contact arrays apart.
set tap_u [expr {$hole_outer + 0.55}]
set tap_bottom [expr {$hole_bottom - 0.55}]
set tap_top [expr {$hole_top + 0.55}]
tap n [expr {-$tap_u - 0.085}] [expr {$tap_bottom - 0.085}] [expr {$tap_u + 0.085}] [expr {$tap_bottom + 0.085}] 0
tap n [expr {-$tap_u - 0.085}] [expr {$tap_top - 0.085}] [expr {$tap_u + 0.085}] [expr {$tap_top + 0.085}] 0
tap n -0.085 [expr {$tap_bottom - 0.085}] 0.085 [expr {$tap_top + 0.085}]
foreach side {-1 1} {
    set x [expr {$side * $tap_u}]
    tap n [expr {$x - 0.085}] [expr {$tap_bottom - 0.085}] [expr {$x + 0.085}] [expr {$tap_top + 0.085}] 1 1
}

# plates
set rf_bottom [expr {$hole_top + 0.3}]
set rf_top [expr {$pmos_y - 0.5}]
set rf_inner 1.7
set rf_outer [expr {abs([lindex $dev(mpn,strips) end]) + 0.3}]
set vout_bottom [expr {$dev(mpp,top) + 0.5}]
set vout_top [expr {$vout_bottom + 5.0}]
set vout_half [expr {$pmos_outer + 1.1}]
set vss_top [expr {$dnwell_bottom - $ring_outside - 0.3}]
set vss_bottom [expr {$vss_top - 5.0}]
set vss_half [expr {$tap_u + 0.3}]

# RF plates on metal2, with metal3 added over the NMOS where the test current converges
set rf_neck [expr {abs([lindex $dev(mnn,strips) end]) + 0.3}]
foreach side {-1 1} {
    rect metal2 [expr {$side * $rf_inner}] $rf_bottom [expr {$side * $rf_outer}] $rf_top
    plate [expr {$side * $rf_inner}] $rf_bottom [expr {$side * $rf_neck}] $rf_top
}
plate [expr {-$vout_half}] $vout_bottom $vout_half $vout_top
plate [expr {-$vss_half}] $vss_bottom $vss_half $vss_top

# substrate tap under the VSS plate
set sub_y [expr {$vss_top - 0.5}]
tap p [expr {-$vss_half + 0.3}] [expr {$sub_y - 0.085}] [expr {$vss_half - 0.3}] [expr {$sub_y + 0.085}] 1 1
for {set x [expr {-$vss_half + 0.8}]} {$x < $vss_half - 0.7} {set x [expr {$x + 1.0}]} {
    via1 $x $sub_y
}

# devices to plates
foreach name {mnp mnn} {
    comb $name [expr {$rf_bottom + 0.3}] [expr {$vss_top - 0.3}]
}
foreach name {mpp mpn} {
    comb $name [expr {$rf_top - 0.3}] [expr {$vout_bottom + 0.3}]
}

# Gate spines beside the axis. Each crosses to the other half's RF plate on its own row of
# metal2, so the two crossings sit 1 um apart in y and are the only departure from symmetry.
set spine_bottom [expr {$dev(mnp,cy) - $dev(mnp,gate_dy) - 0.115}]
set spine_top [expr {$dev(mpp,cy) + $dev(mpp,gate_dy) + 0.115}]
set cross_y [list [expr {($rf_bottom + $rf_top) / 2.0 - 0.5}] [expr {($rf_bottom + $rf_top) / 2.0 + 0.5}]]
foreach side {-1 1} nmos {mnp mnn} pmos {mpp mpn} y $cross_y {
    set spine [expr {$side * $spine_u}]
    vwire metal1 $spine $spine_bottom $spine_top 0.15
    gate_bars $nmos $spine
    gate_bars $pmos $spine
    via1 $spine $y
    hwire metal2 $y $spine [expr {-$side * ($rf_inner + 0.3)}] 0.15
}

# deep n-well ties: metal1 out from the ring taps, metal2 up into the VOUT plate
set tie_u [expr {$pmos_outer + 0.8}]
set tie_y [expr {($tap_bottom + $tap_top) / 2.0}]
foreach side {-1 1} {
    hwire metal1 $tie_y [expr {$side * $tap_u}] [expr {$side * $tie_u}] 0.2
    via1 [expr {$side * $tie_u}] $tie_y
    vwire metal2 [expr {$side * $tie_u}] $tie_y [expr {$vout_bottom + 0.3}] 0.2
}

# ports
set rf_middle [expr {($rf_bottom + $rf_top) / 2.0}]
set rf_label_u [expr {($rf_inner + $rf_outer) / 2.0}]
port_label RFPB metal2 [expr {-$rf_label_u}] $rf_middle
port_label RFNB metal2 $rf_label_u $rf_middle
port_label VOUT metal3 0 [expr {($vout_bottom + $vout_top) / 2.0}]
port_label VSS metal3 0 [expr {($vss_bottom + $vss_top) / 2.0}]
port_label PWP metal1 [body mnp] $dev(mnp,cy)
port_label PWN metal1 [body mnn] $dev(mnn,cy)
port_label NWP metal1 [body mpp] $dev(mpp,cy)
port_label NWN metal1 [body mpn] $dev(mpn,cy)

select top cell
writeall force
quit -noprompt
