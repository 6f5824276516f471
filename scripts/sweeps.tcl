# Arithmetic of the model sweeps and the datasheet curves
source [file join [file dirname [info script]] measure.tcl]

namespace eval sweeps {}

proc sweeps::number {value} {
    if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
        error "sweeps: '$value' is not a number"
    }
    return [expr {double($value)}]
}

# Amplitude of one frequency in windows of a fixed span, stepped by hop from the first window that
# starts at `from` to the last that ends by `to`. Returns {end amplitude end amplitude ...}.
proc sweeps::windowed_amplitude {times values frequency from to span hop} {
    foreach name {frequency from to span hop} {
        set $name [number [set $name]]
    }
    if {$span <= 0 || $hop <= 0} {
        error "sweeps: windows need a positive span and hop, not $span and $hop"
    }
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "sweeps: [llength $times] times against [llength $values] values"
    }

    # Slice around each window first, because a uniform step puts it at a known index.
    set start [lindex $times 0]
    set step [expr {[lindex $times 1] - $start}]
    set last [expr {[llength $times] - 1}]
    set result {}
    for {set index 0} {1} {incr index} {
        set end [expr {$from + $span + $index * $hop}]
        if {$end > $to + 1e-6 * $hop} {
            break
        }
        set first [expr {max(0, int(floor(($end - $span - $start) / $step)) - 2)}]
        set final [expr {min($last, int(ceil(($end - $start) / $step)) + 2)}]
        lappend result $end [measure::amplitude [lrange $times $first $final] [lrange $values $first $final] \
            $frequency [expr {$end - $span}] $end]
    }
    if {[llength $result] == 0} {
        error "sweeps: no window of $span fits between $from and $to"
    }
    return $result
}

# Readings as {level value} pairs in ascending level, every value a plain number and every level once
proc sweeps::pairs {levels values} {
    if {[llength $levels] == 0} {
        error "sweeps: no readings"
    }
    if {[llength $levels] != [llength $values]} {
        error "sweeps: [llength $levels] levels against [llength $values] values"
    }
    set pairs [lsort -real -index 0 [lmap level $levels value $values {list [number $level] [number $value]}]]
    set previous {}
    foreach pair $pairs {
        if {$previous ne {} && [lindex $pair 0] == $previous} {
            error "sweeps: the level $previous is read twice"
        }
        set previous [lindex $pair 0]
    }
    return $pairs
}

# Where a quantity that grows with level first reaches a threshold, going up in level: {below} when
# it is there at the lowest level, {above} when it stays short over every level, or {between level}
# interpolated linearly in level between the two reads around the crossing.
proc sweeps::first_reaching {levels values threshold} {
    set threshold [number $threshold]
    set previous {}
    foreach pair [pairs $levels $values] {
        lassign $pair level value
        if {$value >= $threshold} {
            if {$previous eq {}} {
                return below
            }
            lassign $previous low_level low_value
            set fraction [expr {($threshold - $low_value) / ($value - $low_value)}]
            return [list between [expr {$low_level + $fraction * ($level - $low_level)}]]
        }
        set previous $pair
    }
    return above
}

# Gain drop (dB) of the wanted tone against its gain alone, from IF amplitudes at one wanted level
proc sweeps::desensitisation {reference_if wanted_if} {
    return [expr {[measure::db20 [number $reference_if]] - [measure::db20 [number $wanted_if]]}]
}

# Intercept of one two-tone reading: each IM3 product referred through the gain at its own
# frequency, the worse of the two. Returns {intercept product} with product low or high.
proc sweeps::two_tone_intercept {tone_dbm im3_low gain_low im3_high gain_high} {
    set low [measure::iip3_dbm $tone_dbm $im3_low $gain_low]
    set high [measure::iip3_dbm $tone_dbm $im3_high $gain_high]
    lassign [measure::least [list low $low high $high]] product intercept
    return [list $intercept $product]
}

# Linear interpolation of a value at one level between readings; the level must lie inside them
proc sweeps::at_level {levels values level} {
    set level [number $level]
    set pairs [pairs $levels $values]
    if {$level < [lindex $pairs 0 0] || $level > [lindex $pairs end 0]} {
        error "sweeps: $level lies outside the readings [lindex $pairs 0 0] to [lindex $pairs end 0]"
    }
    set previous {}
    foreach pair $pairs {
        lassign $pair here value
        if {$here == $level} {
            return $value
        }
        if {$here > $level && $previous ne {}} {
            lassign $previous low_level low_value
            return [expr {$low_value + ($value - $low_value) * ($level - $low_level) / ($here - $low_level)}]
        }
        set previous $pair
    }
}

# The rows of a table whose key column holds one value, as a table of the same columns
proc sweeps::rows_of {table key value} {
    set keys [measure::column $table $key]
    set result {}
    foreach name [dict keys $table] {
        dict set result $name {}
    }
    set index 0
    foreach here $keys {
        if {$here == $value} {
            foreach name [dict keys $table] {
                dict lappend result $name [lindex [dict get $table $name] $index]
            }
        }
        incr index
    }
    if {[llength [dict get $result $key]] == 0} {
        error "sweeps: no row with $key = $value"
    }
    return $result
}

proc sweeps::distinct {values} {
    set result {}
    foreach value $values {
        if {$value ni $result} {
            lappend result $value
        }
    }
    return $result
}

# Blocker sweep from the model bench's tables. For each offset in order of appearance:
# {offset {{level drop_db} ...} crossing}, with crossing as from first_reaching at 1 dB.
proc sweeps::blocker_summary {reference sweep {threshold_db 1.0}} {
    set reference_if [lindex [measure::column $reference wanted_if_mv] 0]
    set result {}
    foreach offset [distinct [measure::column $sweep offset_mhz]] {
        set rows [rows_of $sweep offset_mhz $offset]
        set levels [measure::column $rows blocker_dbm]
        set drops [lmap wanted [measure::column $rows wanted_if_mv] {desensitisation $reference_if $wanted}]
        lappend result [list $offset [pairs $levels $drops] [first_reaching $levels $drops $threshold_db]]
    }
    return $result
}

# Close two-tone sweep from the model bench's tables. For each spacing in order of appearance:
# {spacing readings figure crossing}, with readings {{level intercept product im3_low_dbc im3_high_dbc} ...}
# in ascending level, the figure by measure::iip3_figure and the crossing by measure::iip3_crossing.
proc sweeps::two_tone_summary {gains sweep} {
    set result {}
    foreach spacing [distinct [measure::column $sweep spacing_mhz]] {
        set gain [rows_of $gains spacing_mhz $spacing]
        set gain_low [lindex [measure::column $gain gain_low] 0]
        set gain_high [lindex [measure::column $gain gain_high] 0]
        set rows [rows_of $sweep spacing_mhz $spacing]
        set readings {}
        foreach level [measure::column $rows tone_dbm] \
                fund_low [measure::column $rows fund_low_mv] fund_high [measure::column $rows fund_high_mv] \
                im3_low [measure::column $rows im3_low_mv] im3_high [measure::column $rows im3_high_mv] {
            lassign [two_tone_intercept $level [expr {1e-3 * $im3_low}] $gain_low \
                [expr {1e-3 * $im3_high}] $gain_high] intercept product
            lappend readings [list $level $intercept $product \
                [expr {[measure::db20 $im3_low] - [measure::db20 $fund_low]}] \
                [expr {[measure::db20 $im3_high] - [measure::db20 $fund_high]}]]
        }
        set readings [lsort -real -index 0 $readings]
        set levels [lmap reading $readings {lindex $reading 0}]
        set intercepts [lmap reading $readings {lindex $reading 1}]
        lappend result [list $spacing $readings [measure::iip3_figure $levels $intercepts] \
            [measure::iip3_crossing $levels $intercepts]]
    }
    return $result
}

# A recorded curve table from doc/curves: comment lines first, the last of them naming the columns.
# Returns a dict from column name to a list of numbers, as measure::read_table does.
proc sweeps::curve_table {path} {
    if {![file readable $path]} {
        error "sweeps: no table at $path"
    }
    set stream [open $path r]
    set lines [split [string trim [read $stream]] \n]
    close $stream

    set names {}
    set rows {}
    foreach line $lines {
        if {[string match #* $line]} {
            if {[llength $rows]} {
                error "sweeps: $path has a comment line among its rows"
            }
            set names [regexp -all -inline {\S+} [string range $line 1 end]]
        } elseif {[string trim $line] ne ""} {
            lappend rows $line
        }
    }
    if {[llength $names] < 2} {
        error "sweeps: $path has no comment line naming its columns"
    }
    if {[llength $rows] == 0} {
        error "sweeps: $path holds no row of numbers"
    }

    foreach name $names {
        dict set table $name {}
    }
    foreach line $rows {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != [llength $names]} {
            error "sweeps: $path has a row of [llength $words] fields under [llength $names] columns"
        }
        foreach name $names word $words {
            dict lappend table $name [number $word]
        }
    }
    return $table
}

# Levels at which one column of drops first reaches each of the given drops, each interpolated
# linearly in level between the two readings around it
proc sweeps::levels_for_drops {table level_column drop_column drops} {
    set levels [measure::column $table $level_column]
    set values [measure::column $table $drop_column]
    set result {}
    foreach drop $drops {
        set crossing [first_reaching $levels $values $drop]
        if {[lindex $crossing 0] ne "between"} {
            error "sweeps: $drop_column reaches $drop dB [lindex $crossing 0] the readings, not between them"
        }
        lappend result [lindex $crossing 1]
    }
    return $result
}

# Gain drop (dB) of the wanted tone beside a blocker, from its gains alone and beside it
proc sweeps::gain_drop {alone_db beside_db} {
    return [expr {[number $alone_db] - [number $beside_db]}]
}

# Gain (dB) of one tone from the source's EMF to the IF, read over a window that must hold whole
# periods of every tone at the IF, because a strong tone left over a part period leaks into the bin
proc sweeps::tone_gain {times values emf frequency from to tones} {
    foreach name {emf frequency from to} {
        set $name [number [set $name]]
    }
    foreach tone [concat $frequency $tones] {
        set periods [expr {($to - $from) * [number $tone]}]
        if {abs($periods - round($periods)) > 1e-3 || round($periods) < 1} {
            error "sweeps: $tone Hz does not fit whole periods in $from to $to"
        }
    }
    if {$emf <= 0} {
        error "sweeps: an EMF of $emf"
    }
    return [measure::db20 [expr {[measure::amplitude $times $values $frequency $from $to] / $emf}]]
}
