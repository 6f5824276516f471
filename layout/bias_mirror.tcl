# Bias block layout: mirrors from IREF, replica common modes, VDD/2 reference and power-down switches
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bias_mirror.tcl

# Device sizes, as in xschem/bias_mirror.sch (W and L in um, W is the total over nf fingers)
set ref_w 5;       set ref_l 0.5
set pb_w 32;       set pb_l 0.5;       set pb_nf 4
set vbp_w 6;       set vbp_l 0.5;      set vbp_nf 2
set rfcm_w 32;     set rfcm_nf 4
set vbt_w 32;      set vbt_nf 4
set locm_w 128;    set locm_nf 16
set vbl_w 32;      set vbl_nf 4
set vbn_w 32;      set vbn_nf 4
set rf_diode_w 2;  set rf_diode_l 0.18
set replica_w 6;   set replica_l 0.18
set tail_w 10;     set tail_l 0.15
set lo_diode_w 1.8; set lo_diode_l 0.15; set lo_diode_nf 2
set vbl_diode_w 10; set vbl_diode_l 0.5
set vbn_diode_w 5; set vbn_diode_l 0.5
set rb_switch_w 4; set switch_l 0.15
set dump_w 2
set pull_w 2
set off_w 1
set srf_w 1;       set srf_l 6.5
set slo_w 4;       set slo_l 12
set divider_l 70;  set divider_segments 4
set cref_w 20;     set cref_l 20

# The PMOS mirror copies PB in units of two 8 um fingers, in two rows that mirror each other
set unit_nf 2
# The NMOS reference devices are split in two units each for the common centroid. The replicas and
# diodes keep the schematic's finger widths, which match the devices they copy (a 10 um tail finger).
set ref_units 2

set out_dir build/layout
set device_dir $out_dir/devices/bias_mirror
source layout/draw.tcl

# Trunks (m3, vertical) and the m2 tracks that reach them, as in layout/mixer_core.tcl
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

# A row of MOS units centred on x = row_x, its diffusion centred on y (mixer_core's mos_row, less
# its contact options). Each unit: kind w l nf gate drain source. Source and drain nets go on m2
# tracks over the diffusion ("over") or below the row ("below"), gates on tracks above. A source
# net named in ground_source runs straight down to the ring on m1. Units with gate "-" are dummies
# tied to the ring.
set row_x 0
proc mos_row {y units mode sd_order top_order ground_source {gap 0.8} {track_gap 0.3}} {
    global row_x
    set placed {}
    set width 0
    foreach unit $units {
        lassign $unit kind w l nf gate drain source
        set info [mos_unit $kind $w $l $nf 1 0]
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
    }

    set pitch_gate 0.9
    set gate_h 0.5
    set result [dict create top [expr {$gate_top + 0.6 + [llength $top_order] * $pitch_gate}] \
        bottom [expr {$strip_bottom - 0.6}]]

    # Source and drain tracks
    set nsd [llength $sd_order]
    if {$mode eq "over"} {
        set band_lo [expr {$strip_bottom + 0.15}]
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
            set k [lsearch $sd_order $net]
            if {$k < 0} { error "net $net has no track in this row" }
            set ty [lindex $track_y $k]
            if {$mode eq "over"} {
                # The via keeps to its strip, so that a shorter finger in the row still meets its track
                set vy1 [expr {max($ty - $th/2, $sy1 + $y)}]
                set vy2 [expr {min($ty + $th/2, $sy2 + $y)}]
                if {$vy2 - $vy1 < 0.32} { error "a strip of $net misses its track" }
                rect m1 [expr {$sx - 0.145}] $vy1 [expr {$sx + 0.145}] $vy2
                rect via1 [expr {$sx - 0.13}] [expr {$vy1 + 0.03}] [expr {$sx + 0.13}] [expr {$vy2 - 0.03}]
            } else {
                rect m1 [expr {$sx1 + $ox}] [expr {$ty - 0.2}] [expr {$sx2 + $ox}] $sb
                via1 $sx $ty 0.26 0.26
            }
            dict lappend span $net $sx
        }
    }
    foreach net $sd_order ty $track_y {
        if {![dict exists $span $net]} continue
        set xs [dict get $span $net]
        track $net [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] $ty $th
    }

    # Gate straps and tracks
    set gspan [dict create]
    foreach c $cells {
        lassign $c info gate drain source ox
        if {$gate eq "-"} continue
        set pads [dict get $info top]
        set k [lsearch $top_order $gate]
        if {$k < 0} { error "gate $gate has no track" }
        set px1 1e9; set px2 -1e9; set py1 1e9; set py2 -1e9
        foreach pad $pads {
            set px1 [expr {min($px1, [lindex $pad 0] + $ox)}]
            set px2 [expr {max($px2, [lindex $pad 2] + $ox)}]
            set py1 [expr {min($py1, [lindex $pad 1] + $y)}]
            set py2 [expr {max($py2, [lindex $pad 3] + $y)}]
        }
        set cx [expr {($px1 + $px2) / 2.0}]
        rect m1 $px1 $py1 $px2 [expr {$py2 + 0.2}]
        set ty [expr {$gate_top + 0.6 + $k * $pitch_gate + $gate_h/2}]
        rect m1 [expr {$cx - 0.18}] $py1 [expr {$cx + 0.18}] [expr {$ty + 0.2}]
        via1 $cx $ty 0.26 0.26
        dict lappend gspan $gate $cx
    }
    foreach gate [dict keys $gspan] {
        set xs [dict get $gspan $gate]
        set ty [expr {$gate_top + 0.6 + [lsearch $top_order $gate] * $pitch_gate + $gate_h/2}]
        track $gate [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] $ty $gate_h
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
    dict set result ring [list $ring_x1 $ring_y1 $ring_x2 $ring_y2]
    return $result
}

proc pattern_units {pattern devices} {
    set units {}
    foreach letter [split $pattern ""] {
        lappend units [dict get $devices $letter]
    }
    return $units
}

# Rows are measured in a scratch cell first, then drawn with their ring starting at ring_bottom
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

proc draw_row {ring_bottom args} {
    set probe [measure_row {*}$args]
    set y [snap_um [expr {$ring_bottom - [lindex [dict get $probe ring] 1]}]]
    return [mos_row $y {*}$args]
}

proc ring_of {row} { return [dict get $row ring] }

# A ring's m1 reaches a supply strap (m3) on an arm, with via1 and via2 side by side at the strap
proc strap_arm {strap_x x2 y} {
    rect m1 [expr {$strap_x - 0.8}] [expr {$y - 0.8}] $x2 [expr {$y + 0.8}]
    rect via1 [expr {$strap_x - 0.6}] [expr {$y - 0.6}] [expr {$strap_x + 0.6}] [expr {$y + 0.6}]
    rect m2 [expr {$strap_x - 0.7}] [expr {$y - 0.7}] [expr {$strap_x + 0.7}] [expr {$y + 2.3}]
    rect via2 [expr {$strap_x - 0.6}] [expr {$y + 1.1}] [expr {$strap_x + 0.6}] [expr {$y + 2.2}]
}

proc head_of {info x y side} {
    set heads [lsort -real -index 0 [dict get $info m1]]
    set out {}
    foreach r $heads {
        lassign $r x1 y1 x2 y2
        if {($side eq "top") == ($y1 > 0)} {
            lappend out [list [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}]]
        }
    }
    return $out
}

set ports {IREF EN EN_B VBT VBP VBL VBN VRFCM VLOCM VREF VDD VSS}
set top_cell bias_mirror_placed
load $top_cell -silent
set labels {}

set n sky130_fd_pr__nfet_01v8
set p sky130_fd_pr__pfet_01v8

# Floorplan, in um from the south-west corner: supply straps and the port trunks on the west edge,
# which faces the core; the passives along the south edge; NMOS rows, then the PMOS rows
set vss_x 1.25
set vdd_x 4.25
set strap_w 2.5
trunk VSS $vss_x $strap_w
trunk VDD $vdd_x $strap_w
foreach net {VBT VBP VBL VBN VRFCM VLOCM VREF} x {6.6 8.0 9.4 10.8 12.2 13.6 15.0} { trunk $net $x 0.8 }
trunk SRF 16.6 0.8
trunk SLO 19.6 0.8
trunk RB 32.6 0.8
foreach net {PB IREF EN EN_B} x {51.8 53.2 54.6 56.0} { trunk $net $x 0.8 }
set row_x 33.8

# South VSS strap over a substrate tap
set east_x 56.4
tap_strip p 17.5 0.75 $east_x 1.25 0.5
rect m1 0 0 $east_x 2.0
strap_arm $vss_x 3.0 1.0

# Passives, their north heads aligned at heads_top
set heads_top 25.15
set channel_nets {RB VREF VDD SRF SLO}
proc channel_y {net} {
    global heads_top channel_nets
    return [expr {$heads_top + 1.15 + [lsearch $channel_nets $net] * 0.9}]
}
set channel_span [dict create]
proc riser {net head} {
    global channel_span
    lassign $head hx1 hy1 hx2 hy2
    set cx [snap_um [expr {($hx1 + $hx2) / 2.0}]]
    set ty [channel_y $net]
    set half [expr {min(0.2, ($hx2 - $hx1) / 2.0)}]
    rect m1 [expr {$cx - $half}] $hy1 [expr {$cx + $half}] [expr {$ty + 0.2}]
    via1 $cx $ty
    dict lappend channel_span $net $cx
}

# R1 and R2 (source levels of the replicas), VSS at the south
foreach {w l x net} [list $srf_w $srf_l 18.2 SRF $slo_w $slo_l 22.6 SLO] {
    set info [device_cell sky130_fd_pr__res_high_po_0p35 [dict create w $w l $l guard 0]]
    set y [expr {$heads_top - [lindex [dict get $info bbox] 3]}]
    place $info $x $y
    riser $net [lindex [head_of $info $x $y top] 0]
    lassign [lindex [head_of $info $x $y bottom] 0] hx1 hy1 hx2 hy2
    rect m1 $hx1 1.0 $hx2 $hy2
}

# VDD/2 divider: R3 (A) and R4 (B) in four segments each, ABBAABBA, ends at the north.
# R3 runs VDD, A0, A3, A4, A7, VREF; R4 runs VREF, B1, B2, B5, B6, RB.
set divider [device_cell sky130_fd_pr__res_high_po_0p35 [dict create w 0.35 \
    l [expr {double($divider_l) / $divider_segments}] nx [expr {2 * $divider_segments}] guard 0]]
set divider_x 28.9
set divider_y [expr {$heads_top - [lindex [dict get $divider bbox] 3]}]
place $divider $divider_x $divider_y
set north [head_of $divider $divider_x $divider_y top]
set south [head_of $divider $divider_x $divider_y bottom]
proc link_m1 {heads a b} {
    lassign [lindex $heads $a] ax1 ay1 ax2 ay2
    lassign [lindex $heads $b] bx1 by1 bx2 by2
    rect m1 $ax1 $ay1 $bx2 $ay2
}
proc link_m2 {heads a b y} {
    set xs {}
    foreach i [list $a $b] {
        lassign [lindex $heads $i] hx1 hy1 hx2 hy2
        set cx [expr {($hx1 + $hx2) / 2.0}]
        via1 $cx $y
        lappend xs $cx
    }
    rect m2 [expr {[lindex $xs 0] - 0.16}] [expr {$y - 0.16}] [expr {[lindex $xs 1] + 0.16}] [expr {$y + 0.16}]
}
set south_y [expr {[lindex $south 0 1] + 0.6}]
set north_y [expr {[lindex $north 0 3] - 0.6}]
link_m2 $south 0 3 $south_y
link_m2 $south 4 7 $south_y
link_m1 $north 3 4
link_m1 $south 1 2
link_m2 $north 2 5 $north_y
link_m1 $south 5 6
riser VDD [lindex $north 0]
riser VREF [lindex $north 1]
riser VREF [lindex $north 7]
riser RB [lindex $north 6]

# C1: VREF on the top plate (m4), reaching the VREF trunk on an m4 arm; the bottom plate to the
# south strap
set cref [device_cell sky130_fd_pr__cap_mim_m3_1 [dict create w $cref_w l $cref_l]]
set cref_x 44.93
set cref_y [expr {3.0 - [lindex [dict get $cref bbox] 1]}]
place $cref $cref_x $cref_y
set plate [lindex [lsort -real -index 0 [dict get $cref m4]] 0]
set plate_x1 [expr {[lindex $plate 0] + $cref_x}]
rect m4 [dict get $trunk_x VREF] [expr {$cref_y - 0.5}] [expr {$plate_x1 + 1.0}] [expr {$cref_y + 0.5}]
via3 [dict get $trunk_x VREF] $cref_y
dict lappend trunk_taps VREF $cref_y
rect m3 44.5 0.3 45.5 3.5
via2 45.0 0.9
rect m2 44.5 0.45 47.5 1.5
via1 47.0 1.0

foreach net [dict keys $channel_span] {
    set xs [dict get $channel_span $net]
    track $net [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [channel_y $net] 0.5
}

# NMOS switches: IREF dumped, the NMOS-fed biases pulled down, the divider's foot
set switches [list \
    [list $n $rb_switch_w $switch_l 1 EN RB VSS] \
    [list $n $dump_w $switch_l 1 EN_B IREF VSS] \
    [list $n $off_w $switch_l 1 EN_B VRFCM VSS] \
    [list $n $off_w $switch_l 1 EN_B VBT VSS] \
    [list $n $off_w $switch_l 1 EN_B VLOCM VSS] \
    [list $n $off_w $switch_l 1 EN_B VBL VSS] \
    [list $n $off_w $switch_l 1 EN_B VBN VSS]]
set row_switch [draw_row [expr {[channel_y SLO] + 1.2}] $switches below {RB IREF VRFCM VBT VLOCM VBL VBN} {EN EN_B} {VSS} 1.5]

# Replicas and diodes: RF common mode, gm replica over a tail unit, LO common mode, VBL and VBN
set replicas [list \
    [list $n $rf_diode_w $rf_diode_l 1 VRFCM VRFCM SRF] \
    [list $n $replica_w $replica_l 1 VRFCM VBT XT] \
    [list $n $tail_w $tail_l 1 VBT XT VSS] \
    [list $n [expr {double($lo_diode_w) / $lo_diode_nf}] $lo_diode_l 1 VLOCM VLOCM SLO] \
    [list $n [expr {double($lo_diode_w) / $lo_diode_nf}] $lo_diode_l 1 VLOCM VLOCM SLO] \
    [list $n $vbl_diode_w $vbl_diode_l 1 VBL VBL VSS] \
    [list $n $vbn_diode_w $vbn_diode_l 1 VBN VBN VSS]]
set row_replica [draw_row [expr {[lindex [ring_of $row_switch] 3] - 0.5}] $replicas below \
    {VRFCM SRF VBT XT VLOCM SLO VBL VBN} {VRFCM VBT VLOCM VBL VBN} {VSS} 1.5]

# Reference mirror: M0 (A, the diode), M1 (B) and M4 (C) in a common centroid between dummies
set unit_w [expr {double($ref_w) / $ref_units}]
set reference [dict create \
    A [list $n $unit_w $ref_l 1 IREF IREF VSS] \
    B [list $n $unit_w $ref_l 1 IREF PB VSS] \
    C [list $n $unit_w $ref_l 1 IREF VBP VSS] \
    X [list $n $unit_w $ref_l 1 - - -]]
set row_reference [draw_row [expr {[lindex [ring_of $row_replica] 3] - 0.5}] \
    [pattern_units XBCAACBX $reference] below {IREF PB VBP} {IREF} {VSS} 0.8]
foreach row [list $row_switch $row_replica $row_reference] { tap_ring p [ring_of $row] {} }

# PMOS mirror: M2 (A, the diode), M5 (B), M6 (C), M7 (D), M8 (E), M9 (F) in units of two fingers.
# The second row is the first reversed, so every device's centroid is the array's centre.
proc mirror_unit {w nf drain gate} {
    global p pb_l unit_nf
    return [list $p [expr {double($w) * $unit_nf / $nf}] $pb_l $unit_nf $gate $drain VDD]
}
set mirror [dict create \
    A [mirror_unit $pb_w $pb_nf PB PB] \
    B [mirror_unit $rfcm_w $rfcm_nf VRFCM PB] \
    C [mirror_unit $vbt_w $vbt_nf VBT PB] \
    D [mirror_unit $locm_w $locm_nf VLOCM PB] \
    E [mirror_unit $vbl_w $vbl_nf VBL PB] \
    F [mirror_unit $vbn_w $vbn_nf VBN PB] \
    X [list $p [expr {double($pb_w) / $pb_nf}] $pb_l 1 - - -]]
set well_gap 4.0
# VBT takes a middle track, which a shorter M6 finger still reaches
set mirror_tracks {PB VRFCM VBT VLOCM VBL VBN}
set row_mirror1 [draw_row [expr {[lindex [ring_of $row_reference] 3] + $well_gap}] \
    [pattern_units XDBDCAEDFDX $mirror] over $mirror_tracks {PB} {VDD}]
set row_mirror2 [draw_row [expr {[lindex [ring_of $row_mirror1] 3] - 0.5}] \
    [pattern_units XDFDEACDBDX $mirror] over $mirror_tracks {PB} {VDD}]

# VBP diode and the PMOS pull-ups
set pullups [list \
    [list $p $vbp_w $vbp_l $vbp_nf VBP VBP VDD] \
    [list $p $pull_w $switch_l 1 EN PB VDD] \
    [list $p $pull_w $switch_l 1 EN VBP VDD]]
set row_pullup [draw_row [expr {[lindex [ring_of $row_mirror2] 3] - 0.5}] $pullups below {VBP PB} {VBP EN} {VDD} 1.5]
foreach row [list $row_mirror1 $row_mirror2 $row_pullup] { tap_ring n [ring_of $row] {} }
lassign [ring_of $row_mirror1] x1 y1 x2 y2
rect nwell [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {[lindex [ring_of $row_pullup] 3] + 0.4}]

# Rings to the supply straps
foreach row [list $row_switch $row_replica $row_reference] {
    lassign [ring_of $row] x1 y1 x2 y2
    strap_arm $vss_x [expr {$x1 + 0.5}] [expr {$y1 + 1.5}]
    dict lappend trunk_taps VSS [expr {$y1 + 1.5}]
}
foreach row [list $row_mirror1 $row_mirror2 $row_pullup] {
    lassign [ring_of $row] x1 y1 x2 y2
    strap_arm $vdd_x [expr {$x1 + 0.5}] [expr {$y1 + 1.5}]
    dict lappend trunk_taps VDD [expr {$y1 + 1.5}]
}
dict lappend trunk_taps VSS 1.0
set top_y [lindex [ring_of $row_pullup] 3]

# Trunks and straps; the supply straps run the cell's height
load $top_cell -silent
foreach net [dict keys $trunk_taps] {
    set ys [dict get $trunk_taps $net]
    set x [dict get $trunk_x $net]
    set w [dict get $trunk_w $net]
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.5}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.5}]
    if {$net in {VDD VSS}} {
        set y1 0
        set y2 $top_y
    }
    rect m3 [expr {$x - $w/2}] $y1 [expr {$x + $w/2}] $y2
    set index [expr {[lsearch $ports $net] + 1}]
    if {$index > 0} {
        set ym [snap_um [expr {($y1 + $y2) / 2.0}]]
        lappend labels [list $net m3 [expr {$x - 0.2}] [expr {$ym - 0.2}] [expr {$x + 0.2}] [expr {$ym + 0.2}] $index]
    }
}

select top cell
flatten bias_mirror
load bias_mirror -silent
foreach entry $labels { text_label {*}$entry }
select top cell
puts "bias_mirror bbox [box values]"
foreach entry $labels {
    lassign $entry name layer x1 y1 x2 y2
    puts "port $name $layer [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]"
}
cd $out_dir
save bias_mirror
gds write bias_mirror.gds
drc catchup
drc check
drc catchup
puts "magic DRC [drc list count total]"
foreach {why boxes} [drc listall why] { puts "DRC [llength $boxes] $why [lrange [lindex $boxes 0] 0 3]" }
quit -noprompt
