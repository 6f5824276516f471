# Conversion gain, supply power and the LO at the quad gates from the conversion bench's table
source [file join [file dirname [info script]] measure.tcl]

set table [measure::read_table [file join $env(SIGNOFF_DIR) conversion.txt]]
set time [measure::column $table time]
foreach name {v(ifp) v(ifn) v(rfp) v(rfn) i(vdd) v(xdut.lop_i) v(xdut.lon_i)} {
    set $name [measure::column $table $name]
}
set from 40e-9
set to 60e-9

set if_diff [lmap p ${v(ifp)} n ${v(ifn)} {expr {$p - $n}}]
set rf_diff [lmap p ${v(rfp)} n ${v(rfn)} {expr {$p - $n}}]
set if_amplitude [measure::amplitude $time $if_diff 250e6 $from $to]
set rf_amplitude [measure::amplitude $time $rf_diff 2.45e9 $from $to]
set if_common [lmap p ${v(ifp)} n ${v(ifn)} {expr {($p + $n) / 2.0}}]
set lo_diff [lmap p ${v(xdut.lop_i)} n ${v(xdut.lon_i)} {expr {$p - $n}}]
set supply_ma [expr {-1e3 * [measure::average $time ${i(vdd)} $from $to]}]

puts [format "if_amplitude_mv = %.4f" [expr {1e3 * $if_amplitude}]]
puts [format "rf_amplitude_mv = %.4f" [expr {1e3 * $rf_amplitude}]]
puts [format "gain_db = %.4f" [measure::db20 [expr {$if_amplitude / $rf_amplitude}]]]
puts [format "if_cm_v = %.4f" [measure::average $time $if_common $from $to]]
puts [format "lo_amplitude_v = %.4f" [measure::half_swing $time $lo_diff $from $to]]
puts [format "supply_ma = %.4f" $supply_ma]
puts [format "power_mw = %.4f" [expr {$supply_ma * $env(SIGNOFF_VDD)}]]
