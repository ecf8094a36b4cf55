#!/usr/bin/env tclsh
# Real-number model parameters from the block logs

proc fail {message} {
    puts stderr "model_parameters: $message"
    exit 1
}

# Figures the block decks print, with their sane ranges in SI units
set ranges {
    vdd_v                   0.9     1.5
    vmid_v                  0.2     0.4
    carrier_frequency_hz    100e3   500e3
    carrier_top_v           0.3     0.6
    carrier_bottom_v        0.0     0.3
    carrier_supply_w        1e-7    1e-3
    reference_w             1e-8    1e-4
    comparator_hysteresis_v 1e-3    0.1
    comparator_delay_s      1e-9    1e-6
    ota_gm_s                1e-6    1e-3
    ota_cout_f              1e-15   10e-12
    ota_out_min_v           -0.01   0.3
    ota_out_max_v           0.3     1.5
    ota_rout_150mv_ohm      1e4     1e11
    ota_rout_225mv_ohm      1e4     1e11
    ota_rout_300mv_ohm      1e4     1e11
    ota_rout_375mv_ohm      1e4     1e11
    ota_rout_450mv_ohm      1e4     1e11
    ota_offset_p_v          -0.05   0.05
    ota_offset_n_v          -0.05   0.05
    trim_step_v             1e-4    2e-3
    ota_supply_w            1e-7    1e-3
    r_in_ohm                1e5     1e8
    r_f_ohm                 1e5     1e8
    r_half_ohm              5e4     5e7
    c_int_f                 1e-12   1e-10
    gate_delay_s            1e-11   1e-7
    dead_time_s             1e-12   1e-7
    bridge_ron_p_ohm        0.1     20
    bridge_ron_n_ohm        0.1     20
    switching_energy_j      1e-14   1e-9
    bridge_static_w         0       1e-4
}
set measured [dict create]
foreach {name low high} $ranges { dict set measured $name [list $low $high] }

# Receiver model of the driver benches
set receiver {load_r_ohm 100 load_l_h 1e-3}

# Order of the parameter file
set written {
    vdd_v vmid_v carrier_frequency_hz carrier_top_v carrier_bottom_v
    comparator_hysteresis_v comparator_delay_s
    ota_gm_s ota_cout_f ota_out_min_v ota_out_max_v
    ota_rout_150mv_ohm ota_rout_225mv_ohm ota_rout_300mv_ohm ota_rout_375mv_ohm ota_rout_450mv_ohm
    ota_offset_p_v ota_offset_n_v trim_step_v
    r_in_ohm r_f_ohm r_half_ohm c_int_f
    gate_delay_s dead_time_s bridge_ron_p_ohm bridge_ron_n_ohm switching_energy_j
    quiescent_power_w load_r_ohm load_l_h
}

if {[llength $argv] < 2} { fail "usage: model_parameters.tcl OUTPUT LOG..." }
set output [lindex $argv 0]
set logs [lrange $argv 1 end]

# Collect every printed figure of a known name, with where it came from
set found [dict create]
foreach log $logs {
    if {![file readable $log]} { fail "cannot read $log" }
    set handle [open $log]
    set number 0
    foreach line [split [read $handle] \n] {
        incr number
        if {![regexp {^(\w+) = (.*)$} $line -> name value]} { continue }
        if {![dict exists $measured $name]} { continue }
        dict lappend found $name [list $value "[file tail $log]:$number"]
    }
    close $handle
}

# Check each figure: present once, a plain number, within its range
set errors {}
set value [dict create]
dict for {name limits} $measured {
    lassign $limits low high
    if {![dict exists $found $name]} {
        lappend errors "$name is missing"
        continue
    }
    set entries [dict get $found $name]
    if {[llength $entries] > 1} {
        lappend errors "$name is printed [llength $entries] times ([join [lmap entry $entries {lindex $entry 1}] {, }])"
        continue
    }
    lassign [lindex $entries 0] text place
    if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $text]} {
        lappend errors "$name is not a number at $place: '$text'"
        continue
    }
    if {$text < $low || $text > $high} {
        lappend errors "$name = $text at $place is outside $low to $high"
        continue
    }
    dict set value $name $text
}
if {[dict exists $value carrier_top_v] && [dict exists $value carrier_bottom_v]
        && [dict get $value carrier_top_v] <= [dict get $value carrier_bottom_v]} {
    lappend errors "carrier_top_v is not above carrier_bottom_v"
}
if {[dict exists $value ota_out_min_v] && [dict exists $value ota_out_max_v]
        && [dict get $value ota_out_max_v] <= [dict get $value ota_out_min_v]} {
    lappend errors "ota_out_max_v is not above ota_out_min_v"
}
if {[llength $errors]} {
    foreach error $errors { puts stderr "model_parameters: $error" }
    fail "[llength $errors] of [dict size $measured] figures failed, no parameter file written"
}

# Sum the static supply: carrier with its three comparators, reference, two OTAs, two legs
dict set value quiescent_power_w [expr {
    [dict get $value carrier_supply_w] + [dict get $value reference_w]
    + 2 * [dict get $value ota_supply_w] + 2 * [dict get $value bridge_static_w]}]
set value [dict merge $value $receiver]

# Write the parameter file
set lines [list "# Real-number model parameters, written by scripts/model_parameters.tcl"]
foreach name {SIGNOFF_CORNER SIGNOFF_PROCESS SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_SEED} {
    if {[info exists env($name)] && $env($name) ne ""} {
        lappend lines "# [string tolower [string range $name 8 end]] $env($name)"
    }
}
lappend lines "# from [join [lmap log $logs {file tail $log}] {, }]"
foreach name $written {
    set line "$name = [format %.10g [dict get $value $name]]"
    lappend lines $line
    puts $line
}
set handle [open $output w]
puts $handle [join $lines \n]
close $handle
