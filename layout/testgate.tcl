# testgate: one row of devices, sources and drains on a channel below, gates on two tracks above
cd build/layout
file delete -force testgate.mag
load testgate
box values 0 0 0 0

proc at {x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
}

proc rect {layer x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc vwire {layer x y1 y2 {half 0.115}} {
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc hwire {layer y x1 x2 {half 0.15}} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc port_label {name layer x y} {
    at [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name center $layer
    port make
}

# n-well read length, as in circuits/testgate.sp
set read_l 4

# channel tracks
set track_pitch 0.75
proc track_y {k} { return [expr {-1.0 - $::track_pitch * $k}] }
set test_y 8.6
set testb_y 9.3
set stack_y 3.0

# Devices are not abutted, because rings of unequal height put their contacts too close
# where they overlap. A strip of local interconnect joins the bottom ring segments
# instead. Gates are contacted at the top only.
set gap 0.5
proc mos {name type w l xleft {body 0}} {
    global dev gap
    set hx [expr {0.715 + $l / 2.0}]
    if {$type eq "n"} {
        set hy [expr {0.63 + $w / 2.0}]
        set inset 0.155
        set pad 0.12
    } else {
        set hy [expr {0.655 + $w / 2.0}]
        set inset 0.18
        set pad 0.14
    }
    at $xleft 0 $xleft 0
    magic::gencell sky130::sky130_fd_pr__${type}fet_01v8 $name w $w l $l nf 1 guard 1 botc 0 viagl [expr {$body ? 100 : 0}]
    set cx [expr {$xleft + $hx}]
    set cy $hy
    set dev($name,cx) $cx
    set dev($name,dx) [expr {$l / 2.0 + 0.145}]
    set dev($name,sdbot) [expr {$cy - $w / 2.0 - $inset}]
    set dev($name,gate) [expr {$cy + $w / 2.0 + $pad}]
    set dev($name,guard) $xleft
    set dev($name,bodybot) [expr {$cy - $hy + 0.025}]
    return [expr {$xleft + 2.0 * $hx + $gap}]
}

proc ring_strip {x1 x2} {
    rect locali $x1 -0.085 $x2 0.085
}

# source or drain strip (side -1 left, +1 right) down to a channel track
proc sd {name side k} {
    global dev
    set x [expr {$dev($name,cx) + $side * $dev($name,dx)}]
    set y [track_y $k]
    vwire metal1 $x [expr {$dev($name,sdbot) + 0.1}] [expr {$y - 0.16}]
    via1 $x $y
    return $x
}

# ring metal on the left of a device down to a channel track
proc body {name k} {
    global dev
    set x $dev($name,guard)
    set y [track_y $k]
    vwire metal1 $x [expr {$dev($name,bodybot) + 0.1}] [expr {$y - 0.16}]
    via1 $x $y
    return $x
}

# gate up to a top track
proc gate {name y} {
    global dev
    set x $dev($name,cx)
    vwire metal1 $x $dev($name,gate) [expr {$y + 0.16}]
    via1 $x $y
    return $x
}

# gate up over the device, then down on metal3 to a channel track
proc gate_down {name k} {
    global dev stack_y
    set x $dev($name,cx)
    set y [track_y $k]
    vwire metal1 $x $dev($name,gate) [expr {$stack_y + 0.16}]
    via1 $x $stack_y
    vwire metal2 $x $stack_y [expr {$stack_y + 0.5}] 0.16
    via2 $x [expr {$stack_y + 0.5}]
    vwire metal3 $x [expr {$stack_y + 0.5}] $y 0.15
    via2 $x $y
    return $x
}

# NWN and NWP wells
set x 0.0
set x [mos xtpnn p 0.42 $read_l $x 1]
set x [mos xgpnn p 1 0.15 $x]
rect nwell -0.265 -0.265 [expr {$x - $gap + 0.265}] 2.575
ring_strip 0 [expr {$x - $gap}]
set x [expr {$x + 1.5}]
set nwp_left $x
set x [mos xtpnp p 0.42 $read_l $x 1]
set x [mos xgpnp p 1 0.15 $x]
rect nwell [expr {$nwp_left - 0.265}] -0.265 [expr {$x - $gap + 0.265}] 2.575
ring_strip $nwp_left [expr {$x - $gap}]

# substrate NMOS, body at VSS
set x [expr {$x + 0.7}]
set sub_left $x
set x [mos xgnnn n 0.42 0.5 $x 1]
set x [mos xgnnp n 0.42 0.5 $x]
set x [mos xbn n 0.42 0.5 $x 1]
set x [mos xrn n 1 0.15 $x]

# load gate, eight fingers each, strapped by two metal2 bars over both devices
set pitch 0.48
at $x 0 $x 0
magic::gencell sky130::sky130_fd_pr__nfet_01v8 xln w 3 l 0.15 nf 8 guard 1
set xln_cx [expr {$x + 2.49}]
set x [expr {$x + 4.98}]
ring_strip $sub_left $x
set xln_gate [expr {$x + 0.5}]
set x [expr {$x + 2.0}]
set vout_left $x
set xlp_gate [expr {$x - 0.5}]
at $x 0 $x 0
magic::gencell sky130::sky130_fd_pr__pfet_01v8 xlp w 6 l 0.15 nf 8 guard 1
set xlp_cx [expr {$x + 2.49}]
set x [expr {$x + 4.98 + $gap}]

# VOUT n-well PMOS
set x [mos xrp p 1 0.15 $x 1]
set x [mos xbp p 0.42 0.5 $x]
set x [mos xgpp p 1 0.15 $x]
set x [mos xtpp p 0.42 0.15 $x]
set x [mos xgpn p 1 0.15 $x]
set x [mos xtpn p 0.42 0.15 $x]
set vout_right [expr {$x - $gap}]
ring_strip $vout_left $vout_right

# Isolated p-wells: one deep n-well at VOUT, its n-well ring and a divider, and a
# hole in the n-well for each pocket. The pocket's p-well is not drawn, because the
# GDS has no p-well layer and Magic grows it back under the taps and diffusion.
set dnw_left [expr {$vout_right + 1.0}]
set hole1_left [expr {$dnw_left + 1.1}]
set x [expr {$hole1_left + 0.5}]
set x [mos xgnp n 0.42 1 $x 1]
set x [mos xtnp n 1 0.15 $x]
ring_strip [expr {$hole1_left + 0.5}] [expr {$x - $gap}]
set hole1_right $x
set hole2_left [expr {$hole1_right + 2.0}]
set x [expr {$hole2_left + 0.5}]
set x [mos xgnn n 0.42 1 $x 1]
set x [mos xtnn n 1 0.15 $x]
ring_strip [expr {$hole2_left + 0.5}] [expr {$x - $gap}]
set hole2_right $x
set dnw_right [expr {$hole2_right + 1.1}]
set hole_bottom -0.5
set hole_top [expr {2.26 + 0.5}]
rect dnwell $dnw_left [expr {$hole_bottom - 1.1}] $dnw_right [expr {$hole_top + 1.1}]
rect nwell [expr {$vout_left - 0.265}] -0.265 [expr {$dnw_left + 0.1}] 7.925
rect nwell [expr {$dnw_left - 0.5}] [expr {$hole_bottom - 1.6}] [expr {$dnw_right + 0.5}] [expr {$hole_top + 1.6}]
at $hole1_left $hole_bottom $hole1_right $hole_top
erase nwell
at $hole2_left $hole_bottom $hole2_right $hole_top
erase nwell

# n-taps in the divider and the right side of the ring, down to VOUT
set ring_taps [list [expr {($hole1_right + $hole2_left) / 2.0}] [expr {$hole2_right + 0.55}]]
foreach tx $ring_taps {
    set y1 [expr {$hole_bottom + 0.2}]
    set y2 [expr {$hole_top - 0.2}]
    rect nsubdiff [expr {$tx - 0.085}] $y1 [expr {$tx + 0.085}] $y2
    rect nsubdiffcont [expr {$tx - 0.085}] [expr {$y1 + 0.2}] [expr {$tx + 0.085}] [expr {$y2 - 0.2}]
    rect locali [expr {$tx - 0.085}] $y1 [expr {$tx + 0.085}] $y2
    rect viali [expr {$tx - 0.085}] [expr {$y1 + 0.3}] [expr {$tx + 0.085}] [expr {$y2 - 0.3}]
    vwire metal1 $tx [expr {[track_y 0] - 0.16}] [expr {$y2 - 0.24}]
    via1 $tx [track_y 0]
}

# load gate wiring, from the generator's centre and gate pad rows of each device
set y_gn_bot [expr {(1.5 + 0.785) - (1.5 + 0.275)}]
set y_gn_top [expr {(1.5 + 0.785) + (1.5 + 0.275)}]
set y_gp_bot [expr {(3.0 + 0.83) - (3.0 + 0.32)}]
set y_gp_top [expr {(3.0 + 0.83) + (3.0 + 0.32)}]
vwire metal1 $xln_gate $y_gn_bot $test_y 0.15
hwire metal1 $y_gn_bot [expr {$xln_cx - 1.825}] [expr {$xln_gate + 0.15}] 0.115
hwire metal1 $y_gn_top [expr {$xln_cx - 1.345}] [expr {$xln_gate + 0.15}] 0.115
via1 $xln_gate $test_y
vwire metal1 $xlp_gate $y_gp_bot $testb_y 0.15
hwire metal1 $y_gp_bot [expr {$xlp_gate - 0.15}] [expr {$xlp_cx + 1.825}] 0.115
hwire metal1 $y_gp_top [expr {$xlp_gate - 0.15}] [expr {$xlp_cx + 1.825}] 0.115
via1 $xlp_gate $testb_y

set bar_left [expr {$xln_cx - 2.035 - 0.2}]
set bar_right [expr {$xlp_cx + 2.49 + 0.2}]
set vout_bar_top 2.1
set tload_bar [list 2.5 3.7]
rect metal2 $bar_left [expr {[track_y 0] - 0.25}] $bar_right $vout_bar_top
rect metal2 $bar_left [lindex $tload_bar 0] [expr {$bar_right - 0.4}] [lindex $tload_bar 1]
foreach cx [list $xln_cx $xlp_cx] {
    for {set i 0} {$i <= 8} {incr i} {
        set sx [expr {$cx + ($i - 4) * $pitch}]
        if {$i % 2 == 0} {
            via1 $sx 1.2
            via1 $sx 1.7
        } else {
            via1 $sx 2.85
            via1 $sx 3.35
        }
    }
}

# channel, track by track
proc span {k half args} {
    set xs [lsort -real $args]
    hwire metal2 [track_y $k] [expr {[lindex $xs 0] - 0.3}] [expr {[lindex $xs end] + 0.3}] $half
}

# NWN side
span 0 0.15 [body xtpnn 0] [sd xtpnn -1 0] [sd xgpnn -1 0]
span 1 0.15 [sd xtpnn 1 1]
span 2 0.15 [gate_down xtpnn 2] [sd xgpnn 1 2] [sd xgnnn 1 2]

# NWP side
span 3 0.15 [body xtpnp 3] [sd xtpnp -1 3] [sd xgpnp -1 3]
span 4 0.15 [sd xtpnp 1 4]
span 5 0.15 [gate_down xtpnp 5] [sd xgpnp 1 5] [sd xgnnp 1 5]

# VSS
span 6 0.25 [body xgnnn 6] [sd xgnnn -1 6] [sd xgnnp -1 6] [sd xbn -1 6] [body xbn 6]

# VOUT, TEST inverter output and the VOUT read
set vout_x [list [sd xrn -1 0] [body xrp 0] [sd xrp 1 0] [sd xbp 1 0] [sd xgpp -1 0] [sd xgpn -1 0]]
span 0 0.25 {*}$vout_x {*}$ring_taps $bar_left
set testb_link [expr {round(($dev(xrp,cx) + $dev(xbp,cx)) * 100) / 200.0}]
span 1 0.15 [sd xbn 1 1] [sd xbp -1 1] $testb_link
span 2 0.15 [sd xrn 1 2] [sd xrp -1 2]

# PWP
span 3 0.15 [sd xgpp 1 3] [sd xgnp 1 3] [gate_down xtnp 3]
span 4 0.15 [sd xtpp -1 4] [sd xtnp 1 4]
span 5 0.15 [sd xtpp 1 5] [sd xgnp -1 5] [body xgnp 5] [sd xtnp -1 5]

# PWN
span 6 0.15 [sd xgpn 1 6] [sd xgnn 1 6] [gate_down xtnn 6]
span 7 0.15 [sd xtpn -1 7] [sd xtnn 1 7]
span 8 0.15 [sd xtpn 1 8] [sd xgnn -1 8] [body xgnn 8] [sd xtnn -1 8]

# gate tracks
set test_x [list $xln_gate]
foreach name {xgpnn xgpnp xgnnn xgnnp xbn xrn xbp} {
    lappend test_x [gate $name $test_y]
}
set test_x [lsort -real $test_x]
hwire metal2 $test_y [expr {[lindex $test_x 0] - 0.3}] [expr {[lindex $test_x end] + 0.3}]

set testb_x [list $xlp_gate $testb_link]
foreach name {xrp xgpp xtpp xgpn xtpn xgnp xgnn} {
    lappend testb_x [gate $name $testb_y]
}
set testb_x [lsort -real $testb_x]
hwire metal2 $testb_y [expr {[lindex $testb_x 0] - 0.3}] [expr {[lindex $testb_x end] + 0.3}]
via2 $testb_link $testb_y
vwire metal3 $testb_link $testb_y [track_y 1] 0.15
via2 $testb_link [track_y 1]

# ports
port_label TEST metal2 [expr {[lindex $test_x 0] - 0.1}] $test_y
port_label VOUT metal2 [expr {$bar_left + 0.3}] 0.5
port_label VSS metal2 [expr {$dev(xgnnn,guard)}] [track_y 6]
port_label PWP metal2 [expr {$dev(xgnp,guard)}] [track_y 5]
port_label PWN metal2 [expr {$dev(xgnn,guard)}] [track_y 8]
port_label NWP metal2 [expr {$dev(xtpnp,guard)}] [track_y 3]
port_label NWN metal2 [expr {$dev(xtpnn,guard)}] [track_y 0]
port_label TLOAD metal2 [expr {$bar_left + 0.3}] 3.1
port_label TB_PWP metal2 [expr {$dev(xtnp,cx) + $dev(xtnp,dx)}] [track_y 4]
port_label TB_PWN metal2 [expr {$dev(xtnn,cx) + $dev(xtnn,dx)}] [track_y 7]
port_label TB_NWP metal2 [expr {$dev(xtpnp,cx) + $dev(xtpnp,dx)}] [track_y 4]
port_label TB_NWN metal2 [expr {$dev(xtpnn,cx) + $dev(xtpnn,dx)}] [track_y 1]
port_label TB_VOUT metal2 [expr {$dev(xrn,cx) + $dev(xrn,dx)}] [track_y 2]

select top cell
writeall force
quit -noprompt
