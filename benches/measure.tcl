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

# Least value of a list
proc measure::least {values} {
    if {![llength $values]} {
        error "no values"
    }
    set best [lindex $values 0]
    foreach value $values {
        if {![string is double -strict $value]} {
            error "'$value' is not a number"
        }
        if {$value < $best} {
            set best $value
        }
    }
    return $best
}

# Size of the difference between a modelled and a measured figure, whichever is larger
proc measure::disagreement {modelled measured} {
    foreach value [list $modelled $measured] {
        if {![string is double -strict $value] || $value != $value} {
            error "'$value' is not a number"
        }
    }
    return [expr {abs($modelled - $measured)}]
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

# Fold an angle into -180 to 180 deg
proc measure::wrap {degrees} {
    set folded [expr {fmod($degrees + 180.0, 360.0)}]
    if {$folded < 0} {
        set folded [expr {$folded + 360.0}]
    }
    expr {$folded - 180.0}
}

# Compression of one gate at a drive, against its line through the lowest step
# Each step carries the gate's fundamental amplitude under the key given.
proc measure::compression {steps key pin_dbm} {
    check $steps [list pin_dbm $key]
    set first [lindex $steps 0]
    foreach step $steps {
        if {[dict get $step pin_dbm] < [dict get $first pin_dbm]} {
            set first $step
        }
    }
    set reference [dict get $first $key]
    if {$reference <= 0} {
        error "$key at the lowest step is $reference, not positive"
    }
    set actual [dict get [step_at $steps $pin_dbm] $key]
    if {$actual <= 0} {
        error "$key at $pin_dbm dBm is $actual, not positive"
    }
    set line [expr {$reference * pow(10.0, ($pin_dbm - [dict get $first pin_dbm]) / 20.0)}]
    expr {20.0 * log10($line / $actual)}
}

# Largest error of one phase against another plus an offset, over an input range
proc measure::phase_error {steps key reference offset from_dbm to_dbm} {
    check $steps [list pin_dbm $key $reference]
    set worst ""
    foreach step $steps {
        set pin [dict get $step pin_dbm]
        if {$pin < $from_dbm - 1e-6 || $pin > $to_dbm + 1e-6} {
            continue
        }
        set error [wrap [expr {[dict get $step $key] - [dict get $step $reference] - $offset}]]
        if {$worst eq "" || abs($error) > $worst} {
            set worst [expr {abs($error)}]
        }
    }
    if {$worst eq ""} {
        error "no step from $from_dbm to $to_dbm dBm"
    }
    return $worst
}

# Loop-gain peak and phase margin from a return ratio T (negative-feedback sign)
# Frequencies rise; magnitudes in dB, phases in deg. The margin is 180 + phase(T) at the
# first fall through 0 dB. A loop whose gain stays below 0 dB has no crossover, and its
# margin is returned as 180.
proc measure::margin {frequencies magnitudes phases} {
    if {[llength $frequencies] < 2 || [llength $magnitudes] != [llength $frequencies]
            || [llength $phases] != [llength $frequencies]} {
        error "loop gain needs two or more points with a magnitude and phase each"
    }
    foreach value [concat $frequencies $magnitudes $phases] {
        if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
            error "loop gain has a value that is not a number: '$value'"
        }
    }
    set peak [largest $magnitudes]
    set crossover ""
    set margin 180.0
    for {set i 1} {$i < [llength $frequencies]} {incr i} {
        set before [lindex $magnitudes [expr {$i - 1}]]
        set after [lindex $magnitudes $i]
        if {$before >= 0.0 && $after < 0.0} {
            set fraction [expr {$before / ($before - $after)}]
            set low [lindex $frequencies [expr {$i - 1}]]
            set high [lindex $frequencies $i]
            set crossover [expr {$low * pow($high / $low, $fraction)}]
            set phase_before [lindex $phases [expr {$i - 1}]]
            set step [wrap [expr {[lindex $phases $i] - $phase_before}]]
            set margin [expr {abs([wrap [expr {180.0 + $phase_before + $fraction * $step}]])}]
            break
        }
    }
    return [dict create peak_db $peak crossover_hz $crossover margin_deg $margin]
}
