# Waveform arithmetic shared by the bench post scripts

namespace eval measure {
    variable source_ohm 50.0
}

# Read a table written by ngspice's wrdata with wr_singlescale and wr_vecnames.
# Returns a dict from column name to a list of numbers.
proc measure::read_table {path} {
    if {![file readable $path]} {
        error "measure: no table at $path"
    }
    set stream [open $path r]
    set lines [split [string trim [read $stream]] \n]
    close $stream
    if {[llength $lines] < 2} {
        error "measure: $path holds no row of numbers"
    }

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] < 2} {
        error "measure: $path has no header of column names"
    }
    foreach name $names {
        dict set table $name {}
    }

    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != [llength $names]} {
            error "measure: $path line $row has [llength $words] fields, the header [llength $names]"
        }
        foreach name $names word $words {
            if {![regexp $number $word]} {
                error "measure: $path line $row: '$word' is not a number"
            }
            dict lappend table $name [expr {double($word)}]
        }
    }
    return $table
}

proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "measure: no column '$name' (there are [dict keys $table])"
    }
    return [dict get $table $name]
}

# The samples of a uniformly spaced waveform inside [from, to), or [from, to] when closed.
# A Fourier window of whole periods leaves the end sample out.
proc measure::window {times values from to {closed 0}} {
    if {[llength $times] != [llength $values]} {
        error "measure: [llength $times] times against [llength $values] values"
    }
    set first -1
    set last -1
    set index 0
    foreach time $times {
        if {$first < 0 && $time >= $from - 1e-15} {
            set first $index
        }
        if {$time < $to - 1e-15 || $closed && $time <= $to + 1e-15} {
            set last $index
        }
        incr index
    }
    if {$first < 0 || $last - $first < 8} {
        error "measure: the window $from to $to holds too few samples"
    }
    if {[lindex $times end] < $to - 2.0 * ([lindex $times 1] - [lindex $times 0])} {
        error "measure: the waveform ends at [lindex $times end], before the window's end $to"
    }

    set span [lrange $times $first $last]
    set step [expr {([lindex $span end] - [lindex $span 0]) / ([llength $span] - 1)}]
    set previous [lindex $span 0]
    foreach time [lrange $span 1 end] {
        if {abs($time - $previous - $step) > 1e-3 * $step} {
            error "measure: samples are not evenly spaced near $time; linearize the vectors first"
        }
        set previous $time
    }
    return [list $span [lrange $values $first $last] $step]
}

# Amplitude and phase (degrees, sine reference) of one frequency over whole periods.
proc measure::tone {times values frequency from to} {
    set periods [expr {($to - $from) * $frequency}]
    if {abs($periods - round($periods)) > 1e-3 || round($periods) < 1} {
        error "measure: $frequency Hz does not fit whole periods in $from to $to"
    }
    lassign [window $times $values $from $to] span samples step
    set count [llength $samples]
    if {abs($count * $step - ($to - $from)) > 0.5 * $step} {
        error "measure: the samples do not cover the window $from to $to"
    }

    set pi [expr {acos(-1.0)}]
    set real 0.0
    set imaginary 0.0
    foreach time $span value $samples {
        set angle [expr {2.0 * $pi * $frequency * $time}]
        set real [expr {$real + $value * sin($angle)}]
        set imaginary [expr {$imaginary + $value * cos($angle)}]
    }
    set real [expr {2.0 * $real / $count}]
    set imaginary [expr {2.0 * $imaginary / $count}]
    set amplitude [expr {hypot($real, $imaginary)}]
    set phase [expr {atan2($imaginary, $real) * 180.0 / $pi}]
    return [list $amplitude $phase]
}

proc measure::amplitude {times values frequency from to} {
    return [lindex [tone $times $values $frequency $from $to] 0]
}

# Time average by the trapezoid rule.
proc measure::average {times values from to} {
    lassign [window $times $values $from $to 1] span samples step
    set sum 0.0
    set previous_time [lindex $span 0]
    set previous_value [lindex $samples 0]
    foreach time [lrange $span 1 end] value [lrange $samples 1 end] {
        set sum [expr {$sum + 0.5 * ($value + $previous_value) * ($time - $previous_time)}]
        set previous_time $time
        set previous_value $value
    }
    return [expr {$sum / ($previous_time - [lindex $span 0])}]
}

# Half the peak-to-peak excursion over a window, the peak of a swing about its middle
proc measure::half_swing {times values from to} {
    lassign [window $times $values $from $to 1] span samples step
    set low [tcl::mathfunc::min {*}$samples]
    set high [tcl::mathfunc::max {*}$samples]
    return [expr {($high - $low) / 2.0}]
}

proc measure::db20 {ratio} {
    if {$ratio <= 0} {
        error "measure: no decibels of $ratio"
    }
    return [expr {20.0 * log10($ratio)}]
}

# Available power (dBm) of a source with this peak EMF, and back
proc measure::dbm_of_emf {emf_peak} {
    variable source_ohm
    if {$emf_peak <= 0} {
        error "measure: no power of an EMF of $emf_peak"
    }
    return [expr {10.0 * log10($emf_peak * $emf_peak / (8.0 * $source_ohm) / 1e-3)}]
}

proc measure::emf_of_dbm {dbm} {
    variable source_ohm
    return [expr {sqrt(8.0 * $source_ohm * 1e-3 * pow(10.0, $dbm / 10.0))}]
}

# Input intercept of one IM3 product. The tone's available power, the IM3 amplitude at the IF,
# and the EMF-to-IF gain at the IM3 frequency give the power of an input that would make the
# IM3 product, and the intercept lies half the distance above the tone.
proc measure::iip3_dbm {tone_dbm im3_amplitude gain} {
    if {$gain <= 0 || $im3_amplitude <= 0} {
        error "measure: IIP3 needs a positive gain and IM3 amplitude, not $gain and $im3_amplitude"
    }
    set im3_dbm [dbm_of_emf [expr {$im3_amplitude / $gain}]]
    return [expr {$tone_dbm + ($tone_dbm - $im3_dbm) / 2.0}]
}

# The least of named figures, as {name value}
proc measure::least {figures} {
    if {[dict size $figures] == 0} {
        error "measure: nothing to pick the least of"
    }
    set best {}
    dict for {name value} $figures {
        if {$best eq {} || $value < [lindex $best 1]} {
            set best [list $name $value]
        }
    }
    return $best
}

# DSB noise figure estimate from input-referred noise densities (V/sqrt(Hz)) of the frozen quad
# states, against a 50 ohm source at this temperature. A square-wave LO folds white noise from every
# harmonic band onto the IF with unit total weight, while the signal in each sideband sees (2/pi)^2
# and DSB counts both sidebands, so each frozen figure rises by pi^2/8. Returns the worse state.
proc measure::nf_dsb_estimate {densities kelvin} {
    variable source_ohm
    if {[llength $densities] == 0} {
        error "measure: no noise densities"
    }
    set source_density [expr {4.0 * 1.380649e-23 * $kelvin * $source_ohm}]
    set folding_db [expr {10.0 * log10(acos(-1.0) ** 2 / 8.0)}]
    set worst {}
    foreach density $densities {
        if {$density <= 0} {
            error "measure: an input noise density of $density"
        }
        set figure [expr {10.0 * log10($density * $density / $source_density) + $folding_db}]
        if {$worst eq {} || $figure > $worst} {
            set worst $figure
        }
    }
    return $worst
}

# Time of the first crossing of a level in one direction (rise or fall), by linear interpolation
proc measure::crossing {times values level edge {after -1e30}} {
    if {$edge ni {rise fall}} {
        error "measure: an edge is rise or fall, not '$edge'"
    }
    set sign [expr {$edge eq "rise" ? 1.0 : -1.0}]
    set previous_time {}
    foreach time $times value $values {
        if {$previous_time ne {} && $time > $after} {
            set below [expr {$sign * ($previous_value - $level) < 0}]
            set above [expr {$sign * ($value - $level) >= 0}]
            if {$below && $above} {
                return [expr {$previous_time + ($level - $previous_value) * ($time - $previous_time) / ($value - $previous_value)}]
            }
        }
        set previous_time $time
        set previous_value $value
    }
    error "measure: no $edge through $level"
}

# Two-tone readings as {level intercept} pairs in ascending level, each with g = IIP3 - 10 - level.
# Every value must be a plain number and every level read once.
proc measure::readings {levels intercepts} {
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    if {[llength $levels] == 0} {
        error "measure: no two-tone readings"
    }
    if {[llength $levels] != [llength $intercepts]} {
        error "measure: [llength $levels] tone levels against [llength $intercepts] intercepts"
    }
    set pairs {}
    foreach level $levels intercept $intercepts {
        foreach value [list $level $intercept] {
            if {![regexp $number $value]} {
                error "measure: '$value' is not a number"
            }
        }
        lappend pairs [list [expr {double($level)}] [expr {double($intercept)}]]
    }
    set pairs [lsort -real -index 0 $pairs]
    set previous {}
    set sorted {}
    foreach pair $pairs {
        lassign $pair level intercept
        if {$previous ne {} && $level == $previous} {
            error "measure: the tone level $level is read twice"
        }
        set previous $level
        lappend sorted [list $level $intercept [expr {$intercept - 10.0 - $level}]]
    }
    return $sorted
}

# Where g first falls to zero or below, going up in level: {below} when it is already there at the
# lowest level, {above} when it stays positive over every level, or {between level intercept} with
# both interpolated linearly in level between the two reads around the crossing.
proc measure::iip3_crossing {levels intercepts} {
    set previous {}
    foreach reading [readings $levels $intercepts] {
        lassign $reading level intercept g
        if {$g <= 0.0} {
            if {$previous eq {}} {
                return below
            }
            lassign $previous low_level low_intercept low_g
            set fraction [expr {$low_g / ($low_g - $g)}]
            return [list between [expr {$low_level + $fraction * ($level - $low_level)}] \
                [expr {$low_intercept + $fraction * ($intercept - $low_intercept)}]]
        }
        set previous $reading
    }
    return above
}

# The specification's intercept lies where the tones are 10 dB below it, where g crosses zero.
# Reads count from the lowest level up to the first with g <= 0, together with the intercept at
# the crossing, and the figure is the least of them. Where g stays positive the crossing lies above
# the highest level, whose level + 10 dB then bounds the figure.
proc measure::iip3_figure {levels intercepts} {
    set candidates {}
    foreach reading [readings $levels $intercepts] {
        lassign $reading level intercept g
        lappend candidates $intercept
        if {$g <= 0.0} {
            break
        }
    }
    set crossing [iip3_crossing $levels $intercepts]
    switch -- [lindex $crossing 0] {
        between {
            lappend candidates [lindex $crossing 2]
        }
        above {
            lappend candidates [expr {$level + 10.0}]
        }
    }
    return [tcl::mathfunc::min {*}$candidates]
}

# Next two-tone level, or {} once g has turned non-positive or the highest level is read. A secant
# on g through the two highest levels aims 2 dB past the crossing, because the intercept rises with
# level near clipping and a secant aimed at the crossing falls short. The step is at most 8 dB,
# and 6 dB where g does not fall with level.
proc measure::next_level {levels intercepts {highest 6.0}} {
    set sorted [readings $levels $intercepts]
    foreach reading $sorted {
        if {[lindex $reading 2] <= 0.0} {
            return {}
        }
    }
    lassign [lindex $sorted end] top top_intercept top_g
    if {$top >= $highest} {
        return {}
    }

    set step 6.0
    if {[llength $sorted] >= 2} {
        lassign [lindex $sorted end-1] below below_intercept below_g
        if {$top_g < $below_g} {
            set step [expr {$top_g * ($top - $below) / ($below_g - $top_g) + 2.0}]
            set step [expr {min($step, 8.0)}]
        }
    }
    return [expr {min($top + $step, double($highest))}]
}

# IM3 slope in dB a dB between two levels, from the intercepts read there at a fixed gain.
# The input-referred IM3 power is 3 L - 2 IIP3, so an ideal cubic gives 3.
proc measure::im3_slope {low_level low_iip3 high_level high_iip3} {
    if {$high_level == $low_level} {
        error "measure: no slope between two reads at $low_level dBm"
    }
    return [expr {3.0 - 2.0 * ($high_iip3 - $low_iip3) / ($high_level - $low_level)}]
}

# Gain in dB at one frequency from two reads around it. A single pole's 1/|H|^2 is linear in the
# square of frequency, so the interpolation is exact for one pole and a flat gain.
proc measure::db_between {low_frequency low_db high_frequency high_db frequency} {
    set span [expr {$high_frequency ** 2 - $low_frequency ** 2}]
    if {$span == 0} {
        error "measure: two reads at one frequency, $low_frequency"
    }
    set low [expr {pow(10.0, -$low_db / 10.0)}]
    set high [expr {pow(10.0, -$high_db / 10.0)}]
    set inverse [expr {$low + ($high - $low) * ($frequency ** 2 - $low_frequency ** 2) / $span}]
    if {$inverse <= 0} {
        error "measure: no gain at $frequency Hz from $low_db dB and $high_db dB"
    }
    return [expr {-10.0 * log10($inverse)}]
}
