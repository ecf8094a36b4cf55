#!/usr/bin/env tclsh
# Comparator bias-line coupling

set switching {na nb o1 o2 out}

source [file join [file dirname [info script]] netlist.tcl]

# Read a capacitor value in farads; an F unit may follow the scale suffix (1.125fF)
proc farads {text line} {
    regsub {^(.*(?:meg|[tgkmunpfa]))f$} $text {\1} text
    set value [number $text]
    if {$value < 0} { fail "cannot read the negative value '$text' in '$line'" }
    return $value
}

# Find the netlist
if {[llength $argv] == 1} {
    set netlist [lindex $argv 0]
} elseif {[llength $argv] == 0 && [info exists env(SIGNOFF_NETLIST)]} {
    set netlist $env(SIGNOFF_NETLIST)
} else {
    fail "usage: bias_coupling.tcl \[NETLIST\], or SIGNOFF_NETLIST set"
}
if {[catch {open $netlist} handle]} { fail "cannot read $netlist" }
set text [read $handle]
close $handle

# Join continued lines and drop comments
# Every line is lowered because SPICE names and scale suffixes ignore case.
set lines {}
foreach line [split [string tolower $text] \n] {
    regsub {(\s\$|;).*$} $line "" line
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "*"} { continue }
    if {[string index $line 0] eq "+"} {
        if {![llength $lines]} { fail "the netlist begins with a continued line" }
        lset lines end "[lindex $lines end] [string range $line 1 end]"
        continue
    }
    lappend lines $line
}

# Cut out the comparator subcircuit
set starts [lsearch -all -regexp $lines {^\.subckt\s+comparator(\s|$)}]
if {[llength $starts] == 0} { fail "$netlist has no comparator subcircuit" }
if {[llength $starts] > 1} { fail "$netlist has [llength $starts] comparator subcircuits" }
set start [lindex $starts 0]
set body {}
set closed 0
foreach line [lrange $lines [expr {$start + 1}] end] {
    if {[regexp {^\.ends(\s|$)} $line]} {
        set closed 1
        break
    }
    if {[regexp {^\.subckt(\s|$)} $line]} { fail "the comparator subcircuit holds another subcircuit" }
    lappend body $line
}
if {!$closed} { fail "the comparator subcircuit has no .ends" }

# Check the port and the switching nets
set ports {}
foreach field [lrange [regexp -all -inline {\S+} [lindex $lines $start]] 2 end] {
    if {$field eq "params:" || [string first = $field] >= 0} { break }
    lappend ports $field
}
if {"ibias" ni $ports} { fail "the comparator has no ibias port (ports: $ports)" }
set nets {}
foreach line $body {
    lappend nets {*}[lrange [regexp -all -inline {\S+} $line] 1 end]
}
foreach net $switching {
    if {$net ni $nets} { fail "the comparator has no net $net" }
    set coupling($net) 0.0
}

# Sum the capacitors from ibias to each switching net
foreach line $body {
    if {[string index $line 0] ne "c"} { continue }
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] != 4} { fail "cannot read the capacitor line '$line'" }
    lassign $fields name first second value
    set value [farads $value $line]
    if {$first eq "ibias"} {
        set other $second
    } elseif {$second eq "ibias"} {
        set other $first
    } else {
        continue
    }
    if {[info exists coupling($other)]} {
        set coupling($other) [expr {$coupling($other) + $value}]
    }
}

# Print the figures in fF
set largest 0.0
foreach net $switching {
    set femtofarads [expr {1e15 * $coupling($net)}]
    puts [format "ibias_%s_ff = %.6g" $net $femtofarads]
    if {$femtofarads > $largest} { set largest $femtofarads }
}
puts [format "ibias_coupling_max_ff = %.6g" $largest]
