# Device nodes of a SPICE hierarchy

namespace eval devices {}

# Read a SPICE file as trimmed lines, continuations joined
proc devices::read_lines {path} {
    if {![file exists $path]} {
        error "netlist $path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return [join_lines $text]
}

# Split SPICE text into trimmed lines, continuations joined
proc devices::join_lines {text} {
    set joined {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match +* $line] && [llength $joined]} {
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }
    return $joined
}

# Read subcircuits from SPICE files: name -> {ports lines}
proc devices::read_subcircuits {paths} {
    set subcircuits {}
    foreach path $paths {
        set current ""
        foreach line [read_lines $path] {
            set lower [string tolower $line]
            if {[string match .subckt* $lower]} {
                set words [regexp -all -inline {\S+} $lower]
                set current [lindex $words 1]
                set ports {}
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] >= 0} break
                    lappend ports $word
                }
                dict set subcircuits $current [dict create ports $ports lines {}]
            } elseif {[string match .ends* $lower]} {
                set current ""
            } elseif {$current ne "" && [string match x* $lower]} {
                dict with subcircuits $current {
                    lappend lines $lower
                }
            }
        }
    }
    return $subcircuits
}

# Split an instance line into name, nodes and subcircuit name
proc devices::instance {line} {
    set words {}
    foreach word [regexp -all -inline {\S+} $line] {
        if {[string first = $word] >= 0} break
        lappend words $word
    }
    return [list [lindex $words 0] [lrange $words 1 end-1] [lindex $words end]]
}

# Walk from one instance and collect every device of the given models
# Returns a list of {model path node node ...} with nodes named as ngspice names them.
proc devices::collect {subcircuits top_name top_nodes top_subcircuit models {prefix ""}} {
    if {![dict exists $subcircuits $top_subcircuit]} {
        error "subcircuit $top_subcircuit is not defined"
    }
    set definition [dict get $subcircuits $top_subcircuit]
    set path [expr {$prefix eq "" ? $top_name : "$prefix.$top_name"}]
    set map {}
    foreach port [dict get $definition ports] node $top_nodes {
        dict set map $port $node
    }
    set found {}
    foreach line [dict get $definition lines] {
        lassign [instance $line] name nodes child
        set resolved {}
        foreach node $nodes {
            if {[dict exists $map $node]} {
                lappend resolved [dict get $map $node]
            } elseif {$node eq "0"} {
                lappend resolved 0
            } else {
                lappend resolved "$path.$node"
            }
        }
        if {[lsearch -exact $models $child] >= 0} {
            lappend found [concat [list $child "$path.$name"] $resolved]
        } elseif {[dict exists $subcircuits $child]} {
            set found [concat $found [collect $subcircuits $name $resolved $child $models $path]]
        }
    }
    return $found
}

# A node as an ngspice vector expression
proc devices::voltage {node} {
    expr {$node eq "0" ? "0" : "v($node)"}
}

# Control lines for the largest terminal-pair voltage over the listed devices
proc devices::stress_lines {devices name} {
    set lines [list "let $name = 0"]
    set pairs {}
    foreach device $devices {
        set nodes [lrange $device 2 5]
        foreach {a b} {0 1 0 2 1 2 0 3 1 3 2 3} {
            set pair [lsort [list [lindex $nodes $a] [lindex $nodes $b]]]
            if {[lindex $pair 0] ne [lindex $pair 1]} {
                dict set pairs $pair 1
            }
        }
    }
    foreach pair [dict keys $pairs] {
        lassign $pair a b
        lappend lines "let pair = vecmax(abs([devices::voltage $a] - [devices::voltage $b]))"
        lappend lines "if pair > $name" "let $name = pair" "end"
    }
    lappend lines "print $name"
    return $lines
}

# Control lines for the highest drain voltage over the listed devices
proc devices::drain_lines {devices name} {
    set lines [list "let $name = 0"]
    foreach node [lsort -unique [lmap device $devices {lindex $device 2}]] {
        lappend lines "let drain = vecmax([devices::voltage $node])"
        lappend lines "if drain > $name" "let $name = drain" "end"
    }
    lappend lines "print $name"
    return $lines
}

# SPICE levels that a netlist does not define already
# Once the core is drawn, signoff's netlist holds the extracted kowhai_core.
proc devices::levels {netlist directory} {
    if {![file exists $netlist]} {
        error "netlist $netlist is missing"
    }
    set handle [open $netlist r]
    set text [string tolower [read $handle]]
    close $handle
    set result {}
    foreach level {kowhai_core kowhai_pa} {
        if {![regexp -line "^\\.subckt\\s+$level\\M" $text]} {
            lappend result [file join $directory $level.spice]
        }
    }
    return $result
}
