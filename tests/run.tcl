#!/usr/bin/env tclsh
# Own tests

set here [file dirname [file normalize [info script]]]
source [file join $here harness.tcl]

# Read the listed misses
set misses [file join $here misses.txt]
if {[file exists $misses]} {
    set handle [open $misses r]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match #* $line]} {
            lappend harness::listed [lindex $line 0]
        }
    }
    close $handle
}

# Run every test file
foreach path [lsort [glob -directory $here test_*.tcl]] {
    puts "[file tail $path]"
    if {[catch {uplevel #0 [list source $path]} message]} {
        harness::record [file tail $path] 0 "the file stopped: $message"
    }
}

if {[llength $harness::missed]} {
    puts "listed misses: [join $harness::missed {, }]"
}
puts "tests: $harness::passed passed, $harness::failed failed"
exit [expr {$harness::failed > 0}]
