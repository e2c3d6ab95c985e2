#!/usr/bin/env tclsh

source [file join [file dirname [info script]] wave.tcl]

# each pair is one record with its window; energy is shared over all their searches and power
# over all their windows
proc record_energy {data_path window_path} {
    set current ""
    set supply ""
    set window ""
    foreach entry [wave::read_spec $window_path] {
        set arguments [lassign $entry number keyword]
        switch -- $keyword {
            current - supply {
                if {[llength $arguments] != 1} {
                    error "$window_path: line $number: $keyword takes one column"
                }
                set $keyword [lindex $arguments 0]
            }
            window {
                if {[llength $arguments] != 3} {
                    error "$window_path: line $number: window takes two times and a count"
                }
                lassign $arguments t0 t1 count
                if {![string is integer -strict $count] || $count < 1} {
                    error "$window_path: line $number: count must be a positive integer"
                }
                set window [list [wave::number $t0] [wave::number $t1] $count]
            }
            default {
                error "$window_path: line $number: unknown keyword '$keyword'"
            }
        }
    }
    foreach {name value} [list current $current supply $supply window $window] {
        if {$value eq ""} {
            error "$window_path: no $name line"
        }
    }
    lassign $window t0 t1 count

    # ngspice gives a source delivering power a negative branch current
    set table [wave::read_table $data_path]
    set times [wave::scale $table]
    set power {}
    foreach i [wave::column $table $current] v [wave::column $table $supply] {
        lappend power [expr {-$i * $v}]
    }
    return [list [wave::integral $times $power $t0 $t1] [expr {$t1 - $t0}] $count]
}

wave::main "energy.tcl DATA WINDOW \[DATA WINDOW ...\]" pairs {
    set energy 0.0
    set duration 0.0
    set searches 0
    foreach {data_path window_path} $argv {
        lassign [record_energy $data_path $window_path] part_energy part_duration part_count
        set energy [expr {$energy + $part_energy}]
        set duration [expr {$duration + $part_duration}]
        incr searches $part_count
    }
    puts [format "energy_pj = %.4f" [expr {$energy / $searches * 1e12}]]
    puts [format "power_uw = %.3f" [expr {$energy / $duration * 1e6}]]
}
