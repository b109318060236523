#!/usr/bin/env tclsh
# Results table for the README

set root [file dirname [file dirname [file normalize [info script]]]]
set values_path [file join $root build signoff kowhai spec values.csv]
set readme [file join $root README.md]
set corners {tt ss_cold ss_hot ff_cold ff_hot}

proc read_file {path} {
    if {![file exists $path]} {
        error "$path is missing; run make signoff first"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Read the [[spec]] rows of a configuration
proc spec_rows {path} {
    set rows {}
    set text [read_file $path]
    regsub -all -line {^\[\[spec\]\]\s*$} $text \x01 marked
    foreach chunk [lrange [split $marked \x01] 1 end] {
        set chunk [lindex [split [string map {"\n\[" \x02} $chunk] \x02] 0]
        set row {}
        foreach key {name figure unit} {
            if {[regexp -line "^$key = \"(\[^\"\]*)\"" $chunk -> value]} {
                dict set row $key $value
            }
        }
        foreach key {min max} {
            if {[regexp -line "^$key = (\\S+)" $chunk -> value]} {
                dict set row $key $value
            }
        }
        dict set row stretch [regexp -line {^stretch = true} $chunk]
        dict set row samples [regexp -line {^samples = } $chunk]
        lappend rows $row
    }
    return $rows
}

# Read the figures of the last run: row -> where -> value
set figures {}
set lines [split [string trim [read_file $values_path]] \n]
if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
    error "unexpected header in $values_path: [lindex $lines 0]"
}
set sources {}
foreach line [lrange $lines 1 end] {
    lassign [split $line ,] row where value unit netlist
    dict set figures $row $where $value
    dict lappend sources $row $netlist
}

# Name the netlists of a run: the drawn core is simulated from its extraction, and signoff
# calls a run schematic while any other block stays a schematic
set drawn [regexp -line {^extracted = "build/layout/kowhai_core_merged.spice"} [read_file [file join $root signoff kowhai.toml]]]
proc source_name {netlist} {
    global drawn
    switch -- $netlist {
        schematic { return [expr {$drawn ? "extracted core, other blocks schematic" : "schematic"}] }
        configured { return "procedure" }
        default { return $netlist }
    }
}

# Read the open rows
set pending {}
foreach line [split [read_file [file join $root signoff pending]] \n] {
    set key [lindex [split [string trim $line]] 0]
    if {$key ne ""} {
        lappend pending [lindex [split $key :] end]
    }
}

proc limit {row} {
    set parts {}
    if {[dict exists $row min]} { lappend parts "≥ [dict get $row min]" }
    if {[dict exists $row max]} { lappend parts "≤ [dict get $row max]" }
    if {![llength $parts]} { return "reported" }
    return [join $parts ", "]
}

proc holds {row value} {
    if {![string is double -strict $value]} { return 0 }
    if {[dict exists $row min] && $value < [dict get $row min]} { return 0 }
    if {[dict exists $row max] && $value > [dict get $row max]} { return 0 }
    return 1
}

proc short {value} {
    if {![string is double -strict $value]} { return $value }
    return [format %.4g $value]
}

# Write the table
set table {}
lappend table "| Row | Figure | Limit | Unit | tt | ss_cold | ss_hot | ff_cold | ff_hot | From | Status |"
lappend table "|---|---|---|---|---|---|---|---|---|---|---|"
set rows [concat [spec_rows [file join $root signoff kowhai.limits.toml]] [spec_rows [file join $root signoff kowhai.toml]]]
foreach row $rows {
    set name [dict get $row name]
    set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
    set cells {}
    set all_hold 1
    set measured 0
    if {[dict get $row samples]} {
        set samples {}
        if {[dict exists $figures $name]} {
            dict for {where value} [dict get $figures $name] {
                lappend samples $value
                set measured 1
                if {![holds $row $value]} { set all_hold 0 }
            }
        }
        set sorted [lsort -real $samples]
        set span [expr {[llength $sorted] ? "[short [lindex $sorted 0]] to [short [lindex $sorted end]] over [llength $sorted] samples" : "not measured"}]
        set cells [list $span "" "" "" ""]
    } else {
        foreach corner $::corners {
            if {[dict exists $figures $name $corner]} {
                set value [dict get $figures $name $corner]
                lappend cells [short $value]
                set measured 1
                if {![holds $row $value]} { set all_hold 0 }
            } else {
                lappend cells ""
            }
        }
    }
    if {!$measured} {
        set status "not built"
    } elseif {[dict get $row stretch]} {
        set status [expr {[dict exists $row min] || [dict exists $row max] ? ($all_hold ? "stretch, met" : "stretch, missed") : "reported"}]
    } elseif {$all_hold} {
        set status "met"
    } else {
        set status "missed"
    }
    if {[lsearch -exact $pending $name] >= 0} {
        append status ", pending"
    }
    set from [expr {[dict exists $sources $name] ? [join [lmap netlist [lsort -unique [dict get $sources $name]] {source_name $netlist}] ", "] : ""}]
    # the model and fit benches put kowhai_cell in place of the extracted cells
    switch -glob -- [dict get $row figure] {
        model.* { if {$from ne ""} { set from "model, other blocks schematic" } }
        fit.* { if {$from ne ""} { set from "model against extracted core" } }
    }
    lappend table "| $name | [dict get $row figure] | [limit $row] | $unit | [join $cells { | }] | $from | $status |"
}

# Replace the block between the markers
set text [read_file $readme]
set begin "<!-- results: written by doc/results.tcl from build/signoff/kowhai/spec/values.csv -->"
set end "<!-- end of results -->"
set first [string first $begin $text]
set last [string first $end $text]
if {$first < 0 || $last < $first} {
    error "README.md lacks the results markers"
}
set text "[string range $text 0 [expr {$first + [string length $begin] - 1}]]\n[join $table \n]\n[string range $text $last end]"
set handle [open $readme w]
puts -nonewline $handle $text
close $handle
puts "results: wrote [expr {[llength $table] - 2}] rows into README.md"
