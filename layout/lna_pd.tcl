# lna_pd layout: PMOS row in the n-well over the NMOS row, a tie rail on each

source [file join [file dirname [info script]] draw.tcl]

begin_cell lna_pd

# Device columns
set width 3.9
set moffn_x 0.9
set inverter_x 2.1
set moffp_x 3.2

# Row levels
set vss_top 0.6
set nmos_bottom 0.9
set pmos_bottom 2.74
set pmos_top 6.74
set vdd_bottom 7.04
set height 7.64

# The kit's PMOS cells draw their own well down to 0.5 um below the diffusion.
# Ours starts at the same level, because a step between the two fails the well
# spacing rule, and MOFFN's diffusion stays the required 0.34 um below it.
set nwell_bottom [expr {$pmos_bottom - 0.5}]

# Devices. A generated cell's origin is 0.155 um above the middle of an NMOS
# diffusion and 0.18 um below the middle of a PMOS one.
kit_device MINVN sky130_fd_pr__nfet_01v8 $inverter_x [expr {$nmos_bottom + 0.25 + 0.155}] \
    w 0.5 l 0.15 nf 1 guard 0 topc 1 botc 0
kit_device MOFFN sky130_fd_pr__nfet_01v8 $moffn_x [expr {$nmos_bottom + 0.5 + 0.155}] \
    w 1 l 0.5 nf 1 guard 0 topc 1 botc 0
kit_device MINVP sky130_fd_pr__pfet_01v8 $inverter_x [expr {$pmos_bottom + 0.5 - 0.18}] \
    w 1 l 0.15 nf 1 guard 0 topc 0 botc 1
kit_device MOFFP sky130_fd_pr__pfet_01v8 $moffp_x [expr {$pmos_bottom + 2.0 - 0.18}] \
    w 4 l 0.15 nf 1 guard 0 topc 0 botc 1

# Well and ties
rect nwell 0 $nwell_bottom $width $height
tap_strip 0.2 0.2 [expr {$width - 0.2}] $vss_top p
tap_strip 0.2 $vdd_bottom [expr {$width - 0.2}] [expr {$vdd_bottom + 0.4}] n
rect metal1 0 0 $width $vss_top
rect metal1 0 $vdd_bottom $width $height

# Sources to the rails
rect metal1 [expr {$moffn_x + 0.28}] [expr {$vss_top - 0.1}] [expr {$moffn_x + 0.51}] [expr {$nmos_bottom + 0.3}]
rect metal1 [expr {$inverter_x - 0.335}] [expr {$vss_top - 0.1}] [expr {$inverter_x - 0.105}] [expr {$nmos_bottom + 0.3}]
rect metal1 [expr {$inverter_x - 0.335}] [expr {$pmos_bottom + 0.7}] [expr {$inverter_x - 0.105}] [expr {$vdd_bottom + 0.1}]
rect metal1 [expr {$moffp_x - 0.335}] [expr {$pmos_top - 0.3}] [expr {$moffp_x - 0.105}] [expr {$vdd_bottom + 0.1}]

# pd: inverter gates joined, on to MOFFN's gate and the left edge
set pd_bottom [expr {$nmos_bottom + 1.16}]
set pd_top [expr {$pd_bottom + 0.23}]
rect metal1 [expr {$inverter_x - 0.145}] [expr {$nmos_bottom + 0.66}] [expr {$inverter_x + 0.145}] [expr {$pmos_bottom - 0.205}]
rect metal1 0 $pd_bottom [expr {$inverter_x + 0.145}] $pd_top

# pd_b: inverter drains joined beside the gate strip, on to MOFFP's gate
set strip_left [expr {$inverter_x + 0.3}]
set strip_right [expr {$inverter_x + 0.56}]
rect metal1 [expr {$inverter_x + 0.105}] [expr {$pmos_bottom + 0.1}] $strip_right [expr {$pmos_bottom + 0.4}]
rect metal1 [expr {$inverter_x + 0.105}] [expr {$nmos_bottom + 0.1}] $strip_right [expr {$nmos_bottom + 0.4}]
rect metal1 $strip_left [expr {$nmos_bottom + 0.1}] $strip_right [expr {$pmos_bottom + 0.4}]
rect metal1 $strip_left [expr {$pmos_bottom - 0.435}] [expr {$moffp_x + 0.145}] [expr {$pmos_bottom - 0.205}]
net_label pd_b metal1 [expr {($strip_left + $strip_right) / 2.0}] [expr {$nmos_bottom + 0.7}]

# Ports in the schematic's order
set iref_y [expr {($pmos_bottom + $pmos_top) / 2.0}]
set nbias_y [expr {$nmos_bottom + 0.5}]
pin pd metal1 1 0 $pd_bottom 0.5 $pd_top
pin iref metal1 2 [expr {$moffp_x + 0.105}] [expr {$iref_y - 0.25}] $width [expr {$iref_y + 0.25}]
pin nbias metal1 3 0 [expr {$nbias_y - 0.25}] [expr {$moffn_x - 0.28}] [expr {$nbias_y + 0.25}]
pin vdd metal1 4 0 $vdd_bottom 1.0 $height
pin vss metal1 5 0 0 1.0 $vss_top

finish_cell lna_pd
