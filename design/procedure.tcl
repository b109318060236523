#!/usr/bin/env tclsh
# Doherty design procedure

namespace eval procedure {
    variable pi 3.14159265358979
    variable k1 0.5
    variable k2 0.333

    # Product figures
    # The combiner is centred at 2.3 GHz, where the back-off efficiency at 2.2 GHz with the low MIM
    # corner (ff) and at 2.6 GHz with the high one (ss) are about equal. Moving the centre up costs
    # ff at 2.2 GHz more than it gives ss at 2.6 GHz.
    variable product [dict create \
        power_dbm 24.27 swing 2.35 load 50.0 \
        rating_hz 2.4e9 centre_hz 2.3e9 coil_q 15.0 \
        cap_spread 0.12 slow_swing 2.05]

    # MIM density of cap_mim_m3_1 (fF per um2 and per um of edge), fitted from
    # 10x10 and 30x30 um capacitors at tt (benches/mim.sp)
    variable mim_area_ff 2.0
    variable mim_edge_ff 0.151

    # Drain capacitance of nfet_g5v0d10v5 per um at a 3.3 V drain, tt (benches/density.sp)
    variable drain_ff_per_um 0.386

    # Drain capacitance that the drawn core and the wires between blocks add to each cell,
    # mostly finger-to-finger metal from drain to mid node, from the extracted core at tt
    # (benches/drain.sp, less the device's own estimate above)
    variable layout_drain_ff {main 125 peak1 245 peak2 369}

    # Cascode density in uA per um of nfet_01v8 against gate voltage at a 0.6 V drain,
    # tt (benches/density.sp): the main's cascode at 2.5 V, the peaks' at 1.9 V
    variable density_gate {0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5}
    variable density_main {3.27 14.3 37.7 69.1 102.7 134.0 157.6 172.9 183.3}
    variable density_peak {3.23 13.8 35.4 62.5 83.8 94.8 101.1 105.3 108.2}

    # Cells: gate swing and bias in V, onset back-off in dB (0 for the main),
    # current margin, upper-to-lower width ratio
    variable cells {
        main   {swing 0.70 bias 0.70 onset_db 0   margin 1.1 upper_ratio 1.875}
        peak1  {swing 0.90 bias 0.33 onset_db 9.5 margin 1.1 upper_ratio 1.5}
        peak2  {swing 0.75 bias 0.13 onset_db 3.5 margin 1.3 upper_ratio 0.5}
    }
    # Gate voltage at which a peaking cell is said to conduct (its replica's, tt)
    variable onset_gate 0.63
}

# Check that a value is a positive number
proc procedure::positive {name value} {
    if {![string is double -strict $value]} {
        error "$name must be a number, not '$value'"
    }
    if {$value <= 0} {
        error "$name must be positive, not $value"
    }
    return $value
}

# Closed forms of the three-way combiner, power in W
proc procedure::lines {power swing load} {
    variable k1
    variable k2
    set power [positive "power" $power]
    set swing [positive "swing" $swing]
    set load [positive "load" $load]
    set ropt [expr {$swing * $swing / (2.0 * $power / 3.0)}]
    set root [expr {sqrt($load * $ropt)}]
    return [dict create \
        ropt $ropt \
        z14 [expr {$root / $k2}] \
        z23 [expr {$ropt / ($k1 * (1.0 - $k2))}] \
        z34 [expr {$root / (1.0 - $k2)}] \
        delivered_w [expr {$swing * $swing / (2.0 * $ropt)}] \
        cell_load [expr {3.0 * $ropt}]]
}

# Convert dBm to W
proc procedure::watts {power_dbm} {
    if {![string is double -strict $power_dbm]} {
        error "power must be a number, not '$power_dbm'"
    }
    expr {1e-3 * pow(10.0, $power_dbm / 10.0)}
}

# Complex helpers, a number is {re im}
proc procedure::cadd {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}
proc procedure::csub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}
proc procedure::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc procedure::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}
proc procedure::cabs {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}

# Solve Y V = I by Gaussian elimination with partial pivoting
proc procedure::solve {matrix currents} {
    set n [llength $currents]
    for {set col 0} {$col < $n} {incr col} {
        set best $col
        for {set row [expr {$col + 1}]} {$row < $n} {incr row} {
            if {[cabs [lindex $matrix $row $col]] > [cabs [lindex $matrix $best $col]]} {
                set best $row
            }
        }
        if {$best != $col} {
            set swap [lindex $matrix $col]
            lset matrix $col [lindex $matrix $best]
            lset matrix $best $swap
            set swap [lindex $currents $col]
            lset currents $col [lindex $currents $best]
            lset currents $best $swap
        }
        set pivot [lindex $matrix $col $col]
        if {[cabs $pivot] == 0.0} {
            error "singular network"
        }
        for {set row [expr {$col + 1}]} {$row < $n} {incr row} {
            set factor [cdiv [lindex $matrix $row $col] $pivot]
            for {set k $col} {$k < $n} {incr k} {
                lset matrix $row $k [csub [lindex $matrix $row $k] [cmul $factor [lindex $matrix $col $k]]]
            }
            lset currents $row [csub [lindex $currents $row] [cmul $factor [lindex $currents $col]]]
        }
    }
    set voltages [lrepeat $n {0.0 0.0}]
    for {set row [expr {$n - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $currents $row]
        for {set k [expr {$row + 1}]} {$k < $n} {incr k} {
            set sum [csub $sum [cmul [lindex $matrix $row $k] [lindex $voltages $k]]]
        }
        lset voltages $row [cdiv $sum [lindex $matrix $row $row]]
    }
    return $voltages
}

# Lumped high-pass combiner: series C of each line, node coils with drain capacitance absorbed
proc procedure::lumped {lines centre_hz drain_f} {
    variable pi
    set w [expr {2.0 * $pi * $centre_hz}]
    set z14 [dict get $lines z14]
    set z23 [dict get $lines z23]
    set z34 [dict get $lines z34]
    lassign $drain_f cm c1 c2
    return [dict create \
        c14 [expr {1.0 / ($w * $z14)}] \
        c23 [expr {1.0 / ($w * $z23)}] \
        c34 [expr {1.0 / ($w * $z34)}] \
        l1 [expr {1.0 / ($w * (1.0 / $z14 + $w * $cm))}] \
        l2 [expr {1.0 / ($w * (1.0 / $z23 + $w * $c1))}] \
        l3 [expr {1.0 / ($w * (1.0 / $z23 + 1.0 / $z34 + $w * $c2))}] \
        l4 [expr {1.0 / ($w * (1.0 / $z14 + 1.0 / $z34))}]]
}

# Node voltages for drain currents into nodes 1 to 3, node 4 loaded by RL
proc procedure::network {parts drain_f load frequency coil_q rating_hz cap_scale currents} {
    variable pi
    set s [expr {2.0 * $pi * $frequency}]
    set matrix [lrepeat 4 [lrepeat 4 {0.0 0.0}]]
    set index 0
    foreach coil {l1 l2 l3 l4} {
        set inductance [dict get $parts $coil]
        set resistance [expr {2.0 * $pi * $rating_hz * $inductance / $coil_q}]
        set admittance [cdiv {1.0 0.0} [list $resistance [expr {$s * $inductance}]]]
        lset matrix $index $index [cadd [lindex $matrix $index $index] $admittance]
        incr index
    }
    set index 0
    foreach capacitance $drain_f {
        lset matrix $index $index [cadd [lindex $matrix $index $index] [list 0.0 [expr {$s * $capacitance}]]]
        incr index
    }
    lset matrix 3 3 [cadd [lindex $matrix 3 3] [list [expr {1.0 / $load}] 0.0]]
    foreach {a b name} {0 3 c14 1 2 c23 2 3 c34} {
        set y [list 0.0 [expr {$s * $cap_scale * [dict get $parts $name]}]]
        lset matrix $a $a [cadd [lindex $matrix $a $a] $y]
        lset matrix $b $b [cadd [lindex $matrix $b $b] $y]
        lset matrix $a $b [csub [lindex $matrix $a $b] $y]
        lset matrix $b $a [csub [lindex $matrix $b $a] $y]
    }
    return [solve $matrix [concat $currents {{0.0 0.0}}]]
}

# Power into the load and from the cells, and each cell's load, at one drive
proc procedure::operate {parts drain_f load frequency coil_q rating_hz cap_scale currents} {
    set voltages [network $parts $drain_f $load $frequency $coil_q $rating_hz $cap_scale $currents]
    set output [expr {pow([cabs [lindex $voltages 3]], 2) / (2.0 * $load)}]
    set delivered 0.0
    set loads {}
    foreach voltage [lrange $voltages 0 2] current $currents {
        set delivered [expr {$delivered + 0.5 * [lindex [cmul $voltage [list [lindex $current 0] [expr {-[lindex $current 1]}]]] 0]}]
        if {[cabs $current] > 0} {
            lappend loads [cdiv $voltage $current]
        } else {
            lappend loads {}
        }
    }
    return [dict create output $output delivered $delivered loads $loads voltages $voltages]
}

# Peak drive: peak-1 lagging by 90 deg, and each current scaled until its drain swings fully
# Equal currents would leave two drains short of the swing while the third limits.
proc procedure::peak {parts drain_f load frequency coil_q rating_hz cap_scale swing} {
    set currents {{0.01 0.0} {0.0 -0.01} {0.01 0.0}}
    for {set pass 0} {$pass < 400} {incr pass} {
        set result [operate $parts $drain_f $load $frequency $coil_q $rating_hz $cap_scale $currents]
        set worst 0.0
        set next {}
        foreach current $currents voltage [lrange [dict get $result voltages] 0 2] {
            set ratio [expr {$swing / [cabs $voltage]}]
            set worst [expr {max($worst, abs($ratio - 1.0))}]

            # Take half the step in decibels, which keeps the three from overshooting together
            set step [expr {sqrt($ratio)}]
            lappend next [list [expr {$step * [lindex $current 0]}] [expr {$step * [lindex $current 1]}]]
        }
        if {$worst < 1e-6} {
            return $result
        }
        set currents $next
    }
    error [format "no drive brings every drain to %.3g V at %.3g GHz" $swing [expr {$frequency / 1e9}]]
}

# Main cell alone, as below peak-1's onset
proc procedure::backoff {parts drain_f load frequency coil_q rating_hz cap_scale} {
    operate $parts $drain_f $load $frequency $coil_q $rating_hz $cap_scale {{0.001 0.0} {0.0 0.0} {0.0 0.0}}
}

# Interpolate a density table
proc procedure::density {gates values gate} {
    if {$gate <= [lindex $gates 0]} {
        return [lindex $values 0]
    }
    for {set i 1} {$i < [llength $gates]} {incr i} {
        set upper [lindex $gates $i]
        if {$gate <= $upper} {
            set lower [lindex $gates [expr {$i - 1}]]
            set fraction [expr {($gate - $lower) / ($upper - $lower)}]
            set a [lindex $values [expr {$i - 1}]]
            set b [lindex $values $i]
            return [expr {$a + $fraction * ($b - $a)}]
        }
    }
    return [lindex $values end]
}

# Size one cell from its fundamental current at peak
proc procedure::size_cell {name settings fundamental} {
    variable pi
    variable density_gate
    variable density_main
    variable density_peak
    variable onset_gate
    dict with settings {}
    if {$onset_db == 0} {
        set peak_current [expr {2.0 * $fundamental * $margin}]
        set crest [expr {$bias + $swing}]
        set table $density_main
        set share 0.5
    } else {
        set ratio [expr {pow(10.0, -$onset_db / 20.0)}]
        set half [expr {acos($ratio)}]
        set angle [expr {2.0 * $half}]
        set share [expr {($angle - sin($angle)) / (2.0 * $pi * (1.0 - cos($half)))}]
        set peak_current [expr {$margin * $fundamental / $share}]
        set crest [expr {$onset_gate + (1.0 - $ratio) * $swing}]
        set table $density_peak
    }
    set lower [expr {$peak_current / (1e-6 * [density $density_gate $table $crest])}]
    set lower [expr {10 * round($lower / 10.0)}]
    set upper [expr {10 * round($upper_ratio * $lower / 10.0)}]
    return [dict create lower_um $lower upper_um $upper crest_v $crest \
        peak_ma [expr {1e3 * $peak_current}] share $share]
}

# Side of a square MIM for a capacitance
proc procedure::mim_side {capacitance} {
    variable mim_area_ff
    variable mim_edge_ff
    set c [expr {$capacitance * 1e15}]
    set side [expr {(-4.0 * $mim_edge_ff + sqrt(16.0 * $mim_edge_ff ** 2 + 4.0 * $mim_area_ff * $c)) / (2.0 * $mim_area_ff)}]
    return [expr {round($side * 100.0) / 100.0}]
}

proc procedure::dbm {watts} {
    expr {10.0 * log10($watts / 1e-3)}
}

# Full design run
proc procedure::design {settings} {
    variable cells
    variable drain_ff_per_um
    variable layout_drain_ff
    dict with settings {}
    set lines [lines [watts $power_dbm] $swing $load]
    set fundamental [expr {$swing / [dict get $lines cell_load]}]

    set sizes {}
    set drain_f {}
    foreach {name cell} $cells {
        set size [size_cell $name $cell $fundamental]
        dict set sizes $name $size
        lappend drain_f [expr {([dict get $size upper_um] * $drain_ff_per_um + [dict get $layout_drain_ff $name]) * 1e-15}]
    }
    set parts [lumped $lines $centre_hz $drain_f]

    set corners {}
    foreach {corner scale} [list low [expr {1.0 - $cap_spread}] nominal 1.0 high [expr {1.0 + $cap_spread}]] {
        set full [peak $parts $drain_f $load $rating_hz $coil_q $rating_hz $scale $swing]
        set slow [peak $parts $drain_f $load $rating_hz $coil_q $rating_hz $scale $slow_swing]
        set back [backoff $parts $drain_f $load $rating_hz $coil_q $rating_hz $scale]
        dict set corners $corner [dict create \
            psat_dbm [dbm [dict get $full output]] \
            psat_slow_dbm [dbm [dict get $slow output]] \
            loads [dict get $full loads] \
            efficiency_peak [expr {[dict get $full output] / [dict get $full delivered]}] \
            efficiency_backoff [expr {[dict get $back output] / [dict get $back delivered]}]]
    }

    set band {}
    foreach frequency {2.2e9 2.3e9 2.4e9 2.5e9 2.6e9} {
        set back [backoff $parts $drain_f $load $frequency $coil_q $rating_hz 1.0]
        dict set band $frequency [dict create psat_dbm none efficiency_peak none \
            efficiency_backoff [expr {[dict get $back output] / [dict get $back delivered]}]]

        # Take the back-off efficiency at both capacitor corners, which shift the band each way
        foreach {corner scale} [list low [expr {1.0 - $cap_spread}] high [expr {1.0 + $cap_spread}]] {
            set back [backoff $parts $drain_f $load $frequency $coil_q $rating_hz $scale]
            dict set band $frequency efficiency_backoff_$corner [expr {[dict get $back output] / [dict get $back delivered]}]
        }

        # Far off centre the fixed phases can leave a drain that no current brings to the swing
        if {[catch {peak $parts $drain_f $load $frequency $coil_q $rating_hz 1.0 $swing} full]} {
            dict set band $frequency reason $full
            continue
        }
        dict set band $frequency psat_dbm [dbm [dict get $full output]]
        dict set band $frequency efficiency_peak [expr {[dict get $full output] / [dict get $full delivered]}]
    }
    return [dict create lines $lines sizes $sizes drain_f $drain_f parts $parts corners $corners band $band]
}

# Print the design
proc procedure::report {settings result} {
    set lines [dict get $result lines]
    puts [format "ropt_ohm = %.4g" [dict get $lines ropt]]
    puts [format "z14_ohm = %.4g" [dict get $lines z14]]
    puts [format "z23_ohm = %.4g" [dict get $lines z23]]
    puts [format "z34_ohm = %.4g" [dict get $lines z34]]
    puts [format "delivered_dbm = %.4g" [dbm [dict get $lines delivered_w]]]
    puts [format "cell_load_ohm = %.4g" [dict get $lines cell_load]]
    if {![dict exists $result parts]} {
        return
    }

    puts "\n# cells (lower nfet_01v8 and upper g5v0d10v5 widths in um)"
    dict for {name size} [dict get $result sizes] {
        puts [format "%s_lower_um = %d" $name [dict get $size lower_um]]
        puts [format "%s_upper_um = %d" $name [dict get $size upper_um]]
        puts [format "%s_peak_ma = %.3g" $name [dict get $size peak_ma]]
    }

    puts "\n# combiner at [expr {[dict get $settings centre_hz] / 1e9}] GHz"
    dict for {name value} [dict get $result parts] {
        if {[string match c* $name]} {
            puts [format "%s_pf = %.4g" $name [expr {$value * 1e12}]]
            puts [format "%s_side_um = %.2f" $name [mim_side $value]]
        } else {
            puts [format "%s_nh = %.4g" $name [expr {$value * 1e9}]]
        }
    }

    puts "\n# lossy network at 2.4 GHz, capacitors at their corners"
    dict for {corner figures} [dict get $result corners] {
        puts [format "psat_%s_dbm = %.4g" $corner [dict get $figures psat_dbm]]
        puts [format "psat_%s_slow_dbm = %.4g" $corner [dict get $figures psat_slow_dbm]]
        puts [format "efficiency_peak_%s_pct = %.3g" $corner [expr {100 * [dict get $figures efficiency_peak]}]]
        puts [format "efficiency_backoff_%s_pct = %.3g" $corner [expr {100 * [dict get $figures efficiency_backoff]}]]
        foreach cell {main peak1 peak2} z [dict get $figures loads] {
            puts [format "load_%s_%s_ohm = %.3g%+.3gj" $corner $cell [lindex $z 0] [lindex $z 1]]
        }
    }

    puts "\n# band, nominal capacitors, and back-off at both capacitor corners"
    dict for {frequency figures} [dict get $result band] {
        set ghz [string map {. p} [format %.1f [expr {$frequency / 1e9}]]]
        if {[dict exists $figures reason]} {
            puts "# $ghz GHz: [dict get $figures reason]"
            puts "efficiency_peak_${ghz}_pct = none"
        } else {
            puts [format "efficiency_peak_%s_pct = %.3g" $ghz [expr {100 * [dict get $figures efficiency_peak]}]]
        }
        puts [format "efficiency_backoff_%s_pct = %.3g" $ghz [expr {100 * [dict get $figures efficiency_backoff]}]]
        foreach corner {low high} {
            puts [format "efficiency_backoff_%s_%s_pct = %.3g" $corner $ghz [expr {100 * [dict get $figures efficiency_backoff_$corner]}]]
        }
        if {[dict exists $figures reason]} {
            puts "psat_${ghz}_dbm = none"
        } else {
            puts [format "psat_%s_dbm = %.4g" $ghz [dict get $figures psat_dbm]]
        }
    }
}

# Read options, run the procedure, print
proc procedure::main {argv} {
    variable product
    set settings $product
    set lines_only 0
    if {[lindex $argv 0] eq "--lines-only"} {
        set lines_only 1
        set argv [lrange $argv 1 end]
    }
    if {[llength $argv] % 2} {
        error "each option needs a value: $argv"
    }
    foreach {option value} $argv {
        switch -- $option {
            --power-dbm { dict set settings power_dbm $value }
            --power-mw { dict set settings power_dbm [expr {10.0 * log10([positive "power" $value])}] }
            --swing { dict set settings swing $value }
            --load { dict set settings load $value }
            default { error "unknown option '$option'" }
        }
    }
    dict with settings {}
    if {$lines_only} {
        report $settings [dict create lines [lines [watts $power_dbm] $swing $load]]
    } else {
        report $settings [design $settings]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {procedure::main $argv} message]} {
        puts stderr "procedure: $message"
        exit 1
    }
}
