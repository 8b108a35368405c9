# lna_dac layout: common-centroid unit row, switch row below, code inverters at the side

# Sizes that may change
# MDUMP copies the mirror device M3: total width and number of fingers
set MDUMP_W  24
set MDUMP_NF 12
set DUMMY_W  12     ;# a dummy is drawn like a unit (W = 12, nf = 2)

# Helpers
snap internal
drc off
load lna_dac
box 0 0 0 0

proc sn {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc R {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    box [sn $x1]um [sn $y1]um [sn $x2]um [sn $y2]um
    paint $layer
}

# via1 centred at x y (metal1 widened e/w, metal2 n/s)
proc V1 {x y} {
    box [sn [expr {$x - 0.13}]]um [sn [expr {$y - 0.13}]]um \
        [sn [expr {$x + 0.13}]]um [sn [expr {$y + 0.13}]]um
    sky130::via1_draw
}
proc V2 {x y} {
    box [sn [expr {$x - 0.14}]]um [sn [expr {$y - 0.14}]]um \
        [sn [expr {$x + 0.14}]]um [sn [expr {$y + 0.14}]]um
    sky130::via2_draw
}
# li to metal1 contact centred at x y
proc MC {x y} {
    box [sn [expr {$x - 0.085}]]um [sn [expr {$y - 0.085}]]um \
        [sn [expr {$x + 0.085}]]um [sn [expr {$y + 0.085}]]um
    sky130::mcon_draw
}

# Place a kit device (magic::gencell) with its cell origin at x y
array set gendefs {}
proc place {inst dev x y params} {
    global gendefs
    set key "$dev $params"
    if {![info exists gendefs($key)]} {
        box 0 0 0 0
        magic::gencell sky130::$dev $inst {*}$params
        select cell $inst
        set gendefs($key) [instance list celldef]
        delete
    }
    box [sn $x]um [sn $y]um [sn $x]um [sn $y]um
    getcell $gendefs($key) child 0 0 parent [sn $x]um [sn $y]um
    identify $inst
}

# Tap ring: centre lines x1..x2, y1..y2; type nsd/nsc or psd/psc.
# full = 1 puts metal1 over the whole ring, else li only.
proc ring {x1 y1 x2 y2 dtype ctype full} {
    set h 0.17
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        R $dtype [expr {$a - $h}] [expr {$b - $h}] [expr {$c + $h}] [expr {$d + $h}]
        R $ctype [expr {$a + 0.3}] [expr {$b - 0.085}] [expr {$c - 0.3}] [expr {$d + 0.085}]
        R li [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        if {$full} {
            R mcon [expr {$a + 0.3}] [expr {$b - 0.085}] [expr {$c - 0.3}] [expr {$d + 0.085}]
            R m1 [expr {$a - $h}] [expr {$b - $h}] [expr {$c + $h}] [expr {$d + $h}]
        }
    }
    foreach {a b c d} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        R $dtype [expr {$a - $h}] [expr {$b - $h}] [expr {$c + $h}] [expr {$d + $h}]
        R $ctype [expr {$a - 0.085}] [expr {$b + 0.3}] [expr {$c + 0.085}] [expr {$d - 0.3}]
        R li [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        if {$full} {
            R mcon [expr {$a - 0.085}] [expr {$b + 0.3}] [expr {$c + 0.085}] [expr {$d - 0.3}]
            R m1 [expr {$a - $h}] [expr {$b - $h}] [expr {$c + $h}] [expr {$d + $h}]
        }
    }
}

# a net name (not a port) at a point on the net's metal
proc netlabel {name layer x y} {
    box [sn $x]um [sn $y]um [sn $x]um [sn $y]um
    label $name c $layer
}

proc label_port {name layer x1 y1 x2 y2} {
    box [sn $x1]um [sn $y1]um [sn $x2]um [sn $y2]um
    label $name c $layer
    port make
}

# The unit row: one line per slot, left to right
# unit NAME W : MU<b>_<k> is a unit of bit b, MREF_<k> a quarter of MREF (all nf = 2)
# Common-centroid order, mirror-symmetric about the middle slot (MU0_0):
#   A R A B C B A R A D A R A B C B A R A   (A bit 3, B bit 2, C bit 1, D bit 0, R ref)
set slots {}
proc unit {name w} { lappend ::slots [list $name $w] }
unit MU3_0  12
unit MREF_0 12
unit MU3_1  12
unit MU2_0  12
unit MU1_0  12
unit MU2_1  12
unit MU3_2  12
unit MREF_1 12
unit MU3_3  12
unit MU0_0  12
unit MU3_4  12
unit MREF_2 12
unit MU3_5  12
unit MU2_2  12
unit MU1_1  12
unit MU2_3  12
unit MU3_6  12
unit MREF_3 12
unit MU3_7  12

# Geometry (um)
set colp  2.29          ;# column pitch of an L = 2 device (finger + contact)
set pitch 5.5           ;# slot pitch
set gapc  [expr {$pitch - 2 * $colp}]   ;# outer column to outer column of neighbours
set sw    0.6           ;# switch offset from the pair's centre

set xA  21.0                                    ;# MBASEA centre
set xDL [expr {$xA + 8 * $colp + $gapc + $colp}]  ;# left dummy
set nsl [llength $slots]
set xDR [expr {$xDL + ($nsl + 1) * $pitch}]      ;# right dummy
set xB  [expr {$xDR + $colp + $gapc + 8 * $colp}] ;# MBASEB centre
set xRL [expr {$xA - 8 * $colp - 1.18}]          ;# n-tap ring, left centre line
set xRR [expr {$xB + 8 * $colp + 1.18}]

# finger widths and the lowest diffusion edge of the row
set wfmax [expr {$DUMMY_W / 2.0}]
foreach s $slots {
    set wf [expr {[lindex $s 1] / 2.0}]
    if {$wf > $wfmax} { set wfmax $wf }
}
if {6.0 > $wfmax} { set wfmax 6.0 }

set yG   0.0                              ;# gate contacts of the row (moved below)
# all y values are first taken with yG = 0, then shifted so the cell starts at y = 0
set ybot [expr {-0.32 - $wfmax}]
set yBL  [expr {$ybot - 1.0}]             ;# base line
set yNL  [expr {$ybot - 2.5}]             ;# nbias line, 1.1 um clear of base and dump
set yDL  [expr {$ybot - 4.0}]             ;# dump line
set yST  [expr {$ybot - 5.0}]             ;# top of the switches' diffusion
set wsw  4.0
set ySG  [expr {$yST - $wsw - 0.32}]      ;# switch gate contacts
set yVL  [expr {$ySG - 0.9}]              ;# vss line
set yC {}
for {set k 0} {$k < 8} {incr k} { lappend yC [expr {$yVL - 0.8 * ($k + 1)}] }
set yRB  [expr {[lindex $yC 7] - 1.0}]    ;# n-tap ring bottom centre line
set yRT  1.0                              ;# n-tap ring top centre line

set Y0 [expr {-($yRB - 0.35)}]
foreach v {yG ybot yBL yNL yDL yST ySG yVL yRB yRT} { set $v [expr {[set $v] + $Y0}] }
set yC2 {}
foreach v $yC { lappend yC2 [expr {$v + $Y0}] }
set yC $yC2

# N-well and its ring around the main array
R nwell [expr {$xRL - 0.35}] [expr {$yRB - 0.35}] [expr {$xRR + 0.35}] [expr {$yRT + 0.35}]
ring $xRL $yRB $xRR $yRT nsd nsc 1
# ring to the vdd sheet
for {set x [expr {$xRL + 1.5}]} {$x < $xRR - 1.0} {set x [expr {$x + 5.0}]} {
    V1 $x $yRT
    V2 $x $yRT
}

# The PMOS row
# gencell's w is the width of one finger (the device's W is w * nf).
# An L = 2, topc device with finger width wf has its origin at
# (x, yG - 0.14 - wf/2): diffusion top at yG - 0.32, gate contacts at yG.
proc row_device {inst x w nf} {
    global yG
    set wf [expr {double($w) / $nf}]
    place $inst sky130_fd_pr__pfet_01v8 $x [expr {$yG - 0.14 - $wf / 2.0}] \
        [list w [sn $wf] l 2 nf $nf guard 0 topc 1 botc 0]
    return $wf
}
# gate bar over the contacts of an nf-finger device centred at x, with a via to
# iref on each finger unless iref = 0
proc gate_bar {x nf iref} {
    global yG colp
    set hs [expr {$nf / 2.0 * $colp}]
    R m1 [expr {$x - $hs + 0.165}] [expr {$yG - 0.115}] [expr {$x + $hs - 0.165}] [expr {$yG + 0.115}]
    if {$iref} {
        for {set f 0} {$f < $nf} {incr f} {
            V1 [expr {$x - $hs + ($f + 0.5) * $colp}] $yG
        }
    }
}
# vdd via stack (metal1 to metal3) on the column at x, middle of a device of finger width wf
proc vdd_stack {x wf} {
    global yG
    set y [expr {$yG - 0.32 - $wf / 2.0}]
    V1 $x $y
    V2 $x $y
}
# metal1 between the middle column and the gate bar (drain to gate)
proc diode {x} {
    global yG
    R m1 [expr {$x - 0.115}] [expr {$yG - 0.42}] [expr {$x + 0.115}] [expr {$yG + 0.115}]
}

# iref line
set xIL [expr {$xRL - 1.5}]
R m2 $xIL [expr {$yG - 0.25}] [expr {$xB + 8 * $colp}] [expr {$yG + 0.25}]

# base halves: 16 fingers each; even columns vdd, odd columns base
foreach {inst x} [list MBASEA $xA MBASEB $xB] {
    set wf [row_device $inst $x 96 16]
    gate_bar $x 16 1
    for {set c 0} {$c <= 16} {incr c} {
        set cx [expr {$x + ($c - 8) * $colp}]
        if {$c % 2 == 0} {
            vdd_stack $cx $wf
        } else {
            # base column down to the base line
            R m1 [expr {$cx - 0.115}] [expr {$yG - 0.32 - $wf + 0.1}] [expr {$cx + 0.115}] [expr {$yBL - 0.1}]
            V1 $cx $yBL
        }
    }
}

# dummies: gate, drain, source and body at vdd
foreach {inst x} [list MDUMMYL $xDL MDUMMYR $xDR] {
    set wf [row_device $inst $x $DUMMY_W 2]
    R m1 [expr {$x - $colp - 0.115}] [expr {$yG - 0.115}] [expr {$x + $colp + 0.115}] [expr {$yG + 0.115}]
    foreach cx [list [expr {$x - $colp}] [expr {$x + $colp}]] {
        R m1 [expr {$cx - 0.115}] [expr {$yG - 0.42}] [expr {$cx + 0.115}] [expr {$yG + 0.115}]
        vdd_stack $cx $wf
    }
    diode $x
}

# switch pair under a slot, centred at xc: left device (gate gl, outer to line yl),
# right device (gate gr, outer to line yr); the inner columns join in a bridge
proc switch_pair {xc nl nr yl yr gl gr} {
    global yST wsw
    foreach {inst x yline ygate side} [list $nl [expr {$xc - $::sw}] $yl $gl -1 \
                                            $nr [expr {$xc + $::sw}] $yr $gr 1] {
        place $inst sky130_fd_pr__pfet_01v8 $x [expr {$yST - $wsw / 2.0 - 0.18}] \
            [list w $wsw l 0.15 nf 1 guard 0 topc 0 botc 1]
        # outer column up to its line
        set ox [expr {$x + $side * 0.22}]
        R m1 [expr {$ox - 0.115}] [expr {$yST - 0.3}] [expr {$ox + 0.115}] [expr {$yline - 0.1}]
        V1 $ox $yline
        # gate down to its line
        R m1 [expr {$x - 0.145}] [expr {$yST - $wsw - 0.32}] [expr {$x + 0.145}] [expr {$ygate + 0.1}]
        V1 $x $ygate
    }
    R m1 [expr {$xc - 0.495}] [expr {$yST - 0.3}] [expr {$xc + 0.495}] [expr {$yST + 0.3}]
}

# unit slots
set xfirst [expr {$xDL + $pitch}]
for {set s 0} {$s < $nsl} {incr s} {
    set name [lindex $slots $s 0]
    set w    [lindex $slots $s 1]
    set x    [expr {$xDL + ($s + 1) * $pitch}]
    set wf   [row_device $name $x $w 2]
    foreach cx [list [expr {$x - $colp}] [expr {$x + $colp}]] { vdd_stack $cx $wf }
    gate_bar $x 2 1
    if {[string match MREF_* $name]} {
        diode $x
    } else {
        regexp {^MU([0-9])_([0-9]+)$} $name -> b k
        # middle column down to the switch pair
        R m1 [expr {$x - 0.115}] [expr {$yG - 0.32 - $wf + 0.1}] [expr {$x + 0.115}] [expr {$yST + 0.3}]
        netlabel unit${b}_$k m1 $x [expr {$yST + 0.6}]
        switch_pair $x MN${b}_$k MD${b}_$k $yNL $yDL \
            [lindex $yC [expr {2 * $b}]] [lindex $yC [expr {2 * $b + 1}]]
    }
}

# MBASESW: 16 devices (W = 4 each) as 8 pairs under MBASEB's base columns
for {set k 0} {$k < 8} {incr k} {
    set xc [expr {$xB + (2 * $k + 1 - 8) * $colp}]
    R m1 [expr {$xc - 0.115}] [expr {$yBL}] [expr {$xc + 0.115}] [expr {$yST + 0.3}]
    switch_pair $xc MBASESW_[expr {2 * $k}] MBASESW_[expr {2 * $k + 1}] $yNL $yNL $yVL $yVL
}

# horizontal lines under the row (metal2, 0.4 wide)
proc hline {y x1 x2} { R m2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}] }
set xsw0 [expr {$xfirst - $sw - 0.5}]
hline $yBL [expr {$xA - 8 * $colp + $colp - 0.3}] [expr {$xB + 7 * $colp + 0.3}]
set xNend [expr {$xRR + 1.6}]
hline $yNL $xsw0 $xNend

# vdd sheet on metal3 over the row
R m3 [expr {$xRL - 0.2}] [expr {$ybot + 0.2}] [expr {$xRR + 0.2}] [expr {$yRT + 0.2}]

# The side: code inverters
set xSL [expr {$xRR + 2.5}]             ;# side rings, left centre line
set px  2.0
set xcol {}
for {set j 0} {$j < 8} {incr j} { lappend xcol [expr {$xSL + 1.2 + $px * $j}] }
set xSR [expr {[lindex $xcol 7] + 1.2}]

set yPb [expr {$yDL - 1.5}]             ;# PMOS diffusion bottom (W = 1)
set yPt [expr {$yPb + 1.0}]
set yNt [expr {$yPb - 2.44}]            ;# NMOS diffusion top (W = 0.5)
set yNb [expr {$yNt - 0.5}]
set yJ  [expr {$yPb - 1.23}]            ;# between the two rings: gate jogs

R nwell [expr {$xSL - 0.35}] [expr {$yPb - 1.18}] [expr {$xSR + 0.35}] [expr {$yPt + 0.87}]
ring $xSL [expr {$yPb - 0.83}] $xSR [expr {$yPt + 0.52}] nsd nsc 0
ring $xSL [expr {$yNb - 0.52}] $xSR [expr {$yPb - 1.63}] psd psc 0

# side n-tap ring to the main ring (vdd) on metal1
R m1 [expr {$xRR}] [expr {$yPb - 0.35}] [expr {$xSL + 0.12}] [expr {$yPb - 0.05}]
MC $xSL [expr {$yPb - 0.2}]

for {set j 0} {$j < 8} {incr j} {
    set b [expr {$j / 2}]
    set x [lindex $xcol $j]
    if {$j % 2 == 0} { set pn MINVP$b; set nn MINVN$b } else { set pn MBUFP$b; set nn MBUFN$b }
    place $pn sky130_fd_pr__pfet_01v8 $x [expr {$yPb + 0.5 - 0.18}] \
        [list w 1 l 0.15 nf 1 guard 0 topc 0 botc 1]
    place $nn sky130_fd_pr__nfet_01v8 $x [expr {$yNt - 0.25 + 0.155}] \
        [list w 0.5 l 0.15 nf 1 guard 0 topc 1 botc 0]
    # sources: PMOS up to the n-tap ring, NMOS down to the p-tap ring
    R m1 [expr {$x - 0.335}] [expr {$yPt - 0.1}] [expr {$x - 0.105}] [expr {$yPt + 0.52 + 0.145}]
    MC [expr {$x - 0.22}] [expr {$yPt + 0.52}]
    R m1 [expr {$x - 0.335}] [expr {$yNb + 0.1}] [expr {$x - 0.105}] [expr {$yNb - 0.52 - 0.145}]
    MC [expr {$x - 0.22}] [expr {$yNb - 0.52}]
    # gates: PMOS gate contact (bottom) to NMOS gate contact (top)
    R m1 [expr {$x - 0.145}] [expr {$yNt + 0.275}] [expr {$x + 0.145}] [expr {$yPb - 0.32}]
    # drains: jog right, via to a metal2 vertical
    set xo [expr {$x + 0.55}]
    R m1 [expr {$x + 0.105}] [expr {$yPb + 0.5 - 0.13}] [expr {$xo + 0.1}] [expr {$yPb + 0.5 + 0.13}]
    V1 $xo [expr {$yPb + 0.5}]
    R m1 [expr {$x + 0.105}] [expr {$yNb + 0.25 - 0.13}] [expr {$xo + 0.1}] [expr {$yNb + 0.25 + 0.13}]
    V1 $xo [expr {$yNb + 0.25}]
    R m2 [expr {$xo - 0.13}] [expr {$yNb + 0.25}] [expr {$xo + 0.13}] [expr {$yPb + 0.5}]
    # output down to its code line on metal3
    V2 $xo [expr {$yNb + 0.25}]
    set yl [lindex $yC $j]
    R m3 [expr {$xo - 0.19}] [expr {$yl}] [expr {$xo + 0.19}] [expr {$yNb + 0.25}]
    V2 $xo $yl
    if {$j % 2 == 0} {
        # input code<b>: via stack on the gate, metal3 up to the top edge
        V1 $x $yJ
        V2 $x $yJ
        R m3 [expr {$x - 0.19}] $yJ [expr {$x + 0.19}] [expr {$yRT + 0.35}]
    } else {
        # input from the inverter before (code<b>_b)
        set xi [expr {[lindex $xcol [expr {$j - 1}]] + 0.55}]
        V1 $x $yJ
        R m2 [expr {$xi - 0.13}] [expr {$yJ - 0.13}] [expr {$x}] [expr {$yJ + 0.13}]
    }
}

# MDUMP: MDUMP_NF devices of MDUMP_W / MDUMP_NF, gate and drain on dump
set wfd [expr {double($MDUMP_W) / $MDUMP_NF}]
set xM0 [expr {$xSR + 1.5}]                 ;# its p-tap ring, left centre line
set yMb [expr {$yDL - 1.2}]                 ;# diffusion bottom
set yMt [expr {$yMb + $wfd}]
set xMR [expr {$xM0 + 2.0 + 1.2 * ($MDUMP_NF - 1)}]
ring $xM0 [expr {$yMb - 0.81}] $xMR [expr {$yMt + 0.52}] psd psc 0
for {set i 0} {$i < $MDUMP_NF} {incr i} {
    set x [expr {$xM0 + 1.0 + 1.2 * $i}]
    place MDUMP_$i sky130_fd_pr__nfet_01v8 $x [expr {$yMb + $wfd / 2.0 - 0.155}] \
        [list w [sn $wfd] l 0.15 nf 1 guard 0 topc 0 botc 1]
    # drain (left) to the gate contact and to the dump line
    R m1 [expr {$x - 0.335}] [expr {$yMb - 0.39}] [expr {$x - 0.105}] [expr {$yMb + 0.1}]
    V1 [expr {$x - 0.22}] $yDL
    # source (right) up to the ring
    R m1 [expr {$x + 0.105}] [expr {$yMt - 0.1}] [expr {$x + 0.335}] [expr {$yMt + 0.52 + 0.145}]
    MC [expr {$x + 0.22}] [expr {$yMt + 0.52}]
}

# dump line: from the first MD to MDUMP
hline $yDL $xsw0 [expr {$xM0 + 1.0 + 1.2 * ($MDUMP_NF - 1)}]

# vss line: MBASESW gates, the inverters' p-tap ring and MDUMP's ring
set xV0 [expr {$xB - 7 * $colp - $sw - 0.4}]
hline $yVL $xV0 [expr {$xM0 + 0.9}]
foreach {xv yr} [list [expr {$xSL + 0.5}] [expr {$yNb - 0.52}] [expr {$xM0 + 0.6}] [expr {$yMb - 0.81}]] {
    MC $xv $yr
    V1 $xv $yr
    R m2 [expr {$xv - 0.13}] $yVL [expr {$xv + 0.13}] $yr
}

# code lines
set xCend [expr {[lindex $xcol 7] + 0.9}]
foreach y $yC { hline $y $xsw0 $xCend }

# names of the inner nets
for {set b 0} {$b < 4} {incr b} {
    netlabel code${b}_b   m2 [expr {$xsw0 + 0.2}] [lindex $yC [expr {2 * $b}]]
    netlabel code${b}_buf m2 [expr {$xsw0 + 0.2}] [lindex $yC [expr {2 * $b + 1}]]
}
netlabel base m2 [expr {$xA - 7 * $colp}] $yBL
netlabel dump m2 [expr {$xsw0 + 0.2}] $yDL

# Ports, in the schematic's order
label_port iref  metal2 $xIL [expr {$yG - 0.25}] [expr {$xIL + 1.0}] [expr {$yG + 0.25}]
label_port nbias metal2 [expr {$xNend - 1.0}] [expr {$yNL - 0.2}] $xNend [expr {$yNL + 0.2}]
for {set b 0} {$b < 4} {incr b} {
    set x [lindex $xcol [expr {2 * $b}]]
    label_port code$b metal3 [expr {$x - 0.19}] [expr {$yRT - 0.65}] [expr {$x + 0.19}] [expr {$yRT + 0.35}]
}
label_port vdd metal3 [expr {$xRL}] [expr {$yRT - 0.5}] [expr {$xRL + 2.0}] [expr {$yRT + 0.2}]
label_port vss metal2 [expr {$xM0 - 0.1}] [expr {$yVL - 0.2}] [expr {$xM0 + 0.9}] [expr {$yVL + 0.2}]

# Write
select top cell
save lna_dac
writeall force
gds write ../lna_dac.gds
quit -noprompt
