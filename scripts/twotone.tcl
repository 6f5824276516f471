# Two-tone IIP3 with the tone level iterated to 10 dB below the intercept.
# Runs bench/twotone.sp through ngspice with the corner's header and netlist from signoff.
source [file join [file dirname [info script]] measure.tcl]

set root [pwd]
set folder $env(SIGNOFF_DIR)
set template [file join $root bench twotone.sp]
set from 40e-9
set to 60e-9
set max_runs 4
set first_tone_dbm -13.0
set gain_tone_dbm -30.0

# ngspice writes its tables into the run folder
cd $folder

proc simulate {name parameters} {
    global root folder template env
    set stream [open $template r]
    set body [string map [list {$ROOT} $root] [read $stream]]
    close $stream

    # drop the title line; the run deck gets its own
    set body [join [lrange [split $body \n] 1 end] \n]
    set deck [file join $folder $name.sp]
    set stream [open $deck w]
    puts $stream "* $name"
    puts $stream ".include $env(SIGNOFF_HEADER)"
    puts $stream ".include $env(SIGNOFF_NETLIST)"
    puts $stream [string map {".end\n" ""} "$body\n"]
    foreach {key value} $parameters {
        puts $stream ".param $key=$value"
    }
    puts $stream ".end"
    close $stream

    file delete -force [file join $folder twotone.txt]
    set log [file join $folder $name.log]
    if {[catch {exec -ignorestderr ngspice -b $deck >& $log} message]} {
        error "twotone: ngspice failed on $name: $message; see $log"
    }
    set stream [open $log r]
    set text [read $stream]
    close $stream
    if {[regexp -line {^\s*(Error|ERROR|Fatal).*|Timestep too small.*|simulation\(s\) aborted} $text line]} {
        error "twotone: $name: $line"
    }
    set table [measure::read_table [file join $folder twotone.txt]]
    file rename -force [file join $folder twotone.txt] [file join $folder $name.txt]
    return $table
}

proc least_over {table names} {
    global from to
    set time [measure::column $table time]
    set least {}
    foreach name $names {
        lassign [measure::window $time [measure::column $table $name] $from $to 1] span values
        foreach value $values {
            if {$least eq {} || $value < $least} {
                set least $value
            }
        }
    }
    return $least
}

# A switch's headroom counts only while it carries a quarter of its tail or more
proc least_conducting {table pairs threshold} {
    global from to
    set time [measure::column $table time]
    set least {}
    foreach {margin current} $pairs {
        lassign [measure::window $time [measure::column $table $margin] $from $to 1] span margins
        lassign [measure::window $time [measure::column $table $current] $from $to 1] span currents
        foreach value $margins flow $currents {
            if {$flow >= $threshold && ($least eq {} || $value < $least)} {
                set least $value
            }
        }
    }
    if {$least eq {}} {
        error "twotone: no switch conducted in the window"
    }
    return $least
}

# EMF-to-IF gains at the IM3 frequencies, from small tones at 2.30 and 2.60 GHz
set table [simulate gain [list tone_dbm $gain_tone_dbm f1 2.30g f2 2.60g]]
set time [measure::column $table time]
set if_diff [measure::column $table if_diff]
set emf [measure::emf_of_dbm $gain_tone_dbm]
set gain_low [expr {[measure::amplitude $time $if_diff 100e6 $from $to] / $emf}]
set gain_high [expr {[measure::amplitude $time $if_diff 400e6 $from $to] / $emf}]
puts [format "gain_100_db = %.4f" [measure::db20 $gain_low]]
puts [format "gain_400_db = %.4f" [measure::db20 $gain_high]]

# Two tones, level moved to the last intercept less 10 dB
set tone_dbm $first_tone_dbm
set converged 0
set measured {}
for {set run 1} {$run <= $max_runs} {incr run} {
    set table [simulate twotone$run [list tone_dbm $tone_dbm f1 2.40g f2 2.50g]]
    set time [measure::column $table time]
    set if_diff [measure::column $table if_diff]
    set iip3_low [measure::iip3_dbm $tone_dbm [measure::amplitude $time $if_diff 100e6 $from $to] $gain_low]
    set iip3_high [measure::iip3_dbm $tone_dbm [measure::amplitude $time $if_diff 400e6 $from $to] $gain_high]
    set iip3 [lindex [measure::least [list low $iip3_low high $iip3_high]] 1]
    puts [format "run %d: tone %.2f dBm, IIP3 %.2f dBm (IM3 at 100 MHz %.2f, at 400 MHz %.2f)" \
        $run $tone_dbm $iip3 $iip3_low $iip3_high]
    lappend measured $tone_dbm $iip3
    if {$run == 1} {
        set first_table $table
    }
    if {[measure::tone_settled $tone_dbm $iip3]} {
        set converged 1
        break
    }
    if {$run < $max_runs} {
        set tone_dbm [measure::next_tone $measured]
    }
}

puts [format "tone_dbm = %.4f" $tone_dbm]
puts [format "iip3_100_dbm = %.4f" $iip3_low]
puts [format "iip3_400_dbm = %.4f" $iip3_high]
puts "runs = [expr {min($run, $max_runs)}]"

# IM3 grows 3 dB a dB only while the stack stays weakly nonlinear
if {[llength $measured] >= 4} {
    lassign [lrange $measured end-3 end] previous_tone previous_iip3 last_tone last_iip3
    puts [format "im3_slope_db_per_db = %.3f" [expr {3.0 - 2.0 * ($last_iip3 - $previous_iip3) / ($last_tone - $previous_tone)}]]
}

if {$converged} {
    puts [format "iip3_dbm = %.4f" $iip3]
} else {
    puts "the tone level did not settle within 0.5 dB of IIP3 - 10 dB in $max_runs runs, so no iip3_dbm"
}

# Headroom of the stack and current of each quad side, over the window of the first run
# (tones at -13 dBm, the level of an intercept at -3 dBm) and of the last
foreach {suffix which} {first first_table last table} {
    set data [set $which]
    puts [format "margin_tail_%s_mv = %.1f" $suffix [expr {1e3 * [least_over $data {tail_p tail_n}]}]]
    puts [format "margin_gm_%s_mv = %.1f" $suffix [expr {1e3 * [least_over $data {gm_p gm_n}]}]]
    set quad [least_conducting $data {quad_1 id_1 quad_2 id_2 quad_3 id_3 quad_4 id_4} 0.5e-3]
    puts [format "margin_quad_%s_mv = %.1f" $suffix [expr {1e3 * $quad}]]
    puts [format "quad_current_min_%s_ma = %.4f" $suffix [expr {1e3 * [least_over $data {id_p id_n}]}]]
}
