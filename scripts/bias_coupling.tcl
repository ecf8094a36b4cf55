#!/usr/bin/env tclsh
# Comparator bias-line coupling: the extracted capacitance from ibias to each switching net

set switching {na nb o1 o2 out}

source [file join [file dirname [info script]] comparator_caps.tcl]

set subcircuit [comparator_subcircuit [netlist_argument $argv bias_coupling.tcl]]
if {"ibias" ni [dict get $subcircuit ports]} {
    fail "the comparator has no ibias port (ports: [dict get $subcircuit ports])"
}
require_nets $subcircuit $switching
set caps [capacitors $subcircuit]

# Print the figures in fF
set largest 0.0
foreach net $switching {
    set femtofarads [coupling_ff $caps ibias $net]
    puts [format "ibias_%s_ff = %.6g" $net $femtofarads]
    if {$femtofarads > $largest} { set largest $femtofarads }
}
puts [format "ibias_coupling_max_ff = %.6g" $largest]
