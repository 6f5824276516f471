# Tests of scripts/spice_deck.tcl
package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts spice_deck.tcl]

set scratch [makeDirectory spice_deck]
set ::env(SIGNOFF_HEADER) [file join $scratch header.spice]
set ::env(SIGNOFF_NETLIST) [file join $scratch netlist.spice]
set stream [open $::env(SIGNOFF_HEADER) w]
puts $stream "* header"
close $stream
set stream [open $::env(SIGNOFF_NETLIST) w]
puts $stream "* netlist"
close $stream

proc read_lines {path} {
    set stream [open $path r]
    set lines [split [string trimright [read $stream] \n] \n]
    close $stream
    return $lines
}

test write-order {title, header, netlist, body, parameters, end} -body {
    set deck [file join $scratch divider.sp]
    spice_deck::write $root tests/cases/deck_template.sp $deck divider {vin 2 r_low 3k}
    set lines [read_lines $deck]
    list [lindex $lines 0] [lindex $lines 1] [lindex $lines 2] [lindex $lines end-2] \
        [lindex $lines end-1] [lindex $lines end] [llength [lsearch -all $lines .end]]
} -result [list "* divider" ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)" \
    ".param vin=2" ".param r_low=3k" ".end" 1]

test write-root {$ROOT is the root given} -body {
    set deck [file join $scratch divider.sp]
    spice_deck::write $root tests/cases/deck_template.sp $deck divider {}
    lsearch -inline [read_lines $deck] .include*none.spice
} -result ".include $root/spice/none.spice"

test write-swap {a swap replaces its text} -body {
    set deck [file join $scratch divider.sp]
    spice_deck::write $root tests/cases/deck_template.sp $deck divider {} {{r1 in out 1k} {r1 in out 2k}}
    list [lsearch [read_lines $deck] {r1 in out 1k}] [lsearch [read_lines $deck] {r1 in out 2k}]
} -match glob -result {-1 [0-9]*}

test write-swap-missing {a swap whose text is not in the template fails} -body {
    spice_deck::write $root tests/cases/deck_template.sp [file join $scratch divider.sp] divider {} {{r9 a b 1k} {}}
} -returnCodes error -result {'r9 a b 1k' is not in tests/cases/deck_template.sp}

test write-no-template {a missing template fails} -body {
    spice_deck::write $root tests/cases/no_such.sp [file join $scratch divider.sp] divider {}
} -returnCodes error -match glob -result {couldn't open*}

test run-good {a deck that runs leaves its result in the log} -body {
    set deck [file join $scratch divider.sp]
    set log [file join $scratch divider.log]
    spice_deck::write $root tests/cases/deck_template.sp $deck divider {vin 2 r_low 3k} \
        [list ".include $root/spice/none.spice" ""]
    spice_deck::run $deck $log
    regexp -line {v\(out\) = ([-+0-9.e]+)} [join [read_lines $log] \n] -> value
    format %.4f $value
} -result 1.5000

test run-exit {a deck on which ngspice exits 1 fails the run} -body {
    set deck [file join $scratch bad.sp]
    file copy -force [file join $here cases deck_bad.sp] $deck
    spice_deck::run $deck [file join $scratch bad.log]
} -returnCodes error -match glob -result {ngspice failed on bad.sp:*}

test run-log {an error line in the log fails a run on which ngspice exits 0} -body {
    set deck [file join $scratch bad_vector.sp]
    file copy -force [file join $here cases deck_bad_vector.sp] $deck
    spice_deck::run $deck [file join $scratch bad_vector.log]
} -returnCodes error -match glob -result {bad_vector.sp: Error: *}

test run-missing {a missing deck fails} -body {
    spice_deck::run [file join $scratch none.sp] [file join $scratch none.log]
} -returnCodes error -match glob -result *

cleanupTests
