#!/usr/bin/env tclsh
# Cell model fit against the transistors

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root model fit.tcl]
source [file join $here devices.tcl]

proc say {text} {
    puts stderr "fit bench: $text"
}

proc figure {name value} {
    if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
        error "$name is not a finite number: '$value'"
    }
    puts [format "%s = %.6g" $name $value]
}

# Capacitance of every cell's drain and gate at rest, codes 8, as the drain bench does
# The gates are each driven in turn by an AC current into their node, so that their own feeds
# still bias them; the gate capacitance is the imaginary part of the node's admittance.
proc rest_capacitances {directory settings core loader includes} {
    set omega [expr {2.0 * acos(-1) * 2.4e9}]
    set lines [list "rest capacitances of $core"]
    set lines [concat $lines [fit::fixture [dict replace $settings includes $includes] $core]]
    set ports {main {g_m d_m} peak1 {g_p1 d_p1} peak2 {g_p2 d_p2}}
    foreach {cell pair} $ports {
        lassign $pair gate drain
        lappend lines "vd_$cell $drain 0 dc [dict get $settings vdd] ac 0" "ig_$cell 0 $gate dc 0 ac 0"
    }
    lappend lines ".control" {*}$loader "set num_threads=1"
    set names {}
    foreach {cell pair} $ports {
        lassign $pair gate drain
        lappend lines "alter vd_$cell ac = 1" "ac lin 1 2.4e9 2.4e9"
        lappend lines "let c = imag(-i(vd_$cell))/$omega" "echo \"${cell}_drain = \$&c\"" "alter vd_$cell ac = 0"
        lappend lines "alter ig_$cell ac = 1" "ac lin 1 2.4e9 2.4e9"
        lappend lines "let c = imag(1/v($gate))/$omega" "echo \"${cell}_gate = \$&c\"" "alter ig_$cell ac = 0"
        lappend names ${cell}_drain ${cell}_gate
    }
    lappend lines ".endc" ".end"
    fit::values [fit::simulate $directory capacitance_$core $lines] $names "the rest capacitances of $core"
}

# Main idle current from a transient with no RF, as the quiescent bench takes it
proc idle {directory settings amplifier loader includes} {
    set lines [list "idle current of $amplifier"]
    lappend lines ".include [dict get $settings header]" ".include [dict get $settings netlist]"
    foreach path $includes {
        lappend lines ".include $path"
    }
    set vdd [dict get $settings vdd]
    lappend lines "xpa rf_in rf_out vdd_m vdd_p1 vdd_p2 vdd 0 b13 b12 b11 b10 b23 b22 b21 b20 $amplifier"
    lappend lines "vmain vdd_m 0 $vdd" "vpeak1 vdd_p1 0 $vdd" "vpeak2 vdd_p2 0 $vdd" "vbias vdd 0 $vdd"
    lappend lines "vcode_high code_high 0 [dict get $settings vdig]"
    foreach bit {13 23} {
        lappend lines "rb$bit code_high b$bit 1k"
    }
    foreach bit {12 11 10 22 21 20} {
        lappend lines "rb$bit 0 b$bit 1k"
    }
    lappend lines "rsource 0 rf_in 50" "rload rf_out 0 50"
    lappend lines ".control" {*}$loader "set num_threads=1" "save i(vmain)" "tran 50p 200n 0 1n"
    lappend lines "meas tran main_a avg i(vmain) from=100n to=200n" "let main_idle = -main_a"
    lappend lines "echo \"main_idle = \$&main_idle\"" ".endc" ".end"
    dict get [fit::values [fit::simulate $directory idle_$amplifier $lines] main_idle "the idle run of $amplifier"] main_idle
}

proc main {} {
    global env root
    if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set"
    }
    set directory $env(SIGNOFF_DIR)
    set started [clock milliseconds]

    # fit at this corner
    set model [fit::run $directory]
    set settings [fit::settings]
    set loader [dict get $model loader]
    set netlist [dict get $model netlist]

    # drain and gate capacitances at rest, model against transistors
    say "comparing the capacitances at rest"
    set extracted [rest_capacitances $directory $settings kowhai_core {} {}]
    set modelled [rest_capacitances $directory $settings kowhai_core_model $loader [list $netlist]]
    set cap_error 0.0
    foreach name [dict keys $extracted] {
        set own [dict get $extracted $name]
        set other [dict get $modelled $name]
        set error [expr {100.0 * abs($other - $own) / $own}]
        say [format "%s: %.2f fF transistors, %.2f fF model, %.2f%%" $name [expr {$own * 1e15}] [expr {$other * 1e15}] $error]
        set cap_error [expr {max($cap_error, $error)}]
    }

    # main idle, model against transistors
    say "comparing the main idle current"
    set levels [devices::levels [dict get $settings netlist] [file join $root spice]]
    set transistors [idle $directory $settings kowhai_pa {} $levels]
    set cells [idle $directory $settings kowhai_pa_model $loader [concat $levels [list $netlist]]]
    say [format "main idle %.4f mA transistors, %.4f mA model" [expr {$transistors * 1e3}] [expr {$cells * 1e3}]]

    # figures
    set worst 0.0
    set densities {}
    foreach {cell info} [dict get $model cells] {
        set worst [expr {max($worst, [dict get $info fit_error_pct])}]
        lappend densities [expr {[dict get $info parameters beta] / [dict get $info width_um]}]
    }
    set densities [lsort -real $densities]
    figure fit_error_pct $worst
    figure cap_error_pct $cap_error
    figure idle_error_pct [expr {100.0 * abs($cells - $transistors) / $transistors}]
    figure beta_spread_pct [expr {100.0 * ([lindex $densities end] / [lindex $densities 0] - 1.0)}]
    say [format "took %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
    return 0
}

if {[catch {main} result]} {
    puts stderr "fit bench: $result"
    exit 1
}
exit $result
