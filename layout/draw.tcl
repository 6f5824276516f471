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

# Lines and via stacks
proc hline {layer x1 x2 y w} { rect $layer $x1 [expr {$y - $w/2}] $x2 [expr {$y + $w/2}] }
proc vline {layer x y1 y2 w} { rect $layer [expr {$x - $w/2}] $y1 [expr {$x + $w/2}] $y2 }

proc via4 {x y} {
    set x [snap_um $x]
    set y [snap_um $y]
    rect m4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
    rect m5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
}

proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        switch $level {
            1 { via1 $x $y }
            2 { via2 $x $y }
            3 { via3 $x $y }
            4 { via4 $x $y }
        }
    }
}

# Via arrays over an area: the cut layer fills the box and both metals surround it
proc via_area {level x1 y1 x2 y2} {
    set margin [dict get {1 0.03 2 0.05 3 0.06 4 0.0} $level]
    set metals [dict get {1 {m1 m2} 2 {m2 m3} 3 {m3 m4} 4 {m4 m5}} $level]
    foreach metal $metals {
        set m [expr {$metal eq "m5" ? 0.12 : $margin}]
        rect $metal [expr {$x1 - $m}] [expr {$y1 - $m}] [expr {$x2 + $m}] [expr {$y2 + $m}]
    }
    rect [dict get {1 via1 2 via2 3 via3 4 via4} $level] $x1 $y1 $x2 $y2
}

proc stack_area {x1 y1 x2 y2 from to} {
    for {set level $from} {$level < $to} {incr level} { via_area $level $x1 $y1 $x2 $y2 }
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

# Rows of MOS units and the m3 trunks that join their nets
set row_x 0

# Nets that leave a row are joined on m3 trunks; x of each trunk and the y of every tap on it
set trunk_x [dict create]
set trunk_w [dict create]
set trunk_taps [dict create]

proc trunk {net x w} {
    global trunk_x trunk_w
    dict set trunk_x $net $x
    dict set trunk_w $net $w
}

proc tap_trunk {net y h} {
    global trunk_x trunk_taps
    set x [dict get $trunk_x $net]
    via2 $x $y 0.4 [expr {max(0.4, $h - 0.2)}]
    dict lappend trunk_taps $net $y
}

# An m2 track of a net from x1 to x2 at centre y, reaching the net's trunk when it has one
proc track {net x1 x2 y h} {
    global trunk_x trunk_w
    if {[dict exists $trunk_x $net]} {
        set tx [dict get $trunk_x $net]
        set tw [dict get $trunk_w $net]
        set x1 [expr {min($x1, $tx - $tw/2)}]
        set x2 [expr {max($x2, $tx + $tw/2)}]
    }
    rect m2 $x1 [expr {$y - $h/2}] $x2 [expr {$y + $h/2}]
    if {[dict exists $trunk_x $net]} { tap_trunk $net $y $h }
}

# A row of MOS units centred on x = row_x, its diffusion centred on y.
# Each unit: kind w l nf gate drain source.  Source and drain nets go on m2 tracks over the
# diffusion ("over"), or on tracks below the row ("below", for narrow devices); gate nets on
# tracks above (and below, where the fingers alternate their gate contacts).
# A source net named in ground_source runs straight down to the ring on m1.
# With band_depth set, the tracks keep to that depth below the top of the strips.
# A net listed more than once in sd_order gets a track in each of those bands.
proc mos_row {y units mode sd_order top_order bottom_order ground_source {gap 0.8} {track_gap 0.3} {band_depth 0} {contacts {}}} {
    global row_x
    set placed {}
    set width 0
    foreach unit $units {
        lassign $unit kind w l nf gate drain source unit_contacts
        set topc 1
        set botc [expr {$mode eq "over" && $l < 0.26 && $nf > 1 ? 1 : 0}]
        set info [mos_unit $kind $w $l $nf $topc $botc [dict merge $contacts $unit_contacts]]
        set bbox [dict get $info bbox]
        set uw [expr {[lindex $bbox 2] - [lindex $bbox 0]}]
        lappend placed [list $info $gate $drain $source $width]
        set width [expr {$width + $uw + $gap}]
    }
    set width [expr {$width - $gap}]
    set x0 [expr {$row_x - $width / 2.0}]

    set strip_bottom 1e9
    set strip_top -1e9
    set gate_top -1e9
    set gate_bottom 1e9
    set cells {}
    foreach p $placed {
        lassign $p info gate drain source offset
        set bbox [dict get $info bbox]
        set ox [snap_um [expr {$x0 + $offset - [lindex $bbox 0]}]]
        place $info $ox $y
        lappend cells [list $info $gate $drain $source $ox]
        foreach s [dict get $info strips] {
            set strip_bottom [expr {min($strip_bottom, [lindex $s 1] + $y)}]
            set strip_top [expr {max($strip_top, [lindex $s 3] + $y)}]
        }
        foreach s [dict get $info top] { set gate_top [expr {max($gate_top, [lindex $s 3] + $y)}] }
        foreach s [dict get $info bottom] { set gate_bottom [expr {min($gate_bottom, [lindex $s 1] + $y)}] }
    }

    set pitch_gate 0.9
    set gate_h 0.5
    set result [dict create x1 $x0 x2 [expr {$x0 + $width}] top [expr {$gate_top + 0.6 + [llength $top_order] * $pitch_gate}] \
        bottom [expr {$strip_bottom - 0.6}]]

    # Source and drain tracks
    set nsd [llength $sd_order]
    if {$mode eq "over"} {
        set band_lo [expr {$strip_bottom + 0.15}]
        if {$band_depth > 0} { set band_lo [expr {$strip_top - $band_depth}] }
        set band_hi [expr {$strip_top - 0.15}]
        set th [expr {($band_hi - $band_lo - ($nsd - 1) * $track_gap) / $nsd}]
        set track_y {}
        for {set i 0} {$i < $nsd} {incr i} {
            lappend track_y [expr {$band_hi - $th/2 - $i * ($th + $track_gap)}]
        }
    } else {
        set th 0.5
        set track_y {}
        for {set i 0} {$i < $nsd} {incr i} {
            lappend track_y [expr {$strip_bottom - 0.7 - $i * 0.9}]
        }
        dict set result bottom [expr {$strip_bottom - 0.7 - $nsd * 0.9}]
    }
    set span [dict create]
    set grounded {}
    foreach c $cells {
        lassign $c info gate drain source ox
        set i 0
        foreach s [dict get $info strips] {
            lassign $s sx1 sy1 sx2 sy2
            set net [expr {$i % 2 == 0 ? $drain : $source}]
            incr i
            if {$gate eq "-"} continue
            set sx [snap_um [expr {($sx1 + $sx2) / 2.0 + $ox}]]
            set sb [expr {$sy1 + $y}]
            if {[lsearch $ground_source $net] >= 0} {
                lappend grounded [list [expr {$sx1 + $ox}] [expr {$sx2 + $ox}] $sb]
                continue
            }
            set ks [lsearch -all $sd_order $net]
            if {[llength $ks] == 0} { error "net $net has no track in this row" }
            foreach k $ks {
                set ty [lindex $track_y $k]
                if {$mode eq "over"} {
                    # The via keeps to its strip, so that a shorter finger in the row still meets its track
                    set vy1 [expr {max($ty - $th/2, $sy1 + $y)}]
                    set vy2 [expr {min($ty + $th/2, $sy2 + $y)}]
                    if {$vy2 - $vy1 < 0.32} { error "a strip of $net misses its track" }
                    rect m1 [expr {$sx - 0.145}] $vy1 [expr {$sx + 0.145}] $vy2
                    rect via1 [expr {$sx - 0.13}] [expr {$vy1 + 0.03}] [expr {$sx + 0.13}] [expr {$vy2 - 0.03}]
                    if {[dict get $info self_contact]} {
                        # On the strip's own edges, which may lie on the 5 nm grid
                        set cx1 [expr {round(($sx1 + $ox) * 200.0) / 200.0}]
                        set cx2 [expr {round(($sx2 + $ox) * 200.0) / 200.0}]
                        box values ${cx1}um [snap_um [expr {$ty - $th/2 + 0.06}]]um ${cx2}um [snap_um [expr {$ty + $th/2 - 0.06}]]um
                        paint viali
                    }
                } else {
                    rect m1 [expr {$sx1 + $ox}] [expr {$ty - 0.2}] [expr {$sx2 + $ox}] $sb
                    via1 $sx $ty 0.26 0.26
                }
            }
            dict lappend span $net $sx
        }
    }
    foreach net $sd_order ty $track_y {
        if {![dict exists $span $net]} continue
        set xs [dict get $span $net]
        track $net [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] $ty $th
        if {![dict exists $result track $net]} { dict set result track $net $ty }
    }

    # Gate straps and tracks
    set gspan [dict create]
    foreach c $cells {
        lassign $c info gate drain source ox
        if {$gate eq "-"} continue
        foreach side {top bottom} {
            set pads [dict get $info $side]
            if {[llength $pads] == 0} continue
            set order [expr {$side eq "top" ? $top_order : $bottom_order}]
            set k [lsearch $order $gate]
            if {$k < 0} { error "gate $gate has no $side track" }
            set px1 1e9; set px2 -1e9; set py1 1e9; set py2 -1e9
            foreach pad $pads {
                set px1 [expr {min($px1, [lindex $pad 0] + $ox)}]
                set px2 [expr {max($px2, [lindex $pad 2] + $ox)}]
                set py1 [expr {min($py1, [lindex $pad 1] + $y)}]
                set py2 [expr {max($py2, [lindex $pad 3] + $y)}]
            }
            set cx [expr {($px1 + $px2) / 2.0}]
            if {$side eq "top"} {
                rect m1 $px1 $py1 $px2 [expr {$py2 + 0.2}]
                set ty [expr {$gate_top + 0.6 + $k * $pitch_gate + $gate_h/2}]
                rect m1 [expr {$cx - 0.18}] $py1 [expr {$cx + 0.18}] [expr {$ty + 0.2}]
            } else {
                rect m1 $px1 [expr {$py1 - 0.2}] $px2 $py2
                set ty [expr {$gate_bottom - 0.6 - $k * $pitch_gate - $gate_h/2}]
                rect m1 [expr {$cx - 0.18}] [expr {$ty - 0.2}] [expr {$cx + 0.18}] $py2
            }
            via1 $cx $ty 0.26 0.26
            dict lappend gspan "$side $gate" $cx
        }
    }
    foreach key [dict keys $gspan] {
        lassign $key side gate
        set xs [dict get $gspan $key]
        set order [expr {$side eq "top" ? $top_order : $bottom_order}]
        set k [lsearch $order $gate]
        if {$side eq "top"} {
            set ty [expr {$gate_top + 0.6 + $k * $pitch_gate + $gate_h/2}]
        } else {
            set ty [expr {$gate_bottom - 0.6 - $k * $pitch_gate - $gate_h/2}]
            dict set result bottom [expr {min([dict get $result bottom], $gate_bottom - 0.6 - [llength $bottom_order] * $pitch_gate)}]
        }
        track $gate [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] $ty $gate_h
        dict set result gate "$side $gate" [list [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] $ty]
    }

    foreach g $grounded {
        lassign $g gx1 gx2 gy
        rect m1 $gx1 [expr {[dict get $result bottom] - 0.25}] $gx2 $gy
    }

    # Tap ring; dummies at the row ends are tied to it on m1
    set ring_x1 [expr {$x0 - 1.3}]
    set ring_x2 [expr {$x0 + $width + 1.3}]
    set ring_y1 [expr {[dict get $result bottom] - 0.5}]
    set ring_y2 [expr {[dict get $result top] + 0.5}]
    foreach c $cells {
        lassign $c info gate drain source ox
        if {$gate ne "-"} continue
        set strips [dict get $info strips]
        set sx1 [expr {[lindex $strips 0 0] + $ox}]
        set sx2 [expr {[lindex $strips end 2] + $ox}]
        set sy [expr {([lindex $strips 0 1] + [lindex $strips 0 3]) / 2.0 + $y}]
        set pad [lindex [dict get $info top] 0]
        set py1 [expr {[lindex $pad 1] + $y}]
        set py2 [expr {[lindex $pad 3] + $y}]
        if {$ox < $row_x} {
            rect m1 [expr {$ring_x1 + 0.25}] [expr {$sy - 0.5}] $sx2 [expr {$sy + 0.5}]
            rect m1 [expr {$ring_x1 + 0.25}] $py1 [expr {[lindex $pad 2] + $ox}] [expr {$py2 + 0.2}]
        } else {
            rect m1 $sx1 [expr {$sy - 0.5}] [expr {$ring_x2 - 0.25}] [expr {$sy + 0.5}]
            rect m1 [expr {[lindex $pad 0] + $ox}] $py1 [expr {$ring_x2 - 0.25}] [expr {$py2 + 0.2}]
        }
    }
    # VSS on an m2 track over the row reaches the ring's wide m1 straps at both ends
    foreach k [lsearch -all $sd_order VSS] {
        if {$mode ne "over"} break
        set ty [lindex $track_y $k]
        rect m2 [expr {$ring_x1 - 2.0}] [expr {$ty - $th/2}] [expr {$ring_x2 + 2.0}] [expr {$ty + $th/2}]
        via1 [expr {$ring_x1 - 1.2}] $ty 0.26 [expr {$th - 0.1}]
        via1 [expr {$ring_x2 + 1.2}] $ty 0.26 [expr {$th - 0.1}]
    }

    dict set result ring [list $ring_x1 $ring_y1 $ring_x2 $ring_y2]
    return $result
}

# Units of a device split for matching, in the order of a pattern (A and B, or A to D)
proc pattern_units {pattern devices} {
    set units {}
    foreach letter [split $pattern ""] {
        lappend units [dict get $devices $letter]
    }
    return $units
}

# Contact coverage by net: a strip keeps its m1 only near its own track, so a track crosses little
# metal of other nets.  The generator's drains are the outer strips; "+" keeps the bottom part of
# a strip, "-" the top part and a bare number the middle (as a percentage of the finger).
# With 0 a strip has no m1 of its own and is contacted under each of its net's tracks.
proc with_contacts {units coverage} {
    set out {}
    foreach unit $units {
        lassign $unit kind w l nf gate drain source
        if {$gate ne "-"} {
            lappend unit [list viadrn [dict get $coverage $drain] viasrc [dict get $coverage $source]]
        }
        lappend out $unit
    }
    return $out
}

# Rows are measured in a scratch cell first, then drawn at their place
set scratch_count 0
proc measure_row {args} {
    global top_cell trunk_taps scratch_count
    set saved_taps $trunk_taps
    set saved_top $top_cell
    set top_cell scratch[incr scratch_count]
    load $top_cell -silent
    set result [mos_row 0 {*}$args]
    set trunk_taps $saved_taps
    set top_cell $saved_top
    load $top_cell -silent
    return $result
}

# Draw a row so that its ring starts at ring_bottom
proc draw_row {ring_bottom args} {
    set probe [measure_row {*}$args]
    set y [snap_um [expr {$ring_bottom - [lindex [dict get $probe ring] 1]}]]
    return [mos_row $y {*}$args]
}

proc ring_of {row} { return [dict get $row ring] }

# The largest of some rectangles
proc largest {rects} {
    set best {}
    set area -1
    foreach r $rects {
        set a [expr {([lindex $r 2] - [lindex $r 0]) * ([lindex $r 3] - [lindex $r 1])}]
        if {$a > $area} { set area $a; set best $r }
    }
    return $best
}

# A trunk's x, width and the y span of its taps
proc trunk_span {net} {
    global trunk_x trunk_w trunk_taps
    set ys [dict get $trunk_taps $net]
    return [list [dict get $trunk_x $net] [dict get $trunk_w $net] \
        [expr {[tcl::mathfunc::min {*}$ys] - 0.5}] [expr {[tcl::mathfunc::max {*}$ys] + 0.5}]]
}

# The m1 heads of a resistor placed at (x, y), its top and bottom heads each sorted by x
proc resistor_heads {info x y} {
    set top {}
    set bottom {}
    foreach r [dict get $info m1] {
        set r [list [expr {[lindex $r 0] + $x}] [expr {[lindex $r 1] + $y}] [expr {[lindex $r 2] + $x}] [expr {[lindex $r 3] + $y}]]
        if {[lindex $r 1] > $y} { lappend top $r } else { lappend bottom $r }
    }
    return [list [lsort -real -index 0 $top] [lsort -real -index 0 $bottom]]
}

# The drawing flattened into one cell with its labels, saved as .mag and GDS and checked by Magic's DRC
proc write_cell {name labels} {
    select top cell
    flatten $name
    load $name -silent
    foreach entry $labels { text_label {*}$entry }
    select top cell
    puts "$name bbox [box values]"
    foreach entry $labels {
        lassign $entry net layer x1 y1 x2 y2
        puts "port $net $layer [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]"
    }
    save_cell $name
}

# The loaded cell saved as .mag and GDS in out_dir, with Magic's DRC count
proc save_cell {name} {
    global out_dir
    cd $out_dir
    save $name
    gds write $name.gds
    drc catchup
    drc check
    drc catchup
    puts "magic DRC [drc list count total]"
    foreach {why boxes} [drc listall why] { puts "DRC [llength $boxes] $why [lrange [lindex $boxes 0] 0 3]" }
}
