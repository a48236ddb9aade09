# tload: test-mode load from the kit's res_high_po generator, ports on metal2
cd build/layout

# start from an empty cell, since load would otherwise open an old tload.mag and draw over it
file delete -force tload.mag
load tload -silent
units internal
snap internal

# size, as in circuits/tload.sp
set res_w 5.73
set res_l 34.0

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# The generator draws the device centred on its own origin, so it is moved to put
# that origin at (x, y).
proc place {name x y} {
    select cell $name
    set def [instance list celldef $name]
    delete
    getcell $def child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify $name
    select clear
}

# device, bottom guard ring strip contacted to metal1
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_5p73 xr w $res_w l $res_l guard 1 viagb 100
place xr 0 0

# end pads, as the generator draws them
set pad_x [expr {$res_w / 2.0 - 0.02}]
set pad_in [expr {$res_l / 2.0 - 0.025}]
set pad_out [expr {$res_l / 2.0 + 2.02}]

# guard ring to the VSS pad
rect metal1 [expr {-$pad_x}] [expr {-$pad_out - 0.7}] $pad_x [expr {-$pad_out + 0.1}]

# metal2 plates over both pads, a via1 array under each
foreach side {1 -1} {
    set y1 [expr {$side * $pad_in}]
    set y2 [expr {$side * $pad_out}]
    set lo [expr {min($y1, $y2)}]
    set hi [expr {max($y1, $y2)}]
    rect metal1 [expr {-$pad_x}] $lo $pad_x $hi
    rect metal2 [expr {-$pad_x}] $lo $pad_x $hi
    rect via1 [expr {-$pad_x + 0.15}] [expr {$lo + 0.15}] [expr {$pad_x - 0.15}] [expr {$hi - 0.15}]
}

# ports
rect metal2 -0.5 [expr {$pad_in + 0.5}] 0.5 [expr {$pad_out - 0.5}]
label TLOAD center metal2
port make
rect metal2 -0.5 [expr {-$pad_out + 0.5}] 0.5 [expr {-$pad_in - 0.5}]
label VSS center metal2
port make

select top cell
drc catchup
puts "DRC count: [drc list count total]"
writeall force
quit -noprompt
