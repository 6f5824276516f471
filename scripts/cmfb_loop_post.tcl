#!/usr/bin/env tclsh
# Figures of bench/cmfb_loop.sp from the tables it leaves in $SIGNOFF_DIR

source [file join [file dirname [info script]] loopgain.tcl]

proc state_margin {folder state} {
    set tv [loopgain::read_table [file join $folder loop_tv_$state.txt] {frequency tv_re tv_im}]
    set ti [loopgain::read_table [file join $folder loop_ti_$state.txt] {frequency ti_re ti_im}]
    set frequencies [dict get $tv frequency]
    if {$frequencies ne [dict get $ti frequency]} {
        error "state $state: the two injections have different frequency grids"
    }
    set tvs {}
    set tis {}
    foreach vr [dict get $tv tv_re] vi [dict get $tv tv_im] ir [dict get $ti ti_re] ii [dict get $ti ti_im] {
        lappend tvs [list $vr $vi]
        lappend tis [list $ir $ii]
    }
    return [loopgain::margin $frequencies [loopgain::combine $tvs $tis]]
}

proc main {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set folder $::env(SIGNOFF_DIR)
    set figures {}

    # LO state 0 has LOP high, state 1 has LON high
    set states {}
    foreach state {0 1} name {lop_high lon_high} {
        set result [state_margin $folder $state]
        set margin [dict get $result margin]
        set crossover [expr {[dict get $result crossover]/1e6}]
        lappend figures [format "phase_margin_%s_deg = %.2f" $name $margin]
        lappend figures [format "crossover_%s_mhz = %.2f" $name $crossover]
        lappend states [list $name $margin $crossover]
    }
    lassign [loopgain::worst $states] name margin crossover
    lappend figures [format "phase_margin_deg = %.2f" $margin]
    lappend figures [format "crossover_mhz = %.2f" $crossover]

    # the deck steps the IF current at 100 ns
    set step [loopgain::read_table [file join $folder cm_step.txt] {time v(vcmfb)}]
    set overshoot [loopgain::overshoot [dict get $step time] [dict get $step v(vcmfb)] 100e-9]
    lappend figures [format "step_overshoot_pct = %.2f" $overshoot]

    puts [join $figures \n]
}

if {[catch main message]} {
    puts stderr "cmfb_loop_post: $message"
    exit 1
}
