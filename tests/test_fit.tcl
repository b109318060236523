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
