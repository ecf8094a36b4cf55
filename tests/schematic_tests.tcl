#!/usr/bin/env tclsh
# Schematic tests

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build schematic_tests]
file delete -force $work
file mkdir $work
source [file join $root tests report.tcl]
set known_misses {}

set cells {ota_trim comparator carrier_core reference_divider loop_network gate_driver bridge_leg}
set lines_script [file join $root scripts netlist_lines.tcl]
set xschemrc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc]

# Compare a netlist with a canonical form; returns {exit_status output}
proc compare {netlist reference} {
    global lines_script
    set status [catch {exec tclsh $lines_script $netlist $reference 2>@1} output]
    if {$status} {
        set status [expr {[lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : 2}]
    }
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $status [string map [list \n {; }] $output]]
}

# Netlist one schematic with xschem into a folder; returns the netlist's path or ""
proc netlist {schematic folder} {
    global xschemrc
    file mkdir $folder
    catch {exec xschem -n -s -q -x --rcfile $xschemrc --tcl {set undo_type memory} \
               -o $folder $schematic 2>@1}
    set out [file join $folder [file rootname [file tail $schematic]].spice]
    if {![file exists $out] || [file size $out] == 0} { return "" }
    set handle [open $out]
    set text [read $handle]
    close $handle
    if {[string match {*IS MISSING*} $text]} { return "" }
    return $out
}

# The measurement itself: a known answer, other order, a changed line, bad input
set reference [file join $root tests cases netlist_known.lines]
puts "running the canonical form on known netlists"
lassign [compare [file join $root tests cases netlist_known.spice] $reference] status output
report lines_known [expr {$status == 0}] $output
lassign [compare [file join $root tests cases netlist_reordered.spice] $reference] status output
report lines_reordered [expr {$status == 0}] "continuation joined, lines in another order: $output"
lassign [compare [file join $root tests cases netlist_swapped_pins.spice] $reference] status output
report lines_swapped_pins [expr {$status == 1}] "drain and source swapped must differ: $output"
lassign [compare [file join $root tests cases netlist_port_order.spice] $reference] status output
report lines_port_order [expr {$status == 1}] "ports in another order must differ"
lassign [compare [file join $work no_such.spice] $reference] status output
report lines_missing_netlist [expr {$status == 2}] "must fail: $output"
lassign [compare [file join $root tests cases netlist_no_subckt.spice] $reference] status output
report lines_no_subckt [expr {$status == 2}] "must fail: $output"
lassign [compare [file join $root tests cases netlist_known.spice] [file join $work no_such.lines]] status output
report lines_missing_reference [expr {$status == 2}] "must fail: $output"

# Every cell as built by make cells, and drawn with wires
foreach cell $cells {
    lassign [compare [file join $root build cells $cell.spice] \
                 [file join $root tests cases netlists $cell.lines]] status output
    report "netlist_$cell" [expr {$status == 0}] $output
    set handle [open [file join $root cells $cell.sch]]
    set wires [regexp -all -line {^N } [read $handle]]
    close $handle
    report "wired_$cell" [expr {$wires > 0}] "$wires wires"
}

# Planted schematic faults: a patched copy of the cells must no longer match
foreach {patch cell} {tests/faults/schematic_wire_dropped.patch comparator
                      tests/faults/schematic_wire_crossed.patch ota_trim} {
    set name [file rootname [file tail $patch]]
    set copy [file join $work $name]
    file mkdir $copy
    file copy [file join $root cells] [file join $copy cells]
    if {[catch {exec patch -p1 -d $copy -i [file join $root $patch] 2>@1} message]} {
        report $name 0 "patch did not apply: $message"
        continue
    }
    set out [netlist [file join $copy cells $cell.sch] [file join $copy build]]
    if {$out eq ""} {
        report $name 0 "xschem wrote no netlist"
        continue
    }
    lassign [compare $out [file join $root tests cases netlists $cell.lines]] status output
    report $name [expr {$status == 1}] "must differ: $output"
}

finish
