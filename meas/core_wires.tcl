#!/usr/bin/env tclsh
# usage: tclsh meas/core_wires.tcl CORE_SCHEMATIC CORE_EXTRACTED [LEAF_EXTRACTED ...]
#
# Prints the wiring capacitance of each net between the blocks of the core, taken from the
# extracted core, less what the extracted leaves already carry on their own ports.

proc read_lines {path} {
    if {![file exists $path]} {
        error "no netlist $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    # continuation lines
    return [split [regsub -all {\n\+} $text " "] \n]
}

proc farads {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 a 1e-18}
    if {[regexp -nocase {^([-+0-9.eE]+)([fpnuma]?)F?$} $text -> number suffix] && [string is double -strict $number]} {
        set factor 1.0
        if {$suffix ne ""} {
            set factor [dict get $scale [string tolower $suffix]]
        }
        return [expr {$number * $factor}]
    }
    error "unreadable capacitance '$text'"
}

# the one .subckt of a netlist named NAME, as its ports and its body lines
proc subckt {path name} {
    set ports {}
    set body {}
    set inside 0
    set found 0
    foreach line [read_lines $path] {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $line -> found_name rest]} {
            set inside [expr {$found_name eq $name}]
            if {$inside} {
                set ports [regexp -all -inline {\S+} $rest]
                set found 1
            }
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set inside 0
        } elseif {$inside} {
            lappend body $line
        }
    }
    if {!$found} {
        error "$path has no subcircuit $name"
    }
    return [list $ports $body]
}

# name, ports and body of the first .subckt of a netlist, for a leaf's extraction
proc first_subckt {path} {
    foreach line [read_lines $path] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            return [list $name {*}[subckt $path $name]]
        }
    }
    error "$path has no subcircuit"
}

# total capacitance of each net over every C line, in fF
proc net_caps {body path} {
    set caps [dict create]
    set count 0
    foreach line $body {
        if {![regexp -nocase {^c\S*\s} $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 4} {
            error "$path: short capacitor line '$line'"
        }
        lassign $fields name first second value
        set fF [expr {[farads $value] * 1e15}]
        foreach net [list $first $second] {
            set sum [expr {[dict exists $caps $net] ? [dict get $caps $net] : 0.0}]
            dict set caps $net [expr {$sum + $fF}]
        }
        incr count
    }
    if {$count == 0} {
        error "$path: no capacitor lines"
    }
    return $caps
}

if {[llength $argv] < 2} {
    puts stderr "usage: core_wires.tcl CORE_SCHEMATIC CORE_EXTRACTED \[LEAF_EXTRACTED ...\]"
    exit 2
}
set leaves [lassign $argv schematic extracted]

if {[catch {
    lassign [subckt $schematic hawcam_core] core_ports core_body

    # nets of the core level and the instances on them
    set nets [dict create]
    foreach net $core_ports {
        dict set nets $net 1
    }
    set instances {}
    foreach line $core_body {
        if {[regexp -nocase {^x} $line]} {
            set fields [regexp -all -inline {\S+} $line]
            lappend instances [list [lindex $fields end] [lrange $fields 1 end-1]]
            foreach net [lrange $fields 1 end-1] {
                dict set nets $net 1
            }
        }
    }

    lassign [subckt $extracted hawcam_core] ports body
    set wires [net_caps $body $extracted]

    # each drawn leaf's own wiring on its ports, taken off the net it sits on
    foreach path $leaves {
        lassign [first_subckt $path] name leaf_ports leaf_body
        set leaf_caps [net_caps $leaf_body $path]
        set placed 0
        foreach instance $instances {
            lassign $instance subckt connections
            if {$subckt ne $name} {
                continue
            }
            if {[llength $connections] != [llength $leaf_ports]} {
                error "$path: $name has [llength $leaf_ports] ports, an instance of it [llength $connections]"
            }
            foreach port $leaf_ports net $connections {
                if {[dict exists $leaf_caps $port] && [dict exists $wires $net]} {
                    dict set wires $net [expr {[dict get $wires $net] - [dict get $leaf_caps $port]}]
                }
            }
            incr placed
        }
        if {!$placed} {
            error "$path: no instance of $name in the core"
        }
    }

    set lines {}
    foreach net [lsort -dictionary [dict keys $nets]] {
        if {[regexp {^(vdd|vss)} $net] || ![dict exists $wires $net]} {
            continue
        }
        # A leaf alone sees fringe at its edges where the core continues the same net, so its
        # share can exceed the core's by a little; more than 0.5 fF is a wrong instance or net.
        set fF [dict get $wires $net]
        if {$fF < -0.5} {
            error "net $net: its leaves carry [format %.2f [expr {-$fF}]] fF more than the core"
        }
        lappend lines [format "%s %.2f" $net [expr {max(0.0, $fF)}]]
    }
    if {![llength $lines]} {
        error "no wire of the core level in $extracted"
    }
} message]} {
    puts stderr "core_wires.tcl: $message"
    exit 1
}
puts [join $lines \n]
