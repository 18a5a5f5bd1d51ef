# ------------------------------------------------------------------------------
# figures.tcl  -  slack and violations of the routed dac_logic
# ------------------------------------------------------------------------------

set root    $::env(FLOW_ROOT)
set results $::env(FLOW_RESULTS)
set reports $::env(FLOW_REPORTS)
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

proc need { path } {
    if {![file readable $path]} {
        error "missing flow output $path"
    }
    return $path
}

# ==============================================================================
# Routed block at both corners
# ==============================================================================
read_db [need $results/6_final.odb]

define_corners slow fast
read_liberty -corner slow [need $liberty/sky130_fd_sc_hd__ss_n40C_1v60.lib]
read_liberty -corner fast [need $liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib]
read_spef [need $results/6_final.spef]

set ::clock_tree_built 1
source [need $root/flow/dac_logic.sdc]

# ==============================================================================
# Slack
# ==============================================================================
# Worst of both corners, each path group, derates from the SDC
proc worst { delay } {
    set slack ""
    foreach corner {slow fast} {
        set paths [find_timing_paths -path_delay $delay -corner $corner -group_path_count 1]
        if {[llength $paths] == 0} {
            error "no $delay path at corner $corner"
        }
        foreach path $paths {
            set value [get_property $path slack]
            puts "$corner $delay slack [format %.3f $value] at [get_full_name [get_property $path endpoint]]"
            if {$slack eq "" || $value < $slack} {
                set slack $value
            }
        }
    }
    return $slack
}

set setup [worst max]
set hold  [worst min]

# ==============================================================================
# Violations
# ==============================================================================
# Detailed-route DRC, one "violation type" entry each
set stream [open [need $reports/5_route_drc.rpt]]
set text [read $stream]
close $stream
set drc [regexp -all -nocase -line {^\s*violation type:} $text]
if {$drc == 0 && [string trim $text] ne ""} {
    error "unread lines in 5_route_drc.rpt"
}

set antenna [check_antennas -report_file $reports/final_antennas.log]
if {![string is integer -strict $antenna]} {
    error "check_antennas gave no count"
}

# Signal nets with two or more pins and no routed wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} {
        continue
    }
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins >= 2 && [$net getWire] eq "NULL"} {
        incr unrouted
    }
}

# Logic cells, without taps, fill, decap and antenna diodes
set cells 0
foreach inst [[ord::get_db_block] getInsts] {
    set master [[$inst getMaster] getName]
    if {![regexp {__(tapvpwrvgnd|fill|decap|diode)_} $master]} {
        incr cells
    }
}

puts "drc_violations = $drc"
puts "antenna_violations = $antenna"
puts "unrouted_nets = $unrouted"
puts "cells = $cells"
puts "setup_slack_ns = [format %.3f $setup]"
puts "hold_slack_ns = [format %.3f $hold]"
puts "route_violations = [expr {$drc + $antenna + $unrouted}]"
