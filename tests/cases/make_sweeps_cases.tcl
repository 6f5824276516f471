# Writes the sweeps_* case tables: tclsh tests/cases/make_sweeps_cases.tcl tests/cases
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] scripts measure.tcl]
set out [lindex $argv 0]

proc write {out name lines} {
    set stream [open [file join $out $name] w]
    puts $stream [join $lines \n]
    close $stream
}

# Blocker: wanted IF 100 mV alone. Offset -5 crosses 1 dB between -26 and -24 dBm, offset 5 (rows in
# descending level) between -26 and -24 dBm, offset 10 never, offset 25 already at -30 dBm.
write $out sweeps_blocker_reference.txt {
    "wanted_dbm wanted_emf_mv wanted_if_mv"
    "-40.0 6.324555 100.0"
}
write $out sweeps_blocker_sweep.txt {
    "offset_mhz blocker_dbm wanted_if_mv blocker_if_mv"
    "-5 -30.0 100.0 300.0"
    "-5 -28.0 99.0 370.0"
    "-5 -26.0 90.0 450.0"
    "-5 -24.0 80.0 500.0"
    "5 -24.0 50.0 500.0"
    "5 -26.0 95.0 450.0"
    "5 -28.0 99.0 370.0"
    "5 -30.0 100.0 300.0"
    "10 -30.0 100.0 300.0"
    "10 -28.0 99.5 370.0"
    "25 -30.0 80.0 300.0"
    "25 -28.0 70.0 370.0"
}
write $out sweeps_blocker_garbled.txt {
    "offset_mhz blocker_dbm wanted_if_mv blocker_if_mv"
    "-5 -30.0 100.0 300.0"
    "-5 -28.0 9x.0 370.0"
}

# Two tones: EMF-to-IF gains 2 at the low IM3 product and 4 at the high one. Each reading's IM3
# amplitudes are made from the intercepts {level low high}; the worse is 5, 4, 3 and 6 dBm, so g
# is 15, 8, 1 and -2 dB and crosses zero at -6 dBm on 4 dBm. Fundamentals 100 and 200 mV.
set lines {"spacing_mhz tone_dbm fund_low_mv fund_high_mv im3_low_mv im3_high_mv"}
foreach {level low high} {-20.0 5.0 8.0 -14.0 6.0 4.0 -8.0 3.0 3.5 -2.0 6.0 7.0} {
    set im3_low [expr {2.0e3 * [measure::emf_of_dbm [expr {3.0 * $level - 2.0 * $low}]]}]
    set im3_high [expr {4.0e3 * [measure::emf_of_dbm [expr {3.0 * $level - 2.0 * $high}]]}]
    lappend lines [format "10 %.1f 100.0 200.0 %.10g %.10g" $level $im3_low $im3_high]
}
write $out sweeps_two_tone_sweep.txt $lines
write $out sweeps_two_tone_gain.txt {
    "spacing_mhz small_emf_mv im3_low_if_mhz gain_low im3_high_if_mhz gain_high"
    "10 6.324555 190 2.0 220 4.0"
}
