package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]

# Uniform samples of a sum of sines {amplitude frequency phase_deg} plus an offset
proc sampled {offset tones step stop} {
    set pi [expr {acos(-1.0)}]
    set times {}
    set values {}
    for {set index 0} {$index * $step <= $stop + 1e-18} {incr index} {
        set time [expr {$index * $step}]
        set value $offset
        foreach {amplitude frequency phase} $tones {
            set value [expr {$value + $amplitude * sin(2.0 * $pi * $frequency * $time + $phase * $pi / 180.0)}]
        }
        lappend times $time
        lappend values $value
    }
    return [list $times $values]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

customMatch near {apply {{expected actual} {
    lassign $expected value tolerance
    expr {abs($actual - $value) <= $tolerance}
}}}

# Fourier windows
lassign [sampled 0.9 {0.3 250e6 30.0 0.1 2.45e9 -60.0 0.02 2.2e9 0.0} 2e-12 40e-9] times values

test tone-if "IF amplitude and phase over whole periods" -body {
    lassign [measure::tone $times $values 250e6 20e-9 40e-9] amplitude phase
    list [format %.6f $amplitude] [format %.3f $phase]
} -result {0.300000 30.000}

test tone-rf "RF amplitude beside a strong IF" -body {
    measure::amplitude $times $values 2.45e9 20e-9 40e-9
} -match near -result {0.1 1e-6}

test tone-sign "a negative phase keeps its sign" -body {
    lindex [measure::tone $times $values 2.45e9 20e-9 40e-9] 1
} -match near -result {-60.0 1e-3}

test tone-absent "a frequency that is not there reads near zero" -body {
    measure::amplitude $times $values 300e6 20e-9 40e-9
} -match near -result {0.0 1e-9}

test tone-partial "a window of no whole periods fails" -body {
    measure::amplitude $times $values 250e6 20e-9 31e-9
} -returnCodes error -match glob -result {*whole periods*}

test tone-late "a window past the waveform's end fails" -body {
    measure::amplitude $times $values 250e6 30e-9 50e-9
} -returnCodes error -match glob -result {*ends at*}

test tone-uneven "unevenly spaced samples fail" -body {
    set bent [lreplace $times 10005 10005 [expr {[lindex $times 10005] + 5e-13}]]
    measure::amplitude $bent $values 250e6 20e-9 40e-9
} -returnCodes error -match glob -result {*evenly spaced*}

# Averages
test average-offset "the average of whole periods is the offset" -body {
    measure::average $times $values 20e-9 40e-9
} -match near -result {0.9 1e-9}

test average-ramp "the average of a ramp is its middle" -body {
    set ramp {}
    foreach time $times { lappend ramp [expr {3.0 * $time / 40e-9}] }
    measure::average $times $ramp 10e-9 30e-9
} -match near -result {1.5 1e-9}

# Crossings: a 250 MHz sine about 0.9 V rises through 0.9 V at whole multiples of 4 ns
lassign [sampled 0.9 {0.3 250e6 0.0} 1e-12 20e-9] sine_times sine_values

test crossing-rise "the first rise after 10 ns is at 12 ns" -body {
    measure::crossing $sine_times $sine_values 0.9 rise 10.5e-9
} -match near -result {12e-9 1e-14}

test crossing-fall "the first fall after 10.5 ns is at 14 ns" -body {
    measure::crossing $sine_times $sine_values 0.9 fall 10.5e-9
} -match near -result {14e-9 1e-14}

test crossing-step "a step falls at its edge" -body {
    measure::crossing {0 1e-9 2e-9 3e-9} {1.8 1.8 0.0 0.0} 0.9 fall
} -match near -result {1.5e-9 1e-15}

test crossing-none "a level never reached fails" -body {
    measure::crossing {0 1e-9 2e-9 3e-9} {1.8 1.8 0.0 0.0} 0.9 rise
} -returnCodes error -match glob -result {*no rise*}

test crossing-edge "an unknown edge name fails" -body {
    measure::crossing {0 1e-9} {0 1} 0.5 up
} -returnCodes error -match glob -result {*rise or fall*}

# Source power
test power-emf "0.1 V peak EMF from 50 ohm is -16.02 dBm available" -body {
    measure::dbm_of_emf 0.1
} -match near -result {-16.0206 1e-4}

test power-round-trip "EMF of a power and back" -body {
    measure::dbm_of_emf [measure::emf_of_dbm -13.0]
} -match near -result {-13.0 1e-9}

# Intercept: y = a1 x + a3 x^3 with two tones of amplitude A gives IM3 = 3/4 |a3| A^3,
# and the intercept EMF is sqrt(4 a1 / (3 |a3|)).
set a1 2.5
set a3 0.8
set amplitude 0.1
set intercept_dbm [measure::dbm_of_emf [expr {sqrt(4.0 * $a1 / (3.0 * $a3))}]]
set im3 [expr {0.75 * $a3 * pow($amplitude, 3)}]

test iip3-cubic "a cubic's intercept" -body {
    measure::iip3_dbm [measure::dbm_of_emf $amplitude] $im3 $a1
} -match near -result [list $intercept_dbm 0.01]

test iip3-gain "the gain at the IM3 frequency moves the intercept by half its decibels" -body {
    expr {[measure::iip3_dbm -16.0 $im3 [expr {2.0 * $a1}]] - [measure::iip3_dbm -16.0 $im3 $a1]}
} -match near -result {3.0103 1e-3}

test iip3-zero "no IM3 product is no intercept" -body {
    measure::iip3_dbm -16.0 0.0 $a1
} -returnCodes error -match glob -result {*positive*}

# Tone level iteration: with an intercept that rises 0.8 dB a dB of level, iip3 = 8 + 0.8 (tone + 5),
# tone - (iip3 - 10) is zero at tone = 10 dBm
proc rising_iip3 {tone} { expr {8.0 + 0.8 * ($tone + 5.0)} }
set rising_root [expr {(8.0 + 4.0 - 10.0) / 0.2}]

test tone-first "the first step is the intercept less 10 dB" -body {
    measure::next_tone [list -13.0 [rising_iip3 -13.0]]
} -match near -result [list [expr {[rising_iip3 -13.0] - 10.0}] 1e-9]

test tone-secant "a secant step lands on a straight line's root" -body {
    set first [list -13.0 [rising_iip3 -13.0]]
    set second [measure::next_tone $first]
    measure::next_tone [concat $first [list $second [rising_iip3 $second]]]
} -match near -result [list $rising_root 1e-9]

test tone-secant-order "the root does not depend on the order of the two runs" -body {
    measure::next_tone [list -4.0 [rising_iip3 -4.0] -13.0 [rising_iip3 -13.0]]
} -match near -result [list $rising_root 1e-9]

test tone-settled "within 0.5 dB of the intercept less 10 dB" -body {
    list [measure::tone_settled -13.0 -2.6] [measure::tone_settled -13.0 -3.6] [measure::tone_settled -13.6 -3.0]
} -result {1 0 0}

test tone-odd "an unpaired run list fails" -body {
    measure::next_tone {-13.0}
} -returnCodes error -match glob -result {*pairs*}

# Worst pick
test least-first "the lower of two, lower first" -body {
    measure::least {low_if -1.5 high_if 2.0}
} -result {low_if -1.5}

test least-second "the lower of two, lower second" -body {
    measure::least {low_if 2.0 high_if -1.5}
} -result {high_if -1.5}

test least-empty "nothing to pick from fails" -body {
    measure::least {}
} -returnCodes error -match glob -result {*nothing*}

# Noise figure estimate: a frozen state with twice the source's noise power is 3.01 dB,
# and the square-wave fold adds 10 log10(pi^2/8) = 0.912 dB
set source_noise [expr {sqrt(4.0 * 1.380649e-23 * 300.0 * 50.0)}]

test noise-known "twice the source noise power" -body {
    measure::nf_dsb_estimate [list [expr {sqrt(2.0) * $source_noise}]] 300.0
} -match near -result {3.9224 1e-3}

test noise-worse-first "the noisier state first" -body {
    measure::nf_dsb_estimate [list [expr {2.0 * $source_noise}] $source_noise] 300.0
} -match near -result {6.9326 1e-3}

test noise-worse-second "the noisier state second" -body {
    measure::nf_dsb_estimate [list $source_noise [expr {2.0 * $source_noise}]] 300.0
} -match near -result {6.9326 1e-3}

test noise-zero "a zero density fails" -body {
    measure::nf_dsb_estimate {0.0} 300.0
} -returnCodes error -match glob -result {*density*}

# Tables written by wrdata
test table-good "columns by name" -body {
    set table [measure::read_table [file join $root tests cases table_good.txt]]
    list [measure::column $table v(ifp)] [llength [measure::column $table time]]
} -result {{0.9 0.95 0.9 0.85} 4}

test table-missing "a missing table fails" -body {
    measure::read_table [file join $root tests cases no_such_table.txt]
} -returnCodes error -match glob -result {*no table*}

test table-garbled "a garbled number fails" -body {
    measure::read_table [file join $root tests cases table_garbled.txt]
} -returnCodes error -match glob -result {*not a number*}

test table-ragged "a short row fails" -body {
    measure::read_table [file join $root tests cases table_ragged.txt]
} -returnCodes error -match glob -result {*fields*}

test table-empty "a header with no rows fails" -body {
    measure::read_table [file join $root tests cases table_header_only.txt]
} -returnCodes error -match glob -result {*no row*}

test table-column "an absent column fails" -body {
    measure::column [measure::read_table [file join $root tests cases table_good.txt]] v(rfp)
} -returnCodes error -match glob -result {*no column*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
