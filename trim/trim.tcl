#!/usr/bin/env tclsh
# Peaking bias trim

namespace eval trim {
    # Onset criterion: a rail current above idle by this share of its current at the rated drive
    variable onset_share 0.05
    # The DAC sinks (pedestal + code) units, so the onset swing scales with that sum
    variable pedestal 11
    variable code_max 15
    variable columns {pin_dbm main_ma peak1_ma peak2_ma}
}

# Read a capture of rail currents against input power
proc trim::read_capture {path} {
    variable columns
    if {![file exists $path]} {
        error "capture $path is missing"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set header [split [string trim [lindex $lines 0]] ,]
    if {$header ne $columns} {
        error "capture $path has header '[lindex $lines 0]', expected '[join $columns ,]'"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split [string trim $line] ,]
        if {[llength $fields] != [llength $columns]} {
            error "capture $path line $number has [llength $fields] fields: '$line'"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [string match -nocase *nan* $field] || [string match -nocase *inf* $field]} {
                error "capture $path line $number has a value that is not a number: '$field'"
            }
        }
        if {[llength $rows] && [lindex $fields 0] <= [lindex $rows end 0]} {
            error "capture $path line $number: input power does not rise"
        }
        lappend rows $fields
    }
    if {[llength $rows] < 4} {
        error "capture $path has [llength $rows] rows, too few to find an onset"
    }
    return $rows
}

# Value of a column at an input power, interpolated
proc trim::at {rows column power} {
    set first [lindex $rows 0 0]
    set last [lindex $rows end 0]
    if {$power < $first - 1e-9 || $power > $last + 1e-9} {
        error "input power $power dBm is outside the capture ($first to $last dBm)"
    }
    for {set i 1} {$i < [llength $rows]} {incr i} {
        set lower [lindex $rows [expr {$i - 1}]]
        set upper [lindex $rows $i]
        if {$power <= [lindex $upper 0] + 1e-9} {
            set fraction [expr {($power - [lindex $lower 0]) / ([lindex $upper 0] - [lindex $lower 0])}]
            set a [lindex $lower $column]
            set b [lindex $upper $column]
            return [expr {$a + $fraction * ($b - $a)}]
        }
    }
    return [lindex $rows end $column]
}

# Input power at which a peaking rail first rises above idle by the onset share
# Returns an empty string when it never does, which means an onset beyond the capture.
proc trim::onset {rows column rated_dbm} {
    variable onset_share
    set idle [lindex $rows 0 $column]
    set rated [at $rows $column $rated_dbm]
    if {$rated <= 0} {
        error "rail current at the rated drive is $rated mA, not positive"
    }
    set threshold [expr {$idle + $onset_share * $rated}]
    for {set i 1} {$i < [llength $rows]} {incr i} {
        set current [lindex $rows $i $column]
        if {$current >= $threshold} {
            set power [lindex $rows $i 0]
            set previous_power [lindex $rows [expr {$i - 1}] 0]
            set previous [lindex $rows [expr {$i - 1}] $column]
            return [expr {$previous_power + ($threshold - $previous) / ($current - $previous) * ($power - $previous_power)}]
        }
    }
    return ""
}

# Code that moves an onset back-off to its target
# A higher code gives a deeper bias and a smaller back-off.
proc trim::pick {backoff_db target_db code} {
    variable pedestal
    variable code_max
    if {$backoff_db eq ""} {
        return [list 0 limit]
    }
    set wanted [expr {($pedestal + $code) * pow(10.0, ($backoff_db - $target_db) / 20.0) - $pedestal}]
    set chosen [expr {round($wanted)}]
    if {$chosen < 0} {
        return [list 0 limit]
    }
    if {$chosen > $code_max} {
        return [list $code_max limit]
    }
    return [list $chosen ok]
}

# Trim both peaking cells from one capture at known codes
proc trim::trim {rows rated_dbm code1 code2 {target1 9.5} {target2 3.5}} {
    set result {}
    foreach name {peak1 peak2} column {2 3} code [list $code1 $code2] target [list $target1 $target2] {
        set onset [onset $rows $column $rated_dbm]
        set backoff [expr {$onset eq "" ? "" : $rated_dbm - $onset}]
        lassign [pick $backoff $target $code] chosen flag
        dict set result $name [dict create onset_dbm $onset backoff_db $backoff code $chosen flag $flag]
    }
    return $result
}

# Read options, trim, print the codes
proc trim::main {argv} {
    if {[llength $argv] % 2} {
        error "each option needs a value: $argv"
    }
    set code1 8
    set code2 8
    set capture ""
    set rated ""
    foreach {option value} $argv {
        switch -- $option {
            --capture { set capture $value }
            --rated-dbm { set rated $value }
            --code1 { set code1 $value }
            --code2 { set code2 $value }
            default { error "unknown option '$option'" }
        }
    }
    if {$capture eq "" || ![string is double -strict $rated]} {
        error "usage: trim.tcl --capture FILE --rated-dbm POWER \[--code1 N --code2 N\]"
    }
    foreach code [list $code1 $code2] {
        if {![string is integer -strict $code] || $code < 0 || $code > 15} {
            error "a code must be a whole number from 0 to 15, not '$code'"
        }
    }
    set result [trim [read_capture $capture] $rated $code1 $code2]
    foreach name {peak1 peak2} index {1 2} {
        set figures [dict get $result $name]
        set backoff [dict get $figures backoff_db]
        puts "code$index = [dict get $figures code]"
        puts "onset${index}_backoff_db = [expr {$backoff eq "" ? "none" : [format %.3f $backoff]}]"
        puts "code${index}_at_limit = [expr {[dict get $figures flag] eq "limit"}]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {trim::main $argv} message]} {
        puts stderr "trim: $message"
        exit 1
    }
}
