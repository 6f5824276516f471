# Least running mean of a waveform over a window of fixed length

namespace eval running_mean {}

# The least mean of values over [t, t + span], for every window that starts at or after `from` and
# ends by the last sample. The waveform is taken as linear between samples, so a span of whole LO
# periods cancels the LO exactly even where the sample step does not divide the period. Windows
# start at `from` and at every sample after it.
proc running_mean::least {times values span from} {
    set count [llength $times]
    if {$count != [llength $values]} {
        error "running_mean: $count times against [llength $values] values"
    }
    if {$count < 2} {
        error "running_mean: fewer than two samples"
    }
    foreach name {span from} {
        set number [set $name]
        if {![string is double -strict $number] || $number != $number || abs($number) == Inf} {
            error "running_mean: $name '$number' is not a number"
        }
    }
    if {$span <= 0} {
        error "running_mean: the window must be longer than zero, not $span"
    }

    # running integral at each sample, trapezoid rule
    set integral [list 0.0]
    set previous_time {}
    set index 0
    foreach time $times value $values {
        foreach word [list $time $value] {
            if {![string is double -strict $word] || $word != $word || abs($word) == Inf} {
                error "running_mean: sample $index: '$word' is not a number"
            }
        }
        if {$previous_time ne {}} {
            if {$time <= $previous_time} {
                error "running_mean: time does not rise at sample $index ($time after $previous_time)"
            }
            lappend integral [expr {[lindex $integral end]
                + 0.5 * ($value + $previous_value) * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous_value $value
        incr index
    }

    set first [lindex $times 0]
    set last [lindex $times end]
    if {$from < $first || $from + $span > $last} {
        error "running_mean: a window of $span from $from does not fit in $first to $last"
    }

    # start and end segments move forward together
    set least {}
    set start_segment 0
    set end_segment 0
    set start $from
    set next [expr {$count - 1}]
    for {set index 0} {$index < $count} {incr index} {
        if {[lindex $times $index] > $from} {
            set next $index
            break
        }
    }
    while {$start + $span <= $last} {
        set stop [expr {$start + $span}]
        while {[lindex $times [expr {$start_segment + 1}]] < $start} {
            incr start_segment
        }
        while {$end_segment < $count - 2 && [lindex $times [expr {$end_segment + 1}]] < $stop} {
            incr end_segment
        }
        set mean [expr {([integral_at $times $values $integral $end_segment $stop]
            - [integral_at $times $values $integral $start_segment $start]) / $span}]
        if {$least eq {} || $mean < $least} {
            set least $mean
        }
        if {$next >= $count} {
            break
        }
        set start [lindex $times $next]
        incr next
    }
    return $least
}

# Integral up to a time inside segment k, the waveform linear across the segment
proc running_mean::integral_at {times values integral segment time} {
    set t0 [lindex $times $segment]
    set t1 [lindex $times [expr {$segment + 1}]]
    set v0 [lindex $values $segment]
    set v1 [lindex $values [expr {$segment + 1}]]
    set value [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
    return [expr {[lindex $integral $segment] + 0.5 * ($v0 + $value) * ($time - $t0)}]
}
