# Tests of scripts/verilog_to_spice.tcl (tclsh tests/sequencer/verilog_to_spice.test)
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join [file dirname [file dirname $here]] scripts verilog_to_spice.tcl]
set work [file join [file dirname [file dirname $here]] build seq tcltest]
file mkdir $work
configure -tmpdir $work

# A two-cell kit: pins out of alphabetical order, a continuation line, and a
# tie cell whose LO output may stay open
makeFile {* kit
.subckt kit__nand2_1 B A VGND VNB
+ VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 Y B n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
.subckt kit__conb_1 VGND VNB VPB VPWR HI LO
XR0 VGND LO sky130_fd_pr__res_generic_po w=0.48 l=0.045
XR1 HI VPWR sky130_fd_pr__res_generic_po w=0.48 l=0.045
.ends
} kit.spice

proc netlist {body} {
    makeFile "module top(A, \\bus.in\[1\] , Y);\n  input A;\n  input \\bus.in\[1\] ;\n  output Y;\n  wire n;\n$body\nendmodule\n" top.v
}

proc convert {args} {
    exec tclsh $::script [file join $::work top.v] [file join $::work kit.spice] {*}$args 2>@1
}

test order-1 {pins follow the kit order, supplies to VDD and VSS} -body {
    netlist {  kit__nand2_1 _1_ (
    .A(A),
    .B(\bus.in[1] ),
    .Y(Y)
  );}
    lrange [split [convert] \n] 1 end
} -result [list ".subckt top A bus_in_1 Y VDD VSS" \
    "X_1_ bus_in_1 A VSS VSS VDD VDD Y kit__nand2_1" ".ends top"]

test order-2 {swapped inputs come out swapped} -body {
    netlist {  kit__nand2_1 _1_ (.A(\bus.in[1] ), .B(A), .Y(Y));}
    lindex [split [convert] \n] 2
} -result "X_1_ A bus_in_1 VSS VSS VDD VDD Y kit__nand2_1"

test supplies-1 {other supply names} -body {
    netlist {  kit__nand2_1 _1_ (.A(A), .B(\bus.in[1] ), .Y(Y));}
    lrange [split [convert VPWR_1 VGND_1] \n] 1 2
} -result [list ".subckt top A bus_in_1 Y VPWR_1 VGND_1" \
    "X_1_ bus_in_1 A VGND_1 VGND_1 VPWR_1 VPWR_1 Y kit__nand2_1"]

test alias-1 {an internal alias takes the port name} -body {
    netlist {  kit__nand2_1 _1_ (.A(A), .B(\bus.in[1] ), .Y(n));
  assign Y = n;}
    lindex [split [convert] \n] 2
} -result "X_1_ bus_in_1 A VSS VSS VDD VDD Y kit__nand2_1"

test tie-1 {an open tie output gets its own node} -body {
    netlist {  kit__conb_1 _2_ (.HI(n));
  kit__nand2_1 _1_ (.A(A), .B(n), .Y(m));
  kit__nand2_1 _3_ (.A(\bus.in[1] ), .B(m), .Y(Y));}
    lrange [split [convert] \n] 2 3
} -result [list "X_2_ VSS VSS VDD VDD n nc__2__LO kit__conb_1" \
    "X_1_ n A VSS VSS VDD VDD m kit__nand2_1"]

test fail-1 {an open input fails} -body {
    netlist {  kit__nand2_1 _1_ (.A(A), .Y(Y));}
    convert
} -returnCodes error -match glob -result {*input B is not connected*}

test fail-2 {a constant on a pin fails} -body {
    netlist {  kit__nand2_1 _1_ (.A(A), .B(1'h1), .Y(Y));}
    convert
} -returnCodes error -match glob -result {*constant*}

test fail-3 {two ports on one net fail} -body {
    netlist {  kit__nand2_1 _1_ (.A(A), .B(A), .Y(Y));
  assign Y = A;}
    convert
} -returnCodes error -match glob -result {*one net*}

test fail-4 {a cell missing from the kit fails} -body {
    netlist {  kit__nor2_1 _1_ (.A(A), .B(A), .Y(Y));}
    convert
} -returnCodes error -match glob -result {*not in*}

test fail-5 {a garbled statement fails} -body {
    netlist {  kit__nand2_1 _1_ .A(A) .B(A) .Y(Y);}
    convert
} -returnCodes error -match glob -result {*cannot read statement*}

test fail-6 {a missing netlist fails} -body {
    exec tclsh $::script [file join $::work absent.v] [file join $::work kit.spice] 2>@1
} -returnCodes error -match glob -result {*cannot read*}

test fail-7 {a port that reaches no cell fails} -body {
    netlist {  kit__nand2_1 _1_ (.A(A), .B(A), .Y(Y));}
    convert
} -returnCodes error -match glob -result {*port bus_in_1 reaches no cell*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
