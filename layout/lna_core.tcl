# lna_core layout: inductively degenerated nfet_01v8 cascode with its MIMs and feed resistors

# Device sizes
set cin_size 28
set cin_columns 1
set cex_size 6
set m1_w 2
set m1_l 0.15
set m1_nf 30
set m1_rows 4
set m2_w 2
set m2_l 0.15
set m2_nf 5
set m2_rows 4
set r1_w 1.41
set r1_l 4.3
set c3_size 20
set rdamp_w 2.85
set rdamp_l 5
set cs_size 15
set cp_size 6
set cdec_size 30
set cdec_count 23
set cdec_columns 6

# Floorplan
set top_edge 192.0
set ring_left 70.0
set yc 175.0

drc off
units internal
snap internal
load lna_core
cellname delete (UNNAMED)

proc u {value} {
    return [expr {int(round($value * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

# Metals lo..hi on one rectangle with the vias between them. Via4 needs a
# wider inset than the others for its metal5 surround.
proc stack {x1 y1 x2 y2 lo hi} {
    for {set k $lo} {$k <= $hi} {incr k} {
        rect metal$k $x1 $y1 $x2 $y2
    }
    for {set k $lo} {$k < $hi} {incr k} {
        set inset [expr {$k == 4 ? 0.15 : 0.05}]
        rect via$k [expr {$x1 + $inset}] [expr {$y1 + $inset}] \
            [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    }
}

# Each parameter set is generated once and then instanced by its origin
proc place {name device x y args} {
    global generated
    set key [list $device {*}$args]
    if {![info exists generated($key)]} {
        box values 0 0 0 0
        magic::gencell sky130::$device $name {*}$args
        set generated($key) [instance list celldef $name]
        select cell $name
        delete
    }
    box values [u $x] [u $y] [u $x] [u $y]
    getcell $generated($key) child 0 0 parent [u $x] [u $y]
    identify $name
    select clear
}

proc ptap_ring {x1 y1 x2 y2 width} {
    set sides [list \
        [list $x1 $y1 $x2 [expr {$y1 + $width}]] \
        [list $x1 [expr {$y2 - $width}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + $width}] $y2] \
        [list [expr {$x2 - $width}] $y1 $x2 $y2]]
    foreach side $sides {
        lassign $side a b c d
        rect psubdiff $a $b $c $d
        rect locali $a $b $c $d
        rect metal1 $a $b $c $d
    }
    foreach side $sides {
        lassign $side a b c d
        rect psubdiffcont [expr {$a + 0.2}] [expr {$b + 0.2}] [expr {$c - 0.2}] [expr {$d - 0.2}]
        rect mcon [expr {$a + 0.25}] [expr {$b + 0.25}] [expr {$c - 0.25}] [expr {$d - 0.25}]
    }
}

proc pin {name layer x1 y1 x2 y2 index} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    label $name center $layer
    port make $index
}

# MIM unit outlines about the cell origin: bottom plate, top plate contact
# and the kit's bottom-plate via3 column on the right
proc mim_plate {size x y} {
    set hx [expr {$size / 2.0 + 0.93}]
    set hy [expr {$size / 2.0 + 0.2}]
    return [list [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]]
}

proc mim_top {size x y} {
    set h [expr {$size / 2.0}]
    return [list [expr {$x - $h - 0.53}] [expr {$y - $h + 0.2}] [expr {$x + $h - 0.93}] [expr {$y + $h - 0.2}]]
}

proc mim_strip {size x y} {
    set h [expr {$size / 2.0}]
    return [list [expr {$x + $h + 0.43}] [expr {$y - $h - 0.14}] [expr {$x + $h + 0.91}] [expr {$y + $h + 0.14}]]
}

# Top plates of a column are joined on metal4 across the gap between units,
# where via4 can land: Magic refuses via4 stacked on the MIM contact.
proc mim_bridge {size x y pitch} {
    lassign [mim_top $size $x $y] a b c d
    set next [expr {$b + $pitch}]
    rect metal4 [expr {$a + 1.0}] [expr {$d - 0.3}] [expr {$c - 1.0}] [expr {$next + 0.3}]
    rect via4 [expr {$a + 1.2}] [expr {$d + 0.25}] [expr {$c - 1.2}] [expr {$next - 0.25}]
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

# Bottom end of a resistor up to metal5 and down to the supply strap. The
# pad is widened for via4 and the metal5 width rule.
proc res_to_supply {width length x y strap_top} {
    lassign [res_terminal $width $length $x $y bottom] a b c d
    stack $a $b $c $d 1 3
    set half [expr {max(1.0, $width / 2.0 - 0.05)}]
    stack [expr {$x - $half}] $b [expr {$x + $half}] $d 3 5
    rect metal5 [expr {$x - $half}] [expr {$strap_top - 1.0}] [expr {$x + $half}] $d
}

# Supply decoupling array
set dec_hx [expr {$cdec_size / 2.0 + 0.93}]
set dec_hy [expr {$cdec_size / 2.0 + 0.2}]
set dec_px [expr {2 * $dec_hx + 1.2}]
set dec_py [expr {2 * $dec_hy + 1.2}]
set dec_rows [expr {($cdec_count + $cdec_columns - 1) / $cdec_columns}]
set dec_right [expr {$cdec_columns * $dec_px - 1.2}]
set dec_top [expr {$dec_rows * $dec_py - 1.2}]

for {set k 0} {$k < $cdec_count} {incr k} {
    set col [expr {$k % $cdec_columns}]
    set row [expr {$k / $cdec_columns}]
    set x [expr {$dec_hx + $col * $dec_px}]
    set y [expr {$dec_hy + $row * $dec_py}]
    place xc6_$k sky130_fd_pr__cap_mim_m3_1 $x $y w $cdec_size l $cdec_size
    if {$k + $cdec_columns < $cdec_count} {
        mim_bridge $cdec_size $x $y $dec_py
    }
}

# Bottom plates joined into one vss plane
rect metal3 0 0 $dec_right [expr {($dec_rows - 1) * $dec_py - 1.2}]
set last_row_right [expr {(($cdec_count - 1) % $cdec_columns + 1) * $dec_px - 1.2}]
rect metal3 0 0 $last_row_right $dec_top

# Supply strap over the array
rect metal5 0 0 $dec_right [expr {($dec_rows - 1) * $dec_py - 1.2}]
rect metal5 0 0 $last_row_right $dec_top

# M1 and M2 in one p-tap ring
set m1_half [expr {$m1_nf * 0.24 + 0.145}]
set m2_half [expr {$m2_nf * 0.24 + 0.145}]
set pitch 0.48
set row_pitch [expr {$m1_w + 1.09}]
set x1c [expr {$ring_left + 2.0 + 0.9 + $m1_half}]
set x2c [expr {$x1c + $m1_half + 1.0 + $m2_half}]
set hw [expr {$m1_w / 2.0}]
set rows_half [expr {($m1_rows - 1) * $row_pitch / 2.0}]
set strap_top [expr {$yc + $rows_half + $hw + 0.4}]
set strap_bottom [expr {$yc - $rows_half - $hw - 0.4}]
set ring_top [expr {$strap_top + 2.0}]

# A larger Cex above the ring raises the top edge
set top_edge [expr {max($top_edge, $ring_top + $cex_size + 2.9)}]

place xm1 sky130_fd_pr__nfet_01v8 $x1c $yc w $m1_w l $m1_l nf $m1_nf m $m1_rows guard 0
place xm2 sky130_fd_pr__nfet_01v8 $x2c $yc w $m2_w l $m2_l nf $m2_nf m $m2_rows guard 0

set gate_bar_left [expr {$x1c - $m1_half - 0.9}]
set gate_bar_right [expr {$x1c - $m1_half - 0.3}]
set cgate_bar_left [expr {$x2c + $m2_half + 0.3}]
set cgate_bar_right [expr {$x2c + $m2_half + 0.9}]
set collector_left [expr {$x2c + $m2_half + 1.2}]
set collector_right [expr {$x2c + $m2_half + 2.0}]
set m2_last_even [expr {$x2c + (($m2_nf / 2) * 2 - $m2_nf / 2.0) * $pitch + 0.145}]

# Source rows on metal3, joined by a spine between M1 and M2 so that no
# source plate covers the gate straps
set source_left [expr {$x1c - $m1_half + 0.15}]
set spine_left [expr {$x1c + $m1_half + 0.1}]
set spine_right [expr {$x2c - $m2_half - 0.1}]

for {set r 0} {$r < $m1_rows} {incr r} {
    set rc [expr {$yc + $r * $row_pitch - $rows_half}]

    # Source and drain columns: even ones up to the cascode_source bar,
    # odd ones down to the source bar (M1) or the drain bar (M2)
    foreach {xc nf} [list $x1c $m1_nf $x2c $m2_nf] {
        for {set j 0} {$j <= $nf} {incr j} {
            set x [expr {$xc + ($j - $nf / 2.0) * $pitch}]
            if {$j % 2 == 0} {
                rect via1 [expr {$x - 0.13}] [expr {$rc + 0.15}] [expr {$x + 0.13}] [expr {$rc + $hw - 0.35}]
            } else {
                rect via1 [expr {$x - 0.13}] [expr {$rc - $hw + 0.35}] [expr {$x + 0.13}] [expr {$rc - 0.15}]
            }
        }
    }
    rect metal2 [expr {$x1c - $m1_half}] [expr {$rc + 0.1}] $m2_last_even [expr {$rc + $hw - 0.3}]
    rect metal2 [expr {$x1c - $m1_half + 0.48}] [expr {$rc - $hw + 0.3}] [expr {$x1c + $m1_half - 0.48}] [expr {$rc - 0.1}]
    rect metal3 $source_left [expr {$rc - $hw + 0.3}] $spine_right [expr {$rc - 0.1}]
    rect via2 [expr {$x1c - $m1_half + 0.55}] [expr {$rc - $hw + 0.35}] [expr {$x1c + $m1_half - 0.55}] [expr {$rc - 0.15}]
    rect metal2 [expr {$x2c - $m2_half + 0.48}] [expr {$rc - $hw + 0.3}] $collector_right [expr {$rc - 0.1}]

    # Gate straps over the poly contacts between rows
    if {$r < $m1_rows - 1} {
        set y1 [expr {$rc + $hw + 0.16}]
        set y2 [expr {$rc + $row_pitch - $hw - 0.16}]
    } else {
        set y1 [expr {$rc + $hw + 0.16}]
        set y2 $strap_top
    }
    rect metal1 $gate_bar_left $y1 [expr {$x1c + $m1_half}] $y2
    rect metal1 [expr {$x2c - $m2_half}] $y1 $cgate_bar_right $y2
    if {$r == 0} {
        rect metal1 $gate_bar_left $strap_bottom [expr {$x1c + $m1_half}] [expr {$rc - $hw - 0.16}]
        rect metal1 [expr {$x2c - $m2_half}] $strap_bottom $cgate_bar_right [expr {$rc - $hw - 0.16}]
    }
}

# cascode_source rows joined between M1 and M2
set first_row [expr {$yc - $rows_half}]
set last_row [expr {$yc + $rows_half}]
rect metal2 [expr {$x1c + $m1_half - 0.145}] [expr {$first_row + 0.1}] [expr {$x2c - $m2_half - 0.2}] [expr {$last_row + $hw}]

set ring_bottom [expr {$strap_bottom - 1.2 - 1.0}]
set ring_right [expr {$collector_right + 2.0}]
ptap_ring $ring_left $ring_bottom $ring_right $ring_top 1.0

# Gate bar of M1 stacked up to metal4
stack $gate_bar_left $strap_bottom $gate_bar_right $strap_top 1 4

# Source strap: spine up to the wide strap above M1 and on to the source pin
rect metal3 $spine_left [expr {$yc - $rows_half - $hw + 0.3}] $spine_right $top_edge
rect metal3 $source_left [expr {$strap_top + 0.3}] $spine_right $top_edge

# Drain collector of M2
rect metal2 $collector_left [expr {$first_row - $hw}] $collector_right $strap_top
stack $collector_left [expr {$first_row - $hw}] $collector_right $strap_top 2 4

# Cascode gate bar of M2, out under the ring on metal2
set cgate_drop [expr {$strap_bottom - 0.8}]
rect metal1 $cgate_bar_left $cgate_drop $cgate_bar_right $strap_top
stack $cgate_bar_left $cgate_drop $cgate_bar_right [expr {$cgate_drop + 0.6}] 1 2

# Substrate ties down to the vss plane
set c3_hy [expr {$c3_size / 2.0 + 0.2}]
set c3_y [expr {$dec_top + 1.2 + $c3_hy}]
set c3_top [expr {$c3_y + $c3_hy}]
stack [expr {$ring_left + 8.0}] $ring_bottom [expr {$ring_left + 14.0}] [expr {$ring_bottom + 1.0}] 1 3
rect metal3 [expr {$ring_left + 8.0}] [expr {$c3_top - 0.5}] [expr {$ring_left + 14.0}] $ring_bottom

# Cex beside M1's gate, on the source strap
set cex_x [expr {$gate_bar_left + 0.5 + $cex_size / 2.0 + 0.53}]
set cex_y [expr {$top_edge - 1.0 - $cex_size / 2.0 - 0.2}]
place xc2 sky130_fd_pr__cap_mim_m3_1 $cex_x $cex_y w $cex_size l $cex_size
lassign [mim_plate $cex_size $cex_x $cex_y] a b c d
rect metal3 $a $b $spine_right $d
lassign [mim_top $cex_size $cex_x $cex_y] cex_top_left cex_top_bottom cex_top_right cex_top_top

# Gate line: M1's gate bar to Cex and the gate pin, on metal4
rect metal4 $gate_bar_left $strap_top [expr {$gate_bar_left + 1.0}] [expr {$cex_top_bottom + 0.5}]
rect metal4 $cex_top_left $cex_top_top [expr {$cex_top_left + 1.5}] $top_edge

# Input DC block Cin, two rows per column
set cin_hx [expr {$cin_size / 2.0 + 0.93}]
set cin_hy [expr {$cin_size / 2.0 + 0.2}]
set cin_left 4.0
set cin_bottom [expr {$top_edge - 2.0 - 4 * $cin_hy - 1.2}]
set k 0
for {set col 0} {$col < $cin_columns} {incr col} {
    foreach row {0 1} {
        set x [expr {$cin_left + $cin_hx + $col * (2 * $cin_hx + 1.2)}]
        set y [expr {$cin_bottom + $cin_hy + $row * (2 * $cin_hy + 1.2)}]
        place xc1_$k sky130_fd_pr__cap_mim_m3_1 $x $y w $cin_size l $cin_size
        if {$row == 0} {
            mim_bridge $cin_size $x $y [expr {2 * $cin_hy + 1.2}]
        }
        incr k
    }
}
set cin_right [expr {$cin_left + $cin_columns * (2 * $cin_hx + 1.2) - 1.2}]
set cin_top [expr {$cin_bottom + 4 * $cin_hy + 1.2}]
rect metal3 $cin_left $cin_bottom $cin_right $cin_top

# rfin: bottom plates out to the left edge on metal4
set cin_mid [expr {($cin_bottom + $cin_top) / 2.0}]
rect metal3 1.0 [expr {$cin_mid - 10.0}] $cin_left [expr {$cin_mid + 10.0}]
stack 1.0 [expr {$cin_mid - 10.0}] 3.6 [expr {$cin_mid + 10.0}] 3 4
rect metal4 0 [expr {$cin_mid - 10.0}] 3.6 [expr {$cin_mid + 10.0}]

# lg_in: top plates joined on metal5 over the bridges, up to the top edge
set cin_bridge_y [expr {$cin_bottom + 2 * $cin_hy + 0.6}]
set lg_left [expr {[lindex [mim_top $cin_size [expr {$cin_left + $cin_hx}] 0] 0] + 1.0}]
set lg_right [expr {[lindex [mim_top $cin_size [expr {$cin_right - $cin_hx}] 0] 2] - 1.0}]
rect metal5 $lg_left [expr {$cin_bridge_y - 1.5}] $lg_right [expr {$cin_bridge_y + 1.5}]
rect metal5 [expr {$lg_right - 12.0}] [expr {$cin_bridge_y - 1.5}] $lg_right $top_edge

# Cascode gate decoupling C3, on the vss plane below the ring
set c3_hx [expr {$c3_size / 2.0 + 0.93}]
set c3_x0 [expr {$cgate_bar_left - 4.0}]
set c3_x1 [expr {$c3_x0 + 2 * $c3_hx + 1.2}]
place xc3_0 sky130_fd_pr__cap_mim_m3_1 $c3_x0 $c3_y w $c3_size l $c3_size
place xc3_1 sky130_fd_pr__cap_mim_m3_1 $c3_x1 $c3_y w $c3_size l $c3_size
rect metal3 [expr {$c3_x0 - $c3_hx}] [expr {$dec_top - 0.5}] [expr {$c3_x1 + $c3_hx}] $c3_top

# Cascode gate: M2's bar, both C3 top plates and R1 on one metal4 bar above C3
set cgate_bar_y [expr {$c3_top + 1.5}]
set cgate_bar_top [expr {$cgate_bar_y + 1.2}]
rect metal2 [expr {$cgate_bar_left - 0.2}] $cgate_bar_y [expr {$cgate_bar_right + 0.2}] [expr {$cgate_drop + 0.6}]
stack [expr {$cgate_bar_left - 0.2}] $cgate_bar_y [expr {$cgate_bar_right + 0.2}] $cgate_bar_top 2 4
foreach x [list $c3_x0 $c3_x1] {
    lassign [mim_top $c3_size $x $c3_y] a b c d
    rect metal4 [expr {$a + 2.0}] [expr {$d - 0.5}] [expr {$a + 7.0}] $cgate_bar_top
}
set cgate_bar_left_end [expr {[lindex [mim_top $c3_size $c3_x0 $c3_y] 0] + 2.0}]

# R1 from the cascode gate to vdd, beside C3 and clear of Cp's vss strap
set cs_hx [expr {$cs_size / 2.0 + 0.93}]
set cs_hy [expr {$cs_size / 2.0 + 0.2}]
set cs_x [expr {$ring_right + 2.0 + $cs_hx}]
set cp_hx [expr {$cp_size / 2.0 + 0.93}]
set cp_x [expr {$cs_x + $cs_hx + 2.0 + $cp_hx}]
set r1_x [expr {max($c3_x1 + $c3_hx + 5.0, $cp_x + $cp_hx + 2.5)}]
set r1_y [expr {$dec_top + 1.5 + ($r1_l - 0.16) / 2.0 + 2.045 + 0.8}]
place xr1 [res_device $r1_w] $r1_x $r1_y w $r1_w l $r1_l
lassign [res_terminal $r1_w $r1_l $r1_x $r1_y top] a b c d
stack $a $b $c $d 1 4
rect metal4 $a $b $c $cgate_bar_top
rect metal4 $cgate_bar_left_end $cgate_bar_y $c $cgate_bar_top
res_to_supply $r1_w $r1_l $r1_x $r1_y $dec_top

# Output: Cs in series, Cp to vss, R_damp across Ld
set cs_y [expr {$top_edge - 1.0 - $cs_hy}]
place xc4 sky130_fd_pr__cap_mim_m3_1 $cs_x $cs_y w $cs_size l $cs_size
lassign [mim_top $cs_size $cs_x $cs_y] cs_top_left cs_top_bottom cs_top_right cs_top_top

# Drain line: collector to the drain pin and to Cs, on metal4
rect metal4 $collector_left $strap_top [expr {$collector_left + 1.0}] $top_edge
rect metal4 $collector_left [expr {$cs_top_bottom + 0.5}] [expr {$cs_top_left + 1.0}] [expr {$cs_top_bottom + 3.0}]

# R_damp below Cs, its drain end up into Cs's top plate
set rd_hx [expr {$rdamp_w / 2.0 + 0.8}]
set rd_x [expr {$ring_right + 2.0 + $rd_hx}]
set rd_y [expr {$cs_y - $cs_hy - 1.5 - ($rdamp_l - 0.16) / 2.0 - 2.8}]
place xr2 [res_device $rdamp_w] $rd_x $rd_y w $rdamp_w l $rdamp_l
lassign [res_terminal $rdamp_w $rdamp_l $rd_x $rd_y top] a b c d
stack $a $b $c $d 1 4
rect metal4 $a $b $c [expr {$cs_top_bottom + 0.5}]
res_to_supply $rdamp_w $rdamp_l $rd_x $rd_y $dec_top

# rfout: Cs bottom plate to Cp and the rfout pin, on metal4
set cp_y $cs_y
place xc5 sky130_fd_pr__cap_mim_m3_1 $cp_x $cp_y w $cp_size l $cp_size
lassign [mim_strip $cs_size $cs_x $cs_y] a b c d
lassign [mim_top $cp_size $cp_x $cp_y] cp_top_left cp_top_bottom cp_top_right cp_top_top
rect metal4 $a [expr {$cp_y - 1.3}] [expr {$cp_top_left + 0.5}] [expr {$cp_y + 1.3}]
rect metal4 [expr {$cp_top_left + 0.5}] $cp_top_top [expr {$cp_top_left + 4.0}] $top_edge

# Cp bottom plate down to the vss plane
lassign [mim_plate $cp_size $cp_x $cp_y] a b c d
rect metal3 [expr {$a + 2.0}] [expr {$dec_top - 0.5}] $c $b

# Pins
pin rfin metal4 0 [expr {$cin_mid - 2.0}] 1.0 [expr {$cin_mid + 2.0}] 1
pin lg_in metal5 [expr {$lg_right - 12.0}] [expr {$top_edge - 1.0}] $lg_right $top_edge 2
pin gate metal4 $cex_top_left [expr {$top_edge - 1.0}] [expr {$cex_top_left + 1.5}] $top_edge 3
pin source metal3 [expr {$spine_right - 6.0}] [expr {$top_edge - 1.0}] $spine_right $top_edge 4
pin drain metal4 $collector_left [expr {$top_edge - 1.0}] [expr {$collector_left + 1.0}] $top_edge 5
pin rfout metal4 [expr {$cp_top_left + 0.5}] [expr {$top_edge - 1.0}] [expr {$cp_top_left + 4.0}] $top_edge 6
pin vdd metal5 [expr {$dec_right - 20.0}] 0 $dec_right 2.0 7
pin vss metal3 0 20.0 2.0 40.0 8

select top cell
save lna_core
writeall force
gds write ../lna_core.gds
quit -noprompt
