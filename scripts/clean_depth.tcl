#!/usr/bin/env tclsh
# Clean depth from a depth sweep

# Read the depth and THD of every row of a sweep table; a failed or garbled row is an error
proc read_sweep {path} {
    if {![file readable $path]} { error "$path: cannot read" }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set header {}
    set points {}
    foreach line $lines {
        if {$line eq {} || [string match #* $line]} { continue }
        set fields [split $line ,]
        if {$header eq {}} {
            set header $fields
            foreach name {depth thd_pct status} {
                if {$name ni $header} { error "$path: no $name column" }
            }
            continue
        }
        set depth [lindex $fields [lsearch -exact $header depth]]
        set thd [lindex $fields [lsearch -exact $header thd_pct]]
        set status [lindex $fields [lsearch -exact $header status]]
        if {$status ne "ok"} { error "$path: the point at depth $depth did not run" }
        if {![string is double -strict $depth] || ![string is double -strict $thd]} {
            error "$path: garbled row '$line'"
        }
        lappend points [list $depth $thd]
    }
    if {[llength $points] < 2} { error "$path: fewer than two points" }
    return [lsort -real -index 0 $points]
}

# Walk up from the point of lowest THD and keep the last depth under the limit
# At the shallowest depths the carrier's residue weighs against a small fundamental, so
# the walk starts where THD is lowest rather than at the first point.
proc clean_depth {points limit} {
    set best 0
    for {set index 1} {$index < [llength $points]} {incr index} {
        if {[lindex $points $index 1] < [lindex $points $best 1]} { set best $index }
    }
    set deepest 0
    foreach point [lrange $points $best end] {
        lassign $point depth thd
        if {$thd >= $limit} { break }
        set deepest $depth
    }
    return $deepest
}

if {[llength $argv] != 1} {
    puts stderr "usage: clean_depth.tcl SWEEP.csv"
    exit 2
}
if {[catch {read_sweep [lindex $argv 0]} points]} {
    puts stderr $points
    exit 1
}
puts "clean_depth_under_0p1_pct = [clean_depth $points 0.1]"
puts "clean_depth_under_1_pct = [clean_depth $points 1.0]"
