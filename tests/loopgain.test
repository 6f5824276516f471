# Tests of scripts/loopgain.tcl and scripts/cmfb_loop_post.tcl

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set post [file join $root scripts cmfb_loop_post.tcl]
source [file join $root scripts loopgain.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] loopgain_test_[pid]]
file mkdir $scratch
configure -tmpdir $scratch

# Case files hold Tv = G + a and Ti = (G + 1)/a with a = 0.25 and
# G = K/((1 + jf/f1)(1 + jf/f2)), f1 = 100 kHz, f2 = 100 MHz, so T = G/1.25.
# twopole has K = 1000, wide has K = 250.
set f1 1e5
set f2 1e8

# exact unity crossing and margin of K/((1 + jf/f1)(1 + jf/f2))
proc twopole_answer {k f1 f2} {
    set a [expr {1.0/($f1*$f1*$f2*$f2)}]
    set b [expr {1.0/($f1*$f1) + 1.0/($f2*$f2)}]
    set c [expr {1.0 - $k*$k}]
    set x [expr {(-$b + sqrt($b*$b - 4.0*$a*$c))/(2.0*$a)}]
    set fc [expr {sqrt($x)}]
    set pm [expr {180.0 - (atan($fc/$f1) + atan($fc/$f2))*180.0/acos(-1)}]
    list $fc $pm
}

proc case_gain {name} {
    global cases
    set tv [loopgain::read_table [file join $cases loopgain_${name}_tv.txt] {frequency tv_re tv_im}]
    set ti [loopgain::read_table [file join $cases loopgain_${name}_ti.txt] {frequency ti_re ti_im}]
    set tvs {}
    set tis {}
    foreach vr [dict get $tv tv_re] vi [dict get $tv tv_im] ir [dict get $ti ti_re] ii [dict get $ti ti_im] {
        lappend tvs [list $vr $vi]
        lappend tis [list $ir $ii]
    }
    list [dict get $tv frequency] [loopgain::combine $tvs $tis]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# second-order step from 0.5 V by 10 mV at 100 ns; overshoot exp(-pi zeta/sqrt(1 - zeta^2))
proc step_response {zeta sign} {
    set wn [expr {2*acos(-1)*50e6}]
    set wd [expr {$wn*sqrt(1 - $zeta*$zeta)}]
    set times {}
    set values {}
    for {set n 0} {$n <= 3000} {incr n} {
        set t [expr {$n*0.1e-9}]
        set y 0.0
        if {$t >= 100e-9} {
            set u [expr {$t - 100e-9}]
            set y [expr {1 - exp(-$zeta*$wn*$u)*(cos($wd*$u) + $zeta/sqrt(1 - $zeta*$zeta)*sin($wd*$u))}]
        }
        lappend times $t
        lappend values [expr {0.5 + $sign*0.01*$y}]
    }
    list $times $values
}

# run folder for the post script, from two case names and a step response
proc post_folder {name0 name1 {zeta 0.5}} {
    global cases scratch
    set folder [file join $scratch run_[incr ::folders]]
    file mkdir $folder
    foreach name [list $name0 $name1] state {0 1} {
        foreach kind {tv ti} {
            file copy -force [file join $cases loopgain_${name}_$kind.txt] [file join $folder loop_${kind}_$state.txt]
        }
    }
    lassign [step_response $zeta 1] times values
    set channel [open [file join $folder cm_step.txt] w]
    puts $channel " time v(vcmfb) ifcm"
    foreach t $times v $values {
        puts $channel " $t $v 0.9"
    }
    close $channel
    return $folder
}
set folders 0

proc run_post {folder} {
    global post env
    set env(SIGNOFF_DIR) $folder
    set status [catch {exec tclsh $post 2>@1} output]
    unset env(SIGNOFF_DIR)
    list $status $output
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "no figure $name in:\n$output"
    }
    return $value
}

# combination

test combine-1 {T = G/(1 + a) from Tv = G + a and Ti = (G + 1)/a} -body {
    set g {3.0 -4.0}
    set a {0.5 0.2}
    set tv [loopgain::cadd $g $a]
    set ti [loopgain::cdiv [loopgain::cadd $g {1.0 0.0}] $a]
    lassign [lindex [loopgain::combine [list $tv] [list $ti]] 0] re im
    lassign [loopgain::cdiv $g [loopgain::cadd {1.0 0.0} $a]] er ei
    expr {[near $re $er 1e-12] && [near $im $ei 1e-12]}
} -result 1

test combine-2 {unequal lengths fail} -body {
    loopgain::combine {{1 0} {1 0}} {{1 0}}
} -returnCodes error -match glob -result {Tv has 2 points*}

# margin, known answers

test margin-1 {two-pole case file against the exact crossing and margin} -body {
    lassign [case_gain twopole] frequencies gains
    set result [loopgain::margin $frequencies $gains]
    lassign [twopole_answer [expr {1000/1.25}] $f1 $f2] fc pm
    list [near [expr {[dict get $result crossover]/$fc}] 1.0 0.002] [near [dict get $result margin] $pm 0.2]
} -result {1 1}

test margin-2 {the same case misses the answer of twice the gain} -body {
    lassign [case_gain twopole] frequencies gains
    set result [loopgain::margin $frequencies $gains]
    lassign [twopole_answer [expr {2*1000/1.25}] $f1 $f2] fc pm
    list [near [expr {[dict get $result crossover]/$fc}] 1.0 0.002] [near [dict get $result margin] $pm 0.2]
} -result {0 0}

test margin-3 {the wide case has its own, larger margin} -body {
    lassign [case_gain wide] frequencies gains
    set result [loopgain::margin $frequencies $gains]
    lassign [twopole_answer [expr {250/1.25}] $f1 $f2] fc pm
    list [near [expr {[dict get $result crossover]/$fc}] 1.0 0.002] [near [dict get $result margin] $pm 0.2]
} -result {1 1}

test margin-4 {a negated loop gain is positive feedback and fails} -body {
    lassign [case_gain twopole] frequencies gains
    set negated {}
    foreach gain $gains {
        lappend negated [list [expr {-[lindex $gain 0]}] [expr {-[lindex $gain 1]}]]
    }
    loopgain::margin $frequencies $negated
} -returnCodes error -match glob -result {*not negative feedback*}

test margin-5 {phase past -180 deg gives a negative margin} -body {
    # integrator crossing at 10 MHz, with a delay that adds 160 deg there
    set frequencies {}
    set gains {}
    for {set n 0} {$n <= 120} {incr n} {
        set f [expr {1e4*pow(10.0, $n/40.0)}]
        set magnitude [expr {1e7/$f}]
        set phase [expr {-acos(-1)/2 - 2*acos(-1)*$f*(160.0/360.0/1e7)}]
        lappend frequencies $f
        lappend gains [list [expr {$magnitude*cos($phase)}] [expr {$magnitude*sin($phase)}]]
    }
    set result [loopgain::margin $frequencies $gains]
    list [near [expr {[dict get $result crossover]/1e7}] 1.0 0.001] [near [dict get $result margin] -70.0 0.5]
} -result {1 1}

test margin-6 {no unity crossing in range fails} -body {
    loopgain::margin {1e3 1e4 1e5} {{100 0} {50 -10} {20 -20}}
} -returnCodes error -match glob -result {*does not cross unity*}

test margin-7 {gain below unity at the lowest frequency fails} -body {
    loopgain::margin {1e3 1e4} {{0.5 0} {0.2 -0.1}}
} -returnCodes error -match glob -result {*below unity*}

# worst state

test worst-1 {smaller margin first} -body {
    lindex [loopgain::worst {{lop_high 61.0 90.0} {lon_high 72.0 80.0}}] 0
} -result lop_high

test worst-2 {smaller margin second} -body {
    lindex [loopgain::worst {{lop_high 72.0 80.0} {lon_high 61.0 90.0}}] 0
} -result lon_high

test worst-3 {an empty list fails} -body {
    loopgain::worst {}
} -returnCodes error -result {no states to compare}

# overshoot

test overshoot-1 {second-order step, zeta 0.5, rising} -body {
    lassign [step_response 0.5 1] times values
    set expected [expr {100*exp(-acos(-1)*0.5/sqrt(0.75))}]
    near [loopgain::overshoot $times $values 100e-9] $expected 0.1
} -result 1

test overshoot-2 {the same step falling} -body {
    lassign [step_response 0.5 -1] times values
    set expected [expr {100*exp(-acos(-1)*0.5/sqrt(0.75))}]
    near [loopgain::overshoot $times $values 100e-9] $expected 0.1
} -result 1

test overshoot-3 {zeta 0.8 gives its own, smaller overshoot} -body {
    lassign [step_response 0.8 1] times values
    set expected [expr {100*exp(-acos(-1)*0.8/sqrt(0.36))}]
    near [loopgain::overshoot $times $values 100e-9] $expected 0.1
} -result 1

test overshoot-4 {a flat response fails} -body {
    loopgain::overshoot {0 1e-9 2e-9 3e-9} {0.5 0.5 0.5 0.5} 1.5e-9
} -returnCodes error -result {step response does not move}

# tables

test table-1 {missing file} -body {
    loopgain::read_table [file join $cases loopgain_missing_tv.txt] {frequency tv_re tv_im}
} -returnCodes error -match glob -result {cannot read*}

test table-2 {a value that is not a number} -body {
    loopgain::read_table [file join $cases loopgain_garbled_tv.txt] {frequency tv_re tv_im}
} -returnCodes error -match glob -result {*line 3: 'nan' in column tv_re is not a number}

test table-3 {a missing column} -body {
    loopgain::read_table [file join $cases loopgain_nocolumn_tv.txt] {frequency tv_re tv_im}
} -returnCodes error -match glob -result {*no column tv_im*}

# post script

test post-1 {worse state is state 0} -body {
    lassign [run_post [post_folder twopole wide]] status output
    lassign [twopole_answer 800.0 $f1 $f2] fc pm
    list $status [near [figure $output phase_margin_deg] $pm 0.2] \
        [near [figure $output crossover_mhz] [expr {$fc/1e6}] 0.2] \
        [expr {[figure $output phase_margin_lon_high_deg] > [figure $output phase_margin_lop_high_deg]}] \
        [near [figure $output step_overshoot_pct] [expr {100*exp(-acos(-1)*0.5/sqrt(0.75))}] 0.1]
} -result {0 1 1 1 1}

test post-2 {worse state is state 1} -body {
    lassign [run_post [post_folder wide twopole]] status output
    lassign [twopole_answer 800.0 $f1 $f2] fc pm
    list $status [near [figure $output phase_margin_deg] $pm 0.2] \
        [near [figure $output crossover_mhz] [expr {$fc/1e6}] 0.2] \
        [expr {[figure $output phase_margin_lop_high_deg] > [figure $output phase_margin_lon_high_deg]}]
} -result {0 1 1 1}

test post-3 {a missing table makes the script fail} -body {
    set folder [post_folder twopole wide]
    file delete [file join $folder loop_ti_1.txt]
    lassign [run_post $folder] status output
    list $status [string match *loop_ti_1.txt* $output]
} -result {1 1}

test post-4 {a garbled table makes the script fail} -body {
    set folder [post_folder twopole wide]
    file copy -force [file join $cases loopgain_garbled_tv.txt] [file join $folder loop_tv_0.txt]
    lassign [run_post $folder] status output
    list $status [string match {*not a number*} $output]
} -result {1 1}

test post-5 {no run folder makes the script fail} -body {
    unset -nocomplain env(SIGNOFF_DIR)
    set status [catch {exec tclsh $post 2>@1} output]
    list $status [string match {*SIGNOFF_DIR*} $output]
} -result {1 1}

set failed $::tcltest::numTests(Failed)
foreach folder [glob -nocomplain -directory $scratch run_*] {
    file delete -force $folder
}
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
