# subcircuit text from the cell netlists, and small writers shared by the generators

namespace eval spicelib {}

# every .subckt block of a netlist file, as a dict name -> text
proc spicelib::subckts {path} {
    if {![file exists $path]} {
        error "no netlist $path (run make cells first)"
    }
    set in [open $path]
    set lines [split [read $in] \n]
    close $in
    set blocks [dict create]
    set name ""
    foreach line $lines {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> found]} {
            set name $found
            set body [list $line]
        } elseif {$name ne ""} {
            lappend body $line
            if {[regexp -nocase {^\.ends} $line]} {
                dict set blocks $name [join $body \n]
                set name ""
            }
        }
    }
    if {[dict size $blocks] == 0} {
        error "no .subckt in $path"
    }
    return $blocks
}

# port names of one subcircuit, in order
proc spicelib::ports {text} {
    set first [lindex [split $text \n] 0]
    return [lrange $first 2 end]
}

# subcircuits of several cell netlists, each name once, children first
proc spicelib::collect {celldir cells} {
    set all [dict create]
    foreach cell $cells {
        dict for {name text} [subckts [file join $celldir $cell.spice]] {
            if {![dict exists $all $name]} {
                dict set all $name $text
            }
        }
    }
    return $all
}

# one instance line, connected by port name; a missing port is an error
proc spicelib::instance {name subckt ports connections} {
    dict for {port net} $connections {
        if {$port ni $ports} {
            error "instance $name of $subckt connects $port, which is no port of $subckt"
        }
    }
    set nets {}
    foreach port $ports {
        if {![dict exists $connections $port]} {
            error "instance $name of $subckt leaves port $port open"
        }
        lappend nets [dict get $connections $port]
    }
    return "$name [join $nets] $subckt"
}

proc spicelib::wire {name net fF {ground vss}} {
    return "xc$name $net $ground cparasitic c=[format %.2f $fF]f"
}

# Inside a subcircuit, ngspice 45 turns a node named like a parameter (vdd) into {vdd} on an
# instance line of more than 100 nodes and leaves it floating, so such a line is refused.
proc spicelib::write {path text} {
    set depth 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s} $line]} {
            incr depth
        } elseif {[regexp -nocase {^\.ends} $line]} {
            incr depth -1
        } elseif {$depth > 0 && [regexp -nocase {^x(\S+)} $line -> name]} {
            set nodes [expr {[llength [regexp -all -inline {\S+} $line]] - 2}]
            if {$nodes > 100} {
                error "instance x$name in $path has $nodes nodes inside a subcircuit (at most 100)"
            }
        }
    }
    file mkdir [file dirname $path]
    set out [open $path w]
    puts -nonewline $out $text
    close $out
}
