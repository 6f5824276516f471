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

# Half swings
test half-swing-sine "a sine's half swing is its amplitude, whatever its offset" -body {
    lassign [sampled 0.9 {0.7 2.2e9 10.0} 1e-12 20e-9] lo_times lo_values
    measure::half_swing $lo_times $lo_values 5e-9 15e-9
} -match near -result {0.7 1e-4}

test half-swing-window "only the window counts: a step to a larger swing after it is not read" -body {
    lassign [sampled 0.0 {0.4 2.2e9 0.0} 1e-12 20e-9] lo_times lo_values
    set grown [lmap time $lo_times value $lo_values {expr {$time > 12e-9 ? 2.0 * $value : $value}}]
    list [format %.3f [measure::half_swing $lo_times $grown 2e-9 10e-9]] [format %.3f [measure::half_swing $lo_times $grown 14e-9 20e-9]]
} -result {0.400 0.800}

test half-swing-late "a window past the waveform's end fails" -body {
    lassign [sampled 0.0 {0.4 2.2e9 0.0} 1e-12 20e-9] lo_times lo_values
    measure::half_swing $lo_times $lo_values 15e-9 25e-9
} -returnCodes error -match glob -result {*ends at*}

test half-swing-short "lists of unequal length fail" -body {
    lassign [sampled 0.0 {0.4 2.2e9 0.0} 1e-12 20e-9] lo_times lo_values
    measure::half_swing $lo_times [lrange $lo_values 1 end] 5e-9 15e-9
} -returnCodes error -match glob -result {*times against*}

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

# Intercept figure. g = IIP3 - 10 - level; the readings are given as levels and intercepts.
# Falling: IIP3 = 4 - 0.5 (L + 19) gives g = 13, 4, -5 at -19, -13, -7 dBm, a crossing at
# -13 + 6 * 4/9 dBm where the intercept is 1 - 3 * 4/9 dBm, and the read at -7 dBm counts.
set falling_levels {-19.0 -13.0 -7.0}
set falling_intercepts {4.0 1.0 -2.0}

test figure-falling "a falling intercept counts down to the first negative g" -body {
    measure::iip3_figure $falling_levels $falling_intercepts
} -match near -result {-2.0 1e-9}

test figure-falling-order "the falling reads in descending order" -body {
    measure::iip3_figure [lreverse $falling_levels] [lreverse $falling_intercepts]
} -match near -result {-2.0 1e-9}

test crossing-falling "the falling crossing, level and intercept" -body {
    lassign [measure::iip3_crossing $falling_levels $falling_intercepts] where level intercept
    list $where [format %.4f $level] [format %.4f $intercept]
} -result {between -10.3333 -0.3333}

test crossing-falling-order "the falling crossing in descending order" -body {
    lassign [measure::iip3_crossing [lreverse $falling_levels] [lreverse $falling_intercepts]] where level intercept
    list $where [format %.4f $level] [format %.4f $intercept]
} -result {between -10.3333 -0.3333}

# Rising: IIP3 = 2 + 0.5 (L + 13) gives g = 8, 5, 2, -1 at -19, -13, -7, -1 dBm and a crossing at
# -3 dBm on 7 dBm; the lowest level's read is the least
set rising_levels {-19.0 -13.0 -7.0 -1.0}
set rising_intercepts {-1.0 2.0 5.0 8.0}

test figure-rising "a rising intercept gives its lowest read" -body {
    measure::iip3_figure $rising_levels $rising_intercepts
} -match near -result {-1.0 1e-9}

test figure-rising-order "the rising reads in descending order" -body {
    measure::iip3_figure [lreverse $rising_levels] [lreverse $rising_intercepts]
} -match near -result {-1.0 1e-9}

test crossing-rising "the rising crossing sits 10 dB below its intercept" -body {
    lassign [measure::iip3_crossing $rising_levels $rising_intercepts] where level intercept
    list $where [format %.4f $level] [format %.4f $intercept]
} -result {between -3.0000 7.0000}

# Never settled: g stays positive, so the crossing lies above the highest level
test figure-unsettled "g positive everywhere, reads below the highest level plus 10 dB" -body {
    measure::iip3_figure {-19.0 -13.0 -4.31 5.99} {1.0 1.35 7.22 17.51}
} -match near -result {1.0 1e-9}

test figure-unsettled-order "the same reads in descending order" -body {
    measure::iip3_figure {5.99 -4.31 -13.0 -19.0} {17.51 7.22 1.35 1.0}
} -match near -result {1.0 1e-9}

test figure-unsettled-bound "g positive everywhere, highest level plus 10 dB below every read" -body {
    measure::iip3_figure {-19.0 -13.0 -7.0} {20.0 18.0 16.0}
} -match near -result {3.0 1e-9}

test figure-unsettled-bound-order "the bound with the reads in descending order" -body {
    measure::iip3_figure {-7.0 -13.0 -19.0} {16.0 18.0 20.0}
} -match near -result {3.0 1e-9}

test crossing-unsettled "g positive everywhere is a crossing above" -body {
    measure::iip3_crossing {-19.0 -13.0 -7.0} {20.0 18.0 16.0}
} -result above

# Overshoot: the crossing lies between -13 and -7 dBm (g = 7, -0.5); a read above it does not
# count, lower or higher, and a second crossing above is not the crossing
set overshoot_levels {-19.0 -13.0 -7.0 -1.0}

test figure-overshoot-lower "a lower read above the crossing does not count" -body {
    measure::iip3_figure $overshoot_levels {5.0 4.0 2.5 -5.0}
} -match near -result {2.5 1e-9}

test figure-overshoot-lower-order "the lower overshoot in descending order" -body {
    measure::iip3_figure [lreverse $overshoot_levels] {-5.0 2.5 4.0 5.0}
} -match near -result {2.5 1e-9}

test figure-overshoot-higher "a higher read above the crossing does not count" -body {
    measure::iip3_figure $overshoot_levels {5.0 4.0 2.5 15.0}
} -match near -result {2.5 1e-9}

test figure-overshoot-higher-order "the higher overshoot in descending order" -body {
    measure::iip3_figure [lreverse $overshoot_levels] {15.0 2.5 4.0 5.0}
} -match near -result {2.5 1e-9}

test crossing-overshoot "the first crossing, not one above it" -body {
    lassign [measure::iip3_crossing {-19.0 -13.0 -7.0 -1.0 5.0} {5.0 4.0 2.5 15.0 0.0}] where level intercept
    list $where [format %.4f $level] [format %.4f $intercept]
} -result {between -7.4000 2.6000}

# Crossing between -19 and -13 dBm: g = 9, -1, so the crossing is at -13.6 dBm on -3.6 dBm,
# and the read of -8 dBm at -7 dBm lies above it
test figure-early "a crossing between -19 and -13 dBm" -body {
    measure::iip3_figure {-19.0 -13.0 -7.0} {0.0 -4.0 -8.0}
} -match near -result {-4.0 1e-9}

test figure-early-order "the early crossing in descending order" -body {
    measure::iip3_figure {-7.0 -13.0 -19.0} {-8.0 -4.0 0.0}
} -match near -result {-4.0 1e-9}

test crossing-early "the early crossing, level and intercept" -body {
    lassign [measure::iip3_crossing {-13.0 -19.0} {-4.0 0.0}] where level intercept
    list $where [format %.4f $level] [format %.4f $intercept]
} -result {between -13.6000 -3.6000}

test figure-below "g negative at -19 dBm leaves the read there" -body {
    list [measure::iip3_crossing {-19.0 -13.0} {-10.0 -12.0}] [measure::iip3_figure {-13.0 -19.0} {-12.0 -10.0}]
} -result {below -10.0}

# Garbled readings
test figure-empty "no readings fail" -body {
    measure::iip3_figure {} {}
} -returnCodes error -match glob -result {*no two-tone*}

test figure-lengths "more levels than intercepts fail" -body {
    measure::iip3_figure {-19.0 -13.0} {2.0}
} -returnCodes error -match glob -result {*against*}

test figure-word "a word for an intercept fails" -body {
    measure::iip3_figure {-19.0 -13.0} {2.0 high}
} -returnCodes error -match glob -result {*not a number*}

test figure-nan "a NaN intercept fails" -body {
    measure::iip3_figure {-19.0 -13.0} {2.0 NaN}
} -returnCodes error -match glob -result {*not a number*}

test figure-twice "a level read twice fails" -body {
    measure::iip3_figure {-19.0 -13.0 -13} {2.0 2.5 2.4}
} -returnCodes error -match glob -result {*twice*}

test level-garbled "the level choice checks its readings too" -body {
    measure::next_level {-19.0 -13.0} {2.0}
} -returnCodes error -match glob -result {*against*}

# Next level. A flat intercept of 2.5 dBm gives g = -7.5 - L, whose crossing at -7.5 dBm a secant
# finds at once; the step aims 2 dB past it. With g = 2 and 5.5 at -9 and -13 dBm the root is
# 16/7 dB above -9 dBm.
test level-secant "a secant through a straight g, 2 dB past its root" -body {
    measure::next_level {-19.0 -13.0} {2.5 2.5}
} -match near -result {-5.5 1e-9}

test level-secant-order "the secant in descending order" -body {
    measure::next_level {-13.0 -19.0} {2.5 2.5}
} -match near -result {-5.5 1e-9}

test level-secant-top "the secant uses the two highest levels" -body {
    measure::next_level {-19.0 -13.0 -9.0} {0.0 2.5 3.0}
} -match near -result {-4.7142857143 1e-9}

test level-slow "a slowly falling g steps 8 dB" -body {
    measure::next_level {-19.0 -13.0} {1.0 6.5}
} -match near -result {-5.0 1e-9}

test level-near "a crossing just above steps a little over 2 dB" -body {
    measure::next_level {-19.0 -13.0} {1.0 -2.9}
} -match near -result {-10.9393939394 1e-9}

test level-rising "a rising g steps 6 dB" -body {
    measure::next_level {-19.0 -13.0} {1.0 14.0}
} -match near -result {-7.0 1e-9}

test level-single "one read steps 6 dB" -body {
    measure::next_level {-19.0} {1.0}
} -match near -result {-13.0 1e-9}

test level-crossed "no level once g has turned negative" -body {
    measure::next_level {-19.0 -13.0 -7.0} {4.0 1.0 -2.0}
} -result {}

test level-highest "no level above the highest" -body {
    list [measure::next_level {-19.0 -13.0 3.0} {1.0 14.0 30.0} 6.0] [measure::next_level {0.0 6.0} {20.0 30.0} 6.0]
} -result {6.0 {}}

# IM3 slope: a fixed intercept is a cubic's 3 dB a dB; an intercept rising 0.5 dB a dB gives 2
test slope-cubic "a fixed intercept is slope 3" -body {
    measure::im3_slope -19.0 2.5 -13.0 2.5
} -match near -result {3.0 1e-9}

test slope-rising "an intercept rising 0.5 dB a dB" -body {
    list [measure::im3_slope -19.0 2.0 -13.0 5.0] [measure::im3_slope -13.0 5.0 -19.0 2.0]
} -result {2.0 2.0}

test slope-same "one level twice fails" -body {
    measure::im3_slope -13.0 2.0 -13.0 2.5
} -returnCodes error -match glob -result {*no slope*}

# Gain between two IF reads: one pole at 300 MHz under 10 dB of gain, read at 100 and 400 MHz
proc pole_db {frequency} { expr {10.0 - 10.0 * log10(1.0 + ($frequency / 300e6) ** 2)} }

test between-pole "one pole read at 100 and 400 MHz, at 200 MHz" -body {
    measure::db_between 100e6 [pole_db 100e6] 400e6 [pole_db 400e6] 200e6
} -match near -result [list [pole_db 200e6] 1e-9]

test between-flat "a flat gain stays flat" -body {
    measure::db_between 100e6 7.0 400e6 7.0 300e6
} -match near -result {7.0 1e-9}

test between-same "two reads at one frequency fail" -body {
    measure::db_between 100e6 7.0 100e6 6.0 300e6
} -returnCodes error -match glob -result {*one frequency*}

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
