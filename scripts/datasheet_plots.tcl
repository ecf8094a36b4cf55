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

# Columns of the ok rows of a model sweep CSV, as a list of rows in the order of names
proc sweep_rows {path names} {
    set header {}
    set rows {}
    foreach line [split [read_file $path] \n] {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set fields [split $line ,]
        if {$header eq ""} {
            set header $fields
            foreach name [concat $names status] {
                if {[lsearch -exact $header $name] < 0} { fail "$path has no column $name" }
            }
            continue
        }
        if {[lindex $fields [lsearch -exact $header status]] ne "ok"} continue
        set row {}
        foreach name $names {
            lappend row [number [lindex $fields [lsearch -exact $header $name]] "$path $name"]
        }
        lappend rows $row
    }
    if {[llength $rows] < 3} { fail "$path holds only [llength $rows] rows that ran" }
    return $rows
}

# The one value printed as "name = value" in a log
proc printed {log name} {
    set values [regexp -all -inline -line "^$name\\s*=\\s*(\\S+)" [read_file $log]]
    if {[llength $values] != 2} { fail "$log: expected one $name, found [expr {[llength $values] / 2}]" }
    return [number [lindex $values 1] "$name in $log"]
}

# A SPICE number with its scale suffix (8k, 50u, 1.2)
proc spice_number {text what} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([+-]?[0-9.]+(?:e[+-]?[0-9]+)?)(t|g|meg|k|m|u|n|p|f)?$} $text -> mantissa suffix]} {
        fail "$what is not a number: '$text'"
    }
    set value [number $mantissa $what]
    if {$suffix ne ""} { set value [expr {$value * [dict get $scales [string tolower $suffix]]}] }
    return $value
}

# The last value given to a parameter in a run deck's .param lines
proc deck_parameter {deck name} {
    set value ""
    foreach line [split [read_file $deck] \n] {
        if {![regexp -nocase {^\.param\s+(.*)$} $line -> assignments]} continue
        foreach {- found} [regexp -all -inline "(?:^|\\s)$name\\s*=\\s*(\\S+)" $assignments] {
            set value $found
        }
    }
    if {$value eq ""} { fail "$deck sets no $name" }
    return [spice_number $value "$name in $deck"]
}

# A thd run's point: depth in %, supply, THD, load power in mW, efficiency and frequency
proc thd_point {run} {
    set deck [file join $run run.sp]
    return [list [expr {100.0 * [deck_parameter $deck mod_depth]}] [deck_parameter $deck vdd] \
        [printed [file join $run post.log] thd_pct] [printed [file join $run run.log] load_power_mw] \
        [printed [file join $run run.log] efficiency_pct] [deck_parameter $deck signal_hz]]
}

proc write_rows {path rows} {
    write_file $path "[join [lmap row $rows {join $row " "}] \n]\n"
}

proc gnuplot {script} {
    global work
    set path [file join $work plot.gp]
    write_file $path $script
    if {[catch {exec gnuplot $path 2>@1} message]} { fail "gnuplot: $message" }
}

set usage "usage: datasheet_plots.tcl THD_RUN_FOLDER THD_FULL_RUN_FOLDER MODEL_FULL_RUN_FOLDER STARTUP_RUN_FOLDER OUTPUT_FOLDER"
if {[llength $argv] != 5} { fail $usage }
lassign $argv thd_run thd_full_run model_full_run startup_run output
set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build datasheet]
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
# Model sweeps with the transistor points on them
puts "plotting the model sweeps from doc/model_sweep_*.csv with $thd_run and $thd_full_run"
set typical_point [thd_point $thd_run]
set full_point [thd_point $thd_full_run]
write_rows [file join $work transistor.dat] [list $typical_point]
lassign $full_point full_depth full_vdd - - - full_frequency
write_rows [file join $work transistor_full.dat] [list $full_point]
write_rows [file join $work model_full.dat] [list [list $full_depth [printed [file join $model_full_run command.log] thd_pct]]]
set full_label "[format %g [expr {$full_frequency / 1e3}]] kHz, [format %g $full_vdd] V"
set columns {depth vdd_v thd_pct load_power_mw efficiency_pct frequency_hz}
foreach table {model_sweep_depth model_sweep_depth_1v08 model_sweep_frequency} {
    set rows [sweep_rows [file join $root doc $table.csv] $columns]
    write_rows [file join $work $table.dat] [lmap row $rows {lreplace $row 0 0 [expr {100.0 * [lindex $row 0]}]}]
}
set transistor [file join $work transistor.dat]
set floor "0.009 title 'floor, 205 kHz' dt 3 lc rgb 'gray40', 0.013 title 'floor, 297 kHz' dt 2 lc rgb 'gray40'"
gnuplot "$style
set output '[file join $output plot_thd_depth.png]'
set xlabel 'modulation depth (%)'
set ylabel 'THD of the load current (%)'
set logscale y
set key top left
plot '[file join $work model_sweep_depth.dat]' using 1:3 with linespoints pt 7 ps 0.6 title 'model, 2 kHz, 1.2 V', \\
     '[file join $work model_sweep_depth_1v08.dat]' using 1:3 with linespoints pt 5 ps 0.6 title 'model, 2 kHz, 1.08 V', \\
     '$transistor' using 1:3 with points pt 9 ps 2 lc rgb 'black' title 'transistors (schematic), 2 kHz, 1.2 V', \\
     '[file join $work model_full.dat]' using 1:2 with points pt 6 ps 2 lc rgb 'red' title 'model, $full_label', \\
     '[file join $work transistor_full.dat]' using 1:3 with points pt 8 ps 2 lc rgb 'red' title 'transistors (schematic), $full_label', \\
     $floor
"
write_rows [file join $work transistor_frequency.dat] [list [list [lindex $typical_point 5] [lindex $typical_point 2]]]
gnuplot "$style
set output '[file join $output plot_thd_frequency.png]'
set xlabel 'signal frequency (Hz)'
set ylabel 'THD of the load current (%)'
set logscale xy
set key top left
plot '[file join $work model_sweep_frequency.dat]' using 6:3 with linespoints pt 7 ps 0.6 title 'model, 70%, 1.2 V', \\
     '[file join $work transistor_frequency.dat]' using 1:2 with points pt 9 ps 2 lc rgb 'black' title 'transistors (schematic), 70%, 1.2 V', \\
     $floor
"
gnuplot "$style
set output '[file join $output plot_efficiency.png]'
set xlabel 'power into the receiver (mW)'
set ylabel 'efficiency, bias included (%)'
set logscale x
set yrange \[0:100\]
set key bottom right
plot '[file join $work model_sweep_depth.dat]' using 4:5 with linespoints pt 7 ps 0.6 title 'model, 2 kHz, 1.2 V', \\
     '[file join $work model_sweep_depth_1v08.dat]' using 4:5 with linespoints pt 5 ps 0.6 title 'model, 2 kHz, 1.08 V', \\
     '$transistor' using 4:5 with points pt 9 ps 2 lc rgb 'black' title 'transistors (schematic), 2 kHz, 1.2 V', \\
     '[file join $work transistor_full.dat]' using 4:5 with points pt 8 ps 2 lc rgb 'red' title 'transistors (schematic), $full_label'
"
puts "wrote plot_load_current.png, plot_startup.png, plot_thd_depth.png, plot_thd_frequency.png and plot_efficiency.png in $output"
