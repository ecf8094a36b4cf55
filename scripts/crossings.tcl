#!/usr/bin/env tclsh
# Crossings page from the runs of make crossings

proc fail {message} {
    puts stderr "crossings: $message"
    exit 1
}

proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

if {[llength $argv] != 4} {
    fail "usage: crossings.tcl RUNS PAGE CROSSINGS BENCHES"
}
lassign $argv runs page crossings benches
set problems {}
set schematic_cells [dict create]

# Read each crossing's console log, conditions and figures
foreach crossing $crossings {
    puts "reading crossing $crossing"
    set console [file join $runs $crossing.log]
    if {![file readable $console]} {
        lappend problems "$crossing has no console log at $console."
        continue
    }
    set console_time($crossing) [file mtime $console]

    # rows as signoff judged them, and runs that it voided
    foreach line [split [read_file $console] \n] {
        if {[regexp {^(\w+) (\w+): (.*)$} $line -> bench where summary] && $where eq $crossing
                && $bench in $benches && ![regexp {^\w+=} $summary]} {
            regsub {; see .*$} $summary "" reason
            set stopped($bench,$crossing) $reason
            lappend problems "$bench stopped at $crossing ($reason)."
        }
        if {[regexp {^Not a sign-off\. Schematic of ([^;]+);} $line -> names]} {
            foreach name [split $names ,] { dict set schematic_cells [string trim $name] 1 }
        }
        if {[regexp {^row (\w+), ([^:]+): (\S+)(?: (\S+))? \(([^)]*)\) at (\S+)$} $line -> name status value unit bound where]} {
            set row($name,$crossing) [list $status $value $unit ""]
            set row_limit($name) $bound
            set unit_of($name) $unit
            lappend row_names $name
        } elseif {[regexp {^row (\w+), ([^:]+): (.*)$} $line -> name status detail]} {
            set row($name,$crossing) [list $status "" "" $detail]
            lappend row_names $name
        }
    }

    # figures that each deck printed
    foreach bench $benches {
        set folder [file join $runs $crossing spec $bench $crossing]
        set log [file join $folder run.log]
        set deck [file join $folder run.sp]
        if {![file readable $log] || ![file readable $deck]} {
            lappend problems "$bench left no log at $crossing."
            continue
        }
        set title [lindex [split [read_file $deck] \n] 0]
        if {[regexp {^\* run at (\w+), ([0-9.]+) V, (-?[0-9.]+) C, res (\w+), cap (\w+)} $title -> process vdd temp res cap]} {
            set condition($crossing) [list $process $vdd $temp $res $cap]
        }
        if {[info exists stopped($bench,$crossing)]} {
            continue
        }
        set count 0
        foreach line [split [read_file $log] \n] {
            if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
                set figure($bench,$name,$crossing) $value
                if {![info exists figure_names($bench)] || $name ni $figure_names($bench)} {
                    lappend figure_names($bench) $name
                }
                incr count
            }
        }
        if {$count == 0} {
            lappend problems "$bench printed no figure at $crossing."
        }
    }
    if {![info exists condition($crossing)]} {
        lappend problems "No deck at $crossing names its conditions."
    }
}
if {![info exists row_names]} {
    fail "no run judged any row"
}
set row_names [lsort -unique $row_names]

# Format a number to four significant digits
proc number {value} {
    if {![string is double -strict $value]} { return $value }
    return [format %.4g $value]
}

# Collect the unmet rows
set unmet {}
foreach name $row_names {
    foreach crossing $crossings {
        if {![info exists row($name,$crossing)]} {
            lappend unmet "$name was not judged at $crossing."
            continue
        }
        lassign $row($name,$crossing) status value unit detail
        if {[string match "met*" $status]} {
            continue
        }
        if {$value eq ""} {
            lappend unmet "$name is $status at $crossing."
        } else {
            set bound [expr {[info exists row_limit($name)] ? ", limit $row_limit($name)" : ""}]
            lappend unmet "$name reads [number $value] $unit at $crossing ($status$bound)."
        }
    }
}

# Write the page
puts "writing $page"
set commit_file [file join $runs commit]
if {![file readable $commit_file]} {
    fail "no commit recorded at $commit_file"
}
set commit [string trim [read_file $commit_file]]
set newest 0
foreach crossing $crossings {
    if {[info exists console_time($crossing)] && $console_time($crossing) > $newest} {
        set newest $console_time($crossing)
    }
}
# Say which cells the runs took from their schematic, as signoff sim reported it
proc netlists_sentence {cells} {
    if {![dict size $cells]} {
        return "Every cell was simulated from its extraction."
    }
    set names [lmap name [lsort [dict keys $cells]] {string cat `$name`}]
    return "The runs simulated [join $names {, }] from their schematic and every other cell from\
its extraction."
}

set handle [open $page w]
puts $handle "# Crossings\n"
puts $handle "The sign-off corners pair slow devices with the low supply and fast devices with the high\
supply. The runs on this page take the shortest bench of each block to the crossings that the\
ranges of the specification allow, where supply, temperature or passives move against the\
devices. A crossing that has the name of a sign-off corner is that corner. These runs are not part\
of CI. You can repeat them with `make crossings`, which runs `signoff sim` on\
`benches/crossings.toml` once for each crossing and then writes this page from the logs and decks\
that the runs left in `build/crossings`.\n"
puts $handle "This page was generated by `scripts/crossings.tcl` on\
[clock format [clock seconds] -format {%Y-%m-%d at %H:%M} -gmt 1] UTC. The runs were made on commit\
`$commit` and finished by [clock format $newest -format {%H:%M} -gmt 1] UTC. [netlists_sentence\
$schematic_cells] Each verdict is that of `signoff sim` on the rows of `signoff/driver.toml`.\n"

puts $handle "## Conditions\n"
puts $handle "| crossing | process | supply | temperature | resistors | capacitors |"
puts $handle "|---|---|---|---|---|---|"
foreach crossing $crossings {
    if {[info exists condition($crossing)]} {
        lassign $condition($crossing) process vdd temp res cap
        puts $handle "| `$crossing` | $process | $vdd V | $temp C | $res | $cap |"
    } else {
        puts $handle "| `$crossing` | no run | | | | |"
    }
}

puts $handle "\n## Rows\n"
puts $handle "Each cell gives the figure and the verdict at that crossing.\n"
puts $handle "| row | limit | [join $crossings { | }] |"
puts $handle "|---|---|[string repeat ---| [llength $crossings]]"
foreach name $row_names {
    set cells {}
    foreach crossing $crossings {
        if {[info exists row($name,$crossing)]} {
            lassign $row($name,$crossing) status value unit
            set verdict [expr {[string match "met*" $status] ? "met" : "**$status**"}]
            lappend cells [string trim "[number $value] $verdict"]
        } else {
            lappend cells "**not judged**"
        }
    }
    set bound [expr {[info exists row_limit($name)] ? "$row_limit($name) $unit_of($name)" : ""}]
    puts $handle "| `$name` | $bound | [join $cells { | }] |"
}

puts $handle "\n## Figures\n"
puts $handle "Every figure that each bench printed, including those that no row judges. A run that\
signoff voided is marked as stopped, and its reason is given under Failures.\n"
foreach bench $benches {
    puts $handle "### `$bench`\n"
    if {![info exists figure_names($bench)]} {
        puts $handle "No run of this bench printed a figure.\n"
        continue
    }
    puts $handle "| figure | [join $crossings { | }] |"
    puts $handle "|---|[string repeat ---| [llength $crossings]]"
    foreach name $figure_names($bench) {
        set cells {}
        foreach crossing $crossings {
            if {[info exists stopped($bench,$crossing)]} {
                lappend cells "**stopped**"
            } elseif {[info exists figure($bench,$name,$crossing)]} {
                lappend cells [number $figure($bench,$name,$crossing)]
            } else {
                lappend cells "none"
            }
        }
        puts $handle "| `$name` | [join $cells { | }] |"
    }
    puts $handle ""
}

puts $handle "## Failures\n"
if {[llength $unmet] == 0 && [llength $problems] == 0} {
    puts $handle "Every row is met at every crossing, and every bench ran."
} else {
    foreach line [concat $unmet $problems] {
        puts $handle "- $line"
    }
}
close $handle

# Report what the page holds
set failures [concat $unmet $problems]
puts "[llength $row_names] rows at [llength $crossings] crossings, [llength $failures] failures"
foreach line $failures {
    puts "  $line"
}
if {[llength $failures] > 0} {
    fail "[llength $failures] failures, listed in $page"
}
