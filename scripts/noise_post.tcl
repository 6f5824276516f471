# DSB noise figure estimate from the frozen-quad .noise runs
source [file join [file dirname [info script]] measure.tcl]

set kelvin [expr {$env(SIGNOFF_TEMP) + 273.15}]
set densities {}
foreach state {a b} {
    set table [measure::read_table [file join $env(SIGNOFF_DIR) noise_$state.txt]]
    set density [lindex [measure::column $table inoise_spectrum] 0]
    puts [format "input_noise_%s_nv = %.4f" $state [expr {1e9 * $density}]]
    lappend densities $density
}
puts [format "nf_dsb_db = %.3f" [measure::nf_dsb_estimate $densities $kelvin]]
