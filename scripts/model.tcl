# Model parameters from runs of the core at its IF port, and the model against the transistors.
# Runs the bench/model_*.sp decks through ngspice with the corner's header and netlist from signoff,
# and bench/model_tb.sv with model/mixer_rn.sv in Icarus.
source [file join [file dirname [info script]] model_fit.tcl]
source [file join [file dirname [info script]] spice_deck.tcl]

set root [pwd]
set folder $env(SIGNOFF_DIR)
set from 40e-9
set to 60e-9
set if_frequency 250e6
set rf_dbm -30.0
set weak_dbm -19.0
set strong_dbm -13.0

# The model's LO envelope, 1 - exp(-t / TAU_LO) from LO_EN at 0 ns, still moves by 3e-4 at 40 ns and
# leaks the IF tones into the IM3 bins, so the model is read over 80 to 100 ns.
set model_from 80e-9
set model_to 100e-9

# The LO at the quad gates reaches 99 % of its final amplitude 20 to 25 ns after LO_EN (wake bench
# at tt), about four time constants of this value. No figure of this bench depends on it.
set tau_lo 5e-9

cd $folder

proc simulate {template name outputs {parameters {}}} {
    global root folder
    set deck [file join $folder $name.sp]
    spice_deck::write $root bench/$template $deck "model bench: $name" $parameters
    foreach output $outputs {
        file delete -force [file join $folder $output]
    }
    set log [file join $folder $name.log]
    if {[catch {spice_deck::run $deck $log} message]} {
        error "model: $message"
    }

    set tables {}
    foreach output $outputs {
        set path [file join $folder $name.$output]
        if {![file exists [file join $folder $output]]} {
            error "model: $name wrote no $output; see $log"
        }
        file rename -force [file join $folder $output] $path
        lappend tables [measure::read_table $path]
    }
    return $tables
}

proc model_run {name arguments} {
    global folder vvp
    set table [file join $folder model_$name.txt]
    file delete -force $table
    set log [file join $folder model_$name.log]
    set plusargs [list +table=$table +from_ns=78 +stop_ns=100]
    foreach {key value} $arguments {
        lappend plusargs +$key=$value
    }
    if {[catch {exec vvp -n $vvp {*}$plusargs >& $log} message]} {
        error "model: the model run $name failed: $message; see $log"
    }
    return [measure::read_table $table]
}

proc amplitude {table column frequency {window transistor}} {
    global from to model_from model_to
    if {$window eq "model"} {
        return [measure::amplitude [measure::column $table time] [measure::column $table $column] \
            $frequency $model_from $model_to]
    }
    return [measure::amplitude [measure::column $table time] [measure::column $table $column] \
        $frequency $from $to]
}

proc figure {name format value} {
    puts [format "%s = $format" $name $value]
}

# IF port with the LO frozen, clamp open (0) and closed (1), in each LO state. These give R_CLAMP,
# and their R_P and C_P are printed beside the ones read while the quad switches.
set tables [simulate model_frozen.sp frozen {frozen_0_0.txt frozen_0_1.txt frozen_1_0.txt frozen_1_1.txt}]
set clamp_conductance {}
foreach state {0 1} name {lop_high lon_high} {
    set open [lindex $tables $state]
    set closed [lindex $tables [expr {2 + $state}]]
    foreach table [list $open $closed] {
        foreach column {frequency z_re z_im} {
            if {[llength [measure::column $table $column]] != 1} {
                error "model: each frozen-LO table holds one frequency"
            }
        }
        if {abs([measure::column $table frequency] - $if_frequency) > 1.0} {
            error "model: the frozen-LO run is at [measure::column $table frequency] Hz, not $if_frequency"
        }
    }
    set port [fit::port $if_frequency [measure::column $open z_re] [measure::column $open z_im]]
    set resistance [fit::clamp [measure::column $open z_re] [measure::column $open z_im] \
        [measure::column $closed z_re] [measure::column $closed z_im]]
    figure frozen_r_p_${name}_ohm %.2f [dict get $port r_p]
    figure frozen_c_p_${name}_ff %.3f [expr {1e15 * [dict get $port c_p]}]
    figure r_clamp_${name}_ohm %.2f $resistance
    lappend clamp_conductance [expr {1.0 / $resistance}]
}
set r_clamp [expr {2.0 / ([lindex $clamp_conductance 0] + [lindex $clamp_conductance 1])}]

# IF port while the quad switches. Each IF side is connected through the quad to a source node
# whose capacitance at the RF loads it, so R_P falls well below the frozen figure.
set port_current 50e-6
set table [lindex [simulate model_port.sp port {port.txt} [list if_current $port_current]] 0]
lassign [measure::tone [measure::column $table time] [measure::column $table if_diff] \
    $if_frequency $from $to] port_amplitude port_phase
set port [fit::port $if_frequency {*}[fit::impedance $port_current $port_amplitude $port_phase]]
set r_p [dict get $port r_p]
set c_p [dict get $port c_p]

# The IF load as bench/model_port.sp places it, across IFP and IFN (1 kohm and 0.5 pF a side). Keep the
# two equal, because R_own and C_own are R_P and C_P with this load taken out.
set load_resistance 2e3
set load_capacitance 0.25e-12
set own [fit::own_port $r_p $c_p $load_resistance $load_capacitance]

# IF short-circuit current with the limiter's LO
set table [lindex [simulate model_short.sp short {short.txt} [list rf_dbm $rf_dbm]] 0]
set short_current [amplitude $table if_short $if_frequency]
set short_gate [amplitude $table rf_diff 2.45e9]
set gm_eta [fit::gm_eta $short_current $short_gate]
figure short_current_ua %.3f [expr {1e6 * $short_current}]
figure short_gate_mv %.4f [expr {1e3 * $short_gate}]

# Whole circuit: the gain at 2.45 GHz, at the IM3 frequencies, and two tones at two levels
set emf [measure::emf_of_dbm $rf_dbm]
set gain_table [lindex [simulate model_tones.sp gain {tones.txt} \
    [list f1 2.45g emf1 $emf f2 2.30g emf2 0]] 0]
set gate [amplitude $gain_table rf_diff 2.45e9]
set transistor_gain_db [measure::db20 [expr {[amplitude $gain_table if_diff $if_frequency] / $gate}]]

set table [lindex [simulate model_tones.sp im3_gain {tones.txt} \
    [list f1 2.30g emf1 $emf f2 2.60g emf2 $emf]] 0]
set gate_low [amplitude $table rf_diff 2.30e9]
set gate_high [amplitude $table rf_diff 2.60e9]
set ratio_low [expr {$gate_low / $emf}]
set ratio_high [expr {$gate_high / $emf}]
set transistor_low [expr {[amplitude $table if_diff 100e6] / $emf}]
set transistor_high [expr {[amplitude $table if_diff 400e6] / $emf}]

foreach level [list $weak_dbm $strong_dbm] run {weak strong} {
    set tone_emf [measure::emf_of_dbm $level]
    set table [lindex [simulate model_tones.sp $run {tones.txt} \
        [list f1 2.40g emf1 $tone_emf f2 2.50g emf2 $tone_emf]] 0]
    dict set tones $run [list [amplitude $table rf_diff 2.40e9] [amplitude $table rf_diff 2.50e9]]
    dict set transistor $run [list \
        [measure::iip3_dbm $level [amplitude $table if_diff 100e6] $transistor_low] \
        [measure::iip3_dbm $level [amplitude $table if_diff 400e6] $transistor_high]]
}

# Cubic term and clip level
# A3 puts the model's worse IM3 product on the transistors' at -19 dBm, where the stack is weakly
# nonlinear. V_CLIP then puts the model's worse intercept at -13 dBm on the transistors', bounded
# below by the -19 dBm tones' peak so that the A3 read stays clear of the clip.
lassign [dict get $tones weak] weak_a1 weak_a2
lassign [dict get $tones strong] strong_a1 strong_a2
lassign [dict get $transistor weak] weak_low weak_high
set a3 [fit::a3 $weak_dbm $weak_a1 $weak_a2 [list [list $weak_low $ratio_low] [list $weak_high $ratio_high]]]
lassign [fit::v_clip $strong_dbm 2.40e9 $strong_a1 2.50e9 $strong_a2 2.2e9 $ratio_low $ratio_high $a3 \
    [tcl::mathfunc::min {*}[dict get $transistor strong]] [expr {$weak_a1 + $weak_a2}]] v_clip rule
puts stderr "model: V_CLIP $rule"

figure r_p_ohm %.2f $r_p
figure c_p_ff %.3f [expr {1e15 * $c_p}]
figure r_own_ohm %.2f [dict get $own r_own]
figure c_own_ff %.3f [expr {1e15 * [dict get $own c_own]}]
figure r_clamp_ohm %.2f $r_clamp
figure gm_eta_ms %.4f [expr {1e3 * $gm_eta}]
figure a3_per_v2 %.4f $a3
figure v_clip_mv %.2f [expr {1e3 * $v_clip}]
figure tau_lo_ns %.2f [expr {1e9 * $tau_lo}]

# The model in Icarus with these parameters
set parameters [list GM_ETA $gm_eta R_P $r_p C_P $c_p R_CLAMP $r_clamp A3 $a3 V_CLIP $v_clip TAU_LO $tau_lo]
set defines {}
foreach {key value} $parameters {
    lappend defines -Pmodel_tb.$key=[format %.8g $value]
}
puts stderr "model: $defines"
set vvp [file join $folder model_tb.vvp]
if {[catch {exec iverilog -g2012 -s model_tb {*}$defines -o $vvp \
        [file join $root bench model_tb.sv] [file join $root model mixer_rn.sv] >& [file join $folder iverilog.log]} message]} {
    error "model: iverilog failed: $message; see [file join $folder iverilog.log]"
}

set table [model_run gain [list amplitude1 $gate frequency1 2.45e9]]
set model_gain_db [measure::db20 [expr {[amplitude $table if_diff $if_frequency model] / [amplitude $table rf_diff 2.45e9 model]}]]

set table [model_run im3_gain [list amplitude1 $gate_low frequency1 2.30e9 amplitude2 $gate_high frequency2 2.60e9]]
set model_low [expr {[amplitude $table if_diff 100e6 model] / $emf}]
set model_high [expr {[amplitude $table if_diff 400e6 model] / $emf}]

foreach level [list $weak_dbm $strong_dbm] run {weak strong} {
    lassign [dict get $tones $run] a1 a2
    set table [model_run $run [list amplitude1 $a1 frequency1 2.40e9 amplitude2 $a2 frequency2 2.50e9]]
    dict set model $run [list \
        [measure::iip3_dbm $level [amplitude $table if_diff 100e6 model] $model_low] \
        [measure::iip3_dbm $level [amplitude $table if_diff 400e6 model] $model_high]]
}

# Gain and intercepts side by side
figure gate_mv %.4f [expr {1e3 * $gate}]
figure transistor_gain_db %.4f $transistor_gain_db
figure model_gain_db %.4f $model_gain_db
figure composed_gain_db %.4f [measure::db20 [fit::composed_gain $gm_eta $r_p $c_p $if_frequency]]
figure gain_error_db %.4f [expr {abs($model_gain_db - $transistor_gain_db)}]

# Each intercept is the worse of the products at 100 and 400 MHz, and each figure the lower of the two levels
foreach run {weak strong} level {19 13} {
    foreach source {transistor model} {
        set value [tcl::mathfunc::min {*}[dict get [set $source] $run]]
        dict lappend worst $source $value
        figure ${source}_iip3_${level}_dbm %.4f $value
    }
}
figure transistor_iip3_dbm %.4f [tcl::mathfunc::min {*}[dict get $worst transistor]]
figure model_iip3_dbm %.4f [tcl::mathfunc::min {*}[dict get $worst model]]
