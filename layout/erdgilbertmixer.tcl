# Macro top: mixer_analog with the routed wake-up sequencer in its free north-east corner
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/erdgilbertmixer.tcl

set out_dir build/layout
set device_dir $out_dir/devices/erdgilbertmixer
set top_cell erdgilbertmixer
source layout/draw.tcl
addpath $out_dir

# Both cells are drawn afresh: load would read an earlier run's copy from out_dir
file delete $out_dir/erdgilbertmixer.mag $out_dir/wake_sequencer.mag $out_dir/erdgilbertmixer.lef
set bbox_script [file normalize layout/gds_bbox.py]
set analog_gds [file normalize $out_dir/mixer_analog.gds]

set ports {VDD VSS RFP RFN LOP LON IFP IFN IREF PD CLK READY}
set inputs {RFP RFN LOP LON IREF PD CLK}
set outputs {IFP IFN READY}

set flow_results build/flow/orfs/results/sky130hd/wake_sequencer/base
set block_def $flow_results/6_final.def
set pin_constraints flow/pins.tcl
set kit_library $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd

# Block pins as the IO constraints place them: name -> {layer x y}
proc constrained_pins {path} {
    set pins [dict create]
    set handle [open $path]
    foreach line [split [read $handle] "\n"] {
        if {![regexp {^\s*place_pin\s} $line]} continue
        if {![regexp {\-pin_name\s+(\S+)} $line -> name] || ![regexp {\-layer\s+(\S+)} $line -> layer] ||
            ![regexp {\-location\s+\{\s*(\S+)\s+(\S+)\s*\}} $line -> x y]} {
            close $handle
            error "$path: cannot read: $line"
        }
        dict set pins $name [list $layer $x $y]
    }
    close $handle
    return $pins
}

# Die and pins of a DEF, in um: pins -> name -> {special {layer x1 y1 x2 y2} ...}
proc def_pins {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp {UNITS DISTANCE MICRONS (\d+)} $text -> dbu] ||
        ![regexp {DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)} $text -> dx1 dy1 dx2 dy2] ||
        ![regexp {\nPINS \d+ ;(.*?)\nEND PINS} $text -> section]} {
        error "$path: no units, die area or pins"
    }
    set um [expr {1.0 / $dbu}]
    set pins [dict create]
    foreach entry [split $section ";"] {
        if {![regexp {^\s*-\s+(\S+)} $entry -> name]} continue
        if {![regexp {\+ (?:FIXED|PLACED) \( (-?\d+) (-?\d+) \) (\S+)} $entry -> px py orient]} {
            error "$path: pin $name is not placed"
        }
        if {$orient ne "N"} { error "$path: pin $name has orientation $orient" }
        set shapes {}
        foreach {- layer a b c d} [regexp -all -inline {\+ LAYER (\S+) \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)} $entry] {
            lappend shapes [list $layer [expr {($px + $a) * $um}] [expr {($py + $b) * $um}] \
                [expr {($px + $c) * $um}] [expr {($py + $d) * $um}]]
        }
        dict set pins $name [list [string match {*+ SPECIAL*} $entry] {*}$shapes]
    }
    return [dict create die [list [expr {$dx1 * $um}] [expr {$dy1 * $um}] [expr {$dx2 * $um}] [expr {$dy2 * $um}]] pins $pins]
}

# Every signal pin must sit on the die edge exactly where its constraint puts it, centred there
proc check_pins {block constraints} {
    lassign [dict get $block die] die_x1 die_y1 die_x2 die_y2
    set signals {}
    dict for {name pin} [dict get $block pins] {
        set shapes [lassign $pin special]
        if {$special} continue
        lappend signals $name
        if {![dict exists $constraints $name]} { error "block pin $name has no IO constraint" }
        lassign [dict get $constraints $name] layer x y
        lassign [lindex $shapes 0] pin_layer x1 y1 x2 y2
        set centre_x [expr {($x1 + $x2) / 2.0}]
        set centre_y [expr {($y1 + $y2) / 2.0}]
        if {abs($x - $die_x1) < 1e-3 || abs($x - $die_x2) < 1e-3} {
            set off [expr {abs($y - $centre_y) > 1e-3 || $x < $x1 - 1e-3 || $x > $x2 + 1e-3}]
        } elseif {abs($y - $die_y1) < 1e-3 || abs($y - $die_y2) < 1e-3} {
            set off [expr {abs($x - $centre_x) > 1e-3 || $y < $y1 - 1e-3 || $y > $y2 + 1e-3}]
        } else {
            error "the IO constraint of $name ($x, $y) is not on the die edge"
        }
        if {$off || $pin_layer ne $layer || [llength $shapes] != 1} {
            set found [lmap shape $shapes { format "%s %.3f %.3f %.3f %.3f" {*}$shape }]
            error "block pin $name is at {$found}, not on $layer at ($x, $y) as the IO constraints put it"
        }
    }
    foreach name [dict keys $constraints] {
        if {$name ni $signals} { error "IO constraint for $name, which the block does not have" }
    }
}

set block [def_pins $block_def]
check_pins $block [constrained_pins $pin_constraints]
lassign [dict get $block die] - - die_w die_h

# The routed block, with the kit's own cell layouts in place of the flow's abstracts
lef read $kit_library/techlef/sky130_fd_sc_hd__nom.tlef
addpath $kit_library/mag
load wake_sequencer -silent
def read $block_def
select top cell
save $out_dir/wake_sequencer

# Port labels of the analog level, in its own um: name -> {layer x1 y1 x2 y2}
proc port_labels {path} {
    set labels [dict create]
    set handle [open $path]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^rlabel (\S+) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) -?\d+ (\S+)$} $line -> layer a b c d net]} {
            set last [list $net [list $layer [expr {$a * 0.005}] [expr {$b * 0.005}] [expr {$c * 0.005}] [expr {$d * 0.005}]]]
        } elseif {[regexp {^port } $line] && [info exists last]} {
            dict set labels {*}$last
        }
    }
    close $handle
    return $labels
}

proc bbox_of {name} {
    load $name -silent
    select top cell
    set bbox {}
    foreach v [box values] { lappend bbox [expr {$v * 0.005}] }
    return $bbox
}

set analog [port_labels $out_dir/mixer_analog.mag]
set analog_box [bbox_of mixer_analog]
lassign $analog_box edge_w edge_s edge_e edge_n

# Placement
# The block's east edge is the macro's, and its top the analog level's north edge
set block_x [snap_um [expr {$edge_e - $die_w}]]
set block_y [snap_um [expr {$edge_n - $die_h}]]
load $top_cell -silent
place [dict create name mixer_analog bbox $analog_box] 0 0
# The block goes by its origin, because Magic keeps the DEF's die as its fixed bounding box
getcell wake_sequencer child 0 0 parent ${block_x}um ${block_y}um

proc block_pin {net} {
    global block block_x block_y
    set shapes [lassign [dict get [dict get $block pins] $net] special]
    lassign [lindex $shapes 0] layer x1 y1 x2 y2
    return [list $layer [expr {$x1 + $block_x}] [expr {$y1 + $block_y}] [expr {$x2 + $block_x}] [expr {$y2 + $block_y}]]
}

proc analog_port {net} { global analog; return [dict get $analog $net] }

proc centre_y {rect} { return [expr {([lindex $rect 2] + [lindex $rect 4]) / 2.0}] }

# Enables
# BIAS_EN and IF_EN drop from the block's south edge onto the ends of their m4 lines
foreach net {BIAS_EN IF_EN} {
    set pin [block_pin $net]
    set x [expr {([lindex $pin 1] + [lindex $pin 3]) / 2.0}]
    set line_y [centre_y [analog_port $net]]
    vline m2 $x [expr {$line_y - 0.25}] [lindex $pin 4] 0.28
    via2 $x $line_y
    via3 $x $line_y
}

# LO_EN runs down the macro's east edge on m3, outside the bias block's m3, to the end of its line
set pin [block_pin LO_EN]
set x [expr {([lindex $pin 1] + [lindex $pin 3]) / 2.0}]
set line_y [centre_y [analog_port LO_EN]]
set turn_y [expr {$block_y - 1.0}]
vline m2 $x [expr {$turn_y - 0.25}] [lindex $pin 4] 0.28
via2 $x $turn_y
vline m3 $x [expr {$line_y - 0.26}] [expr {$turn_y + 0.25}] 0.5
via3 $x $line_y

# Supplies
# The block's lowest met5 strap is VSS and the one above it VDD. VDD's strap from the south edge
# carries on north to the VDD strap's height. VSS cannot pass the analog level's VDD plate, so it
# crosses under the VDD strap on m4 at the south end, where the analog level has no m4, and rises
# on its own m5 strap east of VDD to the lower strap.
lassign [analog_port VSS] - vss_x1 vss_y1 vss_x2 vss_y2
lassign [analog_port VDD] - vdd_x1 vdd_y1 vdd_x2 vdd_y2
set straps [dict create]
foreach net {VDD VSS} {
    set shapes [lsort -real -index 2 [lrange [dict get [dict get $block pins] $net] 1 end]]
    dict set straps $net [lindex $shapes 0]
}
lassign [dict get $straps VSS] layer sx1 vss_strap_y1 sx2 vss_strap_y2
lassign [dict get $straps VDD] layer dx1 vdd_strap_y1 dx2 vdd_strap_y2
if {$vdd_strap_y1 < $vss_strap_y2} { error "the block's lowest met5 strap is not VSS" }
set strap_reach [expr {$block_x + $sx1 + 1.0}]

set riser_x1 [expr {$vdd_x2 + 1.7}]
set riser_x2 [expr {$riser_x1 + 5.0}]
set bridge_y1 [expr {$edge_s + 2.0}]
set bridge_y2 [expr {$edge_s + 30.0}]
rect m4 $vss_x1 $bridge_y1 $riser_x2 $bridge_y2
via_area 4 [expr {$vss_x1 + 0.5}] [expr {$bridge_y1 + 0.5}] [expr {$vss_x2 - 0.5}] [expr {$bridge_y2 - 0.5}]
via_area 4 [expr {$riser_x1 + 0.5}] [expr {$bridge_y1 + 0.5}] [expr {$riser_x2 - 0.5}] [expr {$bridge_y2 - 0.5}]
rect m5 $riser_x1 $bridge_y1 $riser_x2 [expr {$block_y + $vss_strap_y2}]
rect m5 $riser_x1 [expr {$block_y + $vss_strap_y1}] $strap_reach [expr {$block_y + $vss_strap_y2}]

rect m5 $vdd_x1 [expr {$vdd_y2 - 1.0}] $vdd_x2 [expr {$block_y + $vdd_strap_y2}]
rect m5 $vdd_x1 [expr {$block_y + $vdd_strap_y1}] $strap_reach [expr {$block_y + $vdd_strap_y2}]

# Pins
# Each on the macro's edge, on the metal of the analog level's port or the block's pin
set pin_rects [dict create]
foreach net {VDD VSS} {
    lassign [analog_port $net] layer x1 y1 x2 y2
    dict set pin_rects $net [list $layer $x1 $edge_s $x2 [expr {$edge_s + 1.6}]]
}
foreach net {RFP RFN LOP LON IFP IFN IREF} {
    lassign [analog_port $net] layer x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set size [dict get {metal5 1.6 metal4 0.4 metal3 0.8} $layer]
    set depth [expr {max($size, 0.8)}]
    if {abs($cy - $edge_s) < 1.0} {
        set rect [list [expr {$cx - $size/2}] $edge_s [expr {$cx + $size/2}] [expr {$edge_s + $depth}]]
    } elseif {abs($cy - $edge_n) < 1.0} {
        set rect [list [expr {$cx - $size/2}] [expr {$edge_n - $depth}] [expr {$cx + $size/2}] $edge_n]
    } elseif {abs($cx - $edge_e) < 1.0} {
        set rect [list [expr {$edge_e - $depth}] [expr {$cy - $size/2}] $edge_e [expr {$cy + $size/2}]]
    } else {
        error "port $net of mixer_analog is not on its south, north or east edge"
    }
    dict set pin_rects $net [list $layer {*}$rect]
}
foreach net {PD CLK READY} {
    set pin [block_pin $net]
    if {abs([lindex $pin 3] - $edge_e) > 1e-3} { error "block pin $net is not on the macro's east edge" }
    dict set pin_rects $net $pin
}

load $top_cell -silent
set index 0
foreach net $ports {
    lassign [dict get $pin_rects $net] layer x1 y1 x2 y2
    rect $layer $x1 $y1 $x2 $y2
    box values [snap_um $x1]um [snap_um $y1]um [snap_um $x2]um [snap_um $y2]um
    label $net c $layer
    port make [incr index]
    port use [expr {$net eq "VDD" ? "power" : $net eq "VSS" ? "ground" : "signal"}]
    port class [expr {$net in $inputs ? "input" : $net in $outputs ? "output" : "bidirectional"}]
    puts "port $net $layer [snap_um $x1] [snap_um $y1] [snap_um $x2] [snap_um $y2]"
}

select top cell
puts "erdgilbertmixer bbox [box values]"
puts "placed: wake_sequencer origin ($block_x, $block_y), die $die_w x $die_h um"
save_cell erdgilbertmixer

# Abstract: the pins above, everything else an obstruction
# Its boundary is the analog level's GDS extent, because the implants that Magic grows around the west
# edge's poly resistors (the limiter's) on writing GDS reach 0.28 um past the drawn box.
set gds_box [exec $env(PYTHON_EXE) $bbox_script $analog_gds]
# FIXED_BBOX is read in lambda (0.01 um here), not in the internal units that box values gives.
select top cell
set boundary {}
foreach drawn [box values] grown $gds_box side {-1 -1 1 1} {
    set edge [expr {$side < 0 ? min($drawn * 0.005, $grown) : max($drawn * 0.005, $grown)}]
    lappend boundary [expr {round($edge / 0.01)}]
}
property FIXED_BBOX $boundary
puts "erdgilbertmixer boundary $boundary"
lef write erdgilbertmixer -hide -pinonly
set handle [open erdgilbertmixer.lef]
set written [read $handle]
close $handle
lassign $boundary bx1 by1 bx2 by2
if {![regexp {SIZE (\S+) BY (\S+) ;} $written -> lef_w lef_h] ||
        abs($lef_w - ($bx2 - $bx1) * 0.01) > 0.001 || abs($lef_h - ($by2 - $by1) * 0.01) > 0.001} {
    file delete erdgilbertmixer.lef
    error "the LEF's size is not the boundary [expr {($bx2 - $bx1) * 0.01}] x [expr {($by2 - $by1) * 0.01}] um"
}
quit -noprompt
