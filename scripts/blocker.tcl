# Blocker desensitisation on transistors at the levels where the model's recorded sweep reads the given
# drops at 30 MHz offset. Usage: tclsh scripts/blocker.tcl DROP_DB ..., as a command bench.
source [file join [file dirname [info script]] sweeps.tcl]
source [file join [file dirname [info script]] spice_deck.tcl]

set root [pwd]
set folder $env(SIGNOFF_DIR)
set drops $argv
set model_table [file join $root doc curves blocker.txt]
set model_column drop_30_mhz

set wanted_dbm -40.0
set wanted_frequency 2.45e9
set blocker_frequency 2.48e9
set lo_frequency 2.2e9

# Every tone lies on a 10 MHz grid, so the window holds 100 ns. The IF settles to within 0.001 dB by
# 40 ns beside the strongest blocker.
set from 60e-9
set to 160e-9

if {[llength $drops] == 0} {
    error "blocker: give the model's gain drops (dB) whose blocker levels to run"
}
set levels [sweeps::levels_for_drops [sweeps::curve_table $model_table] blocker_dbm $model_column $drops]

cd $folder

proc simulate {name parameters} {
    global root folder
    set deck [file join $folder $name.sp]
    spice_deck::write $root bench/blocker.sp $deck "blocker bench: $name" $parameters
    file delete -force [file join $folder blocker.txt]
    if {[catch {spice_deck::run $deck [file join $folder $name.log]} message]} {
        error "blocker: $message"
    }
    set table [measure::read_table [file join $folder blocker.txt]]
    file rename -force [file join $folder blocker.txt] [file join $folder $name.txt]
    return $table
}

proc tag {drop} {
    string map {. p} [format %g $drop]
}

set wanted_if [expr {$wanted_frequency - $lo_frequency}]
set blocker_if [expr {$blocker_frequency - $lo_frequency}]
set wanted_emf [measure::emf_of_dbm $wanted_dbm]

# Wanted tone alone
set table [simulate alone [list wanted_dbm $wanted_dbm blocker_on 0]]
set time [measure::column $table time]
set gain_db [sweeps::tone_gain $time [measure::column $table if_diff] $wanted_emf $wanted_if $from $to {}]
set gate [measure::amplitude $time [measure::column $table rf_diff] $wanted_frequency $from $to]
set if_cm [measure::average $time [measure::column $table if_cm] $from $to]
puts [format "gain_db = %.4f" $gain_db]
set gate_gain_db [expr {$gain_db - [measure::db20 [expr {$gate / $wanted_emf}]]}]
puts [format "gate_gain_db = %.4f" $gate_gain_db]
puts [format "if_cm_v = %.4f" $if_cm]

set alone [open [file join $folder blocker_alone.txt] w]
puts $alone "wanted_dbm gain_db gate_gain_db if_cm_v"
puts $alone [format "%.1f %.4f %.4f %.4f" $wanted_dbm $gain_db $gate_gain_db $if_cm]
close $alone

set readings [open [file join $folder blocker_readings.txt] w]
puts $readings "model_drop_db blocker_dbm blocker_gate_mv blocker_if_mv gain_db drop_db if_cm_shift_mv"
foreach drop $drops level $levels {
    set name [tag $drop]
    set table [simulate level_$name [list wanted_dbm $wanted_dbm blocker_dbm $level blocker_on 1]]
    set time [measure::column $table time]
    set if_diff [measure::column $table if_diff]
    set gain_beside [sweeps::tone_gain $time $if_diff $wanted_emf $wanted_if $from $to $blocker_if]
    set drop_db [sweeps::gain_drop $gain_db $gain_beside]
    set blocker_gate [measure::amplitude $time [measure::column $table rf_diff] $blocker_frequency $from $to]
    set blocker_amplitude [measure::amplitude $time $if_diff $blocker_if $from $to]
    set shift [expr {[measure::average $time [measure::column $table if_cm] $from $to] - $if_cm}]

    puts [format "blocker_%s_dbm = %.3f" $name $level]
    puts [format "drop_%s_db = %.4f" $name $drop_db]
    puts [format "blocker_gate_%s_mv = %.3f" $name [expr {1e3 * $blocker_gate}]]
    puts [format "blocker_if_%s_mv = %.3f" $name [expr {1e3 * $blocker_amplitude}]]
    puts [format "if_cm_shift_%s_mv = %.3f" $name [expr {1e3 * $shift}]]
    puts $readings [format "%g %.3f %.3f %.3f %.4f %.4f %.3f" $drop $level [expr {1e3 * $blocker_gate}] \
        [expr {1e3 * $blocker_amplitude}] $gain_beside $drop_db [expr {1e3 * $shift}]]
}
close $readings
