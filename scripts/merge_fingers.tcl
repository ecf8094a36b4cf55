#!/usr/bin/env tclsh
# Parallel finger merge of an extracted netlist

source [file join [file dirname [info script]] netlist.tcl]

if {[llength $argv] != 2} { fail "usage: merge_fingers.tcl EXTRACTED MERGED" }
lassign $argv input target
set lines [read_subcircuit $input]

set result [merge_fingers $lines]
if {[dict get $result fingers] == 0} { fail "$input holds no MOS device" }

# Place the merged devices ahead of .ends
set others [dict get $result others]
set merged [dict get $result merged]
set ends [lsearch -regexp $others {^\.ends}]
set output [concat [lrange $others 0 [expr {$ends - 1}]] $merged [lrange $others $ends end]]
write_netlist $target "* merged from $input by scripts/merge_fingers.tcl" $output
puts "merge_fingers: [dict get $result fingers] fingers, [dict get $result dummies] tied dummies dropped, [llength $merged] devices in $target"
