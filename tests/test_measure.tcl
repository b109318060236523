# Sweep figure tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches measure.tcl]

# Build a sweep from lists of input power, output power, drain power and phase
proc sweep_of {pins outputs drains phases} {
    set steps {}
    foreach pin $pins output $outputs drain $drains phase $phases {
        lappend steps [dict create pin_dbm $pin pout_w $output drain_w $drain phase_deg $phase]
    }
    return $steps
}

# fundamental of 0.8 sin(wt + 30 deg): averages 0.4 sin 30 and 0.4 cos 30
harness::near measure_fundamental_amplitude {lindex [measure::fundamental [expr {0.4 * sin(3.14159265358979 / 6)}] [expr {0.4 * cos(3.14159265358979 / 6)}]] 0} 0.8 1e-9
harness::near measure_fundamental_phase {lindex [measure::fundamental [expr {0.4 * sin(3.14159265358979 / 6)}] [expr {0.4 * cos(3.14159265358979 / 6)}]] 1} 30.0 1e-6
harness::near measure_fundamental_lagging {lindex [measure::fundamental -0.2 0.0] 1} -90.0 1e-6

# dBm
harness::near measure_dbm_known {measure::dbm 0.05} 16.9897 1e-4
harness::fails measure_dbm_zero {measure::dbm 0.0} {*not positive*}

# efficiency, in both orders where the best is picked
set rising [sweep_of {-10 -5 0} {0.01 0.03 0.06} {0.1 0.1 0.15} {0 0 0}]
set falling [sweep_of {-10 -5 0} {0.06 0.03 0.01} {0.15 0.1 0.1} {0 0 0}]
harness::equal measure_efficiencies_known {measure::efficiencies $rising} {10.0 30.0 40.0}
harness::near measure_peak_rising {measure::largest [measure::efficiencies $rising]} 40.0 1e-9
harness::near measure_peak_falling {measure::largest [measure::efficiencies $falling]} 40.0 1e-9
harness::fails measure_efficiency_no_drain {measure::efficiencies [sweep_of {0 1} {0.01 0.02} {0.0 0.1} {0 0}]} {*not positive*}
harness::fails measure_efficiency_garbled {measure::efficiencies [sweep_of {0 1} {0.01 nan} {0.1 0.1} {0 0}]} {*pout_w*}
harness::fails measure_efficiency_missing {measure::efficiencies [list [dict create pin_dbm 0 pout_w 0.01] [dict create pin_dbm 1 pout_w 0.02]]} {*lacks drain_w*}

# least over the band, in both orders, and the model's disagreement with either sign
harness::near measure_least_rising {measure::least {14.2 17.5 21.0 19.3 15.1}} 14.2 1e-12
harness::near measure_least_falling {measure::least {15.1 19.3 21.0 17.5 14.2}} 14.2 1e-12
harness::fails measure_least_empty {measure::least {}} {*no values*}
harness::fails measure_least_garbled {measure::least {14.2 nan? 15.1}} {*not a number*}
harness::near measure_disagreement_model_low {measure::disagreement 19.0 29.0} 10.0 1e-12
harness::near measure_disagreement_model_high {measure::disagreement 29.0 19.0} 10.0 1e-12
harness::fails measure_disagreement_garbled {measure::disagreement 19.0 {}} {*not a number*}

# efficiency at a level: 10 dBm (10 mW) lies halfway in dB between 7 and 13 dBm
set levels [sweep_of {-20 -14 -8} [list [expr {1e-3 * pow(10, 0.7)}] [expr {1e-3 * pow(10, 1.3)}] 0.05] {0.1 0.1 0.1} {0 0 0}]
harness::near measure_efficiency_at_known {measure::efficiency_at $levels 10.0} [expr {50.0 * (1e-3 * pow(10, 0.7) + 1e-3 * pow(10, 1.3)) / 0.1}] 1e-6
harness::fails measure_efficiency_at_unreached {measure::efficiency_at $levels 20.0} {*never reaches*}
harness::fails measure_efficiency_at_below_start {measure::efficiency_at $levels 0.0} {*starts above*}

# step at a power
harness::near measure_step_at {dict get [measure::step_at $rising -5] pout_w} 0.03 1e-12
harness::fails measure_step_at_missing {measure::step_at $rising -4} {*no step*}

# phase spread across the wrap, and in both orders
set wrapped [sweep_of {-20 -10 0 3} {0.01 0.01 0.01 0.01} {0.1 0.1 0.1 0.1} {175 -178 -170 100}]
set reversed [sweep_of {-20 -10 0 3} {0.01 0.01 0.01 0.01} {0.1 0.1 0.1 0.1} {-170 -178 175 100}]
harness::near measure_ampm_wrapped {measure::phase_spread $wrapped -20 0} 15.0 1e-9
harness::near measure_ampm_reversed {measure::phase_spread $reversed -20 0} 15.0 1e-9
harness::fails measure_ampm_too_few {measure::phase_spread $wrapped 1 2} {*fewer than two*}

# gate compression: 1 V line at -20 dBm, 10 V line at 0 dBm, 5 V measured gives 6.02 dB
proc gates_of {pins amplitudes} {
    set steps {}
    foreach pin $pins amplitude $amplitudes {
        lappend steps [dict create pin_dbm $pin gate_v $amplitude]
    }
    return $steps
}
harness::near measure_compression_known {measure::compression [gates_of {-20 -10 0} {1.0 3.0 5.0}] gate_v 0} 6.0206 1e-4
harness::near measure_compression_linear {measure::compression [gates_of {-20 -10 0} {0.5 1.5811 5.0}] gate_v -10} 0.0 1e-3
harness::near measure_compression_unsorted {measure::compression [gates_of {0 -20 -10} {5.0 1.0 3.0}] gate_v 0} 6.0206 1e-4
harness::near measure_expansion_signed {measure::compression [gates_of {-20 0} {1.0 20.0}] gate_v 0} -6.0206 1e-4
harness::fails measure_compression_garbled {measure::compression [gates_of {-20 0} {1.0 nan}] gate_v 0} {*gate_v*}
harness::fails measure_compression_missing {measure::compression [gates_of {-20 0} {1.0 2.0}] other_v 0} {*lacks other_v*}
harness::fails measure_compression_dead_gate {measure::compression [gates_of {-20 0} {0.0 2.0}] gate_v 0} {*not positive*}

# gate phase error against a lagging target, across the wrap and in both orders
proc phases_of {pins mains lags} {
    set steps {}
    foreach pin $pins main $mains lag $lags {
        lappend steps [dict create pin_dbm $pin main_deg $main lag_deg $lag]
    }
    return $steps
}
harness::near measure_phase_error_known {measure::phase_error [phases_of {-25 -20 -10 0} {0 10 170 -175} {0 -70 75 85}] lag_deg main_deg -90 -20 0} 10.0 1e-9
harness::near measure_phase_error_reversed {measure::phase_error [phases_of {-25 -20 -10 0} {0 -175 170 10} {0 85 75 -70}] lag_deg main_deg -90 -20 0} 10.0 1e-9
harness::near measure_phase_error_outside {measure::phase_error [phases_of {-25 0} {0 0} {30 -95}] lag_deg main_deg -90 -20 0} 5.0 1e-9
harness::near measure_phase_error_sign {measure::phase_error [phases_of {-20 0} {0 0} {-60 -120}] lag_deg main_deg -90 -20 0} 30.0 1e-9
harness::fails measure_phase_error_empty {measure::phase_error [phases_of {-25 -30} {0 0} {0 0}] lag_deg main_deg -90 -20 0} {*no step*}
harness::near measure_wrap_high {measure::wrap 350} -10.0 1e-9
harness::near measure_wrap_low {measure::wrap -190} 170.0 1e-9

# loop margin: T = 100/((1 + jf/1k)(1 + jf/1M)) with 20 points a decade
proc two_pole {gain} {
    set frequencies {}
    set magnitudes {}
    set phases {}
    for {set k 0} {$k <= 160} {incr k} {
        set frequency [expr {pow(10.0, 1.0 + $k / 20.0)}]
        set a [expr {$frequency / 1e3}]
        set b [expr {$frequency / 1e6}]
        lappend frequencies $frequency
        lappend magnitudes [expr {20.0 * log10($gain / sqrt((1 + $a * $a) * (1 + $b * $b)))}]
        lappend phases [expr {-(atan($a) + atan($b)) * 180.0 / 3.14159265358979}]
    }
    list $frequencies $magnitudes $phases
}
# crossover near 99 kHz, where the second pole takes 5.6 deg: margin 84.9 deg
lassign [two_pole 100.0] frequencies magnitudes phases
harness::near measure_margin_two_pole {dict get [measure::margin $frequencies $magnitudes $phases] margin_deg} 84.9 0.5
harness::near measure_margin_crossover {expr {[dict get [measure::margin $frequencies $magnitudes $phases] crossover_hz] / 1e3}} 99.5 2.0
# gain 1e4: crossover near 3.1 MHz, margin 17.9 deg
lassign [two_pole 1e4] frequencies magnitudes phases
harness::near measure_margin_low {dict get [measure::margin $frequencies $magnitudes $phases] margin_deg} 17.9 0.8
# a loop below 0 dB everywhere has no crossover
lassign [two_pole 0.6] frequencies magnitudes phases
harness::equal measure_margin_no_crossover {dict get [measure::margin $frequencies $magnitudes $phases] crossover_hz} {}
harness::near measure_margin_peak {dict get [measure::margin $frequencies $magnitudes $phases] peak_db} -4.437 0.01
harness::fails measure_margin_garbled {measure::margin {1 10} {0 nan} {0 0}} {*not a number*}
harness::fails measure_margin_short {measure::margin {1} {0} {0}} {*two or more*}
