# Datasheet curves on transistors: gain against IF frequency, or fundamentals and IM3 against tone level.
# Usage: tclsh scripts/curve_runs.tcl gain|levels, as a command bench of curves/curves.toml.
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] spice_deck.tcl]

set root [pwd]
set folder $env(SIGNOFF_DIR)
set from 40e-9
set to 60e-9
set lo_frequency 2.2e9

# RF from 2.25 to 2.65 GHz, IF 50 to 450 MHz
set rf_frequencies {2.25e9 2.30e9 2.35e9 2.40e9 2.45e9 2.50e9 2.55e9 2.60e9 2.65e9}
set tone_levels {-25.0 -20.0 -15.0 -10.0 -5.0}

cd $folder

proc simulate {template name table parameters {swaps {}}} {
    global root folder
    set deck [file join $folder $name.sp]
    if {[catch {spice_deck::write $root bench/$template $deck $name $parameters $swaps} message]} {
        error "curve_runs: $message"
    }
    file delete -force [file join $folder $table]
    if {[catch {spice_deck::run $deck [file join $folder $name.log]} message]} {
        error "curve_runs: $message"
    }
    set result [measure::read_table [file join $folder $table]]
    file rename -force [file join $folder $table] [file join $folder $name.txt]
    return $result
}

proc difference {table positive negative} {
    lmap p [measure::column $table $positive] n [measure::column $table $negative] {expr {$p - $n}}
}

set mode [lindex $argv 0]
switch -- $mode {
    gain {
        # The conversion deck fixes its RF at 2.45 GHz, so each run swaps in a parameter.
        set output [open [file join $folder gain_curve.txt] w]
        puts $output "rf_mhz if_mhz gain_db"
        set index 0
        foreach frequency $rf_frequencies {
            incr index
            set table [simulate conversion.sp conversion$index conversion.txt [list rf_frequency $frequency] \
                [list "sin(0 {rf_emf} 2.45g)" "sin(0 {rf_emf} {rf_frequency})"]]
            set time [measure::column $table time]
            set if_frequency [expr {abs($frequency - $lo_frequency)}]
            set output_amplitude [measure::amplitude $time [difference $table v(ifp) v(ifn)] $if_frequency $from $to]
            set input_amplitude [measure::amplitude $time [difference $table v(rfp) v(rfn)] $frequency $from $to]
            set gain [measure::db20 [expr {$output_amplitude / $input_amplitude}]]
            puts $output [format "%.0f %.0f %.4f" [expr {$frequency / 1e6}] [expr {$if_frequency / 1e6}] $gain]
            puts [format "gain_%.0f_db = %.4f" [expr {$if_frequency / 1e6}] $gain]
        }
        close $output
    }
    levels {
        set output [open [file join $folder level_curve.txt] w]
        puts $output "tone_dbm fund_200_mv fund_300_mv im3_100_mv im3_400_mv"
        set index 0
        foreach level $tone_levels {
            incr index
            set table [simulate twotone.sp twotone$index twotone.txt [list tone_dbm $level f1 2.40g f2 2.50g]]
            set time [measure::column $table time]
            set if_diff [measure::column $table if_diff]
            set row [list $level]
            foreach frequency {200e6 300e6 100e6 400e6} {
                lappend row [expr {1e3 * [measure::amplitude $time $if_diff $frequency $from $to]}]
            }
            puts $output [format "%.1f %.5f %.5f %.6f %.6f" {*}$row]
            puts [format "fund_200_%d_mv = %.5f" $index [lindex $row 1]]
            puts [format "im3_100_%d_mv = %.6f" $index [lindex $row 3]]
        }
        close $output
    }
    default {
        error "curve_runs: the mode is gain or levels, not '$mode'"
    }
}
