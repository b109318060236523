#!/usr/bin/env tclsh
# Recorded runs of the pa bench

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches runs.tcl]
set parallel 4

proc say {text} {
    puts "records: $text"
    flush stdout
}

# Run a list of {tag corner settings} through pa, a few at once, and read each one's figures
proc run_all {runs} {
    global root parallel
    set jobs {}
    foreach run $runs {
        lassign $run tag corner settings
        set folder [file join $root build records $tag]
        file delete -force $folder
        file mkdir [file dirname $folder]
        lappend jobs [list $tag [list env {*}$settings signoff sim signoff/kowhai.toml pa \
            --corner $corner --samples 0 --out $folder]]
    }
    set done [runs::run_all $jobs $parallel say]
    set results {}
    foreach run $runs {
        set tag [lindex $run 0]
        set status [dict get $done $tag status]
        dict set results $tag [figures [file join $root build records $tag] $tag $status]
    }
    return $results
}

# Read the figures that a pa run printed
proc figures {folder tag status} {
    set logs [glob -nocomplain -directory [file join $folder spec pa] */command.log]
    if {[llength $logs] != 1} {
        error "run $tag left no single command.log under $folder"
    }
    set values {}
    dict for {name numbers} [dict get [runs::figures [lindex $logs 0]] figures] {
        dict set values $name [lindex $numbers end]
    }
    if {![dict size $values]} {
        say "run $tag printed no figures: see [lindex $logs 0]"
    } elseif {$status != 0} {
        say "run $tag missed a row or exited non-zero: see [file join $folder spec]"
    }
    return $values
}

# Format one figure, or none
proc value {values name} {
    expr {[dict exists $values $name] ? [format %.3f [dict get $values $name]] : "none"}
}

# Write the record and print it
proc record {name lines} {
    global root
    set path [file join $root build records $name.txt]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    puts [join $lines \n]
    say "written $path"
}

# Steps four times longer against the CI sweep, at tt
proc convergence {} {
    set results [run_all {
        {convergence_ci tt {PA_STEP_SCALE=1}}
        {convergence_long tt {PA_STEP_SCALE=4}}
    }]
    set short [dict get $results convergence_ci]
    set long [dict get $results convergence_long]
    set lines [list "Sweep convergence at tt: steps of 32 cycles against the CI's 8" \
        "| Figure | CI sweep | Long steps | Difference | Bound |" "|---|---|---|---|---|"]
    set outside 0
    foreach {name bound} {psat_dbm 0.1 de_peak_pct 0.5 de_12db_pct 0.5 onset1_db 0.2 onset2_db 0.2 code1 0 code2 0} {
        set a [value $short $name]
        set b [value $long $name]
        if {$a eq "none" || $b eq "none"} {
            set difference none
            incr outside
        } else {
            set difference [format %.3f [expr {$b - $a}]]
            if {abs($difference) > $bound + 1e-9} {
                incr outside
            }
        }
        lappend lines "| $name | $a | $b | $difference | $bound |"
    }
    lappend lines "convergence: $outside figures outside their bounds"
    record convergence $lines
    return [expr {$outside > 0}]
}

# Psat against onset2 with trim2 two codes either side of its trimmed code (DR3)
proc onset2 {} {
    set results [run_all {{onset2_trim tt {}} {onset2_trim_hot ss_hot {}}}]
    set runs {}
    foreach corner {tt ss_hot} tag {onset2_trim onset2_trim_hot} {
        set values [dict get $results $tag]
        foreach name {code1 code2} {
            if {![dict exists $values $name]} {
                error "the trim at $corner gave no $name"
            }
        }
        # Skip a code that the range clips onto one already run
        set codes {}
        foreach offset {-2 0 2} {
            set code2 [expr {min(15, max(0, [dict get $values code2] + $offset))}]
            if {$code2 in $codes} {
                continue
            }
            lappend codes $code2
            lappend runs [list onset2_${corner}_$offset $corner \
                [list "PA_CODES=[dict get $values code1] $code2"]]
        }
    }
    set results [run_all $runs]
    set lines [list "Psat against onset2, trim2 moved from its trimmed code" \
        "| Corner | Codes | onset2 (dB) | Psat (dBm) | DE at 12 dB (%) |" "|---|---|---|---|---|"]
    foreach run $runs {
        lassign $run tag corner settings
        set values [dict get $results $tag]
        lappend lines "| $corner | [string range [lindex $settings 0] 9 end] | [value $values onset2_db] | [value $values psat_dbm] | [value $values de_12db_pct] |"
    }
    record onset2 $lines
    return 0
}

# Onset against every code at the cold slow and hot fast corners (DR5)
proc codes {} {
    set runs {}
    foreach corner {ss_cold ff_hot} {
        for {set code 0} {$code <= 15} {incr code} {
            lappend runs [list codes_${corner}_$code $corner [list "PA_CODES=$code $code"]]
        }
    }
    set results [run_all $runs]
    set lines [list "Onset back-off against code, both DACs at the same code" \
        "| Corner | Code | onset1 (dB) | onset2 (dB) |" "|---|---|---|---|"]
    foreach run $runs {
        lassign $run tag corner settings
        set values [dict get $results $tag]
        lappend lines "| $corner | [lindex [split [lindex $settings 0] =] 1 0] | [value $values onset1_db] | [value $values onset2_db] |"
    }
    record codes $lines
    return 0
}

# Drain efficiency at 12 dB back-off against main idle (DR1)
proc idle {} {
    set runs {}
    foreach extra {-20 0 20 40 60 80 100} {
        lappend runs [list idle_$extra ss_hot [list "PA_CODES=8 8" "PA_MAIN_EXTRA_UA=$extra"]]
    }
    set results [run_all $runs]
    set lines [list "Drain efficiency at 12 dB back-off against the main's bias, ss_hot, code 8" \
        "| Added replica current (uA) | Main current at P_rated - 20 dB (mA) | DE at 12 dB (%) | Psat (dBm) |" "|---|---|---|---|"]
    foreach run $runs {
        lassign $run tag corner settings
        set values [dict get $results $tag]
        lappend lines "| [lindex [split [lindex $settings 1] =] 1] | [value $values main_low_ma] | [value $values de_12db_pct] | [value $values psat_dbm] |"
    }
    record idle $lines
    return 0
}

set commands {convergence onset2 codes idle}
if {[llength $argv] != 1 || [lsearch -exact $commands [lindex $argv 0]] < 0} {
    puts stderr "usage: records.tcl [join $commands |]"
    exit 2
}
cd $root
if {[catch {[lindex $argv 0]} result]} {
    puts stderr "records: $result"
    exit 1
}
exit $result
