#!/usr/bin/env tclsh
# Drive sweep with the peaking trim

set here [file dirname [file normalize [info script]]]
source [file join $here sweep.tcl]

# One sweep at held codes, for the recorded runs
proc held {code1 code2} {
    global rated
    lassign [stressed_devices] thin thick
    lassign [sweep held $code1 $code2 $thin $thick] steps
    foreach backoff [backoffs $steps held] index {1 2} {
        if {$backoff eq ""} {
            say "peak-$index shows no onset at code [lindex [list $code1 $code2] [expr {$index - 1}]]"
        } else {
            figure onset${index}_db $backoff
        }
    }
    figure main_low_ma [dict get [lindex $steps 0] main_ma]
    dict for {name value} [headline $steps] {
        figure $name $value
    }
    return 0
}

proc main {} {
    global directory rated fixed_codes
    if {$fixed_codes ne ""} {
        return [held {*}$fixed_codes]
    }
    set failed 0

    # untrimmed sweep, trim and trimmed sweep
    lassign [stressed_devices] thin thick
    set result [trim_sweeps $thin $thick]
    foreach backoff [dict get $result untrimmed] index {1 2} target {9.5 3.5} {
        if {$backoff eq ""} {
            say "peak-$index shows no onset at code 8 up to the top of the sweep"
            set failed 1
        } else {
            figure onset${index}_error_untrimmed_db [expr {$backoff - $target}]
        }
    }
    figure psat_code8_dbm [dict get [headline [dict get $result untrimmed_steps]] psat_dbm]
    figure code1 [dict get $result code1]
    figure code2 [dict get $result code2]
    figure code1_at_limit [expr {[dict get $result trimmed peak1 flag] eq "limit"}]
    figure code2_at_limit [expr {[dict get $result trimmed peak2 flag] eq "limit"}]
    figure corrective_sweeps [dict get $result corrections]
    foreach backoff [dict get $result found] index {1 2} {
        if {$backoff eq ""} {
            say "peak-$index shows no onset after the trim"
            set failed 1
        } else {
            figure onset${index}_db $backoff
        }
    }

    # trimmed figures
    set steps [dict get $result steps]
    set figures [headline $steps]
    dict for {name value} $figures {
        figure $name $value
    }
    set psat [dict get $figures psat_dbm]
    figure oe_12db_pct [measure::efficiency_at [every_rail $steps] [expr {$psat - 12.0}]]
    figure ampm_deg [measure::phase_spread $steps [expr {$rated - 20.0}] $rated]
    figure nfet_stress_v [dict get $result stress]
    figure thick_drain_v [dict get $result drain]

    # peak-2's gate bias at its lowest over the cycles at P_rated, at the trimmed code
    figure gbias_p2_min_v [dict get [measure::step_at $steps $rated] gbias_p2_min_v]

    # input path: gate compression and gate phases over the top 20 dB
    set worst ""
    foreach gate {g_m g_p1 g_p2} {
        set compression [measure::compression $steps ${gate}_v $rated]
        figure ${gate}_compression_db $compression
        if {$worst eq "" || $compression > $worst} {
            set worst $compression
        }
        figure ${gate}_swing_v [dict get [measure::step_at $steps $rated] ${gate}_v]
    }
    figure gate_compression_db $worst
    set lag [measure::phase_error $steps g_p1_deg g_m_deg -90.0 [expr {$rated - 20.0}] $rated]
    set level [measure::phase_error $steps g_p2_deg g_m_deg 0.0 [expr {$rated - 20.0}] $rated]
    figure g_p1_phase_error_deg $lag
    figure g_p2_phase_error_deg $level
    figure gate_phase_error_deg [expr {max($lag, $level)}]
    return $failed
}

if {[catch {main} result]} {
    puts stderr "pa: $result"
    exit 1
}
exit $result
