#!/usr/bin/env tclsh
# Gate-level Verilog from Yosys to a SPICE subcircuit of kit cells
#
# usage: tclsh verilog_to_spice.tcl NETLIST.v KIT.spice [POWER GROUND] > OUT.spice

proc fail {message} {
    puts stderr "verilog_to_spice: $message"
    exit 1
}

# Kit pin orders, and the pins that reach a channel or a resistor
# A pin that reaches only gates is an input, which must never be left open.
proc read_kit {path} {
    if {[catch {open $path} channel]} { fail "cannot read $path" }
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text { } text

    set kit [dict create]
    set name ""
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[regexp -nocase {^\.subckt$} [lindex $words 0]]} {
            set name [lindex $words 1]
            dict set kit $name pins [lrange $words 2 end]
            dict set kit $name driven {}
        } elseif {[regexp -nocase {^\.ends} [lindex $words 0]]} {
            set name ""
        } elseif {$name ne "" && [regexp -nocase {^x} [lindex $words 0]]} {
            set nodes [lmap word [lrange $words 1 end] {
                if {[string first = $word] >= 0} break
                set word
            }]
            set model [lindex $nodes end]
            set nodes [lrange $nodes 0 end-1]
            if {[string match *fet* $model]} { set nodes [lreplace $nodes 1 1] }
            dict with kit $name { lappend driven {*}$nodes }
        }
    }
    if {[dict size $kit] == 0} { fail "no subcircuit in $path" }
    return $kit
}

# SPICE node name of a Verilog net
proc node_name {net} {
    set net [string trim $net]
    if {[string index $net 0] eq "\\"} { set net [string range $net 1 end] }
    if {[regexp {^\d+'[bhdo]} $net]} { fail "constant $net on a pin, map it to a tie cell" }
    regsub -all {\[(\d+)\]} $net {_\1} net
    regsub -all {[^A-Za-z0-9_]} $net {_} net
    return $net
}

# Follow aliases from assign statements to one name
proc resolve {aliases node} {
    set seen {}
    while {[dict exists $aliases $node]} {
        if {$node in $seen} { fail "assign loop through $node" }
        lappend seen $node
        set node [dict get $aliases $node]
    }
    return $node
}

if {[llength $argv] ni {2 4}} {
    fail "usage: verilog_to_spice.tcl NETLIST.v KIT.spice \[POWER GROUND\]"
}
lassign $argv netlist_path kit_path power ground
if {$power eq ""} { set power VDD; set ground VSS }

set kit [read_kit $kit_path]
set supply [dict create VPWR $power VPB $power VGND $ground VNB $ground]

if {[catch {open $netlist_path} channel]} { fail "cannot read $netlist_path" }
set text [read $channel]
close $channel

# Statements
regsub -all {/\*.*?\*/} $text {} text
regsub -all {//[^\n]*} $text {} text
regsub -all {\(\*.*?\*\)} $text {} text
regsub -all {\\(\S+)\s} $text {\\\1} text
regsub -all {\s+} $text { } text
set statements [lmap statement [split $text \;] {string trim $statement}]

set module ""
set ports {}
set directions [dict create]
set aliases [dict create]
set instances {}

foreach statement $statements {
    if {$statement eq ""} continue
    if {[regexp {^endmodule\s*(.*)$} $statement -> rest]} {
        set statement [string trim $rest]
        if {$statement eq ""} continue
    }
    if {[regexp {^module (\S+) ?\((.*)\)$} $statement -> name list]} {
        if {$module ne ""} { fail "more than one module in $netlist_path" }
        set module $name
        set ports [lmap port [split $list ,] {node_name $port}]
    } elseif {[regexp {^(input|output|inout) (.*)$} $statement -> direction names]} {
        if {[string match {\[*} $names]} { fail "bus port $names, the subcircuit needs scalar pins" }
        foreach name [split $names ,] { dict set directions [node_name $name] $direction }
    } elseif {[regexp {^wire } $statement]} {
        continue
    } elseif {[regexp {^assign (\S+) ?= ?(\S+)$} $statement -> target source]} {
        set target [node_name $target]
        set source [node_name $source]
        if {$source in $ports && $target in $ports} {
            fail "ports $target and $source are one net, buffer one of them"
        }
        # Keep the port name where there is one
        if {$source in $ports} {
            dict set aliases $target $source
        } else {
            dict set aliases $source $target
        }
    } elseif {[regexp {^(\S+) (\S+) ?\((.*)\)$} $statement -> cell name connections]} {
        if {![dict exists $kit $cell]} { fail "cell $cell is not in $kit_path" }
        set pins [dict create]
        foreach {- pin net} [regexp -all -inline {\.(\w+) ?\(([^()]*)\)} $connections] {
            if {[string trim $net] eq ""} continue
            dict set pins $pin [node_name $net]
        }
        lappend instances [list $cell [node_name $name] $pins]
    } else {
        fail "cannot read statement: $statement"
    }
}
if {$module eq ""} { fail "no module in $netlist_path" }
foreach port $ports {
    if {![dict exists $directions $port]} { fail "port $port has no direction" }
}

# Instances in kit pin order
set lines {}
set used [dict create]
set count 0
foreach instance $instances {
    lassign $instance cell name pins
    set nodes {}
    foreach pin [dict get $kit $cell pins] {
        if {[dict exists $supply $pin]} {
            lappend nodes [dict get $supply $pin]
        } elseif {[dict exists $pins $pin]} {
            set node [resolve $aliases [dict get $pins $pin]]
            if {$node in [list $power $ground 0]} { fail "net $node clashes with a supply" }
            lappend nodes $node
            dict incr used $node
            dict unset pins $pin
        } elseif {$pin in [dict get $kit $cell driven]} {
            lappend nodes "nc_${name}_$pin"
        } else {
            fail "$cell $name: input $pin is not connected"
        }
    }
    if {[dict size $pins] > 0} { fail "$cell $name: pins [dict keys $pins] are not in the kit cell" }
    lappend lines "X$name [join $nodes] $cell"
    incr count
}
foreach port $ports {
    if {![dict exists $used $port]} { fail "port $port reaches no cell" }
}

puts "* $module: $count kit cells, from [file tail $netlist_path]"
puts ".subckt $module [join $ports] $power $ground"
foreach line $lines { puts $line }
puts ".ends $module"
