# Tests of scripts/sweeps.tcl
package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
source [file join $root scripts sweeps.tcl]

customMatch near {apply {{expected actual} {
    lassign $expected value tolerance
    expr {abs($actual - $value) <= $tolerance}
}}}

proc case {name} {
    global cases
    measure::read_table [file join $cases $name]
}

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

# 0.3 V at 250 MHz that starts at 100 ns, on a 0.9 V offset, sampled every 5 ps from 40 to 300 ns
proc burst {} {
    set pi [expr {acos(-1.0)}]
    set times {}
    set values {}
    for {set index 0} {$index <= 52000} {incr index} {
        set time [expr {40e-9 + $index * 5e-12}]
        lappend times $time
        lappend values [expr {$time < 100e-9 ? 0.9 : 0.9 + 0.3 * sin(2.0 * $pi * 250e6 * $time)}]
    }
    list $times $values
}
lassign [burst] times values

# Windowed amplitude
test window-ends "windows end every hop from the first full window" -body {
    set result [sweeps::windowed_amplitude $times $values 250e6 40e-9 300e-9 20e-9 10e-9]
    list [llength $result] [format %.1f [expr {1e9 * [lindex $result 0]}]] [format %.1f [expr {1e9 * [lindex $result end-1]}]]
} -result {50 60.0 300.0}

test window-before "a window before the burst reads nothing" -body {
    lindex [sweeps::windowed_amplitude $times $values 250e6 40e-9 300e-9 20e-9 10e-9] 1
} -match near -result {0.0 1e-9}

test window-after "a window inside the burst reads its amplitude" -body {
    # the window ending at 200 ns
    lindex [sweeps::windowed_amplitude $times $values 250e6 40e-9 300e-9 20e-9 10e-9] 29
} -match near -result {0.3 1e-6}

test window-half "a window half over the burst reads half" -body {
    # the window ending at 110 ns
    lindex [sweeps::windowed_amplitude $times $values 250e6 40e-9 300e-9 20e-9 10e-9] 11
} -match near -result {0.15 2e-3}

test window-partial "a span of no whole periods fails" -body {
    sweeps::windowed_amplitude $times $values 250e6 40e-9 300e-9 21e-9 10e-9
} -returnCodes error -match glob -result {*whole periods*}

test window-none "no window fits" -body {
    sweeps::windowed_amplitude $times $values 250e6 40e-9 50e-9 20e-9 10e-9
} -returnCodes error -match glob -result {*no window*}

test window-garbled "a garbled hop fails" -body {
    sweeps::windowed_amplitude $times $values 250e6 40e-9 300e-9 20e-9 1o
} -returnCodes error -match glob -result {*not a number*}

test window-late "a window past the record fails" -body {
    sweeps::windowed_amplitude $times $values 250e6 260e-9 400e-9 20e-9 10e-9
} -returnCodes error -match glob -result {*before the window*}

# First level that reaches a threshold
test reaching-between "interpolated between the reads around it" -body {
    lassign [sweeps::first_reaching {-30 -28 -26} {0.2 0.8 1.4} 1.0] where level
    list $where [format %.4f $level]
} -result {between -27.3333}

test reaching-order "the same answer from readings in descending order" -body {
    lassign [sweeps::first_reaching {-26 -28 -30} {1.4 0.8 0.2} 1.0] where level
    list $where [format %.4f $level]
} -result {between -27.3333}

test reaching-first "the first crossing counts where the quantity dips back" -body {
    lassign [sweeps::first_reaching {-30 -28 -26 -24} {0.0 2.0 0.5 3.0} 1.0] where level
    list $where [format %.4f $level]
} -result {between -29.0000}

test reaching-below "already there at the lowest level" -body {
    sweeps::first_reaching {-30 -28} {1.2 3.0} 1.0
} -result below

test reaching-above "never there" -body {
    sweeps::first_reaching {-30 -28} {0.2 0.9} 1.0
} -result above

test reaching-twice "a level read twice fails" -body {
    sweeps::first_reaching {-30 -30} {0.2 0.9} 1.0
} -returnCodes error -match glob -result {*read twice*}

test reaching-garbled "a garbled value fails" -body {
    sweeps::first_reaching {-30 -28} {0.2 O.9} 1.0
} -returnCodes error -match glob -result {*not a number*}

test reaching-ragged "unequal lists fail" -body {
    sweeps::first_reaching {-30 -28} {0.2} 1.0
} -returnCodes error -match glob -result {*against*}

test reaching-empty "no readings fail" -body {
    sweeps::first_reaching {} {} 1.0
} -returnCodes error -match glob -result {*no readings*}

# Desensitisation and interpolation
test desense-half "half the IF is 6.02 dB down" -body {
    sweeps::desensitisation 100.0 50.0
} -match near -result {6.0206 1e-4}

test desense-sign "more IF than alone is a negative drop" -body {
    sweeps::desensitisation 50.0 100.0
} -match near -result {-6.0206 1e-4}

test desense-zero "no IF fails" -body {
    sweeps::desensitisation 100.0 0.0
} -returnCodes error -match glob -result {*no decibels*}

test level-between "linear between readings" -body {
    sweeps::at_level {-30 -20} {1.0 3.0} -25
} -match near -result {2.0 1e-12}

test level-outside "outside the readings fails" -body {
    sweeps::at_level {-30 -20} {1.0 3.0} -19
} -returnCodes error -match glob -result {*outside*}

# Two-tone intercept of one reading: IM3 made for 5 and 8 dBm through gains 2 and 4
proc im3 {level intercept gain} {
    expr {$gain * [measure::emf_of_dbm [expr {3.0 * $level - 2.0 * $intercept}]]}
}

test intercept-low "the low product is worse" -body {
    lassign [sweeps::two_tone_intercept -10.0 [im3 -10.0 5.0 2.0] 2.0 [im3 -10.0 8.0 4.0] 4.0] intercept product
    list [format %.4f $intercept] $product
} -result {5.0000 low}

test intercept-high "the high product is worse" -body {
    lassign [sweeps::two_tone_intercept -10.0 [im3 -10.0 8.0 2.0] 2.0 [im3 -10.0 5.0 4.0] 4.0] intercept product
    list [format %.4f $intercept] $product
} -result {5.0000 high}

test intercept-gain "each product goes through its own gain" -body {
    # with the gains swapped the low product reads 3 dB higher and the high one 3 dB lower
    lassign [sweeps::two_tone_intercept -10.0 [im3 -10.0 5.0 2.0] 4.0 [im3 -10.0 8.0 4.0] 2.0] intercept product
    list [format %.4f $intercept] $product
} -result {4.9897 high}

# Summaries from the case tables
test blocker-summary "1 dB levels at each offset" -body {
    set result {}
    foreach entry [sweeps::blocker_summary [case sweeps_blocker_reference.txt] [case sweeps_blocker_sweep.txt]] {
        lassign $entry offset readings crossing
        lappend result $offset {*}[lmap word $crossing {expr {[string is double $word] ? [format %.3f $word] : $word}}]
    }
    set result
} -result {-5.0 between -25.834 5.0 between -25.801 10.0 above 25.0 below}

test blocker-drops "drops in ascending level against the wanted tone alone" -body {
    lassign [lindex [sweeps::blocker_summary [case sweeps_blocker_reference.txt] [case sweeps_blocker_sweep.txt]] 1] offset readings
    lmap reading $readings {format "%.1f %.4f" {*}$reading}
} -result {{-30.0 0.0000} {-28.0 0.0873} {-26.0 0.4455} {-24.0 6.0206}}

test blocker-garbled "a garbled sweep table fails" -body {
    sweeps::blocker_summary [case sweeps_blocker_reference.txt] [case sweeps_blocker_garbled.txt]
} -returnCodes error -match glob -result {*not a number*}

test blocker-missing "a missing table fails" -body {
    sweeps::blocker_summary [case sweeps_blocker_reference.txt] [case sweeps_blocker_none.txt]
} -returnCodes error -match glob -result {*no table*}

test two-tone-summary "intercepts, the figure and the crossing" -body {
    lassign [lindex [sweeps::two_tone_summary [case sweeps_two_tone_gain.txt] [case sweeps_two_tone_sweep.txt]] 0] \
        spacing readings figure crossing
    list $spacing [lmap reading $readings {format "%.1f %.3f %s" {*}[lrange $reading 0 2]}] \
        [format %.3f $figure] [lindex $crossing 0] [format "%.3f %.3f" {*}[lrange $crossing 1 2]]
} -result {10.0 {{-20.0 5.000 low} {-14.0 4.000 high} {-8.0 3.000 low} {-2.0 6.000 low}} 3.000 between {-6.000 4.000}}

test two-tone-dbc "IM3 against its own fundamental" -body {
    # 0.4 mV against 100 mV, and 0.40095 mV against 200 mV
    lassign [lindex [sweeps::two_tone_summary [case sweeps_two_tone_gain.txt] [case sweeps_two_tone_sweep.txt]] 0] \
        spacing readings
    format "%.3f %.3f" {*}[lrange [lindex $readings 0] 3 4]
} -result {-47.959 -53.959}

test two-tone-no-gain "a spacing with no gain row fails" -body {
    sweeps::two_tone_summary [case sweeps_blocker_reference.txt] [case sweeps_two_tone_sweep.txt]
} -returnCodes error -match glob -result {*no column*}

# Recorded curve tables and the model's blocker levels. Column drop_30_mhz reaches 0.5 dB at -15 dBm,
# 1 dB on its -12 dBm row and 2 dB at -9 dBm; drop_-5_mhz reaches 0.5 dB only at its last row.
test curve-columns "a recorded table's columns come from its last comment line" -body {
    set table [sweeps::curve_table [file join $cases sweeps_curve_blocker.txt]]
    list [dict keys $table] [measure::column $table drop_30_mhz]
} -result {{blocker_dbm drop_-5_mhz drop_30_mhz} {0.4 0.6 1.0 1.5 2.5}}

test curve-levels "levels at 0.5, 1 and 2 dB of drop" -body {
    set table [sweeps::curve_table [file join $cases sweeps_curve_blocker.txt]]
    lmap level [sweeps::levels_for_drops $table blocker_dbm drop_30_mhz {0.5 1 2}] {format %.4f $level}
} -result {-15.0000 -12.0000 -9.0000}

test curve-other-column "another offset's column gives its own level" -body {
    set table [sweeps::curve_table [file join $cases sweeps_curve_blocker.txt]]
    sweeps::levels_for_drops $table blocker_dbm drop_-5_mhz 0.45
} -match near -result {-9.0 1e-9}

test curve-unreached "a drop the column never reaches fails" -body {
    set table [sweeps::curve_table [file join $cases sweeps_curve_blocker.txt]]
    sweeps::levels_for_drops $table blocker_dbm drop_30_mhz {1 3}
} -returnCodes error -match glob -result {*reaches 3 dB above*}

test curve-no-column "a missing offset fails" -body {
    set table [sweeps::curve_table [file join $cases sweeps_curve_blocker.txt]]
    sweeps::levels_for_drops $table blocker_dbm drop_25_mhz 1
} -returnCodes error -match glob -result {*no column*}

test curve-garbled "a garbled row fails" -body {
    sweeps::curve_table [file join $cases sweeps_curve_garbled.txt]
} -returnCodes error -match glob -result {*not a number*}

test curve-unnamed "a table with no column names fails" -body {
    sweeps::curve_table [file join $cases sweeps_curve_unnamed.txt]
} -returnCodes error -match glob -result {*no comment line naming*}

test curve-missing "a missing table fails" -body {
    sweeps::curve_table [file join $cases sweeps_curve_none.txt]
} -returnCodes error -match glob -result {*no table*}

# Tone gain beside a blocker: 20 mV at 250 MHz from a -40 dBm EMF (6.3246 mV) is 10.00 dB, beside
# 600 mV at 280 MHz, sampled every 5 ps to 170 ns
lassign [sampled 0.0 {0.02 250e6 40.0 0.6 280e6 0.0} 5e-12 170e-9] beside_times beside_values

test tone-gain "the wanted tone's gain beside a strong blocker" -body {
    sweeps::tone_gain $beside_times $beside_values [measure::emf_of_dbm -40.0] 250e6 60e-9 160e-9 280e6
} -match near -result {10.0 1e-3}

test tone-gain-part-period "a window of no whole blocker periods fails" -body {
    # 40 ns holds ten periods at 250 MHz and 11.2 at 280 MHz
    sweeps::tone_gain $beside_times $beside_values [measure::emf_of_dbm -40.0] 250e6 60e-9 100e-9 280e6
} -returnCodes error -match glob -result {*280e6 Hz does not fit*}

test tone-gain-garbled "a garbled EMF fails" -body {
    sweeps::tone_gain $beside_times $beside_values 6.3e-3x 250e6 60e-9 160e-9 280e6
} -returnCodes error -match glob -result {*not a number*}

test gain-drop-sign "a gain that falls beside the blocker is a positive drop" -body {
    list [sweeps::gain_drop 10.0 8.5] [sweeps::gain_drop 8.5 10.0]
} -result {1.5 -1.5}

test gain-drop-garbled "a garbled gain fails" -body {
    sweeps::gain_drop 10.0 {}
} -returnCodes error -match glob -result {*not a number*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
