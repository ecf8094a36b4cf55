#!/usr/bin/env tclsh
# THD and gain from ngspice fourier output

proc fail {message} {
    puts stderr "thd_figures: $message"
    exit 1
}

proc number {text what} {
    if {![string is double -strict $text]} { fail "$what is not a number: '$text'" }
    return $text
}

# Find the log
if {[llength $argv] == 1} {
    set log [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set log [file join $env(SIGNOFF_DIR) run.log]
} else {
    fail "usage: thd_figures.tcl RUNLOG"
}
if {![file readable $log]} { fail "no log at $log" }
set handle [open $log]
set lines [split [read $handle] \n]
close $handle

# Read the deck's own figures
foreach line $lines {
    if {[regexp {^\s*(thd_input_v|thd_load_ohm)\s*=\s*(\S+)} $line -> name value]} {
        set figure($name) [number $value $name]
    }
}
foreach name {thd_input_v thd_load_ohm} {
    if {![info exists figure($name)]} { fail "the log has no $name" }
}

# Locate the single fourier table
set starts [lsearch -all -regexp $lines {^Fourier analysis for }]
if {[llength $starts] != 1} { fail "expected one fourier table, found [llength $starts]" }
set start [lindex $starts 0]
set header [lindex $lines [expr {$start + 1}]]
if {![regexp {No. Harmonics:\s*(\d+),\s*THD:\s*(\S+)\s*%,\s*Gridsize:\s*(\d+)} $header -> harmonics thd grid]} {
    fail "unreadable fourier header: '$header'"
}
set thd [number $thd THD]

# Refuse a coarse grid or a short harmonic list, which alias the carrier ripple
if {$grid < 20000} { fail "fourier grid of $grid points is under 20000" }
if {$harmonics != 11} { fail "fourier table has $harmonics harmonics, not 11" }

# Read the harmonic rows
set magnitude {}
set row [expr {$start + 5}]
for {set k 0} {$k < $harmonics} {incr k} {
    set fields [regexp -all -inline {\S+} [lindex $lines $row]]
    if {[llength $fields] != 6 || [lindex $fields 0] ne $k} {
        fail "harmonic row $k unreadable: '[lindex $lines $row]'"
    }
    lappend magnitude [number [lindex $fields 2] "magnitude $k"]
    incr row
}

# Check the header THD against the rows
set fundamental [lindex $magnitude 1]
if {$fundamental <= 0} { fail "no fundamental in the fourier table" }
set sum 0.0
foreach value [lrange $magnitude 2 end] { set sum [expr {$sum + $value * $value}] }
set own [expr {100.0 * sqrt($sum) / $fundamental}]
if {abs($own - $thd) > 1e-3 * $thd + 1e-6} { fail "header THD $thd % disagrees with the rows ($own %)" }

set gain [expr {20.0 * log10($fundamental * $figure(thd_load_ohm) / $figure(thd_input_v))}]
puts [format "thd_pct = %.6g" $thd]
puts [format "gain_db = %.5g" $gain]
puts [format "load_current_ma = %.5g" [expr {1e3 * $fundamental}]]
