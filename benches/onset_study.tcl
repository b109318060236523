#!/usr/bin/env tclsh
# Onset study with linear gates

# The drawn cells, the combiner and the kit's corners are the product's, but the three gates are
# driven by ideal sine sources in fixed ratio. That removes the input path's compression, so the
# study shows the gate bias that each onset would need if the gates were perfectly linear.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches runs.tcl]
source [file join $root trim trim.tcl]
set folder [file join $root build records onset_study]
set parallel 8
set frequency 2.4e9
set step_db 0.5
set steps 33
set rounds 8
set window {2.5 4.5}
set floor_v 0.105

proc say {text} {
    puts "onset study: $text"
    flush stdout
}

# Cases: main swing at the rated drive, the peaks' swing ratios, peak-2's lower width and the
# onset2 target. The ratios 1.11 and 1.07 are those of the splitter's small-signal gate swings.
set cases {
    present       {swing 0.95 ratio1 1.11 ratio2 1.07 scale2 1 target2 3.5}
    double_070    {swing 0.95 ratio1 1.11 ratio2 0.70 scale2 2 target2 3.5}
    double_063    {swing 0.95 ratio1 1.11 ratio2 0.63 scale2 2 target2 3.5}
    triple_060    {swing 0.95 ratio1 1.11 ratio2 0.60 scale2 3 target2 3.5}
    quadruple_055 {swing 0.95 ratio1 1.11 ratio2 0.55 scale2 4 target2 3.5}
}
set corner_names {tt ss_hot ff_hot ss_cold ff_cold}

# Read the corners of the locked limits
proc read_corners {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set corners {}
    foreach block [lrange [split [regsub -all {\[\[corner\]\]} $text "\x01"] "\x01"] 1 end] {
        set block [lindex [split $block {[}] 0]
        set corner {res typical cap typical}
        foreach line [split $block \n] {
            if {[regexp {^\s*(name|process|res|cap)\s*=\s*"([^"]*)"} $line -> key value]} {
                dict set corner $key $value
            } elseif {[regexp {^\s*(vdd|temp)\s*=\s*([-0-9.]+)} $line -> key value]} {
                dict set corner $key $value
            }
        }
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "a corner in $path has no $key"
            }
        }
        dict set corners [dict get $corner name] $corner
    }
    return $corners
}

# Kit files for one corner
proc corner_lines {corner} {
    global env
    set kit [file join $env(PDK_ROOT) sky130A libs.tech combined]
    set process [dict get $corner process]
    set res [dict get $corner res]
    set cap [dict get $corner cap]
    set lines [list ".param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    foreach file [list continuous/parameters_fet_$process.spice continuous/parameters_res_[expr {$res eq "typical" ? "nom" : $res}].spice \
            continuous/parameters_cap_[expr {$cap eq "typical" ? "nom" : $cap}].spice continuous/models_global.spice \
            continuous/models_fet.spice continuous/models_bjt.spice continuous/models_diodes.spice continuous/models_resistors.spice continuous/models_capacitors.spice \
            corners/$process.spice corners/$process/specialized_cells.spice \
            rescap/res_${res}__cap_$cap.spice rescap/res_${res}__cap_${cap}__lin.spice] {
        set path [file join $kit $file]
        if {![file exists $path]} {
            error "kit file $path is missing"
        }
        lappend lines ".include $path"
    }
    lappend lines ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"
    return $lines
}

# Read the cells' sizes from the core netlist
proc read_cells {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set cells {}
    foreach name {main peak1 peak2} {
        if {![regexp "\nx$name \[^\n\]* pa_cell wl=(\[0-9.\]+) nfl=(\\d+) wu=(\[0-9.\]+) nfu=(\\d+)" $text -> wl nfl wu nfu]} {
            error "no pa_cell x$name in $path"
        }
        dict set cells $name [list $wl $nfl $wu $nfu]
    }
    return $cells
}

# Write one deck
proc deck {path corner cells case bias1 bias2} {
    global root frequency step_db steps
    set period [expr {1.0 / $frequency}]
    set lines [list "onset study" {*}[corner_lines $corner]]
    foreach leaf {pa_cell coil combiner} {
        lappend lines ".include [file join $root build netlist $leaf.spice]"
    }
    lassign [dict get $cells main] wl nfl wu nfu
    lappend lines "xmain d_m g_m cas_m 0 pa_cell wl=$wl nfl=$nfl wu=$wu nfu=$nfu"
    lappend lines "xcopy d_copy g_copy cas_m 0 pa_cell wl=$wl nfl=$nfl wu=$wu nfu=$nfu"
    lassign [dict get $cells peak1] wl nfl wu nfu
    lappend lines "xpeak1 d_p1 g_p1 cas_p 0 pa_cell wl=$wl nfl=$nfl wu=$wu nfu=$nfu"
    lassign [dict get $cells peak2] wl nfl wu nfu
    set scale [dict get $case scale2]
    lappend lines "xpeak2 d_p2 g_p2 cas_p 0 pa_cell wl=[expr {$wl * $scale}] nfl=[expr {$nfl * $scale}] wu=$wu nfu=$nfu"
    lappend lines "xcombiner d_m d_p1 d_p2 vdd_m vdd_p1 vdd_p2 rf_out 0 combiner" "rload rf_out 0 50"
    lappend lines "vmain vdd_m 0 {vdd}" "vpeak1 vdd_p1 0 {vdd}" "vpeak2 vdd_p2 0 {vdd}" "vcopy d_copy 0 {vdd}"
    # cascode voltages of bias_gen at tt
    lappend lines "vcas_m cas_m 0 2.5" "vcas_p cas_p 0 1.9" "vgcopy g_copy 0 0.7" "vbias_m bias_m 0 0.7"

    # stepped envelope up to the rated swing
    set points {}
    set time 0.0
    set step_time [expr {8 * $period}]
    for {set i 0} {$i < $steps} {incr i} {
        set amplitude [expr {[dict get $case swing] * pow(10.0, -($steps - 1 - $i) * $step_db / 20.0)}]
        lappend points [format %.6e [expr {$time + ($time > 0 ? 50e-12 : 0.0)}]] [format %.6e $amplitude]
        set time [expr {$time + $step_time}]
        lappend points [format %.6e $time] [format %.6e $amplitude]
    }
    set envelope "pwl(time, [join $points {, }])"
    set omega "2*3.14159265358979*$frequency"
    lappend lines "bgate_m g_m 0 v = v(bias_m) + $envelope * sin($omega*time)"
    lappend lines "bgate_p1 g_p1 0 v = $bias1 + [dict get $case ratio1] * $envelope * sin($omega*time - 1.5707963)"
    lappend lines "bgate_p2 g_p2 0 v = $bias2 + [dict get $case ratio2] * $envelope * sin($omega*time)"

    # main bias for 2 mA of idle, as its replica sets it
    lappend lines ".control" "set num_threads=1" "save i(vcopy)"
    lappend lines "dc vgcopy 0.3 1.0 0.002" "let copy = -i(vcopy)" "meas dc main_bias when copy=2m"
    lappend lines "alter vbias_m dc = \$&main_bias" "echo main_bias_v = \$&main_bias"
    lappend lines "save v(rf_out) i(vmain) i(vpeak1) i(vpeak2)"
    set timestep [expr {$period / 84.0}]
    lappend lines [format "tran %.6e %.6e 0 %.6e" $timestep $time $timestep]
    lappend lines "let phase = 2*pi*$frequency*time" "let in_phase = v(rf_out)*cos(phase)" "let quadrature = v(rf_out)*sin(phase)"
    set time 0.0
    for {set i 0} {$i < $steps} {incr i} {
        set end [expr {$time + $step_time}]
        set window [format "from=%.6e to=%.6e" [expr {$end - 4 * $period}] $end]
        lappend lines "meas tran s${i}_c avg in_phase $window" "meas tran s${i}_s avg quadrature $window"
        foreach rail {main peak1 peak2} {
            lappend lines "meas tran s${i}_$rail avg i(v$rail) $window"
        }
        set time $end
    }
    lappend lines ".endc" ".end"
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# Read a run's steps as capture rows, and its output at the rated swing
proc read_run {text} {
    global steps step_db
    set values {}
    foreach {whole name value} [regexp -all -inline -line {^(\w+)\s*=\s*([-+0-9.eE]+)} $text] {
        dict set values [string tolower $name] $value
    }
    set rows {}
    for {set i 0} {$i < $steps} {incr i} {
        foreach name [list s${i}_c s${i}_s s${i}_main s${i}_peak1 s${i}_peak2] {
            if {![dict exists $values $name]} {
                error "run lacks the measure $name"
            }
        }
        set level [expr {-($steps - 1 - $i) * $step_db}]
        lappend rows [list $level [expr {-1e3 * [dict get $values s${i}_main]}] \
            [expr {-1e3 * [dict get $values s${i}_peak1]}] [expr {-1e3 * [dict get $values s${i}_peak2]}]]
        set amplitude [expr {2.0 * hypot([dict get $values s${i}_c], [dict get $values s${i}_s])}]
    }
    set pout [expr {10.0 * log10($amplitude * $amplitude / 100.0 / 1e-3)}]
    return [list $rows $pout]
}

# Run one deck for every case and corner, and read each one's steps
# A bias2 given here replaces every run's own peak-2 bias.
proc run_round {state suffix {bias2 ""}} {
    global corners cells parallel
    set jobs {}
    dict for {key run} $state {
        set tag [string map {/ _} $key]_$suffix
        set gate2 [expr {$bias2 eq "" ? [dict get $run bias2] : $bias2}]
        deck $tag.sp [dict get $corners [dict get $run corner]] $cells [dict get $run case] \
            [dict get $run bias1] $gate2
        lappend jobs [list $key [list ngspice -b $tag.sp]]
    }
    set done [runs::run_all $jobs $parallel say]
    set results {}
    dict for {key run} $state {
        set result [dict get $done $key]
        if {[dict get $result status] != 0} {
            error "ngspice failed on $key in round $suffix"
        }
        dict set results $key [read_run [dict get $result text]]
    }
    return $results
}

# Onset back-off of one peak, or none when its rail carries under 1 mA at P_rated
proc backoff_of {rows column} {
    if {[lindex $rows end $column] < 1.0} {
        return none
    }
    set onset [trim::onset $rows $column 0.0]
    expr {$onset eq "" ? "none" : -$onset}
}

# Run every case at every corner, moving each peak's bias onto its onset target
set corners [read_corners [file join $root signoff kowhai.limits.toml]]
set cells [read_cells [file join $root spice kowhai_core.spice]]
file delete -force $folder
file mkdir $folder
cd $folder
set handle [open .spiceinit w]
puts $handle "set ngbehavior=hsa\nset ng_nomodcheck"
close $handle

set state {}
foreach {name case} $cases {
    foreach corner $corner_names {
        dict set state $name/$corner [dict create case $case corner $corner bias1 0.33 bias2 0.0 \
            low1 -0.6 high1 0.6 low2 -0.6 high2 0.6 runs1 {} runs2 {}]
    }
}
for {set round 1} {$round <= $rounds} {incr round} {
    say "round $round of $rounds"
    set results [run_round $state $round]
    dict for {key run} $state {
        lassign [dict get $results $key] rows pout
        foreach peak {1 2} column {2 3} target [list 9.5 [dict get $run case target2]] {
            set rated [lindex $rows end $column]
            set backoff [backoff_of $rows $column]
            set bias [dict get $run bias$peak]
            dict lappend run runs$peak [list $bias $backoff $rated $pout]

            # Bracket the bias: a dead peak or an onset short of its target means too deep
            set live [expr {$backoff ne "none"}]
            if {!$live || $backoff < $target} {
                dict set run low$peak $bias
            } else {
                dict set run high$peak $bias
            }
            set low [dict get $run low$peak]
            set high [dict get $run high$peak]

            # Secant on the last two runs when both are live and it stays inside the bracket,
            # 70 mV a dB from the first run, else halve the bracket
            set next [expr {($low + $high) / 2.0}]
            set previous [lindex [dict get $run runs$peak] end-1]
            set guess ""
            if {$live && [llength [dict get $run runs$peak]] == 1} {
                set guess [expr {$bias + 0.07 * ($target - $backoff)}]
            } elseif {$live && [lindex $previous 1] ne "none" && abs($backoff - [lindex $previous 1]) > 1e-3} {
                lassign $previous bias_a backoff_a
                set guess [expr {$bias + ($bias - $bias_a) / ($backoff - $backoff_a) * ($target - $backoff)}]
            }
            if {$guess ne "" && $guess > $low && $guess < $high} {
                set next $guess
            }
            dict set run bias$peak $next
        }
        dict set state $key $run
    }
}

# Run once more with peak-2's gate at the sink's floor, the deepest bias the DAC can set
say "round at the sink floor"
set results [run_round $state floor $floor_v]
dict for {key run} $state {
    lassign [dict get $results $key] rows pout
    dict set state $key floor [list $floor_v [backoff_of $rows 3] [lindex $rows end 3] $pout]
}

# Write the record: the trim can set any bias at or above the floor
set lines [list "Onset study: gates driven by ideal sources at the rated swing, peak-2's bias moved to its onset target but not below the DAC sink's $floor_v V" \
    "| Case | Corner | Peak-2 width (um) | Peak-2 swing (V) | Bias for onset2 at [dict get [lindex $cases 1] target2] dB (V) | Bias the trim can set (V) | onset2 there (dB) | Peak-2 rail (mA) | Output (dBm) |" \
    "|---|---|---|---|---|---|---|---|---|"]
set outside 0
dict for {key run} $state {
    lassign [split $key /] name corner
    set case [dict get $run case]
    set target [dict get $case target2]
    set swing2 [expr {[dict get $case swing] * [dict get $case ratio2]}]
    set width2 [expr {[lindex [dict get $cells peak2] 0] * [dict get $case scale2]}]

    # Take the live run nearest the target, and the floor run when that needs a deeper bias
    set best {}
    foreach record [dict get $run runs2] {
        lassign $record bias backoff rated pout
        if {$backoff ne "none" && (![llength $best] || abs($backoff - $target) < abs([lindex $best 1] - $target))} {
            set best $record
        }
    }
    set needed [expr {[llength $best] && abs([lindex $best 1] - $target) <= 0.25 ? [format %.3f [lindex $best 0]] : "none"}]
    set chosen $best
    if {$needed eq "none" || $needed < $floor_v} {
        set chosen [dict get $run floor]
    }
    lassign $chosen bias backoff rated pout
    if {$backoff eq "none" || $backoff < [lindex $window 0] || $backoff > [lindex $window 1]} {
        incr outside
    }
    set shown none
    if {$backoff ne "none"} {
        set shown [format %.2f $backoff]
    }
    lappend lines [format "| %s | %s | %.0f | %.2f | %s | %.3f | %s | %.1f | %.2f |" $name $corner \
        $width2 $swing2 $needed $bias $shown $rated $pout]
}
lappend lines "onset study: $outside of [dict size $state] runs leave onset2 outside [lindex $window 0] to [lindex $window 1] dB"

# Keep every run's bias, onset and rail current beside the record
set handle [open [file join $folder runs.txt] w]
dict for {key run} $state {
    foreach record [dict get $run runs2] {
        puts $handle "$key peak2 [join $record { }]"
    }
}
close $handle

set handle [open [file join $root build records onset_study.md] w]
puts $handle [join $lines \n]
close $handle
puts [join $lines \n]
