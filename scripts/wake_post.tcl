# Gain 500 ns after power-down release against the settled gain, from the wake bench's table
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] running_mean.tcl]

set table [measure::read_table [file join $env(SIGNOFF_DIR) wake.txt]]
set time [measure::column $table time]
set if_diff [lmap p [measure::column $table v(ifp)] n [measure::column $table v(ifn)] {expr {$p - $n}}]
set if_common [lmap p [measure::column $table v(ifp)] n [measure::column $table v(ifn)] {expr {($p + $n) / 2.0}}]
set rf_diff [lmap p [measure::column $table v(rfp)] n [measure::column $table v(rfn)] {expr {$p - $n}}]
set half [expr {$env(SIGNOFF_VDD) / 2.0}]

set release [measure::crossing $time [measure::column $table v(pd)] $half fall]
set unclamp [measure::crossing $time [measure::column $table v(if_en)] $half rise $release]

# Gain over a 40 ns window: whole periods of RF, LO and IF
proc gain_db {end} {
    global time if_diff rf_diff
    set from [expr {$end - 40e-9}]
    set output [measure::amplitude $time $if_diff 250e6 $from $end]
    set input [measure::amplitude $time $rf_diff 2.45e9 $from $end]
    return [measure::db20 [expr {$output / $input}]]
}

# Quad-gate common mode from LO_EN on, each point the mean over one LO period
set lo_on [measure::crossing $time [measure::column $table v(lo_en)] $half rise $release]
set gate_common [lmap p [measure::column $table v(xdut.lop_i)] n [measure::column $table v(xdut.lon_i)] {expr {($p + $n) / 2.0}}]
set gate_common_min [running_mean::least $time $gate_common [expr {1.0 / 2.2e9}] $lo_on]

set at_500 [gain_db [expr {$release + 500e-9}]]
set final [gain_db [expr {$release + 800e-9}]]

puts [format "release_ns = %.3f" [expr {1e9 * $release}]]
puts [format "unclamp_ns = %.3f" [expr {1e9 * ($unclamp - $release)}]]
puts [format "lo_on_ns = %.3f" [expr {1e9 * ($lo_on - $release)}]]
puts [format "quad_gate_cm_min_v = %.4f" $gate_common_min]
puts [format "if_cm_unclamp_v = %.4f" [measure::average $time $if_common [expr {$unclamp - 4e-9}] $unclamp]]
puts [format "if_cm_500_v = %.4f" [measure::average $time $if_common [expr {$release + 496e-9}] [expr {$release + 500e-9}]]]
puts [format "gain_500_db = %.4f" $at_500]
puts [format "final_gain_db = %.4f" $final]
puts [format "gain_error_db = %.4f" [expr {abs($at_500 - $final)}]]
