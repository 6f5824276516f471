# doc/sweeps.md and the model's curve tables from the sweep bench's tables.
# Usage: tclsh scripts/sweeps_report.tcl build/sweeps
source [file join [file dirname [info script]] sweeps.tcl]

set results [lindex $argv 0]
set root [file dirname [file dirname [file normalize [info script]]]]
set limit_iip3_dbm -3.0

proc table {folder name} {
    global results
    measure::read_table [file join $results $folder $name]
}

proc commit {} {
    global root
    set hash [exec git -C $root rev-parse --short HEAD]
    if {[exec git -C $root status --porcelain --untracked-files=no] ne ""} {
        append hash " with uncommitted changes"
    }
    return $hash
}

# Paragraphs at 105 columns, as the other documents are
proc wrap {text} {
    set lines {}
    set line {}
    foreach word [regexp -all -inline {`[^`]*`\S*|\S+} $text] {
        if {$line ne {} && [string length "$line $word"] > 105} {
            lappend lines $line
            set line $word
        } else {
            set line [string trimleft "$line $word"]
        }
    }
    lappend lines $line
    return [join $lines \n]
}

proc markdown_row {cells} {
    return "| [join $cells { | }] |"
}

# A list in words: a, b and c
proc series {items} {
    if {[llength $items] < 2} {
        return [join $items]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

proc level_text {crossing} {
    switch -- [lindex $crossing 0] {
        between {return [format "%.1f" [lindex $crossing 1]]}
        above {return "above the highest level"}
        below {return "below the lowest level"}
    }
}

set blocker [sweeps::blocker_summary [table blocker blocker_reference.txt] [table blocker blocker_sweep.txt]]
set two_tone [sweeps::two_tone_summary [table two_tone two_tone_gain.txt] [table two_tone two_tone_sweep.txt]]
set reference [table blocker blocker_reference.txt]
set parameters [table blocker model_parameters.txt]
set commit [commit]
set record_path [file join $root doc curves blocker_transistor.txt]

# Parameters
set names {GM_ETA R_P C_P R_CLAMP A3 V_CLIP TAU_LO}
set units {A/V ohm F ohm 1/V^2 V s}
set values [lmap name $names {lindex [measure::column $parameters $name] 0}]
foreach name $names value $values {
    if {[lindex [measure::column [table two_tone model_parameters.txt] $name] 0] != $value} {
        error "sweeps_report: the two sweeps ran with different model parameters ($name)"
    }
}

# Blocker tables
set offsets [lmap entry $blocker {format %.0f [lindex $entry 0]}]
set crossings [lmap entry $blocker {lindex $entry 2}]
set between [lmap crossing $crossings {expr {[lindex $crossing 0] eq "between" ? [lindex $crossing 1] : [continue]}}]
set levels [lmap reading [lindex $blocker 0 1] {lindex $reading 0}]
set drop_rows {}
set curve_rows {}
set index 0
foreach level $levels {
    set drops [lmap entry $blocker {lindex $entry 1 $index 1}]
    lappend drop_rows [markdown_row [list [format %.0f $level] {*}[lmap drop $drops {format %.2f $drop}]]]
    lappend curve_rows [join [concat [format %.1f $level] [lmap drop $drops {format %.4f $drop}]] " "]
    incr index
}
set reference_gain [measure::db20 [expr {[lindex [measure::column $reference wanted_if_mv] 0] / [lindex [measure::column $reference wanted_emf_mv] 0]}]]

# Two-tone tables
set spacings [lmap entry $two_tone {format %.0f [lindex $entry 0]}]
set summary_rows {}
set intercept_rows {}
foreach entry $two_tone {
    lassign $entry spacing readings figure crossing
    set spacing [format %.0f $spacing]
    set verdict [expr {$figure >= $limit_iip3_dbm ? "met" : "missed"}]
    set tone_levels [lmap reading $readings {lindex $reading 0}]
    if {[lindex $crossing 0] eq "between"} {
        set level [lindex $crossing 1]
        set cells [list [format %.1f $level] [format %.2f [lindex $crossing 2]]]
        foreach column {3 4} {
            lappend cells [format %.1f [sweeps::at_level $tone_levels [lmap reading $readings {lindex $reading $column}] $level]]
        }
    } else {
        set cells [list [level_text $crossing] {} {} {}]
    }
    lappend summary_rows [markdown_row [list $spacing "[expr {200 - $spacing}] and [expr {200 + 2 * $spacing}]" \
        {*}$cells [format %.2f $figure] $verdict]]
}
set tone_levels [lmap reading [lindex $two_tone 0 1] {lindex $reading 0}]
set index 0
foreach level $tone_levels {
    lappend intercept_rows [markdown_row [list [format %.0f $level] \
        {*}[lmap entry $two_tone {format "%.2f (%s)" [lindex $entry 1 $index 1] [lindex $entry 1 $index 2]}]]]
    incr index
}
set figures [lmap entry $two_tone {lindex $entry 2}]

# The model's lines beside the transistors' two-tone curve: the 100 MHz spacing, tones at 2.40 and 2.50 GHz
set sweep [sweeps::rows_of [table two_tone two_tone_sweep.txt] spacing_mhz 100]
set model_rows {}
foreach level [measure::column $sweep tone_dbm] fund_low [measure::column $sweep fund_low_mv] \
        fund_high [measure::column $sweep fund_high_mv] im3_low [measure::column $sweep im3_low_mv] \
        im3_high [measure::column $sweep im3_high_mv] {
    lappend model_rows [format "%.1f %.5f %.5f %.6g %.6g" $level $fund_low $fund_high $im3_low $im3_high]
}

set parameter_text [join [lmap name $names value $values {format "%s = %g" $name $value}] ", "]
set stream [open [file join $root doc curves blocker.txt] w]
puts $stream "# Gain drop (dB) of a -40 dBm wanted tone at 2.45 GHz against blocker level, real-number model"
puts $stream "# command: make sweeps, commit $commit"
puts $stream "# model parameters: $parameter_text"
puts $stream "# blocker_dbm [join [lmap offset $offsets {format "drop_%s_mhz" $offset}] { }]"
puts $stream [join $curve_rows \n]
close $stream

set stream [open [file join $root doc curves two_tone_model.txt] w]
puts $stream "# IF amplitudes (mV) of tones at 2.40 and 2.50 GHz against tone level, real-number model"
puts $stream "# command: make sweeps, commit $commit"
puts $stream "# model parameters: $parameter_text"
puts $stream "# tone_dbm fund_200_mv fund_300_mv im3_100_mv im3_400_mv"
puts $stream [join $model_rows \n]
close $stream

# The page
set spread [expr {[llength $between] ? [tcl::mathfunc::max {*}$between] - [tcl::mathfunc::min {*}$between] : 0.0}]
set lines {}
lappend lines "# Blocker and close two-tone sweeps on the model" ""
lappend lines [wrap "These records come from the real-number model (model/mixer_rn.sv) in Icarus, not from transistors.\
`make sweeps` runs model/sweep_tb.sv once for each sweep and then scripts/sweeps_report.tcl, which writes\
this page and the tables doc/curves/blocker.txt and doc/curves/two_tone_model.txt. This page was made at\
commit $commit.[expr {[file exists $record_path] ? " The blocker section ends with the transistor bench's figures at three of the model's levels." : ""}]"] ""
lappend lines "| Parameter | [join $names { | }] |"
lappend lines "|---|[string repeat ---| [llength $names]]"
lappend lines [markdown_row [list Value {*}[lmap value $values {format %g $value}]]]
lappend lines [markdown_row [list Unit {*}$units]] ""
lappend lines "## How the sweeps run" ""
lappend lines [wrap "The bench drives the model's gate input with the whole EMF of a 50 ohm source, whose available\
power is P = V_emf^2 / (8 x 50 ohm), as the transistor benches do. The RF and the 2.2 GHz LO are\
stepped every 1 ps, and the model splits each step at the LO's zero crossing. Every frequency is a multiple of a grid that divides the window, so\
each Fourier window holds whole periods of every tone, and each point starts after 30 time constants of\
the IF pole."] ""

lappend lines "## Blocker desensitisation" ""
lappend lines [wrap "The wanted tone is at 2.45 GHz and -40 dBm with the LO at 2.2 GHz, so its IF is 250 MHz. Alone it\
sees [format %.2f $reference_gain] dB from EMF to IF. The blocker steps from -30 to 0 dBm in 2 dB steps at\
eight offsets inside the 2.400 to 2.4835 GHz band, and the drop is the wanted tone's gain alone minus its\
gain beside the blocker."] ""
lappend lines "| Offset (MHz) | [join $offsets { | }] |"
lappend lines "|---|[string repeat ---| [llength $offsets]]"
lappend lines [markdown_row [list "Blocker for 1 dB drop (dBm)" {*}[lmap crossing $crossings {level_text $crossing}]]] ""
if {[llength $between] == [llength $crossings] && $spread < 0.05} {
    lappend lines [wrap "The 1 dB point lies at [format %.1f [lindex $between 0]] dBm at every offset. The model has no\
memory ahead of its IF pole, so the blocker compresses the wanted tone through the cubic term and the clip\
alone and the offset does not matter. The transistors may differ where the gate or the tails carry the\
blocker's beat."] ""
} elseif {[llength $between]} {
    lappend lines [wrap "Over the offsets the 1 dB point lies between [format %.1f [tcl::mathfunc::min {*}$between]]\
and [format %.1f [tcl::mathfunc::max {*}$between]] dBm."] ""
}
lappend lines [wrap "Gain drop (dB) at each blocker level:"] ""
lappend lines "| Blocker (dBm) | [join [lmap offset $offsets {format "%s MHz" $offset}] { | }] |"
lappend lines "|---|[string repeat ---| [llength $offsets]]"
lappend lines {*}$drop_rows ""

# The transistor bench at the model's 0.5, 1 and 2 dB levels, when its record is there
if {[file exists $record_path]} {
    set record [sweeps::curve_table $record_path]
    set stream [open $record_path r]
    set record_text [read $stream]
    close $stream
    if {![regexp -line {commit ([0-9a-f]+( with uncommitted changes)?)$} $record_text -> record_commit]
            || ![regexp -line {gain_db = ([-0-9.]+) \(EMF to IF\), gate_gain_db = ([-0-9.]+)} $record_text -> \
                record_gain record_gate_gain]
            || ![regexp -line {^# model parameters: (.*)$} $record_text -> record_parameters]} {
        error "sweeps_report: $record_path lacks its commit, gains or model parameters"
    }
    set column [lsearch -exact -real -index 0 $blocker 30.0]
    if {$column < 0} {
        error "sweeps_report: the sweep has no 30 MHz offset to set beside the transistors"
    }
    set sweep_levels [lmap reading [lindex $blocker $column 1] {lindex $reading 0}]
    set sweep_drops [lmap reading [lindex $blocker $column 1] {lindex $reading 1}]
    set rows {}
    set optimistic {}
    set pessimistic {}
    set worst 0.0
    foreach recorded [measure::column $record model_drop_db] level [measure::column $record blocker_dbm] \
            transistor [measure::column $record drop_db] gate [measure::column $record blocker_gate_mv] {
        set model_drop [sweeps::at_level $sweep_levels $sweep_drops $level]
        set difference [expr {$model_drop - $transistor}]
        set worst [expr {max($worst, abs($difference))}]
        if {$difference < -0.05} {
            lappend optimistic [format %.1f $level]
        } elseif {$difference > 0.05} {
            lappend pessimistic [format %.1f $level]
        }
        lappend rows [markdown_row [list [format %g $recorded] [format %.2f $level] [format %.0f $gate] \
            [format %.2f $model_drop] [format %.2f $transistor] [format %+.2f $difference]]]
    }

    lappend lines "## Against the transistors" ""
    lappend lines [wrap "The transistor bench (scripts/blocker.tcl, `make blocker`) runs the extracted analog level at tt\
with the same wanted tone and a blocker at 2.48 GHz, 30 MHz above it. Its levels are where this sweep's\
30 MHz column reached 0.5, 1 and 2 dB of drop, read linearly in level between the 2 dB steps. The tones\
sit on a 10 MHz grid, so its Fourier window is 60 to 160 ns. Alone the wanted tone sees\
[format %.2f $record_gain] dB from EMF to IF on the transistors ([format %.2f $record_gate_gain] dB from\
the gate), against the model's [format %.2f $reference_gain] dB. The figures are from\
doc/curves/blocker_transistor.txt, commit $record_commit."] ""
    lappend lines "| Model's drop when read (dB) | Blocker (dBm) | Blocker at the gate (mV) | Model drop (dB) | Transistor drop (dB) | Model minus transistors (dB) |"
    lappend lines "|---|---|---|---|---|---|"
    lappend lines {*}$rows ""
    set words {}
    if {[llength $optimistic]} {
        lappend words "The model is optimistic, with less drop than the transistors, at [series $optimistic] dBm."
    }
    if {[llength $pessimistic]} {
        lappend words "The model reads more drop than the transistors at [series $pessimistic] dBm."
        if {[llength $optimistic] == 0} {
            lappend words "It is optimistic at none of the levels, so a receiver budget taken from it errs on the safe side."
        }
    }
    if {[llength $optimistic] + [llength $pessimistic] == 0} {
        lappend words "The model and the transistors agree within 0.05 dB at every level."
    }
    lappend words "The largest difference is [format %.2f $worst] dB."
    if {$record_parameters ne $parameter_text} {
        lappend words "The levels were read from the model as it was then ($record_parameters), so they no\
longer sit at exactly 0.5, 1 and 2 dB of this sweep."
    }
    lappend lines [wrap [join $words " "]] ""
}

lappend lines "## Close two-tone tests" ""
lappend lines [wrap "The tones sit at 2.40 GHz and 2.40 GHz plus the spacing, at equal levels from -30 to 0 dBm in 2 dB\
steps. The IM3 products at 2f1 - f2 and 2f2 - f1 fall at 200 MHz less the spacing and 200 MHz plus twice\
the spacing. Each is referred through the model's own gain at its IF, read from -40 dBm tones at those\
frequencies, and the worse one gives the intercept. As on the transistor bench, the figure is read where\
the tones stand 10 dB below the intercept. It is the least intercept from the lowest level up to that\
crossing, together with the intercept interpolated there. The specification's limit is -3 dBm."] ""
lappend lines "| Spacing (MHz) | IM3 at IF (MHz) | Tones at the crossing (dBm) | IIP3 there (dBm) | IM3 low (dBc) | IM3 high (dBc) | IIP3 figure (dBm) | Against -3 dBm |"
lappend lines "|---|---|---|---|---|---|---|---|"
lappend lines {*}$summary_rows ""
lappend lines [wrap "Over the spacings the figure lies between [format %.2f [tcl::mathfunc::min {*}$figures]] and\
[format %.2f [tcl::mathfunc::max {*}$figures]] dBm. The IM3 columns give each product against its own\
fundamental at the IF, at the crossing, where the fundamentals are already compressed."] ""
lappend lines [wrap "Intercept (dBm) read at each tone level, with the worse product:"] ""
lappend lines "| Tones (dBm) | [join [lmap spacing $spacings {format "%s MHz" $spacing}] { | }] |"
lappend lines "|---|[string repeat ---| [llength $spacings]]"
lappend lines {*}$intercept_rows

set stream [open [file join $root doc sweeps.md] w]
puts $stream [join $lines \n]
close $stream
puts "sweeps: 1 dB blocker level [join [lmap offset $offsets crossing $crossings {format "%s MHz: %s" $offset [level_text $crossing]}] {, }]"
puts "sweeps: two-tone IIP3 figure [join [lmap spacing $spacings figure $figures {format "%s MHz: %.2f dBm" $spacing $figure}] {, }]"
