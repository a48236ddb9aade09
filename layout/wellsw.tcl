# wellsw: P-side switches on the left, N side mirrored on the right, both pockets in one deep n-well
cd build/layout
file delete -force wellsw.mag
load wellsw
box values 0 0 0 0

# sizes, total width per device
set switch_l 0.35
set pwell_switch_w 2
set pwell_switch_nf 1
set node_switch_w 13
set node_switch_nf 3
set vout_switch_w 1
set vout_switch_nf 1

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

proc via2 {x y} {
    square metal2 $x $y 0.185
    square metal3 $x $y 0.17
    square via2 $x $y 0.14
}

proc vwire {layer x y1 y2 {half 0.115}} {
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc hwire {layer y x1 x2 {half 0.15}} {
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc port_label {name layer x y} {
    at [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name center $layer
    port make
}

# channel below the devices, gate tracks above
array set track {vout -1.0 vss -1.75 node -2.5 pwell -3.25 nwell -4.0}
array set top {vss 6.2 node 6.95 vout 7.7}

# One device with its guard ring, lower edge on y = 0, placed by the edge nearer the axis
# (u, the distance from the axis) on one side (-1 left, +1 right). The outer ring segment
# carries metal1 for the body. Returns the outer edge plus the 0.5 um gap that keeps rings
# of unequal height apart.
proc mos {name type w nf u side} {
    global dev switch_l
    set l $switch_l
    set finger [expr {double($w) / $nf}]
    set pitch [expr {$nf == 1 ? $l + 0.29 : max($l, 0.19) + 0.29}]
    set hx [expr {0.57 + $nf * $pitch / 2.0}]
    if {$type eq "n"} {
        set hy [expr {0.63 + $finger / 2.0}]
        set inset 0.155
        set pad 0.12
    } else {
        set hy [expr {0.655 + $finger / 2.0}]
        set inset 0.18
        set pad 0.14
    }
    set xleft [expr {$side > 0 ? $u : -$u - 2.0 * $hx}]
    set ring [expr {$side > 0 ? "viagr" : "viagl"}]
    at $xleft 0 $xleft 0
    magic::gencell sky130::sky130_fd_pr__${type}fet_01v8_lvt $name w $finger l $l nf $nf \
        guard 1 botc 0 $ring 100

    select cell $name
    set fixed [cellname property [instance list celldef] FIXED_BBOX]
    if {abs([lindex $fixed 2] - [lindex $fixed 0] - 400.0 * $hx) > 1} {
        error "$name: generator box $fixed, expected half width $hx"
    }
    select clear

    set cx [expr {$xleft + $hx}]
    set cy $hy
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        set j [expr {$side > 0 ? $k : $nf - $k}]
        lappend strips [expr {$cx - $hx + 0.57 + $j * $pitch}]
    }
    set dev($name,strips) $strips
    set dev($name,sdbot) [expr {$cy - $finger / 2.0 - $inset}]
    set dev($name,gate) [expr {$cy + $finger / 2.0 + $pad}]
    set dev($name,outer) [expr {$cx + $side * $hx}]
    set dev($name,bodybot) 0.025
    set dev($name,top) [expr {2.0 * $hy}]
    return [expr {$u + 2.0 * $hx + 0.5}]
}

# strips counted from the axis: even ones to track a, odd ones to track b
proc strips {name a b} {
    global dev track
    set j 0
    foreach x $dev($name,strips) {
        set y $track([expr {$j % 2 ? $b : $a}])
        vwire metal1 $x [expr {$y - 0.16}] [expr {$dev($name,sdbot) + 0.1}]
        via1 $x $y
        incr j
    }
}

proc body {name net} {
    global dev track
    set x $dev($name,outer)
    vwire metal1 $x [expr {$track($net) - 0.16}] [expr {$dev($name,bodybot) + 0.1}]
    via1 $x $track($net)
}

proc gates {name net} {
    global dev top
    set xs {}
    foreach left [lrange $dev($name,strips) 0 end-1] right [lrange $dev($name,strips) 1 end] {
        set x [expr {($left + $right) / 2.0}]
        vwire metal1 $x $dev($name,gate) [expr {$top($net) + 0.16}]
        via1 $x $top($net)
        lappend xs $x
    }
    return $xs
}

# vertical strap of n-taps or p-taps, down to a channel track
proc tap {x y1 y2 net {kind n}} {
    global track
    rect ${kind}subdiff [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    rect ${kind}subdiffcont [expr {$x - 0.085}] [expr {$y1 + 0.2}] [expr {$x + 0.085}] [expr {$y2 - 0.2}]
    rect locali [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    rect viali [expr {$x - 0.085}] [expr {$y1 + 0.3}] [expr {$x + 0.085}] [expr {$y2 - 0.3}]
    vwire metal1 $x [expr {$track($net) - 0.16}] [expr {$y2 - 0.24}]
    via1 $x $track($net)
}

# top track down to a channel track on metal3
proc link {x from to} {
    global top track
    via2 $x $top($from)
    vwire metal3 $x $track($to) $top($from) 0.15
    via2 $x $track($to)
}

proc span {y half xs} {
    set xs [lsort -real $xs]
    hwire metal2 $y [expr {[lindex $xs 0] - 0.3}] [expr {[lindex $xs end] + 0.3}] $half
}

# Pockets share one deep n-well, split by a 2 um n-well divider on the axis. Each pocket is
# a hole in the n-well, and its p-well grows back from the taps and diffusion on reading.
set divider 2.0
set ring_inside 1.1
set ring_outside 0.5
set hole_inner [expr {$divider / 2.0}]

# One half, side -1 for PWP and NWP on RFPB, +1 for PWN and NWN on RFNB.
# Switch names follow the schematic: s1 PW to node, s2 PW to VSS, w1 NW to node, w2 NW to VOUT.
proc half {side pw nw} {
    global dev track top hole_inner ring_inside ring_outside
    global switch_l pwell_switch_w pwell_switch_nf node_switch_w node_switch_nf vout_switch_w vout_switch_nf
    set s1 ${pw}_node
    set s2 ${pw}_vss
    set w1 ${nw}_node
    set w2 ${nw}_vout

    # pocket
    set u [expr {$hole_inner + 0.5}]
    set u [mos $s1 n $pwell_switch_w $pwell_switch_nf $u $side]
    set u [mos $s2 n $pwell_switch_w $pwell_switch_nf $u $side]
    set hole_outer $u
    set hole_top [expr {max($dev($s1,top), $dev($s2,top)) + 0.5}]
    rect locali [expr {$side * ($hole_inner + 0.5)}] -0.085 [expr {$side * ($hole_outer - 0.5)}] 0.085
    set dnwell_outer [expr {$hole_outer + $ring_inside}]

    # switch n-well, clear of the deep n-well by 4.5 um
    set nwell_inner [expr {$dnwell_outer + 4.5}]
    set u [expr {$nwell_inner + 0.3}]
    set u [mos $w2 p $vout_switch_w $vout_switch_nf $u $side]
    set u [mos $w1 p $node_switch_w $node_switch_nf $u $side]
    set nwell_top [expr {max($dev($w1,top), $dev($w2,top)) + 0.265}]
    rect nwell [expr {$side * $nwell_inner}] -0.265 [expr {$side * ($u - 0.5 + 0.265)}] $nwell_top
    rect locali [expr {$side * ($nwell_inner + 0.3)}] -0.085 [expr {$side * ($u - 0.5)}] 0.085

    # substrate tap in the gap, then the links between gate tracks and the channel
    set gap_middle [expr {($dnwell_outer + $nwell_inner) / 2.0}]
    tap [expr {$side * $gap_middle}] 0 3.0 vss p
    link [expr {$side * ($gap_middle - 1.2)}] node node
    link [expr {$side * ($gap_middle + 1.2)}] vout vout

    # sources and drains, the well on the even strips from the axis
    strips $s1 pwell node
    strips $s2 pwell vss
    strips $w1 nwell node
    strips $w2 nwell vout
    body $s2 pwell
    body $w1 nwell

    set vss_gates [gates $s1 vss]
    set node_gates [concat [gates $s2 node] [gates $w2 node] [expr {$side * ($gap_middle - 1.2)}]]
    span $top(node) 0.15 $node_gates
    span $top(vout) 0.15 [concat [gates $w1 vout] [expr {$side * ($gap_middle + 1.2)}]]

    # channel pieces of this half
    set node_x [concat $dev($s1,strips) $dev($w1,strips) [expr {$side * ($gap_middle - 1.2)}]]
    span $track(node) 0.15 $node_x
    span $track(pwell) 0.15 [concat $dev($s1,strips) $dev($s2,strips) $dev($s2,outer)]
    span $track(nwell) 0.15 [concat $dev($w1,strips) $dev($w2,strips) $dev($w1,outer)]

    return [list $hole_outer $hole_top $dnwell_outer $gap_middle $vss_gates $u]
}

lassign [half -1 pwp nwp] hole_outer hole_top dnwell_outer gap_middle left_vss_gates cell_half
lassign [half 1 pwn nwn] hole_outer hole_top dnwell_outer gap_middle right_vss_gates cell_half

# deep n-well, its n-well ring and the two holes
set hole_bottom -0.5
rect dnwell [expr {-$dnwell_outer}] [expr {$hole_bottom - $ring_inside}] $dnwell_outer [expr {$hole_top + $ring_inside}]
rect nwell [expr {-$dnwell_outer - $ring_outside}] [expr {$hole_bottom - $ring_inside - $ring_outside}] \
    [expr {$dnwell_outer + $ring_outside}] [expr {$hole_top + $ring_inside + $ring_outside}]
foreach side {-1 1} {
    at [expr {$side * $hole_inner}] $hole_bottom [expr {$side * $hole_outer}] $hole_top
    erase nwell
}

# ring taps to VOUT: divider on the axis and both outer sides
set ring_taps [list 0 [expr {-$hole_outer - 0.55}] [expr {$hole_outer + 0.55}]]
foreach x $ring_taps {
    tap $x [expr {$hole_bottom + 0.2}] [expr {$hole_top - 0.2}] vout
}

# rails across both halves
span $top(vss) 0.15 [concat $left_vss_gates $right_vss_gates 0]
link 0 vss vss
span $track(vss) 0.25 [list [expr {-$gap_middle}] $gap_middle]
span $track(vout) 0.25 [list [expr {-$cell_half}] $cell_half]

# ports
port_label VOUT metal2 0 $track(vout)
port_label VSS metal2 0 $track(vss)
port_label RFPB metal2 [expr {-$gap_middle + 1.2}] $track(node)
port_label RFNB metal2 [expr {$gap_middle - 1.2}] $track(node)
port_label PWP metal2 $dev(pwp_vss,outer) $track(pwell)
port_label PWN metal2 $dev(pwn_vss,outer) $track(pwell)
port_label NWP metal2 $dev(nwp_node,outer) $track(nwell)
port_label NWN metal2 $dev(nwn_node,outer) $track(nwell)

select top cell
writeall force
quit -noprompt
