#!/usr/bin/env tclsh
# Series resistor merge of an extracted netlist

source [file join [file dirname [info script]] netlist.tcl]

if {[llength $argv] ni {2 3}} { fail "usage: merge_series.tcl EXTRACTED MERGED \[SECTION_SEGMENTS\]" }
lassign $argv input target section_segments
if {$section_segments eq ""} {
    set section_segments 1000000
} elseif {![string is integer -strict $section_segments] || $section_segments < 1} {
    fail "the section length '$section_segments' is not a positive number of segments"
}
set lines [read_subcircuit $input]

# Refuse more than one subcircuit and continued lines
if {[llength [lsearch -all -regexp $lines {^\.subckt }]] != 1 || [llength [lsearch -all -regexp $lines {^\.ends}]] != 1} {
    fail "$input holds more than one subcircuit"
}
set continued [lsearch -inline -regexp $lines {^\s*\+}]
if {$continued ne ""} { fail "cannot read the continued line '$continued'" }

# Merge the parallel fingers and read the ports
set fingers [merge_fingers $lines]
set lines [dict get $fingers others]
set start [lsearch -regexp $lines {^\.subckt }]
set ends [lsearch -regexp $lines {^\.ends}]
if {$ends < $start} { fail "$input holds no whole subcircuit" }
set ports {}
foreach field [lrange [regexp -all -inline {\S+} [lindex $lines $start]] 2 end] {
    if {![string match *=* $field]} { lappend ports $field }
}

# Mark every net that a device other than a segment end touches
proc touch {fields} {
    global touched
    foreach field $fields {
        if {![string match *=* $field]} { dict set touched $field 1 }
    }
}
set touched [dict create]
foreach line [dict get $fingers merged] {
    touch [lrange [regexp -all -inline {\S+} $line] 1 end]
}

# Sort the body into segments, capacitors and the rest
set resistor_models {rppd rhigh rsil}
set segments {}
set capacitors {}
set kept {}
set shorted_segments 0
set ends_at [dict create]
foreach line [lrange $lines [expr {$start + 1}] [expr {$ends - 1}]] {
    set fields [regexp -all -inline {\S+} $line]
    set letter [string tolower [string index [lindex $fields 0] 0]]
    if {$letter in {"" * .}} {
        lappend kept $line
        continue
    }
    if {$letter eq "c"} {
        if {[llength $fields] != 4} { fail "cannot read the capacitor line '$line'" }
        lassign $fields name one two value
        lappend capacitors [list $one $two [number $value]]
        continue
    }
    set first [lsearch -regexp $fields =]
    if {$first < 0} { set first [llength $fields] }
    if {$letter ne "x" || [lindex $fields [expr {$first - 1}]] ni $resistor_models} {
        touch [lrange $fields 1 end]
        lappend kept $line
        continue
    }
    set segment [instance $line]
    dict set segment line $line
    if {[llength [dict get $segment nets]] != 3} { fail "cannot read the resistor line '$line'" }
    lassign [dict get $segment nets] one two body
    foreach key {l w} {
        if {![dict exists $segment parameters $key]} { fail "[dict get $segment name] has no $key" }
        dict set segment $key [number [dict get $segment parameters $key]]
    }
    touch [list $body]

    # Drop segments wholly on one net, because they carry nothing
    if {$one eq $two && $two eq $body} {
        incr shorted_segments
        continue
    }
    set index [llength $segments]
    dict lappend ends_at $one $index
    dict lappend ends_at $two $index
    lappend segments $segment
}

# Find the internal nodes
proc internal {node} {
    global ports touched ends_at
    expr {$node ni $ports && ![dict exists $touched $node] && [llength [dict get $ends_at $node]] == 2}
}

# Walk each chain from an end that is not internal
set visited [lrepeat [llength $segments] 0]
set chains {}
for {set index 0} {$index < [llength $segments]} {incr index} {
    if {[lindex $visited $index]} { continue }
    lassign [dict get [lindex $segments $index] nets] one two
    if {[internal $one] && [internal $two]} { continue }
    set node [expr {[internal $one] ? $two : $one}]
    set nodes [list $node]
    set members {}
    set member $index
    while 1 {
        lset visited $member 1
        lappend members $member
        lassign [dict get [lindex $segments $member] nets] one two
        set node [expr {$one eq $node ? $two : $one}]
        lappend nodes $node
        if {![internal $node]} { break }
        set member [lsearch -inline -exact -not [dict get $ends_at $node] $member]
    }
    lappend chains [list $nodes $members]
}
if {[set ring [lsearch -exact $visited 0]] >= 0} {
    fail "[dict get [lindex $segments $ring] name] lies in a ring of segments with no end, which cannot be reduced"
}

# Cut each chain into sections of at most section_segments segments
set sections {}
foreach chain $chains {
    lassign $chain nodes members
    for {set first 0} {$first < [llength $members]} {incr first $section_segments} {
        set last [expr {min($first + $section_segments, [llength $members]) - 1}]
        lappend sections [list [lrange $nodes $first [expr {$last + 1}]] [lrange $members $first $last]]
    }
}
set chains $sections

# Check that the segments of each chain agree
proc same_width {one two} {
    expr {abs($one - $two) <= 1e-9 * abs($one)}
}
foreach chain $chains {
    lassign $chain nodes members
    set first [lindex $segments [lindex $members 0]]
    set where "the chain from [lindex $nodes 0] to [lindex $nodes end]"
    foreach member [lrange $members 1 end] {
        set segment [lindex $segments $member]
        set names "[dict get $first name] and [dict get $segment name]"
        if {[dict get $segment model] ne [dict get $first model]} {
            fail "$where mixes the models [dict get $first model] and [dict get $segment model] ($names)"
        }
        if {[lindex [dict get $segment nets] 2] ne [lindex [dict get $first nets] 2]} {
            fail "$where mixes the bodies [lindex [dict get $first nets] 2] and [lindex [dict get $segment nets] 2] ($names)"
        }
        if {![same_width [dict get $first w] [dict get $segment w]]} {
            fail "$where mixes w=[dict get $first parameters w] and w=[dict get $segment parameters w] ($names)"
        }
        if {[dict remove [dict get $segment parameters] l w] ne [dict remove [dict get $first parameters] l w]} {
            fail "$where mixes the other parameters of $names"
        }
    }
}

# Write one resistor a chain and note where its internal nodes lie
set resistors {}
set spread [dict create]
foreach chain $chains {
    lassign $chain nodes members
    set first [lindex $segments [lindex $members 0]]
    if {[llength $members] == 1} {
        lappend resistors [dict get $first line]
        continue
    }
    set length 0.0
    foreach member $members {
        set length [expr {$length + [dict get [lindex $segments $member] l]}]
    }

    # Place each internal node by the length before it, which is k/N for equal segments
    set before 0.0
    foreach member [lrange $members 0 end-1] node [lrange $nodes 1 end-1] {
        set before [expr {$before + [dict get [lindex $segments $member] l]}]
        set position [expr {$before / $length}]
        dict set spread $node [list [lindex $nodes 0] [expr {1.0 - $position}] [lindex $nodes end] $position]
    }

    set line "[dict get $first name] [lindex $nodes 0] [lindex $nodes end] [lindex [dict get $first nets] 2] [dict get $first model]"
    dict for {key value} [dict get $first parameters] {
        if {$key eq "l"} { set value [format %.6gu [expr {$length * 1e6}]] }
        append line " $key=$value"
    }
    lappend resistors $line
}

# Move each capacitor onto the chain ends and sum it by pair of nets
proc shares {node} {
    global spread
    if {[dict exists $spread $node]} { return [dict get $spread $node] }
    list $node 1.0
}
set pairs [dict create]
set total 0.0
set shorted_capacitance 0.0
foreach capacitor $capacitors {
    lassign $capacitor one two value
    set total [expr {$total + $value}]
    foreach {end weight} [shares $one] {
        foreach {other other_weight} [shares $two] {
            set part [expr {$value * $weight * $other_weight}]

            # A part between a net and itself is shorted by the merged resistor, so it is dropped
            if {$end eq $other} {
                set shorted_capacitance [expr {$shorted_capacitance + $part}]
                continue
            }
            set pair [lsort [list $end $other]]
            if {![dict exists $pairs $pair]} { dict set pairs $pair 0.0 }
            dict set pairs $pair [expr {[dict get $pairs $pair] + $part}]
        }
    }
}
set merged_capacitors {}
set kept_capacitance 0.0
dict for {pair value} $pairs {
    lappend merged_capacitors [format "Cm%d %s %s %.6g" [llength $merged_capacitors] {*}$pair $value]
    set kept_capacitance [expr {$kept_capacitance + $value}]
}

# Write the subcircuit with the merged devices ahead of .ends
set output [concat [lrange $lines 0 $start] $kept [dict get $fingers merged] $resistors]
if {$shorted_capacitance > 0} {
    lappend output [format "* %.6g fF shorted by the merged resistors is dropped" [expr {$shorted_capacitance * 1e15}]]
}
set output [concat $output $merged_capacitors [lrange $lines $ends end]]
write_netlist $target "* merged from $input by scripts/merge_series.tcl" $output
puts [format "merge_series: %d segments in %d resistor sections, %d shorted segments dropped, %d capacitors of %.6g fF in %d of %.6g fF (%.6g fF shorted), %d fingers in %d devices in %s" \
    [expr {[llength $segments] + $shorted_segments}] [llength $chains] $shorted_segments \
    [llength $capacitors] [expr {$total * 1e15}] [llength $merged_capacitors] [expr {$kept_capacitance * 1e15}] \
    [expr {$shorted_capacitance * 1e15}] [dict get $fingers fingers] [llength [dict get $fingers merged]] $target]
