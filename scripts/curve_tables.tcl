# Curve tables into doc/curves, each under its source, command and commit
# Usage: tclsh scripts/curve_tables.tcl build/curves doc/curves
source [file join [file dirname [info script]] measure.tcl]

lassign $argv runs out
set root [file dirname [file dirname [file normalize [info script]]]]
set source "transistors at tt, analog level from its extracted layout (Magic, fingers merged)"

set hash [exec git -C $root rev-parse --short HEAD]
if {[exec git -C $root status --porcelain --untracked-files=no] ne ""} {
    append hash " with uncommitted changes"
}

set curves {
    gain_curve gain_curve.txt gain_if.txt
        "Conversion gain, gate to IF, against IF frequency. RF -30 dBm from 2.25 to 2.65 GHz, LO 2.2 GHz at -5 dBm"
    level_curve level_curve.txt two_tone.txt
        "IF amplitudes (mV, differential peak) of tones at 2.40 and 2.50 GHz against tone level, LO 2.2 GHz at -5 dBm"
    wake_curve wake_curve.txt wake.txt
        "IF amplitude at 250 MHz in 20 ns windows against the window's end after PD release, then the enable edges. RF -30 dBm at 2.45 GHz"
}

foreach {bench table name title} $curves {
    # The drawn cells must come from their layouts: signoff names every cell it simulates from the
    # schematic, or says that every netlist was the configured one.
    set stream [open [file join $runs $bench.log] r]
    set log [read $stream]
    close $stream
    if {[regexp -line {^Not a sign-off\. Configured netlists; runs in} $log]} {
        set schematic ""
    } elseif {![regexp -line {^Not a sign-off\. Schematic of (.*); runs in} $log -> schematic]} {
        error "curve_tables: $bench.log does not say which cells were schematic"
    }
    set schematic_cells [split [string map {", " ,} $schematic] ,]
    foreach cell {mixer_analog mixer_core lo_limiter bias_mirror} {
        if {$cell in $schematic_cells} {
            error "curve_tables: $bench ran $cell from its schematic"
        }
    }

    set path [file join $runs $bench spec $bench tt $table]
    set stream [open $path r]
    set lines [split [string trim [read $stream]] \n]
    close $stream
    # the first block must read as a table of numbers
    set block [lindex [split [string map [list "\n\n\n" \x00] [join $lines \n]] \x00] 0]
    set check [file join $runs $bench.check.txt]
    set stream [open $check w]
    puts $stream $block
    close $stream
    measure::read_table $check

    set stream [open [file join $out $name] w]
    puts $stream "# $title"
    puts $stream "# source: $source"
    puts $stream "# command: signoff sim curves/curves.toml $bench --corner tt --samples 0 (make curve-data), commit $hash"
    # each block's first line names its columns
    set previous {}
    foreach line $lines {
        if {$previous eq {} && $line ne {}} {
            set line "# $line"
        }
        puts $stream $line
        set previous $line
    }
    close $stream
    puts "curves: $name from $bench"
}
