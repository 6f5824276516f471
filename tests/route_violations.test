# Tests of scripts/route_violations.tcl (tclsh tests/route_violations.test)
package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts route_violations.tcl]
source $script

proc case {name} {
    return [file join $::here cases $name]
}

test route-four {four violations in the router's own format, the log's last count agrees} -body {
    route::violations [case route_drc_four.rpt] [case route_four.log]
} -result 4

test route-spaced {the older indented format with spaced boxes} -body {
    route::violations [case route_drc_spaced.rpt] [case route_two.log]
} -result 2

test route-empty {an empty report with a final count of zero} -body {
    route::violations [case route_drc_empty.rpt] [case route_zero.log]
} -result 0

test route-command {the command prints the figure} -body {
    exec tclsh $script [case route_drc_four.rpt] [case route_four.log]
} -result {route_violations = 4}

test route-mismatch {an empty report against a log that counts four fails} -body {
    route::violations [case route_drc_empty.rpt] [case route_four.log]
} -returnCodes error -match glob -result {*lists 0 violations, the log counts 4*}

test route-earlier-count {only the log's last count is read} -body {
    route::violations [case route_drc_four.rpt] [case route_zero.log]
} -returnCodes error -match glob -result {*lists 4 violations, the log counts 0*}

test route-garbled {an unreadable line fails} -body {
    route::violations [case route_drc_garbled.rpt] [case route_four.log]
} -returnCodes error -match glob -result {*unreadable report line*}

test route-cut {a report cut inside a violation fails} -body {
    route::violations [case route_drc_cut.rpt] [case route_two.log]
} -returnCodes error -match glob -result {*ends inside violation 2*}

test route-no-count {a log without the router's count fails} -body {
    route::violations [case route_drc_empty.rpt] [case route_nocount.log]
} -returnCodes error -match glob -result {*no violation count*}

test route-missing {a missing report fails, and so does the command} -body {
    exec tclsh $script [case no_such.rpt] [case route_zero.log]
} -returnCodes error -match glob -result {*cannot read*no_such.rpt*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
