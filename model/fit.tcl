# Cell model fitter

package require math::optimize
source [file join [file dirname [file dirname [file normalize [info script]]]] benches devices.tcl]

namespace eval fit {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Cells of the drawn core: instance, gate port and drain port
    variable cells {
        main {instance xmain gate g_m drain d_m}
        peak1 {instance xpeak1 gate g_p1 drain d_p1}
        peak2 {instance xpeak2 gate g_p2 drain d_p2}
    }

    # DC grid, dense between threshold and 1.2 V and below the knee
    variable gates {-1.4 -0.9 -0.4 0.0 0.25 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85
        0.9 0.95 1.0 1.05 1.1 1.15 1.2 1.35 1.5 1.65 1.8}
    variable drains {0.0 0.05 0.1 0.2 0.3 0.45 0.6 0.8 1.0 1.4 2.0 3.0 4.2 5.6 7.5}

    # Small-signal grid at 2.4 GHz, with each cell's rest point added, and the groups of
    # cells that are excited together
    variable frequency 2.4e9
    variable ac_gates {-1.0 -0.5 0.0 0.3 0.5 0.65 0.8 1.0 1.3}
    variable ac_drains {0.3 0.7 1.1 1.5 2.2 5.0 7.0}
    variable groups {{main peak1} {peak2}}

    # Gate voltages of the delay sweep, and the current below which the delay stops growing
    variable delay_gates {0.0 0.65 0.7 0.75 0.8 0.9 1.0 1.1 1.2}
    variable delay_current 1e-4

    # Frequencies of the loss fit, its middle one the carrier
    variable loss_frequencies {2.2e9 2.4e9 2.6e9}

    # Current error floor of the weighting
    variable floor 0.5e-3
}

proc fit::say {text} {
    puts stderr "fit: $text"
}

# Read the run's settings from the environment
proc fit::settings {} {
    global env
    set result {}
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP SIGNOFF_VDD SIGNOFF_VDIG} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
        dict set result [string tolower [string range $name 8 end]] $env($name)
    }
    foreach name {temp vdd vdig} {
        if {![string is double -strict [dict get $result $name]]} {
            error "SIGNOFF_[string toupper $name] is not a number: '[dict get $result $name]'"
        }
    }
    return $result
}

# Write a deck and run ngspice on it, failing on any error
# The standard error goes to a file of its own, because ngspice's notes there would
# otherwise break the printed lines of the log.
proc fit::simulate {directory name lines} {
    set deck [file join $directory $name.sp]
    set log [file join $directory $name.log]
    set notes [file join $directory $name.err]
    set handle [open $deck w]
    puts $handle [join $lines \n]
    close $handle
    set started [clock milliseconds]
    if {[catch {exec ngspice -b $deck > $log 2> $notes}]} {
        error "ngspice failed on $name: see $log"
    }
    set text ""
    foreach path [list $log $notes] {
        set handle [open $path r]
        append text [read $handle] \n
        close $handle
    }
    if {[regexp -line {^.*(Error|error:|Simulation interrupted|no simulations run|aborted|iteration limit reached).*$} $text line]} {
        error "ngspice reported an error on $name: [string trim $line] (see $log)"
    }
    say [format "%s took %.1f s" $name [expr {([clock milliseconds] - $started) / 1000.0}]]
    return $text
}

# Read "name = number" lines from a log
proc fit::values {text names source} {
    set found {}
    foreach {whole name value} [regexp -all -inline -line {^\s*(\w+)\s*=\s*(\S+)\s*$} $text] {
        dict set found [string tolower $name] $value
    }
    set result {}
    foreach name $names {
        if {![dict exists $found $name]} {
            error "$source lacks $name"
        }
        set value [dict get $found $name]
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "$source gives $name = '$value', not a number"
        }
        dict set result $name $value
    }
    return $result
}

# Lines that place bias_gen and the core as the drain bench does, codes 8
proc fit::fixture {settings core} {
    set lines [list ".include [dict get $settings header]" ".include [dict get $settings netlist]"]
    if {[dict exists $settings includes]} {
        foreach path [dict get $settings includes] {
            lappend lines ".include $path"
        }
    }
    lappend lines "xbias vdd 0 ibias_m ibias_p1 ibias_p2 idac1 idac2 idrv vcas_d vcas_m vcas_p bias_gen"
    lappend lines "xmirror idrv idrv 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1"
    lappend lines "xcore g_m g_p1 g_p2 d_m d_p1 d_p2 vcas_m vcas_p ibias_m ibias_p1 ibias_p2 idac1 idac2"
    lappend lines "+ hi 0 0 0 hi 0 0 0 vdd 0 $core"
    lappend lines "vhi hi 0 [dict get $settings vdig]" "vbias vdd 0 [dict get $settings vdd]"
    return $lines
}

# Rest point of the core: gates on their feeds, drains at the supply
proc fit::rest {directory settings {core kowhai_core}} {
    variable cells
    set lines [list "rest: operating point of the core at rest, codes 8"]
    set lines [concat $lines [fixture $settings $core]]
    set names {}
    foreach {cell info} $cells {
        lappend lines "vrest_[dict get $info drain] [dict get $info drain] 0 [dict get $settings vdd]"
    }
    lappend lines ".control" "set num_threads=1" "op"
    foreach node {g_m g_p1 g_p2 vcas_m vcas_p ibias_m ibias_p1 ibias_p2 idac1 idac2} {
        lappend lines "echo \"$node = \$&v($node)\""
        lappend names $node
    }
    lappend lines ".endc" ".end"
    set result [values [simulate $directory rest_$core $lines] $names "the rest point of $core"]
    foreach node {vcas_m vcas_p} {
        if {[dict get $result $node] < 1.0} {
            error "$node is [dict get $result $node] V at rest, so bias_gen did not start"
        }
    }
    return $result
}

# Piecewise-linear map from a sweep index to a list of voltages
proc fit::index_map {node values} {
    set points {}
    set index 0
    foreach value $values {
        lappend points $index $value
        incr index
    }
    return "pwl(v($node), [join $points {, }])"
}

# Lines that hold every bias port of the core at its rest voltage, in place of bias_gen
# Hold them, because the loops of bias_gen and the replicas otherwise need gmin stepping at
# every point of a DC sweep, which slows it tenfold. No DC current flows into the cascode
# gates, so the cells see the cascode voltages that bias_gen gives at this corner.
proc fit::held_bias {settings rest core} {
    set lines [list ".include [dict get $settings header]" ".include [dict get $settings netlist]"]
    lappend lines "xcore g_m g_p1 g_p2 d_m d_p1 d_p2 vcas_m vcas_p ibias_m ibias_p1 ibias_p2 idac1 idac2"
    lappend lines "+ hi 0 0 0 hi 0 0 0 vdd 0 $core"
    lappend lines "vhi hi 0 [dict get $settings vdig]" "vbias vdd 0 [dict get $settings vdd]"
    foreach node {vcas_m vcas_p ibias_m ibias_p1 ibias_p2 idac1 idac2} {
        lappend lines "vhold_$node $node 0 [dict get $rest $node]"
    }
    return $lines
}

# DC sweep of the three cells, each port on its own source; writes and reads the table
proc fit::dc_sweep {directory settings rest {core kowhai_core}} {
    variable cells
    variable gates
    variable drains
    set lines [list "dc: drain current of each cell against gate and drain"]
    set lines [concat $lines [held_bias $settings $rest $core]]
    lappend lines "vgate_index gate_index 0 0" "vdrain_index drain_index 0 0"
    set saved {}
    foreach {cell info} $cells {
        set gate [dict get $info gate]
        set drain [dict get $info drain]
        lappend lines "bgate_$cell $gate 0 v = [index_map gate_index $gates]"
        lappend lines "bdrain_$cell drain_$cell 0 v = [index_map drain_index $drains]"
        lappend lines "vsense_$cell drain_$cell $drain 0"
        lappend saved "i(vsense_$cell)"
    }
    set table [file join $directory dc_$core.txt]
    lappend lines ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames"
    lappend lines "dc vgate_index 0 [expr {[llength $gates] - 1}] 1 vdrain_index 0 [expr {[llength $drains] - 1}] 1"
    lappend lines "wrdata $table v(g_m) v(drain_main) [join $saved]"
    lappend lines ".endc" ".end"
    simulate $directory dc_$core $lines
    set result [read_table $table]
    set expected [expr {[llength $gates] * [llength $drains]}]
    if {[llength [dict get $result main]] != $expected} {
        error "table $table has [llength [dict get $result main]] rows, expected $expected"
    }
    return $result
}

# Read a DC table: gate, drain and the three cells' currents a row
# Returns a dict of cell -> list of {gate drain current}.
proc fit::read_table {path} {
    variable cells
    if {![file exists $path]} {
        error "table $path is missing"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set expected [list v-sweep v(g_m) v(drain_main)]
    foreach {cell info} $cells {
        lappend expected i(vsense_$cell)
    }
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne $expected} {
        error "table $path has header '[join $header]', expected '[join $expected]'"
    }
    set result {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $expected]} {
            error "table $path line $number has [llength $fields] fields, expected [llength $expected]"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [string match -nocase *nan* $field] || [string match -nocase *inf* $field]} {
                error "table $path line $number has a value that is not a number: '$field'"
            }
        }
        set column 3
        foreach {cell info} $cells {
            dict lappend result $cell [list [lindex $fields 1] [lindex $fields 2] [lindex $fields $column]]
            incr column
        }
    }
    if {$number < 20} {
        error "table $path has [expr {$number - 1}] rows, too few to fit"
    }
    return $result
}

# Small-signal capacitances of every cell at a list of bias points, 2.4 GHz
# points: cell -> list of {gate drain}. Cells that share no cascode line are excited
# together; peak-1 and peak-2 share vcas_p, whose ripple moves each other's drain
# capacitance by 4%, so they are excited in turn. With ports "gate", only the gates are
# excited and the drain columns are left at zero.
# Returns cell -> list of {gate drain cgg cgd cdd} in farads.
proc fit::ac_sweep {directory settings points {core kowhai_core} {loader {}} {ports {gate drain}}} {
    variable cells
    variable frequency
    variable groups
    set lines [list "ac: gate and drain capacitance of each cell at 2.4 GHz"]
    set lines [concat $lines [fixture $settings $core]]
    foreach {cell info} $cells {
        lappend lines "vgate_$cell [dict get $info gate] 0 dc 0 ac 0"
        lappend lines "vdrain_$cell [dict get $info drain] 0 dc 0 ac 0"
    }
    lappend lines ".control" {*}$loader "set num_threads=1"
    set count [llength [dict get $points main]]
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set names {}
    for {set k 0} {$k < $count} {incr k} {
        foreach {cell info} $cells {
            lassign [lindex [dict get $points $cell] $k] gate drain
            lappend lines "alter vgate_$cell dc = $gate" "alter vdrain_$cell dc = $drain"
        }
        foreach excited $ports {
            foreach group $groups {
                foreach cell $group {
                    lappend lines "alter v${excited}_$cell ac = 1"
                }
                lappend lines "ac lin 1 $frequency $frequency"
                foreach cell $group {
                    if {$excited eq "gate"} {
                        lappend lines "let cgg = imag(-i(vgate_$cell))/$omega" "echo \"${cell}_${k}_cgg = \$&cgg\""
                        lappend names ${cell}_${k}_cgg
                    } else {
                        lappend lines "let cdd = imag(-i(vdrain_$cell))/$omega" "let cgd = -imag(-i(vgate_$cell))/$omega"
                        lappend lines "echo \"${cell}_${k}_cdd = \$&cdd\"" "echo \"${cell}_${k}_cgd = \$&cgd\""
                        lappend names ${cell}_${k}_cdd ${cell}_${k}_cgd
                    }
                    lappend lines "alter v${excited}_$cell ac = 0"
                }
            }
        }
    }
    lappend lines ".endc" ".end"
    set values [values [simulate $directory ac_$core $lines] [string tolower $names] "the AC sweep of $core"]
    set result {}
    foreach {cell info} $cells {
        set k 0
        foreach point [dict get $points $cell] {
            lassign $point gate drain
            set row [list $gate $drain [dict get $values ${cell}_${k}_cgg]]
            foreach name {cgd cdd} {
                lappend row [expr {"drain" in $ports ? [dict get $values ${cell}_${k}_$name] : 0.0}]
            }
            dict lappend result $cell $row
            incr k
        }
    }
    return $result
}

# Fitted parameters of the drain current, each with its transform for the search, its
# starting value and its first step. A "log" parameter is searched as its logarithm so that
# it stays positive, a "square" one as its root so that it can reach zero, "excess" is
# p - 1 squared and "fraction" keeps a grading exponent between 0 and 0.95.
namespace eval fit {
    variable current_parameters {
        vth    {linear 0.6 0.05}
        n      {log 1.5 0.1}
        beta   {log 1.0 0.3}
        theta  {square 0.0 0.2}
        sigma  {square 0.05 0.05}
        vsh    {log 1.0 0.2}
        imax   {log 0.1 0.2}
        p      {excess 2.0 0.2}
        vknee  {log 0.6 0.2}
        lambda {square 0.02 0.03}
        alpha  {square 1e-5 0.003}
        kii    {square 1.0 0.2}
        vii    {log 0.5 0.2}
    }
}

# Thermal voltage at a temperature in Celsius
proc fit::thermal {temp} {
    expr {1.380649e-23 * ($temp + 273.15) / 1.602176634e-19}
}

# Drain current of the model at one point, the equations of model/kowhai_cell.va
proc fit::current {parameters ut gate drain} {
    lindex [currents $parameters $ut [list $drain [list $gate 0.0 1.0]]] 0
}

# Drain currents of the model over points grouped by drain voltage,
# {drain {gate measured weight ...} ...}. Returns the currents and, as a second element,
# the sum of squared weighted errors.
proc fit::currents {parameters ut groups} {
    dict with parameters {}
    set slope [expr {2.0 * $n * $ut}]
    set inverse [expr {1.0 / $p}]
    set sum 0.0
    set result {}
    foreach {drain rows} $groups {
        set ratio [expr {$drain / $vsh}]
        set vx [expr {$drain / sqrt(sqrt(1.0 + $ratio * $ratio * $ratio * $ratio))}]
        set shift [expr {$sigma * $vx - $vth}]
        set reverse [expr {$n * $vx / $slope}]
        set iu [expr {abs($imax * tanh($drain / $vknee))}]
        set limit [expr {pow($iu, $p) + 1e-60}]
        set linear [expr {1.0 + $lambda * $drain}]
        set avalanche [expr {$alpha * exp($drain / $vii)}]
        foreach {gate measured weight} $rows {
            set a [expr {($gate + $shift) / $slope}]
            set b [expr {$a - $reverse}]
            set vf [expr {$slope * ($a > 0 ? $a + log(1.0 + exp(-$a)) : log(1.0 + exp($a)))}]
            set vr [expr {$slope * ($b > 0 ? $b + log(1.0 + exp(-$b)) : log(1.0 + exp($b)))}]
            set ich [expr {$beta * ($vf * $vf - $vr * $vr) / (1.0 + $theta * $vf)}]
            set ic [expr {$ich * $iu / pow(pow(abs($ich), $p) + $limit, $inverse)}]
            set current [expr {$ic * ($linear + $avalanche * (1.0 + $kii * $ic / $imax))}]
            lappend result $current
            set sum [expr {$sum + (($current - $measured) / $weight) ** 2}]
        }
    }
    return [list $result $sum]
}

# Map between a parameter and the coordinate that the search moves
proc fit::to_search {kind value} {
    switch $kind {
        linear {return $value}
        log {return [expr {log($value)}]}
        square {return [expr {sqrt(abs($value))}]}
        excess {return [expr {sqrt(abs($value - 1.0))}]}
        fraction {return [expr {-log(0.95 / $value - 1.0)}]}
    }
}

proc fit::from_search {kind value} {
    switch $kind {
        linear {return $value}
        log {return [expr {exp($value)}]}
        square {return [expr {$value * $value}]}
        excess {return [expr {1.0 + $value * $value}]}
        fraction {return [expr {0.95 / (1.0 + exp(-$value))}]}
    }
}

# Objective of the search: mean squared weighted error, or a large value where it fails
proc fit::objective {free kinds parameters ut points count args} {
    foreach name $free kind $kinds value $args {
        dict set parameters $name [from_search $kind $value]
    }
    if {[catch {lindex [currents $parameters $ut $points] 1} sum] || ![string is double -strict $sum]
        || $sum != $sum || $sum > 1e300} {
        return 1e300
    }
    return [expr {$sum / $count}]
}

# Search some parameters with Nelder-Mead over a fixed count of iterations
proc fit::search {parameters free ut points iterations} {
    variable current_parameters
    set kinds {}
    set start {}
    set scale {}
    foreach name $free {
        lassign [dict get $current_parameters $name] kind initial step
        lappend kinds $kind
        lappend start [to_search $kind [dict get $parameters $name]]
        lappend scale $step
    }
    set count [count $points]
    # The count of iterations ends the search; the tolerance is too small to end it first.
    set result [math::optimize::nelderMead [list fit::objective $free $kinds $parameters $ut $points $count] \
        $start -scale $scale -maxiter [expr {2 * $iterations}] -ftol 1e-14]
    foreach name $free kind $kinds value [dict get $result x] {
        dict set parameters $name [from_search $kind $value]
    }
    return $parameters
}

# Points of one cell's table within limits, grouped by drain voltage for fit::currents
proc fit::select {table {gate_low -10} {gate_high 10} {drain_low -10} {drain_high 100}} {
    variable floor
    set groups {}
    foreach row $table {
        lassign $row gate drain measured
        if {$gate >= $gate_low - 1e-9 && $gate <= $gate_high + 1e-9 && $drain >= $drain_low - 1e-9 && $drain <= $drain_high + 1e-9} {
            dict lappend groups $drain $gate $measured [expr {max(abs($measured), $floor)}]
        }
    }
    return $groups
}

# Count of points in groups
proc fit::count {groups} {
    set total 0
    foreach {drain rows} $groups {
        incr total [expr {[llength $rows] / 3}]
    }
    return $total
}

# Weighted RMS error of a parameter set over a table, in percent
proc fit::error_pct {parameters ut table} {
    set groups [select $table]
    set sum [lindex [currents $parameters $ut $groups] 1]
    expr {100.0 * sqrt($sum / [count $groups])}
}

# Fit the drain current of one cell to its table, in stages from fixed starting values
# width is the lower device's width in um, which scales the starting beta and imax. theta
# stays at zero: the cascode limit bends the curve at high drive, and a free theta lets beta
# wander by 40% between cells whose lower devices differ by 5% per um.
proc fit::fit_current {table temp width {label cell}} {
    variable current_parameters
    set ut [thermal $temp]
    set parameters {}
    foreach {name info} $current_parameters {
        dict set parameters $name [lindex $info 1]
    }
    dict set parameters beta [expr {[dict get $parameters beta] * $width / 1000.0}]
    dict set parameters imax [expr {[dict get $parameters imax] * $width / 1000.0}]
    set stages {
        {vth n beta} {0.3 0.85 2.9 3.1} 300
        {vth n beta imax p} {0.3 10 2.9 3.1} 400
        {vth n beta imax p lambda} {0.3 10 1.9 4.3} 400
        {vth n beta imax p lambda sigma vsh vknee} {0.3 10 -1 4.3} 1000
        {alpha kii vii} {0.3 10 2.9 100} 500
        {vth n beta sigma vsh imax p vknee lambda alpha kii vii} {-10 10 -1 100} 600
        {vth n beta sigma vsh imax p vknee lambda alpha kii vii} {-10 10 -1 100} 600
        {vth n beta sigma vsh imax p vknee lambda alpha kii vii} {-10 10 -1 100} 600
        {lambda alpha kii vii} {-10 10 1.9 100} 600
        {vth n beta sigma vsh imax p vknee} {-10 10 -1 100} 400
    }
    set index 0
    foreach {free limits iterations} $stages {
        incr index
        set points [select $table {*}$limits]
        set parameters [search $parameters $free $ut $points $iterations]
        say [format "%s: stage %d of the current fit, %.2f%% on %d points" $label $index \
            [expr {100.0 * sqrt([lindex [currents $parameters $ut $points] 1] / [count $points])}] [count $points]]
    }
    foreach {name value} $parameters {
        if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
            error "$label: the current fit gives $name = $value"
        }
    }
    return $parameters
}

# Fitted parameters of the charges, each as in fit::current_parameters
namespace eval fit {
    variable gate_parameters {
        cg0 {log 1.0 0.2}
        dcg {square 0.5 0.1}
        vs  {log 0.1 0.2}
        dca {square 0.3 0.1}
        vfb {linear -0.5 0.1}
        va  {log 0.3 0.2}
        dcf {square 0.3 0.1}
        vgf {linear 1.0 0.1}
        vwf {log 0.15 0.2}
    }
    variable drain_parameters {
        cd0 {log 0.5 0.2}
        vj  {log 0.5 0.2}
        m   {fraction 0.3 0.3}
        dcd {square 1.0 0.2}
        vdk {linear 1.2 0.1}
        vdw {log 0.2 0.2}
    }
}

proc fit::sigmoid {x} {
    expr {$x > 0 ? 1.0 / (1.0 + exp(-$x)) : exp($x) / (1.0 + exp($x))}
}

# Gate capacitance of the model at a gate voltage, drain held
proc fit::gate_capacitance {parameters vth gate} {
    dict with parameters {}
    expr {$cg0 + $dcg * [sigmoid [expr {($gate - $vth) / $vs}]] + $dca * [sigmoid [expr {($vfb - $gate) / $va}]]
        - $dcf * [sigmoid [expr {($gate - $vgf) / $vwf}]] + $cgd}
}

# Drain capacitance of the model at a drain voltage, gate held
proc fit::drain_capacitance {parameters drain} {
    dict with parameters {}
    set low [expr {-0.5 * $vj}]
    set junction [expr {$cd0 * pow(1.0 + max($drain, $low) / $vj, -$m)}]
    expr {$junction + $dcd * [sigmoid [expr {($vdk - $drain) / $vdw}]] + $cgd}
}

# Objective of a charge search: mean squared relative error of the capacitance
proc fit::charge_objective {which free kinds parameters vth points args} {
    foreach name $free kind $kinds value $args {
        dict set parameters $name [from_search $kind $value]
    }

    # keep every transition at least 50 mV wide, or the charge becomes a step that ngspice cannot follow
    foreach name {vs va vwf vdw} {
        if {[dict exists $parameters $name] && [dict get $parameters $name] < 0.05} {
            return 1e6
        }
    }
    set sum 0.0
    foreach {voltage measured} $points {
        if {$which eq "gate"} {
            set model [gate_capacitance $parameters $vth $voltage]
        } else {
            set model [drain_capacitance $parameters $voltage]
        }
        set sum [expr {$sum + (($model - $measured) / $measured) ** 2}]
    }
    expr {$sum / ([llength $points] / 2)}
}

# Fit the gate and drain charges of one cell to its capacitances, in pF internally
# gate_points and drain_points are {voltage capacitance ...} in farads, rest is the rest
# point {gate drain cgg cgd cdd}. The constant terms are then set so that both
# capacitances at rest are met exactly, because the benches compare them there.
proc fit::fit_charges {gate_points drain_points rest vth {label cell}} {
    variable gate_parameters
    variable drain_parameters
    lassign $rest rest_gate rest_drain rest_cgg rest_cgd rest_cdd
    set parameters [dict create cgd [expr {$rest_cgd * 1e12}]]
    foreach {which table points} [list gate $gate_parameters $gate_points drain $drain_parameters $drain_points] {
        set scaled {}
        foreach {voltage capacitance} $points {
            lappend scaled $voltage [expr {$capacitance * 1e12}]
        }
        set free {}
        set kinds {}
        set scale {}
        foreach {name info} $table {
            lassign $info kind initial step
            dict set parameters $name $initial
            lappend free $name
            lappend kinds $kind
            lappend scale $step
        }
        # restart the simplex twice from the best point, which frees it from a collapsed shape
        foreach round {1 2 3} {
            set start {}
            foreach name $free kind $kinds {
                lappend start [to_search $kind [dict get $parameters $name]]
            }
            set result [math::optimize::nelderMead [list fit::charge_objective $which $free $kinds $parameters $vth $scaled] \
                $start -scale $scale -maxiter 1200 -ftol 1e-14]
            foreach name $free kind $kinds value [dict get $result x] {
                dict set parameters $name [from_search $kind $value]
            }
        }
        say [format "%s: %s capacitance fitted within %.2f%% RMS over %d points" $label $which \
            [expr {100.0 * sqrt([dict get $result y])}] [expr {[llength $scaled] / 2}]]
    }

    # anchor both capacitances at rest
    set cgg [expr {$rest_cgg * 1e12}]
    dict set parameters cg0 [expr {[dict get $parameters cg0] + $cgg - [gate_capacitance $parameters $vth $rest_gate]}]
    set cdd [expr {$rest_cdd * 1e12}]
    set junction [expr {[drain_capacitance $parameters $rest_drain] - [dict get $parameters cgd]
        - [dict get $parameters dcd] * [sigmoid [expr {([dict get $parameters vdk] - $rest_drain) / [dict get $parameters vdw]}]]}]
    dict set parameters cd0 [expr {[dict get $parameters cd0] * (1.0 + ($cdd - [drain_capacitance $parameters $rest_drain]) / $junction)}]

    # back to farads
    set result {}
    foreach {name value} $parameters {
        if {$name in {cg0 dcg dca dcf cd0 dcd cgd}} {
            set value [expr {$value * 1e-12}]
        }
        if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
            error "$label: the charge fit gives $name = $value"
        }
        dict set result $name $value
    }
    return $result
}

# Lower device width of each cell in um, from the core's SPICE text
proc fit::widths {text} {
    variable cells
    set result {}
    foreach {cell info} $cells {
        set instance [dict get $info instance]
        if {![regexp -line -nocase "^\\s*$instance\\s.*\\mwl=(\\S+)" $text -> width] || ![string is double -strict $width]} {
            error "spice/kowhai_core.spice has no width wl= on $instance"
        }
        dict set result $cell $width
    }
    return $result
}

# Read a file whole
proc fit::slurp {path} {
    if {![file exists $path]} {
        error "$path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# A .subckt or .ends line of a level renamed to NAME_model, or empty for any other line
proc fit::renamed_level {words name} {
    set first [string tolower [lindex $words 0]]
    if {$first eq ".subckt" && [string tolower [lindex $words 1]] eq $name} {
        return [join [lreplace $words 1 1 ${name}_model]]
    } elseif {$first eq ".ends"} {
        return ".ends ${name}_model"
    }
    return ""
}

# Model card of one cell
proc fit::card {name parameters} {
    set words [list ".model $name kowhai_cell"]
    foreach {key value} $parameters {
        lappend words [format "%s=%.6g" $key $value]
    }
    return [join $words "\n+ "]
}

# Text of kowhai_core_model and kowhai_pa_model, taken from the project's SPICE levels
# Each pa_cell instance becomes a kowhai_cell instance with its cell's card; everything
# else stays as the files have it.
proc fit::model_text {core_text pa_text} {
    variable cells
    set found {}
    set lines {}
    foreach line [devices::join_lines $core_text] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        set level [renamed_level $words kowhai_core]
        if {$level ne ""} {
            set line $level
        } else {
            foreach {cell info} $cells {
                if {$first eq [dict get $info instance]} {
                    set model [string tolower [lindex [lsearch -all -inline -not -glob $words *=*] end]]
                    if {$model ne "pa_cell"} {
                        error "[dict get $info instance] is a $model, not a pa_cell"
                    }
                    # pa_cell ports: drain gate cascode vss
                    lassign [lrange $words 1 4] drain gate cascode source
                    set line "n$cell $drain $gate $source ${cell}_cell"
                    lappend found $cell
                }
            }
        }
        lappend lines $line
    }
    foreach {cell info} $cells {
        if {$cell ni $found} {
            error "spice/kowhai_core.spice has no instance [dict get $info instance]"
        }
    }
    set replaced 0
    foreach line [devices::join_lines $pa_text] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        set level [renamed_level $words kowhai_pa]
        if {$level ne ""} {
            set line $level
        } elseif {[string match x* $first] && [string tolower [lindex $words end]] eq "kowhai_core"} {
            lset words end kowhai_core_model
            set line [join $words]
            incr replaced
        }
        lappend lines $line
    }
    if {$replaced != 1} {
        error "spice/kowhai_pa.spice has $replaced instances of kowhai_core, expected one"
    }
    return [join $lines \n]
}

# Write the cards and the model netlist into a folder; returns the netlist's path
proc fit::write_model {directory cards} {
    variable root
    set path [file join $directory kowhai_model.spice]
    set lines [list "* kowhai_core and kowhai_pa with the fitted cell model"]
    foreach {cell parameters} $cards {
        set card [file join $directory ${cell}_cell.model]
        set handle [open $card w]
        puts $handle [card ${cell}_cell $parameters]
        close $handle
        lappend lines ".include [file normalize $card]"
    }
    lappend lines "" [model_text [slurp [file join $root spice kowhai_core.spice]] [slurp [file join $root spice kowhai_pa.spice]]]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

# Control lines that load the compiled model
proc fit::loader {} {
    variable root
    set osdi [file join $root build model kowhai_cell.osdi]
    if {![file exists $osdi]} {
        error "$osdi is missing: run make model"
    }
    return [list "pre_osdi $osdi"]
}

# Small-signal bias points of every cell: a gate sweep with the drain at the supply and a
# drain sweep with the gate at rest, the rest point first
proc fit::ac_points {rest vdd} {
    variable cells
    variable ac_gates
    variable ac_drains
    set points {}
    foreach {cell info} $cells {
        set gate [dict get $rest [dict get $info gate]]
        set list [list [list $gate $vdd]]
        foreach voltage $ac_gates {
            lappend list [list $voltage $vdd]
        }
        foreach voltage $ac_drains {
            lappend list [list $gate $voltage]
        }
        dict set points $cell $list
    }
    return $points
}

# Transconductance and input conductance of every cell at 2.4 GHz against its gate, drain at
# the supply
# Returns cell -> list of {current delay gm conductance}: the transconductance's phase lag gives
# the delay of a single pole, gm is its value at low frequency, and conductance is the input
# conductance above the first gate voltage, where the cell is off. Points where the cell
# barely conducts or the lag passes 60 deg say nothing about the channel and are left out.
proc fit::delay_sweep {directory settings {core kowhai_core}} {
    variable cells
    variable frequency
    variable groups
    variable delay_gates
    set vdd [dict get $settings vdd]
    set lines [list "delay: transconductance of each cell at 2.4 GHz"]
    set lines [concat $lines [fixture $settings $core]]
    foreach {cell info} $cells {
        lappend lines "vgate_$cell [dict get $info gate] 0 dc 0 ac 0"
        lappend lines "vdrain_$cell [dict get $info drain] 0 dc $vdd ac 0"
    }
    lappend lines ".control" "set num_threads=1"
    set names {}
    set k 0
    foreach gate $delay_gates {
        foreach group $groups {
            foreach {cell info} $cells {
                lappend lines "alter vgate_$cell dc = [expr {$cell in $group ? $gate : 0.0}]"
            }
            lappend lines "op"
            foreach cell $group {
                lappend lines "let idc = -i(vdrain_$cell)" "echo \"${cell}_${k}_idc = \$&idc\""
            }
            foreach cell $group {
                lappend lines "alter vgate_$cell ac = 1"
            }
            lappend lines "ac lin 1 $frequency $frequency"
            foreach cell $group {
                lappend lines "let y21 = -i(vdrain_$cell)" "let gre = real(y21)" "let gim = imag(y21)"
                lappend lines "let ginput = real(-i(vgate_$cell))"
                lappend lines "echo \"${cell}_${k}_gre = \$&gre\"" "echo \"${cell}_${k}_gim = \$&gim\""
                lappend lines "echo \"${cell}_${k}_gin = \$&ginput\""
                lappend lines "alter vgate_$cell ac = 0"
                lappend names ${cell}_${k}_idc ${cell}_${k}_gre ${cell}_${k}_gim ${cell}_${k}_gin
            }
        }
        incr k
    }
    lappend lines ".endc" ".end"
    set values [values [simulate $directory delay_$core $lines] [string tolower $names] "the delay sweep of $core"]
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set result {}
    foreach {cell info} $cells {
        dict set result $cell {}
        set off [dict get $values ${cell}_0_gin]
        for {set k 1} {$k < [llength $delay_gates]} {incr k} {
            set current [dict get $values ${cell}_${k}_idc]
            set real [dict get $values ${cell}_${k}_gre]
            set imaginary [dict get $values ${cell}_${k}_gim]
            if {$current > 0.5e-3 && $real > 1e-3 && -$imaginary < $real * tan(acos(-1) / 3.0)} {
                set lag [expr {-$imaginary / $real}]
                dict lappend result $cell [list $current [expr {$lag / $omega}] [expr {$real * (1.0 + $lag * $lag)}] \
                    [expr {[dict get $values ${cell}_${k}_gin] - $off}]]
            }
        }
    }
    return $result
}

# Fit the delay tinf + tcur / (i + idel) to {current delay} points by least squares
# Returns a dict of tinf and tcur, each held at zero or above.
proc fit::fit_delay {points idel {label cell}} {
    if {[llength $points] < 3} {
        error "$label: only [llength $points] points for the channel delay"
    }
    set n 0.0
    set su 0.0
    set st 0.0
    set suu 0.0
    set sut 0.0
    foreach point $points {
        lassign $point current delay
        set u [expr {1.0 / ($current + $idel)}]
        set n [expr {$n + 1}]
        set su [expr {$su + $u}]
        set st [expr {$st + $delay}]
        set suu [expr {$suu + $u * $u}]
        set sut [expr {$sut + $u * $delay}]
    }
    set determinant [expr {$n * $suu - $su * $su}]
    if {$determinant <= 0} {
        error "$label: the channel delay points do not spread over current"
    }
    set tcur [expr {($n * $sut - $su * $st) / $determinant}]
    set tinf [expr {($st - $tcur * $su) / $n}]
    if {$tcur < 0} {
        set tcur 0.0
        set tinf [expr {$st / $n}]
    }
    if {$tinf < 0} {
        set tinf 0.0
        set tcur [expr {$sut / $suu}]
    }
    say [format "%s: channel delay %.1f ps plus %.3g ps A over the current" $label [expr {$tinf * 1e12}] [expr {$tcur * 1e12}]]

    # Miller charge from the input conductance, G = w^2 Cm tau / (1 + (w tau)^2) with
    # Cm = kmil gm / (2 sqrt(i + imil)), by least squares through zero
    variable frequency
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set sxy 0.0
    set sxx 0.0
    foreach point $points {
        lassign $point current delay gm conductance
        set delay [expr {$tinf + $tcur / ($current + $idel)}]
        set x [expr {$omega * $omega * $delay / (1.0 + ($omega * $delay) ** 2) * $gm / (2.0 * sqrt($current + $idel))}]
        set sxy [expr {$sxy + $x * $conductance}]
        set sxx [expr {$sxx + $x * $x}]
    }
    set kmil [expr {max(0.0, $sxy / $sxx)}]
    say [format "%s: Miller charge %.3g C per root ampere" $label $kmil]
    return [dict create tinf $tinf tcur $tcur idel $idel kmil $kmil imil $idel]
}

# Input conductance of every cell at rest, gates on their feeds through a blocking capacitor
# and drains at the supply, at the frequencies of the loss fit
# Returns cell -> list of conductances in siemens, one a frequency.
proc fit::loss_sweep {directory settings {core kowhai_core} {loader {}}} {
    variable cells
    variable loss_frequencies
    set lines [list "loss: input conductance of each cell at rest"]
    set lines [concat $lines [fixture $settings $core]]
    foreach {cell info} $cells {
        lappend lines "cblock_$cell [dict get $info gate] source_$cell 100n"
        lappend lines "vsource_$cell source_$cell 0 dc 0 ac 0"
        lappend lines "vdrain_$cell [dict get $info drain] 0 [dict get $settings vdd]"
    }
    lappend lines ".control" {*}$loader "set num_threads=1"
    set names {}
    foreach {cell info} $cells {
        lappend lines "alter vsource_$cell ac = 1"
        set k 0
        foreach hertz $loss_frequencies {
            lappend lines "ac lin 1 $hertz $hertz" "let ginput = real(-i(vsource_$cell))" "echo \"${cell}_${k}_gin = \$&ginput\""
            lappend names ${cell}_${k}_gin
            incr k
        }
        lappend lines "alter vsource_$cell ac = 0"
    }
    lappend lines ".endc" ".end"
    set values [values [simulate $directory loss_$core $lines] [string tolower $names] "the loss sweep of $core"]
    set result {}
    foreach {cell info} $cells {
        set list {}
        for {set k 0} {$k < [llength $loss_frequencies]} {incr k} {
            lappend list [dict get $values ${cell}_${k}_gin]
        }
        dict set result $cell $list
    }
    return $result
}

# Fit a capacitor and resistor in series, gate to source, to the input conductance that the
# model lacks at the lowest, middle and highest loss frequency
# G = w C x / (1 + x^2) with x = w R C. The ratio of the conductances at the ends of the band
# gives x, and the middle conductance gives C. Returns closs, rloss and the capacitance that
# the branch adds at the middle frequency.
proc fit::fit_loss {missing {label cell}} {
    variable loss_frequencies
    lassign $loss_frequencies low middle high
    lassign $missing g_low g_middle g_high
    set pi [expr {acos(-1)}]
    if {$g_middle <= 0 || $g_low <= 0 || $g_high <= 0} {
        say [format "%s: no input conductance is missing (%.3g, %.3g, %.3g S)" $label $g_low $g_middle $g_high]
        return [dict create closs 0.0 rloss 1.0 added 0.0]
    }

    # solve (1 + (wl x)^2) / (1 + (wh x)^2) = ratio (wl / wh)^2 for x at the low frequency
    set ratio [expr {($g_high / $g_low) * ($low / $high) ** 2}]
    set spread [expr {($high / $low) ** 2}]
    if {$ratio >= 1.0} {
        set a 0.1
    } elseif {$ratio <= 1.0 / $spread * 1.01} {
        set a 10.0
    } else {
        set a [expr {sqrt((1.0 - $ratio) / ($ratio * $spread - 1.0))}]
        set a [expr {min(10.0, max(0.1, $a))}]
    }
    set omega [expr {2.0 * $pi * $middle}]
    set x [expr {$a * $middle / $low}]
    set capacitance [expr {$g_middle * (1.0 + $x * $x) / ($omega * $x)}]
    set resistance [expr {$x / ($omega * $capacitance)}]
    set added [expr {$capacitance / (1.0 + $x * $x)}]
    say [format "%s: lossy gate share %.3g pF through %.1f ohm, %.3g pF at %.2g GHz" $label \
        [expr {$capacitance * 1e12}] $resistance [expr {$added * 1e12}] [expr {$middle / 1e9}]]
    return [dict create closs $capacitance rloss $resistance added $added]
}

# Drain capacitance that the channel delay adds at 2.4 GHz, at a gate and drain voltage
# The delayed output conductance gds / (1 + j w tau) reads as -gds tau / (1 + (w tau)^2).
proc fit::lag_capacitance {parameters ut gate drain} {
    variable frequency
    if {![dict exists $parameters tinf]} {
        return 0.0
    }
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set step 1e-3
    set magnitude [expr {abs([current $parameters $ut $gate $drain])}]
    set gds [expr {([current $parameters $ut $gate [expr {$drain + $step}]] - [current $parameters $ut $gate [expr {$drain - $step}]]) / (2.0 * $step)}]
    set delay [expr {[dict get $parameters tinf] + [dict get $parameters tcur] / ($magnitude + [dict get $parameters idel])}]
    expr {-$gds * $delay / (1.0 + ($omega * $delay) ** 2)}
}

# Gate capacitance that the Miller charge adds at 2.4 GHz, at a gate and drain voltage
proc fit::miller_capacitance {parameters ut gate drain} {
    variable frequency
    if {![dict exists $parameters kmil]} {
        return 0.0
    }
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set step 1e-3
    set current [current $parameters $ut $gate $drain]
    set gm [expr {([current $parameters $ut [expr {$gate + $step}] $drain] - [current $parameters $ut [expr {$gate - $step}] $drain]) / (2.0 * $step)}]
    set magnitude [expr {abs($current)}]
    set delay [expr {[dict get $parameters tinf] + [dict get $parameters tcur] / ($magnitude + [dict get $parameters idel])}]
    set miller [expr {[dict get $parameters kmil] * $gm / (2.0 * sqrt($magnitude + [dict get $parameters imil]))}]
    expr {$miller / (1.0 + ($omega * $delay) ** 2)}
}

# Fit the rise of the gate-drain capacitance below the knee, cgd(v) = c + cgk s((vdg - v) / wdg)
# with s the logistic function, to {drain cgd ...} in farads, keeping the value at the rest
# drain voltage. Returns cgd, cgk, vdg and wdg.
proc fit::fit_gate_drain {points rest_drain rest_cgd {label cell}} {
    set scaled {}
    foreach {drain capacitance} $points {
        lappend scaled $drain [expr {$capacitance * 1e12}]
    }
    set rest [expr {$rest_cgd * 1e12}]
    set result [math::optimize::nelderMead [list fit::gate_drain_objective $scaled $rest_drain $rest] \
        [list [expr {sqrt(0.1)}] 1.0 [expr {log(0.2)}]] -scale {0.1 0.1 0.2} -maxiter 1500 -ftol 1e-14]
    lassign [dict get $result x] root vdg width
    set cgk [expr {$root * $root}]
    set wdg [expr {max(0.05, exp($width))}]
    set cgd [expr {$rest - $cgk * [sigmoid [expr {($vdg - $rest_drain) / $wdg}]]}]
    say [format "%s: gate-drain capacitance %.3g pF, %.3g pF more below %.2f V" $label $cgd $cgk $vdg]
    return [dict create cgd [expr {$cgd * 1e-12}] cgk [expr {$cgk * 1e-12}] vdg $vdg wdg $wdg]
}

proc fit::gate_drain_objective {points rest_drain rest root vdg width} {
    set cgk [expr {$root * $root}]
    set wdg [expr {exp($width)}]
    if {$wdg < 0.05} {
        return 1e6
    }
    set base [expr {$rest - $cgk * [sigmoid [expr {($vdg - $rest_drain) / $wdg}]]}]
    set sum 0.0
    foreach {drain measured} $points {
        set model [expr {$base + $cgk * [sigmoid [expr {($vdg - $drain) / $wdg}]]}]
        set sum [expr {$sum + ($model - $measured) ** 2}]
    }
    expr {$sum / ([llength $points] / 2)}
}

# Fit the model at this corner and write its cards and netlist into a folder
# Returns a dict: netlist (path of the model netlist), loader (control lines that a deck
# needs before its circuit), rest (rest voltages of the extracted core) and, for each cell
# under cells, its parameters, fit_error_pct, width_um and card.
proc fit::run {directory} {
    variable cells
    variable root
    file mkdir $directory
    set directory [file normalize $directory]
    set settings [settings]
    set temp [dict get $settings temp]
    set vdd [dict get $settings vdd]
    set widths [widths [slurp [file join $root spice kowhai_core.spice]]]
    set loader [loader]
    say "fitting the cell model at $temp C and $vdd V in $directory"

    # transistors: rest point, DC table and capacitances
    set rest [rest $directory $settings]
    set table [dc_sweep $directory $settings $rest]
    set points [ac_points $rest $vdd]
    set extracted [ac_sweep $directory $settings $points]
    set delays [delay_sweep $directory $settings]

    # the rest of the core around cells that carry nothing, to take its share out
    set empty {}
    foreach {cell info} $cells {
        dict set empty $cell {beta 0 alpha 0 imax 1}
    }
    set netlist [write_model $directory $empty]
    set surround [ac_sweep $directory [dict replace $settings includes [list $netlist]] $points kowhai_core_model $loader gate]

    set result [dict create rest $rest loader $loader cells {}]
    set cards {}
    foreach {cell info} $cells {
        set width [dict get $widths $cell]
        set current [fit_current [dict get $table $cell] $temp $width $cell]
        set error [error_pct $current [thermal $temp] [dict get $table $cell]]
        say [format "%s: drain current within %.2f%% weighted RMS" $cell $error]

        # channel delay and Miller charge
        variable delay_current
        set delay [fit_delay [dict get $delays $cell] $delay_current $cell]
        set ut [thermal $temp]

        # capacitances of the cell alone: gate sweep, drain sweep and rest
        # The shares of the Miller charge and the channel delay are taken out, since the
        # gate and drain charges are fitted to the rest.
        set gate_points {}
        set drain_points {}
        set gate_drain_points {}
        set index 0
        foreach own [dict get $extracted $cell] other [dict get $surround $cell] {
            lassign $own gate drain cgg cgd cdd
            set miller [miller_capacitance [dict merge $current $delay] $ut $gate $drain]
            set lag [lag_capacitance [dict merge $current $delay] $ut $gate $drain]
            set alone [list $gate $drain [expr {$cgg - [lindex $other 2] - $miller}] [expr {$cgd - [lindex $other 3]}] \
                [expr {$cdd - [lindex $other 4] - $lag}]]
            if {$index == 0} {
                set rest_point $alone
                lappend gate_points $gate [lindex $alone 2]
                lappend drain_points $drain [lindex $alone 4]
            } elseif {$drain == $vdd} {
                lappend gate_points $gate [lindex $alone 2]
            } else {
                lappend drain_points $drain [lindex $alone 4]
                lappend gate_drain_points $drain [lindex $alone 3]
            }
            incr index
        }
        set charges [fit_charges $gate_points $drain_points $rest_point [dict get $current vth] $cell]
        set gate_drain [fit_gate_drain $gate_drain_points [lindex $rest_point 1] [lindex $rest_point 3] $cell]
        set parameters [dict merge $current $charges $delay $gate_drain]
        dict set cards $cell $parameters
        dict set result cells $cell [dict create parameters $parameters fit_error_pct $error width_um $width \
            card [file join $directory ${cell}_cell.model]]
    }
    # lossy share of each gate: what the model still lacks against the transistors at rest
    set netlist [write_model $directory $cards]
    set transistors [loss_sweep $directory $settings]
    set modelled [loss_sweep $directory [dict replace $settings includes [list $netlist]] kowhai_core_model $loader]
    foreach {cell info} $cells {
        set missing [lmap a [dict get $transistors $cell] b [dict get $modelled $cell] {expr {$a - $b}}]
        set loss [fit_loss $missing $cell]
        set parameters [dict get $cards $cell]
        dict set parameters cg0 [expr {[dict get $parameters cg0] - [dict get $loss added]}]
        dict set parameters closs [dict get $loss closs]
        dict set parameters rloss [dict get $loss rloss]
        dict set cards $cell $parameters
        dict set result cells $cell parameters $parameters
    }
    dict set result netlist [write_model $directory $cards]
    say "wrote [dict get $result netlist]"
    return $result
}
