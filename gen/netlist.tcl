#!/usr/bin/env tclsh
# usage: tclsh gen/netlist.tcl cells/NAME.sch build/cells
#
# xschem writes a top-level schematic with its .subckt and .ends lines commented out, so they are
# restored here. The port order is the order of the pin instances in the schematic.

lassign $argv schematic outdir
if {$schematic eq "" || $outdir eq ""} {
    puts stderr "usage: netlist.tcl SCHEMATIC OUTDIR"
    exit 2
}
set name [file rootname [file tail $schematic]]
file mkdir $outdir
set work [file join $outdir xschem_$name]
file mkdir $work

# xschem wants a user folder even when it reads no user settings
set home [expr {[info exists env(HOME)] && $env(HOME) ne "" ? $env(HOME) : $work}]
file mkdir [file join $home .xschem]
set env(HOME) $home

set rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc]
set env(PDK) ihp-sg13g2
set env(XSCHEM_USER_LIBRARY_PATH) [file normalize [file dirname $schematic]]
set raw [file join $work $name.spice]
file delete $raw
if {[catch {exec xschem -n -s -q -x --rcfile $rcfile --tcl {set undo_type memory} \
        -o $work [file normalize $schematic] 2>@1} log]} {
    # xschem exits non-zero on some hosts after a good netlist, so the file decides
    puts stderr $log
}
if {![file exists $raw]} {
    puts stderr "netlist.tcl: xschem wrote no netlist for $schematic"
    exit 1
}

set in [open $raw]
set text [read $in]
close $in
set lines {}
set seen_subckt 0
set in_header 0
foreach line [split $text \n] {
    if {[regexp {^\*\*\.subckt } $line]} {
        # bus pins come comma separated
        set line [string map {, " "} [string range $line 2 end]]
        set seen_subckt 1
        set in_header 1
    } elseif {$in_header && [regexp {^\*\+(.*)$} $line -> rest]} {
        # a long pin list goes on in commented continuation lines
        lset lines end "[lindex $lines end] [string map {, " "} [string trim $rest]]"
        continue
    } elseif {[regexp {^\*\*\.ends} $line]} {
        set line [string range $line 2 end]
    } elseif {[string trim $line] eq ".end"} {
        continue
    }
    if {![regexp {^\*\+} $line]} {
        set in_header [expr {$in_header && [regexp {^\.subckt } $line]}]
    }
    lappend lines $line
}
if {!$seen_subckt} {
    puts stderr "netlist.tcl: no .subckt line in the netlist of $schematic"
    exit 1
}
set out [open [file join $outdir $name.spice] w]
puts $out [join $lines \n]
close $out
