# wiring between the core's blocks, as measured on the extracted core by meas/core_wires.tcl
# (build/core_wires.txt, one net and its capacitance in fF a line); the benches load each net of
# a block with it where the block meets the rest of the core

namespace eval wires {
    variable table build/core_wires.txt
    variable loaded {}
}

# net -> fF of a table; a missing, empty or garbled table is an error
proc wires::load_table {path} {
    if {![file readable $path]} {
        error "no wire table $path (make netlists measures it on the extracted core)"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set values [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]] || [lindex $line 1] < 0} {
            error "$path: unreadable line '$line'"
        }
        dict set values {*}$line
    }
    if {![dict size $values]} {
        error "$path holds no wire"
    }
    return $values
}

proc wires::all {} {
    variable table
    variable loaded
    if {![dict size $loaded]} {
        set loaded [load_table $table]
    }
    return $loaded
}

proc wires::fF {net} {
    set values [all]
    if {![dict exists $values $net]} {
        error "$wires::table has no wire $net"
    }
    return [dict get $values $net]
}

# the heaviest of the 16 word lines, for a row bench that stands for any row
proc wires::word_line {} {
    set worst 0.0
    for {set w 0} {$w < 16} {incr w} {
        set worst [expr {max($worst, [fF wl$w])}]
    }
    return $worst
}
