#!/usr/bin/env tclsh
# Datasheet plots

proc fail {message} {
    puts stderr "datasheet_plots: $message"
    exit 1
}

proc read_file {path} {
    if {![file readable $path]} { fail "missing $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc number {text what} {
    if {![string is double -strict $text]} { fail "$what is not a number: '$text'" }
    return $text
}

# Rows of a whitespace table with a fixed column count
proc table_rows {path columns} {
    set rows {}
    foreach line [split [read_file $path] \n] {
        if {[string trim $line] eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} { fail "$path: expected $columns columns in '$line'" }
        foreach field $fields { number $field "$path field" }
        lappend rows $fields
    }
    if {[llength $rows] < 10} { fail "$path holds only [llength $rows] rows" }
    return $rows
}

# Harmonic magnitudes from the single fourier table of a thd run log
proc harmonics {log} {
    set lines [split [read_file $log] \n]
    set starts [lsearch -all -regexp $lines {^Fourier analysis for }]
    if {[llength $starts] != 1} { fail "$log: expected one fourier table, found [llength $starts]" }
    set row [expr {[lindex $starts 0] + 5}]
    set magnitude {}
    for {set k 0} {$k < 11} {incr k} {
        set fields [regexp -all -inline {\S+} [lindex $lines $row]]
        if {[llength $fields] != 6 || [lindex $fields 0] ne $k} { fail "$log: harmonic row $k unreadable" }
        lappend magnitude [number [lindex $fields 2] "harmonic $k"]
        incr row
    }
    return $magnitude
}

proc gnuplot {script} {
    global work
    set path [file join $work plot.gp]
    write_file $path $script
    if {[catch {exec gnuplot $path 2>@1} message]} { fail "gnuplot: $message" }
}

set usage "usage: datasheet_plots.tcl THD_RUN_FOLDER STARTUP_RUN_FOLDER OUTPUT_FOLDER"
if {[llength $argv] != 3} { fail $usage }
lassign $argv thd_run startup_run output
set work [file join [file dirname [info script]] .. build datasheet]
file mkdir $work $output
set style "set terminal pngcairo size 640,400 font 'sans,10'\nset grid\n"

# Plot the load current and its harmonics
puts "plotting the load current from $thd_run"
table_rows [file join $thd_run load_current.txt] 2
set magnitude [harmonics [file join $thd_run run.log]]
set fundamental [lindex $magnitude 1]
if {$fundamental <= 0} { fail "no fundamental in $thd_run" }
set bars ""
for {set k 2} {$k < 11} {incr k} {
    set level [expr {[lindex $magnitude $k] > 0 ? 20.0 * log10([lindex $magnitude $k] / $fundamental) : -200.0}]
    append bars "$k [format %.2f $level]\n"
}
write_file [file join $work harmonics.dat] $bars
gnuplot "$style
set output '[file join $output plot_load_current.png]'
set multiplot layout 2,1
set xlabel 'time (ms)'
set ylabel 'load current (mA)'
plot '[file join $thd_run load_current.txt]' using (\$1*1e3):2 with lines lw 1.5 notitle
set xlabel 'harmonic of 2 kHz'
set ylabel 'level (dBc)'
set xrange \[1.5:10.5\]
set yrange \[-140:0\]
set style fill solid 0.6
set boxwidth 0.6
plot '[file join $work harmonics.dat]' using 1:2 with boxes notitle
unset multiplot
"

# Plot the calibration sequence
puts "plotting the calibration sequence from $startup_run"
table_rows [file join $startup_run startup_sequence.txt] 12
set sequence [file join $startup_run startup_sequence.txt]
gnuplot "$style
set output '[file join $output plot_startup.png]'
set multiplot layout 2,1
set xlabel 'time (us)'
set ylabel 'trim code'
set yrange \[0:64\]
set ytics 16
set key top right
plot '$sequence' using (\$1*1e6):8 with steps lw 1.5 title 'trim\\_p', \\
     '$sequence' using (\$1*1e6):10 with steps lw 1.5 title 'trim\\_n', \\
     '$sequence' using (\$1*1e6):(\$4*50) with lines dt 2 title 'cal (x50)', \\
     '$sequence' using (\$1*1e6):(\$6*50) with lines dt 3 title 'ready (x50)'
set ylabel 'load current (mA)'
set autoscale y
set ytics auto
plot '$sequence' using (\$1*1e6):12 with lines lw 1 notitle
unset multiplot
"
puts "wrote plot_load_current.png and plot_startup.png in $output"
