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

# three fingers in both orientations become one device of three fingers
harness::equal merge_counts {lrange [merge::fingers [devices::read_lines $cases/fingers.spice]] 1 2} {3 5}
harness::equal merge_lower [list lindex [merged_devices $cases/fingers.spice] 0] \
    {XM0 mid g vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=15 nf=3 ad=2.4 as=1.2 pd=15.9 ps=7.8}
harness::equal merge_other_gate [list lindex [merged_devices $cases/fingers.spice] 2] \
    {XM2 mid s vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=5 nf=1 ad=0.8 as=0.4 pd=5.3 ps=2.6}
harness::equal merge_upper [list lindex [merged_devices $cases/fingers.spice] 1] \
    {XM1 d s mid vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=10 nf=1 ad=1.45 as=1.45 pd=10.29 ps=10.29}

# other lines stay, and the devices go before the end
harness::equal merge_keeps_wiring [list lsearch -inline [merged $cases/fingers.spice] Cw0*] {Cw0 d g 1.5e-15}
harness::equal merge_keeps_resistor [list lsearch -inline [merged $cases/fingers.spice] X5*] {X5 g vss vss sky130_fd_pr__res_high_po_0p35 l=18}
harness::equal merge_end_last [list lindex [merged $cases/fingers.spice] end-1] {.ends cell}

# a garbled or missing netlist fails
harness::fails merge_no_width [list merged $cases/fingers_garbled.spice] {*has no w*}
harness::fails merge_multiple_fingers [list merged $cases/fingers_multiple.spice] {*only single fingers*}
harness::fails merge_missing [list merged $cases/no_such.spice] {*missing*}

# numbers with scale suffixes
harness::near merge_number_kilo {merge::number 2.85408k} 2854.08 1e-9
harness::near merge_number_plain {merge::number 0.825} 0.825 1e-12
harness::near merge_number_meg {merge::number 1.5Meg} 1.5e6 1e-6
harness::near merge_number_femto {merge::number 3e-3f} 3e-18 1e-24
harness::fails merge_number_garbled {merge::number 1.2.3} {*not a number*}
