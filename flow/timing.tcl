# Worst setup and hold slack of the routed sequencer at one corner
# FLOW_CORNER, FLOW_LIBERTY, FLOW_RESULTS and SEQUENCER_SDC come from run_flow.sh

set corner $::env(FLOW_CORNER)
set results $::env(FLOW_RESULTS)

read_liberty $::env(FLOW_LIBERTY)
read_db $results/6_final.odb
read_spef $results/6_final.spef

set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)

report_checks -path_delay min_max -group_path_count 5 -format full_clock_expanded
report_check_types -max_delay -min_delay -max_slew -max_capacitance -violators

proc finite {value} {
    return [expr {[string is double -strict $value] && abs($value) < 1e6}]
}

proc tied {pin} {
    foreach driver [get_pins -of_objects [get_nets -of_objects $pin] -filter "direction == output"] {
        if {[string match *conb* [get_property [get_cells -of_objects $driver] ref_name]]} {
            return 1
        }
    }
    return 0
}

# Every register input and output must be timed, or the slack means nothing.
# A data pin held by a tie cell has no path, and the clears have no hold check
# because PD is asynchronous.
set untimed {}
foreach pin [get_pins [all_registers -data_pins]] {
    if {[tied $pin] || [get_property $pin lib_pin_name] in {RESET_B SET_B}} continue
    if {![finite [get_property $pin slack_max]] || ![finite [get_property $pin slack_min]]} {
        lappend untimed [get_full_name $pin]
    }
}
foreach pin [get_pins -hierarchical */RESET_B] {
    if {![finite [get_property $pin slack_max]]} {
        lappend untimed [get_full_name $pin]
    }
}
foreach port [get_ports {BIAS_EN LO_EN IF_EN READY}] {
    if {![finite [get_property $port slack_max]]} {
        lappend untimed [get_full_name $port]
    }
}
if {[llength $untimed]} {
    puts stderr "untimed at the $corner corner: $untimed"
    exit 1
}

set setup [worst_slack -max]
set hold [worst_slack -min]
if {![finite $setup] || ![finite $hold]} {
    puts stderr "no slack at the $corner corner (setup $setup, hold $hold)"
    exit 1
}
puts "$corner corner: setup $setup ns, hold $hold ns"
puts [format "slack_%s_ns = %.3f" $corner [expr {min($setup, $hold)}]]
