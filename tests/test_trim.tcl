# Trim procedure tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root trim trim.tcl]
set cases [file join $root tests cases]

proc backoff {path column rated} {
    expr {$rated - [trim::onset [trim::read_capture $path] $column $rated]}
}
proc codes {path rated} {
    set result [trim::trim [trim::read_capture $path] $rated 8 8]
    list [dict get $result peak1 code] [dict get $result peak2 code] \
        [dict get $result peak1 flag] [dict get $result peak2 flag]
}

# known onset curves
harness::near trim_onset_peak1_known [list backoff $cases/capture_known.csv 2 0.0] 10.4495 0.001
harness::near trim_onset_peak2_known [list backoff $cases/capture_known.csv 3 0.0] 2.3749 0.001
harness::equal trim_codes_known [list codes $cases/capture_known.csv 0.0] {10 6 ok ok}

# the same curves with the cells exchanged
harness::near trim_onset_peak1_exchanged [list backoff $cases/capture_exchanged.csv 2 0.0] 2.3749 0.001
harness::near trim_onset_peak2_exchanged [list backoff $cases/capture_exchanged.csv 3 0.0] 10.4495 0.001
harness::equal trim_codes_exchanged [list codes $cases/capture_exchanged.csv 0.0] {0 15 limit limit}

# flat and falling tails, rated at 1 dBm
harness::near trim_onset_falling_tail [list backoff $cases/capture_tails.csv 2 1.0] 11.4745 0.001
harness::near trim_onset_flat_tail [list backoff $cases/capture_tails.csv 3 1.0] 3.4249 0.001

# no onset within the capture gives the shallowest code, flagged
harness::equal trim_onset_none {trim::onset [trim::read_capture $cases/capture_no_onset.csv] 3 0.0} {}
harness::equal trim_codes_no_onset [list codes $cases/capture_no_onset.csv 0.0] {10 0 ok limit}

# code law: one code step either side of a target
harness::equal trim_pick_later {lindex [trim::pick 10.5 9.5 8] 0} 10
harness::equal trim_pick_earlier {lindex [trim::pick 8.5 9.5 8] 0} 6
harness::equal trim_pick_on_target {lindex [trim::pick 3.5 3.5 8] 0} 8
harness::equal trim_pick_beyond_top {trim::pick 20.0 3.5 8} {15 limit}
harness::equal trim_pick_beyond_bottom {trim::pick 0.0 9.5 8} {0 limit}

# a missing or garbled capture fails
harness::fails trim_capture_missing [list trim::read_capture $cases/no_such_capture.csv] *missing*
harness::fails trim_capture_empty [list trim::read_capture $cases/capture_empty.csv] *header*
harness::fails trim_capture_bad_header [list trim::read_capture $cases/capture_bad_header.csv] *header*
harness::fails trim_capture_not_number [list trim::read_capture $cases/capture_not_number.csv] {*not a number*}
harness::fails trim_capture_nan [list trim::read_capture $cases/capture_nan.csv] {*not a number*}
harness::fails trim_capture_short_row [list trim::read_capture $cases/capture_short_row.csv] *fields*
harness::fails trim_capture_not_rising [list trim::read_capture $cases/capture_not_rising.csv] {*does not rise*}
harness::fails trim_capture_too_few [list trim::read_capture $cases/capture_too_few.csv] {*too few*}
harness::fails trim_rated_outside [list trim::trim [trim::read_capture $cases/capture_known.csv] 5.0 8 8] *outside*

# the command fails on a garbled capture and prints codes on a good one
harness::fails trim_command_garbled [list exec tclsh [file join $root trim trim.tcl] --capture $cases/capture_nan.csv --rated-dbm 0] {*not a number*}
harness::equal trim_command_known {lindex [split [exec tclsh [file join $root trim trim.tcl] --capture $cases/capture_known.csv --rated-dbm 0] \n] 0} {code1 = 10}
