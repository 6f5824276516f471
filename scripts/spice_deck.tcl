# Run decks of the command benches: a bench template below the corner's header and netlist from signoff

namespace eval spice_deck {}

# Writes DECK from TEMPLATE, a path under ROOT, with its own title line, each SWAPS pair replaced in the
# body and PARAMETERS appended as .param lines
proc spice_deck::write {root template deck title parameters {swaps {}}} {
    set stream [open [file join $root $template] r]
    set body [string map [list {$ROOT} $root] [read $stream]]
    close $stream
    foreach {old new} $swaps {
        if {[string first $old $body] < 0} {
            error "'$old' is not in $template"
        }
        set body [string map [list $old $new] $body]
    }
    set body [join [lrange [split $body \n] 1 end] \n]

    set stream [open $deck w]
    puts $stream "* $title"
    puts $stream ".include $::env(SIGNOFF_HEADER)"
    puts $stream ".include $::env(SIGNOFF_NETLIST)"
    puts $stream [string map {".end\n" ""} "$body\n"]
    foreach {key value} $parameters {
        puts $stream ".param $key=$value"
    }
    puts $stream ".end"
    close $stream
}

# Runs ngspice on DECK with its output in LOG. ngspice exits 0 after some failed runs, so the log is
# searched for them too.
proc spice_deck::run {deck log} {
    if {[catch {exec -ignorestderr ngspice -b $deck >& $log} message]} {
        error "ngspice failed on [file tail $deck]: $message; see $log"
    }
    set stream [open $log r]
    set text [read $stream]
    close $stream
    if {[regexp -line {^\s*(Error|ERROR|Fatal).*|Timestep too small.*|simulation\(s\) aborted} $text line]} {
        error "[file tail $deck]: $line; see $log"
    }
}
