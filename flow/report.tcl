# Slack, routing checks and area of the routed lna_ctrl, one "name = value" line each

proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "report: $name is not set"
    }
    return $::env($name)
}

proc readable {path} {
    if {![file readable $path]} {
        error "report: cannot read $path"
    }
    return $path
}

set odb [readable [setting FINAL_ODB]]
set spef [readable [setting FINAL_SPEF]]
set route_drc [readable [setting ROUTE_DRC]]
set sdc [readable [setting SDC_FILE]]
set report_file [setting REPORT_FILE]
set libraries [dict create slow [setting SLOW_LIBERTY] fast [setting FAST_LIBERTY]]

# Corners
define_corners {*}[dict keys $libraries]
dict for {corner files} $libraries {
    foreach file $files {
        read_liberty -corner $corner [readable $file]
    }
}
read_db $odb
set block [ord::get_db_block]

# Constraints and parasitics
# The flow extracts one SPEF with the platform's typical rules, and both corners
# use it. The SDC brings the 5% derate. Its set_load is timed wrongly until the
# SPEF is read again, and its port budgets need the tree's parasitics, so the
# SPEF is read before and after it.
proc read_parasitics {spef corners} {
    foreach corner $corners {
        read_spef -corner $corner $spef
    }
}
read_parasitics $spef [dict keys $libraries]
set ::clock_tree_built 1
source $sdc
set_propagated_clock [all_clocks]
read_parasitics $spef [dict keys $libraries]

set lines {}
proc record {name value} {
    lappend ::lines "$name = $value"
}

# Slack
# OpenSTA gives about 1e30 where no path is timed, which must not pass as slack.
foreach corner [dict keys $libraries] {
    foreach {check side} {setup max hold min} {
        set slack [sta::worst_slack -corner $corner -$side]
        if {![string is double -strict $slack] || abs($slack) > 1e6} {
            error "report: no timed $check path at the $corner corner"
        }
        record ${check}_slack_${corner}_ns [format %.4f $slack]
    }
}

# Routing checks
proc count_violations {path} {
    set count 0
    set stream [open $path]
    while {[gets $stream line] >= 0} {
        if {[regexp {^\s*violation type:} $line]} {
            incr count
        }
    }
    close $stream
    return $count
}
record route_drc_violations [count_violations $route_drc]

set final_drc [file rootname $report_file]_drc.rpt
drt::check_drc -output_file $final_drc
record final_drc_violations [count_violations $final_drc]

record antenna_violations [check_antennas]

set unrouted 0
foreach net [$block getNets] {
    if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} continue
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
    if {[$net getWire] eq "NULL"} {
        puts "report: net [$net getName] has no routing"
        incr unrouted
    }
}
record unrouted_nets $unrouted

# Cells and area
set cells 0
set physical 0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getType] in {CORE_SPACER CORE_WELLTAP} || [string match -nocase *decap* [$master getName]]} {
        incr physical
    } else {
        incr cells
    }
}
record cells $cells
record fill_tap_cells $physical

set micron [$block getDbUnitsPerMicron]
foreach {name box} [list core_area_um2 [$block getCoreArea] die_area_um2 [$block getDieArea]] {
    record $name [format %.2f [expr {double([$box dx]) * [$box dy] / $micron / $micron}]]
}

set stream [open $report_file w]
puts $stream [join $lines \n]
close $stream
