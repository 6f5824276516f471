# Tests of scripts/running_mean.tcl

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts running_mean.tcl]

set lo_period [expr {1.0 / 2.2e9}]

customMatch near {apply {{expected actual} {
    lassign $expected value tolerance
    expr {abs($actual - $value) <= $tolerance}
}}}

# Samples every 5 ps to 50 ns of an expression in t, with a 0.2 V LO on top
proc sampled {body} {
    set pi [expr {acos(-1.0)}]
    set times {}
    set values {}
    for {set index 0} {$index <= 10000} {incr index} {
        set t [expr {$index * 5e-12}]
        lappend times $t
        lappend values [expr {[apply [list t $body] $t] + 0.2 * sin(2.0 * $pi * 2.2e9 * $t)}]
    }
    list $times $values
}

proc dip {t centre} {
    expr {exp(-(($t - $centre) ** 2) / (2.0 * 2e-9 ** 2))}
}

# Falling ramp: the last window is the least, its mean at its middle
lassign [sampled {expr {0.9 - 1e7 * $t}}] ramp_times ramp_values

test ramp "a falling ramp under the LO reads its value mid last period" -body {
    running_mean::least $ramp_times $ramp_values $lo_period 0.0
} -match near -result [list [expr {0.4 + 1e7 * $lo_period / 2.0}] 1e-4]

test ramp-two-periods "two periods read a different value" -body {
    expr {abs([running_mean::least $ramp_times $ramp_values [expr {2.0 * $lo_period}] 0.0]
        - (0.4 + 1e7 * $lo_period / 2.0)) > 2e-3}
} -result 1

test ramp-half-period "half a period leaves the LO in" -body {
    expr {abs([running_mean::least $ramp_times $ramp_values [expr {0.5 * $lo_period}] 0.0]
        - (0.4 + 1e7 * $lo_period / 2.0)) > 0.05}
} -result 1

# Two dips of 0.3 and 0.1 V, in both orders
lassign [sampled {expr {0.6 - 0.3 * [dip $t 10e-9] - 0.1 * [dip $t 30e-9]}}] deep_first_times deep_first_values
lassign [sampled {expr {0.6 - 0.1 * [dip $t 10e-9] - 0.3 * [dip $t 30e-9]}}] deep_last_times deep_last_values

test deep-first "the deeper dip, first" -body {
    running_mean::least $deep_first_times $deep_first_values $lo_period 0.0
} -match near -result {0.3006 5e-4}

test deep-last "the deeper dip, last" -body {
    running_mean::least $deep_last_times $deep_last_values $lo_period 0.0
} -match near -result {0.3006 5e-4}

test after-start "a dip before the start does not count" -body {
    running_mean::least $deep_first_times $deep_first_values $lo_period 20e-9
} -match near -result {0.5002 5e-4}

test start-between-samples "a start between samples" -body {
    running_mean::least $ramp_times $ramp_values $lo_period 1.2345e-9
} -match near -result [list [expr {0.4 + 1e7 * $lo_period / 2.0}] 1e-4]

# Inputs that must fail
test garbled-value "a value that is not a number" -body {
    running_mean::least {0 1e-9 2e-9 3e-9} {0.5 0.5x 0.5 0.5} 1e-9 0
} -returnCodes error -match glob -result {*sample 1*not a number*}

test nan-value "a NaN" -body {
    running_mean::least {0 1e-9 2e-9 3e-9} {0.5 0.5 nan 0.5} 1e-9 0
} -returnCodes error -match glob -result {*sample 2*not a number*}

test short-values "fewer values than times" -body {
    running_mean::least {0 1e-9 2e-9 3e-9} {0.5 0.5 0.5} 1e-9 0
} -returnCodes error -match glob -result {*4 times against 3 values*}

test backwards "time that does not rise" -body {
    running_mean::least {0 1e-9 1e-9 3e-9} {0.5 0.5 0.5 0.5} 1e-9 0
} -returnCodes error -match glob -result {*does not rise*}

test late-start "a window that does not fit after the start" -body {
    running_mean::least {0 1e-9 2e-9 3e-9} {0.5 0.5 0.5 0.5} 1e-9 2.5e-9
} -returnCodes error -match glob -result {*does not fit*}

test empty "no samples" -body {
    running_mean::least {} {} 1e-9 0
} -returnCodes error -match glob -result {*fewer than two*}

test zero-span "a window of no length" -body {
    running_mean::least {0 1e-9 2e-9} {0.5 0.5 0.5} 0 0
} -returnCodes error -match glob -result {*longer than zero*}

cleanupTests
if {$::tcltest::numTests(Failed) > 0} {
    exit 1
}
