# lna_mirror layout: M3 row and M4 in one p-tap ring, R_bias below, C_bias beside

source [file join [file dirname [info script]] draw.tcl]

begin_cell lna_mirror

# Floorplan. The nbias riser of the transistor block, 6.9 um left of M3's
# centre, lands on the left terminal of R_bias, 44 um left of its centre.
set res_x 45.855
set res_y 1.12
set block_x [expr {$res_x - 44.0 + 6.9}]
set block_y 5.215
set cap_x 44.4
set cap_y 14.57
set top_y [expr {$cap_y + 11.93}]
set m4_x 8.4

# Block frame, about the centre of M3
proc block_rect {layer x1 y1 x2 y2} {
    global block_x block_y
    rect $layer [expr {$block_x + $x1}] [expr {$block_y + $y1}] [expr {$block_x + $x2}] [expr {$block_y + $y2}]
}

# One via1 cut on a 0.23 um diffusion column. Metal1 is widened to the via's
# 0.26 um over its whole enclosure, since the kit wants 0.085 um on both ends
# of one axis across the full width of the cut.
proc column_via {x y} {
    block_rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    block_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc column_x {k} {
    return [expr {-6.24 + 0.48 * $k}]
}

# Passives
kit_device R_bias sky130_fd_pr__res_high_po_0p69 $res_x $res_y w 0.69 l 86 orient 90
kit_device C_bias sky130_fd_pr__cap_mim_m3_1 $cap_x $cap_y w 22 l 22 nx 1 ny 2 orient 90

# Transistors and their ring
kit_device M3 sky130_fd_pr__nfet_01v8 $block_x $block_y w 1 l 0.15 nf 26 guard 0
kit_device M4 sky130_fd_pr__nfet_01v8 [expr {$block_x + $m4_x}] $block_y w 2 l 0.15 nf 4 guard 0
tap_ring [expr {$block_x - 7.7}] [expr {$block_y - 2.3}] [expr {$block_x + 10.8}] [expr {$block_y + 2.3}] 0.4

# M3 columns: 0 and 26 belong to the dummies, odd ones are the source (vss)
# and even ones the drain (replica)
for {set k 0} {$k <= 26} {incr k} {
    if {$k % 2 == 1 || $k == 0 || $k == 26} {
        column_via [column_x $k] -0.25
    } else {
        column_via [column_x $k] 0.25
    }
}
block_rect metal2 -6.4 -0.38 6.4 -0.12

# Replica strap on to the sources of M4 (its columns 0, 2 and 4)
foreach dx {-0.96 0 0.96} {
    column_via [expr {$m4_x + $dx}] 0.25
}
block_rect metal2 -5.44 0.12 [expr {$m4_x + 1.12}] 0.38

# The generator puts the poly contact of finger 0 below the row and that of
# finger 25 above it, so the left dummy is tied at the bottom and the right one
# at the top. Each tie joins the dummy's gate, its outer column and the row's
# end column, and runs on to the ring.
block_rect metal1 -6.37 -0.89 -5.63 -0.09
block_rect metal1 -6.2 -1.95 -5.8 -0.89
block_rect metal1 5.645 0.45 6.355 0.89
block_rect metal1 5.8 0.89 6.2 1.95

# M3 gates (nbias): fingers 1 to 23 odd above the row, 2 to 24 even below
block_rect metal1 -7.03 0.66 5.185 0.89
block_rect metal1 -5.185 -0.89 6.88 -0.66

# nbias riser at the left end of the row, from R_bias up to C_bias's stack
block_rect metal2 -7.03 [expr {$res_y - $block_y - 0.16}] -6.77 1.8
column_via -6.9 0.775
via_stack [expr {$block_x - 7.15}] [expr {$block_y + 1.3}] [expr {$block_x - 6.65}] [expr {$block_y + 1.8}] 2 4
column_via -6.9 [expr {$res_y - $block_y}]

# The lower gate strap reaches metal2 through a pad hung below it. A via on
# the strap itself would come too close to the 1 um columns.
block_rect metal1 -5.2 -1.3 -4.88 -0.66
column_via -5.04 -1.07
block_rect metal2 -7.03 -1.2 -4.88 -0.94

# Drain of M4 (its columns 1 and 3) to the lower gate strap
column_via 6.75 -0.775
foreach dx {-0.48 0.48} {
    column_via [expr {$m4_x + $dx}] -0.775
}
block_rect metal2 6.59 -0.905 [expr {$m4_x + 0.64}] -0.645

# M4 gate (vdd), up to the top edge
block_rect metal1 [expr {$m4_x - 0.865}] -1.39 [expr {$m4_x + 1.65}] -1.16
block_rect metal1 [expr {$m4_x - 0.385}] 1.16 [expr {$m4_x + 1.65}] 1.39
block_rect metal1 [expr {$m4_x + 1.35}] -1.39 [expr {$m4_x + 1.65}] 1.39
column_via [expr {$m4_x + 1.5}] 0
block_rect metal2 [expr {$m4_x + 1.37}] -0.16 [expr {$m4_x + 1.63}] [expr {$top_y - $block_y}]

# nbias on metal4 to the top plate of C_bias
set plate_y [expr {$cap_y + 0.47}]
rect metal4 [expr {$block_x - 7.15}] [expr {$block_y + 1.3}] [expr {$block_x - 6.65}] [expr {$plate_y + 0.52}]
rect metal4 [expr {$block_x - 7.15}] $plate_y [expr {$cap_x - 23.3}] [expr {$plate_y + 0.52}]

# Bottom plate of C_bias to the ring
block_rect metal1 10.7 -1.5 11.5 -1.0
via_stack [expr {$block_x + 11.0}] [expr {$block_y - 1.5}] [expr {$block_x + 11.5}] [expr {$block_y - 1.0}] 1 3
rect metal3 [expr {$block_x + 11.0}] [expr {$block_y - 1.5}] [expr {$cap_x - 22.9}] [expr {$block_y - 1.0}]

# Guard ring of R_bias to the ring
block_rect locali -3.0 [expr {$res_y - $block_y + 0.9}] -2.6 -2.2

# Ports in the schematic's order
set gate_x [expr {$res_x + 44.0}]
pin nbias metal2 1 [expr {$block_x - 7.03}] [expr {$block_y - 2.8}] [expr {$block_x - 6.77}] [expr {$block_y - 2.4}]
pin gate metal1 2 [expr {$gate_x - 0.5}] [expr {$res_y - 0.2}] [expr {$gate_x + 0.5}] [expr {$res_y + 0.2}]
pin vdd metal2 3 [expr {$block_x + $m4_x + 1.37}] [expr {$top_y - 0.4}] [expr {$block_x + $m4_x + 1.63}] $top_y
pin vss metal1 4 [expr {$block_x - 1.0}] [expr {$block_y - 2.25}] [expr {$block_x + 1.0}] [expr {$block_y - 1.95}]

finish_cell lna_mirror
