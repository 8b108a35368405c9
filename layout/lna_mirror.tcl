# lna_mirror layout: M3 with end dummies and M4 in one p-tap ring, R_bias below, C_bias beside

# Rename the start-up cell instead of loading a new one, so that writeall finds no
# unnamed cell to save.
snap internal
cellname rename (UNNAMED) lna_mirror

set origin {0 0}

proc um {value} {
    return [expr {int(round($value / 0.005))}]
}

proc rect {layer x1 y1 x2 y2} {
    lassign $::origin ox oy
    box values [expr {$x1 + $ox}]um [expr {$y1 + $oy}]um [expr {$x2 + $ox}]um [expr {$y2 + $oy}]um
    paint $layer
}

# Vias centred on (x, y), with the metal surrounds of the kit's via generators
proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect m3 [expr {$x - 0.21}] [expr {$y - 0.16}] [expr {$x + 0.21}] [expr {$y + 0.16}]
}

# Kit device with its own origin placed at (x, y) of the current frame
proc device {name type x y orient args} {
    lassign $::origin ox oy
    box 0 0 0 0
    magic::gencell sky130::$type $name {*}$args
    set cell [instance list celldef $name]
    select cell $name
    delete
    getcell $cell $orient child 0 0 parent [um [expr {$x + $ox}]] [um [expr {$y + $oy}]]
    identify $name
    select clear
}

# P-tap ring on the centre line x1 y1 x2 y2, with contacts kept clear of the corners
proc tap_ring {x1 y1 x2 y2} {
    foreach {layer half} {psd 0.085 li 0.085 m1 0.115} {
        rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y1 + $half}]
        rect $layer [expr {$x1 - $half}] [expr {$y2 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
        rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x1 + $half}] [expr {$y2 + $half}]
        rect $layer [expr {$x2 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
    }
    foreach layer {psc mcon} {
        rect $layer [expr {$x1 + 0.3}] [expr {$y1 - 0.085}] [expr {$x2 - 0.3}] [expr {$y1 + 0.085}]
        rect $layer [expr {$x1 + 0.3}] [expr {$y2 - 0.085}] [expr {$x2 - 0.3}] [expr {$y2 + 0.085}]
        rect $layer [expr {$x1 - 0.085}] [expr {$y1 + 0.3}] [expr {$x1 + 0.085}] [expr {$y2 - 0.3}]
        rect $layer [expr {$x2 - 0.085}] [expr {$y1 + 0.3}] [expr {$x2 + 0.085}] [expr {$y2 - 0.3}]
    }
}

proc pin {name layer index x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# Floorplan. The nbias riser at x = -3.87 in the transistor block lands on the
# left terminal of R_bias, 44 um left of its centre.
set res_x 45.855
set res_y 1.12
set block_x [expr {$res_x - 44.0 + 3.87}]
set block_y 5.12
set cap_x 38.455
set cap_y 14.57
set top_y [expr {$cap_y + 11.93}]

# Passives
device R_bias sky130_fd_pr__res_high_po_0p69 $res_x $res_y 90 w 0.69 l 86
device C_bias sky130_fd_pr__cap_mim_m3_1 $cap_x $cap_y 90 w 22 l 22 nx 1 ny 2

# Transistor block, drawn about the centre of M3. A dummy with one gate contact
# is centred on its bounding box, so it is shifted by 0.155 to line up with M3.
set origin [list $block_x $block_y]
device M3 sky130_fd_pr__nfet_01v8 0 0 0 w 2 l 0.15 nf 12 guard 0
device dummy_left sky130_fd_pr__nfet_01v8 -3.10 0.155 0 w 2 l 0.15 nf 1 guard 0 topc 1 botc 0
device dummy_right sky130_fd_pr__nfet_01v8 3.10 -0.155 0 w 2 l 0.15 nf 1 guard 0 topc 0 botc 1
device M4 sky130_fd_pr__nfet_01v8 5.1 0 0 w 2 l 0.15 nf 4 guard 0
tap_ring -4.7 -2.5 7.3 2.5

# M3 sources and drains
for {set k 0} {$k <= 12} {incr k} {
    set x [expr {-2.88 + 0.48 * $k}]
    if {$k % 2 == 0} {
        via1 $x -0.6
    } else {
        via1 $x 0.6
    }
}
rect m2 -3.01 -0.78 3.01 -0.42
rect m2 -2.53 0.42 5.71 0.78
via1 4.62 0.6
via1 5.58 0.6

# Dummies tied to the ring
rect m1 -3.435 0.9 -2.765 2.5
rect m1 2.765 -2.5 3.435 -0.9

# Gate rows of M3 and the drain of M4 (nbias)
rect m1 -2.305 1.16 4.255 1.39
rect m1 4.025 0.9 4.255 1.39
rect m1 -4.05 -1.39 2.305 -1.16
via1 -3.87 -1.52
via1 -2.16 1.83
rect m1 -2.305 1.16 -2.015 1.96
rect m2 -4.0 [expr {$res_y - $block_y - 0.18}] -3.74 2.01
rect m2 -4.0 1.65 -2.03 2.01
via1 -3.87 [expr {$res_y - $block_y}]
foreach x {4.14 5.1 6.06} {
    via1 $x 0
}
rect m2 4.01 -0.18 6.19 0.18

# M4 gate (vdd)
rect m1 4.715 1.16 6.75 1.39
rect m1 4.235 -1.39 6.75 -1.16
rect m1 6.45 -1.39 6.75 1.39
via1 6.6 0
rect m2 6.47 -0.18 6.73 [expr {$top_y - $block_y}]

# nbias up to the top plate of C_bias
rect m2 4.72 -0.55 5.0 0
via2 4.86 -0.55
rect m3 4.71 -0.55 5.01 3.3
via3 4.86 3.3
set origin {0 0}
set plate_y [expr {$cap_y + 0.47}]
set stub_x [expr {$cap_x - 23.5}]
rect m4 [expr {$block_x + 4.6}] [expr {$block_y + 3.14}] [expr {$block_x + 5.12}] [expr {$plate_y + 0.52}]
rect m4 [expr {$block_x + 4.6}] $plate_y $stub_x [expr {$plate_y + 0.52}]

# Bottom plate of C_bias and the ring of R_bias to vss
set origin [list $block_x $block_y]
via1 7.3 -1.2
rect m2 7.17 -2.22 7.43 -1.02
via2 7.3 -2.08
set origin {0 0}
rect m3 [expr {$block_x + 7.08}] [expr {$cap_y - 11.93}] [expr {$cap_x - 22.9}] [expr {$cap_y - 11.13}]
rect li [expr {$block_x + 1.0}] [expr {$res_y + 0.9}] [expr {$block_x + 1.4}] [expr {$block_y - 2.5}]

# Ports in the schematic's order
set gate_x [expr {$res_x + 44.0}]
pin nbias m2 1 [expr {$block_x - 4.0}] [expr {$block_y - 2.9}] [expr {$block_x - 3.74}] [expr {$block_y - 2.7}]
pin gate m1 2 [expr {$gate_x - 0.5}] [expr {$res_y - 0.2}] [expr {$gate_x + 0.5}] [expr {$res_y + 0.2}]
pin vdd m2 3 [expr {$block_x + 6.47}] [expr {$top_y - 0.4}] [expr {$block_x + 6.73}] $top_y
pin vss m1 4 $block_x [expr {$block_y - 2.6}] [expr {$block_x + 1.0}] [expr {$block_y - 2.4}]

select clear
save lna_mirror
writeall force
gds write ../lna_mirror.gds
quit -noprompt
