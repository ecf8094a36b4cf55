# Test reporting shared by the test scripts
# A script sets known_misses (case name and reason) after sourcing this file; a listed
# case that fails is printed as a miss and does not fail the script.

set passed 0
set failed 0
set misses {}
set known_misses {}

proc report {name ok detail} {
    global passed failed known_misses misses
    if {$ok} {
        incr passed
        puts "PASS $name $detail"
    } elseif {[dict exists $known_misses $name]} {
        lappend misses $name
        puts "MISS $name $detail (listed: [dict get $known_misses $name])"
    } else {
        incr failed
        puts "FAIL $name $detail"
    }
    flush stdout
}

# Print the summary and exit non-zero when a case that is not listed failed
proc finish {} {
    global passed failed misses
    if {[llength $misses]} { puts "listed misses: [join $misses {, }]" }
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}

# Write a file whole
proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}
