#!/usr/bin/env tclsh
# Model parameter tests

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set fixtures [file join $cases model_logs]
set work [file join $root build parameter_tests]
file delete -force $work
file mkdir $work
source [file join $root tests report.tcl]
set decks {carrier comparator ota loop_network bridge}

proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Parameter lines of a file, comments dropped
proc parameter_lines {path} {
    if {![file exists $path]} { return {} }
    lsearch -all -inline -not -regexp [split [string trim [read_file $path]] \n] {^#}
}

# Run the parameter script on a copy of the fixture logs, each edit a {deck from to}
proc parameters {name edits} {
    global root fixtures work decks
    set folder [file join $work $name]
    file mkdir $folder
    set logs {}
    foreach deck $decks {
        set text [read_file [file join $fixtures $deck.log]]
        foreach edit $edits {
            lassign $edit target from to
            if {$target ne $deck} { continue }
            if {[string first $from $text] < 0} { error "fixture $deck.log has no '$from'" }
            set text [string map [list $from $to] $text]
        }
        write_file [file join $folder $deck.log] $text
        lappend logs [file join $folder $deck.log]
    }
    set output [file join $folder model.params]
    set status [catch {exec tclsh [file join $root scripts model_parameters.tcl] $output {*}$logs 2>@1} message]
    return [list $status $output $message]
}

# Run one model deck on the ideal cells; returns its printed figures
proc ideal_deck {deck} {
    global root cases work
    set source [split [read_file [file join $root benches model $deck.sp]] \n]
    set text [join [concat [lrange $source 0 0] [list ".param vdd=1.2" ".include [file join $cases model_ideal_cells.spice]"] [lrange $source 1 end]] \n]
    set path [file join $work ideal_$deck.sp]
    write_file $path $text
    set log [file join $work ideal_$deck.log]
    catch {exec ngspice -b $path > $log 2>@1}
    set figures [dict create]
    foreach line [split [read_file $log] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set figures $name $value }
    }
    return $figures
}

proc near {figures name expected tolerance} {
    if {![dict exists $figures $name]} {
        report ideal_$name 0 "not printed (expected $expected)"
        return
    }
    set value [dict get $figures $name]
    set ok [expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance * abs($expected)}]
    report ideal_$name $ok "$value (expected $expected within [expr {100 * $tolerance}]%)"
}

# Write the known file from the known logs
puts "running the parameter script on the fixture logs"
lassign [parameters known {}] status output message
set expected [parameter_lines [file join $fixtures expected.params]]
set written [parameter_lines $output]
report known_logs [expr {$status == 0 && $written eq $expected}] "[llength $written] of [llength $expected] lines as expected"
report known_header [expr {$status == 0 && [string match "# *model_parameters.tcl*" [lindex [split [read_file $output] \n] 0]]}] "the file names its generator"

# Refuse missing, repeated, garbled and insane figures
puts "running the parameter script on bad logs"
foreach {name edits says} {
    missing_figure {{ota {ota_gm_s = 5.9611956882e-05} {}}} {ota_gm_s is missing}
    duplicated_figure {{bridge {dead_time_s = 3.4050000000e-10} "dead_time_s = 3.4050000000e-10\nr_f_ohm = 2.0016853438e+06"}} {r_f_ohm is printed 2 times}
    garbled_figure {{comparator {comparator_delay_s = 6.9822500000e-08} {comparator_delay_s = 6.98225O0000e-08}}} {comparator_delay_s is not a number}
    not_a_number {{ota {ota_cout_f = 1.6640651663e-13} {ota_cout_f = nan}}} {ota_cout_f is not a number}
    complex_figure {{loop_network {c_int_f = 9.0217741935e-12} {c_int_f = 9.0217741935e-12,0.0000000000e+00}}} {c_int_f is not a number}
    negative_resistance {{bridge {bridge_ron_n_ohm = 1.4982388000e+00} {bridge_ron_n_ohm = -1.4982388000e+00}}} {bridge_ron_n_ohm = -1.4982388000e+00}
    swapped_peaks {{carrier {carrier_top_v = 4.1877720000e-01} {carrier_top_v = 2.9000000000e-01}}} {outside}
} {
    lassign [parameters $name $edits] status output message
    set ok [expr {$status != 0 && ![file exists $output] && [string first $says $message] >= 0}]
    report $name $ok "must fail and say '$says'"
}
set status [catch {exec tclsh [file join $root scripts model_parameters.tcl] [file join $work none.params] [file join $work no_such.log] 2>@1}]
report missing_log [expr {$status != 0}] "must fail"

# Refuse a run whose deck cannot find its cells
puts "running benches/model.sh with the carrier cells missing"
set folder [file join $work model_run]
file mkdir $folder
write_file [file join $folder header.spice] ".param vdd=1.2 vcm=0.6\n"
set status [catch {
    exec env SIGNOFF_DIR=$folder SIGNOFF_CORNER=tt SIGNOFF_HEADER=[file join $folder header.spice] \
        SIGNOFF_NETLIST=[file join $cases model_ideal_cells.spice] bash [file join $root benches model.sh] 2>@1
} message]
report model_missing_cell [expr {$status != 0 && [regexp {ngspice (stopped|reported).* on carrier} $message]}] "must fail on the carrier deck"
set status [catch {exec env -u SIGNOFF_DIR bash [file join $root benches model.sh] 2>@1} message]
report model_outside_signoff [expr {$status != 0 && [string first "SIGNOFF_DIR is not set" $message] >= 0}] "must fail"

# Measure ideal cells with known parameters
puts "running the bridge deck on ideal cells"
set figures [ideal_deck bridge]
near $figures bridge_ron_p_ohm 2.0 0.005
near $figures bridge_ron_n_ohm 1.5 0.005
near $figures gate_delay_s 20e-9 0.01
near $figures dead_time_s 5e-9 0.02
near $figures switching_energy_j 1.44e-12 0.03
near $figures bridge_static_w 1.44e-9 0.01

puts "running the loop network deck on ideal cells"
set figures [ideal_deck loop_network]
near $figures r_in_ohm 1.5e6 0.001
near $figures r_f_ohm 2.5e6 0.001
near $figures r_half_ohm 0.8e6 0.001
near $figures c_int_f 7e-12 0.001

# Output conductance 10 nS + 30 nS/V x (out - 0.3) gives Rout at each level
puts "running the OTA deck on ideal cells"
set figures [ideal_deck ota]
near $figures ota_gm_s 50e-6 0.005
near $figures ota_cout_f 0.2e-12 0.01
near $figures ota_offset_p_v 0.2e-3 0.01
near $figures ota_offset_n_v 0.2e-3 0.01
near $figures trim_step_v 0.5e-3 0.01
near $figures ota_out_min_v 0.049 0.05
near $figures ota_out_max_v 0.901 0.005
near $figures ota_supply_w 1.2e-6 0.001
foreach {level millivolts} {0.15 150 0.225 225 0.3 300 0.375 375 0.45 450} {
    near $figures ota_rout_${millivolts}mv_ohm [expr {1.0 / (10e-9 + 30e-9 * ($level - 0.3))}] 0.015
}

finish
