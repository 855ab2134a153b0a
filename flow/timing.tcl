read_liberty $env(LIBERTY)
read_db $env(RESULTS)/6_final.odb

# PARASITICS
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $env(RC_RULES)

# CONSTRAINTS
read_sdc $env(SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

proc figure {name value} {
    puts [format "%s = %.4f" $name $value]
}

# SLACK
figure setup_slack_ns [expr {[sta::worst_slack_cmd max] * 1e9}]
figure hold_slack_ns [expr {[sta::worst_slack_cmd min] * 1e9}]
figure setup_tns_ns [expr {[sta::total_negative_slack_cmd max] * 1e9}]
figure hold_tns_ns [expr {[sta::total_negative_slack_cmd min] * 1e9}]
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

# UNCONSTRAINED
# check_setup crashed in its fanout check on this netlist, so its other checks are called one by one.
foreach {kind flags} {
    no_input_delay          {1 0 0 0 0 0 0}
    no_output_delay         {0 1 0 0 0 0 0}
    multiple_clock          {0 0 1 0 0 0 0}
    no_clock                {0 0 0 1 0 0 0}
    unconstrained_endpoints {0 0 0 0 1 0 0}
    loops                   {0 0 0 0 0 1 0}
    generated_clocks        {0 0 0 0 0 0 1}
} {
    set count 0
    foreach finding [sta::check_timing_cmd {*}$flags] {
        foreach item [lrange $finding 1 end] {
            puts "$kind: $item"
            incr count
        }
    }
    figure $kind $count
}

# ELECTRICAL
figure max_slew_violations [sta::max_slew_violation_count]
figure max_capacitance_violations [sta::max_capacitance_violation_count]

# CELLS
set block [ord::get_db_block]
set micron [[$block getTech] getLefUnits]
set cells 0
set area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getType] ne "CORE"} continue
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
}
set core [$block getCoreArea]
figure cells $cells
figure area_um2 $area
figure core_area_um2 [expr {double([$core dx]) * [$core dy] / $micron / $micron}]
