#!/usr/bin/env tclsh
# Tayreceiverdriver tests

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build tests]
file delete -force $work
file mkdir $work
source [file join $root tests report.tcl]

# Copy a case from tests/cases into the work folder with substitutions
proc case_copy {case name extension substitutions} {
    global root work
    set handle [open [file join $root tests cases $case]]
    set text [string map $substitutions [read $handle]]
    close $handle
    set copy [file join $work $name$extension]
    set handle [open $copy w]
    puts -nonewline $handle $text
    close $handle
    return $copy
}

# Run one ngspice deck from tests/cases with substitutions
proc spice {case name substitutions} {
    global work
    set deck [case_copy $case $name .sp $substitutions]
    set log [file join $work $name.log]
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        puts "ngspice on $name: $message"
    }
    return $log
}

# Run a measurement script on one file; returns {status figures output}
proc script_figures {script path} {
    global root
    set status [catch {exec tclsh [file join $root scripts $script] $path 2>@1} output]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set figures $name $value }
    }
    return [list $status $figures $output]
}

# Run the THD measurement on a log; returns {status figures output}
proc thd_figures {log} {
    return [script_figures thd_figures.tcl $log]
}

# Read the named figures that a deck printed; returns a dict
proc log_figures {log names} {
    set figures [dict create]
    set handle [open $log]
    foreach line [split [read $handle] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value] && $name in $names} { dict set figures $name $value }
    }
    close $handle
    return $figures
}

# One figure of a dict, or none
proc figure {figures name} {
    expr {[dict exists $figures $name] ? [dict get $figures $name] : "none"}
}

proc within {value low high} {
    expr {[string is double -strict $value] && $value >= $low && $value <= $high}
}

# Measure ideal three-level currents
foreach carrier {205k 297k} {
    puts "running the ideal three-level load current at $carrier"
    set log [spice three_level.sp three_level_$carrier [list @FCAR@ $carrier]]
    lassign [thd_figures $log] status figures output
    set thd [figure $figures thd_pct]
    report "ideal_three_level_$carrier" [expr {$status == 0 && [within $thd 0 0.05]}] "thd_pct=$thd (under 0.05)"
    set gain [figure $figures gain_db]
    report "ideal_three_level_gain_$carrier" [expr {$status == 0 && [within $gain -0.05 0.05]}] "gain_db=$gain"
}

# Measure a known distortion
puts "running the known two-harmonic current"
set log [spice two_harmonics.sp two_harmonics {}]
lassign [thd_figures $log] status figures output
set thd [figure $figures thd_pct]
report known_thd [expr {$status == 0 && [within $thd 1.108 1.128]}] "thd_pct=$thd (1.118)"
set gain [figure $figures gain_db]
report known_gain [expr {$status == 0 && [within $gain -6.07 -5.97]}] "gain_db=$gain (-6.02)"

# Refuse missing and garbled input
puts "running the THD measurement on bad input"
lassign [thd_figures [file join $work no_such.log]] status
report thd_missing_log [expr {$status != 0}] "must fail"
set coarse [spice two_harmonics.sp coarse_grid {"set fourgridsize=20000" "set fourgridsize=200"}]
lassign [thd_figures $coarse] status
report thd_coarse_grid [expr {$status != 0}] "must fail"
set short [spice two_harmonics.sp short_list {"set nfreqs=11" "set nfreqs=9"}]
lassign [thd_figures $short] status
report thd_short_list [expr {$status != 0}] "must fail"
set handle [open $log]
set lines [split [read $handle] \n]
close $handle
set cut [lsearch -regexp $lines {^ 6 }]
set handle [open [file join $work cut.log] w]
puts $handle [join [lrange $lines 0 [expr {$cut - 1}]] \n]
close $handle
lassign [thd_figures [file join $work cut.log]] status
report thd_cut_table [expr {$status != 0}] "must fail"
set handle [open [file join $work garbled.log] w]
puts $handle [string map {"thd_load_ohm = 100.785" "thd_load_ohm = ohm"} [join $lines \n]]
close $handle
lassign [thd_figures [file join $work garbled.log]] status
report thd_garbled_figure [expr {$status != 0}] "must fail"

# Measure a known integrating loop
set fragment [file join $root benches loop_gain.ngspice]
foreach {unity low high ratio_low ratio_high} {41k 40.0 42.0 0.49 0.515 25k 24.3 25.7 0.298 0.315} {
    puts "running the known integrating loop at $unity"
    set figures [log_figures [spice loop_integrator.sp loop_$unity [list @UNITY@ $unity @FRAGMENT@ $fragment]] {unity_gain_khz unity_gain_ratio}]
    set value [figure $figures unity_gain_khz]
    report loop_unity_$unity [within $value $low $high] "unity_gain_khz=$value"
    set value [figure $figures unity_gain_ratio]
    report loop_ratio_$unity [within $value $ratio_low $ratio_high] "unity_gain_ratio=$value"
}
puts "running the loop gain measurement on bad input"
set figures [log_figures [spice loop_integrator.sp loop_below [list @UNITY@ 5k @FRAGMENT@ $fragment]] {unity_gain_khz unity_gain_ratio}]
report loop_no_crossing [expr {![dict exists $figures unity_gain_khz]}] "must print no figure"
set figures [log_figures [spice loop_integrator.sp loop_missing [list @UNITY@ 41k @FRAGMENT@ $fragment "vtone1 loop_fb" "vtone1 other_fb" "integ 0 loop_fb" "integ 0 other_fb"]] {unity_gain_khz unity_gain_ratio}]
report loop_missing_node [expr {![dict exists $figures unity_gain_khz]}] "must print no figure"

# Measure known offsets over whole carrier periods
set fragment [file join $root benches calibrated_offsets.ngspice]
puts "running the known offsets"
set figures [log_figures [spice offset_window.sp offset_window [list @VGP@ xdut.xchan_p.vg @LREC@ lrec @FRAGMENT@ $fragment]] {offset_p_mv offset_n_mv output_offset_mv ripple_ua}]
foreach {name low high} {offset_p_mv 0.49 0.51 offset_n_mv -0.26 -0.24 output_offset_mv 2.95 3.05 ripple_ua 70.0 71.4} {
    set value [figure $figures $name]
    report known_$name [within $value $low $high] "$name=$value"
}
puts "running the offset measurement on bad input"
set figures [log_figures [spice offset_window.sp offset_missing [list @VGP@ xdut.xchan_p.other @LREC@ lrec @FRAGMENT@ $fragment]] {offset_p_mv offset_n_mv output_offset_mv}]
report offset_missing_node [expr {![dict exists $figures offset_p_mv]}] "must print no offset_p_mv"
set figures [log_figures [spice offset_window.sp ripple_missing [list @VGP@ xdut.xchan_p.vg @LREC@ lother @FRAGMENT@ $fragment]] {offset_p_mv ripple_ua}]
report ripple_missing_branch [expr {![dict exists $figures ripple_ua]}] "must print no ripple_ua"

# Merge parallel fingers of a known netlist
proc merge {script input name args} {
    global root work
    set output [file join $work $name.spice]
    set status [catch {exec tclsh [file join $root scripts $script.tcl] $input $output {*}$args 2>@1} message]
    set lines {}
    if {$status == 0} {
        set handle [open $output]
        set lines [split [read $handle] \n]
        close $handle
    }
    return [list $status $lines $message [file exists $output]]
}
proc device {lines name} {
    set line [lsearch -inline -regexp $lines "^$name "]
    set fields [dict create]
    foreach field [lrange [regexp -all -inline {\S+} $line] 1 end] {
        if {[regexp {^(\w+)=(\S+)$} $field -> key value]} { dict set fields $key $value } else { dict lappend fields nets $field }
    }
    return $fields
}

# Run a merge on a copy of a case with one text replaced; it must fail and write nothing
proc merge_refused {script case name from to} {
    set input [case_copy $case $name .in [list $from $to]]
    lassign [merge $script $input $name] status lines message written
    report $name [expr {$status != 0 && !$written}] "must fail and write nothing"
}

puts "running the finger merge on a known netlist"
set cases [file join $root tests cases]
lassign [merge merge_fingers [file join $cases fingers.spice] fingers] status lines message
set merged [device $lines X0]
report merge_three_fingers [expr {$status == 0 && [dict get $merged ng] == 3 && abs([dict get $merged w] - 1.5e-6) < 1e-12}] "ng=[expr {[dict exists $merged ng] ? [dict get $merged ng] : {none}}] w=[expr {[dict exists $merged w] ? [dict get $merged w] : {none}}]"
report merge_drain_area [expr {$status == 0 && abs([dict get $merged ad] - 285e-15) < 1e-18 && abs([dict get $merged as] - 160e-15) < 1e-18}] "ad=[dict get $merged ad] as=[dict get $merged as] (285f and 160f)"
report merge_nets [expr {[lrange [dict get $merged nets] 0 4] eq {out inp tail vdd sg13_lv_pmos}}] "nets [dict get $merged nets]"
set wide [device $lines X3]
report merge_keeps_other_width [expr {[dict exists $wide ng] && [dict get $wide ng] == 1 && abs([dict get $wide w] - 1e-6) < 1e-12}] "X3 stays one finger of 1 um"
report merge_drops_tied_dummy [expr {![llength [lsearch -all -regexp $lines {^X4 }]] && [llength [lsearch -all -regexp $lines {^X5 tail vss cap_cmim}]] && [llength [lsearch -all -regexp $lines {^Cw0 }]]}] "dummy dropped, capacitors kept"
report merge_device_count [expr {[llength [lsearch -all -regexp $lines {sg13_lv_pmos}]] == 2}] "two MOS devices"

# Run a merge on a missing file and on garbled copies of a case; each must fail
proc merge_refusals {script case missing garbled} {
    global work
    lassign [merge $script [file join $work no_such.spice] $missing] status lines message written
    report $missing [expr {$status != 0 && !$written}] "must fail and write nothing"
    foreach {name from to} $garbled {
        merge_refused $script $case $name $from $to
    }
}

puts "running the finger merge on bad input"
merge_refusals merge_fingers fingers.spice merge_missing_file {
    merge_no_width " w=1u l=2u" " l=2u"
    merge_bad_number "ad=95f pd=0.88u as=60f ps=0.6u w=1u" "ad=95x pd=0.88u as=60f ps=0.6u w=1u"
    merge_no_ends ".ends pair" ""
}

# Merge series segments of a known netlist
proc lengths {lines one two} {
    set found {}
    foreach line [lsearch -all -inline -regexp $lines { rppd }] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lsort [lrange $fields 1 2]] eq [lsort [list $one $two]] && [regexp { l=(\S+)} $line -> length]} {
            lappend found $length
        }
    }
    return $found
}
proc femtofarads {lines one two} {
    set found {}
    foreach line [lsearch -all -inline -regexp $lines {^C}] {
        lassign [regexp -all -inline {\S+} $line] name first second value
        if {[lsort [list $first $second]] eq [lsort [list $one $two]]} { lappend found [expr {$value * 1e15}] }
    }
    return $found
}
proc exact_capacitors {lines expected} {
    set ok 1
    set detail {}
    foreach {one two value} $expected {
        set found [femtofarads $lines $one $two]
        if {[llength $found] != 1 || abs([lindex $found 0] - $value) > 1e-6} { set ok 0 }
        lappend detail "$one-$two=[join $found +] ($value)"
    }
    return [list $ok [join $detail {, }]]
}
puts "running the series merge on a known netlist"
lassign [merge merge_series [file join $cases series.spice] series] status lines message
set found [lengths $lines a b]
report series_three_segments [expr {$status == 0 && $found eq {30u}}] "a-b l=$found (30u)"
report series_end_capacitors {*}[exact_capacitors $lines {a vss 4 b vss 3 a x 1 b x 2.5}]
report series_own_coupling {*}[exact_capacitors $lines {a b 6}]
set found [lengths $lines c d]
report series_coupled_length [expr {$found eq {20u}}] "c-d l=$found (20u)"
report series_coupled_chains {*}[exact_capacitors $lines {a c 3 a d 1 b c 6 b d 2 c vss 1 d vss 3}]
report series_either_order {*}[exact_capacitors $lines {p vss 1.5 b x 2.5}]
set found [concat [lengths $lines e t] [lengths $lines t f]]
report series_stops_at_gate [expr {$found eq {8u 8u} && [lindex [exact_capacitors $lines {t vss 2}] 0]}] "e-t and t-f l=$found (8u 8u), t-vss kept"
set found [concat [lengths $lines q p] [lengths $lines p r]]
report series_stops_at_port [expr {$found eq {6u 6u}}] "q-p and p-r l=$found (6u 6u)"
set inside [lsearch -all -inline -regexp $lines {\m(n1|n2|m1|m2|m3)\M}]
set count [llength [lsearch -all -regexp $lines { rppd }]]
report series_counts [expr {![llength $inside] && $count == 6 && [llength [lsearch -all -regexp $lines {^C}]] == 13}] "$count resistors (6), 13 capacitors, no internal node left"
report series_summary [string match {*12 segments in 6 resistor sections, 1 shorted segments dropped, 12 capacitors of 42 fF in 13 of 36 fF (6 fF shorted)*} $message] $message
set merged [device $lines X9]
report series_merges_fingers [expr {[dict exists $merged ng] && [dict get $merged ng] == 2 && abs([dict get $merged w] - 2e-6) < 1e-12}] "X9 ng=2 w=2u"

puts "running the series merge on a chain longer than one section"
lassign [merge merge_series [file join $cases series_sections.spice] series_sections 5] status lines message
set found [concat [lengths $lines g k5] [lengths $lines k5 h]]
report series_sections [expr {$status == 0 && $found eq {50u 20u}}] "g-k5 and k5-h l=$found (50u 20u)"
report series_section_capacitors {*}[exact_capacitors $lines {g vss 3 k5 vss 4 h vss 2}]

puts "running the series merge on bad input"
merge_refusals merge_series series.spice series_missing_file {
    series_garbled_value "Cw7 n2 m1 12f" "Cw7 n2 m1 1.2.f"
    series_short_capacitor "Cw9 t vss 2f" "Cw9 t vss"
    series_unequal_width "X1 n2 n1 vss rppd l=10u w=0.5u" "X1 n2 n1 vss rppd l=10u w=1u"
    series_unequal_body "X5 m2 m3 vss" "X5 m2 m3 vdd"
    series_ring "X13 vss vss vss rppd l=10u w=0.5u" "X13 k1 k2 vss rppd l=10u w=0.5u\nX14 k2 k1 vss rppd l=10u w=0.5u"
    series_no_ends ".ends ladder" ""
}
lassign [merge merge_series [file join $cases series_sections.spice] series_bad_section 0] status lines message written
report series_bad_section [expr {$status != 0 && !$written}] "a section of 0 segments must fail and write nothing"

# Run the calibration logic in d_cosim against fixed null codes
puts "running the calibration logic in ngspice d_cosim"
set handle [open [file join $root spice calibration_logic.spice]]
set wrapper [string map [list {$ROOT} $root] [read $handle]]
close $handle
set handle [open [file join $work calibration_logic.spice] w]
puts -nonewline $handle $wrapper
close $handle
set figures [log_figures [spice cosim_smoke.sp cosim_smoke [list spice/calibration_logic.spice [file join $work calibration_logic.spice]]] {cal_at_zero code_p_at_zero code_n_at_zero code_p code_n ready_us}]
foreach {name low high} {cal_at_zero 1.1 1.3 code_p_at_zero 32 32 code_n_at_zero 32 32 code_p 44 44 code_n 19 19 ready_us 106.4 106.6} {
    set value [figure $figures $name]
    report cosim_$name [within $value $low $high] "$name=$value"
}

# Measure known second-order steps, rising and falling
set fragment [file join $root benches step_overshoot.ngspice]
set step_defaults [list @START@ 0 @LOW@ 0 @HIGH@ 1 @SIGN@ 1 @STOP@ 60u @NODE@ response @R@ 1k @FRAGMENT@ $fragment]
proc step_case {name settings} {
    global step_defaults
    set substitutions [dict merge $step_defaults $settings]
    if {[dict get $substitutions @START@] eq "0"} {
        dict set substitutions @START@ [dict get $substitutions @LOW@]
    }
    return [log_figures [spice second_order_step.sp step_$name $substitutions] {overshoot_pct undershoot_pct}]
}
foreach {name settings overshoot_low overshoot_high back_low back_high} {
    rising_half {} 16.0 16.6 2.5 2.8
    falling_half {@LOW@ 1 @HIGH@ 0 @SIGN@ -1} 16.0 16.6 2.5 2.8
    rising_light {@R@ 600} 36.8 37.6 13.5 14.2
    rising_heavy {@R@ 4k} 0 0.05 0 0.05
} {
    puts "running the known second-order step $name"
    set figures [step_case $name $settings]
    set value [figure $figures overshoot_pct]
    report step_overshoot_$name [within $value $overshoot_low $overshoot_high] "overshoot_pct=$value ($overshoot_low to $overshoot_high)"
    set value [figure $figures undershoot_pct]
    report step_undershoot_$name [within $value $back_low $back_high] "undershoot_pct=$value ($back_low to $back_high)"
}
puts "running the step measurement on bad input"
foreach {name settings} {
    missing_node {@NODE@ other}
    wrong_direction {@SIGN@ -1}
    no_step {@HIGH@ 0}
    not_at_rest {@START@ 0.5}
    not_settled {@STOP@ 8u}
} {
    set figures [step_case $name $settings]
    report step_$name [expr {![dict exists $figures overshoot_pct]}] "must print no overshoot_pct"
}

# Run the logic tests
if {[file exists [file join $root tests logic run.sh]]} {
    puts "running the calibration logic tests"
    set status [catch {exec bash [file join $root tests logic run.sh] >@stdout 2>@1}]
    report calibration_logic [expr {$status == 0}] ""
} else {
    report calibration_logic 0 "tests/logic/run.sh is missing"
}

# Measure the bias-line coupling of known netlists
proc bias_case {name substitutions} {
    return [case_copy bias_coupling.spice $name .spice $substitutions]
}
proc coupling_figures {script input} {
    global root
    set status [catch {exec tclsh [file join $root scripts $script] $input 2> [file rootname $input].err} output]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set figures $name $value }
    }
    return [list $status $figures]
}
proc bias_coupling {input} {
    return [coupling_figures bias_coupling.tcl $input]
}
proc exactly {value expected} {
    expr {[string is double -strict $value] && abs($value - $expected) < 1e-6}
}
puts "running the bias coupling on a known netlist"
lassign [bias_coupling [bias_case bias_known {}]] status figures
foreach {net expected} {na 4.25 nb 0.75 o1 1.2 o2 0.3125 out 2.625} {
    set value [figure $figures ibias_${net}_ff]
    report bias_known_$net [expr {$status == 0 && [exactly $value $expected]}] "ibias_${net}_ff=$value ($expected)"
}
set na [figure $figures ibias_na_ff]
set out [figure $figures ibias_out_ff]
report bias_split_pairs [expr {[exactly $na 4.25] && [exactly $out 2.625]}] "na=$na (2.5 + 1.75) out=$out (1.5 + 1.125), both orders"
set value [figure $figures ibias_coupling_max_ff]
report bias_max_na [exactly $value 4.25] "ibias_coupling_max_ff=$value (4.25)"
lassign [bias_coupling [bias_case bias_out_largest {"Cw7 out ibias 1.125fF" "Cw7 out ibias 3.5fF"}]] status figures
set value [figure $figures ibias_coupling_max_ff]
set na [figure $figures ibias_na_ff]
report bias_max_out [expr {$status == 0 && [exactly $value 5.0] && [exactly $na 4.25]}] "ibias_coupling_max_ff=$value (5) na=$na"
lassign [bias_coupling [bias_case bias_zero_net {"CW5 o2 ibias 0.3125F" "CW5 o2 vss 0.3125F"}]] status figures
set value [figure $figures ibias_o2_ff]
report bias_zero_net [expr {$status == 0 && [exactly $value 0]}] "ibias_o2_ff=$value (0)"

puts "running the bias coupling on bad input"
lassign [bias_coupling [file join $work no_such.spice]] status figures
report bias_missing_file [expr {$status != 0 && ![dict size $figures]}] "must fail and print no figure"
foreach {name substitutions} {
    bias_no_comparator {".subckt comparator inp" ".subckt latch inp"}
    bias_no_port {"comparator inp inn out ibias vdd vss" "comparator inp inn out bias vdd vss"}
    bias_renamed_net {" o2 " " o2b "}
    bias_garbled_value {"Cw3 nb ibias 0.75f" "Cw3 nb ibias 0.7.5f"}
    bias_short_line {"Cw4 ibias o1 1.2e-3p" "Cw4 ibias o1"}
} {
    lassign [bias_coupling [bias_case $name $substitutions]] status figures
    report $name [expr {$status != 0 && ![dict size $figures]}] "must fail and print no figure"
}

# Measure the in-phase coupling of known netlists
proc inphase_case {name substitutions} {
    return [case_copy inphase_coupling.spice $name .spice $substitutions]
}
puts "running the in-phase coupling on a known netlist"
lassign [coupling_figures inphase_coupling.tcl [inphase_case inphase_known {}]] status figures
foreach {pair expected} {na_pm 12.5 na_o2 0.25 pm_o2 1.0 nb_o1 0.375 nb_out 0.5 o1_out 4.5} {
    set value [figure $figures ${pair}_ff]
    report inphase_known_$pair [expr {$status == 0 && [exactly $value $expected]}] "${pair}_ff=$value ($expected)"
}
set value [figure $figures inphase_coupling_max_ff]
report inphase_max_first_set [exactly $value 12.5] "inphase_coupling_max_ff=$value (12.5, na to pm, 10 + 2.5 in both orders)"
lassign [coupling_figures inphase_coupling.tcl [inphase_case inphase_max_second {"Cc0 na pm 10f" "Cc0 na pm 1f"}]] status figures
set value [figure $figures inphase_coupling_max_ff]
set napm [figure $figures na_pm_ff]
report inphase_max_second_set [expr {$status == 0 && [exactly $value 4.5] && [exactly $napm 3.5]}] \
    "inphase_coupling_max_ff=$value (4.5, o1 to out) na_pm_ff=$napm (3.5)"
puts "running the in-phase coupling on bad input"
lassign [coupling_figures inphase_coupling.tcl [file join $work no_such.spice]] status figures
report inphase_missing_file [expr {$status != 0 && ![dict size $figures]}] "must fail and print no figure"
foreach {name substitutions} {
    inphase_no_comparator {".subckt comparator inp" ".subckt latch inp"}
    inphase_no_pm {" pm" " pq"}
    inphase_garbled_value {"Cc4 nb o1 0.375fF" "Cc4 nb o1 0.3x75fF"}
    inphase_short_line {"Cc6 o1 out 3f" "Cc6 o1 out"}
} {
    lassign [coupling_figures inphase_coupling.tcl [inphase_case $name $substitutions]] status figures
    report $name [expr {$status != 0 && ![dict size $figures]}] "must fail and print no figure"
}

# Sum the CPU time of known run folders
proc cpu_minutes {folder} {
    global root
    set status [catch {exec tclsh [file join $root scripts cpu_minutes.tcl] $folder 2>@1} output]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set figures $name $value }
        if {[regexp {^(\w+)\s+(\d+) decks\s+(\S+) CPU minutes$} $line -> bench runs minutes]} {
            dict set figures ${bench}_minutes $minutes
        }
    }
    return [list $status $figures $output]
}
proc cpu_case {name} {
    global root work
    set copy [file join $work $name]
    file delete -force $copy
    file copy [file join $root tests cases cpu_runs] $copy
    return $copy
}
puts "running the CPU sum on known runs"
lassign [cpu_minutes [cpu_case cpu_known]] status figures
set total [figure $figures cpu_minutes]
set thd [figure $figures thd_minutes]
set startup [figure $figures startup_minutes]
set model [figure $figures model_minutes]
report cpu_known [expr {$status == 0 && [exactly $total 5.5] && [exactly $thd 4.0] && [exactly $startup 0.5] && [exactly $model 1.0]}] \
    "cpu_minutes=$total (5.5) thd=$thd (4.0, 90 + 150 s) startup=$startup (0.5) model=$model (1.0, a command's own deck log)"
set folder [cpu_case cpu_stopped]
write_file [file join $folder spec thd slow_cold run.log] "doAnalyses: TRAN:  Timestep too small\n"
lassign [cpu_minutes $folder] status figures output
set total [figure $figures cpu_minutes]
set without [figure $figures runs_without_cpu_time]
report cpu_stopped_run [expr {$status == 0 && [exactly $total 3.0] && $without eq "1" && [string match "*no CPU time in*slow_cold*" $output]}] \
    "cpu_minutes=$total (3.0) runs_without_cpu_time=$without (1), the run named"
puts "running the CPU sum on bad input"
lassign [cpu_minutes [file join $work no_such_folder]] status figures
report cpu_missing_folder [expr {$status != 0 && ![dict size $figures]}] "must fail and print no figure"
set folder [cpu_case cpu_garbled]
write_file [file join $folder spec thd tt run.log] "Total analysis time (seconds) = 9x0\n"
lassign [cpu_minutes $folder] status figures
report cpu_garbled [expr {$status != 0 && ![dict exists $figures cpu_minutes]}] "must fail and print no sum"
set folder [file join $work cpu_empty]
file delete -force $folder
file mkdir $folder
lassign [cpu_minutes $folder] status figures
report cpu_no_runs [expr {$status != 0 && ![dict size $figures]}] "must fail and print no figure"

# Measure the noise bands on a known resistor
set fragment [file join $root benches noise_bands.ngspice]
proc noise_case {name ohms points stop} {
    global fragment
    set log [spice noise_resistor.sp $name [list @OHMS@ $ohms @POINTS@ $points @STOP@ $stop @FRAGMENT@ $fragment]]
    return [log_figures $log {input_uv input_a_uv}]
}
foreach {ohms unweighted weighted} {1meg 1.8199e-5 1.4376e-5 4meg 0.90993e-5 0.71880e-5} {
    puts "running the noise bands on $ohms at 27 C"
    set figures [noise_case noise_$ohms $ohms 50 20k]
    set value [figure $figures input_uv]
    report noise_known_$ohms [within $value [expr {0.995 * $unweighted}] [expr {1.005 * $unweighted}]] \
        "input_uv=$value ($unweighted, sqrt(4kT/R) over 19980 Hz)"
    set value [figure $figures input_a_uv]
    report noise_known_a_$ohms [within $value [expr {0.995 * $weighted}] [expr {1.005 * $weighted}]] \
        "input_a_uv=$value ($weighted, A-weighted bandwidth 12468 Hz)"
}
puts "running the noise bands on bad input"
foreach {name points stop} {noise_coarse_grid 10 20k noise_short_band 50 10k} {
    set figures [noise_case $name 1meg $points $stop]
    report $name [expr {![dict size $figures]}] "must fail and print no figure"
}
set log [spice noise_resistor.sp noise_no_analysis [list @OHMS@ 1meg @POINTS@ 50 @STOP@ 20k @FRAGMENT@ $fragment "noise v(a) inoise" "op ;"]]
report noise_no_analysis [expr {![dict size [log_figures $log {input_uv input_a_uv}]]}] "must fail and print no figure"

# Measure the clean depth of a known sweep
proc clean_depth {path} {
    return [lrange [script_figures clean_depth.tcl $path] 0 1]
}
proc depth_case {name edit args} {
    global root work
    set handle [open [file join $root tests cases clean_depth.csv]]
    set lines [split [string trimright [read $handle]] \n]
    close $handle
    set path [file join $work $name.csv]
    set handle [open $path w]
    puts $handle [join [apply $edit $lines {*}$args] \n]
    close $handle
    return $path
}
puts "running the clean depth on a known sweep"
set known [file join $root tests cases clean_depth.csv]
lassign [clean_depth $known] status figures
set under_tenth [figure $figures clean_depth_under_0p1_pct]
set under_one [figure $figures clean_depth_under_1_pct]
report clean_depth_known [expr {$status == 0 && $under_tenth == 0.6 && $under_one == 0.8}] \
    "under 0.1%: $under_tenth (0.6), under 1%: $under_one (0.8)"
lassign [clean_depth [depth_case depth_reversed {{lines} {concat [lrange $lines 0 2] [lreverse [lrange $lines 3 end]]}}]] status figures
report clean_depth_reversed [expr {$status == 0 && [figure $figures clean_depth_under_0p1_pct] == 0.6 && [figure $figures clean_depth_under_1_pct] == 0.8}] \
    "rows in reverse order: [figure $figures clean_depth_under_0p1_pct] and [figure $figures clean_depth_under_1_pct]"
puts "running the clean depth on bad input"
lassign [clean_depth [file join $work no_such.csv]] status figures
report clean_depth_missing [expr {$status != 0 && ![dict size $figures]}] "must fail and print no figure"
foreach {name old new} {
    depth_failed_point {0.8,2000,1.08,0.99,0,ok,""} {0.8,2000,1.08,,,failed,"no thd_pct"}
    depth_garbled {0.6,2000,1.08,0.09,} {0.6,2000,1.08,0.0.9,}
    depth_no_column {depth,frequency_hz,vdd_v,thd_pct} {depth,frequency_hz,vdd_v,thd}
} {
    set path [depth_case $name {{lines old new} {lmap line $lines {string map [list $old $new] $line}}} $old $new]
    lassign [clean_depth $path] status figures
    report clean_$name [expr {$status != 0 && ![dict size $figures]}] "must fail and print no figure"
}

finish
