# Test harness

namespace eval harness {
    variable passed 0
    variable failed 0
    variable missed {}
    variable listed {}
}

# Record one outcome, honouring the list of known misses
proc harness::record {name ok detail} {
    variable passed
    variable failed
    variable missed
    variable listed
    if {$ok} {
        incr passed
        puts "  pass $name"
    } elseif {[lsearch -exact $listed $name] >= 0} {
        lappend missed $name
        puts "  miss $name (listed): $detail"
    } else {
        incr failed
        puts "  FAIL $name: $detail"
    }
}

# Expect a result equal to a value
proc harness::equal {name script expected} {
    if {[catch {uplevel #0 $script} result]} {
        record $name 0 "error: $result"
    } else {
        record $name [expr {$result eq $expected}] "got '$result', expected '$expected'"
    }
}

# Expect a number within a tolerance
proc harness::near {name script expected tolerance} {
    if {[catch {uplevel #0 $script} result]} {
        record $name 0 "error: $result"
    } elseif {![string is double -strict $result]} {
        record $name 0 "got '$result', not a number"
    } else {
        record $name [expr {abs($result - $expected) <= $tolerance}] "got $result, expected $expected within $tolerance"
    }
}

# Expect an error whose message matches a pattern
proc harness::fails {name script pattern} {
    if {[catch {uplevel #0 $script} result]} {
        record $name [string match -nocase $pattern $result] "error '$result' does not match '$pattern'"
    } else {
        record $name 0 "no error, got '$result'"
    }
}
