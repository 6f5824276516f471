# Plots the datasheet's curves from the recorded tables in doc/curves with gnuplot.
# Usage: tclsh scripts/plot_curves.tcl doc/curves
set folder [lindex $argv 0]

if {[catch {exec gnuplot --version} version]} {
    error "plot_curves: gnuplot is not installed (apt-get install gnuplot-nox)"
}

# The table's path, and the commit named on its command line
proc recorded {name} {
    global folder
    set path [file join $folder $name]
    if {![file readable $path]} {
        error "plot_curves: no table $path; run make curve-data or make sweeps first"
    }
    set stream [open $path r]
    set text [read $stream]
    close $stream
    if {![regexp -line {^# command: .*commit ([0-9a-f]+)( with uncommitted changes)?$} $text -> hash dirty]} {
        error "plot_curves: $path names no command and commit"
    }
    if {$dirty ne ""} {
        append hash "+"
    }
    return [list $path $hash]
}

proc plot {name script} {
    global folder
    set png [file join $folder $name]
    set header "set terminal pngcairo noenhanced size 640,420 font 'sans,10'\nset output '$png'\nset grid lc rgb '#dddddd'\nset key top right\n"
    exec gnuplot << "$header$script\nunset output\n"
    if {[file size $png] > 60000} {
        error "plot_curves: $png is [file size $png] bytes"
    }
    puts "curves: $png ([file size $png] bytes)"
}

set transistors "transistors, core extracted, tt"

# Gain against IF
lassign [recorded gain_if.txt] table hash
plot gain_if.png "
set title 'Conversion gain, gate to IF ($transistors)'
set xlabel 'IF frequency (MHz), LO 2.2 GHz'
set ylabel 'Gain (dB)'
set xrange \[0:500\]
set label 'gain_curve at $hash' at graph 0.02, graph 0.05 font 'sans,8'
plot '$table' using 2:3 with linespoints pt 7 lw 2 title 'RF -30 dBm'
"

# Fundamental and IM3 against tone level, model lines beside
lassign [recorded two_tone.txt] table hash
lassign [recorded two_tone_model.txt] model model_hash
plot two_tone.png "
set title 'Two tones at 2.40 and 2.50 GHz: IF amplitudes'
set xlabel 'Tone level, available from 50 ohm (dBm)'
set ylabel 'IF amplitude, differential peak (dBV)'
set xrange \[-30:0\]
set key bottom right
set label 'points: $transistors, level_curve at $hash' at graph 0.02, graph 0.95 font 'sans,8'
set label 'lines: real-number model, make sweeps at $model_hash' at graph 0.02, graph 0.90 font 'sans,8'
dbv(mv) = 20.0 * log10(mv / 1000.0)
plot '$table' using 1:(dbv(\$2)) with points pt 7 lc rgb '#1f77b4' title 'fundamental, 200 MHz', \\
     '$table' using 1:(dbv(\$4)) with points pt 5 lc rgb '#d62728' title 'IM3, 100 MHz', \\
     '$table' using 1:(dbv(\$5)) with points pt 9 lc rgb '#2ca02c' title 'IM3, 400 MHz', \\
     '$model' using 1:(dbv(\$2)) with lines lc rgb '#1f77b4' notitle, \\
     '$model' using 1:(dbv(\$4)) with lines lc rgb '#d62728' notitle, \\
     '$model' using 1:(dbv(\$5)) with lines lc rgb '#2ca02c' notitle
"

# Wake: IF amplitude in windows, with the enable edges
lassign [recorded wake.txt] table hash
set stream [open $table r]
set events {}
foreach line [split [read $stream] \n] {
    if {[regexp {^(bias_en|lo_en|if_en)_rise\s+(\S+)$} $line -> name time]} {
        lappend events [dict get {bias_en BIAS_EN lo_en LO_EN if_en "IF_EN, READY"} $name] $time
    }
}
close $stream
if {[llength $events] != 6} {
    error "plot_curves: $table lacks the enable edges"
}
set marks ""
set row 0
foreach {name time} $events {
    append marks "set arrow from $time, graph 0 to $time, graph 1 nohead dt 2 lc rgb '#888888'\n"
    append marks "set label '$name' at $time, graph [expr {0.55 - 0.07 * $row}] offset 1, 0 font 'sans,8'\n"
    incr row
}
plot wake.png "
set title 'Wake-up after PD release ($transistors, sequencer RTL)'
set xlabel 'End of the 20 ns window after PD falls (ns)'
set ylabel 'IF amplitude at 250 MHz (mV)'
set xrange \[0:820\]
set yrange \[0:70\]
set key bottom right
$marks
set arrow from 500, graph 0 to 500, graph 1 nohead lc rgb '#d62728'
set label '500 ns' at 500, graph 0.95 offset 0.5, 0 font 'sans,8'
set label 'wake_curve at $hash' at graph 0.02, graph 0.95 font 'sans,8'
plot '$table' index 0 using 1:2 with linespoints pt 7 ps 0.5 lw 2 title 'RF -30 dBm at 2.45 GHz'
"

# Blocker sweep on the model
lassign [recorded blocker.txt] table hash
set stream [open $table r]
set text [read $stream]
close $stream
regexp -line {^# blocker_dbm (.*)$} $text -> columns
set curves {}
set index 2
foreach column $columns {
    regexp {drop_(-?[0-9]+)_mhz} $column -> offset
    lappend curves "'$table' using 1:$index with linespoints pt [expr {$index % 12 + 1}] title '$offset MHz'"
    incr index
}
plot blocker.png "
set title 'Desensitisation of a -40 dBm wanted tone at 2.45 GHz (real-number model)'
set xlabel 'Blocker level, available from 50 ohm (dBm)'
set ylabel 'Gain drop (dB)'
set xrange \[-30:0\]
set key top left title 'blocker offset'
set arrow from -30, 1 to 0, 1 nohead dt 2 lc rgb '#888888'
set label 'make sweeps at $hash' at graph 0.35, graph 0.95 font 'sans,8'
plot [join $curves {, }]
"
