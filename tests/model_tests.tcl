#!/usr/bin/env tclsh
# Real-number model tests

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build model_tests]
file delete -force $work
file mkdir $work
set typical [file join $root tests cases model_typical.params]
source [file join $root tests report.tcl]

# Cases that fail today and stay listed, name and reason
set known_misses {
    early_window_thd {at 70% depth the THD is near the floor, and the period from 0.1 ms still holds 0.008 points of the loop's settling}
    early_window_full_depth {with the typical test parameters at 1.2 V, 95% depth sits at the edge where pulses start to drop, and the period from 50 us reads 16% above the one from 0.25 ms; with the tt parameters at 1.08 V of the thd_full row the two read 1.460 and 1.434%}
}

proc within {value low high} {
    expr {[string is double -strict $value] && $value >= $low && $value <= $high}
}

# Run the model; returns {status figures output}
proc run_model {params args} {
    global root
    set status [catch {exec bash [file join $root model run_model.sh] $params {*}$args 2>@1} output]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set figures $name $value }
        if {[regexp {^model: pin means (\S+) V \(outp\) and (\S+) V \(outn\)} $line -> p n]} {
            dict set figures outp_mean $p
            dict set figures outn_mean $n
        }
    }
    return [list $status $figures $output]
}

proc figure {figures name} {
    expr {[dict exists $figures $name] ? [dict get $figures $name] : "none"}
}

# Write a copy of the typical parameters with one edit
proc edited_params {name edit} {
    global typical work
    set handle [open $typical]
    set text [read $handle]
    close $handle
    set text [{*}$edit $text]
    set path [file join $work $name.params]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc drop_line {pattern text} {
    regsub -line "^$pattern\[^\n\]*\n" $text ""
}

proc replace_line {pattern replacement text} {
    regsub -line "^$pattern\[^\n\]*$" $text $replacement
}

# Check the harmonic meter on known waveforms
puts "running the harmonic meter on synthetic waveforms"
set meter_binary [file join $work harmonic_meter_tb.vvp]
set summary 0
if {[catch {exec iverilog -g2012 -o $meter_binary [file join $root model harmonic_meter.sv] \
                [file join $root tests model harmonic_meter_tb.sv] 2>@1} message]} {
    report meter_build 0 $message
} else {
    catch {exec vvp -n $meter_binary 2>@1} output
    foreach line [split $output \n] {
        if {[regexp {^(PASS|FAIL) (\S+) (.*)$} $line -> verdict name detail]} {
            report $name [expr {$verdict eq "PASS"}] $detail
        }
        if {[regexp {^\d+ passed, \d+ failed$} $line]} { set summary 1 }
    }
    report meter_summary $summary "the meter testbench ran to its summary"
}

# Typical parameters
puts "running the model with the typical parameters"
lassign [run_model $typical] status figures output
set thd [figure $figures thd_pct]
set gain [figure $figures gain_db]
set efficiency [figure $figures efficiency_pct]
report typical_runs [expr {$status == 0}] "exit $status, run_seconds [figure $figures run_seconds]"
# Hold the typical THD to the figure that the model gave on these parameters (0.0183% on
# 2026-12-24), within 10%, so that a factor of 2 in the distortion fails
report typical_thd [within $thd 0.0165 0.0202] "thd $thd %, 0.0183 % within 10 %"
report typical_gain [within $gain -0.5 0.5] "gain $gain dB, limit +-0.5 dB"
report typical_efficiency [within $efficiency 80 100] "efficiency $efficiency %"
report typical_pin_mean [within [figure $figures outp_mean] 0.58 0.62] \
    "outp mean [figure $figures outp_mean] V, outn mean [figure $figures outn_mean] V"

# The measured period can start earlier once the loop has settled: from 0.1 ms the
# typical THD and efficiency stay within 10% and 0.5 points of the run from 0.25 ms, and a
# start before the release at 10 us must stop the model
puts "running the model with the measured period from 0.1 ms and from 5 us"
lassign [run_model $typical start_s=1e-4] status early output
set early_thd [figure $early thd_pct]
report early_window_thd [expr {$status == 0 && [within $early_thd [expr {0.9 * $thd}] [expr {1.1 * $thd}]]}] \
    "thd $early_thd % from 0.1 ms against $thd % from 0.25 ms"
report early_window_efficiency [within [figure $early efficiency_pct] [expr {$efficiency - 0.5}] [expr {$efficiency + 0.5}]] \
    "efficiency [figure $early efficiency_pct] % against $efficiency %"
lassign [run_model $typical depth=0.95 frequency_hz=8000] status late output
lassign [run_model $typical depth=0.95 frequency_hz=8000 start_s=50e-6] status early output
set late_thd [figure $late thd_pct]
set early_thd [figure $early thd_pct]
report early_window_full_depth [expr {$status == 0 && [within $late_thd 0.1 100]
        && [within $early_thd [expr {0.9 * $late_thd}] [expr {1.1 * $late_thd}]]}] \
    "thd $early_thd % from 50 us against $late_thd % from 0.25 ms, 95% depth at 8 kHz"
lassign [run_model $typical start_s=5e-6] status figures output
report window_before_release [expr {$status != 0 && [string first "must come after the release" $output] >= 0}] \
    "exit $status, must stop"

# Broken parameter files must stop the model with a message
set broken [list \
    missing {drop_line {c_int_f}} {missing parameter 'c_int_f'} \
    unknown {replace_line {c_int_f} {c_integrator_f = 9e-12}} {unknown parameter 'c_integrator_f'} \
    garbled {replace_line {c_int_f} {c_int_f = 9e-12x}} {'c_int_f' is not a number} \
    duplicated {replace_line {c_int_f} "c_int_f = 9e-12\nc_int_f = 9e-12"} {'c_int_f' is given twice} \
]
foreach {case edit message} $broken {
    puts "running the model on the $case parameter file"
    set path [edited_params $case $edit]
    lassign [run_model $path] status figures output
    set said [expr {[string first $message $output] >= 0}]
    report params_$case [expr {$status != 0 && $said}] \
        "exit $status, [expr {$said ? "says" : "does not say"}] \"$message\""
}

# Doubled R_f/2 moves the pins' mean and clips them
puts "running the model with R_f/2 doubled"
set path [edited_params doubled_r_half {replace_line {r_half_ohm} {r_half_ohm = 2.05e6}}]
lassign [run_model $path] status figures output
set thd [figure $figures thd_pct]
set mean [figure $figures outp_mean]
report doubled_r_half_runs [expr {$status == 0}] "exit $status"
report doubled_r_half_thd [within $thd 3 100] "thd $thd %, expected above 3 %"
report doubled_r_half_mean [within $mean 0 0.45] "outp mean $mean V, expected well under 0.6 V"

# Start the calibration bench on a copy of the sources; returns a pipe
proc start_logic_bench {name patch} {
    global root work
    set copy [file join $work $name]
    file mkdir [file join $copy tests]
    foreach folder {rtl model tests/logic tests/cases} {
        file copy [file join $root $folder] [file join $copy $folder]
    }
    if {$patch ne ""} {
        if {[catch {exec patch -p1 -d $copy -i [file join $root $patch] 2>@1} message]} {
            return [list "" "patch did not apply: $message"]
        }
    }
    set pipe [open "|env -u SIGNOFF_DIR bash [file join $copy tests logic simulate.sh] --figures calibration_model_tb 2>@1" r]
    return [list $pipe ""]
}

# Read a bench to its end; returns {failures summary status}
proc finish_logic_bench {pipe} {
    set failures none
    set summary ""
    while {[gets $pipe line] >= 0} {
        if {[regexp {^failures = (\d+)$} $line -> count]} { set failures $count }
        if {[regexp {^\d+ passed, \d+ failed$} $line]} { set summary $line }
    }
    set status [catch {close $pipe} message]
    return [list $failures $summary $status]
}

# Calibration mode: the controller trims 2.1 mV and -1.6 mV to codes 28 and 35
puts "running the model in calibration mode with offsets of 2.1 and -1.6 mV"
set path [edited_params offsets {apply {{text} {
    set text [replace_line {ota_offset_p_v} {ota_offset_p_v = 2.1e-3} $text]
    replace_line {ota_offset_n_v} {ota_offset_n_v = -1.6e-3} $text
}}}]
lassign [run_model $path mode=calibration] status figures output
set codes "[figure $figures trim_p_code] [figure $figures trim_n_code]"
report calibration_mode_codes [expr {$status == 0 && $codes eq "28 35"}] \
    "exit $status, codes $codes, expected 28 35"
report calibration_mode_thd [within [figure $figures thd_pct] 0 1] \
    "thd [figure $figures thd_pct] % after the search, ready at [figure $figures ready_us] us"

# The calibration bench on the model, as built and with the controller sampling early
puts "running the calibration bench on the model, as built and with tests/faults/early_sample.patch"
lassign [start_logic_bench as_built ""] built_pipe built_error
lassign [start_logic_bench early_sample tests/faults/early_sample.patch] early_pipe early_error
foreach {name pipe error} [list as_built $built_pipe $built_error early_sample $early_pipe $early_error] {
    if {$pipe eq ""} {
        report logic_bench_$name 0 $error
        continue
    }
    lassign [finish_logic_bench $pipe] failures summary status
    puts "calibration bench, $name: $summary"
    if {$name eq "as_built"} {
        report logic_bench_as_built [expr {$status == 0 && $failures ne "none"}] \
            "ran to its figures, failures = $failures"
    } else {
        report logic_bench_early_sample [expr {$status == 0 && [within $failures 1 1000000]}] \
            "failures = $failures, expected above 0"
    }
}

finish
