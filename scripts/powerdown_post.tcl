# Average supply current in power-down, over four clock periods
# usage: tclsh powerdown_post.tcl [ENABLE_NODE ...]
source [file join [file dirname [info script]] measure.tcl]

set enables [expr {$argc > 0 ? $argv : {bias_en lo_en if_en}}]
set table [measure::read_table [file join $env(SIGNOFF_DIR) powerdown.txt]]
set time [measure::column $table time]
set from 100e-9
set to 200e-9

foreach enable $enables {
    set highest [tcl::mathfunc::max {*}[measure::column $table v($enable)]]
    if {$highest > 0.1 * $env(SIGNOFF_VDD)} {
        error "powerdown: $enable rose to $highest V while PD was high"
    }
}

set current [expr {-[measure::average $time [measure::column $table i(vdd)] $from $to]}]
puts [format "supply_current_ua = %.5f" [expr {1e6 * $current}]]
