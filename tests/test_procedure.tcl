# Design procedure tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root design procedure.tcl]
set script [file join $root design procedure.tcl]

# Run the command and return one printed figure
proc printed {name args} {
    global script
    set output [exec tclsh $script {*}$args]
    if {![regexp -line "^$name = (\\S+)" $output -> value]} {
        error "$name not printed"
    }
    return $value
}

# known answer: 22 dBm, 1 V, 25 ohm
foreach {name expected} {ropt_ohm 9.47 z14_ohm 46.2 z23_ohm 28.4 z34_ohm 23.1} {
    harness::near procedure_known_$name [list printed $name --lines-only --power-dbm 22 --swing 1 --load 25] $expected [expr {0.01 * $expected}]
}
harness::near procedure_known_delivered [list printed delivered_dbm --lines-only --power-dbm 22 --swing 1 --load 25] 17.23 0.01
harness::near procedure_known_cell_load [list printed cell_load_ohm --lines-only --power-dbm 22 --swing 1 --load 25] 28.39 0.01

# bad input fails with a message
harness::fails procedure_missing_value [list exec tclsh $script --lines-only --power-dbm] {*needs a value*}
harness::fails procedure_not_number [list exec tclsh $script --lines-only --power-dbm 22 --swing one --load 25] {*swing must be a number*}
harness::fails procedure_zero_power [list exec tclsh $script --lines-only --power-mw 0 --swing 1 --load 25] {*power must be positive*}
harness::fails procedure_negative_power [list exec tclsh $script --lines-only --power-mw -5 --swing 1 --load 25] {*power must be positive*}
harness::fails procedure_zero_swing [list exec tclsh $script --lines-only --power-dbm 22 --swing 0 --load 25] {*swing must be positive*}
harness::fails procedure_negative_load [list exec tclsh $script --lines-only --power-dbm 22 --swing 1 --load -25] {*load must be positive*}
harness::fails procedure_unknown_option [list exec tclsh $script --lines-only --power 22] {*unknown option*}

# the network gives each cell near 3 Ropt, resistive, with lossless coils and no drain capacitance
# K2 of 0.333 rather than 1/3 leaves the three loads 0.5% apart.
proc lossless_load {cell part} {
    set lines [procedure::lines [procedure::watts 22] 1.0 25.0]
    set parts [procedure::lumped $lines 2.4e9 {0 0 0}]
    set result [procedure::peak $parts {0 0 0} 25.0 2.4e9 1e9 2.4e9 1.0 1.0]
    lindex [dict get $result loads] $cell $part
}
foreach cell {0 1 2} name {main peak1 peak2} {
    harness::near procedure_lossless_${name}_resistance [list lossless_load $cell 0] 28.39 0.15
    harness::near procedure_lossless_${name}_reactance [list lossless_load $cell 1] 0.0 0.05
}

# the schematic and core carry the procedure's values
proc design_figures {} {
    global script
    set figures {}
    foreach {whole name value} [regexp -all -inline -line {^(\w+) = (\S+)$} [exec tclsh $script]] {
        dict set figures $name $value
    }
    return $figures
}
proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}
set figures [design_figures]
set combiner [read_text [file join $root xschem combiner.sch]]
foreach coil {L1 L2 L3 L4} figure {l1_nh l2_nh l3_nh l4_nh} {
    regexp "name=$coil L=(\[0-9.\]+)n" $combiner -> value
    harness::near procedure_schematic_$coil [list set value $value] [dict get $figures $figure] 0.001
}
foreach cap {C14 C23 C34} figure {c14_side_um c23_side_um c34_side_um} {
    regexp "name=$cap model=cap_mim_m3_1 W=(\[0-9.\]+) L=(\[0-9.\]+)" $combiner -> width length
    harness::equal procedure_schematic_$cap [list list $width $length] [list [dict get $figures $figure] [dict get $figures $figure]]
}
set core [read_text [file join $root spice kowhai_core.spice]]
foreach cell {main peak1 peak2} {
    regexp "x$cell \[^\n\]* pa_cell wl=(\\d+) nfl=\\d+ wu=(\\d+)" $core -> lower upper
    harness::equal procedure_core_$cell [list list $lower $upper] [list [dict get $figures ${cell}_lower_um] [dict get $figures ${cell}_upper_um]]
}

# the peak drive brings every drain of the lossy network to the swing, and says when it cannot
proc lossy_swings {swing frequency} {
    set result [procedure::design $procedure::product]
    set parts [dict get $result parts]
    set drain_f [dict get $result drain_f]
    set peak [procedure::peak $parts $drain_f 50.0 $frequency 15.0 2.4e9 1.0 $swing]
    set swings {}
    foreach voltage [lrange [dict get $peak voltages] 0 2] {
        lappend swings [format %.4f [procedure::cabs $voltage]]
    }
    return $swings
}
harness::equal procedure_peak_full_swing [list lossy_swings 2.35 2.4e9] {2.3500 2.3500 2.3500}
harness::equal procedure_peak_slow_swing [list lossy_swings 2.05 2.4e9] {2.0500 2.0500 2.0500}
harness::fails procedure_peak_out_of_band [list lossy_swings 2.35 2.6e9] {*no drive brings every drain*}
