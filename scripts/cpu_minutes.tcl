#!/usr/bin/env tclsh
# CPU minutes of a sign-off's decks

source [file join [file dirname [info script]] netlist.tcl]

if {[llength $argv] != 1} { fail "usage: cpu_minutes.tcl SIGNOFF_OUTPUT_FOLDER" }
set top [lindex $argv 0]
if {![file isdirectory $top]} { fail "$top is not a folder" }

# Find every run folder (one holding a run.sp) and every log below the top
proc walk {folder} {
    global runs logs
    if {[file exists [file join $folder run.sp]]} { lappend runs $folder }
    lappend logs {*}[lsort [glob -nocomplain -type f -directory $folder *.log]]
    foreach child [lsort [glob -nocomplain -type d -directory $folder *]] { walk $child }
}
set runs {}
set logs {}
walk $top
if {![llength $runs] && ![llength $logs]} { fail "$top holds no run folder and no log" }

# The CPU time that a deck printed through rusage, or nothing
proc cpu_seconds {log} {
    set seconds {}
    if {[file readable $log]} {
        set handle [open $log]
        foreach line [split [read $handle] \n] {
            if {[regexp {^Total analysis time \(seconds\) = (\S+)\s*$} $line -> text]} {
                set seconds [number $text]
            }
        }
        close $handle
    }
    return $seconds
}

# Sum each deck's own CPU time by bench, the folder above the run's; a run folder whose
# log has none is listed
set total 0.0
set missing {}
array set bench {}
array set read {}
foreach log $logs {
    set seconds [cpu_seconds $log]
    set read($log) $seconds
    if {$seconds eq ""} { continue }
    set name [file tail [file dirname [file dirname $log]]]
    set total [expr {$total + $seconds}]
    if {![info exists bench($name)]} { set bench($name) {0.0 0} }
    lassign $bench($name) sum count
    set bench($name) [list [expr {$sum + $seconds}] [incr count]]
}
foreach run $runs {
    set log [file join $run run.log]
    if {![info exists read($log)] || $read($log) eq ""} {
        lappend missing [string range $run [string length $top] end]
    }
}

# Print each bench, then the sum
foreach name [lsort [array names bench]] {
    lassign $bench($name) sum count
    puts [format "%-24s %3d decks %8.1f CPU minutes" $name $count [expr {$sum / 60.0}]]
}
foreach run $missing { puts "no CPU time in $run" }
puts [format "cpu_minutes = %.1f" [expr {$total / 60.0}]]
puts "runs_without_cpu_time = [llength $missing]"
