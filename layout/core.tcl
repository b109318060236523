# kowhai_core layout

# Sizes and counts
# Every size and count of the netlist is set here, so a resize is a change of these numbers alone.
# A row entry gives the model, finger width, length, total fingers and the longest row in fingers.
set sizes [dict create]
dict set sizes main.lower       {model nfet_01v8 w 5 l 0.15 nf 64 row 64}           ;# one row, stripes for 60 mA
dict set sizes main.upper       {model nfet_g5v0d10v5 w 10 l 0.5 nf 64 row 64}      ;# one row, so no mid stripe crosses a drain strap
dict set sizes peak1.lower      {model nfet_01v8 w 5 l 0.15 nf 132 row 66}          ;# two rows, stripes for 60 mA
dict set sizes peak1.upper      {model nfet_g5v0d10v5 w 10 l 0.5 nf 99 row 99}
dict set sizes peak2.lower      {model nfet_01v8 w 5 l 0.15 nf 650 row 130}         ;# 62 um rows carry 120 mA
dict set sizes peak2.upper      {model nfet_g5v0d10v5 w 10 l 0.5 nf 163 row 163}
dict set sizes main.replica     {model nfet_01v8 w 4.8 l 0.15 nf 2}
dict set sizes peak1.replica    {model nfet_01v8 w 2.3 l 0.15 nf 2}
dict set sizes peak2.replica    {model nfet_01v8 w 4 l 0.15 nf 4}
dict set sizes main.feed        {model res_high_po_1p41 w 1.41 l 3.5}
dict set sizes peak1.feed       {model res_high_po_1p41 w 1.41 l 3.5}
dict set sizes peak2.feed       {model res_high_po_5p73 w 5.73 l 4.3}
dict set sizes main.decoupling  {side 15.5 nx 2 ny 2}                               ;# 31 by 31 um in four units
dict set sizes dac.reference.bottom {model nfet_01v8 w 4 l 2 nf 72 row 24}          ;# 72 unit bottoms
dict set sizes dac.reference.top    {model nfet_01v8 w 8 l 1 nf 288 row 72}         ;# 72 unit tops
dict set sizes dac.unit.bottom  {model nfet_01v8 w 4 l 2 nf 1}
dict set sizes dac.unit.top     {model nfet_01v8 w 8 l 1 nf 4}
dict set sizes dac.switch.3     {model nfet_01v8 w 4 l 0.5 nf 1}
dict set sizes dac.switch.2     {model nfet_01v8 w 2 l 0.5 nf 1}
dict set sizes dac.switch.1     {model nfet_01v8 w 1 l 0.5 nf 1}
dict set sizes dac.switch.0     {model nfet_01v8 w 0.5 l 0.5 nf 1}
dict set sizes dac.decoupling   {side 16 nx 2 ny 2}                                 ;# 32 by 32 um in four units
# The level shift is drawn as units in series, and each unit brings two heads of its own, so the
# total length is 10.3 um (16 heads of about 0.64 um of body each) shorter than one resistor of
# the same value would be. The schematic gives the same lengths.
dict set sizes dac1.level_shift {model res_high_po_0p35 w 0.35 l 151.7 units 9 dummies 1}
dict set sizes dac2.level_shift {model res_high_po_0p35 w 0.35 l 186.7 units 9 dummies 1}

# Unit sources of each DAC group, and dummy units at each end of the array
set unit_groups {pedestal 11 bit3 8 bit2 4 bit1 2 bit0 1}
set unit_dummies 2

# Metal widths
# Drain current runs in met3 at the kit's DC limit of 6.8 mA/um, which sky130_fd_sc_hd__nom.tlef
# gives for Iavg at Tj 90 C. The return stripes of a cell are together I / 6.8 um wide for its peak
# DC-equivalent drain current I, and each bus, fed from both ends, is I / 13.6 um high. The script
# checks both for every cell. A contact column carries two fingers (0.4 mA at most in peak-2) on
# 0.29 um of met1 (2.8 mA/um) and at least three via1 cuts of 0.29 mA each.
set metal {
    stripe     2.0
    stripe_gap 0.6
    gate_strap 0.5
    spine      1.0
    vss_spine  2.0
}
set peak_ma {main 60 peak1 60 peak2 120}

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

# Place a cell with its origin at x, y
proc place {cell x y {orient 0}} {
    box values 0 0 0 0
    return [getcell $cell $orient child 0 0 parent [at $x]um [at $y]um]
}

# Return the diffusion width of a row, measured on a placed copy
proc diffusion_width {model w l nf} {
    global widths
    set key "$model $w $l $nf"
    if {![info exists widths($key)]} {
        set instance [place [device $model [list w $w l $l nf $nf guard 0]] 0 0]
        select cell $instance
        lassign [box values] x0 y0 x1 y1
        delete
        set widths($key) [expr {($x1 - $x0) * 0.005}]
    }
    return $widths($key)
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

# Draw a row of fingers centred on yc from x0, with drain strap above and source strap below the centre line
# Even contact columns are drains. Returns {x0 x1} of the straps.
proc mos_row {spec nf x0 yc} {
    set model [dict get $spec model]
    set w [dict get $spec w]
    set l [dict get $spec l]
    set width [diffusion_width $model $w $l $nf]
    set pitch [expr {($width - 0.29) / $nf}]
    place [device $model [list w $w l $l nf $nf guard 0]] [expr {$x0 + $width * 0.5}] $yc
    set top [expr {$yc + $w * 0.5}]
    set bottom [expr {$yc - $w * 0.5}]

    # Widen the columns and drop them to their straps
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$x0 + 0.145 + $k * $pitch}]
        rect metal1 [expr {$x - 0.145}] $bottom [expr {$x + 0.145}] $top
        if {$k % 2 == 0} {
            via via1 [expr {$x - 0.13}] [expr {$yc + 0.21}] [expr {$x + 0.13}] [expr {$top - 0.12}]
        } else {
            via via1 [expr {$x - 0.13}] [expr {$bottom + 0.12}] [expr {$x + 0.13}] [expr {$yc - 0.21}]
        }
    }
    rect metal2 $x0 [expr {$yc + 0.15}] [expr {$x0 + $width}] $top
    rect metal2 $x0 $bottom [expr {$x0 + $width}] [expr {$yc - 0.15}]
    return [list $x0 [expr {$x0 + $width}]]
}

# Draw both gate straps of a row from x0 to x1
proc gate_straps {spec yc x0 x1} {
    global metal
    set w [dict get $spec w]
    set strap [dict get $metal gate_strap]
    rect metal1 $x0 [expr {$yc + $w * 0.5 + 0.16}] $x1 [expr {$yc + $w * 0.5 + 0.16 + $strap}]
    rect metal1 $x0 [expr {$yc - $w * 0.5 - 0.16 - $strap}] $x1 [expr {$yc - $w * 0.5 - 0.16}]
}

# Thick-oxide rows take the mv tap
proc tap_kind {spec} {
    return [expr {[string match *g5v0d10v5* [dict get $spec model]] ? "mv" : "thin"}]
}

# Distance from a row's centre to the centre of the tap beside it
proc tap_offset {spec} {
    global metal
    return [expr {[dict get $spec w] * 0.5 + 0.16 + [dict get $metal gate_strap] + 0.2 + 0.25}]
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

# Cells

# Draw a cascode stack: lower rows over the vss bus, upper rows under the drain bus
# The stripes alternate between a return stripe (vss beside the lower rows, drain beside the upper
# rows) and a mid stripe that joins the lower drains to the upper sources. A replica, if given,
# sits beside the first lower row. Returns the ports' places in the stack's own um.
proc stack {name lower upper replica current} {
    global metal
    set stripe [dict get $metal stripe]
    set gap [dict get $metal stripe_gap]
    set spine [dict get $metal spine]
    set vss_spine [dict get $metal vss_spine]
    set strap [dict get $metal gate_strap]
    set bus [expr {max(2.0, $current / 13.6)}]
    load $name

    # Row lengths
    set lower_rows [split_rows [dict get $lower nf] [dict get $lower row]]
    set upper_rows [split_rows [dict get $upper nf] [dict get $upper row]]
    set longest 0
    foreach spec [list $lower $upper] rows [list $lower_rows $upper_rows] {
        foreach nf $rows {
            set width [diffusion_width [dict get $spec model] [dict get $spec w] [dict get $spec l] $nf]
            set longest [expr {max($longest, $width)}]
        }
    }

    # Columns from the left
    set gx0 [expr {$vss_spine + 0.6}]
    set gx1 [expr {$gx0 + $spine}]
    set xr0 [expr {$gx1 + 0.8}]
    set xr1 [expr {$xr0 + $longest}]
    set rx0 [expr {$xr1 + 1.5}]
    set rx1 $rx0
    if {$replica ne ""} {
        set rnf [dict get $replica nf]
        set rx1 [expr {$rx0 + [diffusion_width [dict get $replica model] [dict get $replica w] [dict get $replica l] $rnf]}]
    }
    set ix0 [expr {$rx1 + 0.8}]
    set ix1 [expr {$ix0 + $spine}]
    set cx0 [expr {$xr1 + 0.8}]
    set cx1 [expr {$cx0 + $spine}]
    set right [expr {max($ix1, $cx1) + 0.6}]

    # Rows and taps from the bottom
    set vss0 1.0
    set vss1 [expr {$vss0 + $bus}]
    set offset [tap_offset $lower]
    set yt [expr {$vss1 + 0.6 + 0.29}]
    set lower_taps [list $yt]
    set lower_centres {}
    foreach nf $lower_rows {
        lappend lower_centres [expr {$yt + $offset}]
        set yt [expr {$yt + 2 * $offset}]
        lappend lower_taps $yt
    }
    set offset [tap_offset $upper]
    set yt [expr {$yt + 2.6 + 0.29}]
    set upper_taps [list $yt]
    set upper_centres {}
    foreach nf $upper_rows {
        lappend upper_centres [expr {$yt + $offset}]
        set yt [expr {$yt + 2 * $offset}]
        lappend upper_taps $yt
    }
    set drain0 [expr {$yt + 0.29 + 0.6}]
    set drain1 [expr {$drain0 + $bus}]
    set top [expr {$drain1 + 1.0}]

    # Draw the rows with their gate straps
    set lower_ends {}
    foreach nf $lower_rows yc $lower_centres {
        set ends [mos_row $lower $nf $xr0 $yc]
        gate_straps $lower $yc $gx0 [lindex $ends 1]
        lappend lower_ends $ends
    }
    set upper_ends {}
    foreach nf $upper_rows yc $upper_centres {
        set ends [mos_row $upper $nf $xr0 $yc]
        gate_straps $upper $yc [lindex $ends 0] $cx1
        lappend upper_ends $ends
    }

    # Draw the taps, tied to the vss spine
    foreach yt $lower_taps {
        tap thin [expr {$gx1 + 0.3}] [expr {$ix0 - 0.4}] $yt [expr {$gx1 + 0.35}] [expr {$ix0 - 0.35}] 0 [expr {$ix0 - 0.35}]
        land 0 $vss_spine 0 $ix0 [expr {$yt - 0.25}] [expr {$yt + 0.25}]
    }
    foreach yt $upper_taps {
        tap [tap_kind $upper] [expr {$xr0 - 0.3}] [expr {$cx0 - 0.4}] $yt [expr {$xr0 - 0.25}] [expr {$cx0 - 0.35}] 0 [expr {$cx0 - 0.35}]
        land 0 $vss_spine 0 $cx0 [expr {$yt - 0.25}] [expr {$yt + 0.25}]
    }
    rect metal3 0 $vss0 $vss_spine [expr {[lindex $upper_taps end] + 0.25}]

    # Draw the buses and spines
    rect metal3 0 $vss0 $right $vss1
    rect metal3 $xr0 $drain0 $xr1 $drain1
    set lower_w [dict get $lower w]
    set upper_w [dict get $upper w]
    rect metal1 $gx0 0 $gx1 [expr {[lindex $lower_centres end] + $lower_w * 0.5 + 0.16 + $strap}]
    rect metal1 $cx0 [expr {[lindex $upper_centres 0] - $upper_w * 0.5 - 0.16 - $strap}] $cx1 $top

    # Draw the stripes and drop them onto their straps
    set returns 0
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
    puts "$name: [llength $lower_rows] lower and [llength $upper_rows] upper rows, return stripes [format %.1f $returns] um for $current mA (needs [format %.1f $needed] um), buses [format %.1f $bus] um"
    if {$returns < $needed} {
        puts "$name: the return stripes are too narrow for this current, and the rows must be longer"
    }

    # Draw the replica beside the first lower row, diode-connected onto the ibias spine
    # Without one, tie the gate, cascode gate and drain bus into one diode-connected node instead
    if {$replica eq ""} {
        rect metal1 $ix0 0 $ix1 $top
        rect metal1 $gx0 0 $ix1 0.6
        rect metal1 $cx0 [expr {$top - 0.6}] $ix1 $top
        rect metal3 $xr1 $drain0 $ix1 $drain1
        via via1 [expr {$ix0 + 0.2}] [expr {$drain0 + 0.3}] [expr {$ix1 - 0.2}] [expr {$drain1 - 0.3}]
        via via2 [expr {$ix0 + 0.2}] [expr {$drain0 + 0.3}] [expr {$ix1 - 0.2}] [expr {$drain1 - 0.3}]
        return [dict create cell $name width $right height $top \
            gate [list $gx0 $gx1] ibias [list $ix0 $ix1] cas [list $cx0 $cx1] \
            vss [list 0 $vss0 $right $vss1] drain [list $xr0 $drain0 $xr1 $drain1]]
    }
    set yc [lindex $lower_centres 0]
    set rw [dict get $replica w]
    mos_row $replica $rnf $rx0 $yc
    gate_straps $replica $yc $rx0 $ix1
    rect metal2 $rx1 [expr {$yc + 0.15}] $ix1 [expr {$yc + $rw * 0.5}]
    via via1 [expr {$ix0 + 0.2}] [expr {$yc + 0.27}] [expr {$ix1 - 0.2}] [expr {$yc + $rw * 0.5 - 0.12}]
    rect metal1 $ix0 0 $ix1 [expr {$yc + $rw * 0.5 + 0.16 + $strap}]
    rect metal3 $rx0 $vss0 $rx1 [expr {$yc - 0.15}]
    land $rx0 $rx1 $rx0 $rx1 [expr {$yc - $rw * 0.5}] [expr {$yc - 0.15}]

    return [dict create cell $name width $right height $top \
        gate [list $gx0 $gx1] ibias [list $ix0 $ix1] cas [list $cx0 $cx1] \
        vss [list 0 $vss0 $right $vss1] drain [list $xr0 $drain0 $xr1 $drain1]]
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

# Draw a switch of one finger whose two columns rise on met3 to the tracks below
# Returns the x of the drain and source columns and the top of its gate strap.
proc switch_device {spec x0 yc} {
    global metal
    set w [dict get $spec w]
    set l [dict get $spec l]
    set model [dict get $spec model]
    set width [diffusion_width $model $w $l 1]
    place [device $model [list w $w l $l nf 1 guard 0]] [expr {$x0 + $width * 0.5}] $yc
    set columns {}
    foreach x [list [expr {$x0 + 0.145}] [expr {$x0 + $width - 0.145}]] {
        rect metal1 [expr {$x - 0.145}] [expr {$yc - $w * 0.5}] [expr {$x + 0.145}] [expr {$yc + $w * 0.5}]
        via via1 [expr {$x - 0.13}] [expr {$yc - 0.13}] [expr {$x + 0.13}] [expr {$yc + 0.13}]
        via via2 [expr {$x - 0.14}] [expr {$yc - 0.14}] [expr {$x + 0.14}] [expr {$yc + 0.14}]
        lappend columns $x
    }
    set strap [dict get $metal gate_strap]
    set top [expr {$yc + $w * 0.5 + 0.16 + $strap}]
    rect metal1 $x0 [expr {$yc + $w * 0.5 + 0.16}] [expr {$x0 + $width}] $top
    rect metal1 $x0 [expr {$yc - $w * 0.5 - 0.16 - $strap}] [expr {$x0 + $width}] [expr {$yc - $w * 0.5 - 0.16}]
    return [list {*}$columns $top]
}

# Draw a series string of poly resistor units in one row, with a shorted dummy at each end
# Units are joined alternately at their top and bottom heads. Returns the two ends as {x y}.
proc resistor_string {spec x0 y0} {
    set model [dict get $spec model]
    set units [dict get $spec units]
    set dummies [dict get $spec dummies]
    set l [expr {[dict get $spec l] / double($units)}]
    set cell [device $model [list w [dict get $spec w] l $l guard 0]]
    set pitch 1.2
    set head [expr {$l * 0.5 - 0.055}]
    set yc [expr {$y0 + $l * 0.5 + 2.3}]
    set count [expr {$units + 2 * $dummies}]
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$x0 + 0.5 + $i * $pitch}]
        place $cell $x $yc
        lappend xs $x
    }

    # Join the units in series
    for {set i 0} {$i < $units - 1} {incr i} {
        set a [lindex $xs [expr {$dummies + $i}]]
        set b [lindex $xs [expr {$dummies + $i + 1}]]
        if {$i % 2 == 0} {
            rect metal1 [expr {$a - 0.125}] [expr {$yc + $head + 1.5}] [expr {$b + 0.125}] [expr {$yc + $head + 2.0}]
        } else {
            rect metal1 [expr {$a - 0.125}] [expr {$yc - $head - 2.0}] [expr {$b + 0.125}] [expr {$yc - $head - 1.5}]
        }
    }
    set first [lindex $xs $dummies]
    set last [lindex $xs [expr {$dummies + $units - 1}]]
    set last_y [expr {$units % 2 ? $yc + $head + 1.75 : $yc - $head - 1.75}]

    # Short each dummy onto the end beside it
    for {set i 0} {$i < $dummies} {incr i} {
        set left [lindex $xs $i]
        set right [lindex $xs end-$i]
        rect metal1 [expr {$left - 0.125}] [expr {$yc - $head - 2.0}] [expr {$left + 0.125}] [expr {$yc + $head + 2.0}]
        rect metal1 [expr {$right - 0.125}] [expr {$yc - $head - 2.0}] [expr {$right + 0.125}] [expr {$yc + $head + 2.0}]
        rect metal1 [expr {$left - 0.125}] [expr {$yc - $head - 2.0}] [expr {$first + 0.125}] [expr {$yc - $head - 1.5}]
        rect metal1 [expr {$last - 0.125}] [expr {$last_y - 0.25}] [expr {$right + 0.125}] [expr {$last_y + 0.25}]
    }
    return [list [list $first [expr {$yc - $head - 1.75}]] [list $last $last_y]]
}

# Draw a MIM array of nx by ny units with its lower-left at x0, y0, the units' plates joined
# The bottom plates stay on met3, and the top plates meet on a met4 bar above the array.
# Returns the array's box and the y range of the bar.
proc mim_array {spec x0 y0} {
    set side [dict get $spec side]
    set nx [dict get $spec nx]
    set ny [dict get $spec ny]
    set instance [place [device cap_mim_m3_1 [list w $side l $side nx $nx ny $ny]] 0 0]
    select cell $instance
    lassign [box values] bx0 by0 bx1 by1
    delete
    set dx [expr {$x0 - $bx0 * 0.005}]
    set dy [expr {$y0 - $by0 * 0.005}]
    place [device cap_mim_m3_1 [list w $side l $side nx $nx ny $ny]] $dx $dy
    set x1 [expr {$x0 + ($bx1 - $bx0) * 0.005}]
    set y1 [expr {$y0 + ($by1 - $by0) * 0.005}]

    # Join the columns' bottom plates and top plates
    set pitch [expr {$side + 3.06}]
    rect metal3 $x0 $y0 $x1 [expr {$y0 + 1.0}]
    for {set i 0} {$i < $nx} {incr i} {
        set stub [expr {$x0 + 0.2 + $side * 0.5 - 0.26 + $i * $pitch}]
        rect metal4 $stub [expr {$y1 - 0.4}] [expr {$stub + 0.52}] [expr {$y1 + 1.0}]
    }
    rect metal4 $x0 [expr {$y1 + 0.5}] $x1 [expr {$y1 + 1.0}]
    return [list $x0 $y0 $x1 $y1 [expr {$y1 + 0.5}] [expr {$y1 + 1.0}]]
}

# Draw one trim DAC: the reference, the unit array, the switches, the level shift and its MIM
# Returns the ports' places in the DAC's own um.
proc dac {index} {
    global sizes unit_groups unit_dummies metal
    set name dac$index
    set strap [dict get $metal gate_strap]
    set reference [stack ${name}_reference [dict get $sizes dac.reference.bottom] [dict get $sizes dac.reference.top] "" 1]
    load $name
    place [dict get $reference cell] 0 0
    lassign [dict get $reference ibias] rx0 rx1

    # Unit columns
    set bottom [dict get $sizes dac.unit.bottom]
    set top [dict get $sizes dac.unit.top]
    set bottom_nf [dict get $bottom nf]
    set top_nf [dict get $top nf]
    set bottom_w [dict get $bottom w]
    set top_w [dict get $top w]
    set bottom_width [diffusion_width [dict get $bottom model] $bottom_w [dict get $bottom l] $bottom_nf]
    set top_width [diffusion_width [dict get $top model] $top_w [dict get $top l] $top_nf]
    set order [concat [lrepeat $unit_dummies dummy] [interleave $unit_groups] [lrepeat $unit_dummies dummy]]
    puts "$name: unit order $order"
    set pitch [expr {max($top_width, $bottom_width) + 1.2}]
    set ux0 [expr {[dict get $reference width] + 1.0}]
    set cx0 [expr {$ux0 + [dict get $metal vss_spine] + 1.0}]
    set ux1 [expr {$cx0 + [llength $order] * $pitch}]
    set ex0 [expr {$ux1 + 0.5}]
    set ex1 [expr {$ex0 + [dict get $metal spine]}]

    # Rows, taps and tracks from the bottom
    set taps [list [expr {3.0 + 0.6 + 0.29}]]
    set yb [expr {[lindex $taps 0] + [tap_offset $bottom]}]
    set mid0 [expr {$yb + $bottom_w * 0.5 + 0.16 + $strap + 0.6}]
    set groups [dict keys $unit_groups]
    set mid_track {}
    foreach group $groups {
        dict set mid_track $group [expr {$mid0 + [llength $mid_track] / 2}]
    }
    lappend taps [expr {$mid0 + ([llength $groups] - 1) + 0.5 + 0.4 + 0.25}]
    set yt [expr {[lindex $taps 1] + [tap_offset $top]}]
    lappend taps [expr {$yt + [tap_offset $top]}]
    set drain0 [expr {[lindex $taps 2] + 0.25 + 0.4}]
    set drain_track [dict create iref $drain0 pedestal [expr {$drain0 + 1.0}]]
    foreach group [lrange $groups 1 end] {
        dict set drain_track $group [expr {$drain0 + [dict size $drain_track]}]
    }
    set channel_top [expr {$drain0 + [dict size $drain_track] - 0.5}]

    # Draw each unit, and its met3 column to the vss bus, its mid track and its drain track
    # A dummy has every terminal on iref, so it carries no current and drops out of the match.
    set i 0
    foreach group $order {
        set x [expr {$cx0 + $i * $pitch}]
        set bx [expr {$x + ($top_width - $bottom_width) * 0.5}]
        set bends [mos_row $bottom $bottom_nf $bx $yb]
        set tends [mos_row $top $top_nf $x $yt]
        set xc [expr {$x + $top_width * 0.5}]
        set c0 [expr {$xc - 0.5}]
        set c1 [expr {$xc + 0.5}]
        if {$group eq "dummy"} {
            rect metal3 $c0 [expr {$yb - $bottom_w * 0.5}] $c1 [expr {$drain0 + 0.5}]
            land $c0 $c1 {*}$bends [expr {$yb - $bottom_w * 0.5}] [expr {$yb - 0.15}]
            land $c0 $c1 {*}$bends [expr {$yb + 0.15}] [expr {$yb + $bottom_w * 0.5}]
            land $c0 $c1 {*}$tends [expr {$yt - $top_w * 0.5}] [expr {$yt - 0.15}]
            land $c0 $c1 {*}$tends [expr {$yt + 0.15}] [expr {$yt + $top_w * 0.5}]
            land $c0 $c1 $c0 $c1 $drain0 [expr {$drain0 + 0.5}]
        } else {
            set track [dict get $mid_track $group]
            set drain [dict get $drain_track $group]
            rect metal3 $c0 1.0 $c1 [expr {$yb - 0.15}]
            land $c0 $c1 {*}$bends [expr {$yb - $bottom_w * 0.5}] [expr {$yb - 0.15}]
            land $c0 $c1 $c0 $c1 [expr {[lindex $taps 0] - 0.25}] [expr {[lindex $taps 0] + 0.25}]
            rect metal3 $c0 [expr {$yb + 0.15}] $c1 [expr {$yt - 0.15}]
            land $c0 $c1 {*}$bends [expr {$yb + 0.15}] [expr {$yb + $bottom_w * 0.5}]
            land $c0 $c1 {*}$tends [expr {$yt - $top_w * 0.5}] [expr {$yt - 0.15}]
            land $c0 $c1 $c0 $c1 $track [expr {$track + 0.5}]
            rect metal3 $c0 [expr {$yt + 0.15}] $c1 [expr {$drain + 0.5}]
            land $c0 $c1 {*}$tends [expr {$yt + 0.15}] [expr {$yt + $top_w * 0.5}]
            land $c0 $c1 $c0 $c1 $drain [expr {$drain + 0.5}]
        }
        incr i
    }

    # Draw the gate straps, taps, spine and buses of the array
    gate_straps $bottom $yb $cx0 $ex1
    gate_straps $top $yt $cx0 $ex1
    rect metal1 $ex0 [expr {$yb - $bottom_w * 0.5 - 0.16 - $strap}] $ex1 [expr {$drain0 + 0.5}]
    via via1 [expr {$ex0 + 0.2}] [expr {$drain0 + 0.12}] [expr {$ex1 - 0.2}] [expr {$drain0 + 0.38}]
    set vss_spine [dict get $metal vss_spine]
    foreach yc $taps {
        tap thin [expr {$cx0 - 0.5}] [expr {$ex0 - 0.4}] $yc [expr {$cx0 - 0.45}] [expr {$ex0 - 0.35}] $ux0 [expr {$ex0 - 0.35}]
        land $ux0 [expr {$ux0 + $vss_spine}] $ux0 $ex0 [expr {$yc - 0.25}] [expr {$yc + 0.25}]
    }
    rect metal3 $ux0 1.0 [expr {$ux0 + $vss_spine}] [expr {[lindex $taps 2] + 0.25}]
    foreach group $groups {
        set track [dict get $mid_track $group]
        rect metal2 $cx0 $track $ux1 [expr {$track + 0.5}]
    }
    rect metal2 $rx0 $drain0 $ex1 [expr {$drain0 + 0.5}]
    via via1 [expr {$rx0 + 0.2}] [expr {$drain0 + 0.12}] [expr {$rx1 - 0.2}] [expr {$drain0 + 0.38}]

    # Draw the switches above the drain channel, each a met3 column to gbias and one to its bit
    set x [expr {$ex1 + 1.5}]
    set bits {}
    foreach group [lrange $groups 1 end] {
        set bit [string index $group end]
        set spec [dict get $sizes dac.switch.$bit]
        set w [dict get $spec w]
        set yc [expr {$channel_top + 1.5 + $w * 0.5 + 0.16 + $strap}]
        lassign [switch_device $spec $x $yc] xd xs strap_top
        foreach column [list $xd $xs] target [list pedestal $group] {
            set track [dict get $drain_track $target]
            rect metal3 [expr {$column - 0.2}] $track [expr {$column + 0.2}] $yc
            via via2 [expr {$column - 0.14}] [expr {$track + 0.11}] [expr {$column + 0.14}] [expr {$track + 0.39}]
        }
        lappend bits $bit [list $x $strap_top]
        set x [expr {$xs + 2.0}]
    }
    set switches_end $x
    foreach group [lrange $groups 1 end] {
        set track [dict get $drain_track $group]
        rect metal2 $cx0 $track $switches_end [expr {$track + 0.5}]
    }

    # Draw the level-shift string, its vrep end rising to met3
    set spec [dict get $sizes dac$index.level_shift]
    lassign [resistor_string $spec $switches_end [expr {$channel_top + 1.0}]] gbias_end vrep_end
    lassign $gbias_end gx gy
    via via1 [expr {$gx - 0.13}] [expr {$gy - 0.13}] [expr {$gx + 0.13}] [expr {$gy + 0.13}]
    via via2 [expr {$gx - 0.14}] [expr {$gy - 0.14}] [expr {$gx + 0.14}] [expr {$gy + 0.14}]
    set track [dict get $drain_track pedestal]
    rect metal3 [expr {$gx - 0.2}] $track [expr {$gx + 0.2}] $gy
    via via2 [expr {$gx - 0.14}] [expr {$track + 0.11}] [expr {$gx + 0.14}] [expr {$track + 0.39}]
    lassign $vrep_end vx vy
    via via1 [expr {$vx - 0.13}] [expr {$vy - 0.13}] [expr {$vx + 0.13}] [expr {$vy + 0.13}]
    via via2 [expr {$vx - 0.14}] [expr {$vy - 0.14}] [expr {$vx + 0.14}] [expr {$vy + 0.14}]
    via via3 [expr {$vx - 0.2}] [expr {$vy - 0.2}] [expr {$vx + 0.2}] [expr {$vy + 0.2}]
    set string_end [expr {$vx + 2.5 * [dict get $spec dummies] + 1.0}]

    # Draw the gbias MIM over the vss bus, its top plate reached from the gbias track through met3
    set mim [mim_array [dict get $sizes dac.decoupling] [expr {$string_end + 2.5}] 1.0]
    lassign $mim mx0 my0 mx1 my1 bar0 bar1
    set gx [expr {$string_end + 0.3}]
    rect metal2 $cx0 $track $gx [expr {$track + 0.5}]
    via via2 [expr {$gx - 0.6}] [expr {$track + 0.11}] [expr {$gx - 0.3}] [expr {$track + 0.39}]
    rect metal3 [expr {$gx - 0.7}] [expr {$track - 0.1}] [expr {$gx + 0.3}] $bar1
    via via3 [expr {$gx - 0.6}] [expr {$bar0 + 0.05}] [expr {$gx + 0.2}] [expr {$bar1 - 0.05}]
    rect metal4 [expr {$gx - 0.7}] $bar0 $mx1 $bar1

    # Draw the vss bus under everything
    set right [expr {max($mx1, $string_end) + 0.5}]
    rect metal3 0 1.0 $right 3.0
    set height [expr {max($my1, [dict get $reference height], $channel_top + 30)}]
    foreach {bit place} $bits {
        lassign $place x y
        rect metal1 $x [expr {$y - 0.1}] [expr {$x + 0.5}] $height
    }
    return [dict create cell $name width $right height $height iref [list $rx0 $rx1 $drain0] \
        gbias [list [expr {$gx - 0.7}] $bar0 [expr {$gx + 0.3}] $bar1] vrep [list $vx $vy] bits $bits]
}

# Gate feeds

# Draw a vertical feed resistor centred on x, its top head ending at y
# Returns the centre line's x and the y of its top and bottom heads.
proc gate_feed {spec x y} {
    set l [dict get $spec l]
    set yc [expr {$y - $l * 0.5 - 2.05}]
    place [device [dict get $spec model] [list w [dict get $spec w] l $l guard 0]] $x $yc
    return [list $x [expr {$yc + $l * 0.5 + 1.0}] [expr {$yc - $l * 0.5 - 1.0}]]
}

# Drop a met1 point to met4 through a stacked via
proc stack_via {x y} {
    via via1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Label a port on a rectangle of metal drawn in the top cell
proc pin {name layer x0 y0 x1 y1} {
    global port_index
    rect $layer $x0 $y0 $x1 $y1
    box values [at $x0]um [at $y0]um [at $x1]um [at $y1]um
    label $name c $layer
    port make [incr port_index]
}

# Top cell

# Draw kowhai_core and write its GDS
proc core {gds} {
    global sizes port_index
    set port_index 0

    # Build the blocks
    foreach name {main peak1 peak2} {
        set current [dict get $::peak_ma $name]
        set info($name) [stack ${name}_stack [dict get $sizes $name.lower] [dict get $sizes $name.upper] \
            [dict get $sizes $name.replica] $current]
    }
    set info(dac1) [dac 1]
    set info(dac2) [dac 2]
    load kowhai_core

    # Place the DACs, the second mirrored so that each DAC's outputs lie under its own cell
    set dac_width [expr {max([dict get $info(dac1) width], [dict get $info(dac2) width])}]
    set width [expr {$dac_width + 3.0}]
    set dac2_width [dict get $info(dac2) width]
    place dac2 $dac2_width 0 h
    set dac1_y [expr {[dict get $info(dac2) height] + 3.0}]
    place dac1 0 $dac1_y
    set bias_y [expr {$dac1_y + [dict get $info(dac1) height] + 2.0}]
    set stack_y [expr {$bias_y + 20.0}]

    # Place the cells: peak-2 over the mirrored DAC, peak-1 over the other, the main between
    set x(peak2) 0
    set x(peak1) [expr {$width - [dict get $info(peak1) width] - 3.0}]
    set x(main) [expr {[dict get $info(peak2) width] + 20.0}]
    foreach name {main peak1 peak2} {
        place ${name}_stack $x($name) $stack_y
    }
    puts "core: DACs [format %.1f $dac_width] um wide, cells from y [format %.1f $stack_y] um"

    # Join the vss buses and tie the DACs up both edges
    set bus0 [expr {$stack_y + 1.0}]
    rect metal3 0 $bus0 $width [expr {$bus0 + 2.0}]
    rect metal3 0 [expr {$dac1_y + 1.0}] 2.0 [expr {$bus0 + 2.0}]
    rect metal3 [expr {$dac2_width - 1.0}] 1.0 $width 3.0
    rect metal3 [expr {$width - 2.0}] 1.0 $width [expr {$bus0 + 2.0}]

    # Draw the main decoupling MIM beside the main cell, on the vss bus
    set main_right [expr {$x(main) + [dict get $info(main) width]}]
    lassign [mim_array [dict get $sizes main.decoupling] [expr {$main_right + 3.0}] $bus0] mx0 my0 mx1 my1 bar0 bar1

    # Feed each gate, and bring each bias node down into the bias row
    set gbias_y [expr {$bias_y + 2.0}]
    set vrep_y [expr {$stack_y - 1.8}]
    foreach name {main peak1 peak2} {
        set x0 $x($name)
        lassign [dict get $info($name) gate] g0 g1
        lassign [dict get $info($name) ibias] i0 i1
        set gx [expr {$x0 + ($g0 + $g1) * 0.5}]
        set ix [expr {$x0 + ($i0 + $i1) * 0.5}]
        lassign [gate_feed [dict get $sizes $name.feed] $gx [expr {$stack_y - 3.0}]] fx ftop fbottom
        set gate_port [expr {$name eq "main" ? "g_m" : "g_p[string index $name end]"}]
        set ibias_port [expr {$name eq "main" ? "ibias_m" : "ibias_p[string index $name end]"}]
        pin $gate_port metal1 [expr {$x0 + $g0}] $ftop [expr {$x0 + $g1}] [expr {$stack_y + 0.5}]
        if {$name eq "main"} {
            pin $ibias_port metal1 [expr {$x0 + $i0}] [expr {$fbottom - 0.5}] [expr {$x0 + $i1}] [expr {$stack_y + 0.5}]
            rect metal1 [expr {$fx - 0.5}] [expr {$fbottom - 0.5}] [expr {$x0 + $i1}] [expr {$fbottom + 0.5}]
            stack_via $ix [expr {$stack_y - 1.0}]
            rect metal4 [expr {$ix - 0.5}] [expr {$stack_y - 1.5}] [expr {$ix + 0.5}] $bar1
            rect metal4 [expr {$ix - 0.5}] $bar0 $mx0 $bar1
            continue
        }
        pin $ibias_port metal1 [expr {$x0 + $i0}] [expr {$vrep_y - 0.5}] [expr {$x0 + $i1}] [expr {$stack_y + 0.5}]

        # Route the DAC's gbias and vrep up in met4
        # The gbias run turns onto met3 so that it can cross the vrep riser.
        set dac [expr {$name eq "peak1" ? "dac1" : "dac2"}]
        lassign [dict get $info($dac) gbias] b0 b1 b2 b3
        lassign [dict get $info($dac) vrep] vx vy
        if {$dac eq "dac1"} {
            set dx 0
            set dy $dac1_y
            set bx [expr {($b0 + $b2) * 0.5}]
        } else {
            set dx $dac2_width
            set dy 0
            set bx [expr {$dac2_width - ($b0 + $b2) * 0.5}]
            set vx [expr {-$vx}]
        }
        set vx [expr {$dx + $vx}]
        rect metal4 [expr {$bx - 0.5}] [expr {$dy + $b1}] [expr {$bx + 0.5}] [expr {$gbias_y + 0.5}]
        via via3 [expr {$bx - 0.2}] [expr {$gbias_y - 0.2}] [expr {$bx + 0.2}] [expr {$gbias_y + 0.2}]
        rect metal3 [expr {min($bx, $fx) - 0.5}] [expr {$gbias_y - 0.5}] [expr {max($bx, $fx) + 0.5}] [expr {$gbias_y + 0.5}]
        rect metal1 [expr {$fx - 0.5}] $gbias_y [expr {$fx + 0.5}] $fbottom
        stack_via $fx $gbias_y
        rect metal4 [expr {$vx - 0.5}] [expr {$dy + $vy - 0.5}] [expr {$vx + 0.5}] [expr {$vrep_y + 0.5}]
        rect metal4 [expr {min($vx, $ix) - 0.5}] [expr {$vrep_y - 0.5}] [expr {max($vx, $ix) + 0.5}] [expr {$vrep_y + 0.5}]
        stack_via $ix $vrep_y
    }

    # Label the drains, cascode gates and vss
    foreach name {main peak1 peak2} port {d_m d_p1 d_p2} {
        lassign [dict get $info($name) drain] d0 d1 d2 d3
        pin $port metal3 [expr {$x($name) + $d0}] [expr {$stack_y + $d1}] [expr {$x($name) + $d2}] [expr {$stack_y + $d3}]
    }
    set top 0
    foreach name {main peak1 peak2} {
        set top [expr {max($top, $stack_y + [dict get $info($name) height])}]
    }
    lassign [dict get $info(main) cas] c0 c1
    pin vcas_m metal1 [expr {$x(main) + $c0}] [expr {$stack_y + [dict get $info(main) height] - 0.5}] \
        [expr {$x(main) + $c1}] [expr {$stack_y + [dict get $info(main) height]}]
    foreach name {peak1 peak2} {
        lassign [dict get $info($name) cas] c0 c1
        rect metal1 [expr {$x($name) + $c0}] [expr {$stack_y + [dict get $info($name) height] - 0.5}] [expr {$x($name) + $c1}] [expr {$top + 1.5}]
        via via1 [expr {$x($name) + $c0 + 0.2}] [expr {$top + 0.7}] [expr {$x($name) + $c1 - 0.2}] [expr {$top + 1.3}]
        set cas($name) [list [expr {$x($name) + $c0}] [expr {$x($name) + $c1}]]
    }
    pin vcas_p metal2 [lindex $cas(peak2) 0] [expr {$top + 0.5}] [lindex $cas(peak1) 1] [expr {$top + 1.5}]
    pin vss metal3 0 $bus0 $width [expr {$bus0 + 2.0}]

    # Label the DAC inputs
    foreach dac {dac1 dac2} index {1 2} {
        lassign [dict get $info($dac) iref] r0 r1 ry
        if {$dac eq "dac1"} {
            pin idac1 metal1 $r0 [expr {$dac1_y + $ry + 1.0}] $r1 [expr {$dac1_y + $ry + 2.0}]
        } else {
            pin idac2 metal1 [expr {$dac2_width - $r1}] [expr {$ry + 1.0}] [expr {$dac2_width - $r0}] [expr {$ry + 2.0}]
        }
        set height [dict get $info($dac) height]
        foreach {bit place} [dict get $info($dac) bits] {
            set bx [lindex $place 0]
            if {$dac eq "dac1"} {
                pin trim1_$bit metal1 $bx [expr {$dac1_y + $height - 0.5}] [expr {$bx + 0.5}] [expr {$dac1_y + $height}]
            } else {
                pin trim2_$bit metal1 [expr {$dac2_width - $bx - 0.5}] [expr {$height - 0.5}] [expr {$dac2_width - $bx}] $height
            }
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
