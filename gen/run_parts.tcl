#!/usr/bin/env tclsh
# usage: tclsh gen/run_parts.tcl BENCH PARTS
#
# Runs the decks BENCH0 to BENCH(PARTS-1) side by side, one ngspice thread each in a folder of its
# own, with the sign-off tool's models and row netlist, then prints their flags, and their energy
# and power where the decks have windows.

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "run_parts.tcl: $name is not set"
        exit 2
    }
}
if {[llength $argv] != 2 || ![string is integer -strict [lindex $argv 1]] || [lindex $argv 1] < 1} {
    puts stderr "usage: run_parts.tcl BENCH PARTS"
    exit 2
}
lassign $argv bench parts
set root [pwd]
source [file join $root gen launch.tcl]
source [file join $root gen deck.tcl]

proc deck_for {part} {
    global env root bench
    set in [open [file join $root build benches $bench$part.sp]]
    set lines [split [read $in] \n]
    close $in
    set includes {}
    set body {}
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+(\S+)} $line -> path]} {
            lappend includes [file join $root $path]
        } else {
            lappend body $line
        }
    }
    set out [list [lindex $lines 0] ".include $env(SIGNOFF_HEADER)"]
    foreach path [deck::signoff_includes $includes $env(SIGNOFF_NETLIST)] {
        lappend out ".include $path"
    }
    return [join [concat $out $body] \n]
}

proc start_error {log path} {
    global env
    set in [open $path]
    lassign [read $in] node bit
    close $in
    set in [open $log]
    set text [read $in]
    close $in
    if {![regexp -line "^start level of [string map {. \\.} $node] (\\S+)\$" $text -> level] || ![string is double -strict $level]} {
        return "$log has no start level of $node"
    }
    set expected [expr {$bit * $env(SIGNOFF_VDD)}]
    if {abs($level - $expected) > 0.1 * $env(SIGNOFF_VDD)} {
        return "$node starts at $level V, not at $expected V"
    }
    return ""
}

set names {}
for {set part 0} {$part < $parts} {incr part} {
    launch::deck part$part [file join $env(SIGNOFF_DIR) part$part] "[deck_for $part]\n"
    lappend names part$part
}
set failures [launch::wait $names]

set pairs {}
set failed 0
for {set part 0} {$part < $parts} {incr part} {
    set folder [file join $env(SIGNOFF_DIR) part$part]
    set log [file join $folder run.log]
    if {[dict exists $failures part$part]} {
        puts stderr "run_parts.tcl: part $part failed: [dict get $failures part$part]"
        set failed 1
        continue
    }

    # ngspice drops an .ic on a node it does not know, so the store node read back at the start
    # must be at the level that the deck set
    if {[catch {start_error $log [file join $root build benches $bench$part.start]} message] || $message ne ""} {
        puts stderr "run_parts.tcl: part $part: $message"
        set failed 1
        continue
    }
    set window [file join $root build benches $bench$part.window]
    if {[file exists $window]} {
        lappend pairs [file join $folder $bench$part.txt] $window
    }
}
if {$failed} {
    exit 1
}

# energy and power where the decks have windows, every deck or none
if {[llength $pairs]} {
    if {[llength $pairs] != 2 * $parts} {
        puts stderr "run_parts.tcl: only [expr {[llength $pairs] / 2}] of $parts decks of $bench have a window"
        exit 1
    }
    puts [exec tclsh [file join $root meas energy.tcl] {*}$pairs]
}
for {set part 0} {$part < $parts} {incr part} {
    set report [exec tclsh [file join $root meas flags.tcl] \
        [file join $env(SIGNOFF_DIR) part$part $bench$part.txt] \
        [file join $root build benches $bench$part.expect]]
    # one count for the whole bench
    foreach line [split $report \n] {
        if {[regexp {^wrong_flags\s*=\s*(\S+)} $line -> count]} {
            lappend counts $count
        } else {
            puts $line
        }
    }
}
puts "wrong_flags = [tcl::mathop::+ {*}$counts]"
