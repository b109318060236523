# Drive sweeps of the whole amplifier, shared by the pa and model benches

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here measure.tcl]
source [file join $here devices.tcl]
source [file join $root trim trim.tcl]

if {![info exists bench_name]} {
    set bench_name pa
}
proc say {text} {
    global bench_name
    puts stderr "$bench_name: $text"
}

# Read the run's settings
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_VDIG} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "$bench_name: $name is not set"
        exit 2
    }
}
set directory $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set vdig $env(SIGNOFF_VDIG)
set frequency 2.4e9
set period [expr {1.0 / $frequency}]

# Amplifier that the sweeps instantiate, lines that define it where signoff's netlist does not,
# and control lines that must run before the circuit is read
set amplifier kowhai_pa
set amplifier_lines {}
set loader_lines {}

# Read the rated drive
set handle [open [file join $here rated.inc] r]
set text [read $handle]
close $handle
if {![regexp {prated_dbm=([-0-9.]+)} $text -> rated]} {
    puts stderr "$bench_name: no prated_dbm in benches/rated.inc"
    exit 2
}

# Drive grid relative to the rated drive, 0.5 dB near the onsets and the top
set offsets {-20 -14 -12 -11 -10.5 -10 -9.5 -9 -8.5 -8 -7 -6 -5 -4.5 -4 -3.5 -3 -2.5
    -2 -1.5 -1 -0.5 0 1 3}
set cycles_per_step 8
set cycles_measured 4

# Stretch each step for the convergence run
if {[info exists env(PA_STEP_SCALE)] && $env(PA_STEP_SCALE) ne ""} {
    if {![string is integer -strict $env(PA_STEP_SCALE)] || $env(PA_STEP_SCALE) < 1} {
        puts stderr "$bench_name: PA_STEP_SCALE must be a whole number of at least 1, not '$env(PA_STEP_SCALE)'"
        exit 2
    }
    set cycles_per_step [expr {$cycles_per_step * $env(PA_STEP_SCALE)}]
}
set gates {g_m g_p1 g_p2}

# Hold both codes for the recorded runs against code
set fixed_codes ""
if {[info exists env(PA_CODES)] && $env(PA_CODES) ne ""} {
    set fixed_codes $env(PA_CODES)
    if {[llength $fixed_codes] != 2} {
        puts stderr "$bench_name: PA_CODES must be two codes, not '$fixed_codes'"
        exit 2
    }
    foreach code $fixed_codes {
        if {![string is integer -strict $code] || $code < 0 || $code > 15} {
            puts stderr "$bench_name: PA_CODES must be two whole numbers from 0 to 15, not '$fixed_codes'"
            exit 2
        }
    }
}

# Add current to the main replica for the recorded run against main idle
set main_extra_ua 0
if {[info exists env(PA_MAIN_EXTRA_UA)] && $env(PA_MAIN_EXTRA_UA) ne ""} {
    set main_extra_ua $env(PA_MAIN_EXTRA_UA)
    if {![string is double -strict $main_extra_ua]} {
        puts stderr "$bench_name: PA_MAIN_EXTRA_UA must be a number, not '$main_extra_ua'"
        exit 2
    }
}

# Write one sweep deck
proc sweep_deck {code1 code2 stress_nodes} {
    global env rated offsets cycles_per_step cycles_measured period vdd vdig root frequency gates
    global main_extra_ua amplifier amplifier_lines loader_lines
    set lines {}
    lappend lines "sweep: whole amplifier against drive at [format %.4g [expr {$frequency / 1e9}]] GHz, codes $code1 and $code2"
    lappend lines ".include $env(SIGNOFF_HEADER)"
    lappend lines ".include $env(SIGNOFF_NETLIST)"
    foreach path [devices::levels $env(SIGNOFF_NETLIST) [file join $root spice]] {
        lappend lines ".include $path"
    }
    set lines [concat $lines $amplifier_lines]
    lappend lines "xpa rf_in rf_out vdd_m vdd_p1 vdd_p2 vdd 0 b13 b12 b11 b10 b23 b22 b21 b20 $amplifier"
    lappend lines "rsource source rf_in 50" "rload rf_out 0 50"
    lappend lines "vmain vdd_m 0 $vdd" "vpeak1 vdd_p1 0 $vdd" "vpeak2 vdd_p2 0 $vdd" "vbias vdd 0 $vdd"
    if {$main_extra_ua != 0} {
        lappend lines "iextra 0 xpa.ibias_m dc ${main_extra_ua}u"
    }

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

    lappend lines ".control" {*}$loader_lines "set num_threads=1"
    set saved "v(rf_out) i(vmain) i(vpeak1) i(vpeak2) i(vbias)"
    foreach gate $gates {
        append saved " v(xpa.$gate)"
    }
    foreach node $stress_nodes {
        if {$node ne "0"} {
            append saved " v($node)"
        }
    }
    append saved " v(xpa.xcore.gbias_p2)"
    lappend lines "save $saved"
    # Step 84 times a cycle. With 5 ps steps, which do not divide the cycle, each window's
    # average picked up part of the rail coils' RF current and moved from step to step by 0.5 mA.
    set timestep [expr {$period / 84.0}]
    lappend lines [format "tran %.6e %.6e 0 %.6e" $timestep $time $timestep]
    lappend lines "let phase = 2*pi*$frequency*time"
    lappend lines "let in_phase = v(rf_out)*cos(phase)" "let quadrature = v(rf_out)*sin(phase)"
    lappend lines "let cosine = cos(phase)" "let sine = sin(phase)"
    foreach gate $gates {
        lappend lines "let ${gate}_c = v(xpa.$gate)*cos(phase)" "let ${gate}_s = v(xpa.$gate)*sin(phase)"
    }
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
        lappend lines "meas tran s${index}_b avg i(vbias) $window"
        lappend lines "meas tran s${index}_cos avg cosine $window"
        lappend lines "meas tran s${index}_sin avg sine $window"
        foreach gate $gates {
            lappend lines "meas tran s${index}_${gate}_c avg ${gate}_c $window"
            lappend lines "meas tran s${index}_${gate}_s avg ${gate}_s $window"
            lappend lines "meas tran s${index}_${gate}_dc avg v(xpa.$gate) $window"
        }
        lappend lines "meas tran s${index}_gbias_p2_min min v(xpa.xcore.gbias_p2) $window"
        set time $end
        incr index
    }
    return $lines
}

# Find the devices whose voltages the sweeps check
proc stressed_devices {} {
    global env root
    set subcircuits [devices::read_subcircuits [concat [list $env(SIGNOFF_NETLIST)] \
        [devices::levels $env(SIGNOFF_NETLIST) [file join $root spice]]]]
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
    global directory offsets rated vdd gates frequency
    set nodes {}
    foreach device [concat $thin $thick] {
        foreach node [lrange $device 2 5] {
            dict set nodes $node 1
        }
    }
    set lines [sweep_deck $code1 $code2 [dict keys $nodes]]
    if {[llength $thin]} {
        set lines [concat $lines [devices::stress_lines $thin nfet_stress] [devices::drain_lines $thick thick_drain]]
    }
    lappend lines ".endc" ".end"
    set deck [file join $directory $tag.sp]
    set handle [open $deck w]
    puts $handle [join $lines \n]
    close $handle

    say "running sweep $tag at codes $code1 and $code2, [format %.4g [expr {$frequency / 1e9}]] GHz"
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
        set names [list s${index}_c s${index}_s s${index}_m s${index}_p1 s${index}_p2 s${index}_b]
        lappend names s${index}_cos s${index}_sin s${index}_gbias_p2_min
        foreach gate $gates {
            lappend names s${index}_${gate}_c s${index}_${gate}_s s${index}_${gate}_dc
        }
        foreach name $names {
            if {![dict exists $values $name]} {
                error "sweep $tag lacks the measure $name"
            }
        }
        lassign [measure::fundamental [dict get $values s${index}_c] [dict get $values s${index}_s]] amplitude phase
        set main [expr {-1e3 * [dict get $values s${index}_m]}]
        set peak1 [expr {-1e3 * [dict get $values s${index}_p1]}]
        set peak2 [expr {-1e3 * [dict get $values s${index}_p2]}]
        set bias [expr {-1e3 * [dict get $values s${index}_b]}]
        set step [dict create pin_dbm [expr {$rated + $offset}] \
            pout_w [expr {$amplitude * $amplitude / 100.0}] phase_deg $phase \
            main_ma $main peak1_ma $peak1 peak2_ma $peak2 \
            drain_w [expr {1e-3 * $vdd * ($main + $peak1 + $peak2)}] \
            supply_w [expr {1e-3 * $vdd * ($main + $peak1 + $peak2 + $bias)}] \
            gbias_p2_min_v [dict get $values s${index}_gbias_p2_min]]
        # take out the gate's DC, which the uneven time steps leak into the correlation
        foreach gate $gates {
            set level [dict get $values s${index}_${gate}_dc]
            lassign [measure::fundamental \
                [expr {[dict get $values s${index}_${gate}_c] - $level * [dict get $values s${index}_cos]}] \
                [expr {[dict get $values s${index}_${gate}_s] - $level * [dict get $values s${index}_sin]}]] \
                gate_amplitude gate_phase
            dict set step ${gate}_v $gate_amplitude
            dict set step ${gate}_deg $gate_phase
        }
        lappend steps $step
        incr index
    }
    if {![llength $thin]} {
        return [list $steps "" ""]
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

# Onset back-offs of both peaking cells from a sweep, empty where none is found
proc backoffs {steps tag} {
    global directory rated
    capture $steps [file join $directory $tag.csv]
    set rows [trim::read_capture [file join $directory $tag.csv]]
    set result {}
    foreach column {2 3} {
        set onset [trim::onset $rows $column $rated]
        lappend result [expr {$onset eq "" ? "" : $rated - $onset}]
    }
    return $result
}

# Copy of a sweep whose drain power counts every rail
proc every_rail {steps} {
    lmap step $steps {
        dict set step drain_w [dict get $step supply_w]
    }
}

# Set the carrier of the sweeps that follow
proc tune {hertz} {
    global frequency period
    set frequency $hertz
    set period [expr {1.0 / $hertz}]
}

# Write a sweep as a table for the datasheet's curves
# Gain is counted from the available input power, and the phase is the output's against the source.
proc write_table {steps path} {
    set handle [open $path w]
    puts $handle "pin_dbm,pout_dbm,gain_db,de_pct,phase_deg,main_ma,peak1_ma,peak2_ma,g_m_v,g_p1_v,g_p2_v"
    foreach step $steps {
        set pout [measure::dbm [dict get $step pout_w]]
        puts $handle [format "%.3f,%.4f,%.4f,%.3f,%.3f,%.5f,%.5f,%.5f,%.4f,%.4f,%.4f" [dict get $step pin_dbm] $pout \
            [expr {$pout - [dict get $step pin_dbm]}] \
            [expr {100.0 * [dict get $step pout_w] / [dict get $step drain_w]}] \
            [dict get $step phase_deg] [dict get $step main_ma] [dict get $step peak1_ma] [dict get $step peak2_ma] \
            [dict get $step g_m_v] [dict get $step g_p1_v] [dict get $step g_p2_v]]
    }
    close $handle
}

# Psat, peak drain efficiency and drain efficiency at 12 dB back-off of a sweep
proc headline {steps} {
    global rated
    set psat [measure::dbm [dict get [measure::step_at $steps $rated] pout_w]]
    return [dict create psat_dbm $psat \
        de_peak_pct [measure::largest [measure::efficiencies $steps]] \
        de_12db_pct [measure::efficiency_at $steps [expr {$psat - 12.0}]]]
}

# Sweep at code 8, trim from the three rail currents, confirm, and correct once where an onset
# lies outside its window
# Returns the untrimmed and trimmed sweeps, the codes, the trim's result and the onsets found.
proc trim_sweeps {thin thick} {
    global directory rated
    set targets {9.5 3.5}
    set window 1.0

    # untrimmed sweep and the trim
    lassign [sweep untrimmed 8 8 $thin $thick] untrimmed_steps
    write_table $untrimmed_steps [file join $directory sweep_untrimmed.csv]
    set untrimmed [backoffs $untrimmed_steps untrimmed]
    set trimmed [trim::trim [trim::read_capture [file join $directory untrimmed.csv]] $rated 8 8]
    set code1 [dict get $trimmed peak1 code]
    set code2 [dict get $trimmed peak2 code]

    # confirming sweep
    lassign [sweep trimmed $code1 $code2 $thin $thick] steps stress drain
    set found [backoffs $steps trimmed]
    set outside 0
    foreach backoff $found target $targets {
        if {$backoff eq "" || abs($backoff - $target) > $window} {
            set outside 1
        }
    }

    # corrective sweep
    set corrections 0
    if {$outside} {
        set again [trim::trim [trim::read_capture [file join $directory trimmed.csv]] $rated $code1 $code2]
        set next1 [dict get $again peak1 code]
        set next2 [dict get $again peak2 code]
        if {$next1 != $code1 || $next2 != $code2} {
            say "an onset lies outside its window, so the trim corrects once"
            set trimmed $again
            set code1 $next1
            set code2 $next2
            lassign [sweep corrected $code1 $code2 $thin $thick] steps stress drain
            set found [backoffs $steps corrected]
            set corrections 1
        }
    }
    write_table $steps [file join $directory sweep_trimmed.csv]
    return [dict create untrimmed_steps $untrimmed_steps untrimmed $untrimmed steps $steps \
        code1 $code1 code2 $code2 trimmed $trimmed found $found corrections $corrections \
        stress $stress drain $drain]
}
