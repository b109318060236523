# Device walker and stress measure tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches devices.tcl]
set cases [file join $root tests cases]

proc walk {models} {
    global cases
    set subcircuits [devices::read_subcircuits [list $cases/hierarchy.spice]]
    devices::collect $subcircuits xdut {p q 0} top $models
}

# every device of a model is found, with nodes named as ngspice names them
harness::equal devices_thin {walk sky130_fd_pr__nfet_01v8} [list \
    {sky130_fd_pr__nfet_01v8 xdut.x1.xm1 p xdut.mid 0 0} \
    {sky130_fd_pr__nfet_01v8 xdut.x2.xm1 xdut.mid q 0 0}]
harness::equal devices_thick_continued {lindex [walk sky130_fd_pr__nfet_g5v0d10v5] 0} \
    {sky130_fd_pr__nfet_g5v0d10v5 xdut.x1.xm2 p xdut.x1.inner 0 0}
harness::fails devices_missing_file [list devices::read_subcircuits [list $cases/no_such.spice]] {*missing*}
harness::fails devices_missing_subcircuit {devices::collect [devices::read_subcircuits [list $cases/hierarchy.spice]] xdut {p q 0} nowhere sky130_fd_pr__nfet_01v8} {*not defined*}

# stress lines: each distinct pair once, none for a shorted pair
harness::equal devices_pairs {llength [lsearch -all [devices::stress_lines [list {m x a b c 0}] worst] "let pair*"]} 6
harness::equal devices_shorted_pair {llength [lsearch -all [devices::stress_lines [list {m x a a 0 0}] worst] "let pair*"]} 1

# run the stress lines in ngspice on known waveforms
# alpha holds -0.3 V and beta swings 0.5 +- 1.0 V, so the worst pair is 1.8 V, and 0.2 V without the magnitude
proc stress_run {} {
    set lines [list "stress known answer" "valpha alpha 0 -0.3" "vbeta beta 0 sin(0.5 1.0 1e9)" "vgamma gamma 0 0.2" ".control" "tran 5p 3n"]
    set lines [concat $lines [devices::stress_lines [list {m x alpha beta gamma 0}] worst] [list ".endc" ".end"]]
    set path [file join /tmp kowhai_stress_[pid].sp]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    set output [exec ngspice -b $path 2>@1]
    file delete $path
    if {![regexp -line {^worst\s*=\s*(\S+)} $output -> value]} {
        error "no worst printed"
    }
    return $value
}
harness::near devices_stress_known {stress_run} 1.8 0.01

# SPICE levels: both when the netlist has neither, only the top when it holds the core
harness::equal devices_levels_both [list devices::levels $cases/hierarchy.spice /levels] {/levels/kowhai_core.spice /levels/kowhai_pa.spice}
harness::equal devices_levels_extracted [list devices::levels $cases/netlist_with_core.spice /levels] {/levels/kowhai_pa.spice}
harness::fails devices_levels_missing [list devices::levels $cases/no_such.spice /levels] {*missing*}

# line reader: continuations joined and trimmed
harness::equal devices_read_lines_continued [list lsearch -inline [devices::read_lines $cases/hierarchy.spice] "XM2*"] \
    {XM2 a  inner vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1}
harness::fails devices_read_lines_missing [list devices::read_lines $cases/no_such.spice] {*missing*}
