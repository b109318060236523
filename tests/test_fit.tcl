# Cell model fitter tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model fit.tcl]
set cases [file join $root tests cases]

# Build a table on the fitter's own grid from the model's equations
proc known_table {parameters temp} {
    set ut [fit::thermal $temp]
    set table {}
    foreach drain $fit::drains {
        foreach gate $fit::gates {
            lappend table [list $gate $drain [fit::current $parameters $ut $gate $drain]]
        }
    }
    return $table
}

# Largest relative difference between fitted and known parameters, in percent
proc recovery_pct {fitted known names} {
    set worst 0.0
    foreach name $names {
        set value [dict get $known $name]
        set worst [expr {max($worst, 100.0 * abs([dict get $fitted $name] - $value) / abs($value))}]
    }
    return $worst
}

# Largest weighted current error over a table, in percent
proc worst_point_pct {parameters temp table} {
    set ut [fit::thermal $temp]
    set worst 0.0
    foreach row $table {
        lassign $row gate drain measured
        set model [fit::current $parameters $ut $gate $drain]
        set worst [expr {max($worst, 100.0 * abs($model - $measured) / max(abs($measured), $fit::floor))}]
    }
    return $worst
}

# a table made from known parameters of a 660 um cell is fitted back within 1%
# lambda and alpha share the slope above 2 V, so a table without noise still leaves them
# 5 to 10% apart at an error of 0.05%; every current is checked instead.
puts "  fitting a table made from known parameters"
set known {vth 0.74 n 1.6 beta 0.6 theta 0.0 sigma 0.1 vsh 0.6 imax 0.105 p 1.45 vknee 0.55
    lambda 0.01 alpha 5e-4 kii 0.9 vii 1.0}
set table [known_table $known 27]
set fitted [fit::fit_current $table 27 660 known]
harness::near fit_known_currents {worst_point_pct $fitted 27 $table} 0.0 1.0
harness::near fit_known_parameters {recovery_pct $fitted $known {vth n beta sigma vsh imax p vknee kii vii}} 0.0 1.0

# a missing or garbled table fails
harness::fails fit_table_missing [list fit::read_table $cases/fit_no_such_table.txt] *missing*
harness::fails fit_table_not_number [list fit::read_table $cases/fit_not_number.txt] {*not a number*}
harness::fails fit_table_short_row [list fit::read_table $cases/fit_short_row.txt] {*fields*}
harness::fails fit_table_bad_header [list fit::read_table $cases/fit_bad_header.txt] *header*

# the model netlist swaps exactly the three cells and keeps every other device
set core [fit::slurp [file join $root spice kowhai_core.spice]]
set amplifier [fit::slurp [file join $root spice kowhai_pa.spice]]
set text [fit::model_text $core $amplifier]
harness::equal fit_model_cells {regexp -all -line {^n(main|peak1|peak2) \S+ \S+ vss \w+_cell$} $text} 3
harness::equal fit_model_no_pa_cell {regexp -all -nocase {pa_cell} $text} 0
harness::equal fit_model_core_instance {regexp -all -line {^xcore .* kowhai_core_model$} $text} 1
harness::equal fit_model_replicas {regexp -all -line {^xrep_} $text} [regexp -all -line {^xrep_} $core]
harness::fails fit_model_no_cell [list fit::model_text [regsub -line {^xpeak2 .*$} $core {}] $amplifier] {*no instance xpeak2*}
harness::equal fit_widths {fit::widths [fit::slurp [file join $root spice kowhai_core.spice]]} {main 320 peak1 660 peak2 3250}

# channel delay: delays made from 10 ps plus 0.05 ps A over the current come back within 1%
puts "  fitting a known channel delay and Miller charge"
set omega [expr {2.0 * acos(-1) * 2.4e9}]
set points {}
foreach current {0.002 0.006 0.015 0.027 0.051 0.075} {
    set delay [expr {10e-12 + 0.05e-12 / ($current + 1e-4)}]
    set gm [expr {0.5 * sqrt($current)}]
    set miller [expr {2.0e-13 * $gm / (2.0 * sqrt($current + 1e-4))}]
    set conductance [expr {$omega * $omega * $miller * $delay / (1.0 + ($omega * $delay) ** 2)}]
    lappend points [list $current $delay $gm $conductance]
}
set delay [fit::fit_delay $points 1e-4 known]
harness::near fit_delay_known_tinf {expr {[dict get $delay tinf] / 10e-12}} 1.0 0.01
harness::near fit_delay_known_tcur {expr {[dict get $delay tcur] / 0.05e-12}} 1.0 0.01
harness::near fit_delay_known_miller {expr {[dict get $delay kmil] / 2.0e-13}} 1.0 0.01
harness::fails fit_delay_too_few [list fit::fit_delay [lrange $points 0 1] 1e-4 known] {*only 2 points*}

# lossy gate share: conductances of 0.9 pF through 45 ohm at 2.2, 2.4 and 2.6 GHz
set missing [lmap hertz {2.2e9 2.4e9 2.6e9} {
    set w [expr {2.0 * acos(-1) * $hertz}]
    set x [expr {$w * 45.0 * 0.9e-12}]
    expr {$w * 0.9e-12 * $x / (1.0 + $x * $x)}
}]
set loss [fit::fit_loss $missing known]
harness::near fit_loss_known_capacitance {expr {[dict get $loss closs] / 0.9e-12}} 1.0 0.01
harness::near fit_loss_known_resistance {expr {[dict get $loss rloss] / 45.0}} 1.0 0.01
harness::equal fit_loss_none_missing {dict get [fit::fit_loss {-1e-4 -2e-4 -3e-4} known] closs} 0.0

# gate-drain rise below the knee: 5 fF plus 90 fF below 1.2 V, 0.1 V wide
set table {}
foreach drain {0.3 0.7 1.1 1.5 2.2 5.0 7.0} {
    lappend table $drain [expr {5e-15 + 90e-15 / (1.0 + exp(-(1.2 - $drain) / 0.1))}]
}
set rest [expr {5e-15 + 90e-15 / (1.0 + exp(-(1.2 - 3.3) / 0.1))}]
set gate_drain [fit::fit_gate_drain $table 3.3 $rest known]
harness::near fit_gate_drain_known_rise {expr {[dict get $gate_drain cgk] / 90e-15}} 1.0 0.01
harness::near fit_gate_drain_known_knee {dict get $gate_drain vdg} 1.2 0.012
