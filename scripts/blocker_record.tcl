# doc/curves/blocker_transistor.txt from a run folder of the blocker_levels bench.
# Usage: tclsh scripts/blocker_record.tcl RUN_FOLDER TABLE
source [file join [file dirname [info script]] sweeps.tcl]

lassign $argv run table_path
set root [file dirname [file dirname [file normalize [info script]]]]

set hash [exec git -C $root rev-parse --short HEAD]
if {[exec git -C $root status --porcelain --untracked-files=no] ne ""} {
    append hash " with uncommitted changes"
}

set alone [measure::read_table [file join $run blocker_alone.txt]]
set readings [measure::read_table [file join $run blocker_readings.txt]]
set columns {model_drop_db blocker_dbm blocker_gate_mv blocker_if_mv gain_db drop_db if_cm_shift_mv}
foreach name $columns {
    measure::column $readings $name
}
set gain_db [sweeps::number [lindex [measure::column $alone gain_db] 0]]
set gate_gain_db [sweeps::number [lindex [measure::column $alone gate_gain_db] 0]]

# The model's parameters as the levels were read, from its own recorded sweep
set stream [open [file join $root doc curves blocker.txt] r]
set model_text [read $stream]
close $stream
if {![regexp -line {^# model parameters: (.*)$} $model_text -> parameters]} {
    error "blocker_record: doc/curves/blocker.txt names no model parameters"
}

set stream [open $table_path w]
puts $stream "# Gain drop (dB) of a -40 dBm wanted tone at 2.45 GHz beside a blocker at 2.48 GHz, LO 2.2 GHz at -5 dBm"
puts $stream "# source: transistors at tt, analog level from its extracted layout (Magic, fingers merged)"
puts $stream "# command: signoff sim curves/curves.toml blocker_levels --corner tt --samples 0 (make blocker),\
written by scripts/blocker_record.tcl, commit $hash"
puts $stream "# levels: where doc/curves/blocker.txt (drop_30_mhz) reaches model_drop_db, linear in level between its rows"
puts $stream "# model parameters: $parameters"
puts $stream [format "# wanted tone alone: gain_db = %.4f (EMF to IF), gate_gain_db = %.4f (gate to IF)" $gain_db $gate_gain_db]
puts $stream "# [join $columns { }]"
set count [llength [measure::column $readings model_drop_db]]
for {set index 0} {$index < $count} {incr index} {
    set row {}
    foreach name $columns {
        set value [sweeps::number [lindex [measure::column $readings $name] $index]]
        lappend row [format [expr {$name eq "model_drop_db" ? "%g" : "%.4f"}] $value]
    }
    puts $stream [join $row " "]
}
close $stream
puts "blocker_record: [file tail $table_path] at commit $hash"
