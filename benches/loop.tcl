#!/usr/bin/env tclsh
# Loop gain of the bias generator

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here measure.tcl]
source [file join $here devices.tcl]

proc say {text} {
    puts stderr "loop: $text"
}

# Loops of bias_gen, each broken at the gate of one mirror output
# The break opens one gate of several on its net, so that net loses a small part of its
# capacitance and the margin reads a little high.
set loops {
    ptat {device XM2 net pgate_ptat}
    ctat {device XM8 net pgate_ctat}
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "loop: $name is not set"
        exit 2
    }
}
set directory $env(SIGNOFF_DIR)

# Read one subcircuit as lines
proc subcircuit {path name} {
    set inside 0
    set result {}
    foreach line [devices::read_lines $path] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq $name} {
            set inside 1
        }
        if {$inside} {
            lappend result $line
            if {[lindex $words 0] eq ".ends"} {
                return $result
            }
        }
    }
    error "no subcircuit $name in $path"
}

# Copy bias_gen with one gate broken and a probe across the break
proc probe_copy {lines loop device net} {
    set result {}
    set found 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            lset words 1 bias_gen_$loop
            set line [join $words " "]
        } elseif {$first eq [string tolower $device]} {
            if {[string tolower [lindex $words 2]] ne $net} {
                error "$device has gate [lindex $words 2], not $net"
            }
            lset words 2 loop_in
            set line [join $words " "]
            set found 1
        } elseif {$first eq ".ends"} {
            lappend result "lbreak $net loop_in 1e9" "cinject inject loop_in 1" \
                "vinject inject 0 dc 0 ac 1"
        }
        lappend result $line
    }
    if {!$found} {
        error "bias_gen has no device $device"
    }
    return $result
}

# Copy kowhai_pa with the probed bias generator
proc amplifier_copy {loop} {
    global root
    set result {}
    set found 0
    foreach line [subcircuit [file join $root spice kowhai_pa.spice] kowhai_pa] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            lset words 1 kowhai_pa_$loop
            set line [join $words " "]
        } elseif {[string tolower [lindex $words end]] eq "bias_gen"} {
            lset words end bias_gen_$loop
            set line [join $words " "]
            set found 1
        }
        lappend result $line
    }
    if {!$found} {
        error "kowhai_pa has no bias_gen instance"
    }
    return $result
}

proc run {loop device net} {
    global env directory root
    set lines [list "loop: bias_gen $loop loop broken at $device" \
        ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)"]
    foreach path [devices::levels $env(SIGNOFF_NETLIST) [file join $root spice]] {
        lappend lines ".include $path"
    }
    set lines [concat $lines [probe_copy [subcircuit $env(SIGNOFF_NETLIST) bias_gen] $loop $device $net]]
    set lines [concat $lines [amplifier_copy $loop]]

    # amplifier at rest, code 8, between a 50-ohm source and load
    lappend lines "xpa rf_in rf_out vdd vdd vdd vdd 0 code 0 0 0 code 0 0 0 kowhai_pa_$loop" \
        "vsupply vdd 0 {vdd}" "vcode code 0 {vdig}" "rsource rf_in 0 50" "rload rf_out 0 50"
    lappend lines ".control" "set num_threads=1" "ac dec 20 1e3 10e9" \
        "let ratio = -v(xpa.xbias.$net)/v(xpa.xbias.loop_in)" \
        "let magnitude = db(ratio)" "let phase = 180/pi*cph(ratio)" \
        "wrdata [file join $directory $loop.data] magnitude phase" ".endc" ".end"
    set deck [file join $directory $loop.sp]
    set handle [open $deck w]
    puts $handle [join $lines \n]
    close $handle

    say "running the $loop loop"
    file delete -force [file join $directory $loop.data]
    if {[catch {exec ngspice -b $deck > [file join $directory $loop.log] 2>@1}]} {
        error "ngspice failed on the $loop loop: see [file join $directory $loop.log]"
    }
    set path [file join $directory $loop.data]
    if {![file exists $path]} {
        error "the $loop loop wrote no data: see [file join $directory $loop.log]"
    }

    # read frequency, magnitude and phase
    set handle [open $path r]
    set frequencies {}
    set magnitudes {}
    set phases {}
    foreach line [split [string trim [read $handle]] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            close $handle
            error "the $loop loop data has a line that is not four numbers: '$line'"
        }
        lappend frequencies [lindex $fields 0]
        lappend magnitudes [lindex $fields 1]
        lappend phases [lindex $fields 3]
    }
    close $handle
    return [measure::margin $frequencies $magnitudes $phases]
}

proc main {} {
    global loops
    foreach {loop settings} $loops {
        set result [run $loop [dict get $settings device] [dict get $settings net]]
        puts [format "%s_loop_peak_db = %.6g" $loop [dict get $result peak_db]]
        puts [format "%s_pm_deg = %.6g" $loop [dict get $result margin_deg]]
        if {[dict get $result crossover_hz] eq ""} {
            say "the $loop loop stays below 0 dB, so it has no crossover and its margin is printed as 180 deg"
        } else {
            puts [format "%s_crossover_hz = %.6g" $loop [dict get $result crossover_hz]]
        }
    }
}

if {[catch {main} message]} {
    puts stderr "loop: $message"
    exit 1
}
