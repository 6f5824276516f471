# Gilbert core layout: gm stage, switching quad, split loads and CMFB amplifier as one cell
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/mixer_core.tcl

# Device sizes, as in the xschem leaves (W and L in um, W is the total over nf fingers)
set quad_w 60;     set quad_l 0.15;    set quad_nf 12
set gm_w 240;      set gm_l 0.18;      set gm_nf 24
set tail_w 400;    set tail_l 0.15;    set tail_nf 40
set bias_w 180;    set bias_l 0.5;     set bias_nf 60
set steer_w 84;    set steer_l 0.5;    set steer_nf 28
set clampn_w 10;   set clampn_l 0.15;  set clampn_nf 2
set clampp_w 10;   set clampp_l 0.35;  set clampp_nf 2
set input_w 5;     set input_l 1;      set input_nf 1
set mirror_w 3;    set mirror_l 0.5;   set mirror_nf 1
set stack_w 5;     set stack_l 0.5;    set stack_nf 1
set nswitch_w 1;   set nswitch_l 0.15; set nswitch_nf 1
set pswitch_w 1;   set pswitch_l 0.15; set pswitch_nf 1
set rdeg_w 5;      set rdeg_l 0.52
set rsense_w 0.69; set rsense_l 86;    set rsense_segments 4
set rzero_w 0.69;  set rzero_l 42;     set rzero_segments 2
set cbyp_w 2;      set cbyp_l 2
set ccomp_w 7;     set ccomp_l 7
set cref_w 9.7;    set cref_l 9.7

# Units per device in the matched rows
set quad_units 2
set gm_units 4
set tail_units 2
set bias_units 6
set steer_units 2

# Output folders and the shared drawing helpers (rectangles, vias, labels, kit generators, taps)
set out_dir build/layout
set device_dir $out_dir/devices/mixer_core
source layout/draw.tcl


set ports {RFP RFN LOP_I LON_I IFP IFN VBT VBP VBN VREF VCMFB VSTEER CLAMP CLAMP_B EN EN_B VDD VSS}
set probes {DP DN SP SN VSNS}

set top_cell mixer_core_placed
load $top_cell -silent
set labels {}

# Matched devices, unit by unit
set n sky130_fd_pr__nfet_01v8
set nl sky130_fd_pr__nfet_01v8_lvt
set p sky130_fd_pr__pfet_01v8
set pl sky130_fd_pr__pfet_01v8_lvt

set quad [dict create \
    A [list $n [expr {double($quad_w) / $quad_units}] $quad_l [expr {$quad_nf / $quad_units}] LOP_I IFP DP] \
    B [list $n [expr {double($quad_w) / $quad_units}] $quad_l [expr {$quad_nf / $quad_units}] LON_I IFN DP] \
    C [list $n [expr {double($quad_w) / $quad_units}] $quad_l [expr {$quad_nf / $quad_units}] LOP_I IFN DN] \
    D [list $n [expr {double($quad_w) / $quad_units}] $quad_l [expr {$quad_nf / $quad_units}] LON_I IFP DN] \
    X [list $n [expr {double($quad_w) / $quad_nf}] $quad_l 1 - - -]]
set gm [dict create \
    A [list $n [expr {double($gm_w) / $gm_units}] $gm_l [expr {$gm_nf / $gm_units}] RFP DP SP] \
    B [list $n [expr {double($gm_w) / $gm_units}] $gm_l [expr {$gm_nf / $gm_units}] RFN DN SN]]
set tail [dict create \
    A [list $n [expr {double($tail_w) / $tail_units}] $tail_l [expr {$tail_nf / $tail_units}] VBT SP VSS] \
    B [list $n [expr {double($tail_w) / $tail_units}] $tail_l [expr {$tail_nf / $tail_units}] VBT SN VSS]]
# VDD takes the outer strips, so no IFP strip faces an IFN strip across a gap between units
set load [dict create \
    A [list $p [expr {double($bias_w) / $bias_units}] $bias_l [expr {$bias_nf / $bias_units}] VBP VDD IFP] \
    B [list $p [expr {double($bias_w) / $bias_units}] $bias_l [expr {$bias_nf / $bias_units}] VBP VDD IFN] \
    C [list $p [expr {double($steer_w) / $steer_units}] $steer_l [expr {$steer_nf / $steer_units}] VSTEER VDD IFP] \
    D [list $p [expr {double($steer_w) / $steer_units}] $steer_l [expr {$steer_nf / $steer_units}] VSTEER VDD IFN]]

# Trunks (m3, vertical): x and width
# The source trunks pass just beside R_deg, to keep its stubs short
trunk SP -4 1.0
trunk SN 4 1.0
trunk DP -17 1.0
trunk DN 17 1.0
trunk RFP -21 1.0
trunk RFN 21 1.0
trunk LOP_I -24 1.0
trunk LON_I 24 1.0
# The IF trunks run just outside the amplifier rows, to keep the IF tracks there short
trunk IFP -14.25 1.0
trunk IFN 14.25 1.0
trunk VBT -8 1.0
trunk VBP -46 1.0
trunk VSTEER 46 1.0
trunk VSNS 1.2 1.0
trunk VREF -1.2 1.0
trunk VCMFB 3.6 1.0
trunk MIR -3.6 0.6
trunk NB 6.0 0.6
trunk VBN -6.0 1.0
trunk EN 8.4 1.0
trunk EN_B -8.4 1.0
trunk CLAMP 10.8 1.0
trunk CLAMP_B -10.8 1.0

# Tails, then the gm pair with R_deg between them on the axis, then the quad
# The tails' short gates take contacts at both ends, so their sources reach VSS on an m2 track.
# In the tail and gm rows a strip has m1 only under its own narrow tracks, so that no drain or
# VSS metal runs beside a gm source. Each net has two tracks about half a finger apart, because a
# strip contacted in one band carries its current up to 7 um in local interconnect (about 17 mV
# on a gm drain). The bands of one side mirror those of the other, so both see the same.
set row_tail [draw_row 0 [with_contacts [pattern_units ABBA $tail] {SP 0 VSS 0 SN 0}] over {SP VSS SN SP VSS SN} {VBT} {VBT} {} 0.8 1.2]
set rdeg [device_cell sky130_fd_pr__res_high_po_5p73 [dict create w $rdeg_w l $rdeg_l guard 0]]
set rdeg_gap [expr {[lindex [dict get $rdeg bbox] 3] - [lindex [dict get $rdeg bbox] 1] + 1.5}]
set row_gm [draw_row [expr {[lindex [ring_of $row_tail] 3] + $rdeg_gap}] \
    [with_contacts [pattern_units ABBAABBA $gm] {DP 0 SP 0 DN 0 SN 0}] over {DP SP SN DN DP SP SN DN} {RFP RFN} {RFP RFN} {} 0.8 0.8]
set row_quad [draw_row [expr {[lindex [ring_of $row_gm] 3] - 0.5}] \
    [with_contacts [pattern_units XABCDDCBAX $quad] {IFP -25 IFN +25 DP 50 DN 50}] over {IFP DP DN IFN} {LOP_I LON_I} {LOP_I LON_I} {}]
tap_ring p [ring_of $row_tail] {s w e}
tap_ring p [ring_of $row_gm] {w e}
tap_ring p [ring_of $row_quad] {n w e}

# VSS between the tail ring and the gm ring, across the R_deg gap
lassign [ring_of $row_gm] gx1 gy1 gx2 gy2
set tail_top [lindex [ring_of $row_tail] 3]
rect m1 [expr {$gx1 - 2.5}] [expr {$tail_top - 0.5}] [expr {$gx1 + 0.5}] $gy1
rect m1 [expr {$gx2 - 0.5}] [expr {$tail_top - 0.5}] [expr {$gx2 + 2.5}] $gy1

# R_deg on the axis: SP at its top, SN at its bottom
set rdeg_y [expr {($tail_top + $gy1) / 2.0}]
place $rdeg 0 $rdeg_y
set heads [lsort -real -index 1 [dict get $rdeg m1]]
lassign [lindex $heads end] hx1 hy1 hx2 hy2
set sy [expr {$rdeg_y + ($hy1 + $hy2) / 2.0}]
track SP -2 2 $sy 0.6
foreach x {-1.5 -0.5 0.5 1.5} { via1 $x $sy }
lassign [lindex $heads 0] hx1 hy1 hx2 hy2
set sy [expr {$rdeg_y + ($hy1 + $hy2) / 2.0}]
track SN -2 2 $sy 0.6
foreach x {-1.5 -0.5 0.5 1.5} { via1 $x $sy }

# PMOS loads in two rows as a cross-coupled pair: each side holds half of one row and the other half
# of the next, so an IF track spans half a row and the two IF tracks overlap only where a row-2 track
# reaches its trunk
set nmos_top [lindex [ring_of $row_quad] 3]
set well_gap 6.0
# VDD has m1 over the bottom quarter of its strips only, and each IF track (0.4 um) over the
# upper part keeps clear of VDD and of the other side's drain metal
set row_load1 [draw_row [expr {$nmos_top + $well_gap}] \
    [with_contacts [pattern_units CAAABBBD $load] {VDD +24 IFP -30 IFN 30}] over {IFP IFN} {VBP VSTEER} {} {VDD} 0.8 0.9 1.85]
set row_load2 [draw_row [expr {[lindex [ring_of $row_load1] 3] - 0.5}] \
    [with_contacts [pattern_units DBBBAAAC $load] {VDD +24 IFN -30 IFP 30}] over {IFN IFP} {VBP VSTEER} {} {VDD} 0.8 0.9 1.85]

# CMFB amplifier PMOS side and the PMOS clamp
# The clamps are drawn a finger at a time, so that every finger has its gate contact on top
# The PMOS clamp keeps m1 over the lower part of its strips only, next to its tracks. The NMOS
# clamp keeps full strips, because its shortened m1 left a notch under the spacing rule.
proc clamp_fingers {kind w l nf gate {contacts {}}} {
    set fingers {}
    for {set i 0} {$i < $nf} {incr i} {
        if {$i % 2 == 0} { set ends {IFN IFP} } else { set ends {IFP IFN} }
        lappend fingers [list $kind [expr {double($w) / $nf}] $l 1 $gate {*}$ends $contacts]
    }
    return $fingers
}
set pmos_misc [list \
    {*}[clamp_fingers $pl $clampp_w $clampp_l $clampp_nf CLAMP_B {viadrn +40 viasrc +40}] \
    [list $p $pswitch_w $pswitch_l $pswitch_nf EN_B NB VBN] \
    [list $p $pswitch_w $pswitch_l $pswitch_nf EN VCMFB VDD] \
    [list $p $mirror_w $mirror_l $mirror_nf MIR MIR VDD] \
    [list $p $mirror_w $mirror_l $mirror_nf MIR VCMFB VDD]]
set row_pmisc [draw_row [expr {[lindex [ring_of $row_load2] 3] - 0.5}] \
    $pmos_misc below {IFP VCMFB MIR NB VBN IFN} {EN_B EN MIR CLAMP_B} {} {VDD} 1.5]
tap_ring n [ring_of $row_load1] {s w e}
tap_ring n [ring_of $row_load2] {w e}
tap_ring n [ring_of $row_pmisc] {n w e}
lassign [ring_of $row_load1] x1 y1 x2 y2
rect nwell [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {[lindex [ring_of $row_load2] 3] + 0.4}]
lassign [ring_of $row_pmisc] x1 y1 x2 y2
rect nwell [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]

# CMFB amplifier NMOS side and the NMOS clamp
set nmos_misc [list \
    [list $n $nswitch_w $nswitch_l $nswitch_nf EN VBN NB] \
    [list $n $nswitch_w $nswitch_l $nswitch_nf EN_B NB VSS] \
    [list $n $stack_w $stack_l $stack_nf NB T3 VSS] \
    [list $n $stack_w $stack_l $stack_nf NB T2 T3] \
    [list $n $stack_w $stack_l $stack_nf NB T1 T2] \
    [list $n $stack_w $stack_l $stack_nf NB TAIL T1] \
    [list $nl $input_w $input_l $input_nf VSNS MIR TAIL] \
    [list $nl $input_w $input_l $input_nf VREF VCMFB TAIL] \
    {*}[clamp_fingers $nl $clampn_w $clampn_l $clampn_nf CLAMP]]
set row_nmisc [draw_row [expr {[lindex [ring_of $row_pmisc] 3] + $well_gap}] \
    $nmos_misc below {IFP MIR VCMFB TAIL T1 T2 T3 VBN NB IFN} {CLAMP VSNS VREF NB EN EN_B} {} {VSS} 1.5]
# No wide straps on its sides, where the IF trunks pass
tap_ring p [ring_of $row_nmisc] {s n}

# Passives above the amplifier: a track channel, the sense and zero resistors, then the MIM caps
set nmisc_top [lindex [ring_of $row_nmisc] 3]
set channel_y [expr {$nmisc_top + 3.5}]
set channel_nets {VSTEER VREF ZP ZN VSNS IFP IFN}
proc channel_y {net} {
    global channel_y channel_nets
    return [expr {$channel_y + [lsearch $channel_nets $net] * 0.9 + 0.25}]
}
set channel_span [dict create]
proc channel_pin {net x} {
    global channel_span
    dict lappend channel_span $net $x
}

# Resistors: segments joined alternately at their top and bottom heads, both ends at the bottom
set resistor_y [expr {$channel_y + [llength $channel_nets] * 0.9 + 4.0}]
proc resistor_chain {w l segments x ends} {
    global resistor_y
    set info [device_cell sky130_fd_pr__res_high_po_0p69 [dict create w $w l [expr {double($l) / $segments}] nx $segments guard 0]]
    set bbox [dict get $info bbox]
    set y [expr {$resistor_y - [lindex $bbox 1]}]
    place $info $x $y
    lassign [resistor_heads $info $x $y] top bottom
    for {set i 0} {$i < $segments - 1} {incr i} {
        set heads [expr {$i % 2 == 0 ? $top : $bottom}]
        lassign [lindex $heads $i] ax1 ay1 ax2 ay2
        lassign [lindex $heads [expr {$i + 1}]] bx1 by1 bx2 by2
        rect m1 $ax1 $ay1 $bx2 $ay2
    }
    foreach index [list 0 [expr {$segments - 1}]] net $ends {
        lassign [lindex $bottom $index] hx1 hy1 hx2 hy2
        set ty [channel_y $net]
        set cx [expr {($hx1 + $hx2) / 2.0}]
        rect m1 $hx1 [expr {$ty - 0.2}] $hx2 $hy2
        via1 $cx $ty
        channel_pin $net $cx
    }
    return [expr {[lindex $bbox 2] - [lindex $bbox 0]}]
}
set sense_x 3.2
set sense_width [resistor_chain $rsense_w $rsense_l $rsense_segments [expr {-$sense_x}] {IFP VSNS}]
resistor_chain $rsense_w $rsense_l $rsense_segments $sense_x {VSNS IFN}
set zero_x [expr {$sense_x + $sense_width / 2.0 + 2.5}]
resistor_chain $rzero_w $rzero_l $rzero_segments [expr {-$zero_x}] {ZP IFP}
resistor_chain $rzero_w $rzero_l $rzero_segments $zero_x {IFN ZN}

# MIM caps: the bottom plate (m3) and the top plate (m4, down to m3 through via3) each reach
# the channel on an m3 stub
set cap_y [expr {$resistor_y + $rsense_l / $rsense_segments + 6.0}]
proc mim {w l x top_net bottom_net side {base ""}} {
    global cap_y
    if {$base eq ""} { set base $cap_y }
    set info [device_cell sky130_fd_pr__cap_mim_m3_1 [dict create w $w l $l]]
    set bbox [dict get $info bbox]
    set y [expr {$base - [lindex $bbox 1]}]
    place $info $x $y
    set plate [lindex [lsort -real -index 2 [dict get $info m3]] end]
    set plate_bottom [expr {[lindex $plate 1] + $y}]
    set top [largest [dict get $info m4]]
    set top_bottom [expr {[lindex $top 1] + $y}]
    set top_x [snap_um [expr {([lindex $top 0] + [lindex $top 2]) / 2.0 + $x}]]
    set bottom_x [expr {$top_x + $side * 1.3}]

    set by [channel_y $bottom_net]
    rect m3 [expr {$bottom_x - 0.4}] [expr {$by - 0.3}] [expr {$bottom_x + 0.4}] [expr {$plate_bottom + 0.5}]
    via2 $bottom_x $by
    channel_pin $bottom_net $bottom_x

    set ty [channel_y $top_net]
    set jog_y [expr {$plate_bottom - 1.5}]
    rect m4 [expr {$top_x - 0.4}] [expr {$jog_y - 0.3}] [expr {$top_x + 0.4}] [expr {$top_bottom + 0.5}]
    via3 $top_x $jog_y
    rect m3 [expr {$top_x - 0.4}] [expr {$ty - 0.3}] [expr {$top_x + 0.4}] $jog_y
    via2 $top_x $ty
    channel_pin $top_net $top_x
    return $top_x
}
mim $ccomp_w $ccomp_l -20 ZP VSTEER -1
# The small bypass caps sit beside the resistors, so their IF stubs stay short
mim $cbyp_w $cbyp_l -12 IFP VSNS 1 $resistor_y
mim $cbyp_w $cbyp_l 12 IFN VSNS -1 $resistor_y
mim $ccomp_w $ccomp_l 20 ZN VSTEER 1

# CREF: VREF on top, its bottom plate to the amplifier ring (VSS)
set info [device_cell sky130_fd_pr__cap_mim_m3_1 [dict create w $cref_w l $cref_l]]
set bbox [dict get $info bbox]
set y [expr {$cap_y - [lindex $bbox 1]}]
place $info 0 $y
set plate_bottom [expr {[lindex [lindex [lsort -real -index 2 [dict get $info m3]] end] 1] + $y}]
set top_bottom [expr {[lindex [largest [dict get $info m4]] 1] + $y}]
rect m3 3.6 [expr {$nmisc_top + 0.5}] 4.4 [expr {$plate_bottom + 0.5}]
via2 4.0 [expr {$nmisc_top + 1.3}]
via1 4.0 [expr {$nmisc_top + 0.6}]
rect m2 3.7 [expr {$nmisc_top + 0.4}] 4.3 [expr {$nmisc_top + 1.6}]
set ty [channel_y VREF]
set jog_y [expr {$plate_bottom - 1.5}]
rect m4 -4.4 [expr {$jog_y - 0.3}] -3.6 [expr {$top_bottom + 0.5}]
via3 -4.0 $jog_y
rect m3 -4.4 [expr {$ty - 0.3}] -3.6 $jog_y
via2 -4.0 $ty
channel_pin VREF -4.0

foreach net [dict keys $channel_span] {
    set xs [dict get $channel_span $net]
    track $net [expr {[tcl::mathfunc::min {*}$xs] - 0.4}] [expr {[tcl::mathfunc::max {*}$xs] + 0.4}] [channel_y $net] 0.5
}

# VSS of the amplifier ring: a wide m3 strap up the west side from the tail ring
proc m1_to_m3 {x y w} {
    rect m2 [expr {$x - $w/2 - 0.1}] [expr {$y - $w/2 - 0.1}] [expr {$x + $w/2 + 0.1}] [expr {$y + $w + 1.1}]
    rect via1 [expr {$x - $w/2}] [expr {$y - $w/2}] [expr {$x + $w/2}] [expr {$y + $w/2}]
    rect via2 [expr {$x - $w/2}] [expr {$y + $w/2 + 0.5}] [expr {$x + $w/2}] [expr {$y + $w + 1.0}]
    rect m3 [expr {$x - $w/2 - 0.1}] [expr {$y + $w/2 + 0.4}] [expr {$x + $w/2 + 0.1}] [expr {$y + $w + 1.1}]
}
# The VSS riser stays west of the IFP trunk, with an m1 arm back to the tail ring and an m2 arm
# to the amplifier ring's west tap
set vss_x [expr {min([lindex [ring_of $row_tail] 0] - 1.0, -35.7)}]
rect m1 [expr {$vss_x - 0.8}] 3.2 [lindex [ring_of $row_tail] 0] 4.8
set vss_top [expr {[lindex [ring_of $row_nmisc] 1] + 1.5}]
set amp_west [expr {[lindex [ring_of $row_nmisc] 0] + 0.25}]
m1_to_m3 $vss_x 4.0 1.2
rect m3 [expr {$vss_x - 1.5}] 5.0 [expr {$vss_x + 1.5}] [expr {$vss_top + 1.0}]
rect via2 [expr {$vss_x - 1.0}] [expr {$vss_top - 0.5}] [expr {$vss_x + 1.0}] [expr {$vss_top + 0.5}]
rect m2 [expr {$vss_x - 1.1}] [expr {$vss_top - 0.6}] [expr {$amp_west + 0.25}] [expr {$vss_top + 0.6}]
rect via1 [expr {$amp_west - 0.13}] [expr {$vss_top - 0.5}] [expr {$amp_west + 0.13}] [expr {$vss_top + 0.5}]

# Trunks
load $top_cell -silent
foreach net [dict keys $trunk_taps] {
    lassign [trunk_span $net] x w y1 y2
    rect m3 [expr {$x - $w/2}] $y1 [expr {$x + $w/2}] $y2
    set index [expr {[lsearch $ports $net] + 1}]
    if {$index > 0 || $net in $probes} {
        set ym [expr {($y1 + $y2) / 2.0}]
        lappend labels [list $net m3 [expr {$x - 0.2}] [expr {$ym - 0.2}] [expr {$x + 0.2}] [expr {$ym + 0.2}] $index]
    }
}

# Supplies on the wide ring straps
lassign [ring_of $row_tail] x1 y1 x2 y2
lappend labels [list VSS m1 [expr {$x1 - 1.5}] 6.0 [expr {$x1 - 1.0}] 6.5 [expr {[lsearch $ports VSS] + 1}]]
lassign [ring_of $row_load1] x1 y1 x2 y2
lappend labels [list VDD m1 [expr {$x1 - 1.5}] [expr {$y1 + 3.0}] [expr {$x1 - 1.0}] [expr {$y1 + 3.5}] [expr {[lsearch $ports VDD] + 1}]]

# One flat cell, then its labels
write_cell mixer_core $labels
quit -noprompt
