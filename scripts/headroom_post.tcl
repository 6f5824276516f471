# Stack margins at the two-tone test level, from the headroom bench's table (schematic)
source [file join [file dirname [info script]] measure.tcl]

set table [measure::read_table [file join $env(SIGNOFF_DIR) headroom.txt]]
set time [measure::column $table time]
set from 40e-9
set to 60e-9

proc window_of {name} {
    global table time from to
    lassign [measure::window $time [measure::column $table $name] $from $to 1] span values
    return $values
}

proc least_over {names} {
    set least {}
    foreach name $names {
        foreach value [window_of $name] {
            if {$least eq {} || $value < $least} {
                set least $value
            }
        }
    }
    return $least
}

# A switch's margin counts only while it carries a quarter of its tail or more
proc least_conducting {pairs threshold} {
    set least {}
    foreach {margin current} $pairs {
        foreach value [window_of $margin] flow [window_of $current] {
            if {$flow >= $threshold && ($least eq {} || $value < $least)} {
                set least $value
            }
        }
    }
    if {$least eq {}} {
        error "headroom: no switch conducted in the window"
    }
    return $least
}

puts [format "margin_tail_mv = %.1f" [expr {1e3 * [least_over {tail_p tail_n}]}]]
puts [format "margin_gm_mv = %.1f" [expr {1e3 * [least_over {gm_p gm_n}]}]]
puts [format "margin_quad_mv = %.1f" [expr {1e3 * [least_conducting {quad_1 id_1 quad_2 id_2 quad_3 id_3 quad_4 id_4} 0.5e-3]}]]
puts [format "gm_current_min_ma = %.4f" [expr {1e3 * [least_over {id_p id_n}]}]]
puts [format "if_cm_v = %.4f" [measure::average $time [measure::column $table if_cm] $from $to]]
