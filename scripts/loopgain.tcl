# Loop gain from Middlebrook double injection, phase margin and step overshoot

namespace eval loopgain {
    namespace export read_table combine margin worst overshoot
}

# Reads a whitespace table whose first line names the columns (ngspice wrdata
# with wr_singlescale and wr_vecnames). Returns a dict of column name -> list.
proc loopgain::read_table {path columns} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel

    set header [lindex $lines 0]
    set indices {}
    foreach name $columns {
        set index [lsearch -exact $header $name]
        if {$index < 0} {
            error "$path: no column $name in header '$header'"
        }
        lappend indices $index
    }

    set table [dict create]
    foreach name $columns {
        dict set table $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        if {[llength $line] != [llength $header]} {
            error "$path line $row: [llength $line] fields, header has [llength $header]"
        }
        foreach name $columns index $indices {
            set value [lindex $line $index]
            if {![string is double -strict $value] || [string match -nocase *nan* $value]
                    || [string match -nocase *inf* $value]} {
                error "$path line $row: '$value' in column $name is not a number"
            }
            dict lappend table $name $value
        }
    }
    if {[llength [dict get $table [lindex $columns 0]]] < 2} {
        error "$path: fewer than two data rows"
    }
    return $table
}

# Complex numbers are two-element lists {re im}
proc loopgain::cadd {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc loopgain::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
}

proc loopgain::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set denominator [expr {$br*$br + $bi*$bi}]
    if {$denominator == 0.0} {
        error "division by zero"
    }
    list [expr {($ar*$br + $ai*$bi)/$denominator}] [expr {($ai*$br - $ar*$bi)/$denominator}]
}

# T = (Tv*Ti - 1)/(Tv + Ti + 2), point by point
proc loopgain::combine {tv ti} {
    if {[llength $tv] != [llength $ti]} {
        error "Tv has [llength $tv] points, Ti has [llength $ti]"
    }
    set result {}
    foreach v $tv i $ti {
        set numerator [cadd [cmul $v $i] {-1.0 0.0}]
        set denominator [cadd [cadd $v $i] {2.0 0.0}]
        lappend result [cdiv $numerator $denominator]
    }
    return $result
}

# Unity crossing and phase margin of a loop gain that is positive at low
# frequency (negative feedback). Returns a dict with crossover (Hz) and margin (deg).
proc loopgain::margin {frequencies gains} {
    if {[llength $frequencies] != [llength $gains]} {
        error "[llength $frequencies] frequencies for [llength $gains] gains"
    }

    # magnitude in dB and phase unwrapped from the first point
    set magnitudes {}
    set phases {}
    set previous {}
    foreach gain $gains {
        lassign $gain re im
        set magnitude [expr {hypot($re, $im)}]
        if {$magnitude == 0.0} {
            error "loop gain is zero"
        }
        lappend magnitudes [expr {20.0*log10($magnitude)}]
        set phase [expr {atan2($im, $re)*180.0/acos(-1)}]
        if {$previous ne ""} {
            while {$phase - $previous > 180.0} {set phase [expr {$phase - 360.0}]}
            while {$phase - $previous < -180.0} {set phase [expr {$phase + 360.0}]}
        }
        lappend phases $phase
        set previous $phase
    }

    if {abs([lindex $phases 0]) > 135.0} {
        error [format "loop gain phase is %.0f deg at the lowest frequency: not negative feedback" \
            [lindex $phases 0]]
    }
    if {[lindex $magnitudes 0] <= 0.0} {
        error "loop gain is below unity at the lowest frequency"
    }

    # first downward crossing of 0 dB, interpolated on log frequency
    for {set k 1} {$k < [llength $magnitudes]} {incr k} {
        set m0 [lindex $magnitudes [expr {$k - 1}]]
        set m1 [lindex $magnitudes $k]
        if {$m0 > 0.0 && $m1 <= 0.0} {
            set f0 [lindex $frequencies [expr {$k - 1}]]
            set f1 [lindex $frequencies $k]
            if {$f0 <= 0.0 || $f1 <= $f0} {
                error "frequencies must be positive and rising"
            }
            set share [expr {$m0/($m0 - $m1)}]
            set crossover [expr {exp(log($f0) + $share*(log($f1) - log($f0)))}]
            set p0 [lindex $phases [expr {$k - 1}]]
            set p1 [lindex $phases $k]
            set phase [expr {$p0 + $share*($p1 - $p0)}]
            return [dict create crossover $crossover margin [expr {180.0 + $phase}]]
        }
    }
    error "loop gain does not cross unity in the frequency range"
}

# Picks the state with the smallest margin from a list of {name margin crossover}
proc loopgain::worst {states} {
    if {[llength $states] == 0} {
        error "no states to compare"
    }
    set pick [lindex $states 0]
    foreach state [lrange $states 1 end] {
        if {[lindex $state 1] < [lindex $pick 1]} {
            set pick $state
        }
    }
    return $pick
}

# Overshoot of a step response in percent of the step, either polarity.
# Initial value is the last sample before the step time, final value the last sample.
proc loopgain::overshoot {times values step_time} {
    if {[llength $times] != [llength $values] || [llength $times] < 3} {
        error "step response needs matching times and values"
    }
    set initial ""
    foreach t $times v $values {
        if {$t < $step_time} {
            set initial $v
        }
    }
    if {$initial eq ""} {
        error "no sample before the step at $step_time"
    }
    set final [lindex $values end]
    set step [expr {$final - $initial}]
    if {$step == 0.0} {
        error "step response does not move"
    }
    set peak 0.0
    foreach t $times v $values {
        if {$t >= $step_time} {
            set excess [expr {($v - $final)/$step}]
            if {$excess > $peak} {
                set peak $excess
            }
        }
    }
    return [expr {100.0*$peak}]
}
