#!/usr/bin/env tclsh
# Cell model against the transistors, and over the band

set bench_name model
set here [file dirname [file normalize [info script]]]
source [file join $here sweep.tcl]
source [file join $root model fit.tcl]

set band {2.2e9 2.3e9 2.4e9 2.5e9 2.6e9}

proc main {} {
    global directory rated band amplifier amplifier_lines loader_lines

    # fit the three cells at this corner
    set started [clock milliseconds]
    set fitted [fit::run $directory]
    say [format "fit took %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]

    # transistor sweep at code 8, the trim and the trimmed sweep
    set result [trim_sweeps {} {}]
    set code1 [dict get $result code1]
    set code2 [dict get $result code2]
    set transistors [headline [dict get $result steps]]
    lassign [dict get $result found] onset1 onset2
    figure code1 $code1
    figure code2 $code2
    figure transistor_psat_dbm [dict get $transistors psat_dbm]
    figure transistor_de_12db_pct [dict get $transistors de_12db_pct]

    # the same trimmed sweep with kowhai_cell in place of the cells, over the band
    set amplifier kowhai_pa_model
    set amplifier_lines [list ".include [dict get $fitted netlist]"]
    set loader_lines [dict get $fitted loader]
    set handle [open [file join $directory band.csv] w]
    puts $handle "frequency_ghz,psat_dbm,de_12db_pct"
    set band_de {}
    set band_psat {}
    foreach hertz $band {
        tune $hertz
        set label [format %.1fghz [expr {$hertz / 1e9}]]
        lassign [sweep model_$label $code1 $code2 {} {}] steps
        write_table $steps [file join $directory sweep_model_$label.csv]
        set figures [headline $steps]
        set psat [dict get $figures psat_dbm]
        set de [dict get $figures de_12db_pct]
        puts $handle [format "%.1f,%.4f,%.3f" [expr {$hertz / 1e9}] $psat $de]
        say [format "model at %s: Psat %.2f dBm, DE at 12 dB back-off %.2f%%" $label $psat $de]
        lappend band_de $de
        lappend band_psat $psat
        if {$hertz == 2.4e9} {
            set model $figures
            lassign [backoffs $steps model_$label] model_onset1 model_onset2
        }
    }
    close $handle

    # model against transistors at 2.4 GHz, same corner and codes
    figure model_psat_dbm [dict get $model psat_dbm]
    figure model_de_12db_pct [dict get $model de_12db_pct]
    figure de_12db_error_pts [measure::disagreement [dict get $model de_12db_pct] [dict get $transistors de_12db_pct]]
    figure psat_error_db [measure::disagreement [dict get $model psat_dbm] [dict get $transistors psat_dbm]]
    set failed 0
    foreach index {1 2} {
        set found [set onset$index]
        set modelled [set model_onset$index]
        if {$found eq "" || $modelled eq ""} {
            say "peak-$index shows no onset in the transistor or model sweep"
            set failed 1
        } else {
            figure onset${index}_error_db [expr {$modelled - $found}]
        }
    }
    figure de_12db_band_pct [measure::least $band_de]
    figure psat_band_min_dbm [measure::least $band_psat]
    return $failed
}

if {[catch {main} result]} {
    puts stderr "model: $result"
    exit 1
}
exit $result
