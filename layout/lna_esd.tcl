# lna_esd layout: rfin's diode pair at the left, the clamp beside it, the trigger's MIMs underneath

source [file join [file dirname [info script]] draw.tcl]

begin_cell lna_esd

# Zap current rule. A wire on the zap's path carries at most 50 mA per um of
# width on metal1 and metal2 (0.36 um thick) and 100 mA per um on metal3 and
# metal4 (0.845 um thick), which keeps their adiabatic heating in a 1.33 A,
# 150 ns zap to tens of kelvin. A path carrying the whole 1.33 A therefore
# needs 27 um of metal1/metal2 or 14 um of metal3/metal4 width, and at least
# 270 cuts (5 mA each) at every via level.

# Floorplan, from the top of the MIM plane up
set width 100.8
set ring 0.5
set array_x 22.4
set stripe_pitch 3.6
set edge [expr {2.5 * $stripe_pitch}]
set plane_top 32.9
set down_y [expr {$plane_top + $edge + 2.5}]
set up_y [expr {$down_y + 2 * $edge + 4.2}]
set split_y [expr {$down_y + 10.45}]
set top_plate [expr {$up_y + $edge + 2.6}]
set height [expr {$top_plate + 2 * $ring}]
set supply_left [expr {$array_x + 20.45}]

# Primary diodes, turned so that their stripes run along x. In an array's
# frame u runs along the stripes and v across them, both from its centre.
proc array_rect {layer y u1 v1 u2 v2} {
    global array_x
    rect $layer [expr {$array_x + $u1}] [expr {$y + $v1}] [expr {$array_x + $u2}] [expr {$y + $v2}]
}

proc array_stack {y u1 v1 u2 v2 lo hi} {
    global array_x
    via_stack [expr {$array_x + $u1}] [expr {$y + $v1}] [expr {$array_x + $u2}] [expr {$y + $v2}] $lo $hi
}

proc stripe_v {k} {
    global stripe_pitch
    return [expr {($k - 2.5) * $stripe_pitch}]
}

# An rfin stripe strapped along its length up to the metal4 plate. Metal2 and
# metal3 are kept to the widths their vias need, to hold down rfin's
# coupling to the guard metal beside them.
proc stripe_strap {y v} {
    array_rect metal2 $y -20.0 [expr {$v - 0.14}] 20.0 [expr {$v + 0.14}]
    array_rect metal3 $y -20.0 [expr {$v - 0.17}] 20.0 [expr {$v + 0.17}]
    array_rect via1 $y -19.9 [expr {$v - 0.13}] 19.9 [expr {$v + 0.13}]
    array_rect via2 $y -19.9 [expr {$v - 0.14}] 19.9 [expr {$v + 0.14}]
    array_rect via3 $y -19.9 [expr {$v - 0.16}] 19.9 [expr {$v + 0.16}]
}

# Guard metal between stripes: the generator's ring lines joined on metal1
# and metal2, which carry it to the bus at the right-hand end
proc guard_band {y m1_low m1_high m2_low m2_high} {
    array_rect metal1 $y -20.54 $m1_low 20.54 $m1_high
    array_rect metal2 $y -20.54 $m2_low 20.54 $m2_high
    array_rect via1 $y -20.4 [expr {max($m1_low, $m2_low) + 0.06}] 20.4 [expr {min($m1_high, $m2_high) - 0.06}]
}

# The kit's pitch of 2.16 um is widened to 3.6 um, so that a band between two
# stripes can carry a whole stripe's current (222 mA) to its one exit while
# its metal2 stays 0.6 um clear of the rfin straps
set diode_parameters [list w 0.5 l 40 nx 6 ny 1 end_spacing [format %.2f [expr {$stripe_pitch - 1.88}]] \
    viagl 90 viagr 90 viagt 90 viagb 90 orient 90]
kit_device D_up sky130_fd_pr__diode_pd2nw_05v5 $array_x $up_y {*}$diode_parameters
kit_device D_down sky130_fd_pr__diode_pw2nd_05v5 $array_x $down_y {*}$diode_parameters

foreach y [list $up_y $down_y] {
    for {set k 0} {$k < 6} {incr k} {
        stripe_strap $y [stripe_v $k]
    }
    for {set k 0} {$k < 5} {incr k} {
        set v [stripe_v $k]
        guard_band $y [expr {$v + 0.56}] [expr {$v + $stripe_pitch - 0.56}] \
            [expr {$v + 0.74}] [expr {$v + $stripe_pitch - 0.74}]
    }
}
rect metal4 0 [expr {$down_y - $edge - 0.22}] [expr {$array_x + 20.0}] [expr {$up_y + $edge + 0.22}]

# Outer bands, half a stripe's current each. D_up's run on metal2 over its
# p-tap ring, and D_down's top band joins that ring on metal1.
set separation [expr {$up_y - $down_y}]
guard_band $up_y [expr {-$edge - 1.1}] [expr {-$edge - 0.56}] [expr {-$edge - 2.6}] [expr {-$edge - 0.69}]
guard_band $up_y [expr {$edge + 0.56}] [expr {$edge + 1.1}] [expr {$edge + 0.69}] [expr {$edge + 2.6}]
guard_band $down_y [expr {$edge + 0.56}] [expr {$separation - $edge - 1.25}] \
    [expr {$edge + 0.69}] [expr {$separation - $edge - 2.9}]
guard_band $down_y [expr {-$edge - 2.3}] [expr {-$edge - 0.56}] [expr {-$edge - 2.3}] [expr {-$edge - 0.69}]

# A strip of tap diffusion joins D_up's p-tap ring to D_down's ring below it.
# The two implants would otherwise sit closer than their spacing rule allows.
array_rect psubdiff $down_y -20.51 [expr {$edge + 0.76}] 20.51 [expr {$separation - $edge - 1.45}]

# Buses at the right-hand ends, where D_up's metal1 stays clear of the end of
# its p-tap ring
set vdd_low [expr {$split_y + 0.25 - $up_y}]
array_stack $up_y 21.55 [expr {-$edge - 1.1}] 23.3 [expr {$edge + 1.1}] 1 2
array_stack $up_y 20.45 $vdd_low 23.3 [expr {$edge + 2.6}] 2 4
set vss_high [expr {$split_y - 0.25 - $down_y}]
array_stack $down_y 20.45 [expr {-$edge - 2.3}] 23.3 $vss_high 1 2
array_stack $down_y 20.45 [expr {$plane_top - $down_y}] 23.3 $vss_high 2 4

# Clamp: five rows of 80 fingers. Even rows have their sources in the lower
# half and odd rows in the upper half, so the metal2 bands between rows
# alternate source and drain, and each source band holds a tap strip.
set clamp_x 65.5
set row_pitch 6.56
set spine_left 85.2
set spine_right 85.7
set clamp_half 19.2

proc row_y {r} {
    global split_y row_pitch
    return [expr {$split_y + ($r - 2) * $row_pitch}]
}

for {set r 0} {$r < 5} {incr r} {
    set y [row_y $r]
    set source_side [expr {$r % 2 == 0 ? -1 : 1}]
    kit_device M_clamp_$r sky130_fd_pr__nfet_01v8 $clamp_x $y w 5 l 0.15 nf 80 guard 0

    # Source columns (even) to the band on their side, drain columns to the other
    for {set column 0} {$column <= 80} {incr column} {
        set x [expr {$clamp_x - $clamp_half + 0.48 * $column}]
        set side [expr {$column % 2 == 0 ? $source_side : -$source_side}]
        set near [expr {$y + $side * 0.3}]
        set far [expr {$y + $side * 2.3}]
        rect metal1 [expr {$x - 0.13}] [expr {min($near, $far) - 0.03}] [expr {$x + 0.13}] [expr {max($near, $far) + 0.03}]
        rect via1 [expr {$x - 0.13}] $near [expr {$x + 0.13}] $far
    }

    # Gate straps over the poly contacts, out to the spine
    rect metal1 [expr {$clamp_x - $clamp_half + 0.095}] [expr {$y + 2.66}] $spine_right [expr {$y + 2.89}]
    rect metal1 [expr {$clamp_x - $clamp_half + 0.095}] [expr {$y - 2.89}] $spine_right [expr {$y - 2.66}]
}
rect metal1 $spine_left [expr {[row_y 0] - 2.89}] $spine_right [expr {[row_y 4] + 2.89}]
net_label clamp_gate metal1 [expr {($spine_left + $spine_right) / 2.0}] $split_y

# Metal2 bands, from the bottom: source, drain, source, drain, source, drain
set band_edges [list [expr {[row_y 0] - 3.56}]]
for {set r 0} {$r < 5} {incr r} {
    lappend band_edges [expr {[row_y $r] - 0.17}] [expr {[row_y $r] + 0.17}]
}
lappend band_edges [expr {[row_y 4] + 2.6}]
set bands {}
foreach {bottom top} $band_edges {
    rect metal2 [expr {$clamp_x - $clamp_half - 0.2}] $bottom [expr {$clamp_x + $clamp_half + 0.2}] $top
    lappend bands [list $bottom $top]
}

# Tap strips in the source bands, tied up to them
foreach y [list [expr {[row_y 0] - 3.28}] [expr {[row_y 1] + 3.28}] [expr {[row_y 3] + 3.28}]] {
    tap_strip [expr {$clamp_x - $clamp_half - 0.2}] [expr {$y - 0.17}] [expr {$clamp_x + $clamp_half + 0.2}] [expr {$y + 0.17}] p
    rect via1 [expr {$clamp_x - $clamp_half}] [expr {$y - 0.13}] [expr {$clamp_x + $clamp_half}] [expr {$y + 0.13}]
}

# Metal3 strips across the rows, alternating source and drain. Sources run
# down into the MIM plane and up to the vss plate, drains up to the vdd plate.
set strips_top [lindex $band_edges end]
for {set k 0} {$k < 11} {incr k} {
    set left [expr {$clamp_x - 19.3 + 3.55 * $k}]
    set right [expr {$left + 3.1}]
    set source [expr {$k % 2 == 0}]
    set bottom [expr {$source ? $plane_top : [lindex $band_edges 0]}]
    rect metal3 $left $bottom $right $strips_top
    set index 0
    foreach band $bands {
        if {($index % 2 == 0) == $source} {
            lassign $band y1 y2
            rect via2 [expr {$left + 0.1}] [expr {$y1 + 0.1}] [expr {$right - 0.1}] [expr {$y2 - 0.1}]
        }
        incr index
    }
    if {$source} {
        rect via3 [expr {$left + 0.1}] [expr {$plane_top + 0.3}] [expr {$right - 0.1}] [expr {$split_y - 0.35}]
    } else {
        rect via3 [expr {$left + 0.1}] [expr {$split_y + 0.35}] [expr {$right - 0.1}] [expr {$strips_top - 0.1}]
    }
}

# Supply plates on metal4 out to the pins
rect metal4 $supply_left [expr {$split_y + 0.25}] $width $top_plate
rect metal4 $supply_left $plane_top $width [expr {$split_y - 0.25}]

# C_trigger: three units in a row on one bottom plate (vss). Their top plates
# reach down on metal4 to the trigger strip along the bottom edge.
set mim_y 17.6
set mim_pitch 33.06
set mim_left 1.0
set mim_right [expr {$mim_left + 3 * $mim_pitch - 1.2}]
for {set k 0} {$k < 3} {incr k} {
    set x [expr {$mim_left + 15.93 + $k * $mim_pitch}]
    kit_device C_trigger_$k sky130_fd_pr__cap_mim_m3_1 $x $mim_y w 30 l 30
    rect metal4 [expr {$x - 10.0}] 1.9 [expr {$x + 10.0}] 3.2

    # The bottom plate's own metal4 column ends 0.16 um short of the vss
    # plate, too close for the spacing rule, so it is joined to it
    if {$x + 15.43 > $supply_left} {
        rect metal4 [expr {$x + 15.43}] [expr {$plane_top - 0.25}] [expr {$x + 15.91}] [expr {$plane_top + 0.05}]
    }
}
rect metal3 $mim_left [expr {$mim_y - 15.2}] $mim_right $plane_top

# Trigger inverter beside the spine: the pfet under the vdd plate, the nfet
# under the vss plate
set pfet_x [expr {$spine_right + 3.0}]
set pfet_y [expr {$split_y + 5.0}]
set nfet_x [expr {$spine_right + 4.5}]
set nfet_y [expr {$split_y - 3.9}]
set trigger_left [expr {$spine_right + 5.3}]
set trigger_right [expr {$trigger_left + 0.3}]

kit_device M_trigger_p sky130_fd_pr__pfet_01v8 $pfet_x $pfet_y w 5 l 0.15 nf 8 guard 0

# Well and its tie below the pfet
rect nwell [expr {$pfet_x - 2.3}] [expr {$pfet_y - 4.05}] [expr {$pfet_x + 2.25}] [expr {$pfet_y + 3.0}]
tap_strip [expr {$pfet_x - 2.05}] [expr {$pfet_y - 3.75}] [expr {$pfet_x + 2.05}] [expr {$pfet_y - 3.15}] n
via_stack [expr {$pfet_x - 2.05}] [expr {$pfet_y - 3.75}] [expr {$pfet_x + 2.05}] [expr {$pfet_y - 3.15}] 1 4

# pfet sources up to the vdd plate, drains across to the spine
for {set column 0} {$column <= 8} {incr column} {
    set x [expr {$pfet_x - 1.92 + 0.48 * $column}]
    set side [expr {$column % 2 == 0 ? 1 : -1}]
    set near [expr {$pfet_y + $side * 0.3}]
    set far [expr {$pfet_y + $side * 2.3}]
    rect metal1 [expr {$x - 0.13}] [expr {min($near, $far) - 0.03}] [expr {$x + 0.13}] [expr {max($near, $far) + 0.03}]
    rect via1 [expr {$x - 0.13}] $near [expr {$x + 0.13}] $far
}
via_stack [expr {$pfet_x - 2.05}] [expr {$pfet_y + 0.25}] [expr {$pfet_x + 2.05}] [expr {$pfet_y + 2.35}] 2 4
rect metal2 $spine_left [expr {$pfet_y - 2.35}] [expr {$pfet_x + 2.05}] [expr {$pfet_y - 0.25}]
rect via1 [expr {$spine_left + 0.1}] [expr {$pfet_y - 2.2}] [expr {$spine_right - 0.1}] [expr {$pfet_y - 0.4}]

# pfet gates: both rows of contacts joined round the right-hand side
rect metal1 [expr {$pfet_x - 1.345}] [expr {$pfet_y + 2.705}] $trigger_right [expr {$pfet_y + 2.935}]
rect metal1 [expr {$pfet_x - 1.825}] [expr {$pfet_y - 2.935}] $trigger_right [expr {$pfet_y - 2.705}]
rect metal1 $trigger_left [expr {$pfet_y - 2.935}] $trigger_right [expr {$pfet_y + 2.935}]
rect via1 [expr {$trigger_left + 0.02}] [expr {$pfet_y - 0.3}] [expr {$trigger_right - 0.02}] [expr {$pfet_y + 0.3}]

kit_device M_trigger_n sky130_fd_pr__nfet_01v8 $nfet_x $nfet_y w 2 l 0.15 nf 2 guard 0

# Substrate tie below the nfet
tap_strip [expr {$nfet_x - 0.8}] [expr {$nfet_y - 2.4}] [expr {$nfet_x + 0.5}] [expr {$nfet_y - 1.8}] p
via_stack [expr {$nfet_x - 0.8}] [expr {$nfet_y - 2.4}] [expr {$nfet_x + 0.5}] [expr {$nfet_y - 1.8}] 1 4

# nfet sources up to the vss plate, drain across to the spine
foreach x [list [expr {$nfet_x - 0.48}] [expr {$nfet_x + 0.48}]] {
    rect metal1 [expr {$x - 0.13}] [expr {$nfet_y + 0.12}] [expr {$x + 0.13}] [expr {$nfet_y + 0.93}]
    rect via1 [expr {$x - 0.13}] [expr {$nfet_y + 0.15}] [expr {$x + 0.13}] [expr {$nfet_y + 0.9}]
}
via_stack [expr {$nfet_x - 0.61}] [expr {$nfet_y + 0.1}] [expr {$nfet_x + 0.61}] [expr {$nfet_y + 0.95}] 2 4
rect metal1 [expr {$nfet_x - 0.13}] [expr {$nfet_y - 0.93}] [expr {$nfet_x + 0.13}] [expr {$nfet_y - 0.12}]
rect via1 [expr {$nfet_x - 0.13}] [expr {$nfet_y - 0.9}] [expr {$nfet_x + 0.13}] [expr {$nfet_y - 0.15}]
rect metal2 $spine_left [expr {$nfet_y - 0.95}] [expr {$nfet_x + 0.13}] [expr {$nfet_y - 0.1}]
rect via1 [expr {$spine_left + 0.1}] [expr {$nfet_y - 0.8}] [expr {$spine_right - 0.1}] [expr {$nfet_y - 0.25}]

# nfet gates joined the same way
rect metal1 [expr {$nfet_x - 0.385}] [expr {$nfet_y - 1.39}] $trigger_right [expr {$nfet_y - 1.16}]
rect metal1 [expr {$nfet_x + 0.095}] [expr {$nfet_y + 1.16}] $trigger_right [expr {$nfet_y + 1.39}]
rect metal1 $trigger_left [expr {$nfet_y - 1.39}] $trigger_right [expr {$nfet_y + 1.39}]
rect via1 [expr {$trigger_left + 0.02}] [expr {$nfet_y - 0.3}] [expr {$trigger_right - 0.02}] [expr {$nfet_y + 0.3}]

# Secondary diodes above the inverter, their p-tap rings joined by diffusion
set gate_up_x [expr {$spine_right + 1.8}]
set gate_down_x [expr {$gate_up_x + 2.61}]
set gate_y [expr {$height - 4.9}]
set gate_parameters {w 0.5 l 5 viagl 90 viagr 90 viagt 90 viagb 90}
kit_device D_gate_up sky130_fd_pr__diode_pd2nw_05v5 $gate_up_x $gate_y {*}$gate_parameters
kit_device D_gate_down sky130_fd_pr__diode_pw2nd_05v5 $gate_down_x $gate_y {*}$gate_parameters
rect psubdiff [expr {$gate_up_x + 1.45}] [expr {$gate_y - 3.01}] [expr {$gate_down_x - 0.76}] [expr {$gate_y + 3.01}]

# D_gate_up's n-tap ring down to the pfet's source strap
rect metal1 [expr {$gate_up_x - 0.4}] [expr {$gate_y - 3.055}] [expr {$gate_up_x + 0.4}] [expr {$gate_y - 2.795}]
rect via1 [expr {$gate_up_x - 0.35}] [expr {$gate_y - 3.055}] [expr {$gate_up_x + 0.35}] [expr {$gate_y - 2.795}]
rect metal2 [expr {$gate_up_x - 0.38}] [expr {$gate_y - 3.085}] [expr {$gate_up_x + 0.38}] [expr {$gate_y - 2.765}]
rect metal2 [expr {$gate_up_x - 0.2}] [expr {$pfet_y + 2.0}] [expr {$gate_up_x + 0.2}] [expr {$gate_y - 2.9}]

# p-tap rings up to the cell's ring
rect metal1 [expr {$gate_up_x - 0.5}] [expr {$gate_y + 3.5}] [expr {$gate_up_x + 0.5}] [expr {$height - 0.25}]
rect metal1 [expr {$gate_down_x + 0.3}] [expr {$gate_y + 2.81}] [expr {$gate_down_x + 0.7}] [expr {$height - 0.25}]

# gate: both stripes joined on metal2 and taken up to the pin
foreach x [list $gate_up_x $gate_down_x] {
    rect via1 [expr {$x - 0.13}] [expr {$gate_y + 1.75}] [expr {$x + 0.13}] [expr {$gate_y + 2.3}]
}
rect metal2 [expr {$gate_up_x - 0.16}] [expr {$gate_y + 1.72}] [expr {$gate_down_x + 0.16}] [expr {$gate_y + 2.33}]
rect metal2 [expr {$gate_down_x - 0.2}] [expr {$gate_y + 1.72}] [expr {$gate_down_x + 0.2}] $height

# Trigger resistors: R_trigger0 next to the inverter, R_trigger5 at the right,
# joined alternately at the bottom and top heads
set res_left [expr {$spine_right + 6.2}]
set res_bottom [expr {$height - 44.0}]
set res_tap 0.4
set res_pitch 0.83
set res_half 19.58
set head_inner 17.445
set head_outer 19.55
set res_x0 [expr {$res_left + $res_tap + 0.48 + 0.175}]
set res_y [expr {$res_bottom + $res_tap + 0.48 + $res_half}]
set res_right [expr {$res_x0 + 5 * $res_pitch + 0.175 + 0.48 + $res_tap}]
set res_top [expr {$res_y + $res_half + 0.48 + $res_tap}]

proc res_x {position} {
    global res_x0 res_pitch
    return [expr {$res_x0 + $position * $res_pitch}]
}

proc head_join {first last end} {
    global res_y head_inner head_outer
    set sign [expr {$end eq "top" ? 1 : -1}]
    rect metal1 [expr {[res_x $first] - 0.125}] [expr {$res_y + $sign * $head_inner}] \
        [expr {[res_x $last] + 0.125}] [expr {$res_y + $sign * $head_outer}]
}

for {set position 0} {$position < 6} {incr position} {
    kit_device R_trigger$position sky130_fd_pr__res_high_po_0p35 [res_x $position] $res_y w 0.35 l 35 guard 0
}
tap_ring $res_left $res_bottom $res_right $res_top $res_tap
head_join 0 1 bottom
head_join 2 3 bottom
head_join 4 5 bottom
head_join 1 2 top
head_join 3 4 top

# vdd into R_trigger0's top head
set x [res_x 0]
set y [expr {$res_y + 19.24}]
rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.6}]
via_stack [expr {$x - 0.5}] [expr {$y + 0.5}] [expr {$x + 0.5}] [expr {$y + 1.4}] 2 4

# Trigger: the MIM strip turns up past the end of the MIM row, runs back
# under the resistors to the inverter's gates, and up the right-hand side to
# R_trigger5's top head
set riser_left [expr {$width - 1.15}]
set riser_right [expr {$riser_left + 0.3}]
set x [res_x 5]
set y [expr {$res_y + 17.84}]
rect metal4 $mim_left 0.85 [expr {$riser_right + 0.2}] 2.05
via_stack [expr {$riser_left - 0.2}] 0.85 [expr {$riser_right + 0.2}] 2.05 2 4
rect metal2 $riser_left 0.85 $riser_right [expr {$y + 0.16}]
rect metal2 $trigger_left [expr {$plane_top + 0.5}] $riser_right [expr {$plane_top + 0.82}]
rect metal2 $trigger_left [expr {$plane_top + 0.5}] $trigger_right [expr {$pfet_y + 0.6}]
rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] $riser_right [expr {$y + 0.16}]
net_label trigger metal2 [expr {($riser_left + $riser_right) / 2.0}] 20.0

# Substrate ring round the cell
tap_ring 0 0 $width $height $ring

# Ports in the schematic's order
pin rfin metal4 1 0 [expr {$down_y - $edge - 0.22}] 2.0 [expr {$up_y + $edge + 0.22}]
pin gate metal2 2 [expr {$gate_down_x - 0.25}] [expr {$height - 0.6}] [expr {$gate_down_x + 0.25}] $height
pin vdd metal4 3 [expr {$width - 2.0}] [expr {$split_y + 0.25}] $width $top_plate
pin vss metal4 4 [expr {$width - 2.0}] $plane_top $width [expr {$split_y - 0.25}]

finish_cell lna_esd
