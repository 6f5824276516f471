# Two-tone IIP3 read where the tones sit 10 dB below the intercept.
# Runs bench/twotone.sp through ngspice with the corner's header and netlist from signoff.
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] spice_deck.tcl]

set root [pwd]
set folder $env(SIGNOFF_DIR)
set from 40e-9
set to 60e-9
set first_levels {-19.0 -13.0}
set max_runs 5
set highest_dbm 6.0
set gain_tone_dbm -30.0

# ngspice writes its tables into the run folder
cd $folder

proc simulate {name parameters} {
    global root folder
    set deck [file join $folder $name.sp]
    spice_deck::write $root bench/twotone.sp $deck $name $parameters
    file delete -force [file join $folder twotone.txt]
    if {[catch {spice_deck::run $deck [file join $folder $name.log]} message]} {
        error "twotone: $message"
    }
    set table [measure::read_table [file join $folder twotone.txt]]
    file rename -force [file join $folder twotone.txt] [file join $folder $name.txt]
    return $table
}

# EMF-to-IF gains at the IM3 frequencies, from small tones at 2.30 and 2.60 GHz
set table [simulate gain [list tone_dbm $gain_tone_dbm f1 2.30g f2 2.60g]]
set time [measure::column $table time]
set if_diff [measure::column $table if_diff]
set emf [measure::emf_of_dbm $gain_tone_dbm]
set gain_low [expr {[measure::amplitude $time $if_diff 100e6 $from $to] / $emf}]
set gain_high [expr {[measure::amplitude $time $if_diff 400e6 $from $to] / $emf}]
set gain_low_db [measure::db20 $gain_low]
set gain_high_db [measure::db20 $gain_high]
puts [format "gain_100_db = %.4f" $gain_low_db]
puts [format "gain_400_db = %.4f" $gain_high_db]

# Two tones at -19 and -13 dBm, then up toward the level 10 dB below the intercept
set levels {}
set intercepts {}
set tone_dbm [lindex $first_levels 0]
for {set run 1} {$run <= $max_runs} {incr run} {
    set table [simulate twotone$run [list tone_dbm $tone_dbm f1 2.40g f2 2.50g]]
    set time [measure::column $table time]
    set if_diff [measure::column $table if_diff]
    set iip3_low [measure::iip3_dbm $tone_dbm [measure::amplitude $time $if_diff 100e6 $from $to] $gain_low]
    set iip3_high [measure::iip3_dbm $tone_dbm [measure::amplitude $time $if_diff 400e6 $from $to] $gain_high]
    lassign [measure::least [list 100 $iip3_low 400 $iip3_high]] product iip3
    lappend levels $tone_dbm
    lappend intercepts $iip3
    dict set worse $tone_dbm $product
    dict set read $tone_dbm 100 $iip3_low
    dict set read $tone_dbm 400 $iip3_high

    puts [format "tone_%d_dbm = %.4f" $run $tone_dbm]
    puts [format "iip3_%d_dbm = %.4f" $run $iip3]
    puts [format "iip3_100_%d_dbm = %.4f" $run $iip3_low]
    puts [format "iip3_400_%d_dbm = %.4f" $run $iip3_high]
    puts [format "g_%d_db = %.4f" $run [expr {$iip3 - 10.0 - $tone_dbm}]]

    # fundamentals at 200 and 300 MHz against the small-signal gain there
    if {$tone_dbm == -13.0} {
        set emf [measure::emf_of_dbm $tone_dbm]
        set compression {}
        foreach frequency {200e6 300e6} {
            set small [measure::db_between 100e6 $gain_low_db 400e6 $gain_high_db $frequency]
            set large [measure::db20 [expr {[measure::amplitude $time $if_diff $frequency $from $to] / $emf}]]
            lappend compression [expr {$small - $large}]
        }
        puts [format "compression_13_db = %.4f" [tcl::mathfunc::max {*}$compression]]
    }

    if {$run < [llength $first_levels]} {
        set tone_dbm [lindex $first_levels $run]
    } else {
        set tone_dbm [measure::next_level $levels $intercepts $highest_dbm]
        if {$tone_dbm eq {}} {
            break
        }
    }
}
puts "runs = [llength $levels]"

# IM3 grows 3 dB a dB only while the stack stays weakly nonlinear; the worse product at -13 dBm
set product [dict get $worse -13.0]
set slope [measure::im3_slope -19.0 [dict get $read -19.0 $product] -13.0 [dict get $read -13.0 $product]]
puts [format "im3_slope_db_per_db = %.3f" $slope]

lassign [measure::iip3_crossing $levels $intercepts] where crossing_dbm crossing_iip3
if {$where eq "between"} {
    puts [format "crossing_tone_dbm = %.4f" $crossing_dbm]
    puts [format "crossing_iip3_dbm = %.4f" $crossing_iip3]
}
puts [format "iip3_dbm = %.4f" [measure::iip3_figure $levels $intercepts]]
