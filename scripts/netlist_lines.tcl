#!/usr/bin/env tclsh
# Canonical netlist lines

# Read a netlist that xschem wrote and return its subcircuit line, ports in order, and its
# device lines sorted, so that two drawings of one circuit give the same list
proc canonical {path} {
    if {![file readable $path]} { error "$path: cannot read" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set joined {}
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {[string match +* $line] && [llength $joined]} {
            lset joined end "[lindex $joined end] [string trim [string range $line 1 end]]"
        } else {
            lappend joined $line
        }
    }
    set subckt {}
    set devices {}
    foreach line $joined {
        set line [regsub -all {\s+} [string trim $line] { }]
        if {[regexp {^\*\*\.subckt (.+)$} $line -> rest]} {
            if {$subckt ne {}} { error "$path: two subcircuit lines" }
            set subckt ".subckt $rest"
        } elseif {$line eq {} || [string match {\**} $line] || [string match .* $line]} {
            continue
        } else {
            lappend devices $line
        }
    }
    if {$subckt eq {}} { error "$path: no subcircuit line" }
    if {![llength $devices]} { error "$path: no device line" }
    return [concat [list $subckt] [lsort $devices]]
}

# Print the list, or compare it with a reference and print the lines that differ
if {[llength $argv] < 1 || [llength $argv] > 2} {
    puts stderr "usage: netlist_lines.tcl NETLIST ?REFERENCE?"
    exit 2
}
if {[catch {canonical [lindex $argv 0]} lines]} { puts stderr $lines; exit 2 }
if {[llength $argv] == 1} {
    puts [join $lines \n]
    exit 0
}
set reference [lindex $argv 1]
if {![file readable $reference]} { puts stderr "$reference: cannot read"; exit 2 }
set handle [open $reference]
set expected {}
foreach line [split [read $handle] \n] {
    if {$line ne {} && ![string match #* $line]} { lappend expected $line }
}
close $handle
if {![llength $expected]} { puts stderr "$reference: no lines"; exit 2 }
if {$lines eq $expected} { puts "same: [llength $lines] lines"; exit 0 }
foreach line $expected { if {$line ni $lines} { puts "missing: $line" } }
foreach line $lines { if {$line ni $expected} { puts "extra: $line" } }
if {[lsort $lines] eq [lsort $expected]} { puts "same lines, other order" }
exit 1
