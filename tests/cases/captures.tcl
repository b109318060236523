#!/usr/bin/env tclsh
# Synthetic rail captures

# Write one capture: each peak rail idles, then rises linearly from its start
proc write_capture {path rows} {
    set handle [open $path w]
    puts $handle "pin_dbm,main_ma,peak1_ma,peak2_ma"
    foreach row $rows {
        puts $handle [join [lmap value $row {format %.6f $value}] ,]
    }
    close $handle
    puts "wrote [file tail $path]"
}

proc ramp {pin start slope idle} {
    expr {$idle + ($pin > $start ? $slope * ($pin - $start) : 0.0)}
}

set here [file dirname [file normalize [info script]]]
set grid {-20 -17 -14 -12 -11 -10.5 -10 -9.5 -9 -8.5 -8 -7 -6 -5 -4.5 -4 -3.5 -3 -2.5
    -2 -1.5 -1 -0.5 0 1 2 3}

# Peak-1 turns on early, peak-2 late
set rows {}
foreach pin $grid {
    lappend rows [list $pin [expr {2.0 + 0.5 * ($pin + 20)}] [ramp $pin -11 2.0 0.02] [ramp $pin -2.5 5.0 0.01]]
}
write_capture [file join $here capture_known.csv] $rows

# The same two curves with the cells exchanged
set rows {}
foreach pin $grid {
    lappend rows [list $pin [expr {2.0 + 0.5 * ($pin + 20)}] [ramp $pin -2.5 5.0 0.01] [ramp $pin -11 2.0 0.02]]
}
write_capture [file join $here capture_exchanged.csv] $rows

# Peak-2 flattens above -1 dBm, peak-1 falls back above 0 dBm
set rows {}
foreach pin $grid {
    set flat [ramp [expr {min($pin, -1.0)}] -2.5 5.0 0.01]
    set falling [expr {[ramp $pin -11 2.0 0.02] - ($pin > 0 ? 3.0 * $pin : 0.0)}]
    lappend rows [list $pin [expr {2.0 + 0.5 * ($pin + 20)}] $falling $flat]
}
write_capture [file join $here capture_tails.csv] $rows

# Peak-2 never turns on within the capture, its rail drifting down
set rows {}
foreach pin $grid {
    lappend rows [list $pin [expr {2.0 + 0.5 * ($pin + 20)}] [ramp $pin -11 2.0 0.02] [expr {0.01 - 1e-4 * ($pin + 20)}]]
}
write_capture [file join $here capture_no_onset.csv] $rows
