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
