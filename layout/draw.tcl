# Drawing words shared by the block scripts. Coordinates are in um, on the
# 5 nm grid of the kit.

proc grid_value {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc begin_cell {name} {
    drc off
    snap internal
    cellname rename (UNNAMED) $name
    box values 0 0 0 0
}

# Saves the cell and the kit's generated devices beside it, writes the GDS
# one folder up (build/layout) and leaves Magic
proc finish_cell {name} {
    select top cell
    select clear
    save $name
    writeall force
    gds write ../$name.gds
    quit -noprompt
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid_value [expr {min($x1, $x2)}]] [grid_value [expr {min($y1, $y2)}]] \
        [grid_value [expr {max($x1, $x2)}]] [grid_value [expr {max($y1, $y2)}]]
    paint $layer
}

# Metals lo to hi over one rectangle, with the vias between them. Magic cuts
# each via layer into the kit's cut array; via4 needs a wider inset for its
# metal5 enclosure.
proc via_stack {x1 y1 x2 y2 lo hi} {
    for {set level $lo} {$level <= $hi} {incr level} {
        rect metal$level $x1 $y1 $x2 $y2
    }
    for {set level $lo} {$level < $hi} {incr level} {
        set inset [expr {$level == 4 ? 0.15 : 0.05}]
        rect via$level [expr {min($x1, $x2) + $inset}] [expr {min($y1, $y2) + $inset}] \
            [expr {max($x1, $x2) - $inset}] [expr {max($y1, $y2) - $inset}]
    }
}

# Number of cuts Magic puts in a via rectangle of one side's length: 0.15 um
# cuts at 0.17 um spacing after a 0.055 um border (via1)
proc via1_cuts {length} {
    return [expr {int(floor(($length - 0.11 + 0.17) / 0.32 + 1e-9))}]
}

# A kit device from its generator, its cell origin at (x, y). "orient N" among
# the parameters turns it; equal parameter sets share one generated cell.
proc kit_device {name device x y args} {
    global kit_cells
    set orient 0
    if {[dict exists $args orient]} {
        set orient [dict get $args orient]
        set args [dict remove $args orient]
    }
    set key [list $device {*}$args]
    if {![info exists kit_cells($key)]} {
        box values 0 0 0 0
        magic::gencell sky130::$device $name {*}$args
        set kit_cells($key) [instance list celldef $name]
        select cell $name
        delete
    }
    box values [grid_value $x] [grid_value $y] [grid_value $x] [grid_value $y]
    getcell $kit_cells($key) $orient child 0 0 parent [grid_value $x] [grid_value $y]
    identify $name
    select clear
}

# A substrate or well tie strip: diffusion, contacts, local interconnect and
# metal1 over one rectangle at least 0.34 um across
proc tap_strip {x1 y1 x2 y2 {kind p}} {
    set diffusion [expr {$kind eq "p" ? "psubdiff" : "nsubdiff"}]
    set contact [expr {$kind eq "p" ? "psubdiffcont" : "nsubdiffcont"}]
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    set bottom [expr {min($y1, $y2)}]
    set top [expr {max($y1, $y2)}]
    foreach layer [list $diffusion locali metal1] {
        rect $layer $left $bottom $right $top
    }
    if {$right - $left >= $top - $bottom} {
        set middle [expr {($bottom + $top) / 2.0}]
        rect $contact [expr {$left + 0.2}] [expr {$middle - 0.085}] [expr {$right - 0.2}] [expr {$middle + 0.085}]
        rect mcon [expr {$left + 0.25}] [expr {$middle - 0.085}] [expr {$right - 0.25}] [expr {$middle + 0.085}]
    } else {
        set middle [expr {($left + $right) / 2.0}]
        rect $contact [expr {$middle - 0.085}] [expr {$bottom + 0.2}] [expr {$middle + 0.085}] [expr {$top - 0.2}]
        rect mcon [expr {$middle - 0.085}] [expr {$bottom + 0.25}] [expr {$middle + 0.085}] [expr {$top - 0.25}]
    }
}

# Tie ring whose outer edge is the rectangle x1 y1 x2 y2
proc tap_ring {x1 y1 x2 y2 width {kind p}} {
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    set bottom [expr {min($y1, $y2)}]
    set top [expr {max($y1, $y2)}]
    tap_strip $left $bottom $right [expr {$bottom + $width}] $kind
    tap_strip $left [expr {$top - $width}] $right $top $kind
    tap_strip $left [expr {$bottom + $width}] [expr {$left + $width}] [expr {$top - $width}] $kind
    tap_strip [expr {$right - $width}] [expr {$bottom + $width}] $right [expr {$top - $width}] $kind
}

# A port in the top cell: metal, label and port number (the schematic's order)
proc pin {name layer index x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name center $layer
    port make $index
}

# A net name on its metal, not a port
proc net_label {name layer x y} {
    box values [grid_value $x] [grid_value $y] [grid_value $x] [grid_value $y]
    label $name center $layer
}
