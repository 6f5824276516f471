# IF amplitude in short windows after PD release, and the enable edges, from the wake bench's table
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] sweeps.tcl]

set table [measure::read_table [file join $env(SIGNOFF_DIR) wake.txt]]
set time [measure::column $table time]
set ifp [measure::column $table v(ifp)]
set ifn [measure::column $table v(ifn)]
set if_diff [lmap p $ifp n $ifn {expr {$p - $n}}]
set if_common [lmap p $ifp n $ifn {expr {($p + $n) / 2.0}}]
set half [expr {$env(SIGNOFF_VDD) / 2.0}]

set release [measure::crossing $time [measure::column $table v(pd)] $half fall]
puts [format "release_ns = %.3f" [expr {1e9 * $release}]]
set edges {}
foreach name {bias_en lo_en if_en ready} {
    lappend edges ${name}_rise [measure::crossing $time [measure::column $table v($name)] $half rise $release]
}

# 20 ns windows hold whole periods of the RF, the LO and the IF
set span 20e-9
set hop 10e-9
set output [open [file join $env(SIGNOFF_DIR) wake_curve.txt] w]
puts $output "end_ns if_amplitude_mv if_cm_v"
foreach {end amplitude} [sweeps::windowed_amplitude $time $if_diff 250e6 [lindex $time 0] [lindex $time end] $span $hop] {
    set common [measure::average $time $if_common [expr {$end - $span}] $end]
    puts $output [format "%.1f %.4f %.4f" [expr {1e9 * ($end - $release)}] [expr {1e3 * $amplitude}] $common]
}

# edges after the release, as a second block
puts $output "\n\nevent after_release_ns"
foreach {name edge} $edges {
    puts $output [format "%s %.2f" $name [expr {1e9 * ($edge - $release)}]]
    puts [format "%s_ns = %.3f" $name [expr {1e9 * ($edge - $release)}]]
}
close $output
