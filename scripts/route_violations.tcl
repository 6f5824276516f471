# Detailed-routing violations from the router's final DRC report, checked against its log

namespace eval route {}

proc route::read_text {path} {
    if {![file readable $path]} {
        error "route: cannot read $path"
    }
    set stream [open $path r]
    set text [read $stream]
    close $stream
    return $text
}

# Each violation is a type line, a source line and a box line
proc route::count_report {text} {
    set count 0
    set expect type
    set number {-?[0-9.]+}
    set box "^bbox = \\( *$number, *$number *\\) - \\( *$number, *$number *\\) on Layer \\S+$"
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        switch -- $expect {
            type {
                if {![regexp {^violation type: \S.*$} $line]} {
                    error "route: unreadable report line: $line"
                }
                incr count
                set expect sources
            }
            sources {
                if {![regexp {^srcs:} $line]} {
                    error "route: no sources after violation $count: $line"
                }
                set expect box
            }
            box {
                if {![regexp $box $line]} {
                    error "route: no box after violation $count: $line"
                }
                set expect type
            }
        }
    }
    if {$expect ne "type"} {
        error "route: report ends inside violation $count"
    }
    return $count
}

# The router's count after its last iteration
proc route::count_log {text} {
    set matches [regexp -all -inline -line {Number of violations = ([0-9]+)\.?\s*$} $text]
    if {![llength $matches]} {
        error "route: no violation count in the route log"
    }
    return [lindex $matches end]
}

proc route::violations {report_path log_path} {
    set reported [route::count_report [route::read_text $report_path]]
    set logged [route::count_log [route::read_text $log_path]]
    if {$reported != $logged} {
        error "route: the report lists $reported violations, the log counts $logged"
    }
    return $reported
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh route_violations.tcl 5_route_drc.rpt 5_2_route.log"
        exit 2
    }
    if {[catch {route::violations {*}$argv} count]} {
        puts stderr $count
        exit 1
    }
    puts "route_violations = $count"
}
