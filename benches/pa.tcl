#!/usr/bin/env tclsh
# Drive sweep with the peaking trim

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here measure.tcl]
source [file join $here devices.tcl]
source [file join $root trim trim.tcl]

proc say {text} {
    puts stderr "pa: $text"
}

# Read the run's settings
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_VDIG} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "pa: $name is not set"
        exit 2
    }
}
set directory $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set vdig $env(SIGNOFF_VDIG)
set frequency 2.4e9
set period [expr {1.0 / $frequency}]

# Read the rated drive
set handle [open [file join $here rated.inc] r]
set text [read $handle]
close $handle
if {![regexp {prated_dbm=([-0-9.]+)} $text -> rated]} {
    puts stderr "pa: no prated_dbm in benches/rated.inc"
    exit 2
}

# Drive grid relative to the rated drive, 0.5 dB near the onsets and the top
set offsets {-20 -14 -12 -11 -10.5 -10 -9.5 -9 -8.5 -8 -7 -6 -5 -4.5 -4 -3.5 -3 -2.5
    -2 -1.5 -1 -0.5 0 1 3}
set cycles_per_step 8
set cycles_measured 4

# Write one sweep deck
proc sweep_deck {code1 code2 stress_nodes} {
    global env rated offsets cycles_per_step cycles_measured period vdd vdig root frequency
    set lines {}
    lappend lines "sweep: whole amplifier against drive, codes $code1 and $code2"
    lappend lines ".include $env(SIGNOFF_HEADER)"
    lappend lines ".include $env(SIGNOFF_NETLIST)"
    lappend lines ".include [file join $root spice kowhai_core.spice]"
    lappend lines ".include [file join $root spice kowhai_pa.spice]"
    lappend lines "xpa rf_in rf_out vdd_m vdd_p1 vdd_p2 vdd 0 b13 b12 b11 b10 b23 b22 b21 b20 kowhai_pa"
    lappend lines "rsource source rf_in 50" "rload rf_out 0 50"
    lappend lines "vmain vdd_m 0 $vdd" "vpeak1 vdd_p1 0 $vdd" "vpeak2 vdd_p2 0 $vdd" "vbias vdd 0 $vdd"

    # code pins through 1 kohm from logic levels
    lappend lines "vcode_high code_high 0 $vdig"
    foreach dac {1 2} code [list $code1 $code2] {
        for {set bit 3} {$bit >= 0} {incr bit -1} {
            set level [expr {($code >> $bit) & 1 ? "code_high" : "0"}]
            lappend lines "rb$dac$bit $level b$dac$bit 1k"
        }
    }

    # stepped envelope with 50 ps edges
    set points {}
    set step_time [expr {$cycles_per_step * $period}]
    set time 0.0
    foreach offset $offsets {
        set amplitude [expr {sqrt(8.0 * 50.0 * 1e-3 * pow(10.0, ($rated + $offset) / 10.0))}]
        lappend points [format %.6e [expr {$time + ($time > 0 ? 50e-12 : 0.0)}]] [format %.6e $amplitude]
        set time [expr {$time + $step_time}]
        lappend points [format %.6e $time] [format %.6e $amplitude]
    }
    lappend lines "bsource source 0 v = pwl(time, [join $points {, }]) * sin(2*3.14159265358979*$frequency*time)"

    lappend lines ".control" "set num_threads=1"
    set saved "v(rf_out) i(vmain) i(vpeak1) i(vpeak2)"
    foreach node $stress_nodes {
        if {$node ne "0"} {
            append saved " v($node)"
        }
    }
    lappend lines "save $saved"
    lappend lines [format "tran 5p %.6e 0 5p" $time]
    lappend lines "let phase = 2*pi*$frequency*time"
    lappend lines "let in_phase = v(rf_out)*cos(phase)" "let quadrature = v(rf_out)*sin(phase)"
    set index 0
    set time 0.0
    foreach offset $offsets {
        set end [expr {$time + $step_time}]
        set start [expr {$end - $cycles_measured * $period}]
        set window [format "from=%.6e to=%.6e" $start $end]
        lappend lines "meas tran s${index}_c avg in_phase $window"
        lappend lines "meas tran s${index}_s avg quadrature $window"
        lappend lines "meas tran s${index}_m avg i(vmain) $window"
        lappend lines "meas tran s${index}_p1 avg i(vpeak1) $window"
        lappend lines "meas tran s${index}_p2 avg i(vpeak2) $window"
        set time $end
        incr index
    }
    return $lines
}

# Find the devices whose voltages the sweeps check
proc stressed_devices {} {
    global env root
    set subcircuits [devices::read_subcircuits [list $env(SIGNOFF_NETLIST) \
        [file join $root spice kowhai_core.spice] [file join $root spice kowhai_pa.spice]]]
    set top {rf_in rf_out vdd_m vdd_p1 vdd_p2 vdd 0 b13 b12 b11 b10 b23 b22 b21 b20}
    set thin [devices::collect $subcircuits xpa $top kowhai_pa {sky130_fd_pr__nfet_01v8}]
    set thick [devices::collect $subcircuits xpa $top kowhai_pa {sky130_fd_pr__nfet_g5v0d10v5}]
    if {![llength $thin] || ![llength $thick]} {
        error "no nfet_01v8 or g5v0d10v5 devices found under kowhai_pa"
    }
    return [list $thin $thick]
}

# Run one sweep and read its steps
proc sweep {tag code1 code2 thin thick} {
    global directory offsets rated vdd
    set nodes {}
    foreach device [concat $thin $thick] {
        foreach node [lrange $device 2 5] {
            dict set nodes $node 1
        }
    }
    set lines [sweep_deck $code1 $code2 [dict keys $nodes]]
    set lines [concat $lines [devices::stress_lines $thin nfet_stress] [devices::drain_lines $thick thick_drain]]
    lappend lines ".endc" ".end"
    set deck [file join $directory $tag.sp]
    set handle [open $deck w]
    puts $handle [join $lines \n]
    close $handle

    say "running sweep $tag at codes $code1 and $code2"
    set started [clock milliseconds]
    if {[catch {exec ngspice -b $deck > [file join $directory $tag.log] 2>@1} message]} {
        error "ngspice failed on $tag: see [file join $directory $tag.log]"
    }
    say [format "sweep %s took %.1f s" $tag [expr {([clock milliseconds] - $started) / 1000.0}]]

    set handle [open [file join $directory $tag.log] r]
    set log [read $handle]
    close $handle
    set values {}
    foreach {whole name value} [regexp -all -inline -line {^(\w+)\s*=\s*([-+0-9.eE]+)} $log] {
        dict set values [string tolower $name] $value
    }
    set steps {}
    set index 0
    foreach offset $offsets {
        set names [list s${index}_c s${index}_s s${index}_m s${index}_p1 s${index}_p2]
        foreach name $names {
            if {![dict exists $values $name]} {
                error "sweep $tag lacks the measure $name"
            }
        }
        lassign [measure::fundamental [dict get $values s${index}_c] [dict get $values s${index}_s]] amplitude phase
        set main [expr {-1e3 * [dict get $values s${index}_m]}]
        set peak1 [expr {-1e3 * [dict get $values s${index}_p1]}]
        set peak2 [expr {-1e3 * [dict get $values s${index}_p2]}]
        lappend steps [dict create pin_dbm [expr {$rated + $offset}] \
            pout_w [expr {$amplitude * $amplitude / 100.0}] phase_deg $phase \
            main_ma $main peak1_ma $peak1 peak2_ma $peak2 \
            drain_w [expr {1e-3 * $vdd * ($main + $peak1 + $peak2)}]]
        incr index
    }
    foreach name {nfet_stress thick_drain} {
        if {![dict exists $values $name]} {
            error "sweep $tag lacks $name"
        }
    }
    return [list $steps [dict get $values nfet_stress] [dict get $values thick_drain]]
}

# Write the tester's capture: rail currents against input power
proc capture {steps path} {
    set handle [open $path w]
    puts $handle "pin_dbm,main_ma,peak1_ma,peak2_ma"
    foreach step $steps {
        puts $handle [format "%.3f,%.6f,%.6f,%.6f" [dict get $step pin_dbm] \
            [dict get $step main_ma] [dict get $step peak1_ma] [dict get $step peak2_ma]]
    }
    close $handle
}

# Print one figure
proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc main {} {
    global directory rated
    set failed 0

    # untrimmed sweep and the trim
    lassign [stressed_devices] thin thick
    lassign [sweep untrimmed 8 8 $thin $thick] steps
    capture $steps [file join $directory untrimmed.csv]
    set trimmed [trim::trim [trim::read_capture [file join $directory untrimmed.csv]] $rated 8 8]
    foreach name {peak1 peak2} index {1 2} target {9.5 3.5} {
        set backoff [dict get $trimmed $name backoff_db]
        if {$backoff eq ""} {
            say "peak-$index shows no onset at code 8 up to the top of the sweep"
            set failed 1
        } else {
            figure onset${index}_error_untrimmed_db [expr {$backoff - $target}]
        }
    }
    set code1 [dict get $trimmed peak1 code]
    set code2 [dict get $trimmed peak2 code]
    figure code1 $code1
    figure code2 $code2
    figure code1_at_limit [expr {[dict get $trimmed peak1 flag] eq "limit"}]
    figure code2_at_limit [expr {[dict get $trimmed peak2 flag] eq "limit"}]

    # trimmed sweep
    lassign [sweep trimmed $code1 $code2 $thin $thick] steps stress drain
    capture $steps [file join $directory trimmed.csv]
    set rows [trim::read_capture [file join $directory trimmed.csv]]
    foreach column {2 3} index {1 2} {
        set onset [trim::onset $rows $column $rated]
        if {$onset eq ""} {
            say "peak-$index shows no onset after the trim"
            set failed 1
        } else {
            figure onset${index}_db [expr {$rated - $onset}]
        }
    }
    set psat [measure::dbm [dict get [measure::step_at $steps $rated] pout_w]]
    figure psat_dbm $psat
    figure de_peak_pct [measure::largest [measure::efficiencies $steps]]
    figure de_12db_pct [measure::efficiency_at $steps [expr {$psat - 12.0}]]
    figure ampm_deg [measure::phase_spread $steps [expr {$rated - 20.0}] $rated]
    figure nfet_stress_v $stress
    figure thick_drain_v $drain
    return $failed
}

if {[catch {main} result]} {
    puts stderr "pa: $result"
    exit 1
}
exit $result
