# Parameters of model/mixer_rn.sv from the core's port runs and two-tone reads

source [file join [file dirname [info script]] measure.tcl]

namespace eval fit {
    variable pi [expr {acos(-1.0)}]
}

proc fit::number {value what} {
    if {![string is double -strict $value]} {
        error "fit: $what '$value' is not a number"
    }
    if {[string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        error "fit: $what is $value"
    }
    return [expr {double($value)}]
}

# One IF side to AC ground from the differential impedance at one frequency. The model's IF is
# 2 R_P / (1 + j w R_P C_P), so the admittance is 1 / (2 R_P) + j w C_P / 2.
proc fit::port {frequency z_re z_im} {
    variable pi
    set frequency [number $frequency frequency]
    set z_re [number $z_re "impedance (real part)"]
    set z_im [number $z_im "impedance (imaginary part)"]
    set magnitude [expr {$z_re * $z_re + $z_im * $z_im}]
    if {$frequency <= 0 || $magnitude == 0} {
        error "fit: no admittance from $z_re + j $z_im at $frequency Hz"
    }
    set y_re [expr {$z_re / $magnitude}]
    set y_im [expr {-$z_im / $magnitude}]
    if {$y_re <= 0} {
        error "fit: the IF port has no positive conductance ($y_re S)"
    }
    if {$y_im <= 0} {
        error "fit: the IF port is not capacitive ($y_im S)"
    }
    return [dict create r_p [expr {0.5 / $y_re}] c_p [expr {2.0 * $y_im / (2.0 * $pi * $frequency)}]]
}

# The core's own IF port, one side to AC ground, from R_P and C_P with the IF load taken out. The load
# is given as the deck places it, across IFP and IFN, so each side sees half its resistance and twice
# its capacitance.
proc fit::own_port {r_p c_p load_resistance load_capacitance} {
    set r_p [number $r_p R_P]
    set c_p [number $c_p C_P]
    set load_resistance [number $load_resistance "load resistance"]
    set load_capacitance [number $load_capacitance "load capacitance"]
    if {$r_p <= 0 || $c_p <= 0 || $load_resistance <= 0 || $load_capacitance < 0} {
        error "fit: the port ($r_p ohm, $c_p F) and its load ($load_resistance ohm, $load_capacitance F) must be positive"
    }
    set side_resistance [expr {$load_resistance / 2.0}]
    set side_capacitance [expr {2.0 * $load_capacitance}]

    set conductance [expr {1.0 / $r_p - 1.0 / $side_resistance}]
    if {$conductance <= 0} {
        error "fit: R_P of $r_p ohm is not below the load's $side_resistance ohm a side"
    }
    set c_own [expr {$c_p - $side_capacitance}]
    if {$c_own <= 0} {
        error "fit: C_P of $c_p F is not above the load's $side_capacitance F a side"
    }
    return [dict create r_own [expr {1.0 / $conductance}] c_own $c_own]
}

# Conversion gain composed from the parameters, (4/pi) GM_ETA |R_P || C_P|. A square-wave LO puts 2/pi
# of the switched current at the IF, and the two IF sides add.
proc fit::composed_gain {gm_eta r_p c_p frequency} {
    variable pi
    set gm_eta [number $gm_eta GM_ETA]
    set r_p [number $r_p R_P]
    set c_p [number $c_p C_P]
    set frequency [number $frequency frequency]
    if {$gm_eta <= 0 || $r_p <= 0 || $c_p < 0 || $frequency <= 0} {
        error "fit: no gain from GM_ETA $gm_eta, R_P $r_p, C_P $c_p at $frequency Hz"
    }
    set x [expr {2.0 * $pi * $frequency * $r_p * $c_p}]
    return [expr {4.0 / $pi * $gm_eta * $r_p / sqrt(1.0 + $x * $x)}]
}

# Impedance {re im} from a sine current of this peak and the voltage tone that it makes, both read
# against the same sine reference (amplitude, phase in degrees)
proc fit::impedance {current amplitude phase} {
    variable pi
    set current [number $current "test current"]
    set amplitude [number $amplitude "voltage amplitude"]
    set phase [number $phase "voltage phase"]
    if {$current <= 0 || $amplitude <= 0} {
        error "fit: an impedance needs a positive current and voltage, not $current and $amplitude"
    }
    set magnitude [expr {$amplitude / $current}]
    set angle [expr {$phase * $pi / 180.0}]
    return [list [expr {$magnitude * cos($angle)}] [expr {$magnitude * sin($angle)}]]
}

# The clamp's resistance from the conductance that it adds across the port
proc fit::clamp {open_re open_im closed_re closed_im} {
    foreach name {open_re open_im closed_re closed_im} {
        set $name [number [set $name] "impedance $name"]
    }
    set open [expr {$open_re / ($open_re ** 2 + $open_im ** 2)}]
    set closed [expr {$closed_re / ($closed_re ** 2 + $closed_im ** 2)}]
    if {$closed <= $open} {
        error "fit: the closed clamp adds no conductance ($open S open, $closed S closed)"
    }
    return [expr {1.0 / ($closed - $open)}]
}

# GM_ETA from the IF short-circuit current at the IF and the gate amplitude, both peak.
# A square-wave LO puts 2/pi of the gate current at the IF.
proc fit::gm_eta {if_current gate_voltage} {
    variable pi
    set if_current [number $if_current "short-circuit current"]
    set gate_voltage [number $gate_voltage "gate amplitude"]
    if {$if_current <= 0 || $gate_voltage <= 0} {
        error "fit: GM_ETA needs a positive current and gate amplitude, not $if_current and $gate_voltage"
    }
    return [expr {0.5 * $pi * $if_current / $gate_voltage}]
}

# A3 from a weakly nonlinear two-tone read. Gate tones a1 at f1 and a2 at f2 through x - A3 x^3 make
# 3/4 A3 a1^2 a2 at 2 f1 - f2 and 3/4 A3 a2^2 a1 at 2 f2 - f1. The reading referred each product to
# the source's EMF through ratio, the gate-to-EMF amplitude ratio at the product's RF, so the
# product's gate amplitude is ratio times the EMF that sits 2 (IIP3 - L) below the tone. Each entry
# of products is {iip3_dbm ratio}, the product at 2 f1 - f2 first. The larger A3 is returned, so
# that the model meets the worse product.
proc fit::a3 {tone_dbm a1 a2 products} {
    set tone_dbm [number $tone_dbm "tone level"]
    set a1 [number $a1 "gate amplitude"]
    set a2 [number $a2 "gate amplitude"]
    if {$a1 <= 0 || $a2 <= 0} {
        error "fit: gate amplitudes $a1 and $a2 must be positive"
    }
    if {[llength $products] != 2} {
        error "fit: two IM3 products are needed, not [llength $products]"
    }
    set best {}
    foreach product $products near [list $a1 $a2] far [list $a2 $a1] {
        if {[llength $product] != 2} {
            error "fit: an IM3 product is {iip3_dbm ratio}, not '$product'"
        }
        lassign $product iip3 ratio
        set iip3 [number $iip3 IIP3]
        set ratio [number $ratio "gate ratio"]
        if {$ratio <= 0} {
            error "fit: a gate ratio of $ratio"
        }
        set im3 [expr {$ratio * [measure::emf_of_dbm [expr {3.0 * $tone_dbm - 2.0 * $iip3}]]}]
        set a3 [expr {4.0 / 3.0 * $im3 / ($near * $near * $far)}]
        if {$best eq {} || $a3 > $best} {
            set best $a3
        }
    }
    return $best
}

# The model's gate nonlinearity, as in model/mixer_rn.sv
proc fit::compress {x a3 v_clip} {
    set limited [expr {$x > $v_clip ? $v_clip : ($x < -$v_clip ? -$v_clip : $x)}]
    return [expr {$limited - $a3 * $limited ** 3}]
}

# The model's intercepts (dBm) at one tone level, read as the bench reads them, for gate tones a1 at
# f1 and a2 at f2 above an LO at lo. Every frequency is a whole multiple of f2 - f1, so one period of
# that spacing holds them all. The square-wave LO, sum over odd k of 4 / (pi k) sin(k w_lo t), brings
# to each IF bin both sidebands of its first nine odd harmonics, because the images of a clipped
# two-tone reach the IF too. Each product is expressed as the gate tone that the LO's fundamental
# would bring to the same IF amplitude, then referred to the source through its gate ratio.
# Returns {at 2 f1 - f2, at 2 f2 - f1}.
proc fit::intercepts {tone_dbm f1 a1 f2 a2 lo ratio_low ratio_high a3 v_clip} {
    variable pi
    set base [expr {$f2 - $f1}]
    if {$base <= 0} {
        error "fit: f2 ($f2) must lie above f1 ($f1)"
    }
    foreach name {m1 m2 mlo} frequency [list $f1 $f2 $lo] {
        set $name [expr {round($frequency / $base)}]
        if {abs([set $name] * $base - $frequency) > 1e-6 * $frequency} {
            error "fit: $f1, $f2 and $lo are not whole multiples of the tone spacing"
        }
    }
    set low [expr {2 * $m1 - $m2 - $mlo}]
    set high [expr {2 * $m2 - $m1 - $mlo}]
    if {$low <= 0} {
        error "fit: the products must lie above the LO"
    }
    set harmonics {1 3 5 7 9}
    set count 1024
    while {$count < 8 * ($mlo * [lindex $harmonics end] + $high)} {
        set count [expr {2 * $count}]
    }

    set samples {}
    for {set index 0} {$index < $count} {incr index} {
        set angle [expr {2.0 * $pi * $index / $count}]
        lappend samples [compress [expr {$a1 * sin($m1 * $angle) + $a2 * sin($m2 * $angle)}] $a3 $v_clip]
    }

    set result {}
    foreach bin [list $low $high] ratio [list $ratio_low $ratio_high] {
        # Z[m] = sum over k of 2 / (j pi k) (X[m - k mlo] - X[m + k mlo])
        set z_re 0.0
        set z_im 0.0
        foreach k $harmonics {
            lassign [spectrum $samples [expr {$bin - $k * $mlo}]] below_re below_im
            lassign [spectrum $samples [expr {$bin + $k * $mlo}]] above_re above_im
            set difference_re [expr {$below_re - $above_re}]
            set difference_im [expr {$below_im - $above_im}]
            # 2 / (j pi k) times (re + j im) is 2 / (pi k) times (im - j re)
            set z_re [expr {$z_re + 2.0 / ($pi * $k) * $difference_im}]
            set z_im [expr {$z_im - 2.0 / ($pi * $k) * $difference_re}]
        }
        lappend result [measure::iip3_dbm $tone_dbm [expr {$pi * hypot($z_re, $z_im)}] $ratio]
    }
    return $result
}

# One term X[n] of the discrete Fourier series of samples over one period, n of either sign
proc fit::spectrum {samples n} {
    variable pi
    set count [llength $samples]
    set re 0.0
    set im 0.0
    set index 0
    foreach sample $samples {
        set angle [expr {2.0 * $pi * $n * $index / $count}]
        set re [expr {$re + $sample * cos($angle)}]
        set im [expr {$im - $sample * sin($angle)}]
        incr index
    }
    return [list [expr {$re / $count}] [expr {$im / $count}]]
}

# V_CLIP that puts the model's lower intercept at this level on the target, between floor (the
# two-tone peak of the A3 read, which the clip must leave alone) and the knee of x - A3 x^3, past
# which the cubic would fall again. Returns {v_clip how}: how is matched, or knee where the cubic
# alone already reads at or below the target, or floor where even that clip reads above it.
proc fit::v_clip {tone_dbm f1 a1 f2 a2 lo ratio_low ratio_high a3 target floor} {
    set target [number $target "target IIP3"]
    set floor [number $floor "clip floor"]
    if {$a3 <= 0} {
        error "fit: no clip level for A3 = $a3"
    }
    set knee [expr {1.0 / sqrt(3.0 * $a3)}]
    if {$floor >= $knee} {
        return [list $knee knee]
    }
    set reading {apply {{tone_dbm f1 a1 f2 a2 lo ratio_low ratio_high a3 v_clip} {
        tcl::mathfunc::min {*}[fit::intercepts $tone_dbm $f1 $a1 $f2 $a2 $lo $ratio_low $ratio_high $a3 $v_clip]
    }}}
    set arguments [list $tone_dbm $f1 $a1 $f2 $a2 $lo $ratio_low $ratio_high $a3]
    if {[{*}$reading {*}$arguments $knee] <= $target} {
        return [list $knee knee]
    }
    if {[{*}$reading {*}$arguments $floor] >= $target} {
        return [list $floor floor]
    }

    # a lower clip reads a lower intercept
    set below $floor
    set above $knee
    for {set step 0} {$step < 40 && $above - $below > 1e-5 * $knee} {incr step} {
        set middle [expr {0.5 * ($below + $above)}]
        if {[{*}$reading {*}$arguments $middle] < $target} {
            set below $middle
        } else {
            set above $middle
        }
    }
    return [list [expr {0.5 * ($below + $above)}] matched]
}
