package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_fit.tcl]

customMatch near {apply {{expected actual} {
    lassign $expected value tolerance
    expr {abs($actual - $value) <= $tolerance}
}}}

set pi [expr {acos(-1.0)}]

# Differential impedance of one pole, 2 R / (1 + j w R C)
proc pole {frequency resistance capacitance} {
    set x [expr {2.0 * acos(-1.0) * $frequency * $resistance * $capacitance}]
    set scale [expr {2.0 * $resistance / (1.0 + $x * $x)}]
    return [list $scale [expr {-$scale * $x}]]
}

# Port
test port-known "R_P and C_P back from their own pole" -body {
    set port [fit::port 250e6 {*}[pole 250e6 600.0 0.8e-12]]
    list [format %.4f [dict get $port r_p]] [format %.6f [expr {1e12 * [dict get $port c_p]}]]
} -result {600.0000 0.800000}

test port-double "twice the resistance reads twice" -body {
    dict get [fit::port 250e6 {*}[pole 250e6 1200.0 0.8e-12]] r_p
} -match near -result {1200.0 1e-6}

test port-inductive "an inductive port fails" -body {
    fit::port 250e6 500.0 300.0
} -returnCodes error -match glob -result {*not capacitive*}

test port-negative "a port with negative conductance fails" -body {
    fit::port 250e6 -500.0 -300.0
} -returnCodes error -match glob -result {*no positive conductance*}

test port-garbled "a garbled impedance fails" -body {
    fit::port 250e6 5o0.0 -300.0
} -returnCodes error -match glob -result {*not a number*}

test port-empty "a missing impedance fails" -body {
    fit::port 250e6 {} -300.0
} -returnCodes error -match glob -result {*not a number*}

test port-nan "a NaN impedance fails" -body {
    fit::port 250e6 NaN -300.0
} -returnCodes error -match glob -result {*NaN*}

# The core's own port, the IF load taken out
test own-known "500 ohm and 830 fF with the 2 kohm and 0.25 pF load across the port" -body {
    set own [fit::own_port 500.0 830e-15 2e3 0.25e-12]
    list [format %.3f [dict get $own r_own]] [format %.3f [expr {1e15 * [dict get $own c_own]}]]
} -result {1000.000 330.000}

test own-side "the load counts half its resistance and twice its capacitance a side" -body {
    # across the port the load would leave 1200 ohm and 580 fF, and added 428.6 ohm
    set own [fit::own_port 750.0 830e-15 2e3 0.25e-12]
    list [format %.3f [dict get $own r_own]] [format %.3f [expr {1e15 * [dict get $own c_own]}]]
} -result {3000.000 330.000}

test own-no-load "with no load the port is the core's own" -body {
    set own [fit::own_port 750.0 830e-15 1e12 0.0]
    list [format %.3f [dict get $own r_own]] [format %.3f [expr {1e15 * [dict get $own c_own]}]]
} -result {750.000 830.000}

test own-at-load "R_P equal to the load's side fails" -body {
    fit::own_port 1000.0 830e-15 2e3 0.25e-12
} -returnCodes error -match glob -result {*not below the load*}

test own-above-load "R_P above the load's side fails" -body {
    fit::own_port 1500.0 830e-15 2e3 0.25e-12
} -returnCodes error -match glob -result {*not below the load*}

test own-negative-c "C_P below the load's side fails" -body {
    fit::own_port 500.0 400e-15 2e3 0.25e-12
} -returnCodes error -match glob -result {*not above the load*}

test own-negative-r "a negative R_P fails" -body {
    fit::own_port -500.0 830e-15 2e3 0.25e-12
} -returnCodes error -match glob -result {*must be positive*}

test own-garbled "a garbled R_P fails" -body {
    fit::own_port 5OO 830e-15 2e3 0.25e-12
} -returnCodes error -match glob -result {*not a number*}

test own-empty "a missing C_P fails" -body {
    fit::own_port 500.0 {} 2e3 0.25e-12
} -returnCodes error -match glob -result {*not a number*}

# Composed gain, (4/pi) GM_ETA |R_P || C_P|
test composed-known "5 mS into 500 ohm with no capacitance" -body {
    fit::composed_gain 5e-3 500.0 0.0 250e6
} -match near -result [list [expr {10.0 / $pi}] 1e-12]

test composed-pole "at the pole the gain is 3 dB down" -body {
    set c_p [expr {1.0 / (2.0 * $pi * 250e6 * 500.0)}]
    expr {[fit::composed_gain 5e-3 500.0 $c_p 250e6] / [fit::composed_gain 5e-3 500.0 0.0 250e6]}
} -match near -result [list [expr {1.0 / sqrt(2.0)}] 1e-12]

test composed-defaults "the model's defaults compose 9.98 dB" -body {
    measure::db20 [fit::composed_gain 5.1669e-3 612.30 0.826088e-12 250e6]
} -match near -result {9.9768 1e-3}

test composed-zero "no GM_ETA fails" -body {
    fit::composed_gain 0 500.0 830e-15 250e6
} -returnCodes error -match glob -result {*no gain*}

test composed-garbled "a garbled C_P fails" -body {
    fit::composed_gain 5e-3 500.0 830f 250e6
} -returnCodes error -match glob -result {*not a number*}

# Impedance from a sine current and its voltage tone
test impedance-known "a magnitude and a lagging phase" -body {
    lassign [fit::impedance 50e-6 0.05 -60.0] re im
    list [format %.3f $re] [format %.3f $im]
} -result {500.000 -866.025}

test impedance-zero "no current fails" -body {
    fit::impedance 0 0.05 -60.0
} -returnCodes error -match glob -result {*positive current*}

test impedance-garbled "a garbled phase fails" -body {
    fit::impedance 50e-6 0.05 -6O
} -returnCodes error -match glob -result {*not a number*}

# Clamp
test clamp-known "the clamp across the port" -body {
    lassign [pole 250e6 600.0 0.8e-12] open_re open_im
    # Z_closed = Z_open || 260 ohm
    set denominator_re [expr {$open_re + 260.0}]
    set denominator_im $open_im
    set magnitude [expr {$denominator_re ** 2 + $denominator_im ** 2}]
    set numerator_re [expr {260.0 * $open_re}]
    set numerator_im [expr {260.0 * $open_im}]
    set closed_re [expr {($numerator_re * $denominator_re + $numerator_im * $denominator_im) / $magnitude}]
    set closed_im [expr {($numerator_im * $denominator_re - $numerator_re * $denominator_im) / $magnitude}]
    fit::clamp $open_re $open_im $closed_re $closed_im
} -match near -result {260.0 1e-6}

test clamp-swapped "open and closed swapped fails" -body {
    fit::clamp 200.0 -50.0 1000.0 -400.0
} -returnCodes error -match glob -result {*adds no conductance*}

test clamp-garbled "a garbled impedance fails" -body {
    fit::clamp 1000.0 -400.0 x -50.0
} -returnCodes error -match glob -result {*not a number*}

# GM_ETA
test gm-known "pi/2 of the current over the gate amplitude" -body {
    fit::gm_eta 62.0e-6 0.02
} -match near -result [list [expr {$pi / 2.0 * 62.0e-6 / 0.02}] 1e-12]

test gm-double "twice the current reads twice" -body {
    expr {[fit::gm_eta 124.0e-6 0.02] / [fit::gm_eta 62.0e-6 0.02]}
} -match near -result {2.0 1e-12}

test gm-zero "no gate amplitude fails" -body {
    fit::gm_eta 62.0e-6 0
} -returnCodes error -match glob -result {*positive*}

test gm-garbled "a garbled current fails" -body {
    fit::gm_eta 62.0u 0.02
} -returnCodes error -match glob -result {*not a number*}

# Cubic term and the model's intercepts
# A gate intercept amplitude of sqrt(4 / (3 A3)) with unit gate ratios, read in dBm as 50 ohm
# available power.
proc formula_dbm {a3} {
    measure::dbm_of_emf [expr {sqrt(4.0 / (3.0 * $a3))}]
}

test compress-known "the cubic, and the clip on both sides" -body {
    lmap x {0.1 0.5 -0.5} clip {1.0 0.3 0.3} {format %.6f [fit::compress $x 2.0 $clip]}
} -result {0.098000 0.246000 -0.246000}

test intercepts-cubic "a cubic reads its formula at both products" -body {
    set a [measure::emf_of_dbm -19.0]
    set result {}
    foreach value [fit::intercepts -19.0 2.40e9 $a 2.50e9 $a 2.2e9 1.0 1.0 3.0 10.0] {
        lappend result [format %.4f [expr {abs($value - [formula_dbm 3.0])}]]
    }
    set result
} -result {0.0000 0.0000}

test intercepts-double "twice A3 reads 3 dB lower" -body {
    set a [measure::emf_of_dbm -19.0]
    expr {[lindex [fit::intercepts -19.0 2.40e9 $a 2.50e9 $a 2.2e9 1.0 1.0 6.0 10.0] 0] - [formula_dbm 3.0]}
} -match near -result {-3.0103 1e-3}

test intercepts-ratio "at the same gate tones, half the gate ratio refers the product to twice the EMF" -body {
    set a [measure::emf_of_dbm -19.0]
    lassign [fit::intercepts -19.0 2.40e9 $a 2.50e9 $a 2.2e9 0.5 1.0 3.0 10.0] low high
    expr {$low - $high}
} -match near -result {-3.0103 1e-3}

test intercepts-clip "a clip below the two-tone peak lowers the intercept" -body {
    set a [measure::emf_of_dbm -13.0]
    expr {[lindex [fit::intercepts -13.0 2.40e9 $a 2.50e9 $a 2.2e9 1.0 1.0 3.0 [expr {1.5 * $a}]] 0] < [formula_dbm 3.0] - 0.5}
} -result 1

test intercepts-spacing "tones that are not multiples of their spacing fail" -body {
    fit::intercepts -13.0 2.40e9 0.1 2.47e9 0.1 2.2e9 1.0 1.0 3.0 10.0
} -returnCodes error -match glob -result {*whole multiples*}

# A3 from a two-tone read
test a3-known "A3 back from its own intercept" -body {
    set a [measure::emf_of_dbm -19.0]
    fit::a3 -19.0 $a $a [list [list [formula_dbm 3.0] 1.0] [list [formula_dbm 3.0] 1.0]]
} -match near -result {3.0 1e-9}

test a3-worse-first "the lower intercept sets A3, read at 2 f1 - f2" -body {
    set a [measure::emf_of_dbm -19.0]
    fit::a3 -19.0 $a $a [list [list [formula_dbm 3.0] 1.0] [list [formula_dbm 1.5] 1.0]]
} -match near -result {3.0 1e-9}

test a3-worse-second "the lower intercept sets A3, read at 2 f2 - f1" -body {
    set a [measure::emf_of_dbm -19.0]
    fit::a3 -19.0 $a $a [list [list [formula_dbm 1.5] 1.0] [list [formula_dbm 3.0] 1.0]]
} -match near -result {3.0 1e-9}

test a3-unequal "unequal tones weigh each product by its own tones" -body {
    # 2 f1 - f2 goes with a1^2 a2, 2 f2 - f1 with a2^2 a1
    set a1 0.1
    set a2 0.05
    set low [expr {3.0 / 4.0 * 3.0 * $a1 * $a1 * $a2}]
    set high [expr {3.0 / 4.0 * 3.0 * $a2 * $a2 * $a1}]
    set level -20.0
    set iip3_low [measure::iip3_dbm $level $low 1.0]
    set iip3_high [measure::iip3_dbm $level $high 1.0]
    fit::a3 $level $a1 $a2 [list [list $iip3_low 1.0] [list $iip3_high 1.0]]
} -match near -result {3.0 1e-9}

test a3-one-product "a single product fails" -body {
    fit::a3 -19.0 0.07 0.07 [list [list 1.5 1.0]]
} -returnCodes error -match glob -result {*two IM3 products*}

test a3-garbled "a garbled intercept fails" -body {
    fit::a3 -19.0 0.07 0.07 [list [list 1.5 1.0] [list 1,5 1.0]]
} -returnCodes error -match glob -result {*not a number*}

test a3-short "a product with no ratio fails" -body {
    fit::a3 -19.0 0.07 0.07 [list [list 1.5 1.0] [list 1.5]]
} -returnCodes error -match glob -result {*iip3_dbm ratio*}

# Clip level
set strong [measure::emf_of_dbm -13.0]
set weak_peak [expr {2.0 * [measure::emf_of_dbm -19.0]}]

test clip-matched "the clip puts the intercept on the target" -body {
    lassign [fit::v_clip -13.0 2.40e9 $strong 2.50e9 $strong 2.2e9 1.0 1.0 3.0 [expr {[formula_dbm 3.0] - 1.0}] $weak_peak] level how
    list $how [format %.3f [expr {[tcl::mathfunc::min {*}[fit::intercepts -13.0 2.40e9 $strong 2.50e9 $strong 2.2e9 1.0 1.0 3.0 $level]] - [formula_dbm 3.0]}]]
} -result {matched -1.000}

test clip-knee "a target above the cubic's own intercept leaves the clip at the knee" -body {
    fit::v_clip -13.0 2.40e9 $strong 2.50e9 $strong 2.2e9 1.0 1.0 3.0 [expr {[formula_dbm 3.0] + 1.0}] $weak_peak
} -result [list [expr {1.0 / sqrt(9.0)}] knee]

test clip-floor "a target out of reach stops at the floor" -body {
    lindex [fit::v_clip -13.0 2.40e9 $strong 2.50e9 $strong 2.2e9 1.0 1.0 3.0 -40.0 $weak_peak] 1
} -result floor

test clip-no-cubic "no clip level without a cubic term" -body {
    fit::v_clip -13.0 2.40e9 $strong 2.50e9 $strong 2.2e9 1.0 1.0 0.0 0.0 $weak_peak
} -returnCodes error -match glob -result {*no clip level*}

test clip-garbled "a garbled target fails" -body {
    fit::v_clip -13.0 2.40e9 $strong 2.50e9 $strong 2.2e9 1.0 1.0 3.0 abc $weak_peak
} -returnCodes error -match glob -result {*not a number*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
