package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts merge_fingers.tcl]

proc read_case {name} {
    set stream [open [file join $::here cases $name] r]
    set text [read $stream]
    close $stream
    return $text
}

proc device_line {text name} {
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $name} {
            return $line
        }
    }
    return {}
}

proc value_of {line key} {
    if {![regexp " $key=(\\S+)" $line -> value]} {
        return {}
    }
    return $value
}

test merge-parallel {two fingers become one device with the widths summed} -body {
    set line [device_line [merge::netlist [read_case fingers_pair.spice]] X0]
    list [value_of $line w] [value_of $line nf] [value_of $line l]
} -result {10 2 0.15}

test merge-reversed-finger {a reversed finger adds its source area to the source side} -body {
    set line [device_line [merge::netlist [read_case fingers_pair.spice]] X0]
    list [value_of $line ad] [value_of $line as] [value_of $line pd] [value_of $line ps]
} -result {1.25 2.5 4 7}

test merge-other-length {a finger of another length stays apart, with its continuation joined} -body {
    set text [merge::netlist [read_case fingers_pair.spice]]
    list [value_of [device_line $text X2] w] [value_of [device_line $text X2] nf] [value_of [device_line $text X5] w] \
        [expr {[device_line $text X5] eq {}}]
} -result {7.5 2 {} 1}

test merge-other-gate {a device on another gate stays apart} -body {
    set line [device_line [merge::netlist [read_case fingers_pair.spice]] X3]
    list [lrange $line 1 3] [value_of $line w] [value_of $line nf]
} -result {{A B G} 5 1}

test merge-passes-the-rest {resistors and capacitors are copied unchanged} -body {
    set text [merge::netlist [read_case fingers_pair.spice]]
    list [device_line $text X4] [device_line $text Cw0] [llength [regexp -all -inline -line {^X} $text]]
} -result {{X4 A G B VSS sky130_fd_pr__res_high_po_0p35 l=3.5  mult=1} {Cw0 A VSS 1.5e-15} 4}

test merge-suffix {values with a scale suffix are read as numbers and summed} -body {
    set line [device_line [merge::netlist [read_case fingers_suffix.spice]] X0]
    list [value_of $line ps] [value_of $line as] [value_of $line w]
} -result {1637.54 244.794 10}

test merge-garbled {a parameter that is no number fails} -body {
    merge::netlist [read_case fingers_garbled.spice]
} -returnCodes error -match glob -result {*not a number*}

test merge-no-width {a device without a width fails} -body {
    merge::netlist [read_case fingers_no_width.spice]
} -returnCodes error -match glob -result {*without w*}

test merge-missing-file {a missing netlist fails} -body {
    exec tclsh [file join $here .. scripts merge_fingers.tcl] [file join $here cases no_such.spice] /dev/null
} -returnCodes error -match glob -result {*no_such.spice*}

cleanupTests
