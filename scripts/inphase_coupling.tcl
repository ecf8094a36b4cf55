#!/usr/bin/env tclsh
# Comparator in-phase coupling: the extracted capacitance between two switching nets that
# move the same way on an edge. na and nb move against each other; M7 pulls pm down as nb
# rises, and each inverter of the buffer flips the phase, so na, pm and o2 move together,
# and so do nb, o1 and out. A capacitor between two of one set is positive feedback across
# the gain of the output chain.

set sets {{na pm o2} {nb o1 out}}

source [file join [file dirname [info script]] comparator_caps.tcl]

set subcircuit [comparator_subcircuit [netlist_argument $argv inphase_coupling.tcl]]
require_nets $subcircuit [concat {*}$sets]
set caps [capacitors $subcircuit]

# Print each of the six pairs and the largest, in fF
set largest 0.0
foreach set $sets {
    foreach {i j} {0 1 0 2 1 2} {
        set a [lindex $set $i]
        set b [lindex $set $j]
        set femtofarads [coupling_ff $caps $a $b]
        puts [format "%s_%s_ff = %.6g" $a $b $femtofarads]
        if {$femtofarads > $largest} { set largest $femtofarads }
    }
}
puts [format "inphase_coupling_max_ff = %.6g" $largest]
