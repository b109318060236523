#!/usr/bin/env tclsh
# Datasheet curves and characteristics

set root [file dirname [file dirname [file normalize [info script]]]]
set corners {tt ss_cold ss_hot ff_cold ff_hot}
set sweep_columns {pin_dbm pout_dbm gain_db de_pct phase_deg main_ma peak1_ma peak2_ma}
set band_columns {frequency_ghz psat_dbm de_12db_pct}
set band_frequencies {2.2 2.3 2.4 2.5 2.6}
set colours {tt #000000 ss_cold #1f5fbf ss_hot #7b3fa0 ff_cold #1e8c3a ff_hot #d0451b}

# Characteristics: row, name in the table, format
set characteristics {
    {psat "Saturated output power" %.2f}
    {de_peak "Peak drain efficiency" %.1f}
    {de_12db "Drain efficiency at 12 dB back-off" %.1f}
    {onset1 "Peak-1 onset back-off, trimmed" %.2f}
    {onset2 "Peak-2 onset back-off, trimmed" %.2f}
    {gain "Small-signal gain" %.1f}
    {stability "Least Rollett K, 0.1 to 10 GHz" %.1f}
    {iq "Quiescent current, every rail" %.1f}
    {main_idle "Main cell idle current" %.2f}
    {de_12db_band "Least drain efficiency at 12 dB back-off, 2.2 to 2.6 GHz" %.1f}
    {model_agreement "Model against transistors, drain efficiency at 12 dB back-off" %.2f}
}

# Report progress
proc say {text} {
    puts "datasheet: $text"
}

# Stop on a wrong option
proc usage {} {
    error "usage: tclsh doc/datasheet.tcl \[--run DIR\] \[--model-run DIR\] \[--plots DIR\] \[--table FILE\]"
}

# Read a whole file
proc read_text {path} {
    if {![file exists $path]} {
        error "[shown $path] is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Write a whole file
proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Give a path relative to the project where it lies inside it
proc shown {path} {
    global root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

# Accept a finite number only
proc is_number {text} {
    expr {[string is double -strict $text] && ![string match -nocase *nan* $text] \
        && ![string match -nocase *inf* $text]}
}

# Read a CSV table and return its rows with the columns named, in that order
proc read_table {path columns} {
    set lines [split [string trim [read_text $path]] \n]
    set header [split [string trim [lindex $lines 0]] ,]
    set indices {}
    foreach column $columns {
        set index [lsearch -exact $header $column]
        if {$index < 0} {
            error "[shown $path] lacks the column $column (header '[join $header ,]')"
        }
        lappend indices $index
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split [string trim $line] ,]
        if {[llength $fields] != [llength $header]} {
            error "[shown $path] line $number has [llength $fields] fields, not [llength $header]"
        }
        set row {}
        foreach index $indices column $columns {
            set value [lindex $fields $index]
            if {![is_number $value]} {
                error "[shown $path] line $number has $column = '$value', which is not a number"
            }
            lappend row $value
        }
        lappend rows $row
    }
    if {[llength $rows] < 2} {
        error "[shown $path] has [llength $rows] rows, too few for a curve"
    }
    return $rows
}

# Read the figures that a bench printed as "name = number"
proc printed_figures {path names} {
    set text [read_text $path]
    set figures {}
    foreach name $names {
        if {![regexp -line "^$name = (\\S+)\\s*$" $text -> value]} {
            error "[shown $path] does not give $name"
        }
        if {![is_number $value]} {
            error "[shown $path] gives $name = '$value', which is not a number"
        }
        dict set figures $name $value
    }
    return $figures
}

# Tell the extracted core from its schematic by the cells that a bench ran
proc netlist_source {run bench corner} {
    set cells [file join $run spec $bench $corner cells.spice]
    if {![file exists $cells]} {
        return ""
    }
    if {[regexp -line {^\* kowhai_core, extracted} [read_text $cells]]} {
        return "extracted core"
    }
    return "schematic"
}

# Read the drive sweeps of the pa bench at every corner
proc read_sweeps {run} {
    global corners sweep_columns rated
    set sweeps {}
    foreach corner $corners {
        set folder [file join $run spec pa $corner]
        if {![file isdirectory $folder]} {
            error "corner $corner is missing: [shown $folder] does not exist"
        }
        set rows [read_table [file join $folder sweep_trimmed.csv] $sweep_columns]
        set previous ""
        foreach row $rows {
            if {$previous ne "" && [lindex $row 0] <= $previous} {
                error "[shown [file join $folder sweep_trimmed.csv]]: input power does not rise at [lindex $row 0] dBm"
            }
            set previous [lindex $row 0]
        }
        set at_rated [lsearch -exact -index 0 -real $rows $rated]
        if {$at_rated < 0} {
            error "[shown [file join $folder sweep_trimmed.csv]] has no step at the rated drive of $rated dBm"
        }
        dict set sweeps $corner rows $rows
        dict set sweeps $corner psat [lindex $rows $at_rated 1]
        dict set sweeps $corner figures [printed_figures [file join $folder command.log] \
            {onset1_db onset2_db code1 code2}]
        set source [netlist_source $run pa $corner]
        if {$source eq ""} {
            error "[shown $folder] lacks cells.spice, so the source of its sweep is unknown"
        }
        dict set sweeps $corner source $source
    }
    set sources [lsort -unique [lmap corner $corners {dict get $sweeps $corner source}]]
    if {[llength $sources] != 1} {
        error "the pa corners of [shown $run] mix netlists: [join $sources {, }]"
    }
    return $sweeps
}

# Read the model's band tables at every corner
proc read_bands {run} {
    global corners band_columns band_frequencies
    set bands {}
    foreach corner $corners {
        set path [file join $run spec model $corner band.csv]
        if {![file exists $path]} {
            error "corner $corner of the model is missing: [shown $path] does not exist"
        }
        set rows [lsort -real -index 0 [read_table $path $band_columns]]
        foreach frequency $band_frequencies {
            if {[lsearch -exact -index 0 -real $rows $frequency] < 0} {
                error "[shown $path] has no row at $frequency GHz"
            }
        }
        dict set bands $corner $rows
    }
    return $bands
}

# Write one gnuplot data file
proc write_data {name lines} {
    global data
    set path [file join $data $name]
    write_text $path "[join $lines \n]\n"
    return $path
}

# Start every plot alike, with its source in the title and its run in a corner
proc preamble {path title run} {
    return [list \
        "set terminal pngcairo size 640,420 noenhanced font 'sans,9'" \
        "set output '$path'" \
        "set title \"$title\"" \
        "set label \"[shown $run]\" at screen 0.01, screen 0.97 left font ',7' textcolor rgb '#808080'" \
        "set grid" \
        "set key below height 1"]
}

# Run gnuplot on a script and check the picture
proc draw {name lines} {
    global data plots
    set script [file join $data [file rootname $name].gp]
    write_text $script "[join $lines \n]\n"
    set png [file join $plots $name]
    file delete $png
    # treat any warning as a failure, because gnuplot still writes a picture after one
    if {[catch {exec gnuplot $script 2>@1} message] || $message ne ""} {
        error "gnuplot failed on [shown $script]: $message"
    }
    if {![file exists $png] || [file size $png] == 0} {
        error "gnuplot wrote no picture to [shown $png]"
    }
    say "wrote [shown $png] ([expr {([file size $png] + 512) / 1024}] kB)"
}

# Draw output power and drain efficiency against input power
proc output_power_curve {sweeps run} {
    global corners colours
    set source [dict get $sweeps tt source]
    set lines [preamble [file join $::plots output_power.png] \
        "Output power and drain efficiency, trimmed ($source)" $run]
    lappend lines "set xlabel 'Input power (dBm)'" \
        "set ylabel 'Output power (dBm), solid'" \
        "set y2label 'Drain efficiency (%), dashed'" \
        "set ytics nomirror" "set y2tics" "set y2range \[0:*\]"
    set curves {}
    foreach corner $corners {
        set path [write_data output_power_$corner.dat \
            [lmap row [dict get $sweeps $corner rows] {lassign $row pin pout gain de; list $pin $pout $de}]]
        set colour [dict get $colours $corner]
        lappend curves "'$path' using 1:2 with linespoints pt 7 ps 0.5 lc rgb '$colour' title '$corner'"
        lappend curves "'$path' using 1:3 axes x1y2 with lines dt 2 lc rgb '$colour' notitle"
    }
    lappend lines "plot [join $curves {, }]"
    draw output_power.png $lines
}

# Draw drain efficiency against output back-off from each corner's own Psat
proc backoff_curve {sweeps run} {
    global corners colours
    set source [dict get $sweeps tt source]
    set lines [preamble [file join $::plots efficiency_backoff.png] \
        "Drain efficiency against output back-off, trimmed ($source)" $run]
    lappend lines "set xlabel 'Output back-off, Psat - Pout (dB)'" \
        "set ylabel 'Drain efficiency (%)'" "set yrange \[0:*\]" "set xrange \[-2:*\]" \
        "set arrow from 12, graph 0 to 12, graph 1 nohead dt 2 lc rgb '#606060'" \
        "set label '12 dB' at 12.3, graph 0.95 textcolor rgb '#606060'"
    set curves {}
    foreach corner $corners {
        set psat [dict get $sweeps $corner psat]
        set path [write_data backoff_$corner.dat \
            [lmap row [dict get $sweeps $corner rows] {
                lassign $row pin pout gain de
                list [format %.4f [expr {$psat - $pout}]] $de
            }]]
        lappend curves "'$path' using 1:2 with linespoints pt 7 ps 0.5 lc rgb '[dict get $colours $corner]' title '$corner'"
    }
    lappend lines "plot [join $curves {, }]"
    draw efficiency_backoff.png $lines
}

# Draw the rail currents at tt with both onsets
proc rail_current_curve {sweeps run} {
    global rated
    set figures [dict get $sweeps tt figures]
    set codes "[format %.0f [dict get $figures code1]] and [format %.0f [dict get $figures code2]]"
    set lines [preamble [file join $::plots rail_currents.png] \
        "Drain rail currents at tt, codes $codes ([dict get $sweeps tt source])" $run]
    lappend lines "set xlabel 'Input power (dBm)'" "set ylabel 'Rail current (mA)'" \
        "set key inside left top vertical"
    foreach index {1 2} {
        set backoff [dict get $figures onset${index}_db]
        set onset [expr {$rated - $backoff}]
        lappend lines "set arrow from $onset, graph 0 to $onset, graph 1 nohead dt 2 lc rgb '#606060'" \
            [format "set label 'peak-%d onset, %.2f dB back-off' at %.4f, graph 0.97 right rotate by 90 offset -1.2, 0 textcolor rgb '#606060'" \
                $index $backoff $onset]
    }
    set path [write_data rail_currents_tt.dat \
        [lmap row [dict get $sweeps tt rows] {lassign $row pin - - - - main peak1 peak2; list $pin $main $peak1 $peak2}]]
    lappend lines "plot '$path' using 1:2 with linespoints pt 7 ps 0.5 lc rgb '#000000' title 'main (vdd_m)', \
'$path' using 1:3 with linespoints pt 7 ps 0.5 lc rgb '#1f5fbf' title 'peak-1 (vdd_p1)', \
'$path' using 1:4 with linespoints pt 7 ps 0.5 lc rgb '#d0451b' title 'peak-2 (vdd_p2)'"
    draw rail_currents.png $lines
}

# Draw gain and AM-PM against input power at three corners
proc gain_curve {sweeps run} {
    global colours
    set lines [preamble [file join $::plots gain_ampm.png] \
        "Gain and AM-PM, trimmed ([dict get $sweeps tt source])" $run]
    lappend lines "set xlabel 'Input power (dBm)'" \
        "set ylabel 'Gain from available input power (dB), solid'" \
        "set y2label 'Phase against the lowest drive (deg), dashed'" \
        "set ytics nomirror" "set y2tics"
    set curves {}
    foreach corner {tt ss_hot ff_hot} {
        set rows [dict get $sweeps $corner rows]
        set first [lindex $rows 0 4]
        set path [write_data gain_ampm_$corner.dat [lmap row $rows {
            lassign $row pin pout gain de phase
            set shift [expr {$phase - $first}]
            while {$shift > 180.0} { set shift [expr {$shift - 360.0}] }
            while {$shift <= -180.0} { set shift [expr {$shift + 360.0}] }
            list $pin $gain [format %.3f $shift]
        }]]
        set colour [dict get $colours $corner]
        lappend curves "'$path' using 1:2 with linespoints pt 7 ps 0.5 lc rgb '$colour' title '$corner'"
        lappend curves "'$path' using 1:3 axes x1y2 with lines dt 2 lc rgb '$colour' notitle"
    }
    lappend lines "plot [join $curves {, }]"
    draw gain_ampm.png $lines
}

# Draw drain efficiency at 12 dB back-off and Psat over the band, from the model
proc band_curve {bands run} {
    global corners colours
    set lines [preamble [file join $::plots band.png] \
        "Drain efficiency at 12 dB back-off and Psat over the band (model)" $run]
    lappend lines "set xlabel 'Frequency (GHz)'" \
        "set ylabel 'Drain efficiency at 12 dB back-off (%), solid'" \
        "set y2label 'Psat (dBm), dashed'" \
        "set ytics nomirror" "set y2tics" "set yrange \[0:*\]" "set xtics 0.1" \
        "set arrow from graph 0, first 14 to graph 1, first 14 nohead dt 3 lc rgb '#606060'" \
        "set label '14 %' at graph 0.01, first 14 offset 0, 0.6 textcolor rgb '#606060'"
    set curves {}
    foreach corner $corners {
        set path [write_data band_$corner.dat [lmap row [dict get $bands $corner] {join $row " "}]]
        set colour [dict get $colours $corner]
        lappend curves "'$path' using 1:3 with linespoints pt 7 ps 0.5 lc rgb '$colour' title '$corner'"
        lappend curves "'$path' using 1:2 axes x1y2 with linespoints pt 6 ps 0.5 dt 2 lc rgb '$colour' notitle"
    }
    lappend lines "plot [join $curves {, }]"
    draw band.png $lines
}

# Read the [[spec]] rows of a configuration: name -> figure, unit, corners
proc spec_rows {path} {
    set rows {}
    regsub -all -line {^\[\[spec\]\]\s*$} [read_text $path] \x01 marked
    foreach chunk [lrange [split $marked \x01] 1 end] {
        set chunk [lindex [split [string map {"\n\[" \x02} $chunk] \x02] 0]
        if {![regexp -line {^name = "([^"]*)"} $chunk -> name]} {
            continue
        }
        set row [dict create figure "" unit "" corners {}]
        foreach key {figure unit} {
            if {[regexp -line "^$key = \"(\[^\"\]*)\"" $chunk -> value]} {
                dict set row $key $value
            }
        }
        if {[regexp -line {^corners = \[([^\]]*)\]} $chunk -> list]} {
            dict set row corners [regexp -all -inline {[A-Za-z0-9_]+} $list]
        }
        dict set rows $name $row
    }
    return $rows
}

# Write the characteristics table from the run's values
proc characteristics_table {run} {
    global root corners characteristics
    set values_path [file join $run spec values.csv]
    set lines [split [string trim [read_text $values_path]] \n]
    set header [split [lindex $lines 0] ,]
    foreach column {row where value unit netlist} {
        if {[lsearch -exact $header $column] < 0} {
            error "[shown $values_path] lacks the column $column (header '[lindex $lines 0]')"
        }
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != [llength $header]} {
            error "[shown $values_path] line $number has [llength $fields] fields, not [llength $header]"
        }
        set entry {}
        foreach column $header field $fields {
            dict set entry $column $field
        }
        set where [dict get $entry where]
        set value [dict get $entry value]
        if {[lsearch -exact $corners $where] < 0} {
            continue
        }
        if {![is_number $value]} {
            error "[shown $values_path] line $number has [dict get $entry row] at $where = '$value', which is not a number"
        }
        dict set values [dict get $entry row] $where [list $value [dict get $entry unit] [dict get $entry netlist]]
    }

    set rows [dict merge [spec_rows [file join $root signoff kowhai.limits.toml]] \
        [spec_rows [file join $root signoff kowhai.toml]]]
    # name the run: only signoff run leaves a report
    set kind [expr {[file exists [file join $run report.json]] ? "sign-off run" : "design run (signoff sim)"}]
    set benches [lsort [lmap folder [glob -nocomplain -type d -directory [file join $run spec] *] {file tail $folder}]]
    set table {}
    lappend table "Written by doc/datasheet.tcl from the $kind in [shown $run], benches [join $benches {, }]."
    lappend table ""
    lappend table "| Characteristic | Row | Least | Typical (tt) | Greatest | Unit | Bench | Source |"
    lappend table "|---|---|---|---|---|---|---|---|"
    foreach item $characteristics {
        lassign $item name title form
        if {![dict exists $rows $name]} {
            error "no \[\[spec\]\] row $name in signoff/"
        }
        set bench [lindex [split [dict get $rows $name figure] .] 0]
        set judged [dict get $rows $name corners]
        set unit [dict get $rows $name unit]
        set found {}
        set source [expr {$bench eq "model" ? "model" : ""}]
        foreach corner $corners {
            if {[dict exists $values $name $corner]} {
                lassign [dict get $values $name $corner] value - netlist
                dict set found $corner $value
                if {$source eq ""} {
                    set source [netlist_source $run $bench $corner]
                    if {$source eq ""} {
                        set source [expr {$netlist eq "schematic" ? "schematic" : $netlist}]
                    }
                }
            }
        }
        set typical [expr {[dict exists $found tt] ? [format $form [dict get $found tt]] : "not run"}]
        if {[dict size $found] == [llength $corners]} {
            set sorted [lsort -real [dict values $found]]
            set least [format $form [lindex $sorted 0]]
            set greatest [format $form [lindex $sorted end]]
        } elseif {$judged eq "tt" && [dict keys $found] eq "tt"} {
            set least "tt only"
            set greatest "tt only"
        } else {
            set least "not run"
            set greatest "not run"
        }
        lappend table "| $title | $name | $least | $typical | $greatest | $unit | $bench | $source |"
    }
    return $table
}

# Put the table between the markers of a document, or into a file of its own
proc write_table {table path between_markers} {
    set begin "<!-- characteristics: written by doc/datasheet.tcl -->"
    set end "<!-- end of characteristics -->"
    if {!$between_markers} {
        write_text $path "[join $table \n]\n"
        say "wrote [shown $path]"
        return
    }
    set text [read_text $path]
    set first [string first $begin $text]
    set last [string first $end $text]
    if {$first < 0 || $last < $first} {
        error "[shown $path] lacks the characteristics markers"
    }
    set text "[string range $text 0 [expr {$first + [string length $begin] - 1}]]\n[join $table \n]\n[string range $text $last end]"
    write_text $path $text
    say "wrote [expr {[llength $table] - 4}] characteristics into [shown $path]"
}

# Read the options, check every input, then draw and write
proc main {argv} {
    global root rated data plots
    set run [file join $root build signoff kowhai]
    set model_run ""
    set plots [file join $root build datasheet]
    set table_path ""
    if {[llength $argv] % 2} {
        usage
    }
    foreach {option value} $argv {
        switch -- $option {
            --run { set run [file normalize $value] }
            --model-run { set model_run [file normalize $value] }
            --plots { set plots [file normalize $value] }
            --table { set table_path [file normalize $value] }
            default { usage }
        }
    }
    if {$model_run eq ""} {
        set model_run $run
    }
    set between_markers [expr {$table_path ne ""}]
    if {!$between_markers} {
        set table_path [file join $plots characteristics.md]
    }
    if {![file isdirectory $run]} {
        error "run folder [shown $run] does not exist; run make signoff first"
    }

    # read the rated drive
    if {![regexp {prated_dbm=([-0-9.]+)} [read_text [file join $root benches rated.inc]] -> rated]} {
        error "benches/rated.inc gives no prated_dbm"
    }

    # read and check every table before drawing
    say "reading the pa sweeps in [shown $run]"
    set sweeps [read_sweeps $run]
    say "reading the model's band tables in [shown $model_run]"
    set bands [read_bands $model_run]
    say "reading [shown [file join $run spec values.csv]]"
    set table [characteristics_table $run]

    # draw the curves
    set data [file join $root build datasheet data]
    file mkdir $data $plots
    output_power_curve $sweeps $run
    backoff_curve $sweeps $run
    rail_current_curve $sweeps $run
    gain_curve $sweeps $run
    band_curve $bands $model_run

    # write the characteristics
    write_table $table $table_path $between_markers
}

if {[catch {main $argv} message]} {
    puts stderr "datasheet: $message"
    exit 1
}
