# Drawing helpers shared by the layout scripts: rectangles, vias, labels, the kit-generator call,
# MOS units and tap strips. A script sets out_dir and device_dir, then sources this file; it draws
# into the cell named by top_cell.

file mkdir $device_dir
addpath $device_dir

# Geometry helpers, all in um on a 10 nm grid, so that via cuts keep their size
proc snap_um {value} { return [expr {round($value * 100.0) / 100.0}] }

proc rect {layer x1 y1 x2 y2} {
    set xa [snap_um [expr {min($x1, $x2)}]]
    set xb [snap_um [expr {max($x1, $x2)}]]
    set ya [snap_um [expr {min($y1, $y2)}]]
    set yb [snap_um [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# Vias with their metal pads, centred on (x, y)
proc via1 {x y {w 0.26} {h 0.26}} {
    set x [snap_um $x]
    set y [snap_um $y]
    rect m1 [expr {$x - $w/2 - 0.03}] [expr {$y - $h/2 - 0.03}] [expr {$x + $w/2 + 0.03}] [expr {$y + $h/2 + 0.03}]
    rect m2 [expr {$x - $w/2 - 0.03}] [expr {$y - $h/2 - 0.03}] [expr {$x + $w/2 + 0.03}] [expr {$y + $h/2 + 0.03}]
    rect via1 [expr {$x - $w/2}] [expr {$y - $h/2}] [expr {$x + $w/2}] [expr {$y + $h/2}]
}

proc via2 {x y {w 0.4} {h 0.4}} {
    set x [snap_um $x]
    set y [snap_um $y]
    rect m2 [expr {$x - $w/2 - 0.05}] [expr {$y - $h/2 - 0.05}] [expr {$x + $w/2 + 0.05}] [expr {$y + $h/2 + 0.05}]
    rect m3 [expr {$x - $w/2 - 0.05}] [expr {$y - $h/2 - 0.05}] [expr {$x + $w/2 + 0.05}] [expr {$y + $h/2 + 0.05}]
    rect via2 [expr {$x - $w/2}] [expr {$y - $h/2}] [expr {$x + $w/2}] [expr {$y + $h/2}]
}

proc via3 {x y {w 0.4} {h 0.4}} {
    set x [snap_um $x]
    set y [snap_um $y]
    rect m3 [expr {$x - $w/2 - 0.06}] [expr {$y - $h/2 - 0.06}] [expr {$x + $w/2 + 0.06}] [expr {$y + $h/2 + 0.06}]
    rect m4 [expr {$x - $w/2 - 0.06}] [expr {$y - $h/2 - 0.06}] [expr {$x + $w/2 + 0.06}] [expr {$y + $h/2 + 0.06}]
    rect via3 [expr {$x - $w/2}] [expr {$y - $h/2}] [expr {$x + $w/2}] [expr {$y + $h/2}]
}

proc text_label {name layer x1 y1 x2 y2 {port_index 0}} {
    box values [snap_um $x1]um [snap_um $y1]um [snap_um $x2]um [snap_um $y2]um
    label $name c $layer
    if {$port_index > 0} {
        port make $port_index
        port use [expr {$name eq "VDD" ? "power" : $name eq "VSS" ? "ground" : "signal"}]
        port class bidirectional
    }
}

# Rectangles of one layer group from a saved cell, in um
proc mag_rects {path layers} {
    set rects {}
    set keep 0
    set handle [open $path]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            set keep [expr {[lsearch $layers $layer] >= 0}]
        } elseif {$keep && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            lappend rects [list [expr {$a * 0.005}] [expr {$b * 0.005}] [expr {$c * 0.005}] [expr {$d * 0.005}]]
        }
    }
    close $handle
    return $rects
}

# Touching rectangles joined into bounding boxes
proc merge_rects {rects} {
    set groups {}
    foreach r $rects { lappend groups $r }
    set changed 1
    while {$changed} {
        set changed 0
        set out {}
        foreach g $groups {
            set merged 0
            for {set i 0} {$i < [llength $out]} {incr i} {
                set o [lindex $out $i]
                if {[lindex $g 0] <= [lindex $o 2] + 1e-6 && [lindex $o 0] <= [lindex $g 2] + 1e-6 &&
                    [lindex $g 1] <= [lindex $o 3] + 1e-6 && [lindex $o 1] <= [lindex $g 3] + 1e-6} {
                    lset out $i [list [expr {min([lindex $g 0], [lindex $o 0])}] [expr {min([lindex $g 1], [lindex $o 1])}] \
                        [expr {max([lindex $g 2], [lindex $o 2])}] [expr {max([lindex $g 3], [lindex $o 3])}]]
                    set merged 1
                    set changed 1
                    break
                }
            }
            if {!$merged} { lappend out $g }
        }
        set groups $out
    }
    return $groups
}

# Kit generator call into a cell of its own; the cell is placed and flattened later
set device_cells [dict create]

proc device_cell {kind params} {
    global device_cells device_dir
    set name "${kind}_[string map {. p " " _} [join [dict values $params] _]]"
    set name [string range [string map {sky130_fd_pr__ ""} $name] 0 60]
    if {[dict exists $device_cells $name]} { return [dict get $device_cells $name] }
    load $name -silent
    box values 0 0 0 0
    set defaults [sky130::${kind}_defaults]
    sky130::${kind}_draw [dict merge $defaults $params]
    select top cell
    set bbox {}
    foreach v [box values] { lappend bbox [expr {$v * 0.005}] }
    save $device_dir/$name
    set m1 [merge_rects [mag_rects $device_dir/$name.mag {metal1 viali}]]
    set info [dict create name $name bbox $bbox m1 $m1 \
        li [merge_rects [mag_rects $device_dir/$name.mag {locali ndiffc pdiffc}]] \
        m3 [merge_rects [mag_rects $device_dir/$name.mag {metal3}]] \
        m4 [merge_rects [mag_rects $device_dir/$name.mag {metal4 via3}]]]
    dict set device_cells $name $info
    return $info
}

# Place a device cell with its origin at (x, y)
proc place {info x y} {
    global top_cell
    load $top_cell -silent
    set bbox [dict get $info bbox]
    set llx [snap_um [expr {$x + [lindex $bbox 0]}]]
    set lly [snap_um [expr {$y + [lindex $bbox 1]}]]
    box values ${llx}um ${lly}um ${llx}um ${lly}um
    getcell [dict get $info name]
}

# MOS unit: strips of m1 over source/drain contacts (drain first) and gate contact pads
proc mos_unit {kind w l nf topc botc {contacts {}}} {
    set info [device_cell $kind [dict merge [dict create w [expr {double($w) / $nf}] l $l nf $nf guard 0 topc $topc botc $botc] $contacts]]
    set strips {}
    set top {}
    set bottom {}
    foreach r [dict get $info m1] {
        lassign $r x1 y1 x2 y2
        if {$y2 - $y1 > 0.6} {
            lappend strips $r
        } elseif {$y1 > 0} {
            lappend top $r
        } else {
            lappend bottom $r
        }
    }
    # With no contact coverage the strips are local interconnect only, contacted by the row
    dict set info self_contact [expr {[llength $strips] == 0}]
    if {[dict get $info self_contact]} {
        foreach r [dict get $info li] {
            if {[lindex $r 3] - [lindex $r 1] > 0.6} { lappend strips $r }
        }
    }
    dict set info strips [lsort -real -index 0 $strips]
    dict set info top $top
    dict set info bottom $bottom
    return $info
}

# Tap strip (ptap in the substrate, ntap in the n-well) under a wide m1 strap
proc tap_strip {kind x1 y1 x2 y2 metal_w} {
    if {$kind eq "p"} { set diff psd; set cont psc } else { set diff nsd; set cont nsc }
    set horizontal [expr {($x2 - $x1) > ($y2 - $y1)}]
    rect $diff $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
    if {$horizontal} {
        rect $cont [expr {$x1 + 0.8}] $y1 [expr {$x2 - 0.8}] $y2
        rect viali [expr {$x1 + 0.8}] [expr {$y1 + 0.06}] [expr {$x2 - 0.8}] [expr {$y2 - 0.06}]
        set cy [expr {($y1 + $y2) / 2.0}]
        rect m1 $x1 [expr {$cy - $metal_w/2}] $x2 [expr {$cy + $metal_w/2}]
    } else {
        rect $cont $x1 [expr {$y1 + 0.8}] $x2 [expr {$y2 - 0.8}]
        rect viali [expr {$x1 + 0.06}] [expr {$y1 + 0.8}] [expr {$x2 - 0.06}] [expr {$y2 - 0.8}]
        set cx [expr {($x1 + $x2) / 2.0}]
        rect m1 [expr {$cx - $metal_w/2}] $y1 [expr {$cx + $metal_w/2}] $y2
    }
}

# Tap ring around a box; on the sides named in wide, the m1 strap grows outwards from the tap
set ring_metal 3.0
proc tap_ring {kind box wide} {
    global ring_metal
    lassign $box x1 y1 x2 y2
    set t 0.5
    set m [expr {$ring_metal - $t}]
    tap_strip $kind $x1 $y1 $x2 [expr {$y1 + $t}] 0.5
    tap_strip $kind $x1 [expr {$y2 - $t}] $x2 $y2 0.5
    tap_strip $kind $x1 $y1 [expr {$x1 + $t}] $y2 0.5
    tap_strip $kind [expr {$x2 - $t}] $y1 $x2 $y2 0.5
    if {"s" in $wide} { rect m1 $x1 [expr {$y1 - $m}] $x2 [expr {$y1 + $t}] }
    if {"n" in $wide} { rect m1 $x1 [expr {$y2 - $t}] $x2 [expr {$y2 + $m}] }
    if {"w" in $wide} { rect m1 [expr {$x1 - $m}] $y1 [expr {$x1 + $t}] $y2 }
    if {"e" in $wide} { rect m1 [expr {$x2 - $t}] $y1 [expr {$x2 + $m}] $y2 }
}
