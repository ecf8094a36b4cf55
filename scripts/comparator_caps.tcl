# Capacitors of the comparator subcircuit in a netlist, shared by the comparator's coupling
# figures (bias_coupling.tcl, inphase_coupling.tcl)

source [file join [file dirname [info script]] netlist.tcl]

# Read a capacitor value in farads; an F unit may follow the scale suffix (1.125fF)
proc farads {text line} {
    regsub {^(.*(?:meg|[tgkmunpfa]))f$} $text {\1} text
    set value [number $text]
    if {$value < 0} { fail "cannot read the negative value '$text' in '$line'" }
    return $value
}

# The netlist named on the command line, or else in SIGNOFF_NETLIST
proc netlist_argument {argv usage} {
    global env
    if {[llength $argv] == 1} { return [lindex $argv 0] }
    if {[llength $argv] == 0 && [info exists env(SIGNOFF_NETLIST)]} { return $env(SIGNOFF_NETLIST) }
    fail "usage: $usage \[NETLIST\], or SIGNOFF_NETLIST set"
}

# Read the comparator subcircuit of a netlist: a dict of its ports, its lines (joined,
# lowered, comments dropped) and the nets that its lines name.
# Every line is lowered because SPICE names and scale suffixes ignore case.
proc comparator_subcircuit {netlist} {
    if {[catch {open $netlist} handle]} { fail "cannot read $netlist" }
    set text [read $handle]
    close $handle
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
    set ports {}
    foreach field [lrange [regexp -all -inline {\S+} [lindex $lines $start]] 2 end] {
        if {$field eq "params:" || [string first = $field] >= 0} { break }
        lappend ports $field
    }
    set nets {}
    foreach line $body {
        lappend nets {*}[lrange [regexp -all -inline {\S+} $line] 1 end]
    }
    return [dict create ports $ports body $body nets [lsort -unique $nets]]
}

# Fail unless the subcircuit names every one of the nets
proc require_nets {subcircuit wanted} {
    foreach net $wanted {
        if {$net ni [dict get $subcircuit nets]} { fail "the comparator has no net $net" }
    }
}

# The capacitors of the subcircuit as {first second farads}
proc capacitors {subcircuit} {
    set caps {}
    foreach line [dict get $subcircuit body] {
        if {[string index $line 0] ne "c"} { continue }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} { fail "cannot read the capacitor line '$line'" }
        lassign $fields name first second value
        lappend caps [list $first $second [farads $value $line]]
    }
    return $caps
}

# The sum of the capacitors between nets a and b, in either order, in fF
proc coupling_ff {caps a b} {
    set sum 0.0
    foreach cap $caps {
        lassign $cap first second value
        if {($first eq $a && $second eq $b) || ($first eq $b && $second eq $a)} {
            set sum [expr {$sum + $value}]
        }
    }
    return [expr {1e15 * $sum}]
}
