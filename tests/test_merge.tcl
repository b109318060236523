# Finger merge tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout merge.tcl]
set cases [file join $root tests cases]

proc merged {path} {
    lindex [merge::fingers [devices::read_lines $path]] 0
}
proc merged_devices {path} {
    lsearch -all -inline [merged $path] XM*
}

# three fingers in both orientations become one finger copied three times
harness::equal merge_counts {lrange [merge::fingers [devices::read_lines $cases/fingers.spice]] 1 2} {3 5}
harness::equal merge_lower [list lindex [merged_devices $cases/fingers.spice] 0] \
    {XM0 mid g vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=5 ad=0.8 as=0.4 pd=5.3 ps=2.6 m=3 mult=3}
harness::equal merge_other_gate [list lindex [merged_devices $cases/fingers.spice] 2] \
    {XM2 mid s vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=5 ad=0.8 as=0.4 pd=5.3 ps=2.6 m=1 mult=1}
harness::equal merge_upper [list lindex [merged_devices $cases/fingers.spice] 1] \
    {XM1 d s mid vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=10 ad=1.45 as=1.45 pd=10.29 ps=10.29 m=1 mult=1}

# other lines stay, and the devices go before the end
harness::equal merge_keeps_wiring [list lsearch -inline [merged $cases/fingers.spice] Cw0*] {Cw0 d g 1.5e-15}
harness::equal merge_keeps_resistor [list lsearch -inline [merged $cases/fingers.spice] X5*] {X5 g vss vss sky130_fd_pr__res_high_po_0p35 l=18}
harness::equal merge_end_last [list lindex [merged $cases/fingers.spice] end-1] {.ends cell}

# a garbled or missing netlist fails
harness::fails merge_no_width [list merged $cases/fingers_garbled.spice] {*has no w*}
harness::fails merge_multiple_fingers [list merged $cases/fingers_multiple.spice] {*only single fingers*}
harness::fails merge_missing [list merged $cases/no_such.spice] {*missing*}

# sixteen cascode fingers in both orientations, the two at the ends with larger outer junctions
proc drain_fingers {} {
    set lines [list "* extracted cascode fingers" ".subckt cell d g vss"]
    for {set i 0} {$i < 16} {incr i} {
        set outer [expr {$i == 0 || $i == 15 ? 2 : 1}]
        set area [expr {1.45 * $outer}]
        set perimeter [expr {10.29 * $outer}]
        if {$i % 2 == 0} {
            lappend lines "X$i d g vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.29 as=$area ps=$perimeter w=10 l=0.5"
        } else {
            lappend lines "X$i vss g d vss sky130_fd_pr__nfet_g5v0d10v5 ad=$area pd=$perimeter as=1.45 ps=10.29 w=10 l=0.5"
        }
    }
    lappend lines ".ends cell"
    return $lines
}

# the outer junctions are shared out evenly over the copies
harness::equal merge_mean_areas {lindex [lsearch -all -inline [lindex [merge::fingers [drain_fingers]] 0] XM*] 0} \
    {XM0 d g vss vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=10 ad=1.45 as=1.63125 pd=10.29 ps=11.5762 m=16 mult=16}

# Return the drain admittance at 2.4 GHz of an off cell at 3.3 V, in uS, as {real imaginary}
proc drain_admittance {cell} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set kit [file join $env(PDK_ROOT) sky130A libs.tech combined]
    set lines [list "drain admittance of one cell" \
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    foreach file {continuous/parameters_fet_tt.spice continuous/parameters_res_nom.spice
            continuous/parameters_cap_nom.spice continuous/models_global.spice
            continuous/models_fet.spice corners/tt.spice} {
        lappend lines ".include [file join $kit $file]"
    }
    set lines [concat $lines $cell [list "xcell d 0 0 cell" "vdrain d 0 dc 3.3 ac 1" \
        ".control" "ac lin 1 2.4e9 2.4e9" "let g = -1e6*real(i(vdrain))" "let b = -1e6*imag(i(vdrain))" \
        {echo "admittance $&g $&b"} ".endc" ".end"]]
    set deck [file join $::root build tests merge_admittance.sp]
    file mkdir [file dirname $deck]
    set handle [open $deck w]
    puts $handle [join $lines \n]
    close $handle
    set output [exec ngspice -b $deck 2>@1]
    if {![regexp -line {^admittance (\S+) (\S+)$} $output -> real imaginary]} {
        error "ngspice printed no admittance"
    }
    return [list $real $imaginary]
}

# the merged cell has its fingers' drain loss and capacitance
# One device of 16 fingers puts every junction behind one finger's body resistors, which reads
# about four times the loss, so a bound of 1% tells the two apart.
set fingers_admittance [drain_admittance [drain_fingers]]
set merged_admittance [drain_admittance [lindex [merge::fingers [drain_fingers]] 0]]
harness::near merge_exact_loss [list lindex $merged_admittance 0] [lindex $fingers_admittance 0] \
    [expr {0.01 * [lindex $fingers_admittance 0]}]
harness::near merge_exact_capacitance [list lindex $merged_admittance 1] [lindex $fingers_admittance 1] \
    [expr {0.01 * [lindex $fingers_admittance 1]}]

# numbers with scale suffixes
harness::near merge_number_kilo {merge::number 2.85408k} 2854.08 1e-9
harness::near merge_number_plain {merge::number 0.825} 0.825 1e-12
harness::near merge_number_meg {merge::number 1.5Meg} 1.5e6 1e-6
harness::near merge_number_femto {merge::number 3e-3f} 3e-18 1e-24
harness::fails merge_number_garbled {merge::number 1.2.3} {*not a number*}
