package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root scripts measure.tcl]

set folder [file join $root build model_test]
file mkdir $folder
set pi [expr {acos(-1.0)}]

customMatch near {apply {{expected actual} {
    lassign $expected value tolerance
    expr {abs($actual - $value) <= $tolerance}
}}}

set nominal {GM_ETA 5e-3 R_P 600 C_P 0.8e-12 R_CLAMP 260 A3 0 V_CLIP 10 TAU_LO 1e-9}

# Compile bench/model_tb.sv with these parameters, run it with these plusargs, read its table
set run 0
proc model {parameters {plusargs {}}} {
    global root folder run nominal
    incr run
    set defines {}
    foreach {key value} [dict merge $nominal $parameters] {
        lappend defines -Pmodel_tb.$key=$value
    }
    set image [file join $folder run$run.vvp]
    set table [file join $folder run$run.txt]
    exec iverilog -g2012 -s model_tb {*}$defines -o $image \
        [file join $root bench model_tb.sv] [file join $root model mixer_rn.sv]
    set arguments [list +table=$table]
    foreach {key value} [dict merge {from_ns 78 stop_ns 100} $plusargs] {
        lappend arguments +$key=$value
    }
    exec vvp -n $image {*}$arguments
    return [measure::read_table $table]
}

proc amplitude {table column frequency {from 80e-9} {to 100e-9}} {
    measure::amplitude [measure::column $table time] [measure::column $table $column] $frequency $from $to
}

# Gate-to-IF gain (dB) at 250 MHz from a 2.45 GHz tone of 20 mV
proc gain_db {parameters} {
    set table [model $parameters {amplitude1 0.02 frequency1 2.45e9}]
    measure::db20 [expr {[amplitude $table if_diff 250e6] / [amplitude $table rf_diff 2.45e9]}]
}

# (2/pi) GM_ETA |2 R_P / (1 + j w R_P C_P)|
proc formula_db {parameters} {
    global nominal pi
    set values [dict merge $nominal $parameters]
    set x [expr {2.0 * $pi * 250e6 * [dict get $values R_P] * [dict get $values C_P]}]
    measure::db20 [expr {2.0 / $pi * [dict get $values GM_ETA] * 2.0 * [dict get $values R_P] / sqrt(1.0 + $x * $x)}]
}

# Gain
test gain-formula "small-signal gain is the formula" -body {
    expr {[gain_db {}] - [formula_db {}]}
} -match near -result {0.0 0.05}

test gain-large-load "and with a load whose pole sits below the IF" -body {
    set parameters {R_P 1500 C_P 1.5e-12}
    expr {[gain_db $parameters] - [formula_db $parameters]}
} -match near -result {0.0 0.05}

foreach {parameter value} {GM_ETA 10e-3 R_P 1200 C_P 1.6e-12} {
    test gain-double-$parameter "twice $parameter is seen against the nominal formula" -body {
        expr {abs([gain_db [list $parameter $value]] - [formula_db {}]) > 1.0}
    } -result 1
}

# Intercept of the cubic term: a gate intercept amplitude of sqrt(4 / (3 A3)), read in dBm as
# the available power of that EMF from 50 ohm, with the gate taken as the EMF
proc iip3_dbm {parameters} {
    set small [model $parameters {amplitude1 0.0005 frequency1 2.30e9 amplitude2 0.0005 frequency2 2.60e9}]
    set gain_low [expr {[amplitude $small if_diff 100e6] / [amplitude $small rf_diff 2.30e9]}]
    set gain_high [expr {[amplitude $small if_diff 400e6] / [amplitude $small rf_diff 2.60e9]}]
    set tones [model $parameters {amplitude1 0.05 frequency1 2.40e9 amplitude2 0.05 frequency2 2.50e9}]
    set tone_dbm [measure::dbm_of_emf [amplitude $tones rf_diff 2.40e9]]
    list [measure::iip3_dbm $tone_dbm [amplitude $tones if_diff 100e6] $gain_low] \
        [measure::iip3_dbm $tone_dbm [amplitude $tones if_diff 400e6] $gain_high]
}

set cubic_dbm [measure::dbm_of_emf [expr {sqrt(4.0 / (3.0 * 3.0))}]]

test iip3-formula "both IM3 products read the cubic's intercept" -body {
    lmap value [iip3_dbm {A3 3.0}] {expr {abs($value - $cubic_dbm) < 0.05}}
} -result {1 1}

test iip3-double "twice A3 reads 3 dB lower" -body {
    expr {[lindex [iip3_dbm {A3 6.0}] 0] - $cubic_dbm}
} -match near -result {-3.01 0.05}

test clip-fundamental "a hard clip gives the clipped sine's fundamental" -body {
    # a sine of amplitude A clipped at V keeps (2A/pi) (asin r + r sqrt(1 - r^2)) of it, r = V/A
    set table [model {V_CLIP 0.05} {amplitude1 0.2 frequency1 2.45e9}]
    set ratio [expr {0.05 / 0.2}]
    set kept [expr {2.0 / $pi * (asin($ratio) + $ratio * sqrt(1.0 - $ratio * $ratio))}]
    set linear [model {} {amplitude1 0.2 frequency1 2.45e9}]
    expr {[amplitude $table if_diff 250e6] / [amplitude $linear if_diff 250e6] / $kept}
} -match near -result {1.0 0.005}

# Clamp: with IF_EN low the load is 2 R_P || R_CLAMP, with its pole moved to match
test clamp-ratio "the closed clamp scales the IF by the impedance ratio" -body {
    set open [model {} {amplitude1 0.02 frequency1 2.45e9}]
    set closed [model {} {amplitude1 0.02 frequency1 2.45e9 if_ns 1000}]
    set resistance [expr {2.0 * 600.0 * 260.0 / (2.0 * 600.0 + 260.0)}]
    set open_x [expr {2.0 * $pi * 250e6 * 600.0 * 0.8e-12}]
    set closed_x [expr {2.0 * $pi * 250e6 * $resistance * 0.4e-12}]
    set expected [expr {$resistance / sqrt(1.0 + $closed_x ** 2) / (1200.0 / sqrt(1.0 + $open_x ** 2))}]
    expr {[measure::db20 [expr {[amplitude $closed if_diff 250e6] / [amplitude $open if_diff 250e6]}]] \
        - [measure::db20 $expected]}
} -match near -result {0.0 0.05}

test clamp-double "twice R_CLAMP is seen" -body {
    set open [model {} {amplitude1 0.02 frequency1 2.45e9}]
    set closed [model {R_CLAMP 520} {amplitude1 0.02 frequency1 2.45e9 if_ns 1000}]
    set resistance [expr {2.0 * 600.0 * 260.0 / (2.0 * 600.0 + 260.0)}]
    set open_x [expr {2.0 * $pi * 250e6 * 600.0 * 0.8e-12}]
    set closed_x [expr {2.0 * $pi * 250e6 * $resistance * 0.4e-12}]
    set expected [expr {$resistance / sqrt(1.0 + $closed_x ** 2) / (1200.0 / sqrt(1.0 + $open_x ** 2))}]
    expr {abs([measure::db20 [expr {[amplitude $closed if_diff 250e6] / [amplitude $open if_diff 250e6]}]] \
        - [measure::db20 $expected]) > 1.0}
} -result 1

# Enables
proc largest {table from to} {
    set most {}
    foreach time [measure::column $table time] value [measure::column $table if_diff] {
        if {$time >= $from && $time < $to} {
            set most [expr {max([expr {$most eq {} ? 0.0 : $most}], abs($value))}]
        }
    }
    if {$most eq {}} {
        error "no samples from $from to $to"
    }
    return $most
}

test enables-order "no IF before BIAS_EN and LO_EN, the full gain after" -body {
    set table [model {} {amplitude1 0.02 frequency1 2.45e9 bias_ns 20 lo_ns 40 from_ns 0}]
    set gain [measure::db20 [expr {[amplitude $table if_diff 250e6] / [amplitude $table rf_diff 2.45e9]}]]
    list [largest $table 0 40e-9] [expr {abs($gain - [formula_db {}]) < 0.05}]
} -result {0.0 1}

test enables-bias "no IF with LO_EN alone" -body {
    largest [model {} {amplitude1 0.02 frequency1 2.45e9 bias_ns 1000 from_ns 0}] 0 100e-9
} -result 0.0

test enables-lo "no IF with BIAS_EN alone" -body {
    largest [model {} {amplitude1 0.02 frequency1 2.45e9 lo_ns 1000 from_ns 0}] 0 100e-9
} -result 0.0

# The IF current's envelope is 1 - exp(-t / TAU_LO) from LO_EN, and over one IF period from 5 to 9 ns
# after LO_EN its mean is 1 - TAU_LO / 4 ns (exp(-5 ns / TAU_LO) - exp(-9 ns / TAU_LO)). A small C_P
# keeps the IF pole's own lag out of the reading.
proc wake_ratio {tau} {
    set table [model [list TAU_LO $tau C_P 0.05e-12] {amplitude1 0.02 frequency1 2.45e9 lo_ns 40 from_ns 0}]
    expr {[amplitude $table if_diff 250e6 45e-9 49e-9] / [amplitude $table if_diff 250e6 80e-9 100e-9]}
}

proc wake_formula {tau} {
    expr {1.0 - $tau / 4e-9 * (exp(-5e-9 / $tau) - exp(-9e-9 / $tau))}
}

test enables-wake "the IF rises with TAU_LO after LO_EN" -body {
    expr {[wake_ratio 5e-9] - [wake_formula 5e-9]}
} -match near -result {0.0 0.01}

test enables-wake-double "twice TAU_LO is seen" -body {
    expr {abs([wake_ratio 10e-9] - [wake_formula 5e-9]) > 0.1}
} -result 1

# Missing or garbled parameters
test missing-parameter "a testbench run without every parameter does not compile" -body {
    exec iverilog -g2012 -s model_tb -Pmodel_tb.GM_ETA=5e-3 -o [file join $folder missing.vvp] \
        [file join $root bench model_tb.sv] [file join $root model mixer_rn.sv]
} -returnCodes error -match glob -result {*Missing value for parameter*}

test garbled-table "a table that the testbench could not write fails to read" -body {
    measure::read_table [file join $folder no_such_run.txt]
} -returnCodes error -match glob -result {*no table*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
