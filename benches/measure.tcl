# Sweep figures

namespace eval measure {}

# Power in dBm from W, and back
proc measure::dbm {watts} {
    if {$watts <= 0} {
        error "power $watts W is not positive"
    }
    expr {10.0 * log10($watts / 1e-3)}
}

# Fundamental amplitude and phase (deg) from the averages of v cos and v sin
proc measure::fundamental {cosine sine} {
    set amplitude [expr {2.0 * hypot($cosine, $sine)}]
    set phase [expr {atan2($cosine, $sine) * 180.0 / 3.14159265358979}]
    return [list $amplitude $phase]
}

# Check that every step of a sweep has each named figure as a number
proc measure::check {steps names} {
    if {[llength $steps] < 2} {
        error "sweep has [llength $steps] steps"
    }
    foreach step $steps {
        foreach name $names {
            if {![dict exists $step $name]} {
                error "sweep step lacks $name"
            }
            set value [dict get $step $name]
            if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
                error "sweep step has $name = '$value'"
            }
        }
    }
}

# Drain efficiency of each step, in percent
proc measure::efficiencies {steps} {
    check $steps {pout_w drain_w}
    set result {}
    foreach step $steps {
        set drain [dict get $step drain_w]
        if {$drain <= 0} {
            error "drain power $drain W is not positive"
        }
        lappend result [expr {100.0 * [dict get $step pout_w] / $drain}]
    }
    return $result
}

# Largest value of a list
proc measure::largest {values} {
    if {![llength $values]} {
        error "no values"
    }
    set best [lindex $values 0]
    foreach value $values {
        if {$value > $best} {
            set best $value
        }
    }
    return $best
}

# The step at one input power
proc measure::step_at {steps pin_dbm} {
    foreach step $steps {
        if {abs([dict get $step pin_dbm] - $pin_dbm) < 1e-6} {
            return $step
        }
    }
    error "sweep has no step at $pin_dbm dBm"
}

# Drain efficiency where the output first reaches a level, interpolated on the dB axis
proc measure::efficiency_at {steps level_dbm} {
    set efficiencies [efficiencies $steps]
    set previous ""
    foreach step $steps efficiency $efficiencies {
        set output [dbm [dict get $step pout_w]]
        if {$previous ne "" && $output >= $level_dbm} {
            lassign $previous previous_output previous_efficiency
            if {$previous_output < $level_dbm} {
                set fraction [expr {($level_dbm - $previous_output) / ($output - $previous_output)}]
                return [expr {$previous_efficiency + $fraction * ($efficiency - $previous_efficiency)}]
            }
        }
        if {$previous eq "" && $output >= $level_dbm} {
            error "the sweep starts above $level_dbm dBm of output"
        }
        set previous [list $output $efficiency]
    }
    error "the output never reaches $level_dbm dBm"
}

# Spread of a phase over the steps within an input range, unwrapped
proc measure::phase_spread {steps from_dbm to_dbm} {
    set phases {}
    foreach step $steps {
        set pin [dict get $step pin_dbm]
        if {$pin >= $from_dbm - 1e-6 && $pin <= $to_dbm + 1e-6} {
            set phase [dict get $step phase_deg]
            if {[llength $phases]} {
                set last [lindex $phases end]
                while {$phase - $last > 180.0} { set phase [expr {$phase - 360.0}] }
                while {$phase - $last < -180.0} { set phase [expr {$phase + 360.0}] }
            }
            lappend phases $phase
        }
    }
    if {[llength $phases] < 2} {
        error "fewer than two steps from $from_dbm to $to_dbm dBm"
    }
    set sorted [lsort -real $phases]
    return [expr {[lindex $sorted end] - [lindex $sorted 0]}]
}
