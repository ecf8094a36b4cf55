# Extracted netlist reading and finger merge

proc fail {message} {
    puts stderr "[file rootname [file tail $::argv0]]: $message"
    exit 1
}

# Read a SPICE number with its scale suffix
proc number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(t|g|meg|k|m|u|n|p|f|a)?$} $text -> mantissa suffix]} {
        fail "cannot read the number '$text'"
    }
    if {$suffix eq ""} { return [expr {double($mantissa)}] }
    return [expr {$mantissa * [dict get $scales [string tolower $suffix]]}]
}

# Read the lines of a file that holds a whole subcircuit
proc read_subcircuit {input} {
    if {[catch {open $input} handle]} { fail "cannot read $input" }
    set lines [split [read $handle] \n]
    close $handle
    if {![llength [lsearch -all -regexp $lines {^\.subckt }]] || [lsearch -regexp $lines {^\.ends}] < 0} {
        fail "$input holds no whole subcircuit"
    }
    return $lines
}

# Split a subcircuit instance into name, nets, model and parameters
proc instance {line} {
    set fields [regexp -all -inline {\S+} $line]
    set first [lsearch -regexp $fields =]
    if {$first < 0} { set first [llength $fields] }
    if {$first < 3} { fail "cannot read the device line '$line'" }
    set parameters [dict create]
    foreach field [lrange $fields $first end] {
        if {![regexp {^(\w+)=(\S+)$} $field -> key value]} { fail "cannot read '$field' in '$line'" }
        dict set parameters $key $value
    }
    dict create name [lindex $fields 0] nets [lrange $fields 1 [expr {$first - 2}]] \
        model [lindex $fields [expr {$first - 1}]] parameters $parameters
}

# Merge parallel MOS fingers into one device each, with the fingers as ng
proc merge_fingers {lines} {
    set groups [dict create]
    set order {}
    set others {}
    set fingers 0
    set dummies 0
    foreach line $lines {
        if {![regexp {^[Xx]} $line] || ![regexp {sg13_\w+_[np]mos} $line]} {
            lappend others $line
            continue
        }
        set device [instance $line]
        if {[llength [dict get $device nets]] != 4} { fail "cannot read the device line '$line'" }
        set name [dict get $device name]
        lassign [dict get $device nets] drain gate source body
        set model [dict get $device model]
        set parameters [dict get $device parameters]
        foreach key {w l ad as pd ps} {
            if {![dict exists $parameters $key]} { fail "$name has no $key" }
        }
        incr fingers

        # Drop dummies whose terminals all sit on one net, because they carry nothing
        if {$drain eq $gate && $gate eq $source && $source eq $body} {
            incr dummies
            continue
        }

        # Group by model, gate, body, the unordered pair of diffusion nets, and size
        set key [list $model $gate $body {*}[lsort [list $drain $source]] [dict get $parameters l] [dict get $parameters w]]
        if {![dict exists $groups $key]} {
            lappend order $key
            dict set groups $key [dict create name $name drain $drain source $source count 0 \
                ad 0.0 as 0.0 pd 0.0 ps 0.0 parameters $parameters]
        }
        set group [dict get $groups $key]

        # Add the junctions to the group's own drain and source
        if {$drain eq [dict get $group drain]} {
            set areas [list ad [dict get $parameters ad] as [dict get $parameters as] pd [dict get $parameters pd] ps [dict get $parameters ps]]
        } else {
            set areas [list ad [dict get $parameters as] as [dict get $parameters ad] pd [dict get $parameters ps] ps [dict get $parameters pd]]
        }
        foreach {junction value} $areas {
            dict set group $junction [expr {[dict get $group $junction] + [number $value]}]
        }
        dict incr group count
        dict set groups $key $group
    }

    # Write one device a group
    set merged {}
    foreach key $order {
        set group [dict get $groups $key]
        lassign $key model gate body
        set parameters [dict get $group parameters]
        set count [dict get $group count]
        set width [expr {$count * [number [dict get $parameters w]]}]
        set line "[dict get $group name] [dict get $group drain] $gate [dict get $group source] $body $model"
        append line [format " ad=%.6g pd=%.6g as=%.6g ps=%.6g w=%.6g l=%s ng=%d" \
            [dict get $group ad] [dict get $group pd] [dict get $group as] [dict get $group ps] \
            $width [dict get $parameters l] $count]
        dict for {extra value} $parameters {
            if {$extra ni {w l ad as pd ps ng m}} { append line " $extra=$value" }
        }
        lappend merged $line
    }
    dict create others $others merged $merged fingers $fingers dummies $dummies
}

# Write the merged lines under a title line
proc write_netlist {target title lines} {
    if {[catch {open $target w} handle]} { fail "cannot write $target" }
    puts $handle $title
    puts -nonewline $handle [join $lines \n]
    close $handle
}
