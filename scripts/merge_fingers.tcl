# Parallel MOS fingers of a flat extracted netlist merged into one device each

namespace eval merge {}

# Joins continuation lines
proc merge::logical_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match "+*" $line]} {
            if {![llength $lines]} {
                error "merge: continuation line with nothing before it"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

proc merge::is_mos {model} {
    return [regexp {^sky130_fd_pr__[np]fet_} $model]
}

# A SPICE number with its scale suffix (Magic writes large perimeters as 1.63554k)
proc merge::number {text} {
    if {[string is double -strict $text]} {
        return $text
    }
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|mil|[tgkmunpf])$} $text -> mantissa suffix]} {
        return {}
    }
    set scale [dict get {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 mil 25.4e-6 u 1e-6 n 1e-9 p 1e-12 f 1e-15} [string tolower $suffix]]
    return [expr {$mantissa * $scale}]
}

# Parses one MOS instance line into a dict
proc merge::parse_mos {line} {
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] < 6} {
        error "merge: short device line: $line"
    }
    lassign $words name drain gate source bulk model
    set device [dict create name $name drain $drain gate $gate source $source bulk $bulk model $model]
    set values [dict create]
    foreach word [lrange $words 6 end] {
        if {![regexp {^([A-Za-z]+)=(\S+)$} $word -> key value]} {
            error "merge: unreadable parameter '$word' in: $line"
        }
        set key [string tolower $key]
        set value [number $value]
        if {$value eq {}} {
            error "merge: parameter $key is not a number in: $line"
        }
        dict set values $key $value
    }
    foreach key {w l} {
        if {![dict exists $values $key]} {
            error "merge: device without $key: $line"
        }
    }
    foreach key {ad as pd ps} {
        if {![dict exists $values $key]} {
            dict set values $key 0
        }
    }
    if {![dict exists $values nf]} {
        dict set values nf 1
    }
    dict set device values $values
    return $device
}

# Fingers are parallel when model, length, gate, bulk and the drain-source pair agree
proc merge::key_of {device} {
    set ends [lsort [list [dict get $device drain] [dict get $device source]]]
    return [list [dict get $device model] [dict get [dict get $device values] l] \
        [dict get $device gate] [dict get $device bulk] {*}$ends]
}

proc merge::netlist {text} {
    set output {}
    set groups [dict create]
    foreach line [logical_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] >= 6 && [string match -nocase X* [lindex $words 0]] && [is_mos [lindex $words 5]]} {
            set device [parse_mos $line]
            set key [key_of $device]
            if {![dict exists $groups $key]} {
                dict set groups $key $device
                lappend output [list device $key]
                continue
            }
            set first [dict get $groups $key]
            set values [dict get $first values]
            set more [dict get $device values]

            # a finger drawn the other way round brings its source side to the drain
            if {[dict get $device drain] ne [dict get $first drain]} {
                foreach {a b} {ad as pd ps} {
                    set swap [dict get $more $a]
                    dict set more $a [dict get $more $b]
                    dict set more $b $swap
                }
            }
            foreach key_name {w ad as pd ps nf} {
                dict set values $key_name [expr {[dict get $values $key_name] + [dict get $more $key_name]}]
            }
            dict set first values $values
            dict set groups $key $first
        } else {
            lappend output [list text $line]
        }
    }

    set lines {}
    foreach item $output {
        lassign $item kind content
        if {$kind eq "text"} {
            lappend lines $content
            continue
        }
        set device [dict get $groups $content]
        set values [dict get $device values]
        set line [format "%s %s %s %s %s %s" [dict get $device name] [dict get $device drain] \
            [dict get $device gate] [dict get $device source] [dict get $device bulk] [dict get $device model]]
        foreach key_name {ad pd as ps w l nf} {
            append line [format " %s=%.6g" $key_name [dict get $values $key_name]]
        }
        lappend lines $line
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh merge_fingers.tcl IN.spice OUT.spice"
        exit 2
    }
    lassign $argv input output
    set stream [open $input r]
    set text [read $stream]
    close $stream
    set merged [merge::netlist $text]
    set stream [open $output w]
    puts $stream $merged
    close $stream
}
