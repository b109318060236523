# kowhai_core layout

# Sizes and counts
# Every size and count of the netlist is set here, so a resize is a change of these numbers alone.
# A device gives its model, finger width, length and fingers, as the schematic does with w = W / nf.
# A cell row entry also gives the longest row in fingers.
set sizes [dict create]

# Cells
dict set sizes main.lower       {model nfet_01v8 w 3.2 l 0.15 nf 100 row 100}       ;# one row
dict set sizes main.upper       {model nfet_g5v0d10v5 w 9.375 l 0.5 nf 64 row 64}   ;# one row
dict set sizes peak1.lower      {model nfet_01v8 w 5 l 0.15 nf 132 row 66}          ;# two rows
dict set sizes peak1.upper      {model nfet_g5v0d10v5 w 10 l 0.5 nf 99 row 99}
dict set sizes peak2.lower      {model nfet_01v8 w 5 l 0.15 nf 650 row 130}         ;# five rows
dict set sizes peak2.upper      {model nfet_g5v0d10v5 w 10 l 0.5 nf 163 row 163}    ;# one row

# Replicas: lower device, cascode, follower from vdd, and the pull-down string of each
# Each lower replica is drawn in its cell's finger width.
dict set sizes main.replica.lower     {model nfet_01v8 w 3.2 l 0.15 nf 2}
dict set sizes main.replica.upper     {model nfet_g5v0d10v5 w 6 l 0.5 nf 2}
dict set sizes main.replica.follower  {model nfet_g5v0d10v5 w 4 l 0.5 nf 1}
dict set sizes peak1.replica.lower    {model nfet_01v8 w 5 l 0.15 nf 1}
dict set sizes peak1.replica.upper    {model nfet_g5v0d10v5 w 7.5 l 0.5 nf 1}
dict set sizes peak1.replica.follower {model nfet_g5v0d10v5 w 10 l 0.5 nf 10}
dict set sizes peak2.replica.lower    {model nfet_01v8 w 5 l 0.15 nf 3}
dict set sizes peak2.replica.upper    {model nfet_g5v0d10v5 w 7.5 l 0.5 nf 1}
dict set sizes peak2.replica.follower {model nfet_g5v0d10v5 w 10 l 0.5 nf 10}
dict set sizes replica.pull           {model res_high_po_0p35 w 0.35 l 32 units 4}  ;# four 8 um units in series

# Main replica loop
dict set sizes main.pull          {model res_high_po_0p35 w 0.35 l 4.3}
dict set sizes main.compensation  {side 38 count 1}                                 ;# on ibias_m
dict set sizes main.decoupling    {side 22 count 1}                                 ;# on vrep_m

# Cascode gate stopper, two met1 segments in series over the drain bus
# Peak-2's stopper alone holds K above 1 from 0.1 to 10 GHz, against the drain-to-middle coupling
# of all three cells. Its width carries the gate's 29 mA RMS at P_rated + 3 dB (ff_cold) at the
# RMS limit of met1.
dict set sizes peak2.stopper    {model res_generic_m1 w 5.0 l 121}

# Gate feeds
dict set sizes main.feed        {model res_high_po_1p41 w 1.41 l 3.5}
dict set sizes peak1.feed       {model res_high_po_1p41 w 1.41 l 3.5}
dict set sizes peak2.feed       {model res_high_po_5p73 w 5.73 l 4.3}

# Trim DACs
# A switch has 2^n fingers for bit n.
dict set sizes dac1.unit        {model nfet_01v8 w 5 l 0.5 nf 16}
dict set sizes dac1.reference   {model nfet_01v8 w 4.52 l 0.5 nf 5}
dict set sizes dac1.switch      {model nfet_01v8 w 6 l 0.15}
dict set sizes dac1.level_shift {model res_high_po_1p41 w 1.41 l 8.5 units 4 dummies 1}
dict set sizes dac1.capacitor   {side 32 count 1}
dict set sizes dac1.array       {per_row 6 dummies 1}
dict set sizes dac2.unit        {model nfet_01v8 w 5 l 0.5 nf 20}
dict set sizes dac2.reference   {model nfet_01v8 w 4.65 l 0.5 nf 4}
dict set sizes dac2.switch      {model nfet_01v8 w 8 l 0.15}
dict set sizes dac2.level_shift {model res_high_po_1p41 w 1.41 l 8.5 units 4 dummies 1}
dict set sizes dac2.capacitor   {side 32 count 1}
dict set sizes dac2.array       {per_row 6 dummies 1}

# Unit sources of a DAC, each drawn as its own device, with the reference among them
set unit_groups {pedestal 11 bit3 8 bit2 4 bit1 2 bit0 1 reference 1}

# Currents
# Peak DC-equivalent drain current of each cell at 85 C in mA, the design procedure's 55.6 and
# 63.6 mA for the main and peak-1 rounded up, and twice peak-2's share for its steep turn-on
set drain_ma {main 56 peak1 65 peak2 120}

# RF gate swing of each cell in V at P_rated + 3 dB, rounded up. The gate takes at most 1.1 fF
# for each um of width over the cycle at L 0.15.
set gate_swing {main 1.0 peak1 1.25 peak2 1.1}
set gate_ff_per_um 1.1
set frequency_ghz 2.4

# Metal widths
# The limits are the kit's for Iavg at Tj 90 C (sky130_fd_sc_hd__nom.tlef): met1 and met2
# 2.8 mA/um, met3 and met4 6.8 mA/um, 0.29 mA a via1 cut and 0.48 mA a via2 or via3 cut.
# Drain current I returns in met3 stripes, and the return and mid stripes of a cell are each
# together I / 6.8 um wide. Each bus, fed from both ends, is I / 13.6 um high.
# A contact column collects 2 I / nf from the fingers beside it along its length, so its met1
# carries at most I / nf past its via1 cuts and is I / nf / 2.8 um wide, with 2 I / nf / 0.29
# cuts. The script checks the stripes, columns and cuts of every cell.
# A stripe lands its share of a row, twice its pitch over the row's length, on via2 cuts.
# The gate straps carry the RMS charging current of the gate, 2 pi f C V / sqrt 2 for swing V,
# which is held to the kit's RMS limits of 6.1 mA/um (met1 and met2) and 14.9 mA/um (met3 and
# met4), and to the average limits in the vias, for which the kit gives no RMS figure. Each row
# has a strap at each edge fed from both ends, so a strap carries a quarter of its row's share
# and is that over 6.1 um wide. The two gate spines each carry half the gate's current in met4,
# with met1 to met3 beneath, and are wide enough for the via stack at every strap end to carry
# that end's current. The cascode gates swing far
# less and keep the narrowest strap.
set metal {
    stripe     2.0
    stripe_gap 0.6
    gate_strap 0.5
    spine      1.0
    vss_spine  2.0
    track      0.5
}

# Generator cells

# Return the kit's generator cell for a device, made once for each set of sizes
proc device {model parameters} {
    global devices
    set key "$model $parameters"
    if {![info exists devices($key)]} {
        set devices($key) [magic::gencell_makecell sky130::sky130_fd_pr__$model {*}$parameters]
    }
    return $devices($key)
}

# Round to the 5 nm grid
proc at {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

# Paint one rectangle in um
proc rect {layer x0 y0 x1 y1} {
    box values [at $x0]um [at $y0]um [at $x1]um [at $y1]um
    paint $layer
}

# Paint a contact with both of its metals around it
proc via {kind x0 y0 x1 y1} {
    switch $kind {
        mcon {set cut viali; set below locali; set above metal1; set grow 0.06}
        via1 {set cut m2contact; set below metal1; set above metal2; set grow 0.06}
        via2 {set cut m3contact; set below metal2; set above metal3; set grow 0.085}
        via3 {set cut via3; set below metal3; set above metal4; set grow 0.065}
    }
    rect $above [expr {$x0 - $grow}] [expr {$y0 - $grow}] [expr {$x1 + $grow}] [expr {$y1 + $grow}]
    rect $below [expr {$x0 - $grow}] [expr {$y0 - $grow}] [expr {$x1 + $grow}] [expr {$y1 + $grow}]
    rect $cut $x0 $y0 $x1 $y1
}

# Stack via1, via2 and via3 on one rectangle, from met1 up to met4
proc via_stack {x0 y0 x1 y1} {
    via via1 $x0 $y0 $x1 $y1
    via via2 $x0 $y0 $x1 $y1
    via via3 $x0 $y0 $x1 $y1
}

# Place a cell with its origin at x, y
proc place {cell x y} {
    box values 0 0 0 0
    return [getcell $cell child 0 0 parent [at $x]um [at $y]um]
}

# Return the width and height of a cell in um, measured on a placed copy
proc cell_size {cell} {
    global sizes_of
    if {![info exists sizes_of($cell)]} {
        set instance [place $cell 0 0]
        select cell $instance
        lassign [box values] x0 y0 x1 y1
        delete
        set sizes_of($cell) [list [expr {($x1 - $x0) * 0.005}] [expr {($y1 - $y0) * 0.005}]]
    }
    return $sizes_of($cell)
}

# Return the width of a row of fingers, on which the contact columns lie evenly
proc diffusion_width {model w l nf} {
    return [lindex [cell_size [device $model [list w $w l $l nf $nf guard 0]]] 0]
}

# Return the width of a device spec drawn as one row
proc spec_width {spec} {
    return [diffusion_width [dict get $spec model] [dict get $spec w] [dict get $spec l] [dict get $spec nf]]
}

# Rows

# Split a finger count into rows of at most the given length
proc split_rows {total longest} {
    set count [expr {($total + $longest - 1) / $longest}]
    set rows {}
    for {set i 0} {$i < $count} {incr i} {
        lappend rows [expr {$total / $count + ($i < $total % $count)}]
    }
    return $rows
}

# Return the centres of count rows stacked from a tap at y, and the taps between and around them
proc row_places {count y offset} {
    set centres {}
    set taps [list $y]
    for {set i 0} {$i < $count} {incr i} {
        lappend centres [expr {$y + $offset}]
        set y [expr {$y + 2 * $offset}]
        lappend taps $y
    }
    return [list $centres $taps]
}

# Draw a row of fingers centred on yc from x0, with drain strap above and source strap below the centre line
# Even contact columns are drains. Returns {x0 x1} of the straps.
proc mos_row {spec nf x0 yc {column 0.29}} {
    set model [dict get $spec model]
    set w [dict get $spec w]
    set l [dict get $spec l]
    set width [diffusion_width $model $w $l $nf]
    set pitch [expr {($width - 0.29) / $nf}]
    place [device $model [list w $w l $l nf $nf guard 0]] [expr {$x0 + $width * 0.5}] $yc
    set top [expr {$yc + $w * 0.5}]
    set bottom [expr {$yc - $w * 0.5}]

    # Widen the columns and drop them to their straps
    # The column's own met1 encloses its via1 cuts, because a grown pad would crowd the next
    # column of a single finger.
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$x0 + 0.145 + $k * $pitch}]
        rect metal1 [expr {$x - $column * 0.5}] $bottom [expr {$x + $column * 0.5}] $top
        if {$k % 2 == 0} {
            rect m2contact [expr {$x - 0.13}] [expr {$yc + 0.21}] [expr {$x + 0.13}] [expr {$top - 0.12}]
        } else {
            rect m2contact [expr {$x - 0.13}] [expr {$bottom + 0.12}] [expr {$x + 0.13}] [expr {$yc - 0.21}]
        }
    }
    rect metal2 $x0 [expr {$yc + 0.15}] [expr {$x0 + $width}] $top
    rect metal2 $x0 $bottom [expr {$x0 + $width}] [expr {$yc - 0.15}]
    return [list $x0 [expr {$x0 + $width}]]
}

# Draw both gate straps of a row from x0 to x1, and return their y ranges
proc gate_straps {spec yc x0 x1 {strap 0.5}} {
    set w [dict get $spec w]
    set top [list [expr {$yc + $w * 0.5 + 0.16}] [expr {$yc + $w * 0.5 + 0.16 + $strap}]]
    set bottom [list [expr {$yc - $w * 0.5 - 0.16 - $strap}] [expr {$yc - $w * 0.5 - 0.16}]]
    rect metal1 $x0 [lindex $bottom 0] $x1 [lindex $bottom 1]
    rect metal1 $x0 [lindex $top 0] $x1 [lindex $top 1]
    return [list $bottom $top]
}

# Thick-oxide rows take the mv tap
proc tap_kind {spec} {
    return [expr {[string match *g5v0d10v5* [dict get $spec model]] ? "mv" : "thin"}]
}

# Distance from a row's centre to the centre of the tap beside it
proc tap_offset {spec {strap 0.5}} {
    return [expr {[dict get $spec w] * 0.5 + 0.16 + $strap + 0.2 + 0.25}]
}

# Draw a substrate tap strip centred on yc, with its met1 from m0 to m1 and its met2 from n0 to n1
proc tap {kind x0 x1 yc m0 m1 n0 n1} {
    if {$kind eq "mv"} {
        set diffusion mvpsubstratepdiff
        set contact mvpsubstratepcontact
    } else {
        set diffusion psubstratepdiff
        set contact psubstratepcontact
    }
    rect $diffusion $x0 [expr {$yc - 0.29}] $x1 [expr {$yc + 0.29}]
    rect locali [expr {$x0 + 0.1}] [expr {$yc - 0.17}] [expr {$x1 - 0.1}] [expr {$yc + 0.17}]
    rect $contact [expr {$x0 + 0.2}] [expr {$yc - 0.085}] [expr {$x1 - 0.2}] [expr {$yc + 0.085}]
    via mcon [expr {max($x0, $m0) + 0.3}] [expr {$yc - 0.085}] [expr {min($x1, $m1) - 0.3}] [expr {$yc + 0.085}]
    rect metal1 $m0 [expr {$yc - 0.25}] $m1 [expr {$yc + 0.25}]
    rect metal2 $n0 [expr {$yc - 0.25}] $n1 [expr {$yc + 0.25}]
    via via1 [expr {$m0 + 0.1}] [expr {$yc - 0.13}] [expr {$m1 - 0.1}] [expr {$yc + 0.13}]
}

# Drop a met3 stripe onto a met2 strap where they overlap
proc land {stripe_x0 stripe_x1 strap_x0 strap_x1 y0 y1} {
    set x0 [expr {max($stripe_x0, $strap_x0) + 0.15}]
    set x1 [expr {min($stripe_x1, $strap_x1) - 0.15}]
    if {$x1 - $x0 >= 0.3} {
        via via2 $x0 [expr {$y0 + 0.1}] $x1 [expr {$y1 - 0.1}]
    }
}

# Resistors

# Draw a vertical resistor centred on x, yc, and return the y of its top and bottom head centres
proc resistor {spec x yc} {
    set l [dict get $spec l]
    place [device [dict get $spec model] [list w [dict get $spec w] l $l guard 0]] $x $yc
    return [list [expr {$yc + $l * 0.5 + 1.0}] [expr {$yc - $l * 0.5 - 1.0}]]
}

# Draw a resistor lying along x with the inner edge of its right end at x1 and its bottom at y0
# Returns the inner edge of its left end. A join must cover a whole end, from the body outwards,
# or the extraction leaves the uncovered sliver of the end as a floating net.
proc resistor_along {spec x1 y0} {
    set cell [device [dict get $spec model] [list w [dict get $spec w] l [dict get $spec l]]]
    set end [expr {([lindex [cell_size $cell] 1] - [dict get $spec l]) * 0.5}]
    set x0 [expr {$x1 - [dict get $spec l]}]
    box values 0 0 0 0
    getcell $cell 90 child lr parent [at [expr {$x0 - $end}]]um [at $y0]um
    return $x0
}

# Return the height of a resistor unit
proc resistor_height {spec} {
    return [lindex [cell_size [device [dict get $spec model] [list w [dict get $spec w] l [dict get $spec l] guard 0]]] 1]
}

# Draw a series string of equal units in one row from x0, bottom at y0, joined alternately at their heads
# Returns the two ends as {x y}, and the top of the string.
proc resistor_string {spec x0 y0} {
    set units [dict get $spec units]
    set l [expr {[dict get $spec l] / double($units)}]
    set unit [dict replace $spec l $l]
    set pitch 1.2
    set yc [expr {$y0 + [resistor_height $unit] * 0.5}]
    set head [expr {$l * 0.5 - 0.055}]
    set xs {}
    for {set i 0} {$i < $units} {incr i} {
        set x [expr {$x0 + 0.5 + $i * $pitch}]
        resistor $unit $x $yc
        lappend xs $x
    }

    # Join the units in series
    for {set i 0} {$i < $units - 1} {incr i} {
        set a [lindex $xs $i]
        set b [lindex $xs [expr {$i + 1}]]
        if {$i % 2 == 0} {
            rect metal1 [expr {$a - 0.125}] [expr {$yc + $head + 1.5}] [expr {$b + 0.125}] [expr {$yc + $head + 2.0}]
        } else {
            rect metal1 [expr {$a - 0.125}] [expr {$yc - $head - 2.0}] [expr {$b + 0.125}] [expr {$yc - $head - 1.5}]
        }
    }
    set last_y [expr {$units % 2 ? $yc + $head + 1.0 : $yc - $head - 1.0}]
    return [list [list [lindex $xs 0] [expr {$yc - $head - 1.0}]] [list [lindex $xs end] $last_y] \
        [expr {$y0 + [resistor_height $unit]}]]
}

# Draw an array of parallel units from x0, bottom at y0, with shorted dummies at each end
# The bottom heads of every unit meet on one met1 bar and the top heads of the active units on
# another. Returns the x range and the y of both bars.
proc resistor_array {spec x0 y0} {
    set units [dict get $spec units]
    set dummies [dict get $spec dummies]
    set pitch 1.9
    set half [expr {[dict get $spec w] * 0.5 - 0.05}]
    set yc [expr {$y0 + [resistor_height $spec] * 0.5}]
    set count [expr {$units + 2 * $dummies}]
    set xs {}
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$x0 + 1.0 + $i * $pitch}]
        lassign [resistor $spec $x $yc] top bottom
        lappend xs $x
    }

    # Join the heads, and short each dummy along its body
    rect metal1 [expr {[lindex $xs 0] - $half}] [expr {$bottom - 0.25}] [expr {[lindex $xs end] + $half}] [expr {$bottom + 0.25}]
    set first [lindex $xs $dummies]
    set last [lindex $xs end-$dummies]
    rect metal1 [expr {$first - $half}] [expr {$top - 0.25}] [expr {$last + $half}] [expr {$top + 0.25}]
    for {set i 0} {$i < $dummies} {incr i} {
        foreach x [list [lindex $xs $i] [lindex $xs end-$i]] {
            rect metal1 [expr {$x - 0.25}] $bottom [expr {$x + 0.25}] $top
        }
    }
    return [list [expr {[lindex $xs 0] - $half}] [expr {[lindex $xs end] + $half}] $bottom $top $first $last]
}

# Capacitors

# Draw a row of count MIM units with its lower-left at x0, y0, the units' plates joined
# The bottom plates stay on met3, and the top plates meet on a met4 bar above the row.
# Returns the row's box and the y range of the bar.
proc mim_array {spec x0 y0} {
    set side [dict get $spec side]
    set count [dict get $spec count]
    set cell [device cap_mim_m3_1 [list w $side l $side nx $count ny 1]]
    set instance [place $cell 0 0]
    select cell $instance
    lassign [box values] bx0 by0 bx1 by1
    delete
    place $cell [expr {$x0 - $bx0 * 0.005}] [expr {$y0 - $by0 * 0.005}]
    set x1 [expr {$x0 + ($bx1 - $bx0) * 0.005}]
    set y1 [expr {$y0 + ($by1 - $by0) * 0.005}]

    # Join the units' bottom plates and top plates
    set pitch [expr {$side + 3.06}]
    rect metal3 $x0 $y0 $x1 [expr {$y0 + 1.0}]
    for {set i 0} {$i < $count} {incr i} {
        set stub [expr {$x0 + 0.2 + $side * 0.5 - 0.26 + $i * $pitch}]
        rect metal4 $stub [expr {$y1 - 0.4}] [expr {$stub + 0.52}] [expr {$y1 + 1.0}]
    }
    rect metal4 $x0 [expr {$y1 + 0.5}] $x1 [expr {$y1 + 1.0}]
    return [list $x0 $y0 $x1 $y1 [expr {$y1 + 0.5}] [expr {$y1 + 1.0}]]
}

# Currents

# Return the met1 column width of a row spec for drain current I, and check its via1 cuts
proc column_width {name spec current} {
    set nf [dict get $spec nf]
    set width [expr {max(0.29, ceil(100.0 * $current / $nf / 2.8) / 100.0)}]
    set half [expr {[dict get $spec w] * 0.5 - 0.33}]
    set cuts [expr {int(($half - 0.11 + 0.17) / 0.32)}]
    set needed [expr {2.0 * $current / $nf / 0.29}]
    if {$cuts < $needed} {
        puts "$name: a contact column has $cuts via1 cuts for [format %.2f [expr {2.0 * $current / $nf}]] mA, and needs [format %.1f $needed]"
    }
    return $width
}

# Return the current in mA that a via stack on a rectangle can carry, the least of its three cut arrays
proc via_current {width height} {
    set via1 [expr {int(($width + 0.06) / 0.32) * int(($height + 0.06) / 0.32) * 0.29}]
    set upper [expr {int(($width + 0.07) / 0.4) * int(($height + 0.07) / 0.4) * 0.48}]
    return [expr {min($via1, $upper)}]
}

# Return the RMS gate charging current of a cell in mA
proc gate_current {name width} {
    global gate_swing gate_ff_per_um frequency_ghz
    set capacitance [expr {$width * $gate_ff_per_um * 1e-15}]
    return [expr {2 * 3.14159265 * $frequency_ghz * 1e9 * $capacitance * [dict get $gate_swing $name] / sqrt(2) * 1e3}]
}

# Cells

# Draw a cascode cell with its replica, follower, pull-down and gate feed
# From the bottom: the gate feed under the met4 gate bar, the vss bus, the lower rows, the
# upper rows and the drain bus. From the left: the vss spine, a gate spine, the rows, the other
# gate spine (the cascode spine above it), the replica's lower and cascode devices beside the
# first row of each, the vrep and feed spines, and a column with the pull-down and follower.
# The stripes alternate between a return stripe (vss beside the lower rows, drain beside the
# upper rows) and a mid stripe that joins the lower drains to the upper sources.
# Returns the places of the ports in the cell's own um.
proc stack {name head} {
    global sizes metal drain_ma
    set lower [dict get $sizes $name.lower]
    set upper [dict get $sizes $name.upper]
    set replica_lower [dict get $sizes $name.replica.lower]
    set replica_upper [dict get $sizes $name.replica.upper]
    set follower [dict get $sizes $name.replica.follower]
    set pull [dict get $sizes replica.pull]
    set feed [dict get $sizes $name.feed]
    set current [dict get $drain_ma $name]
    set stripe [dict get $metal stripe]
    set gap [dict get $metal stripe_gap]
    set spine [dict get $metal spine]
    set vss_spine [dict get $metal vss_spine]
    set cas_strap [dict get $metal gate_strap]
    load ${name}_stack

    # Strap and spine widths
    set lower_rows [split_rows [dict get $lower nf] [dict get $lower row]]
    set upper_rows [split_rows [dict get $upper nf] [dict get $upper row]]
    set bus [expr {max(2.0, $current / 13.6)}]
    set gate_ma [gate_current $name [expr {[dict get $lower w] * [dict get $lower nf]}]]
    set strap [expr {max($cas_strap, ceil(100.0 * $gate_ma / [llength $lower_rows] / 4 / 6.1) / 100.0)}]
    set gate_w [expr {max($spine, ceil(10.0 * $gate_ma / 2 / 14.9) / 10.0)}]
    set end_ma [expr {$gate_ma / [llength $lower_rows] / 4}]
    while {[via_current [expr {$gate_w - 0.2}] [expr {$strap - 0.1}]] < $end_ma} {
        set gate_w [expr {$gate_w + 0.1}]
    }
    set lower_column [column_width $name $lower $current]
    set upper_column [column_width $name $upper $current]

    # Row lengths
    set longest 0
    foreach spec [list $lower $upper] rows [list $lower_rows $upper_rows] {
        foreach nf $rows {
            set width [diffusion_width [dict get $spec model] [dict get $spec w] [dict get $spec l] $nf]
            set longest [expr {max($longest, $width)}]
        }
    }

    # Columns from the left
    set g0 [expr {$vss_spine + 0.8}]
    set g1 [expr {$g0 + $gate_w}]
    set xr0 [expr {$g1 + 0.8}]
    set xr1 [expr {$xr0 + $longest}]
    set r0 [expr {$xr1 + 0.8}]
    set r1 [expr {$r0 + $gate_w}]
    set a0 [expr {$r1 + 0.8}]
    set a1 [expr {$a0 + max([spec_width $replica_lower], [spec_width $replica_upper])}]
    set v0 [expr {$a1 + 0.8}]
    set v1 [expr {$v0 + $spine}]
    set f0 [expr {$v1 + 0.8}]
    set f1 [expr {$f0 + $spine}]
    set c0 [expr {$f1 + 0.8}]
    set string_width [expr {[dict get $pull units] * 1.2 + 0.2}]
    if {$name eq "main"} {
        set string_width [expr {$string_width + 1.2}]
    }
    set c1 [expr {$c0 + max([spec_width $follower], $string_width)}]
    set right [expr {$c1 + 2.2}]

    # Rows and taps from the bottom, over the feed and the vss bus
    set vss0 [expr {$head + 0.9}]
    set vss1 [expr {$vss0 + $bus}]
    lassign [row_places [llength $lower_rows] [expr {$vss1 + 0.6 + 0.29}] \
        [tap_offset $lower $strap]] lower_centres lower_taps
    lassign [row_places [llength $upper_rows] [expr {[lindex $lower_taps end] + 2.6 + 0.29}] \
        [tap_offset $upper $cas_strap]] upper_centres upper_taps
    set drain0 [expr {[lindex $upper_taps end] + 0.29 + 0.6}]
    set drain1 [expr {$drain0 + $bus}]
    set top [expr {$drain1 + 1.0}]
    if {[dict exists $sizes $name.stopper]} {
        set stopper [dict get $sizes $name.stopper]
        set stop_w [dict get $stopper w]
        set band0 [expr {$drain1 + 0.6}]
        set band1 [expr {$band0 + $stop_w + 1.0}]
        set top [expr {$band1 + $stop_w + 1.0}]
    }

    # Draw the rows with their gate straps
    set lower_ends {}
    set lower_straps {}
    foreach nf $lower_rows yc $lower_centres {
        lappend lower_ends [mos_row $lower $nf $xr0 $yc $lower_column]
        lappend lower_straps {*}[gate_straps $lower $yc $g0 $r1 $strap]
    }
    set upper_ends {}
    foreach nf $upper_rows yc $upper_centres {
        set ends [mos_row $upper $nf $xr0 $yc $upper_column]
        gate_straps $upper $yc [lindex $ends 0] [expr {$r0 + $spine}] $cas_strap
        lappend upper_ends $ends
    }

    # Draw the gate spines, each met1 to met4 with a via stack at every strap end
    set spine0 [lindex $lower_straps 0 0]
    set spine1 [lindex $lower_straps end 1]
    foreach {x0 x1} [list $g0 $g1 $r0 $r1] {
        foreach layer {metal1 metal2 metal3} {
            rect $layer $x0 [expr {$spine0 - 0.1}] $x1 [expr {$spine1 + 0.1}]
        }
        rect metal4 $x0 [expr {$head - 0.5}] $x1 [expr {$spine1 + 0.1}]
        foreach range $lower_straps {
            lassign $range y0 y1
            via_stack [expr {$x0 + 0.1}] [expr {$y0 + 0.05}] [expr {$x1 - 0.1}] [expr {$y1 - 0.05}]
        }
    }
    set bar [list $g0 [expr {$head - 0.5}] $r1 [expr {$head - 0.5 + $gate_w}]]
    rect metal4 {*}$bar

    # Draw the taps
    # The return stripes tie the lower taps, and the vss spine the upper ones, whose met2 runs on
    # under the cascode spine to the replica's cascode.
    foreach yt $lower_taps {
        tap thin [expr {$xr0 - 0.3}] [expr {$xr1 + 0.3}] $yt [expr {$xr0 - 0.25}] [expr {$xr1 + 0.25}] [expr {$xr0 - 0.25}] [expr {$xr1 + 0.25}]
    }
    foreach yt $upper_taps {
        tap [tap_kind $upper] [expr {$xr0 - 0.3}] [expr {$r0 - 0.4}] $yt [expr {$xr0 - 0.25}] [expr {$r0 - 0.35}] 0 [expr {$a1 + 0.25}]
        land 0 $vss_spine 0 $a1 [expr {$yt - 0.25}] [expr {$yt + 0.25}]
    }
    rect metal3 0 0 $vss_spine [expr {[lindex $upper_taps end] + 0.25}]

    # Draw the buses and the cascode spine
    rect metal3 0 $vss0 $right $vss1
    rect metal3 $xr0 $drain0 $xr1 $drain1
    set upper_w [dict get $upper w]
    set cas_bottom [expr {[lindex $upper_centres 0] - $upper_w * 0.5 - 0.16 - $cas_strap}]
    if {[info exists stopper]} {
        # Draw the stopper from the spine out and back, its far ends joined, its near end up to the top
        rect metal1 $r0 $cas_bottom [expr {$r0 + $spine}] [expr {$band0 + $stop_w}]
        set x0 [resistor_along $stopper $r0 $band0]
        resistor_along $stopper $r0 $band1
        rect metal1 [expr {$x0 - 1.0}] $band0 $x0 [expr {$band1 + $stop_w}]
        rect metal1 $r0 $band1 [expr {$r0 + $spine}] $top
        puts "$name: cascode gate stopper of two [dict get $stopper l] by $stop_w um met1 segments from x [format %.1f $x0]"
    } else {
        rect metal1 $r0 $cas_bottom [expr {$r0 + $spine}] $top
    }

    # Draw the stripes and drop them onto their straps
    set lower_w [dict get $lower w]
    set returns 0
    set mids 0
    set x $xr0
    for {set i 0} {$x + $stripe <= $xr1 + 0.001} {incr i} {
        set x1 [expr {$x + $stripe}]
        if {$i % 2 == 0} {
            set returns [expr {$returns + $stripe}]
            rect metal3 $x $vss0 $x1 [expr {[lindex $lower_taps end] + 0.25}]
            foreach yc $lower_centres ends $lower_ends {
                land $x $x1 {*}$ends [expr {$yc - $lower_w * 0.5}] [expr {$yc - 0.15}]
            }
            foreach yt $lower_taps {
                land $x $x1 $x $x1 [expr {$yt - 0.25}] [expr {$yt + 0.25}]
            }
            rect metal3 $x [expr {[lindex $upper_centres 0] + 0.15}] $x1 $drain1
            foreach yc $upper_centres ends $upper_ends {
                land $x $x1 {*}$ends [expr {$yc + 0.15}] [expr {$yc + $upper_w * 0.5}]
            }
        } else {
            set mids [expr {$mids + $stripe}]
            rect metal3 $x [expr {[lindex $lower_centres 0] + 0.15}] $x1 [expr {[lindex $upper_centres end] - 0.15}]
            foreach yc $lower_centres ends $lower_ends {
                land $x $x1 {*}$ends [expr {$yc + 0.15}] [expr {$yc + $lower_w * 0.5}]
            }
            foreach yc $upper_centres ends $upper_ends {
                land $x $x1 {*}$ends [expr {$yc - $upper_w * 0.5}] [expr {$yc - 0.15}]
            }
        }
        set x [expr {$x1 + $gap}]
    }
    set needed [expr {$current / 6.8}]
    puts "$name: [llength $lower_rows] lower and [llength $upper_rows] upper rows, return and mid stripes [format %.1f $returns] and [format %.1f $mids] um for $current mA (needs [format %.1f $needed] um), buses [format %.1f $bus] um"
    puts "$name: gate [format %.1f $gate_ma] mA RMS, straps [format %.2f $strap] um for [format %.1f $end_ma] mA at each end, spines [format %.1f $gate_w] um, contact columns [format %.2f $lower_column] and [format %.2f $upper_column] um"
    if {min($returns, $mids) < $needed} {
        puts "$name: the stripes are too narrow for this current, and the rows must be longer"
    }
    foreach spec [list $lower $upper] rows [list $lower_rows $upper_rows] {
        set row_ma [expr {$current / [llength $rows]}]
        set landing_ma [expr {$row_ma * 2 * ($stripe + $gap) / $longest}]
        set cuts [expr {int(($stripe - 0.3 + 0.07) / 0.4) * int(([dict get $spec w] * 0.5 - 0.35 + 0.07) / 0.4)}]
        if {$cuts * 0.48 < $landing_ma} {
            puts "$name: a stripe lands [format %.1f $landing_ma] mA on $cuts via2 cuts, too few"
        }
    }

    # Draw the replica's lower device beside the first lower row, on a tap of its own
    set yc1 [lindex $lower_centres 0]
    set w1 [dict get $replica_lower w]
    set ends1 [mos_row $replica_lower [dict get $replica_lower nf] $a0 $yc1]
    lassign $ends1 m0 m1
    gate_straps $replica_lower $yc1 $a0 $v1
    set yt [lindex $lower_taps 0]
    tap thin [expr {$a0 - 0.3}] [expr {$a1 + 0.3}] $yt [expr {$a0 - 0.25}] [expr {$a1 + 0.25}] [expr {$a0 - 0.25}] [expr {$a1 + 0.25}]
    rect metal3 $m0 $vss0 $m1 [expr {$yc1 - 0.2}]
    land $m0 $m1 $m0 $m1 [expr {$yt - 0.25}] [expr {$yt + 0.25}]
    land $m0 $m1 $m0 $m1 [expr {$yc1 - $w1 * 0.5}] [expr {$yc1 - 0.2}]

    # Draw the replica's cascode beside the first upper row, its drain out to the feed spine
    set yc2 [lindex $upper_centres 0]
    set w2 [dict get $replica_upper w]
    set ends2 [mos_row $replica_upper [dict get $replica_upper nf] $a0 $yc2]
    gate_straps $replica_upper $yc2 $r0 [lindex $ends2 1]
    foreach yt [lrange $upper_taps 0 1] {
        tap mv [expr {$a0 - 0.3}] [expr {$a1 + 0.3}] $yt [expr {$a0 - 0.25}] [expr {$a1 + 0.25}] [expr {$a0 - 0.25}] [expr {$a1 + 0.25}]
    }
    rect metal2 [lindex $ends2 1] [expr {$yc2 + 0.15}] $f1 [expr {$yc2 + $w2 * 0.5}]
    via via1 [expr {$f0 + 0.2}] [expr {$yc2 + 0.27}] [expr {$f1 - 0.2}] [expr {$yc2 + $w2 * 0.5 - 0.12}]

    # Join the replica's lower drain to its cascode's source
    set mid1 [expr {min($m1, [lindex $ends2 1])}]
    rect metal3 $m0 [expr {$yc1 + 0.2}] $mid1 [expr {$yc2 - 0.15}]
    land $m0 $mid1 $m0 $m1 [expr {$yc1 + 0.2}] [expr {$yc1 + $w1 * 0.5}]
    land $m0 $mid1 {*}$ends2 [expr {$yc2 - $w2 * 0.5}] [expr {$yc2 - 0.15}]

    # Draw the pull-down string over the vss bus, its left end on vrep and its right end on vss
    lassign [resistor_string $pull $c0 [expr {$vss1 + 0.8}]] left_end right_end string_top
    lassign $left_end lx ly
    lassign $right_end rx ry
    via via1 [expr {$lx - 0.13}] [expr {$ly - 0.13}] [expr {$lx + 0.13}] [expr {$ly + 0.13}]
    rect metal2 $v0 [expr {$ly - 0.25}] [expr {$lx + 0.2}] [expr {$ly + 0.25}]
    via via1 [expr {$v0 + 0.2}] [expr {$ly - 0.13}] [expr {$v1 - 0.2}] [expr {$ly + 0.13}]
    via via1 [expr {$rx - 0.13}] [expr {$ry - 0.13}] [expr {$rx + 0.13}] [expr {$ry + 0.13}]
    via via2 [expr {$rx - 0.14}] [expr {$ry - 0.14}] [expr {$rx + 0.14}] [expr {$ry + 0.14}]
    rect metal3 [expr {$rx - 0.3}] $vss0 [expr {$rx + 0.3}] [expr {$ry + 0.2}]
    set vrep_top $ly

    # Draw the main's own pull-down beside the string, likewise
    if {$name eq "main"} {
        set spec [dict get $sizes main.pull]
        set px [expr {$rx + 1.2}]
        set py [expr {$vss1 + 0.8 + [resistor_height $spec] * 0.5}]
        lassign [resistor $spec $px $py] ptop pbottom
        via via1 [expr {$px - 0.13}] [expr {$ptop - 0.13}] [expr {$px + 0.13}] [expr {$ptop + 0.13}]
        rect metal2 $v0 [expr {$ptop - 0.25}] [expr {$px + 0.2}] [expr {$ptop + 0.25}]
        via via1 [expr {$v0 + 0.2}] [expr {$ptop - 0.13}] [expr {$v1 - 0.2}] [expr {$ptop + 0.13}]
        via via1 [expr {$px - 0.13}] [expr {$pbottom - 0.13}] [expr {$px + 0.13}] [expr {$pbottom + 0.13}]
        via via2 [expr {$px - 0.14}] [expr {$pbottom - 0.14}] [expr {$px + 0.14}] [expr {$pbottom + 0.14}]
        rect metal3 [expr {$px - 0.3}] $vss0 [expr {$px + 0.3}] [expr {$pbottom + 0.2}]
        set vrep_top [expr {max($vrep_top, $ptop)}]
    }

    # Draw the follower over the string on a tap of its own: gate on the feed spine, source to the
    # vrep spine, drain up to vdd
    # Its source strap runs past the replica cascode's drain strap, so it moves above that strap
    # where the two would meet.
    set w3 [dict get $follower w]
    set yc3 [expr {$string_top + 1.5 + $w3 * 0.5 + 0.66}]
    if {$yc3 - 0.15 > $yc2 - 0.15 && $yc3 - $w3 * 0.5 < $yc2 + $w2 * 0.5 + 0.3} {
        set yc3 [expr {$yc2 + $w2 * 0.5 + 0.3 + $w3 * 0.5}]
    }
    set ends3 [mos_row $follower [dict get $follower nf] $c0 $yc3]
    lassign $ends3 n0 n1
    set yt [expr {$yc3 - [tap_offset $follower]}]
    tap mv [expr {$c0 - 0.3}] [expr {$n1 + 0.3}] $yt [expr {$c0 - 0.25}] [expr {$n1 + 0.25}] [expr {$c0 - 0.25}] [expr {$c1 + 1.6}]
    rect metal3 [expr {$c1 + 0.6}] $vss0 [expr {$c1 + 1.6}] [expr {$yt + 0.25}]
    land [expr {$c1 + 0.6}] [expr {$c1 + 1.6}] [expr {$c1 + 0.6}] [expr {$c1 + 1.6}] [expr {$yt - 0.25}] [expr {$yt + 0.25}]
    gate_straps $follower $yc3 $f0 $n1
    rect metal2 $v0 [expr {$yc3 - $w3 * 0.5}] $n0 [expr {$yc3 - 0.15}]
    via via1 [expr {$v0 + 0.2}] [expr {$yc3 - $w3 * 0.5 + 0.12}] [expr {$v1 - 0.2}] [expr {$yc3 - 0.27}]
    set vdd1 [expr {min($n1, $n0 + 2.0)}]
    rect metal3 $n0 [expr {$yc3 + 0.15}] $vdd1 $top
    land $n0 $vdd1 {*}$ends3 [expr {$yc3 + 0.15}] [expr {$yc3 + $w3 * 0.5}]
    set vrep_top [expr {max($vrep_top, $yc3, $yc1 + $w1 * 0.5 + 0.66)}]
    set feed_top [expr {max($yc2 + $w2 * 0.5, $yc3 + $w3 * 0.5 + 0.66)}]
    if {$top < $yc3 + $w3 * 0.5 + 1.5} {
        puts "$name: the follower reaches above the drain bus"
    }

    # Draw the vrep and feed spines down to the bottom edge
    rect metal1 $v0 0 $v1 $vrep_top
    rect metal1 $f0 0 $f1 $feed_top

    # Draw the gate feed under the bar, its top head up to the bar
    set fl [dict get $feed l]
    set fx [expr {$r1 - [lindex [cell_size [device [dict get $feed model] [list w [dict get $feed w] l $fl guard 0]]] 0] * 0.5 - 0.3}]
    lassign [resistor $feed $fx [expr {$head - $fl * 0.5 - 1.0}]] ftop fbottom
    via_stack [expr {$fx - 0.2}] [expr {$ftop - 0.2}] [expr {$fx + 0.2}] [expr {$ftop + 0.2}]
    via via1 [expr {$fx - 0.2}] [expr {$fbottom - 0.2}] [expr {$fx + 0.2}] [expr {$fbottom + 0.2}]
    if {$name eq "main"} {
        rect metal2 [expr {$fx - 0.3}] [expr {$fbottom - 0.3}] $v1 [expr {$fbottom + 0.3}]
        via via1 [expr {$v0 + 0.2}] [expr {$fbottom - 0.2}] [expr {$v1 - 0.2}] [expr {$fbottom + 0.2}]
    } else {
        via via2 [expr {$fx - 0.2}] [expr {$fbottom - 0.2}] [expr {$fx + 0.2}] [expr {$fbottom + 0.2}]
    }

    return [dict create cell ${name}_stack width $right height $top bar $bar \
        vss [list 0 $vss0 $right $vss1] drain [list $xr0 $drain0 $xr1 $drain1] \
        cas [list $r0 [expr {$r0 + $spine}]] vrep [list $v0 $v1] feed [list $f0 $f1] \
        vdd [list $n0 $vdd1] input [list $fx $fbottom]]
}

# Trim DACs

# Order the unit sources so that every group spreads evenly along the array
# Each slot goes to the group that lags furthest behind its share.
proc interleave {groups} {
    set total 0
    foreach {group count} $groups {
        incr total $count
    }
    set order {}
    foreach {group count} $groups {
        set placed($group) 0
    }
    for {set slot 0} {$slot < $total} {incr slot} {
        set best ""
        foreach {group count} $groups {
            if {$placed($group) >= $count} continue
            set lag [expr {($slot + 0.5) * $count / $total - $placed($group)}]
            if {$best eq "" || $lag > $best_lag} {
                set best $group
                set best_lag $lag
            }
        }
        lappend order $best
        incr placed($best)
    }
    return $order
}

# Draw one trim DAC: the unit array, the switches, the level shift and its MIM
# From the left: the vss spine, the iref spine, the unit rows, one met3 column for each drain
# net, the switches and their bit lines. The level shift and the MIM sit over the array.
# Returns the ports' places in the DAC's own um.
proc dac {index} {
    global sizes unit_groups metal
    set name dac$index
    set unit [dict get $sizes $name.unit]
    set reference [dict get $sizes $name.reference]
    set array [dict get $sizes $name.array]
    set track_w [dict get $metal track]
    set vss_spine [dict get $metal vss_spine]
    set spine [dict get $metal spine]
    load $name

    # Rows of units, with dummies at both ends of each
    set order [interleave $unit_groups]
    set per_row [dict get $array per_row]
    set dummies [lrepeat [dict get $array dummies] dummy]
    set rows {}
    for {set i 0} {$i < [llength $order]} {incr i $per_row} {
        lappend rows [concat $dummies [lrange $order $i [expr {$i + $per_row - 1}]] $dummies]
    }
    foreach row $rows {
        puts "$name: row $row"
    }

    # Columns from the left
    set i0 [expr {$vss_spine + 0.8}]
    set i1 [expr {$i0 + $spine}]
    set ux0 [expr {$i1 + 1.0}]
    set unit_width [spec_width $unit]
    set reference_width [spec_width $reference]
    set row_end 0
    foreach row $rows {
        set x $ux0
        foreach group $row {
            set x [expr {$x + ($group eq "reference" ? $reference_width : $unit_width) + 1.0}]
        }
        set row_end [expr {max($row_end, $x - 1.0)}]
    }
    set drains {pedestal bit3 bit2 bit1 bit0}
    set jx {}
    foreach group $drains {
        dict set jx $group [expr {$row_end + 1.5 + [dict size $jx] * 1.6}]
    }
    set tracks {reference pedestal bit3 bit2 bit1 bit0}

    # Rows, taps and tracks from the bottom
    set w [dict get $unit w]
    set strap [dict get $metal gate_strap]
    set yt [expr {3.0 + 0.6 + 0.29}]
    set row_places {}
    foreach row $rows {
        set yc [expr {$yt + [tap_offset $unit]}]
        set track0 [expr {$yc + $w * 0.5 + 0.16 + $strap + 0.6}]
        lappend row_places [list $yt $yc $track0]
        set yt [expr {$track0 + [llength $tracks] - 0.5 + 0.4 + 0.25 + 0.29}]
    }
    set array_top [expr {$track0 + [llength $tracks] - 0.5}]

    # Draw each unit with its met3 columns to the tap below and to its drain track
    # A dummy has every terminal on iref, so it carries no current and drops out of the match.
    foreach row $rows place $row_places {
        lassign $place yt yc track0
        set x $ux0
        foreach group $row {
            set spec [expr {$group eq "reference" ? $reference : $unit}]
            set ends [mos_row $spec [dict get $spec nf] $x $yc]
            set ws [dict get $spec w]
            if {$ws != $w} {
                gate_straps $spec $yc {*}$ends [expr {($w - $ws) * 0.5 + $strap}]
            }
            set xc [expr {$x + [spec_width $spec] * 0.5}]
            set c0 [expr {$xc - 0.5}]
            set c1 [expr {$xc + 0.5}]
            if {$group eq "dummy"} {
                rect metal3 $c0 [expr {$yc - $ws * 0.5}] $c1 [expr {$track0 + $track_w}]
                land $c0 $c1 {*}$ends [expr {$yc - $ws * 0.5}] [expr {$yc - 0.15}]
                land $c0 $c1 {*}$ends [expr {$yc + 0.15}] [expr {$yc + $ws * 0.5}]
                land $c0 $c1 $c0 $c1 $track0 [expr {$track0 + $track_w}]
            } else {
                set track [expr {$track0 + [lsearch $tracks $group]}]
                rect metal3 $c0 [expr {$yt - 0.25}] $c1 [expr {$yc - 0.15}]
                land $c0 $c1 $c0 $c1 [expr {$yt - 0.25}] [expr {$yt + 0.25}]
                land $c0 $c1 {*}$ends [expr {$yc - $ws * 0.5}] [expr {$yc - 0.15}]
                rect metal3 $c0 [expr {$yc + 0.15}] $c1 [expr {$track + $track_w}]
                land $c0 $c1 {*}$ends [expr {$yc + 0.15}] [expr {$yc + $ws * 0.5}]
                land $c0 $c1 $c0 $c1 $track [expr {$track + $track_w}]
            }
            set x [expr {[lindex $ends 1] + 1.0}]
        }
        set end [expr {$x - 1.0}]

        # Draw the row's gate straps, tap and tracks
        gate_straps $unit $yc $i0 $end
        tap thin [expr {$ux0 - 0.3}] [expr {$end + 0.3}] $yt [expr {$ux0 - 0.25}] [expr {$end + 0.25}] 0 [expr {$end + 0.25}]
        land 0 $vss_spine 0 $end [expr {$yt - 0.25}] [expr {$yt + 0.25}]
        rect metal2 $i0 $track0 $end [expr {$track0 + $track_w}]
        via via1 [expr {$i0 + 0.2}] [expr {$track0 + 0.12}] [expr {$i1 - 0.2}] [expr {$track0 + 0.38}]
        foreach group $drains {
            set track [expr {$track0 + [lsearch $tracks $group]}]
            set x0 [dict get $jx $group]
            rect metal2 $ux0 $track [expr {$x0 + 1.0}] [expr {$track + $track_w}]
            land $x0 [expr {$x0 + 1.0}] $x0 [expr {$x0 + 1.0}] $track [expr {$track + $track_w}]
        }
    }
    set first_track [expr {[lindex $row_places 0 2] + 1}]

    # Draw the switches over the array, each with its drain out to the pedestal column and its
    # source to its bit's column, and its gate out to a bit line on the right
    set spec [dict get $sizes $name.switch]
    set sw [dict get $spec w]
    set sx0 [expr {[dict get $jx bit0] + 1.0 + 1.2}]
    set sx1 [expr {$sx0 + [diffusion_width [dict get $spec model] $sw [dict get $spec l] 8]}]
    set yt [expr {$array_top + 1.5 + 0.29}]
    set taps [list $yt]
    set switch_places {}
    foreach bit {3 2 1 0} {
        set switch [dict replace $spec nf [expr {1 << $bit}]]
        set yc [expr {$yt + [tap_offset $switch]}]
        mos_row $switch [expr {1 << $bit}] $sx0 $yc
        lappend switch_places $bit $yc
        set yt [expr {$yc + [tap_offset $switch]}]
        lappend taps $yt
    }
    set switches_top [expr {$yt + 0.29}]

    # Tie the switches' taps to a vss column beside them, down to the vss bus
    set sv0 [expr {$sx1 + 0.6}]
    set sv1 [expr {$sv0 + 1.0}]
    foreach yt $taps {
        tap thin [expr {$sx0 - 0.3}] [expr {$sx1 + 0.3}] $yt [expr {$sx0 - 0.25}] [expr {$sx1 + 0.25}] [expr {$sx0 - 0.25}] $sv1
        land $sv0 $sv1 $sv0 $sv1 [expr {$yt - 0.25}] [expr {$yt + 0.25}]
    }
    rect metal3 $sv0 1.0 $sv1 [expr {[lindex $taps end] + 0.25}]
    set line0 [expr {$sv1 + 0.8}]
    set k 0
    set bit_lines {}
    foreach {bit yc} $switch_places {
        set switch [dict replace $spec nf [expr {1 << $bit}]]
        set bx [expr {$line0 + $k * 1.2}]
        gate_straps $switch $yc $sx0 [expr {$bx + 0.5}]
        rect metal1 $bx 0 [expr {$bx + 0.5}] [expr {$yc + $sw * 0.5 + 0.66}]
        lappend bit_lines $bit $bx
        set px [dict get $jx pedestal]
        rect metal2 $px [expr {$yc + 0.15}] $sx0 [expr {$yc + $sw * 0.5}]
        land $px [expr {$px + 1.0}] $px [expr {$px + 1.0}] [expr {$yc + 0.15}] [expr {$yc + $sw * 0.5}]
        set dx [dict get $jx bit$bit]
        rect metal2 $dx [expr {$yc - $sw * 0.5}] $sx0 [expr {$yc - 0.15}]
        land $dx [expr {$dx + 1.0}] $dx [expr {$dx + 1.0}] [expr {$yc - $sw * 0.5}] [expr {$yc - 0.15}]
        rect metal3 $dx $first_track [expr {$dx + 1.0}] [expr {$yc - 0.15}]
        incr k
    }
    set right [expr {$line0 + $k * 1.2 + 0.5}]

    # Draw the level shift left of the pedestal column, its gbias bar out to that column
    set px [dict get $jx pedestal]
    set shift [dict get $sizes $name.level_shift]
    set shift_width [expr {([dict get $shift units] + 2 * [dict get $shift dummies]) * 1.9 + 1.0}]
    set band [expr {$array_top + 1.5}]
    lassign [resistor_array $shift [expr {$px - 1.5 - $shift_width}] $band] lx0 lx1 gy vy first last
    rect metal1 $lx1 [expr {$gy - 0.25}] [expr {$px + 0.7}] [expr {$gy + 0.25}]
    via via1 [expr {$px + 0.2}] [expr {$gy - 0.2}] [expr {$px + 0.8}] [expr {$gy + 0.2}]
    via via2 [expr {$px + 0.2}] [expr {$gy - 0.2}] [expr {$px + 0.8}] [expr {$gy + 0.2}]

    # Draw the MIM left of the level shift, its top bar out to the pedestal column and its
    # bottom plates to the vss spine
    lassign [mim_array [dict get $sizes $name.capacitor] [expr {$vss_spine + 1.5}] $band] mx0 my0 mx1 my1 bar0 bar1
    if {$mx1 > $lx0 - 1.0} {
        puts "$name: the MIM overlaps the level shift"
    }
    rect metal4 $mx1 $bar0 [expr {$px + 1.0}] $bar1
    via via3 [expr {$px + 0.2}] [expr {$bar0 + 0.05}] [expr {$px + 0.8}] [expr {$bar1 - 0.05}]
    rect metal3 0 $my0 $mx0 [expr {$my0 + 1.0}]

    # Draw the pedestal column up to the top edge, and the vrep stub
    set height [expr {max($bar1, $switches_top, $vy + 0.25) + 2.0}]
    rect metal3 $px $first_track [expr {$px + 1.0}] $height
    set vx [expr {($first + $last) * 0.5}]
    rect metal1 [expr {$vx - 0.5}] $vy [expr {$vx + 0.5}] $height

    # Draw the spines and the vss bus
    rect metal3 0 1.0 $vss_spine $height
    rect metal3 0 1.0 $right 3.0
    rect metal1 $i0 0 $i1 [expr {[lindex $row_places end 2] + $track_w}]

    return [dict create cell $name width $right height $height iref [list $i0 $i1] \
        gbias [list $px [expr {$px + 1.0}]] vrep [list [expr {$vx - 0.5}] [expr {$vx + 0.5}]] bits $bit_lines]
}

# Label a port on a rectangle of metal drawn in the top cell
proc pin {name layer x0 y0 x1 y1} {
    global port_index
    rect $layer $x0 $y0 $x1 $y1
    box values [at $x0]um [at $y0]um [at $x1]um [at $y1]um
    label $name c $layer
    port make [incr port_index]
}

# Name an internal net on a rectangle of metal drawn in the top cell
proc name_net {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    box values [at $x0]um [at $y0]um [at $x1]um [at $y1]um
    label $name c $layer
}

# Top cell

# Join a DAC's gbias to its cell's feed and its vrep to the cell's vrep spine, in the gap between them
# Returns a place on the gbias route for its label.
proc dac_link {stack dac x dac_top stack_y} {
    set route [expr {$dac_top + 1.0}]
    lassign [dict get $dac gbias] g0 g1
    lassign [dict get $dac vrep] e0 e1
    lassign [dict get $stack input] ix iy
    lassign [dict get $stack vrep] r0 r1
    set gx [expr {$x + ($g0 + $g1) * 0.5}]
    set fx [expr {$x + $ix}]
    rect metal3 [expr {$gx - 0.5}] $dac_top [expr {$gx + 0.5}] [expr {$route + 1.5}]
    rect metal3 [expr {min($gx, $fx) - 0.5}] [expr {$route + 0.5}] [expr {max($gx, $fx) + 0.5}] [expr {$route + 1.5}]
    rect metal3 [expr {$fx - 0.5}] [expr {$route + 0.5}] [expr {$fx + 0.5}] [expr {$stack_y + $iy}]
    set vx [expr {$x + ($e0 + $e1) * 0.5}]
    set rx [expr {$x + ($r0 + $r1) * 0.5}]
    set vy [expr {$route + 4.0}]
    rect metal1 [expr {$vx - 0.5}] $dac_top [expr {$vx + 0.5}] [expr {$vy + 0.5}]
    via via1 [expr {$vx - 0.3}] [expr {$vy - 0.3}] [expr {$vx + 0.3}] [expr {$vy + 0.3}]
    rect metal2 [expr {min($vx, $rx) - 0.5}] [expr {$vy - 0.5}] [expr {max($vx, $rx) + 0.5}] [expr {$vy + 0.5}]
    via via1 [expr {$rx - 0.3}] [expr {$vy - 0.3}] [expr {$rx + 0.3}] [expr {$vy + 0.3}]
    rect metal1 [expr {$rx - 0.5}] [expr {$vy - 0.5}] [expr {$rx + 0.5}] [expr {$stack_y + 1.0}]
    return [list [expr {$gx - 0.5}] $dac_top [expr {$gx + 0.5}] [expr {$dac_top + 1.0}]]
}

# Draw the main's MIMs with their bottom edge at y, their top bars up to the main's feed and vrep spines at stack_y
proc main_mims {stack stack_y y} {
    global sizes
    lassign [dict get $stack feed] f0 f1
    lassign [dict get $stack vrep] r0 r1
    set comp [dict get $sizes main.compensation]
    set cdec [dict get $sizes main.decoupling]
    lassign [mim_array $comp [expr {$f1 - [dict get $comp side] - 1.0}] $y] mx0 my0 mx1 my1 bar0 bar1
    rect metal3 0 $y $mx0 [expr {$y + 1.0}]
    lassign [mim_array $cdec [expr {$mx0 - 6.0 - [dict get $cdec side]}] $y] dx0 dy0 dx1 dy1 dbar0 dbar1
    set fx [expr {($f0 + $f1) * 0.5}]
    via_stack [expr {$fx - 0.3}] [expr {$stack_y + 0.1}] [expr {$fx + 0.3}] [expr {$stack_y + 0.7}]
    rect metal4 [expr {$fx - 0.5}] $bar0 [expr {$fx + 0.5}] [expr {$stack_y + 0.8}]
    set rx [expr {($r0 + $r1) * 0.5}]
    via_stack [expr {$rx - 0.3}] [expr {$stack_y + 0.1}] [expr {$rx + 0.3}] [expr {$stack_y + 0.7}]
    set ry [expr {$bar1 + 2.0}]
    rect metal4 [expr {$rx - 0.5}] [expr {$ry - 0.5}] [expr {$rx + 0.5}] [expr {$stack_y + 0.8}]
    rect metal4 [expr {$dx0 + 1.0}] [expr {$ry - 0.5}] [expr {$rx + 0.5}] [expr {$ry + 0.5}]
    rect metal4 [expr {$dx0 + 1.0}] $dbar0 [expr {$dx0 + 2.0}] $ry
}

# Draw kowhai_core and write its GDS
# The left column holds, from the bottom, DAC 1, peak-1, the main's MIMs and the main. The
# right column holds DAC 2 under peak-2. The drains face the top edge (peak-1's runs out to the
# left edge), and the DAC inputs lie on the bottom edge.
proc core {gds} {
    global sizes port_index
    set port_index 0

    # Build the blocks with the feeds' top heads at one height, the tallest feed 0.6 um off the bottom edge
    set head 0
    foreach name {main peak1 peak2} {
        set feed [dict get $sizes $name.feed]
        set head [expr {max($head, 0.6 + [resistor_height $feed] * 0.5 + [dict get $feed l] * 0.5 + 1.0)}]
    }
    foreach name {main peak1 peak2} {
        set info($name) [stack $name $head]
    }
    set info(dac1) [dac 1]
    set info(dac2) [dac 2]
    load kowhai_core

    # Place the left column from the bottom
    set gap 8.0
    set left [expr {max([dict get $info(peak1) width], [dict get $info(dac1) width], [dict get $info(main) width] + 5.0)}]
    set x(peak1) 0
    set x(main) 0
    set dac_top(peak1) [dict get $info(dac1) height]
    set y(peak1) [expr {$dac_top(peak1) + $gap}]
    set peak1_top [expr {$y(peak1) + [dict get $info(peak1) height]}]
    set mims_y [expr {$peak1_top + 5.0}]
    set y(main) [expr {$mims_y + [dict get $sizes main.compensation side] + 6.0 + $gap}]
    place dac1 0 0
    place [dict get $info(peak1) cell] 0 $y(peak1)
    place [dict get $info(main) cell] 0 $y(main)

    # Place the right column
    set x(peak2) [expr {$left + 3.0}]
    set dac_top(peak2) [dict get $info(dac2) height]
    set y(peak2) [expr {$dac_top(peak2) + $gap}]
    place dac2 $x(peak2) 0
    place [dict get $info(peak2) cell] $x(peak2) $y(peak2)
    set right [expr {$x(peak2) + max([dict get $info(peak2) width], [dict get $info(dac2) width])}]
    puts "core: columns [format %.1f $left] and [format %.1f [expr {$right - $x(peak2)}]] um wide"

    # Join each DAC to its cell
    foreach name {peak1 peak2} dac {dac1 dac2} {
        set label($name) [dac_link $info($name) $info($dac) $x($name) $dac_top($name) $y($name)]
    }

    # Draw the main's MIMs under it
    main_mims $info(main) $y(main) $mims_y

    # Join each DAC's vss spine to its cell's, the DAC buses along the bottom, and the main's
    # MIMs to the main
    # Each cell's own current leaves through the vss pin on its bus, so the spines carry little.
    # The main's vss is a piece of its own, because peak-1's drain bus runs out to the left edge.
    rect metal3 0 0 2.0 [expr {$y(peak1) + 1.0}]
    rect metal3 $x(peak2) 0 [expr {$x(peak2) + 2.0}] [expr {$y(peak2) + 1.0}]
    rect metal3 0 1.0 $right 3.0
    rect metal3 0 $mims_y 2.0 [expr {$y(main) + 1.0}]

    # Bring peak-1's cascode and vdd up beside the main to the bars over the cells
    set top [expr {max($y(main) + [dict get $info(main) height], $y(peak2) + [dict get $info(peak2) height])}]
    set cas_y [expr {$top + 0.5}]
    set vdd_y [expr {$top + 2.5}]
    set riser [expr {[dict get $info(main) width] + 1.0}]
    lassign [dict get $info(peak1) vdd] n0 n1
    rect metal3 $n0 [expr {$peak1_top - 0.5}] $n1 [expr {$peak1_top + 1.5}]
    rect metal3 [expr {min($n0, $riser)}] [expr {$peak1_top + 0.5}] [expr {max($n1, $riser + 1.0)}] [expr {$peak1_top + 1.5}]
    rect metal3 $riser [expr {$peak1_top + 0.5}] [expr {$riser + 1.0}] [expr {$vdd_y + 1.0}]
    land $riser [expr {$riser + 1.0}] $riser [expr {$riser + 1.0}] $vdd_y [expr {$vdd_y + 1.0}]
    lassign [dict get $info(peak1) cas] c0 c1
    set cas_x [expr {$riser + 2.0}]
    rect metal1 $c0 [expr {$peak1_top - 0.5}] $c1 [expr {$peak1_top + 3.5}]
    via via1 [expr {$c0 + 0.2}] [expr {$peak1_top + 2.7}] [expr {$c1 - 0.2}] [expr {$peak1_top + 3.3}]
    rect metal2 [expr {min($c0, $cas_x)}] [expr {$peak1_top + 2.5}] [expr {max($c1, $cas_x + 1.0)}] [expr {$peak1_top + 3.5}]
    rect metal2 $cas_x [expr {$peak1_top + 2.5}] [expr {$cas_x + 1.0}] [expr {$cas_y + 1.0}]
    set cas(peak1) [list $cas_x [expr {$cas_x + 1.0}]]
    set vdd(peak1) [list $riser [expr {$riser + 1.0}]]

    # Bring the main's and peak-2's cascode and vdd up to the bars
    foreach name {main peak2} {
        set height [expr {$y($name) + [dict get $info($name) height]}]
        lassign [dict get $info($name) cas] c0 c1
        set c0 [expr {$x($name) + $c0}]
        set c1 [expr {$x($name) + $c1}]
        if {$name eq "main"} {
            pin vcas_m metal1 $c0 [expr {$height - 0.5}] $c1 [expr {$cas_y + 1.0}]
        } else {
            rect metal1 $c0 [expr {$height - 0.5}] $c1 [expr {$cas_y + 1.0}]
            via via1 [expr {$c0 + 0.2}] [expr {$cas_y + 0.2}] [expr {$c1 - 0.2}] [expr {$cas_y + 0.8}]
            set cas($name) [list $c0 $c1]
        }
        lassign [dict get $info($name) vdd] n0 n1
        set n0 [expr {$x($name) + $n0}]
        set n1 [expr {$x($name) + $n1}]
        rect metal3 $n0 [expr {$height - 0.5}] $n1 [expr {$vdd_y + 1.0}]
        land $n0 $n1 $n0 $n1 $vdd_y [expr {$vdd_y + 1.0}]
        set vdd($name) [list $n0 $n1]
    }
    pin vcas_p metal2 [lindex $cas(peak1) 0] $cas_y [lindex $cas(peak2) 1] [expr {$cas_y + 1.0}]
    pin vdd metal2 [lindex $vdd(main) 0] $vdd_y [lindex $vdd(peak2) 1] [expr {$vdd_y + 1.0}]

    # Label the gates, drains, buses, bias inputs and vrep nets of the cells
    foreach name {main peak1 peak2} suffix {m p1 p2} {
        set x0 $x($name)
        set y0 $y($name)
        lassign [dict get $info($name) bar] b0 b1 b2 b3
        pin g_$suffix metal4 [expr {$x0 + $b0}] [expr {$y0 + $b1}] [expr {$x0 + $b2}] [expr {$y0 + $b3}]
        lassign [dict get $info($name) drain] d0 d1 d2 d3
        if {$name eq "peak1"} {
            # Run peak-1's drain bus out to the left edge under its pin
            set d0 [expr {-$x0}]
        }
        pin d_$suffix metal3 [expr {$x0 + $d0}] [expr {$y0 + $d1}] [expr {$x0 + $d2}] [expr {$y0 + $d3}]
        lassign [dict get $info($name) feed] f0 f1
        pin ibias_$suffix metal1 [expr {$x0 + $f0}] $y0 [expr {$x0 + $f1}] [expr {$y0 + 1.0}]
        lassign [dict get $info($name) vrep] r0 r1
        name_net vrep_$suffix metal1 [expr {$x0 + $r0}] $y0 [expr {$x0 + $r1}] [expr {$y0 + 1.0}]
        if {$name ne "main"} {
            name_net gbias_$suffix metal3 {*}$label($name)
        }
    }
    foreach name {main peak1 peak2} {
        lassign [dict get $info($name) vss] v0 v1 v2 v3
        pin vss metal3 [expr {$x($name) + $v0}] [expr {$y($name) + $v1}] [expr {$x($name) + $v2}] [expr {$y($name) + $v3}]
    }

    # Label the DAC inputs on the bottom edge
    foreach name {peak1 peak2} dac {dac1 dac2} index {1 2} {
        lassign [dict get $info($dac) iref] i0 i1
        pin idac$index metal1 [expr {$x($name) + $i0}] 0 [expr {$x($name) + $i1}] 1.0
        foreach {bit bx} [dict get $info($dac) bits] {
            pin trim${index}_$bit metal1 [expr {$x($name) + $bx}] 0 [expr {$x($name) + $bx + 0.5}] 1.0
        }
    }

    # Report the area and write the GDS
    select top cell
    lassign [box values] x0 y0 x1 y1
    set area [expr {($x1 - $x0) * ($y1 - $y0) * 0.005 * 0.005}]
    puts "core: [format %.1f [expr {($x1 - $x0) * 0.005}]] by [format %.1f [expr {($y1 - $y0) * 0.005}]] um, [format %.0f $area] um2"
    gds write $gds
}

# Write to CORE_GDS, or beside the working folder
if {[info exists env(CORE_GDS)]} {
    core $env(CORE_GDS)
} else {
    core kowhai_core.gds
}
quit -noprompt
