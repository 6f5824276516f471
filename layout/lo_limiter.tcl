# LO limiter layout: input MIMs, tail, enable and dump switches, pair, loads, taps and output MIMs
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/lo_limiter.tcl

# Device sizes, as in xschem/lo_limiter.sch (W and L in um, W is the total over nf fingers)
set pair_w 60;     set pair_l 0.18;    set pair_nf 12
set enable_w 80;   set enable_l 0.15;  set enable_nf 16
set tail_w 560;    set tail_l 0.5;     set tail_nf 56
set dump_w 4;      set dump_l 0.15;    set dump_nf 1
set load_w 1.41;   set load_l 1.7
set tap_top_l 32;  set tap_bottom_l 8
set gate_l 20;     set quad_bias_l 20
set bias_w 0.69
set cin 32
set cout 26

# Series segments of the long resistors, so that each fits beside the rows
set tap_top_segments 4
set tap_bottom_segments 2
set gate_segments 4
set quad_bias_segments 2

# Units per device in the matched rows
set pair_units 6
set enable_units 2
set tail_units 4

set out_dir build/layout
set device_dir $out_dir/devices/lo_limiter
source layout/draw.tcl

# Row and trunk helpers, the same as layout/mixer_core.tcl's, with each row's track heights returned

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

# A row of MOS units centred on x = 0, its diffusion centred on y.
# Each unit: kind w l nf gate drain source.  Source and drain nets go on m2 tracks over the
# diffusion ("over"), or on tracks below the row ("below", for narrow devices); gate nets on
# tracks above (and below, where the fingers alternate their gate contacts).
# A source net named in ground_source runs straight down to the ring on m1.
# With band_depth set, the tracks keep to that depth below the top of the strips.
# A net listed more than once in sd_order gets a track in each of those bands.
proc mos_row {y units mode sd_order top_order bottom_order ground_source {gap 0.8} {track_gap 0.3} {band_depth 0} {contacts {}}} {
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
    set x0 [expr {-$width / 2.0}]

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
                    rect m1 [expr {$sx - 0.145}] [expr {$ty - $th/2}] [expr {$sx + 0.145}] [expr {$ty + $th/2}]
                    rect via1 [expr {$sx - 0.13}] [expr {$ty - $th/2 + 0.03}] [expr {$sx + 0.13}] [expr {$ty + $th/2 - 0.03}]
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
        if {![dict exists $result track $net]} { dict set result track $net $ty }
        set xs [dict get $span $net]
        track $net [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] $ty $th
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
        if {$ox < 0} {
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

# Resistor of joined segments with its origin at (x, y); the heads that stay open, sorted by x.
# Segments are joined alternately at the top and the bottom, starting at the side named in join.
proc resistor {kind w l segments x y {join top}} {
    set info [device_cell $kind [dict create w $w l [expr {double($l) / $segments}] nx $segments guard 0]]
    place $info $x $y
    set top {}
    set bottom {}
    foreach r [dict get $info m1] {
        set r [list [expr {[lindex $r 0] + $x}] [expr {[lindex $r 1] + $y}] [expr {[lindex $r 2] + $x}] [expr {[lindex $r 3] + $y}]]
        if {[lindex $r 1] > $y} { lappend top $r } else { lappend bottom $r }
    }
    set top [lsort -real -index 0 $top]
    set bottom [lsort -real -index 0 $bottom]
    set sides [expr {$join eq "top" ? {top bottom} : {bottom top}}]
    for {set i 0} {$i < $segments - 1} {incr i} {
        set heads [expr {[lindex $sides [expr {$i % 2}]] eq "top" ? $top : $bottom}]
        lassign [lindex $heads $i] ax1 ay1 ax2 ay2
        lassign [lindex $heads [expr {$i + 1}]] bx1 by1 bx2 by2
        rect m1 $ax1 $ay1 $bx2 $ay2
    }
    if {$segments == 1} { return [list [lindex $bottom 0] [lindex $top 0]] }
    set open [expr {$segments % 2 == 0 ? ($join eq "top" ? $bottom : $top) : {}}]
    return [list [lindex $open 0] [lindex $open end]]
}

proc centre {r} {
    lassign $r x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# Stacked vias from m1 up to m3, or to m4
proc via12 {x y} { via1 $x $y; via2 $x $y }
proc via123 {x y} { via1 $x $y; via2 $x $y; via3 $x $y }

# A MIM with its origin at (x, y), mirrored about its own vertical axis when flip is set.
# Returns the top plate (m4) and the bottom plate (m3) in the cell's coordinates.
proc mim_cap {w l x y {flip 0}} {
    global top_cell device_dir
    set info [device_cell sky130_fd_pr__cap_mim_m3_1 [dict create w $w l $l]]
    set top [largest [dict get $info m4]]
    set plate [lindex [lsort -real -index 2 [dict get $info m3]] end]
    if {!$flip} {
        place $info $x $y
        set shift [list $x $y $x $y]
        return [list [lmap a $top b $shift {expr {$a + $b}}] [lmap a $plate b $shift {expr {$a + $b}}]]
    }
    # The kit cell's fixed box, not its drawn extent, is what a mirrored instance is aligned by
    set handle [open $device_dir/[dict get $info name].mag]
    regexp {FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} [read $handle] -> fx1 fy1 fx2 fy2
    close $handle
    load $top_cell -silent
    set llx [snap_um [expr {$x - $fx2 * 0.005}]]
    set lly [snap_um [expr {$y + $fy1 * 0.005}]]
    box values ${llx}um ${lly}um ${llx}um ${lly}um
    getcell [dict get $info name] h
    set out {}
    foreach r [list $top $plate] {
        lassign $r x1 y1 x2 y2
        lappend out [list [expr {$x - $x2}] [expr {$y + $y1}] [expr {$x - $x1}] [expr {$y + $y2}]]
    }
    return $out
}

proc largest {rects} {
    set best {}
    set area -1
    foreach r $rects {
        set a [expr {([lindex $r 2] - [lindex $r 0]) * ([lindex $r 3] - [lindex $r 1])}]
        if {$a > $area} { set area $a; set best $r }
    }
    return $best
}

set ports {LOP LON LOP_I LON_I OP ON VBL VLOCM EN EN_B VDD VSS}
proc port_index {net} { global ports; return [expr {[lsearch $ports $net] + 1}] }

set top_cell lo_limiter_placed
load $top_cell -silent
set labels {}

set n sky130_fd_pr__nfet_01v8
set res sky130_fd_pr__res_high_po_0p69
set res_load sky130_fd_pr__res_high_po_1p41

# Trunks (m3, vertical): x and width
# OP and ON run in the margins of the output MIMs' bottom plates, beside their top plates
trunk OP -17.4 1.0
trunk ON 17.4 1.0
trunk CS -2.4 1.0
trunk TAIL 2.4 1.0
trunk GP -8 1.0
trunk GN 8 1.0
# The enable switch has gate contacts at both ends of its fingers
trunk EN -4.8 0.6

# Input MIMs at the south edge, their bottom plates (LOP, LON) on the inside of the top plates
set cin_x 22.5
set cin_info [device_cell sky130_fd_pr__cap_mim_m3_1 [dict create w $cin l $cin]]
set cin_y [expr {-[lindex [dict get $cin_info bbox] 1]}]
lassign [mim_cap $cin $cin [expr {-$cin_x}] $cin_y] gp_plate lop_plate
lassign [mim_cap $cin $cin $cin_x $cin_y 1] gn_plate lon_plate
set cin_top [lindex $lop_plate 3]

# Tail row: four units of 14 fingers, sources straight down to the ring
set tail [dict create A [list $n [expr {double($tail_w) / $tail_units}] $tail_l [expr {$tail_nf / $tail_units}] VBL TAIL VSS]]
set row_tail [draw_row [expr {$cin_top + 1.6}] [pattern_units [string repeat A $tail_units] $tail] over {TAIL} {VBL} {} {VSS} 0.8 0.3 3.0]
tap_ring p [ring_of $row_tail] {w e}
lassign [ring_of $row_tail] tail_x1 tail_y1 tail_x2 tail_y2

# Enable and dump switches; the dump devices sit at the row ends, next to their own output trunk
set switches [list \
    [list $n $dump_w $dump_l $dump_nf EN_B OP TAIL] \
    [list $n [expr {double($enable_w) / $enable_units}] $enable_l [expr {$enable_nf / $enable_units}] EN CS TAIL] \
    [list $n [expr {double($enable_w) / $enable_units}] $enable_l [expr {$enable_nf / $enable_units}] EN CS TAIL] \
    [list $n $dump_w $dump_l $dump_nf EN_B TAIL ON]]
set row_switch [draw_row [expr {$tail_y2 - 0.5}] $switches over {CS TAIL OP ON} {EN EN_B} {EN} {}]
tap_ring p [ring_of $row_switch] {}
lassign [ring_of $row_switch] switch_x1 switch_y1 switch_x2 switch_y2

# Pair, common centroid in units of two fingers, a dummy finger at each end.
# CS takes the generator's outer strips, so that each output keeps only the shared inner strip of
# a unit (half the drain junction of outer drains) and the outputs never face each other.
set pair [dict create \
    A [list $n [expr {double($pair_w) / $pair_units}] $pair_l [expr {$pair_nf / $pair_units}] GP CS ON] \
    B [list $n [expr {double($pair_w) / $pair_units}] $pair_l [expr {$pair_nf / $pair_units}] GN CS OP] \
    X [list $n [expr {double($pair_w) / $pair_nf}] $pair_l 1 - - -]]
# A gap above the switch ring leaves the gate resistors their full height beside it
set row_pair [draw_row [expr {$switch_y2 + 0.7}] \
    [with_contacts [pattern_units XABBAABBAABBAX $pair] {ON -30 CS 40 OP +30}] over {ON CS OP} {GP GN} {GP GN} {} 0.8 0.6]
tap_ring p [ring_of $row_pair] {n}
lassign [ring_of $row_pair] pair_x1 pair_y1 pair_x2 pair_y2
rect m1 [expr {$switch_x1 + 0.5}] [expr {$switch_y2 - 0.25}] [expr {$switch_x2 - 0.5}] [expr {$pair_y1 + 0.25}]

# Output MIMs beside the pair, from the bottom of its ring; OP and ON reach their plates there
set cout_x 30.5
set cout_info [device_cell sky130_fd_pr__cap_mim_m3_1 [dict create w $cout l $cout]]
set cout_y [expr {$pair_y1 - [lindex [dict get $cout_info bbox] 1]}]
lassign [mim_cap $cout $cout [expr {-$cout_x}] $cout_y] lopi_plate op_plate
lassign [mim_cap $cout $cout $cout_x $cout_y 1] loni_plate on_plate
set north [lindex $op_plate 3]

# Heights of the tracks that the resistors and pins join
set on_y [dict get $row_pair track ON]
set op_y [dict get $row_pair track OP]
set tail_y [expr {[dict get $row_tail bottom] + 0.6 + 5.155}]
set vdd_y [expr {$tail_y - 3.0}]
set band [expr {$tail_y2 + 0.5}]

# Gate bias and tap dividers in the band between the tail ring and the output MIMs, each side
# mirroring the other: the tap resistor takes its output from the far end of the pair's track
# (ON on the west, OP on the east), so neither tap crosses the axis
foreach side {-1 1} out {ON OP} other {OP ON} gate {GP GN} {
    set out_track [expr {$out eq "ON" ? $on_y : $op_y}]
    set edge [expr {$side < 0 ? $pair_x1 : $pair_x2}]

    # Tap, output side: one head up to the pair's track, the other to the tap
    set rx [expr {$edge + $side * 0.3}]
    lassign [resistor $res $bias_w $tap_bottom_l $tap_bottom_segments $rx [expr {$band + 0.1 + 4.08}]] left right
    if {$side < 0} { set out_head $left; set tap_head $right } else { set out_head $right; set tap_head $left }
    # The riser steps outward first, clear of the head above it
    lassign [centre $out_head] hx hy
    set vx [expr {$hx + $side * 0.7}]
    rect m1 [expr {min($hx, $vx) - 0.25}] [lindex $out_head 1] [expr {max($hx, $vx) + 0.25}] [lindex $out_head 3]
    rect m1 [expr {$vx - 0.25}] [lindex $out_head 1] [expr {$vx + 0.25}] [expr {$out_track + 0.3}]
    via1 $vx $out_track
    rect m2 [expr {min($vx, 0)}] [expr {$out_track - 0.3}] [expr {max($vx, 0)}] [expr {$out_track + 0.3}]
    set tap_points [list [lindex [centre $tap_head] 0]]

    # Gate resistor: to the gate trunk and to the tap
    set gx [expr {$rx - $side * 4.3}]
    lassign [resistor $res $bias_w $gate_l $gate_segments $gx [expr {$band + 4.58}]] left right
    if {$side < 0} { set gate_head $right; set tap_head $left } else { set gate_head $left; set tap_head $right }
    lassign [centre $gate_head] hx hy
    via1 $hx $hy
    track $gate [expr {$hx - 0.3}] [expr {$hx + 0.3}] $hy 0.5
    lappend tap_points [lindex [centre $tap_head] 0]

    # Load: its top head to the plate's trunk, its bottom head down to the VDD strap in the tail row
    set lx [expr {$side * 19.6}]
    lassign [resistor $res_load $load_w $load_l 1 $lx [expr {$band + 2.9 + 2.93}]] bottom top
    lassign [centre $top] hx hy
    via1 $hx $hy
    track $other [expr {$hx - 0.3}] [expr {$hx + 0.3}] $hy 0.5
    lassign [centre $bottom] hx hy
    via12 $hx $hy
    rect m3 [expr {$hx - 0.3}] [expr {$vdd_y - 0.3}] [expr {$hx + 0.3}] [expr {$hy + 0.3}]
    via2 $hx $vdd_y

    # Tap, supply side, beside the tail row: VDD on the head next to the ring, the tap on the far one
    set tx [expr {$side * 31.6}]
    lassign [resistor $res $bias_w $tap_top_l $tap_top_segments $tx [expr {$vdd_y + 1.2 + 6.05}]] left right
    if {$side < 0} { set vdd_head $right; set tap_head $left } else { set vdd_head $left; set tap_head $right }
    lassign [centre $vdd_head] hx hy
    rect m1 [expr {$hx - 0.295}] [expr {$vdd_y - 0.3}] [expr {$hx + 0.295}] $hy
    via1 $hx $vdd_y
    set vdd_end($side) $hx
    lassign [centre $tap_head] hx hy
    via12 $hx $hy
    set tap_y [expr {$band + 1.1}]
    rect m3 [expr {$hx - 0.3}] [expr {$hy - 0.3}] [expr {$hx + 0.3}] [expr {$tap_y + 0.3}]
    via2 $hx $tap_y
    lappend tap_points $hx

    # The tap line, with a via at each resistor head on it
    set xs [lsort -real $tap_points]
    rect m2 [expr {[lindex $xs 0] - 0.3}] [expr {$tap_y - 0.3}] [expr {[lindex $xs end] + 0.3}] [expr {$tap_y + 0.3}]
    foreach x [lrange $tap_points 0 1] { via1 $x $tap_y }
}

# VDD across the tail row, under the pair's source region and clear of its tracks, to the east strap
set east 49.6
set strap_x1 [expr {$east - 2.0}]
rect m2 $vdd_end(-1) [expr {$vdd_y - 1.0}] [expr {$strap_x1 + 1.0}] [expr {$vdd_y + 1.0}]
set vdd_strap [list $strap_x1 [expr {$tail_y1}] $east [expr {$vdd_y + 2.5}]]
rect m3 {*}$vdd_strap
foreach dy {-0.5 0.5} { foreach dx {0.5 1.5} { via2 [expr {$strap_x1 + $dx}] [expr {$vdd_y + $dy}] } }
lappend labels [list VDD m3 [expr {$strap_x1 + 0.8}] [expr {$vdd_y - 2.0}] [expr {$strap_x1 + 1.2}] [expr {$vdd_y - 1.6}] [port_index VDD]]

# VSS from the tail ring's east strap to its own strap at the east edge
set vss_y [expr {$vdd_y + 6.5}]
rect m2 [expr {$tail_x2 + 0.4}] [expr {$vss_y - 0.5}] [expr {$strap_x1 + 1.0}] [expr {$vss_y + 0.5}]
foreach dx {0.9 1.8} { via1 [expr {$tail_x2 + $dx}] $vss_y 0.26 0.8 }
set vss_strap [list $strap_x1 [expr {$vdd_y + 3.1}] $east [expr {$band + 7.0}]]
rect m3 {*}$vss_strap
foreach dx {0.5 1.5} { via2 [expr {$strap_x1 + $dx}] $vss_y }
lappend labels [list VSS m3 [expr {$strap_x1 + 0.8}] [expr {$band + 5.0}] [expr {$strap_x1 + 1.2}] [expr {$band + 5.4}] [port_index VSS]]

# Pins on m4 out to the east edge: the tail gate, then the two enables from the switch row.
# The enables step down 3 um on m3 first, to keep their m4 away from the LON_I plate beside them.
proc east_pin {net x1 x2 y via_x {drop 0}} {
    global east labels
    rect m2 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    via2 $via_x $y
    set y4 [expr {$y - $drop}]
    rect m3 [expr {$via_x - 0.26}] [expr {$y4 - 0.26}] [expr {$via_x + 0.26}] [expr {$y + 0.26}]
    via3 $via_x $y4
    rect m4 [expr {$via_x - 0.26}] [expr {$y4 - 0.26}] $east [expr {$y4 + 0.26}]
    lappend labels [list $net m4 [expr {$east - 0.5}] [expr {$y4 - 0.2}] [expr {$east - 0.1}] [expr {$y4 + 0.2}] [port_index $net]]
}
lassign [dict get $row_tail gate "top VBL"] gx1 gx2 gy
east_pin VBL $gx2 [expr {$tail_x2 + 1.6}] $gy [expr {$tail_x2 + 1.2}]
foreach net {EN EN_B} via_x {5.8 6.8} {
    lassign [dict get $row_switch gate "top $net"] gx1 gx2 gy
    east_pin $net $gx2 [expr {$via_x + 0.3}] $gy $via_x 3.0
}

# Gate trunks start at the input MIMs' top plates
foreach gate {GP GN} plate [list $gp_plate $gn_plate] {
    set x [dict get $trunk_x $gate]
    set y [expr {$cin_top + 2.2}]
    rect m4 [expr {$x - 0.4}] [expr {[lindex $plate 3] - 1.0}] [expr {$x + 0.4}] [expr {$y + 0.3}]
    via3 $x $y
    dict lappend trunk_taps $gate $y
}

# Quad gate bias beside the output MIMs, VLOCM along the north edge above them
# The bias resistors' vias keep 1.34 um from the MIMs' capm (capm.11), and the line 2 um
set vlocm_y [expr {$north + 2.5}]
foreach side {-1 1} plate [list $lopi_plate $loni_plate] {
    set rx [expr {$side * 46.7}]
    lassign [resistor $res $bias_w $quad_bias_l $quad_bias_segments $rx [expr {$north - 0.3 - 7.08}] bottom] left right
    if {$side < 0} { set plate_head $right; set bias_head $left } else { set plate_head $left; set bias_head $right }
    lassign [centre $bias_head] hx hy
    rect m1 [expr {$hx - 0.295}] $hy [expr {$hx + 0.295}] [expr {$vlocm_y + 0.3}]
    via12 $hx $vlocm_y
    set vlocm_end($side) $hx
    lassign [centre $plate_head] hx hy
    via123 $hx $hy
    set px [expr {$side < 0 ? [lindex $plate 0] + 0.5 : [lindex $plate 2] - 0.5}]
    rect m4 [expr {min($hx, $px)}] [expr {$hy - 0.4}] [expr {max($hx, $px)}] [expr {$hy + 0.4}]
}
rect m3 [expr {$vlocm_end(-1) - 0.35}] [expr {$vlocm_y - 0.4}] $east [expr {$vlocm_y + 0.4}]
lappend labels [list VLOCM m3 [expr {$east - 0.5}] [expr {$vlocm_y - 0.2}] [expr {$east - 0.1}] [expr {$vlocm_y + 0.2}] [port_index VLOCM]]

# Trunks
load $top_cell -silent
foreach net [dict keys $trunk_taps] {
    set ys [dict get $trunk_taps $net]
    set x [dict get $trunk_x $net]
    set w [dict get $trunk_w $net]
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.5}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.5}]
    rect m3 [expr {$x - $w/2}] $y1 [expr {$x + $w/2}] $y2
}

# Port labels: input plates at the south edge, output top plates at the north edge over the core's trunks
lappend labels [list LOP m3 [expr {-$cin_x - 0.2}] 0.1 [expr {-$cin_x + 0.2}] 0.5 [port_index LOP]]
lappend labels [list LON m3 [expr {$cin_x - 0.2}] 0.1 [expr {$cin_x + 0.2}] 0.5 [port_index LON]]
set label_y [expr {[lindex $lopi_plate 3] - 0.6}]
lappend labels [list LOP_I m4 -24.2 [expr {$label_y - 0.2}] -23.8 [expr {$label_y + 0.2}] [port_index LOP_I]]
lappend labels [list LON_I m4 23.8 [expr {$label_y - 0.2}] 24.2 [expr {$label_y + 0.2}] [port_index LON_I]]
foreach net {OP ON} {
    set x [dict get $trunk_x $net]
    set y [expr {$pair_y1 - 1.0}]
    lappend labels [list $net m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] [port_index $net]]
}

# One flat cell, then its labels
select top cell
flatten lo_limiter
load lo_limiter -silent
foreach entry $labels { text_label {*}$entry }
select top cell
puts "lo_limiter bbox [box values]"
cd $out_dir
save lo_limiter
gds write lo_limiter.gds
drc catchup
drc check
drc catchup
puts "magic DRC [drc list count total]"
foreach {why boxes} [drc listall why] { puts "DRC [llength $boxes] $why [lrange [lindex $boxes 0] 0 3]" }
quit -noprompt
