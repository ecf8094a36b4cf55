# Corner timing of the routed block

set corner $::env(FLOW_CORNER)
set results $::env(FLOW_RESULTS)
set figures $::env(FLOW_FIGURES)

# Load the corner's Liberty alone
read_liberty $::env(FLOW_LIBERTY)
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)

# Scale the extracted capacitance to the corner
# The platform's extraction rules are nominal only. The kit's other rule sets
# lie about 12% to either side, so the slow corner takes 1.12 and the fast 0.88.
set scale [dict get {slow 1.12 fast 0.88} $corner]
set stream [open $results/6_final.spef]
set text [read $stream]
close $stream
if {![regsub {\*C_UNIT 1 PF} $text "*C_UNIT $scale PF" text]} {
  error "6_final.spef has no C_UNIT of 1 PF"
}
set spef $figures/$corner.spef
set stream [open $spef w]
puts -nonewline $stream $text
close $stream
read_spef $spef

set_propagated_clock [all_clocks]
sta::set_recovery_removal_checks_enabled 1

# Report the worst paths and the electrical limits
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout}
report_check_types -max_slew -max_capacitance -max_fanout -violators
set clean [check_setup -verbose]

# Print the corner's figures
set electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count]
                      + [sta::max_fanout_violation_count]}]
puts "corner setup_slack = [format %.3f [worst_slack -max]]"
puts "corner hold_slack = [format %.3f [worst_slack -min]]"
puts "corner violations = [expr {$electrical + ($clean ? 0 : 1)}]"
