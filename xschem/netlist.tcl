#!/usr/bin/env tclsh
# Leaf netlister

# Read the port order and parameters of a symbol
proc symbol_interface {symbol} {
    set handle [open $symbol r]
    set text [read $handle]
    close $handle
    set ports {}
    foreach {whole name} [regexp -all -inline -line {^B 5 [^\{]*\{name=(\S+)} $text] {
        lappend ports $name
    }
    set parameters {}
    if {[regexp {template="([^"]*)"} $text -> template]} {
        foreach word [split [string map {\n " "} $template] " "] {
            if {$word eq "" || [regexp {^(name|spiceprefix)=} $word]} continue
            lappend parameters $word
        }
    }
    return [list $ports $parameters]
}

if {[llength $argv] != 2} {
    puts stderr "usage: netlist.tcl BLOCK OUTDIR"
    exit 2
}
lassign $argv block outdir
set here [file dirname [file normalize [info script]]]
set schematic [file join $here $block.sch]
set symbol [file join $here $block.sym]
foreach path [list $schematic $symbol] {
    if {![file exists $path]} {
        puts stderr "netlist.tcl: $path is missing"
        exit 1
    }
}
file mkdir $outdir
set outdir [file normalize $outdir]
set netlist [file join $outdir $block.spice]
file delete -force $netlist
if {[info exists env(HOME)]} {
    file mkdir [file join $env(HOME) .xschem]
}

# Netlist the schematic as a subcircuit
puts "netlisting $block"
if {[catch {exec xschem -n -s -q -x --rcfile [file join $here xschemrc] \
        --tcl {set top_is_subckt 1; set undo_type memory} \
        -o $outdir -N $block.spice $schematic 2>@1} message]} {
    puts stderr "netlist.tcl: xschem failed on $block: $message"
    exit 1
}

# Write the subcircuit line from the symbol
# xschem writes parameters only when it expands a child, so a leaf netlisted alone needs them here.
set handle [open $netlist r]
set text [read $handle]
close $handle
if {[regexp {IS MISSING} $text]} {
    puts stderr "netlist.tcl: a symbol of $block is missing"
    exit 1
}
lassign [symbol_interface $symbol] ports parameters
if {![regexp -line {^\*\.PININFO (.*)$} $text -> pininfo]} {
    puts stderr "netlist.tcl: $block has no pins"
    exit 1
}
set pins {}
foreach entry $pininfo {
    lappend pins [lindex [split $entry :] 0]
}
if {[lsort $pins] ne [lsort $ports]} {
    puts stderr "netlist.tcl: pins of $block.sch ($pins) differ from $block.sym ($ports)"
    exit 1
}
set line ".subckt $block [join $ports " "]"
if {[llength $parameters]} {
    append line " [join $parameters " "]"
}
if {![regsub -line "^\\.subckt $block\\M.*$" $text $line text]} {
    puts stderr "netlist.tcl: no .subckt $block in $netlist"
    exit 1
}
set handle [open $netlist w]
puts -nonewline $handle $text
close $handle
