# Analog level layout: core, LO limiter, bias block, RF gate bias and enable inverters as one cell
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/mixer_analog.tcl

set out_dir build/layout
set device_dir $out_dir/devices/mixer_analog
set top_cell mixer_analog_placed
source layout/draw.tcl
addpath $out_dir

set ports {VDD VSS RFP RFN LOP LON IFP IFN IREF BIAS_EN LO_EN IF_EN}

# Floorplan
# The limiter sits under the core on its axis; the gap between them holds the RF gate bias and the
# m3 lines that pass under the LO lines
set gap 6.0
set gap_vbt 1.1
set gap_res 2.5
set gap_vrfcm 4.0
set rf_x 2.6
set rf_w 1.6
set lo_w 0.5
set if_x 14.75
set track_pitch 1.0
set track_w 0.52
set line_w 0.5

# The core's supply metal, from its own script: the tail ring's side straps (|x| and y), the load
# rings' side straps and the load ring's wide bottom strap, each where no other metal of the core
# crosses it, and the west edge of its VSS riser
set tail_strap {21.95 24.6 0.8 14.0}
set load_strap {41.2 43.7 54.9 59.4}
set load_bottom {52.35 54.4}
set vss_riser -37.2

# Leaf cells as saved by their own scripts: bounding box, port labels and the metal under them
proc layer_group {layer} {
    switch $layer {
        metal1 { return {metal1 viali via1} }
        metal2 { return {metal2 via1 via2} }
        metal3 { return {metal3 via2 via3} }
        metal4 { return {metal4 via3 via4} }
        metal5 { return {metal5 via4} }
    }
    return $layer
}

proc leaf {name} {
    global out_dir
    set path $out_dir/$name.mag
    load $name -silent
    select top cell
    set bbox {}
    foreach v [box values] { lappend bbox [expr {$v * 0.005}] }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set scale 0.01
    if {[regexp {\nmagscale (\d+) (\d+)} $text -> numerator denominator]} {
        set scale [expr {0.01 * $numerator / $denominator}]
    }
    set pins [dict create]
    set rects [dict create]
    set layer ""
    foreach line [split $text "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend rects $layer [list [expr {$a * $scale}] [expr {$b * $scale}] [expr {$c * $scale}] [expr {$d * $scale}]]
        } elseif {[regexp {^rlabel (\S+) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) -?\d+ (\S+)$} $line -> label_layer a b c d net]} {
            dict lappend pins $net [list $label_layer [expr {$a * $scale}] [expr {$b * $scale}] [expr {$c * $scale}] [expr {$d * $scale}]]
        }
    }
    set shapes [dict create]
    foreach metal {metal1 metal2 metal3 metal4 metal5} {
        set group {}
        foreach type [layer_group $metal] {
            if {[dict exists $rects $type]} { lappend group {*}[dict get $rects $type] }
        }
        dict set shapes $metal $group
    }
    return [dict create name $name bbox $bbox pins $pins shapes $shapes origin {0 0}]
}

proc place_leaf {info x y} {
    place $info $x $y
    dict set info origin [list $x $y]
    return $info
}

# The metal through a port label's centre, in top-cell um: {layer x1 y1 x2 y2}, where x1 and x2
# are the extent of the connected tiles along the horizontal through the centre, y1 and y2 along
# the vertical
proc walk {rects along at from} {
    set lo $from
    set hi $from
    set changed 1
    while {$changed} {
        set changed 0
        foreach r $rects {
            lassign $r x1 y1 x2 y2
            if {$along eq "x"} {
                if {$at < $y1 || $at > $y2} continue
                set a $x1; set b $x2
            } else {
                if {$at < $x1 || $at > $x2} continue
                set a $y1; set b $y2
            }
            if {$a <= $hi + 1e-6 && $b >= $lo - 1e-6 && ($a < $lo - 1e-6 || $b > $hi + 1e-6)} {
                set lo [expr {min($lo, $a)}]
                set hi [expr {max($hi, $b)}]
                set changed 1
            }
        }
    }
    return [list $lo $hi]
}

proc pin {info net {index 0}} {
    lassign [dict get $info origin] ox oy
    set label [lindex [dict get [dict get $info pins] $net] $index]
    lassign $label layer x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set rects [dict get [dict get $info shapes] $layer]
    lassign [walk $rects x $cy $cx] x1 x2
    lassign [walk $rects y $cx $cy] y1 y2
    return [list $layer [expr {$x1 + $ox}] [expr {$y1 + $oy}] [expr {$x2 + $ox}] [expr {$y2 + $oy}]]
}

proc label_at {info net} {
    lassign [dict get $info origin] ox oy
    lassign [lindex [dict get [dict get $info pins] $net] 0] layer x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0 + $ox}] [expr {($y1 + $y2) / 2.0 + $oy}]]
}

set labels {}
proc port_label {net layer x1 y1 x2 y2} {
    global labels ports
    lappend labels [list $net $layer $x1 $y1 $x2 $y2 [expr {[lsearch $ports $net] + 1}]]
}

# Placement
set core [leaf mixer_core]
set limiter [leaf lo_limiter]
set bias [leaf bias_mirror]

load $top_cell -silent
set core [place_leaf $core 0 0]
lassign [dict get $core bbox] core_x1 core_y1 core_x2 core_y2
lassign [dict get $limiter bbox] lim_x1 lim_y1 lim_x2 lim_y2
set limiter_top [expr {$core_y1 - $gap}]
set limiter [place_leaf $limiter 0 [expr {$limiter_top - $lim_y2}]]
set lim_y0 [expr {$limiter_top - $lim_y2}]

# Core trunks reached on m4 from the east, each at its own height
proc core_trunk {net} {
    global core
    lassign [pin $core $net] layer x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] $y1 $y2]
}

# Channel of vertical m3 tracks between the core and the bias block
set channel_nets {VBT VRFCM VBL VLOCM VREF CLAMP_B}
set channel_x0 [expr {max($core_x2, $lim_x2) + 1.0}]
set track_x [dict create]
set k 0
foreach net $channel_nets {
    dict set track_x $net [expr {$channel_x0 + $track_w / 2 + $k * $track_pitch}]
    incr k
}
set bias_x [snap_um [expr {$channel_x0 + [llength $channel_nets] * $track_pitch + 1.5}]]
# The bias block sits as high as the enable row above it allows: the row's lines to the core's
# EN and EN_B must land under the top of those trunks
set row_lines 6
set enable_top [expr {min([lindex [core_trunk EN] 2], [lindex [core_trunk EN_B] 2]) - 0.5}]
lassign [dict get $bias bbox] bias_x1 bias_y1 bias_x2 bias_y2
set bias_y [expr {floor($enable_top - (1.6 + 2.72 + 0.8 + $row_lines * $track_pitch) - $bias_y2)}]
set bias [place_leaf $bias $bias_x $bias_y]
lassign [dict get $bias bbox] bias_x1 bias_y1 bias_x2 bias_y2
set bias_top [expr {$bias_y + $bias_y2}]
set bias_east [expr {$bias_x + $bias_x2}]

# Track spans, drawn at the end
set track_span [dict create]
proc track_pin {net y} {
    global track_span
    dict lappend track_span $net $y
}

# A horizontal m4 line from a channel track to x at y, with via3 onto the track
proc to_track {net x y {via_at_end 1}} {
    global track_x line_w
    set tx [dict get $track_x $net]
    hline m4 [expr {min($x, $tx) - 0.26}] [expr {max($x, $tx) + 0.26}] $y $line_w
    via3 $tx $y
    if {$via_at_end} { via3 $x $y }
    track_pin $net $y
}

# LO: straight m4 lines from the limiter's output plates to the quad-gate trunks
set lo_y [expr {[lindex [core_trunk LOP_I] 1] + 0.36}]
foreach net {LOP_I LON_I} {
    lassign [pin $limiter $net] layer x1 y1 x2 y2
    lassign [label_at $limiter $net] px
    set tx [lindex [core_trunk $net] 0]
    set jog [expr {$limiter_top + 1.0}]
    vline m4 $px [expr {$y2 - 0.5}] [expr {$jog + $lo_w/2}] $lo_w
    hline m4 [expr {min($px, $tx) - $lo_w/2}] [expr {max($px, $tx) + $lo_w/2}] $jog $lo_w
    vline m4 $tx [expr {$jog - $lo_w/2}] [expr {$lo_y + 0.26}] $lo_w
    via3 $tx $lo_y
    port_label $net m4 [expr {$tx - 0.2}] [expr {$jog + 1.0}] [expr {$tx + 0.2}] [expr {$jog + 1.4}]
}

# RF: the pair on m5 up the limiter's central column, out to the RF trunks at the bottom of their span
set rf_y [expr {max([lindex [core_trunk RFP] 1], [lindex [core_trunk RFN] 1]) + 0.8}]
set cell_bottom [expr {min($lim_y0 + $lim_y1, $core_y1)}]
foreach net {RFP RFN} side {-1 1} {
    set x [expr {$side * $rf_x}]
    set tx [lindex [core_trunk $net] 0]
    vline m5 $x $cell_bottom [expr {$rf_y + $rf_w/2}] $rf_w
    hline m5 [expr {min($x, $tx) - $rf_w/2}] [expr {max($x, $tx) + $rf_w/2}] $rf_y $rf_w
    via3 $tx $rf_y
    via4 $tx $rf_y
    port_label $net m5 [expr {$x - 0.4}] $cell_bottom [expr {$x + 0.4}] [expr {$cell_bottom + 0.8}]
}

# LO inputs: the limiter's own input plates at the south edge
foreach net {LOP LON} {
    lassign [label_at $limiter $net] x y
    port_label $net m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# RF gate bias: a 10 kohm resistor each side, across the gap, from VRFCM at its outer head to its
# RF line at the inner one
set rbias [device_cell sky130_fd_pr__res_high_po_0p35 [dict create l 9 guard 0]]
set res_y [expr {$core_y1 - $gap_res}]
set vbt_y [expr {$core_y1 - $gap_vbt}]
set vrfcm_y [expr {$core_y1 - $gap_vrfcm}]
lassign [dict get $rbias bbox] rb_x1 rb_y1 rb_x2 rb_y2
set res_len [expr {$rb_y2 - $rb_y1}]
set head [lindex [lsort -real -index 3 [dict get $rbias m1]] end]
set head_in [expr {$rb_y2 - [lindex $head 3]}]
set head_len [expr {[lindex $head 3] - [lindex $head 1]}]
set inner_x 3.0
foreach net {RFP RFN} side {-1 1} {
    # Rotated to lie along x, with its inner head centred at side * inner_x
    set near [expr {$inner_x - $head_in - $head_len / 2.0}]
    set x1 [snap_um [expr {$side > 0 ? $near : -($near + $res_len)}]]
    load $top_cell -silent
    box values ${x1}um [snap_um [expr {$res_y - ($rb_x2 - $rb_x1) / 2.0}]]um ${x1}um [snap_um [expr {$res_y - ($rb_x2 - $rb_x1) / 2.0}]]um
    getcell [dict get $rbias name] 90
    set inner [expr {$side * $inner_x}]
    set outer [expr {$side * ($inner_x + $res_len - 2 * $head_in - $head_len)}]
    via1 $inner $res_y
    hline m2 [expr {min($inner, $side * $rf_x) - 0.25}] [expr {max($inner, $side * $rf_x) + 0.25}] $res_y 0.5
    stack [expr {$side * $rf_x}] $res_y 2 5
    via1 $outer $res_y
    vline m2 $outer [expr {$vrfcm_y - 0.25}] [expr {$res_y + 0.16}] 0.32
    via2 $outer $vrfcm_y
    if {$side < 0} { set vrfcm_west $outer }
}

# Gap lines on m3, under the LO lines, to their channel tracks
hline m3 [expr {$vrfcm_west - 0.3}] [dict get $track_x VRFCM] $vrfcm_y $line_w
track_pin VRFCM $vrfcm_y
lassign [core_trunk VBT] vbt_x vbt_y1 vbt_y2
hline m3 [expr {$vbt_x - 0.5}] [dict get $track_x VBT] $vbt_y $line_w
vline m3 $vbt_x [expr {$vbt_y - $line_w/2}] [expr {$vbt_y1 + 0.5}] 1.0
track_pin VBT $vbt_y

# Bias lines: the bias block's trunks at its west edge, reached on m4
proc bias_trunk {net} {
    global bias
    lassign [pin $bias $net] layer x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] $y1 $y2]
}

# Lines straight across to the core where both trunks share a height, the lowest one clear of the
# VDD via fields under the core's load rows
foreach net {VBP VBN} {
    lassign [bias_trunk $net] bx by1 by2
    lassign [core_trunk $net] cx cy1 cy2
    set y [snap_um [expr {max(max($by1, $cy1) + 0.5, [lindex $load_strap 3] + 0.9)}]]
    if {$y > min($by2, $cy2) - 0.4} { error "$net: the bias block and the core share no height" }
    hline m4 [expr {$cx - 0.26}] [expr {$bx + 0.26}] $y $line_w
    via3 $cx $y
    via3 $bx $y
    lappend labels [list $net m4 [expr {$cx + 1.0}] [expr {$y - 0.2}] [expr {$cx + 1.4}] [expr {$y + 0.2}] 0]
}

# Bias lines through the channel
set base -1e9
foreach net {VBT VRFCM VBL VLOCM} { set base [expr {max($base, [lindex [bias_trunk $net] 1] + 0.5)}] }
set k 0
foreach net {VBT VRFCM VBL VLOCM} {
    lassign [bias_trunk $net] bx by1 by2
    to_track $net $bx [snap_um [expr {$base + $k * $track_pitch}]]
    incr k
}
lassign [bias_trunk VREF] bx by1 by2
to_track VREF $bx [expr {$by2 - 0.9}]

# Limiter bias and enables at its east edge
foreach net {VBL VLOCM} {
    lassign [pin $limiter $net] layer x1 y1 x2 y2
    lassign [label_at $limiter $net] lx y
    to_track $net [expr {$x2 - 0.3}] $y [expr {$layer eq "metal3"}]
}

# VCMFB and VSTEER joined on m4 inside the core, above the VBN line
lassign [core_trunk VCMFB] x1 y1
lassign [core_trunk VSTEER] x2 y2
set y [snap_um [expr {max($y1, $y2) + 1.7}]]
hline m4 [expr {$x1 - 0.26}] [expr {$x2 + 0.26}] $y $line_w
via3 $x1 $y
via3 $x2 $y
lappend labels [list VCMFB m4 [expr {$x1 + 2.0}] [expr {$y - 0.2}] [expr {$x1 + 2.4}] [expr {$y + 0.2}] 0]

# IF: m5 lines from the top of the IF trunks to the north edge
set if_y [snap_um [expr {min([lindex [core_trunk IFP] 2], [lindex [core_trunk IFN] 2]) - 0.42}]]
set cell_top $core_y2
foreach net {IFP IFN} side {-1 1} {
    lassign [core_trunk $net] tx
    set x [expr {$side * $if_x}]
    via3 $tx $if_y
    hline m4 [expr {min($tx, $x) - 0.26}] [expr {max($tx, $x) + 0.26}] $if_y 0.52
    via4 $x $if_y
    vline m5 $x [expr {$if_y - 0.8}] $cell_top $rf_w
    port_label $net m5 [expr {$x - 0.4}] [expr {$cell_top - 0.8}] [expr {$x + 0.4}] $cell_top
}

# Enable inverters: kit cells in short rows between kit tap cells, each pair an inverter and the
# buffer of its output. A cell's A and Y pins sit on local interconnect at these x offsets.
set kit_inverters [dict create \
    sky130_fd_sc_hd__inv_1 [dict create name sky130_fd_sc_hd__inv_1 bbox {0 0 1.38 2.72} a 0.485 y 0.935] \
    sky130_fd_sc_hd__inv_4 [dict create name sky130_fd_sc_hd__inv_4 bbox {0 0 2.30 2.72} a 0.69 y 2.07]]
set inv_cell [dict get $kit_inverters sky130_fd_sc_hd__inv_1]
set tap_cell [dict create name sky130_fd_sc_hd__tapvpwrvgnd_1 bbox {0 0 0.46 2.72}]

# Kit cells are placed after the flattening, so that they keep their own layout and marker layers
set kit_cells {}
proc place_kit {info x y} {
    global kit_cells
    lappend kit_cells [list [dict get $info name] $x $y]
}

# A row of pairs from (x, y), one pair for each buffer cell named; per pair the input, the inner net
# and the output, as m2 pads on via1
proc inverter_row {x y buffers} {
    global inv_cell tap_cell kit_inverters
    set pairs {}
    set cx $x
    foreach buffer $buffers {
        set buffer_cell [dict get $kit_inverters $buffer]
        place_kit $tap_cell $cx $y
        set cx [expr {$cx + 0.46}]
        place_kit $inv_cell $cx $y
        set bx [expr {$cx + [lindex [dict get $inv_cell bbox] 2]}]
        place_kit $buffer_cell $bx $y
        set a1 [expr {$cx + [dict get $inv_cell a]}]
        set y1 [expr {$cx + [dict get $inv_cell y]}]
        set a2 [expr {$bx + [dict get $buffer_cell a]}]
        set y2 [expr {$bx + [dict get $buffer_cell y]}]
        set py [expr {$y + 1.195}]
        foreach px [list $a1 $y1 $a2 $y2] {
            rect viali [expr {$px - 0.085}] [expr {$py - 0.085}] [expr {$px + 0.085}] [expr {$py + 0.085}]
        }
        rect m1 [expr {$y1 - 0.145}] [expr {$py - 0.145}] [expr {$a2 + 0.145}] [expr {$py + 0.145}]
        set mid [expr {$cx + 1.42}]
        via1 $a1 $py
        via1 $mid $py
        via1 $y2 $py
        lappend pairs [list $a1 $mid $y2]
        set cx [expr {$bx + [lindex [dict get $buffer_cell bbox] 2]}]
    }
    place_kit $tap_cell $cx $y
    return [dict create pairs $pairs y $y x1 $x x2 [expr {$cx + 0.46}]]
}

# An m2 stub from a row pin to height y, then up to m4
proc stub {x y_from y_to} {
    vline m2 $x [expr {min($y_from, $y_to) - 0.16}] [expr {max($y_from, $y_to) + 0.16}] 0.32
    via2 $x $y_to
    via3 $x $y_to
}

# Bias and IF pairs above the bias block, on its supply straps
set cell_east [expr {$bias_east + 3.0}]
set row_y [expr {$bias_top + 1.6}]
set row [inverter_row $bias_x $row_y {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__inv_1}]
lassign [lindex [dict get $row pairs] 0] bias_a bias_mid bias_out
lassign [lindex [dict get $row pairs] 1] if_a if_mid if_out
set pin_y [expr {$row_y + 1.195}]

# Heights of the row's m4 lines above it, one a line, clear of the CLAMP pad's own height
lassign [core_trunk CLAMP] clamp_x clamp_y1 clamp_y2
set clamp_y [expr {($clamp_y1 + $clamp_y2) / 2.0}]
set row_heights {}
set y [expr {$row_y + 2.72 + 0.8}]
while {[llength $row_heights] < 5} {
    if {abs($y - $clamp_y) >= $track_pitch - 0.01} { lappend row_heights [snap_um $y] }
    set y [expr {$y + $track_pitch}]
}
lassign $row_heights on_y off_y clampb_line_y bias_en_y if_en_y
if {$on_y > $enable_top || $off_y > $enable_top || $clamp_y < $row_y + 3.5} { error "enable row lines out of the trunks' reach" }

# BIAS_ON to the core's EN and the bias block's EN; BIAS_OFF to both EN_B
lassign [core_trunk EN] en_x
lassign [pin $bias EN] layer x1 y1 x2 en_top
set bias_en_x [expr {($x1 + $x2) / 2.0}]
stub $bias_out $pin_y $on_y
hline m4 [expr {$en_x - 0.26}] [expr {$bias_en_x + 0.26}] $on_y $line_w
via3 $en_x $on_y
via3 $bias_en_x $on_y
vline m3 $bias_en_x [expr {$en_top - 0.5}] [expr {$on_y + 0.26}] 0.8
lappend labels [list BIAS_ON m4 [expr {$en_x + 2.0}] [expr {$on_y - 0.2}] [expr {$en_x + 2.4}] [expr {$on_y + 0.2}] 0]

lassign [core_trunk EN_B] enb_x
lassign [pin $bias EN_B] layer x1 enb_y1 enb_x2 enb_y2
set enb_y [expr {($enb_y1 + $enb_y2) / 2.0}]
set east_x [expr {$bias_east + 1.1}]
stub $bias_mid $pin_y $off_y
hline m4 [expr {$enb_x - 0.26}] [expr {$east_x + 0.26}] $off_y $line_w
via3 $enb_x $off_y
via3 $east_x $off_y
vline m3 $east_x [expr {$enb_y - 0.25}] [expr {$off_y + 0.26}] $line_w
hline m3 [expr {$enb_x2 - 0.4}] $east_x $enb_y $line_w
lappend labels [list BIAS_OFF m4 [expr {$enb_x + 2.0}] [expr {$off_y - 0.2}] [expr {$enb_x + 2.4}] [expr {$off_y + 0.2}] 0]

# CLAMP straight to its pad; CLAMP_B down the channel to its own
stub $if_mid $pin_y $clamp_y
hline m4 [expr {$clamp_x - 0.26}] [expr {$if_mid + 0.26}] $clamp_y $line_w
via3 $clamp_x $clamp_y
lappend labels [list CLAMP m4 [expr {$clamp_x + 2.0}] [expr {$clamp_y - 0.2}] [expr {$clamp_x + 2.4}] [expr {$clamp_y + 0.2}] 0]
lassign [core_trunk CLAMP_B] clampb_x clampb_y1 clampb_y2
set clampb_y [expr {($clampb_y1 + $clampb_y2) / 2.0}]
stub $if_out $pin_y $clampb_line_y
to_track CLAMP_B $if_out $clampb_line_y 0
to_track CLAMP_B $clampb_x $clampb_y
lappend labels [list CLAMP_B m4 [expr {$clampb_x + 2.0}] [expr {$clampb_y - 0.2}] [expr {$clampb_x + 2.4}] [expr {$clampb_y + 0.2}] 0]

# VREF to the core over the row's lines
lassign [core_trunk VREF] cx cy1 cy2
set vref_y [snap_um [expr {max($if_en_y, $clamp_y) + $track_pitch}]]
if {$vref_y < $cy1 + 0.4 || $vref_y > $cy2 - 0.4} { error "VREF line out of its trunk's reach" }
to_track VREF $cx $vref_y

# Enables from the east edge
stub $bias_a $pin_y $bias_en_y
hline m4 [expr {$bias_a - 0.26}] $cell_east $bias_en_y $line_w
port_label BIAS_EN m4 [expr {$cell_east - 0.8}] [expr {$bias_en_y - 0.2}] $cell_east [expr {$bias_en_y + 0.2}]
stub $if_a $pin_y $if_en_y
hline m4 [expr {$if_a - 0.26}] $cell_east $if_en_y $line_w
port_label IF_EN m4 [expr {$cell_east - 0.8}] [expr {$if_en_y - 0.2}] $cell_east [expr {$if_en_y + 0.2}]

# Row supplies from the tops of the bias block's straps: VGND in the first tap cell, VPWR in the
# second, each over its own strap
lassign [pin $bias VSS] layer vss_x1 y1 vss_x2 vss_top
lassign [pin $bias VDD] layer vdd_x1 y1 vdd_x2 vdd_top
if {$vss_x1 > $bias_x + 0.06 || $vdd_x1 > $bias_x + 3.28 || $vdd_x2 < $bias_x + 3.62} { error "bias block straps moved from under the row's taps" }
rect m3 $vss_x1 [expr {$vss_top - 0.5}] $vss_x2 [expr {$row_y + 0.3}]
rect m3 $vdd_x1 [expr {$vdd_top - 0.5}] $vdd_x2 [expr {$row_y + 2.9}]
foreach {x y} [list [expr {$bias_x + 0.23}] $row_y [expr {$bias_x + 3.45}] [expr {$row_y + 2.72}]] {
    via_area 1 [expr {$x - 0.17}] [expr {$y - 0.13}] [expr {$x + 0.17}] [expr {$y + 0.13}]
    via_area 2 [expr {$x - 0.17}] [expr {$y - 0.2}] [expr {$x + 0.17}] [expr {$y + 0.2}]
}

# IREF to the east edge
lassign [bias_trunk IREF] iref_x iref_y1 iref_y2
set iref_y [snap_um [expr {($iref_y1 + $iref_y2) / 2.0}]]
hline m4 [expr {$iref_x - 0.26}] $cell_east $iref_y $line_w
via3 $iref_x $iref_y
port_label IREF m4 [expr {$cell_east - 0.8}] [expr {$iref_y - 0.2}] $cell_east [expr {$iref_y + 0.2}]

# LO pair beside the limiter's enables, under the bias block. Its buffer is an inv_4, because it
# drives the limiter's 80 um enable switch: an inv_1 there turns the switch on about a nanosecond
# after the dump pair is off, and the tail's charge then kicks the quad gates' common mode.
lassign [pin $limiter EN] en_layer x1 y1 lim_en_x2 y2
lassign [label_at $limiter EN] lx lim_en_y
lassign [pin $limiter EN_B] enb_layer x1 y1 lim_enb_x2 y2
lassign [label_at $limiter EN_B] lx lim_enb_y
set lo_row_y [snap_um [expr {($lim_en_y + $lim_enb_y) / 2.0 - 1.36}]]
set lo_row [inverter_row $bias_x $lo_row_y {sky130_fd_sc_hd__inv_4}]
lassign [lindex [dict get $lo_row pairs] 0] lo_a lo_mid lo_out
set lo_pin_y [expr {$lo_row_y + 1.195}]
stub $lo_out $lo_pin_y $lim_en_y
hline m4 [expr {$lim_en_x2 - 0.3}] [expr {$lo_out + 0.26}] $lim_en_y $line_w
if {$en_layer eq "metal3"} { via3 [expr {$lim_en_x2 - 0.3}] $lim_en_y }
lappend labels [list LO_ON m4 [expr {$lo_out - 2.4}] [expr {$lim_en_y - 0.2}] [expr {$lo_out - 2.0}] [expr {$lim_en_y + 0.2}] 0]
stub $lo_mid $lo_pin_y $lim_enb_y
hline m4 [expr {$lim_enb_x2 - 0.3}] [expr {$lo_mid + 0.26}] $lim_enb_y $line_w
if {$enb_layer eq "metal3"} { via3 [expr {$lim_enb_x2 - 0.3}] $lim_enb_y }
lappend labels [list LO_OFF m4 [expr {$lo_mid - 2.4}] [expr {$lim_enb_y - 0.2}] [expr {$lo_mid - 2.0}] [expr {$lim_enb_y + 0.2}] 0]
set lo_en_y [expr {$lo_row_y - 1.5}]
stub $lo_a $lo_pin_y $lo_en_y
hline m4 [expr {$lo_a - 0.26}] $cell_east $lo_en_y $line_w
port_label LO_EN m4 [expr {$cell_east - 0.8}] [expr {$lo_en_y - 0.2}] $cell_east [expr {$lo_en_y + 0.2}]

# LO row supplies: VGND dropped below the row to a stack under the VSS strap, VPWR carried east
# along its rail to one under the VDD strap
set gnd_x [expr {$bias_x + 0.23}]
via1 $gnd_x $lo_row_y
vline m2 [expr {$gnd_x - 0.03}] [expr {$lo_row_y - 3.2}] $lo_row_y 0.32
stack [expr {$bias_x + 0.1}] [expr {$lo_row_y - 2.95}] 2 5
set pwr_x [expr {[dict get $lo_row x2] + 1.3}]
rect m1 [expr {[dict get $lo_row x2] - 0.2}] [expr {$lo_row_y + 2.48}] [expr {$pwr_x + 0.2}] [expr {$lo_row_y + 2.96}]
stack $pwr_x [expr {$lo_row_y + 2.72}] 1 5

# Supplies
# VSS leaves the tail ring's side straps on m3 (west to the core's own riser, east to a via field)
# and runs on an m5 plate to the VSS strap; VDD reaches the load rings' wide straps through via
# stacks under an m5 plate across the core. Both straps run down to the limiter.
lassign $tail_strap tail_in tail_out tail_y1 tail_y2
lassign $load_strap load_in load_out load_y1 load_y2
set vdd_plate [list -44.0 [expr {[lindex $load_bottom 0] - 1.85}] 0 [expr {$load_y2 + 1.1}]]
set vss_main [list [expr {$vss_x1 - 5.0}] $cell_bottom [expr {$vss_x1 + 1.3}] [expr {[lindex $vdd_plate 1] - 3.1}]]
set vdd_main [list [expr {$vss_x1 + 2.9}] $cell_bottom [expr {$vss_x1 + 9.0}] [lindex $vdd_plate 3]]
lset vdd_plate 2 [lindex $vdd_main 2]
rect m5 {*}$vss_main
rect m5 {*}$vdd_main

foreach side {-1 1} {
    set inner [expr {$side * $tail_in}]
    set outer [expr {$side * $tail_out}]
    stack_area [expr {min($inner, $outer)}] $tail_y1 [expr {max($inner, $outer)}] $tail_y2 1 3
}
rect m3 $vss_riser [expr {$tail_y1 - 0.15}] [expr {-$tail_in + 0.05}] [expr {$tail_y2 + 0.15}]
rect m3 [expr {$tail_in - 0.05}] [expr {$tail_y1 - 0.15}] $core_x2 [expr {$tail_y2 + 0.15}]
stack_area [expr {$tail_out + 1.4}] [expr {$tail_y1 + 0.2}] [expr {$core_x2 - 1.5}] [expr {$tail_y2 - 0.2}] 3 5
rect m5 [expr {$tail_out + 1.28}] [expr {$tail_y1 - 0.15}] [lindex $vss_main 0] [expr {$tail_y2 + 0.15}]

foreach side {-1 1} {
    set inner [expr {$side * $load_in}]
    set outer [expr {$side * $load_out}]
    stack_area [expr {min($inner, $outer)}] $load_y1 [expr {max($inner, $outer)}] $load_y2 1 5
}
foreach x {-30 -22 -6 0 6 22 30} {
    stack_area [expr {$x - 2.0}] [lindex $load_bottom 0] [expr {$x + 2.0}] [lindex $load_bottom 1] 1 5
}
rect m5 {*}$vdd_plate

# Bias block straps under the plates
via_area 3 [expr {$vss_x1 + 0.1}] [expr {$bias_y + 1.0}] [expr {$vss_x2 - 0.1}] [expr {$bias_y + 9.0}]
via_area 4 [expr {$vss_x1 - 1.0}] [expr {$bias_y + 1.0}] [expr {$vss_x1 + 1.18}] [expr {$bias_y + 9.0}]
stack_area [expr {$vdd_x1 + 0.1}] [expr {$load_y1 - 3.9}] [expr {$vdd_x2 - 0.1}] [expr {$load_y2 - 0.4}] 3 5

# Limiter straps, bridged on m4 to the main straps in the widest band along each strap that no m4
# of the limiter or of the LO row crosses
proc bridge {net} {
    global limiter vss_main vdd_main lo_row_y
    lassign [pin $limiter $net] layer x1 sy1 x2 sy2
    set main [expr {$net eq "VSS" ? $vss_main : $vdd_main}]
    set blocked [list [list [expr {$lo_row_y - 4.0}] [expr {$lo_row_y + 4.0}]]]
    lassign [dict get $limiter origin] ox oy
    foreach r [dict get [dict get $limiter shapes] metal4] {
        lassign $r rx1 ry1 rx2 ry2
        if {$rx2 + $ox > $x1 - 0.4} { lappend blocked [list [expr {$ry1 + $oy - 0.5}] [expr {$ry2 + $oy + 0.5}]] }
    }
    set best {}
    set lo [expr {$sy1 + 0.2}]
    foreach b [lsort -real -index 0 $blocked] {
        lassign $b b1 b2
        if {$b1 > $lo && ($best eq "" || $b1 - $lo > [lindex $best 1] - [lindex $best 0])} {
            set best [list $lo [expr {min($b1, $sy2 - 0.2)}]]
        }
        set lo [expr {max($lo, $b2)}]
    }
    if {$sy2 - 0.2 - $lo > 0 && ($best eq "" || $sy2 - 0.2 - $lo > [lindex $best 1] - [lindex $best 0])} {
        set best [list $lo [expr {$sy2 - 0.2}]]
    }
    lassign $best y1 y2
    if {$best eq "" || $y2 - $y1 < 1.6} { error "no free band to bridge the limiter's $net strap" }
    via_area 3 [expr {$x1 + 0.1}] $y1 [expr {$x2 - 0.1}] $y2
    rect m4 $x1 [expr {$y1 - 0.06}] [expr {[lindex $main 2] - 0.1}] [expr {$y2 + 0.06}]
    via_area 4 [expr {[lindex $main 0] + 0.2}] $y1 [expr {[lindex $main 2] - 0.2}] $y2
}
bridge VSS
bridge VDD

port_label VSS m5 {*}$vss_main
port_label VDD m5 {*}$vdd_main

# Channel tracks
dict for {net ys} $track_span {
    set x [dict get $track_x $net]
    vline m3 $x [expr {[tcl::mathfunc::min {*}$ys] - 0.26}] [expr {[tcl::mathfunc::max {*}$ys] + 0.26}] $track_w
}

# Inner nets named as in the schematic
foreach net {VBT VRFCM VBL VLOCM VREF} {
    set x [dict get $track_x $net]
    set ys [dict get $track_span $net]
    set y [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0}]
    lappend labels [list $net m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] 0]
}

# One flat cell with the kit cells placed whole, then its labels
load $top_cell -silent
select top cell
flatten -nolabels mixer_analog
load mixer_analog -silent
foreach entry $kit_cells {
    lassign $entry name x y
    box values [snap_um $x]um [snap_um $y]um [snap_um $x]um [snap_um $y]um
    getcell $name
}
# Ports in their schematic order, then the inner nets
set port_labels [lsort -integer -index 6 [lsearch -all -inline -not -index 6 $labels 0]]
foreach entry [concat $port_labels [lsearch -all -inline -index 6 $labels 0]] { text_label {*}$entry }
select top cell
puts "mixer_analog bbox [box values]"
puts "placed: limiter origin (0, $lim_y0), bias block origin ($bias_x, $bias_y), enable rows at $row_y and $lo_row_y"
save_cell mixer_analog
quit -noprompt
