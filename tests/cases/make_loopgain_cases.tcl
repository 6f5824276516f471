# Writes the loopgain_* case tables: tclsh tests/cases/make_loopgain_cases.tcl tests/cases
set out [lindex $argv 0]

proc twopole {f k f1 f2} {
    # k / ((1 + j f/f1)(1 + j f/f2))
    set ar 1.0; set ai [expr {$f/$f1}]
    set br 1.0; set bi [expr {$f/$f2}]
    set dr [expr {$ar*$br - $ai*$bi}]; set di [expr {$ar*$bi + $ai*$br}]
    set m [expr {$dr*$dr + $di*$di}]
    list [expr {$k*$dr/$m}] [expr {-$k*$di/$m}]
}

proc write_pair {out name k f1 f2 a} {
    set tvf [open [file join $out loopgain_${name}_tv.txt] w]
    set tif [open [file join $out loopgain_${name}_ti.txt] w]
    puts $tvf [format " %-15s %-15s %-15s" frequency tv_re tv_im]
    puts $tif [format " %-15s %-15s %-15s" frequency ti_re ti_im]
    for {set n 0} {$n <= 240} {incr n} {
        set f [expr {1e4*pow(10.0, $n/40.0)}]
        lassign [twopole $f $k $f1 $f2] gr gi
        # Tv = G + a, Ti = (G + 1)/a with a real
        puts $tvf [format " %.8e %.8e %.8e " $f [expr {$gr + $a}] $gi]
        puts $tif [format " %.8e %.8e %.8e " $f [expr {($gr + 1.0)/$a}] [expr {$gi/$a}]]
    }
    close $tvf; close $tif
}

write_pair $out twopole 1000.0 1e5 1e8 0.25
write_pair $out wide 250.0 1e5 1e8 0.25

# garbled and short tables
set f [open [file join $out loopgain_garbled_tv.txt] w]
puts $f [format " %-15s %-15s %-15s" frequency tv_re tv_im]
puts $f " 1.00000000e+04 8.00000000e+02 -1.00000000e-01 "
puts $f " 1.05925373e+04 nan -1.05925373e-01 "
puts $f " 1.12201845e+04 7.99000000e+02 -1.12201845e-01 "
close $f
set f [open [file join $out loopgain_nocolumn_tv.txt] w]
puts $f [format " %-15s %-15s" frequency tv_re]
puts $f " 1.00000000e+04 8.00000000e+02 "
puts $f " 1.05925373e+04 7.99000000e+02 "
close $f
