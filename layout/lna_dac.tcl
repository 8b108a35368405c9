# lna_dac layout: common-centroid unit row, switch row below, code drivers and dump load at the side

source [file join [file dirname [info script]] draw.tcl]

begin_cell lna_dac

# Unit row
# Each slot is a unit MU<b>_<k> or a quarter of MREF, W um in two fingers of L = 2.
# The order mirrors about MU0_0, so every bit and the reference are centred on it.
set slots {}
proc slot {name width} {
    lappend ::slots [list $name $width]
}
slot MU3_0  12
slot MREF_0 12
slot MU3_1  12
slot MU2_0  12
slot MU1_0  12
slot MU2_1  12
slot MU3_2  12
slot MREF_1 12
slot MU3_3  12
slot MU0_0  12
slot MU3_4  12
slot MREF_2 12
slot MU3_5  12
slot MU2_2  12
slot MU1_1  12
slot MU2_3  12
slot MU3_6  12
slot MREF_3 12
slot MU3_7  12

# Row with the dummies and the base halves at the ends: name, W, fingers
set base_fingers 16
set row [list [list MBASEA 96 $base_fingers] [list MDUMMYL 12 2]]
foreach item $slots {
    lappend row [list {*}$item 2]
}
lappend row [list MDUMMYR 12 2] [list MBASEB 96 $base_fingers]

set switch_width 4
set base_switch_width 4
set mdump_width 1
set mdump_fingers 24

# Pitches
set finger_pitch 2.29
set device_gap 0.92
set tap 0.4
set line_pitch 1.2
set code_pitch 0.8
set driver_pitch 2.0

# Levels, from the bottom up
set finger_max 0
foreach item $row {
    lassign $item name width fingers
    set finger_max [expr {max($finger_max, double($width) / $fingers)}]
}
set ring_bottom 0.2
set code_y {}
for {set j 0} {$j < 8} {incr j} {
    lappend code_y [expr {$ring_bottom + $tap + 0.6 + $code_pitch * (7 - $j)}]
}
set vss_y [expr {[lindex $code_y 0] + $code_pitch}]
set switch_gate_y [expr {$vss_y + 0.9}]
set switch_top [expr {$switch_gate_y + $switch_width + 0.32}]
set dump_y [expr {$switch_top + 1.0}]
set nbias_y [expr {$dump_y + $line_pitch}]
set base_y [expr {$nbias_y + $line_pitch}]
set row_bottom [expr {$base_y + 1.0}]
set gate_y [expr {$row_bottom + $finger_max + 0.32}]
set ring_top [expr {$gate_y + 1.0}]
set block_top [expr {$ring_top + 0.2}]

# Centres along the row; edge is a device's first column
set ring_left 0.2
set row_x {}
set edge [expr {$ring_left + $tap + 0.6 + 0.145}]
foreach item $row {
    set fingers [lindex $item 2]
    lappend row_x [expr {$edge + $fingers / 2.0 * $finger_pitch}]
    set edge [expr {$edge + $fingers * $finger_pitch + $device_gap}]
}
set ring_right [expr {$edge - $device_gap + 0.145 + 0.6 + $tap}]

proc column_x {x fingers column} {
    return [expr {$x + ($column - $fingers / 2.0) * $::finger_pitch}]
}

# One via stack on a 0.4 um square
proc via_at {x y lo hi} {
    via_stack [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] $lo $hi
}

proc horizontal_line {y x1 x2} {
    rect metal2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

# Well and tie ring of the main array
rect nwell 0 0 [expr {$ring_right + 0.2}] $block_top
tap_ring $ring_left $ring_bottom $ring_right $ring_top $tap n
for {set x [expr {$ring_left + 1.5}]} {$x < $ring_right - 1.5} {set x [expr {$x + 5.0}]} {
    via_stack [expr {$x - 0.5}] [expr {$ring_top - $tap}] [expr {$x + 0.5}] $ring_top 1 3
}

# A pair of steering switches centred on x, tops at switch_top. Their inner columns
# meet in a bridge, the outer ones rise to their lines and the gates drop to theirs.
proc switch_pair {x width left right left_line right_line left_gate right_gate} {
    set top $::switch_top
    foreach name [list $left $right] side {-1 1} line [list $left_line $right_line] \
            gate [list $left_gate $right_gate] {
        set device_x [expr {$x + $side * 0.6}]
        kit_device $name sky130_fd_pr__pfet_01v8 $device_x [expr {$top - $width / 2.0 - 0.18}] \
            w $width l 0.15 nf 1 guard 0 topc 0 botc 1
        set outer [expr {$device_x + $side * 0.22}]
        rect metal1 [expr {$outer - 0.115}] [expr {$top - 0.3}] [expr {$outer + 0.115}] $line
        via_at $outer $line 1 2
        set pad [expr {$top - $width - 0.32}]
        rect metal1 [expr {$device_x - 0.145}] $gate [expr {$device_x + 0.145}] [expr {$pad + 0.1}]
        via_at $device_x $gate 1 2
    }
    rect metal1 [expr {$x - 0.495}] [expr {$top - 0.3}] [expr {$x + 0.495}] [expr {$top + 0.3}]
}

# Row devices
set unit_x {}
set base_switch 0
foreach item $row x $row_x {
    lassign $item name width fingers
    set finger [expr {double($width) / $fingers}]
    set bottom [expr {$gate_y - 0.32 - $finger}]
    kit_device $name sky130_fd_pr__pfet_01v8 $x [expr {$gate_y - 0.14 - $finger / 2.0}] \
        w [format %g $finger] l 2 nf $fingers guard 0 topc 1 botc 0
    set left [column_x $x $fingers 0]
    set right [column_x $x $fingers $fingers]

    # gate bar; the dummies tie gate and all columns to vdd
    if {[string match MDUMMY* $name]} {
        rect metal1 [expr {$left - 0.115}] [expr {$gate_y - 0.115}] [expr {$right + 0.115}] [expr {$gate_y + 0.115}]
    } else {
        rect metal1 [expr {$left + 0.165}] [expr {$gate_y - 0.115}] [expr {$right - 0.165}] [expr {$gate_y + 0.115}]
        for {set f 0} {$f < $fingers} {incr f} {
            via_at [column_x $x $fingers [expr {$f + 0.5}]] $gate_y 1 2
        }
    }

    for {set c 0} {$c <= $fingers} {incr c} {
        set cx [column_x $x $fingers $c]
        if {$c % 2 == 0 || [string match MDUMMY* $name]} {
            via_stack [expr {$cx - 0.2}] [expr {$bottom + 0.3}] [expr {$cx + 0.2}] [expr {$gate_y - 0.62}] 1 3
        }
        if {$c % 2 == 0 && ![string match MDUMMY* $name]} {
            continue
        }
        switch -glob $name {
            MDUMMY* - MREF* {
                rect metal1 [expr {$cx - 0.115}] [expr {$gate_y - 0.37}] [expr {$cx + 0.115}] $gate_y
            }
            MBASE* {
                # base columns to the base line; the middle four feed a pair of MBASESW each
                if {abs($c - $fingers / 2) < 4} {
                    rect metal1 [expr {$cx - 0.115}] [expr {$switch_top + 0.3}] [expr {$cx + 0.115}] [expr {$bottom + 0.05}]
                    switch_pair $cx $base_switch_width MBASESW_$base_switch MBASESW_[expr {$base_switch + 1}] \
                        $nbias_y $nbias_y $vss_y $vss_y
                    incr base_switch 2
                } else {
                    rect metal1 [expr {$cx - 0.115}] $base_y [expr {$cx + 0.115}] [expr {$bottom + 0.05}]
                }
                via_at $cx $base_y 1 2
            }
            default {
                rect metal1 [expr {$cx - 0.115}] [expr {$switch_top + 0.3}] [expr {$cx + 0.115}] [expr {$bottom + 0.05}]
            }
        }
    }

    # unit drain to its switch pair
    if {[regexp {^MU([0-9])_([0-9]+)$} $name -> bit k]} {
        lappend unit_x $x
        net_label unit${bit}_$k metal1 $x [expr {$switch_top + 0.6}]
        switch_pair $x $switch_width MN${bit}_$k MD${bit}_$k $nbias_y $dump_y \
            [lindex $code_y [expr {2 * $bit}]] [lindex $code_y [expr {2 * $bit + 1}]]
    }
}

# iref, base and nbias lines, and vdd on metal3 over the row
set base_a [lindex $row_x 0]
set base_b [lindex $row_x end]
rect metal2 0 [expr {$gate_y - 0.25}] [expr {[column_x $base_b $base_fingers $base_fingers] - 0.5}] [expr {$gate_y + 0.25}]
horizontal_line $base_y [expr {[column_x $base_a $base_fingers 1] - 0.3}] [expr {[column_x $base_b $base_fingers [expr {$base_fingers - 1}]] + 0.3}]
horizontal_line $nbias_y 0 [expr {[column_x $base_b $base_fingers [expr {$base_fingers / 2 + 3}]] + 1.32}]
set first_unit [lindex $unit_x 0]
rect metal3 $ring_left $row_bottom $ring_right $ring_top

# The side: dump load above the dump line, code drivers above the vss line
set side_x [expr {$ring_right + 0.8}]
set driver_x {}
for {set j 0} {$j < 8} {incr j} {
    lappend driver_x [expr {$side_x + 1.0 + $driver_pitch * $j}]
}
set side_right [expr {[lindex $driver_x end] + 1.6}]

# MDUMP: one device in its own p-tap ring, gates and even columns on dump.
# The kit puts the gate contacts of these short fingers alternately on top and
# bottom, so both rows get a bar.
set dump_ring_bottom [expr {$dump_y + 0.6}]
set dump_ring_top [expr {$dump_ring_bottom + 3.48}]
set dump_x [expr {$side_right - 6.8}]
set dump_mid [expr {$dump_ring_bottom + 1.74}]
tap_ring [expr {$side_right - 13.6}] $dump_ring_bottom $side_right $dump_ring_top $tap p
kit_device MDUMP sky130_fd_pr__nfet_01v8 $dump_x $dump_mid \
    w $mdump_width l 0.15 nf $mdump_fingers guard 0 topc 1 botc 0
set dump_left [expr {$dump_x - $mdump_fingers / 2.0 * 0.48}]
set dump_right [expr {$dump_x + $mdump_fingers / 2.0 * 0.48}]
foreach side {-1 1} {
    rect metal1 [expr {$dump_left - 0.115}] [expr {$dump_mid + $side * 0.66}] \
        [expr {$dump_right + 0.115}] [expr {$dump_mid + $side * 0.89}]
}
for {set c 0} {$c <= $mdump_fingers} {incr c} {
    set cx [expr {$dump_left + 0.48 * $c}]
    if {$c % 2 == 0} {
        rect metal1 [expr {$cx - 0.115}] [expr {$dump_mid - 0.66}] [expr {$cx + 0.115}] [expr {$dump_mid + 0.66}]
    } else {
        via_at $cx $dump_mid 1 2
        rect metal2 [expr {$cx - 0.13}] $dump_mid [expr {$cx + 0.13}] [expr {$dump_ring_top - 0.2}]
        via_at $cx [expr {$dump_ring_top - 0.2}] 1 2
    }
}
via_at $dump_left [expr {$dump_mid - 0.775}] 1 2
rect metal2 [expr {$dump_left - 0.13}] $dump_y [expr {$dump_left + 0.13}] [expr {$dump_mid - 0.775}]
horizontal_line $dump_y [expr {$first_unit + 0.32}] [expr {$dump_left + 0.2}]

# MDUMP's ring down to the vss line at the right edge
via_at [expr {$side_right - 0.2}] [expr {$dump_ring_bottom + 0.2}] 1 2
rect metal2 [expr {$side_right - 0.33}] $vss_y [expr {$side_right - 0.07}] [expr {$dump_ring_bottom + 0.2}]

# Code drivers: inverter and buffer per bit, PMOS row over NMOS row
set nmos_y [expr {$vss_y + 1.205}]
set pmos_y [expr {$vss_y + 4.06}]
set nmos_mid [expr {$vss_y + 1.05}]
set pmos_mid [expr {$vss_y + 4.24}]
set joint_y [expr {$vss_y + 2.5}]
set ntap_bottom [expr {$vss_y + 5.34}]
rect nwell [expr {$ring_right + 0.1}] [expr {$vss_y + 2.7}] [expr {[lindex $driver_x end] + 1.0}] [expr {$ntap_bottom + $tap + 0.2}]
tap_strip $ring_right $ntap_bottom [expr {[lindex $driver_x end] + 0.8}] [expr {$ntap_bottom + $tap}] n
tap_strip $side_x [expr {$vss_y - 0.2}] $side_right [expr {$vss_y + 0.2}] p
via_stack [expr {$side_x + 0.3}] [expr {$vss_y - 0.18}] [expr {$side_right - 0.6}] [expr {$vss_y + 0.18}] 1 2
horizontal_line $vss_y [expr {[column_x $base_a $base_fingers [expr {$base_fingers / 2 - 3}]] - 1.3}] $side_right

for {set j 0} {$j < 8} {incr j} {
    set bit [expr {$j / 2}]
    set x [lindex $driver_x $j]
    set out [expr {$x + 0.55}]
    if {$j % 2 == 0} {
        set names [list MINVP$bit MINVN$bit]
    } else {
        set names [list MBUFP$bit MBUFN$bit]
    }
    kit_device [lindex $names 0] sky130_fd_pr__pfet_01v8 $x $pmos_y w 1 l 0.15 nf 1 guard 0 topc 0 botc 1
    kit_device [lindex $names 1] sky130_fd_pr__nfet_01v8 $x $nmos_y w 0.5 l 0.15 nf 1 guard 0 topc 1 botc 0

    # sources to the ties, gates joined
    rect metal1 [expr {$x - 0.335}] [expr {$pmos_y + 0.58}] [expr {$x - 0.105}] [expr {$ntap_bottom + 0.1}]
    rect metal1 [expr {$x - 0.335}] [expr {$vss_y + 0.1}] [expr {$x - 0.105}] [expr {$nmos_y - 0.3}]
    rect metal1 [expr {$x - 0.145}] [expr {$nmos_y + 0.255}] [expr {$x + 0.145}] [expr {$pmos_y - 0.525}]

    # drains on metal2, output down to its code line on metal3
    foreach y [list $pmos_mid $nmos_mid] {
        rect metal1 [expr {$x + 0.105}] [expr {$y - 0.2}] [expr {$out + 0.2}] [expr {$y + 0.2}]
    }
    via_at $out $pmos_mid 1 2
    via_at $out $nmos_mid 1 3
    rect metal2 [expr {$out - 0.13}] $nmos_mid [expr {$out + 0.13}] $pmos_mid
    set line [lindex $code_y $j]
    rect metal3 [expr {$out - 0.2}] $line [expr {$out + 0.2}] $nmos_mid
    via_at $out $line 2 3

    if {$j % 2 == 0} {
        # code input on metal3 to the top edge
        via_at $x $joint_y 1 3
        rect metal3 [expr {$x - 0.2}] $joint_y [expr {$x + 0.2}] $block_top
    } else {
        via_at $x $joint_y 1 2
        set previous_out [expr {[lindex $driver_x [expr {$j - 1}]] + 0.55}]
        rect metal2 [expr {$previous_out - 0.13}] [expr {$joint_y - 0.2}] $x [expr {$joint_y + 0.2}]
    }
}

# Code lines under the switch row, each up to its driver
foreach y $code_y x $driver_x {
    horizontal_line $y [expr {$first_unit - 1.1}] [expr {$x + 0.85}]
}

# Inner net names
for {set bit 0} {$bit < 4} {incr bit} {
    net_label code${bit}_b metal2 [expr {$first_unit - 0.9}] [lindex $code_y [expr {2 * $bit}]]
    net_label code${bit}_buf metal2 [expr {$first_unit - 0.9}] [lindex $code_y [expr {2 * $bit + 1}]]
}
net_label base metal2 [expr {[column_x $base_a $base_fingers 1] - 0.1}] $base_y
net_label dump metal2 [expr {$first_unit + 0.5}] $dump_y

# Ports, in the schematic's order
pin iref metal2 1 0 [expr {$gate_y - 0.25}] 1.0 [expr {$gate_y + 0.25}]
pin nbias metal2 2 0 [expr {$nbias_y - 0.2}] 1.0 [expr {$nbias_y + 0.2}]
for {set bit 0} {$bit < 4} {incr bit} {
    set x [lindex $driver_x [expr {2 * $bit}]]
    pin code$bit metal3 [expr {3 + $bit}] [expr {$x - 0.2}] [expr {$block_top - 1.0}] [expr {$x + 0.2}] $block_top
}
pin vdd metal3 7 [expr {$ring_left + 0.5}] [expr {$ring_top - $tap}] [expr {$ring_left + 2.5}] $ring_top
pin vss metal2 8 [expr {$side_right - 1.0}] [expr {$vss_y - 0.2}] $side_right [expr {$vss_y + 0.2}]

finish_cell lna_dac
