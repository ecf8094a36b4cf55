#!/usr/bin/env tclsh
# CPU minutes of a sign-off's decks

source [file join [file dirname [info script]] netlist.tcl]

if {[llength $argv] != 1} { fail "usage: cpu_minutes.tcl SIGNOFF_OUTPUT_FOLDER" }
set top [lindex $argv 0]
if {![file isdirectory $top]} { fail "$top is not a folder" }

# Find every run folder: one holding a run.sp
proc run_folders {folder} {
    set found {}
    if {[file exists [file join $folder run.sp]]} { lappend found $folder }
    foreach child [lsort [glob -nocomplain -type d -directory $folder *]] {
        lappend found {*}[run_folders $child]
    }
    return $found
}
set runs [run_folders $top]
if {![llength $runs]} { fail "$top holds no run folder" }

# Read each run's own CPU time, which its deck prints through rusage
set total 0.0
set missing {}
array set bench {}
foreach run $runs {
    set log [file join $run run.log]
    set name [file tail [file dirname $run]]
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
    if {$seconds eq ""} {
        lappend missing [string range $run [string length $top] end]
        continue
    }
    set total [expr {$total + $seconds}]
    if {![info exists bench($name)]} { set bench($name) {0.0 0} }
    lassign $bench($name) sum count
    set bench($name) [list [expr {$sum + $seconds}] [incr count]]
}

# Print each bench, then the sum
foreach name [lsort [array names bench]] {
    lassign $bench($name) sum count
    puts [format "%-24s %3d runs %8.1f CPU minutes" $name $count [expr {$sum / 60.0}]]
}
foreach run $missing { puts "no CPU time in $run" }
puts [format "cpu_minutes = %.1f" [expr {$total / 60.0}]]
puts "runs_without_cpu_time = [llength $missing]"
