#!/usr/bin/env tclsh
# Short benches at crossed corners

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches runs.tcl]
set parallel 3

# Benches in running order, tran last
set benches {startup quiescent bias loop ac settle tran}

# Name, process, vdd, temp, res and cap, vdig
# Nominal passives leave res and cap out, as the kit's own sf and fs corners do.
set corners {
    ss_cold_3v6_high ss 3.6 -40 high    1.98
    ss_cold_3v6_low  ss 3.6 -40 low     1.98
    ff_hot_3v0_low   ff 3.0 85  low     1.62
    ff_hot_3v0_high  ff 3.0 85  high    1.62
    ss_cold_3v0_low  ss 3.0 -40 low     1.62
    ss_hot_3v0_low   ss 3.0 85  low     1.62
    ff_cold_3v6_high ff 3.6 -40 high    1.98
    ff_hot_3v6_high  ff 3.6 85  high    1.98
    sf_hot_3v0       sf 3.0 85  nominal 1.62
    sf_cold_3v6      sf 3.6 -40 nominal 1.98
    fs_hot_3v0       fs 3.0 85  nominal 1.62
    fs_cold_3v6      fs 3.6 -40 nominal 1.98
}

proc say {text} {
    puts "crossed: $text"
    flush stdout
}

proc usage {} {
    puts stderr "usage: crossed.tcl ?--bench NAME,...? ?--corner NAME,...? ?FOLDER?"
    exit 2
}

# Write the scratch configuration with every crossed corner
proc write_configuration {path} {
    global corners
    set lines [list "# Crossed corners on top of the project's configuration" \
        {include = "signoff/kowhai.toml"}]
    foreach {name process vdd temp passives vdig} $corners {
        lappend lines "" {[[corner]]} "name = \"$name\"" "process = \"$process\"" \
            "vdd = $vdd" "temp = $temp"
        if {$passives ne "nominal"} {
            lappend lines "res = \"$passives\"" "cap = \"$passives\""
        }
        lappend lines "params = { vdig = $vdig }"
    }
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# Read the figures of one run from its log, and what went wrong
proc read_run {bench corner folder text status} {
    set problems {}
    set figures {}

    # check signoff's own line for the run
    if {$status < 0 || $status > 1} {
        lappend problems "signoff exited with $status"
    }
    if {![regexp -line "^[string map {. \\.} $bench] [string map {. \\.} $corner]: (.*)\$" \
        $text -> summary]} {
        lappend problems "signoff printed no result line"
    } elseif {![regexp {^(\w+=\S+)(, \w+=\S+)*$} $summary]} {
        lappend problems "the run crashed: $summary"
    }

    # find the ngspice log of a deck or the output of a command
    set logs [glob -nocomplain -directory [file join $folder spec $bench $corner] run.log command.log]
    if {[llength $logs] != 1} {
        lappend problems "no single run.log or command.log under [file join $folder spec $bench $corner]"
        return [dict create figures $figures problems $problems]
    }
    set log [lindex $logs 0]
    set read [runs::figures $log]
    set figures [dict get $read figures]
    foreach line [dict get $read unreadable] {
        lappend problems "unreadable figure line '$line' in $log"
    }
    if {![dict size $figures]} {
        lappend problems "the bench printed no figures in $log"
    }
    return [dict create figures $figures problems $problems]
}

# Run every bench at every corner, a few at once, each in a folder of its own
proc run_all {pairs} {
    global out scratch parallel results
    set jobs {}
    foreach pair $pairs {
        lassign $pair bench corner
        set folder [file join $out runs $bench $corner]
        file delete -force $folder
        file mkdir $folder
        lappend jobs [list "$bench at $corner" [list signoff sim -j 1 $scratch $bench \
            --corner $corner --samples 0 --out $folder]]
    }
    set runs [runs::run_all $jobs $parallel say]
    foreach pair $pairs {
        lassign $pair bench corner
        set folder [file join $out runs $bench $corner]
        set run [dict get $runs "$bench at $corner"]
        set text [dict get $run text]
        set handle [open [file join $folder signoff.txt] w]
        puts -nonewline $handle $text
        close $handle
        set result [read_run $bench $corner $folder $text [dict get $run status]]
        dict set result seconds [dict get $run seconds]
        dict set results $pair $result
        foreach problem [dict get $result problems] {
            say "$bench at $corner: $problem"
        }
    }
}

# Format one cell of the table
proc cell {values} {
    set shown {}
    foreach value $values {
        lappend shown [format %.4g $value]
    }
    return [join $shown " / "]
}

# Tabulate each bench's figures, corners across
proc tabulate {selected_benches selected_corners} {
    global results
    set lines {}
    foreach bench $selected_benches {
        set names {}
        foreach corner $selected_corners {
            if {[dict exists $results [list $bench $corner]]} {
                foreach name [dict keys [dict get $results [list $bench $corner] figures]] {
                    if {$name ni $names} {
                        lappend names $name
                    }
                }
            }
        }
        lappend lines "" "| $bench | [join $selected_corners { | }] |" \
            "|---[string repeat |--- [llength $selected_corners]]|"
        foreach name $names {
            set row "| $name |"
            foreach corner $selected_corners {
                set figures [dict get $results [list $bench $corner] figures]
                append row " [expr {[dict exists $figures $name] ? [cell [dict get $figures $name]] : {}}] |"
            }
            lappend lines $row
        }
    }

    # add the run times
    lappend lines "" "| Run time (s) | [join $selected_corners { | }] |" \
        "|---[string repeat |--- [llength $selected_corners]]|"
    foreach bench $selected_benches {
        set row "| $bench |"
        foreach corner $selected_corners {
            append row [format " %.0f |" [dict get $results [list $bench $corner] seconds]]
        }
        lappend lines $row
    }
    return [lrange $lines 1 end]
}

# Read the options
set selected_benches $benches
set selected_corners {}
foreach {name process vdd temp passives vdig} $corners {
    lappend selected_corners $name
}
set out [file join $root build crossed]
for {set i 0} {$i < [llength $argv]} {incr i} {
    set word [lindex $argv $i]
    switch -- $word {
        --bench {
            set selected_benches [split [lindex $argv [incr i]] ,]
        }
        --corner {
            set selected_corners [split [lindex $argv [incr i]] ,]
        }
        default {
            if {[string match -* $word] || $i != [llength $argv] - 1} {
                usage
            }
            set out [file normalize $word]
        }
    }
}
foreach bench $selected_benches {
    if {$bench ni $benches} {
        puts stderr "crossed: no bench $bench, only [join $benches {, }]"
        exit 2
    }
}
if {![llength $selected_benches] || ![llength $selected_corners]} {
    usage
}

# Keep tran last however the benches were named
set ordered {}
foreach bench $benches {
    if {$bench in $selected_benches} {
        lappend ordered $bench
    }
}
set selected_benches $ordered

# Write and check the configuration
cd $root
file mkdir $out
set scratch [file join $out crossed.toml]
write_configuration $scratch
say "wrote $scratch"
if {[catch {exec signoff validate $scratch 2>@1} message]} {
    puts stderr "crossed: signoff does not accept $scratch: $message"
    exit 1
}
say $message

# Run every pair
set pairs {}
foreach bench $selected_benches {
    foreach corner $selected_corners {
        lappend pairs [list $bench $corner]
    }
}
say "running [llength $pairs] runs, $parallel at a time, in [file join $out runs]"
set results {}
run_all $pairs

# Print and keep the table
set table [tabulate $selected_benches $selected_corners]
set handle [open [file join $out table.md] w]
puts $handle [join $table \n]
close $handle
puts [join $table \n]
say "wrote [file join $out table.md]"

# Fail on any run that went wrong
set failed 0
foreach pair $pairs {
    foreach problem [dict get $results $pair problems] {
        say "[lindex $pair 0] at [lindex $pair 1]: $problem"
        incr failed
    }
}
if {$failed} {
    say "$failed problems in [llength $pairs] runs"
    exit 1
}
say "all [llength $pairs] runs printed their figures"
