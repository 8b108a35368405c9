# lna_core layout: inductively degenerated nfet_01v8 cascode with its MIMs and feed resistors

source [file join [file dirname [info script]] draw.tcl]

# Device sizes
set cin_size 28
set cex_size 5.8
set c3_size 20
set cs_size 19
set cp_size 14
set cdec_size 30
set cdec_count 23
set cdec_columns 6
set r1_width 1.41
set r1_length 4.3
set rdamp_width 2.85
set rdamp_length 3.5
set m1_rows 10

# M1 row: fingers 1 to 24 are M1, fingers 0 and 25 are dummies. Diffusion
# column j sits at -6.24 + 0.48 j from the row centre; odd fingers take their
# poly contact above the row, even ones below.
set row_parameters {w 1 l 0.15 nf 26 guard 0}
set row_pitch 3.52

begin_cell lna_core

# MIM unit outlines about the unit's centre: bottom plate, top plate contact
# and the kit's bottom-plate via3 column, which is on the right unless the
# unit is mirrored
proc mirror_span {centre left right mirrored} {
    if {$mirrored} {
        return [list [expr {$centre - $right}] [expr {$centre - $left}]]
    }
    return [list [expr {$centre + $left}] [expr {$centre + $right}]]
}

proc mim_plate {size x y} {
    set hx [expr {$size / 2.0 + 0.93}]
    set hy [expr {$size / 2.0 + 0.2}]
    return [list [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]]
}

proc mim_top {size x y {mirrored 0}} {
    set h [expr {$size / 2.0}]
    lassign [mirror_span $x [expr {-$h - 0.53}] [expr {$h - 0.93}] $mirrored] left right
    return [list $left [expr {$y - $h + 0.2}] $right [expr {$y + $h - 0.2}]]
}

proc mim_strip {size x y {mirrored 0}} {
    set h [expr {$size / 2.0}]
    lassign [mirror_span $x [expr {$h + 0.43}] [expr {$h + 0.91}] $mirrored] left right
    return [list $left [expr {$y - $h - 0.14}] $right [expr {$y + $h + 0.14}]]
}

# Top plates of a column are joined on metal4 across the gap between units,
# where via4 can land: Magic refuses via4 stacked on the MIM contact.
proc mim_bridge {size x y pitch} {
    lassign [mim_top $size $x $y] left bottom right top
    set next [expr {$bottom + $pitch}]
    rect metal4 [expr {$left + 1.0}] [expr {$top - 0.3}] [expr {$right - 1.0}] [expr {$next + 0.3}]
    rect via4 [expr {$left + 1.2}] [expr {$top + 0.25}] [expr {$right - 1.2}] [expr {$next - 0.25}]
}

# A mirrored unit and a plain one side by side put their top plates face to
# face, 2 um apart; returns the gap between the top plates
proc mim_pair {name size left y} {
    set hx [expr {$size / 2.0 + 0.93}]
    set first [expr {$left + $hx}]
    set second [expr {$first + 2 * $hx + 1.2}]
    kit_device ${name}_0 sky130_fd_pr__cap_mim_m3_1 $first $y w $size l $size orient h
    kit_device ${name}_1 sky130_fd_pr__cap_mim_m3_1 $second $y w $size l $size
    rect metal3 $left [expr {$y - $size / 2.0 - 0.2}] [expr {$second + $hx}] [expr {$y + $size / 2.0 + 0.2}]
    set gap_left [lindex [mim_top $size $first $y 1] 2]
    set gap_right [lindex [mim_top $size $second $y] 0]
    return [list $gap_left $gap_right]
}

# A horizontal substrate tie on local interconnect only. Between the M1 rows
# it sits 0.14 um from the gate straps, where tap_strip's metal1 would add
# about 2 fF per row to the gate.
proc local_tap_strip {x1 y1 x2 y2} {
    set middle [expr {($y1 + $y2) / 2.0}]
    rect psubdiff $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    rect psubdiffcont [expr {$x1 + 0.2}] [expr {$middle - 0.085}] [expr {$x2 - 0.2}] [expr {$middle + 0.085}]
}

proc res_device {width} {
    return sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $width]]
}

# Resistor terminal pads about the cell origin, kept inside the kit's own
# metal1 pad for every width
proc res_terminal {width length x y side} {
    set hx [expr {$width / 2.0 - 0.05}]
    set near [expr {($length - 0.16) / 2.0 + 0.06}]
    set far [expr {$near + 2.03}]
    if {$side eq "top"} {
        return [list [expr {$x - $hx}] [expr {$y + $near}] [expr {$x + $hx}] [expr {$y + $far}]]
    }
    return [list [expr {$x - $hx}] [expr {$y - $far}] [expr {$x + $hx}] [expr {$y - $near}]]
}

# One resistor end up to metal5 and across to the vdd riser. The pad is
# widened for via4 and the metal5 width rule.
proc res_to_riser {width length x y side riser} {
    lassign [res_terminal $width $length $x $y $side] left bottom right top
    via_stack $left $bottom $right $top 1 3
    set half [expr {max(1.0, $width / 2.0 - 0.05)}]
    via_stack [expr {$x - $half}] $bottom [expr {$x + $half}] $top 3 5
    rect metal5 [expr {$x - $half}] $bottom $riser $top
}

# Supply decoupling array
set dec_hx [expr {$cdec_size / 2.0 + 0.93}]
set dec_hy [expr {$cdec_size / 2.0 + 0.2}]
set dec_px [expr {2 * $dec_hx + 1.2}]
set dec_py [expr {2 * $dec_hy + 1.2}]
set dec_rows [expr {($cdec_count + $cdec_columns - 1) / $cdec_columns}]
set dec_right [expr {$cdec_columns * $dec_px - 1.2}]
set dec_top [expr {$dec_rows * $dec_py - 1.2}]
set last_row_right [expr {(($cdec_count - 1) % $cdec_columns + 1) * $dec_px - 1.2}]

for {set k 0} {$k < $cdec_count} {incr k} {
    set x [expr {$dec_hx + ($k % $cdec_columns) * $dec_px}]
    set y [expr {$dec_hy + ($k / $cdec_columns) * $dec_py}]
    kit_device xc6_$k sky130_fd_pr__cap_mim_m3_1 $x $y w $cdec_size l $cdec_size
    if {$k + $cdec_columns < $cdec_count} {
        mim_bridge $cdec_size $x $y $dec_py
    }
}

# Bottom plates joined into one vss plane, top plates under one vdd strap
foreach layer {metal3 metal5} {
    rect $layer 0 0 $dec_right [expr {($dec_rows - 1) * $dec_py - 1.2}]
    rect $layer 0 0 $last_row_right $dec_top
}

# Floorplan: everything but the array sits in one band above it, RF pins on
# the top edge
set cin_hx [expr {$cin_size / 2.0 + 0.93}]
set cex_hx [expr {$cex_size / 2.0 + 0.93}]
set cin_right [expr {4.0 + 4 * $cin_hx + 1.2}]
set lane_left [expr {$cin_right + 1.2}]
set lane_right [expr {$lane_left + 4.0}]
set cex_x [expr {$lane_right + 1.2 + $cex_hx}]
set ring_left [expr {$cex_x + $cex_hx + 0.5}]
set ring_bottom [expr {$dec_top + 2.7}]
set first_row [expr {$ring_bottom + 2.59}]
set last_row [expr {$first_row + ($m1_rows - 1) * $row_pitch}]
set ring_top [expr {$last_row + 2.59}]
set top_edge [expr {$ring_top + 3.8}]
set pin_bottom [expr {$top_edge - 1.0}]

# Gate bar left of the rows, cascode_source bus and source spine right of
# them, M2 turned on its side right of the bus
set bar_left [expr {$ring_left + 1.3}]
set bar_right [expr {$bar_left + 1.5}]
set m1_x [expr {$bar_right + 6.51}]
set bus_left [expr {$m1_x + 6.8}]
set spine_right [expr {$bus_left + 2.0}]
set m2_x [expr {$m1_x + 9.87}]
set m2_y [expr {$ring_top - 6.9}]
set bus_right [expr {$m2_x - 0.07}]
set ring_right [expr {$m2_x + 2.84}]
set cgate_bottom [expr {$dec_top + 1.2}]
set cgate_top [expr {$cgate_bottom + 1.2}]

# M1 rows
for {set r 0} {$r < $m1_rows} {incr r} {
    set y [expr {$first_row + $r * $row_pitch}]
    kit_device xm1_$r sky130_fd_pr__nfet_01v8 $m1_x $y {*}$row_parameters

    # Source columns (odd, and the dummies' outer ones) up to the source
    # strap, drain columns down to the drain strap
    for {set column 0} {$column <= 26} {incr column} {
        set x [expr {$m1_x - 6.24 + 0.48 * $column}]
        if {$column % 2 == 1 || $column == 0 || $column == 26} {
            rect via1 [expr {$x - 0.13}] [expr {$y + 0.07}] [expr {$x + 0.13}] [expr {$y + 0.41}]
        } else {
            rect via1 [expr {$x - 0.13}] [expr {$y - 0.41}] [expr {$x + 0.13}] [expr {$y - 0.07}]
        }
    }
    rect metal2 [expr {$m1_x - 6.37}] [expr {$y + 0.07}] [expr {$m1_x + 6.37}] [expr {$y + 0.41}]
    rect metal2 [expr {$m1_x - 5.41}] [expr {$y - 0.41}] $bus_left [expr {$y - 0.07}]

    # Source strap up to metal3 at its right end only, to keep metal3 off
    # the gate straps
    rect metal3 [expr {$m1_x + 5.0}] [expr {$y + 0.02}] $spine_right [expr {$y + 0.46}]
    rect via2 [expr {$m1_x + 5.1}] [expr {$y + 0.09}] [expr {$m1_x + 6.3}] [expr {$y + 0.39}]

    # Gate straps on metal1, fed from the bar and held 0.6 um off the
    # diffusion, with a stub down to each poly contact: a strap on the
    # contacts themselves adds about 0.5 fF per row between gate and drain.
    # The top strap stops short of the right dummy's contact; the bottom
    # one hops the left dummy's contact on metal2.
    for {set finger 1} {$finger <= 24} {incr finger} {
        set x [expr {$m1_x - 6.0 + 0.48 * $finger}]
        set side [expr {$finger % 2 == 1 ? 1 : -1}]
        rect metal1 [expr {$x - 0.145}] [expr {$y + $side * 0.66}] [expr {$x + 0.145}] [expr {$y + $side * 1.1}]
    }
    set top_end [expr {$m1_x + 5.185}]
    set bottom_start [expr {$m1_x - 5.185}]
    set bottom_end [expr {$m1_x + 5.665}]
    rect metal1 $bar_left [expr {$y + 1.1}] $top_end [expr {$y + 1.45}]
    rect metal1 $bottom_start [expr {$y - 1.45}] $bottom_end [expr {$y - 1.1}]
    rect metal2 $bar_left [expr {$y - 1.45}] [expr {$m1_x - 4.1}] [expr {$y - 1.1}]
    rect via1 [expr {$bottom_start + 0.085}] [expr {$y - 1.435}] [expr {$m1_x - 4.15}] [expr {$y - 1.115}]

    # Each dummy's gate contact joined to the row's end column and its own
    # outer column. The sign-off drops a dummy only when drain, gate and
    # source are one net, so the gate goes to M1's source, not to vss.
    rect metal1 [expr {$m1_x + 5.855}] [expr {$y + 0.3}] [expr {$m1_x + 6.355}] [expr {$y + 0.89}]
    rect metal1 [expr {$m1_x - 6.355}] [expr {$y - 0.89}] [expr {$m1_x - 5.855}] [expr {$y - 0.3}]

    # Tap strip to the next row, tied to the ring under the gate bar and, past
    # the gate straps' ends, up to the vss strap
    if {$r < $m1_rows - 1} {
        local_tap_strip [expr {$ring_left + 0.5}] [expr {$y + 1.59}] [expr {$m1_x + 6.2}] [expr {$y + 1.93}]
        rect mcon [expr {$m1_x + 6.01}] [expr {$y + 1.675}] [expr {$m1_x + 6.18}] [expr {$y + 1.845}]
        via_stack [expr {$m1_x + 5.98}] [expr {$y + 1.45}] [expr {$m1_x + 6.48}] [expr {$y + 2.05}] 1 4
    }
}

tap_ring $ring_left $ring_bottom $ring_right $ring_top 1.0

# Gate bar, metal1 to metal4
via_stack $bar_left [expr {$first_row - 1.45}] $bar_right [expr {$last_row + 1.45}] 1 4

# cascode_source bus on metal2, source spine on metal3 above it
rect metal2 $bus_left [expr {$first_row - 0.5}] $bus_right [expr {$m2_y + 4.93}]
rect metal3 $bus_left [expr {$first_row + 0.02}] $spine_right [expr {$ring_top + 2.2}]

# M2, its columns across: sources to the bus, drains to the drain strap. The
# via1 pads are 0.32 um across the column for the end cuts' enclosure.
kit_device xm2 sky130_fd_pr__nfet_01v8 $m2_x $m2_y w 2 l 0.15 nf 20 guard 0 orient 90
for {set column 0} {$column <= 20} {incr column} {
    set y [expr {$m2_y - 4.8 + 0.48 * $column}]
    if {$column % 2 == 0} {
        rect via1 [expr {$m2_x - 1.0}] [expr {$y - 0.16}] [expr {$m2_x - 0.1}] [expr {$y + 0.16}]
    } else {
        rect via1 [expr {$m2_x + 0.1}] [expr {$y - 0.16}] [expr {$m2_x + 1.0}] [expr {$y + 0.16}]
    }
}
rect metal2 [expr {$m2_x + 0.07}] [expr {$m2_y - 4.5}] [expr {$m2_x + 1.0}] [expr {$m2_y + 4.5}]
via_stack [expr {$m2_x + 0.07}] [expr {$m2_y - 4.5}] [expr {$m2_x + 1.0}] [expr {$m2_y + 4.5}] 2 4

# M2 gate ring; its right side runs down to the cascode gate exit
rect metal1 [expr {$m2_x - 1.7}] [expr {$m2_y - 5.6}] [expr {$m2_x - 1.16}] [expr {$m2_y + 5.6}]
rect metal1 [expr {$m2_x + 1.16}] [expr {$ring_bottom + 1.3}] [expr {$m2_x + 1.7}] [expr {$m2_y + 5.6}]
rect metal1 [expr {$m2_x - 1.7}] [expr {$m2_y + 5.1}] [expr {$m2_x + 1.7}] [expr {$m2_y + 5.6}]
rect metal1 [expr {$m2_x - 1.7}] [expr {$m2_y - 5.6}] [expr {$m2_x + 1.7}] [expr {$m2_y - 5.1}]

# Cascode gate out across the ring and along the band's foot to C3
set exit_bottom [expr {$ring_bottom + 1.3}]
set exit_top [expr {$ring_bottom + 2.0}]
via_stack [expr {$m2_x + 1.16}] $exit_bottom [expr {$m2_x + 1.7}] $exit_top 1 2
rect metal2 [expr {$m2_x + 1.16}] $exit_bottom [expr {$ring_right + 1.5}] $exit_top
via_stack [expr {$ring_right + 0.3}] $exit_bottom [expr {$ring_right + 1.5}] $exit_top 2 4
rect metal4 [expr {$ring_right + 0.3}] $cgate_bottom [expr {$ring_right + 1.5}] $exit_top

# Ring tied down to the vss plane in two places
foreach left [list [expr {$m1_x - 5.0}] [expr {$m1_x + 1.0}]] {
    via_stack $left $ring_bottom [expr {$left + 4.0}] [expr {$ring_bottom + 1.0}] 1 3
    rect metal3 $left [expr {$dec_top - 0.5}] [expr {$left + 4.0}] $ring_bottom
}

# Cex left of the ring, mirrored so that its top plate faces the gate bar
set cex_y [expr {$ring_top + 2.2 - $cex_size / 2.0 - 0.2}]
kit_device xc2 sky130_fd_pr__cap_mim_m3_1 $cex_x $cex_y w $cex_size l $cex_size orient h
lassign [mim_plate $cex_size $cex_x $cex_y] cex_left
set cex_top_right [lindex [mim_top $cex_size $cex_x $cex_y 1] 2]

# Gate: bar up to the pin, and across the ring to Cex's top plate
rect metal4 $bar_left $last_row $bar_right $top_edge
rect metal4 [expr {$cex_top_right - 1.0}] [expr {$cex_y - 1.2}] $bar_right [expr {$cex_y + 1.2}]

# Source: spine over the top of the ring to Cex's bottom plate, up to metal4
# for the pin
set source_left [expr {$m1_x + 2.0}]
set source_right [expr {$m1_x + 5.5}]
rect metal3 $cex_left [expr {$ring_top + 0.2}] $spine_right [expr {$ring_top + 2.2}]
via_stack $source_left [expr {$ring_top + 0.2}] $source_right [expr {$ring_top + 2.2}] 3 4
rect metal4 $source_left [expr {$ring_top + 0.2}] $source_right $top_edge

# vss pins straight down to the array's vss plane, each on its own strap, so
# that Ls returns clear of the ring. The right strap is metal4 over the source
# spine, between the gate straps' ends and M2's drain, and the left one fills
# the lane between Cin and Cex on metal3 to metal5. Pin to plane is about
# 0.73 ohm and 32 pH on the right, 0.20 ohm and 26 pH on the left, and
# 0.15 ohm and 17 pH with both in parallel.
set strap_left [expr {$m1_x + 5.98}]
set strap_right $spine_right
rect metal4 $strap_left [expr {$dec_top + 0.5}] $strap_right $top_edge
rect metal3 $strap_left [expr {$dec_top - 0.5}] $strap_right [expr {$first_row - 0.3}]
rect via3 [expr {$strap_left + 0.05}] [expr {$dec_top + 0.55}] [expr {$strap_right - 0.05}] [expr {$first_row - 0.35}]
via_stack $lane_left [expr {$dec_top + 0.5}] $lane_right $top_edge 3 4
via_stack $lane_left [expr {$dec_top + 1.6}] $lane_right $top_edge 4 5
rect metal3 $lane_left [expr {$dec_top - 0.5}] $lane_right [expr {$dec_top + 0.5}]

# Drain: M2's drain strap straight up to the pin
set drain_left [expr {$m2_x + 0.07}]
set drain_right [expr {$m2_x + 1.8}]
rect metal4 $drain_left [expr {$m2_y - 4.5}] $drain_right $top_edge

# Input DC block Cin: two units side by side
set cin_y [expr {$top_edge - 1.0 - $cin_size / 2.0 - 0.2}]
lassign [mim_pair xc1 $cin_size 4.0 $cin_y] gap_left gap_right
set cin_half [expr {$cin_size / 2.0}]
rect metal4 [expr {$gap_left - 1.0}] [expr {$cin_y - $cin_half + 0.2}] [expr {$gap_right + 1.0}] [expr {$cin_y + $cin_half - 0.2}]
rect via4 [expr {$gap_left + 0.25}] [expr {$cin_y - 10.0}] [expr {$gap_right - 0.25}] [expr {$cin_y + 10.0}]

# lg_in on metal5 from the top plates' bridge to the top edge
set lg_middle [expr {($gap_left + $gap_right) / 2.0}]
rect metal5 [expr {$lg_middle - 2.0}] [expr {$cin_y - 10.4}] [expr {$lg_middle + 2.0}] $top_edge

# rfin: the mirrored unit's bottom-plate column out to the left edge
set rfin_right [lindex [mim_strip $cin_size [expr {4.0 + $cin_hx}] $cin_y 1] 2]
rect metal4 0 [expr {$cin_y - 10.0}] $rfin_right [expr {$cin_y + 10.0}]

# vdd riser beside the drain pin, from the array's strap to the top edge
set rdamp_x [expr {$ring_right + 0.3 + $rdamp_width / 2.0 + 0.83}]
set riser_left [expr {$rdamp_x + 2.6}]
set riser_right [expr {$riser_left + 2.0}]
rect metal5 $riser_left [expr {$dec_top - 2.0}] $riser_right $top_edge

# Output: Cs in series, Cp to vss, R_damp across Ld
set cs_hx [expr {$cs_size / 2.0 + 0.93}]
set cp_hx [expr {$cp_size / 2.0 + 0.93}]
set cs_x [expr {$riser_right + 1.0 + $cs_hx}]
set cs_y [expr {$top_edge - 1.0 - $cs_size / 2.0 - 0.2}]
kit_device xc4 sky130_fd_pr__cap_mim_m3_1 $cs_x $cs_y w $cs_size l $cs_size
set cs_top_left [lindex [mim_top $cs_size $cs_x $cs_y] 0]

# Drain line: across to R_damp and Cs's top plate just under the top edge
rect metal4 $drain_left [expr {$top_edge - 3.6}] [expr {$cs_top_left + 1.0}] [expr {$top_edge - 1.8}]

# R_damp beside the ring: drain end up into the drain line, vdd end to the riser
set rdamp_y [expr {$top_edge - 1.8 - ($rdamp_length - 0.16) / 2.0 - 2.09}]
kit_device xr2 [res_device $rdamp_width] $rdamp_x $rdamp_y w $rdamp_width l $rdamp_length
via_stack {*}[res_terminal $rdamp_width $rdamp_length $rdamp_x $rdamp_y top] 1 4
res_to_riser $rdamp_width $rdamp_length $rdamp_x $rdamp_y bottom $riser_left

# rfout: Cs bottom plate to Cp's top plate and up to the pin
set cp_x [expr {$cs_x + $cs_hx + 1.2 + $cp_hx}]
set cp_y [expr {$top_edge - 1.0 - $cp_size / 2.0 - 0.2}]
kit_device xc5 sky130_fd_pr__cap_mim_m3_1 $cp_x $cp_y w $cp_size l $cp_size
lassign [mim_strip $cs_size $cs_x $cs_y] strip_left
lassign [mim_top $cp_size $cp_x $cp_y] cp_top_left cp_top_bottom cp_top_right cp_top_top
rect metal4 $strip_left [expr {$cp_y - 1.3}] [expr {$cp_top_left + 0.5}] [expr {$cp_y + 1.3}]
rect metal4 [expr {$cp_top_left + 0.5}] $cp_top_top [expr {$cp_top_left + 4.0}] $top_edge

# Cp bottom plate down to the vss plane
lassign [mim_plate $cp_size $cp_x $cp_y] left bottom right
rect metal3 [expr {$left + 2.0}] [expr {$dec_top - 0.5}] $right [expr {$bottom + 0.5}]

# Cascode gate decoupling C3 right of Cp, its bottom plates on the vss plane
set c3_y [expr {$cgate_top + 1.0 + $c3_size / 2.0 + 0.2}]
set c3_left [expr {$right + 1.5}]
lassign [mim_pair xc3 $c3_size $c3_left $c3_y] gap_left gap_right
rect metal3 $c3_left [expr {$dec_top - 0.5}] $last_row_right [expr {$c3_y - $c3_size / 2.0}]

# Cascode gate line: the exit, R1 and the bridge between C3's top plates
rect metal4 [expr {$ring_right + 0.3}] $cgate_bottom [expr {$gap_right + 1.0}] $cgate_top
rect metal4 [expr {$gap_left - 1.0}] $cgate_bottom [expr {$gap_right + 1.0}] [expr {$c3_y + $c3_size / 2.0 - 1.2}]

# R1 from the cascode gate line to the cascode pin, under Cs
set r1_x [expr {$riser_right + 0.4 + $r1_width / 2.0 + 0.83}]
set r1_y [expr {$cgate_top + 0.6 + ($r1_length - 0.16) / 2.0 + 2.09}]
kit_device xr1 [res_device $r1_width] $r1_x $r1_y w $r1_width l $r1_length
lassign [res_terminal $r1_width $r1_length $r1_x $r1_y bottom] left bottom right top
via_stack $left $bottom $right $top 1 4
rect metal4 $left $cgate_bottom $right $top

# Cascode bias line: R1's far end on metal4 under Cs and Cp, and up to the
# top edge in the gap between Cp and C3
lassign [res_terminal $r1_width $r1_length $r1_x $r1_y top] left bottom right top
via_stack $left $bottom $right $top 1 4
set cascode_left [expr {[lindex [mim_strip $cp_size $cp_x $cp_y] 2] + 0.5}]
set cascode_right [expr {$cascode_left + 0.6}]
rect metal4 $left $bottom $cascode_right [expr {$bottom + 1.0}]
rect metal4 $cascode_left $bottom $cascode_right $top_edge

# Pins
pin rfin metal4 1 0 [expr {$cin_y - 2.0}] 1.0 [expr {$cin_y + 2.0}]
pin lg_in metal5 2 [expr {$lg_middle - 2.0}] $pin_bottom [expr {$lg_middle + 2.0}] $top_edge
pin gate metal4 3 $bar_left $pin_bottom $bar_right $top_edge
pin source metal4 4 $source_left $pin_bottom $source_right $top_edge
pin drain metal4 5 $drain_left $pin_bottom $drain_right $top_edge
pin rfout metal4 6 [expr {$cp_top_left + 0.5}] $pin_bottom [expr {$cp_top_left + 4.0}] $top_edge
pin cascode metal4 7 $cascode_left $pin_bottom $cascode_right $top_edge

# Probe pins on metal already drawn: the bus below M2, the cascode gate exit
pin cascode_source metal2 8 [expr {$bus_right - 0.8}] [expr {$first_row + 0.5}] $bus_right [expr {$first_row + 1.5}]
pin cascode_gate metal4 9 [expr {$ring_right + 0.3}] $cgate_bottom [expr {$ring_right + 1.5}] $cgate_top

pin vdd metal5 10 $riser_left $pin_bottom $riser_right $top_edge
pin vdd metal5 10 [expr {$dec_right - 20.0}] 0 $dec_right 2.0
pin vss metal4 11 $strap_left $pin_bottom $strap_right $top_edge
pin vss metal4 11 $lane_left $pin_bottom $lane_right $top_edge
pin vss metal3 11 0 20.0 2.0 40.0

finish_cell lna_core
