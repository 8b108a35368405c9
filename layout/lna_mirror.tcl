# lna_mirror layout: M3 row and M4 in one p-tap ring, R_bias below, C_bias beside, cascode divider at the right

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
set m4_x 8.4

# Divider floorplan. The generated 0.35 x 19 um segment is 23.16 um long
# from head to head, and its heads are metal1 from 9.445 to 11.55 um off
# its centre. The kit's own pitch for resistor arrays is kept, its ring sits
# just clear of the guard ring of R_bias, and every head is 0.48 um from the
# ring's diffusion.
set divider_pitch 0.83
set divider_count 22
set divider_half 11.58
set head_inner 9.445
set head_outer 11.55
set divider_ring_left 68.5
set divider_ring_bottom 2.4
set divider_tap 0.4
set divider_x0 [expr {$divider_ring_left + $divider_tap + 0.48 + 0.175}]
set divider_y [expr {$divider_ring_bottom + $divider_tap + 0.48 + $divider_half}]
set divider_ring_right [expr {$divider_x0 + ($divider_count - 1) * $divider_pitch + 0.175 + 0.48 + $divider_tap}]
set divider_ring_top [expr {$divider_y + $divider_half + 0.48 + $divider_tap}]
set top_y $divider_ring_top

# The cascode track runs at the height of the divider's bottom heads, clear
# of the via stack under the bottom plate of C_bias
set cascode_y 4.6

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

# M4 gate (cascode), up to the top edge
block_rect metal1 [expr {$m4_x - 0.865}] -1.39 [expr {$m4_x + 1.65}] -1.16
block_rect metal1 [expr {$m4_x - 0.385}] 1.16 [expr {$m4_x + 1.65}] 1.39
block_rect metal1 [expr {$m4_x + 1.35}] -1.39 [expr {$m4_x + 1.65}] 1.39
column_via [expr {$m4_x + 1.5}] 0
block_rect metal2 [expr {$m4_x + 1.37}] [expr {$cascode_y - $block_y}] [expr {$m4_x + 1.63}] [expr {$top_y - $block_y}]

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

# Divider: R_top0 to R_top2 from vdd down to cascode, R_bottom0 to
# R_bottom16 on to vss, with a dummy at each end of the row
proc divider_x {index} {
    global divider_x0 divider_pitch
    return [expr {$divider_x0 + $index * $divider_pitch}]
}

set divider_names [list R_dummy0 R_top0 R_top1 R_top2]
for {set k 0} {$k <= 16} {incr k} {
    lappend divider_names R_bottom$k
}
lappend divider_names R_dummy1
for {set index 0} {$index < $divider_count} {incr index} {
    kit_device [lindex $divider_names $index] sky130_fd_pr__res_high_po_0p35 [divider_x $index] $divider_y w 0.35 l 19 guard 0
}
tap_ring $divider_ring_left $divider_ring_bottom $divider_ring_right $divider_ring_top $divider_tap

# Head metal1 of one end, from column first to column last widened to a strap
proc divider_strap {first last end} {
    global divider_y head_inner head_outer
    set sign [expr {$end eq "top" ? 1 : -1}]
    rect metal1 [expr {[divider_x $first] - 0.125}] [expr {$divider_y + $sign * $head_inner}] \
        [expr {[divider_x $last] + 0.125}] [expr {$divider_y + $sign * $head_outer}]
}

# Series joins, alternating bottom and top so every segment stays the same way up
for {set index 1} {$index < 20} {incr index} {
    divider_strap $index [expr {$index + 1}] [expr {$index % 2 == 1 ? "bottom" : "top"}]
}

# Dummies and the vss end of R_bottom16 on to the ring
set left_inner [expr {$divider_ring_left + $divider_tap}]
set right_inner [expr {$divider_ring_right - $divider_tap}]
foreach sign {1 -1} {
    set y1 [expr {$divider_y + $sign * $head_inner}]
    set y2 [expr {$divider_y + $sign * $head_outer}]
    rect metal1 $left_inner $y1 [divider_x 0] $y2
    rect metal1 [divider_x 21] $y1 $right_inner $y2
}
divider_strap 20 21 top

# Ring to the guard ring of R_bias, which joins the transistors' ring
foreach x [list [expr {$divider_ring_left + 0.5}] [expr {$divider_ring_right - 1.0}]] {
    rect locali $x 2.0 [expr {$x + 0.5}] [expr {$divider_ring_bottom + $divider_tap}]
}

# One via1 with its metal1 and metal2, outside the block frame
proc via1_at {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# cascode from the bottom join of R_top2 and R_bottom0 under C_bias to the M4 riser
set cascode_x [expr {([divider_x 3] + [divider_x 4]) / 2.0}]
via1_at $cascode_x [expr {$cascode_y + 0.13}]
rect metal2 [expr {$block_x + $m4_x + 1.37}] $cascode_y [expr {$cascode_x + 0.2}] [expr {$cascode_y + 0.26}]

# vdd leaves the top head of R_top0 on metal2 over the ring
set vdd_x [divider_x 1]
via1_at $vdd_x [expr {$divider_y + $head_outer - 0.25}]
rect metal2 [expr {$vdd_x - 0.13}] [expr {$divider_y + $head_outer - 0.41}] [expr {$vdd_x + 0.13}] $top_y

# Ports in the schematic's order
set gate_x [expr {$res_x + 44.0}]
pin nbias metal2 1 [expr {$block_x - 7.03}] [expr {$block_y - 2.8}] [expr {$block_x - 6.77}] [expr {$block_y - 2.4}]
pin gate metal1 2 [expr {$gate_x - 0.5}] [expr {$res_y - 0.2}] [expr {$gate_x + 0.5}] [expr {$res_y + 0.2}]
pin cascode metal2 3 [expr {$block_x + $m4_x + 1.37}] [expr {$top_y - 0.4}] [expr {$block_x + $m4_x + 1.63}] $top_y
pin vdd metal2 4 [expr {$vdd_x - 0.13}] [expr {$top_y - 0.4}] [expr {$vdd_x + 0.13}] $top_y
pin vss metal1 5 [expr {$block_x - 1.0}] [expr {$block_y - 2.25}] [expr {$block_x + 1.0}] [expr {$block_y - 1.95}]

finish_cell lna_mirror
