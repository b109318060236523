#!/usr/bin/env tclsh
# Parallel fingers of the extracted core merged

namespace eval merge {}

source [file join [file dirname [file dirname [file normalize [info script]]]] benches devices.tcl]

# Value of a SPICE number with an optional scale suffix
proc merge::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(t|g|meg|k|m|u|n|p|f)?$} $text -> mantissa suffix]} {
        error "'$text' is not a number"
    }
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    expr {$mantissa * [dict get $scales [string tolower $suffix]]}
}

# Split a device line into name, nodes, model and parameters
proc merge::device {line} {
    set nodes {}
    set parameters {}
    set words [regexp -all -inline {\S+} $line]
    foreach word [lrange $words 1 end] {
        if {[regexp {^([A-Za-z_]+)=(.+)$} $word -> key value]} {
            dict set parameters [string tolower $key] $value
        } else {
            lappend nodes $word
        }
    }
    return [list [lindex $words 0] [lrange $nodes 0 end-1] [lindex $nodes end] $parameters]
}

# Merge every set of single-finger MOS devices that share all four nodes, length and width
# Each set becomes one finger of their mean junction areas, copied N times with m, and mult = N
# scales its mismatch as N fingers. One device with nf = N is not the same circuit, because
# the kit's body resistors are fixed per instance and would then carry N fingers' junctions.
proc merge::fingers {lines} {
    set kept {}
    set groups {}
    set order {}
    foreach line $lines {
        if {![regexp -nocase {^x\S*\s.*\msky130_fd_pr__[np]fet_\S+} $line]} {
            lappend kept $line
            continue
        }
        lassign [device $line] name nodes model parameters
        if {[llength $nodes] != 4} {
            error "device $name has [llength $nodes] nodes, not four"
        }
        foreach key {w l ad as pd ps} {
            if {![dict exists $parameters $key]} {
                error "device $name has no $key"
            }
            if {[catch {number [dict get $parameters $key]} value]} {
                error "device $name has $key = '[dict get $parameters $key]', not a number"
            }
            dict set parameters $key $value
        }
        foreach key {nf m mult} {
            if {[dict exists $parameters $key] && [number [dict get $parameters $key]] != 1} {
                error "device $name has $key = [dict get $parameters $key], but only single fingers are merged"
            }
        }

        # put drain and source in one order, with their areas
        lassign $nodes drain gate source body
        set drain_area [dict get $parameters ad]
        set source_area [dict get $parameters as]
        set drain_perimeter [dict get $parameters pd]
        set source_perimeter [dict get $parameters ps]
        if {[string compare $drain $source] > 0} {
            lassign [list $source $drain] drain source
            lassign [list $source_area $drain_area] drain_area source_area
            lassign [list $source_perimeter $drain_perimeter] drain_perimeter source_perimeter
        }

        set key [list $model $drain $gate $source $body [dict get $parameters l] [dict get $parameters w]]
        if {![dict exists $groups $key]} {
            dict set groups $key {count 0 ad 0.0 as 0.0 pd 0.0 ps 0.0}
            lappend order $key
        }
        dict with groups $key {
            incr count
            set ad [expr {$ad + $drain_area}]
            set as [expr {$as + $source_area}]
            set pd [expr {$pd + $drain_perimeter}]
            set ps [expr {$ps + $source_perimeter}]
        }
    }

    # write the merged devices just before the end of the subcircuit
    set merged {}
    set index 0
    foreach key $order {
        lassign $key model drain gate source body length width
        set group [dict get $groups $key]
        set count [dict get $group count]
        set means [lmap name {ad as pd ps} {expr {[dict get $group $name] / $count}}]
        lappend merged [format "XM%d %s %s %s %s %s l=%s w=%.6g ad=%.6g as=%.6g pd=%.6g ps=%.6g m=%d mult=%d" \
            $index $drain $gate $source $body $model $length $width {*}$means $count $count]
        incr index
    }
    set result {}
    set placed 0
    foreach line $kept {
        if {!$placed && [regexp -nocase {^\.ends} $line]} {
            set result [concat $result $merged]
            set placed 1
        }
        lappend result $line
    }
    if {!$placed} {
        error "the netlist has no .ends"
    }
    return [list $result [llength $order] [expr {[llength $lines] - [llength $kept]}]]
}

proc merge::main {argv} {
    if {[llength $argv] != 2} {
        error "usage: merge.tcl EXTRACTED MERGED"
    }
    lassign $argv source target
    lassign [fingers [devices::read_lines $source]] lines devices fingers
    if {!$fingers} {
        error "$source has no MOS device"
    }
    file mkdir [file dirname $target]
    set handle [open $target w]
    puts $handle "* written by layout/merge.tcl from $source"
    puts $handle [join $lines \n]
    close $handle
    puts "merge: $fingers fingers became $devices devices in $target"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {merge::main $argv} message]} {
        puts stderr "merge: $message"
        exit 1
    }
}
