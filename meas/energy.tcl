#!/usr/bin/env tclsh

source [file join [file dirname [info script]] wave.tcl]

# A window file names the supply groups in order on a groups line, and gives a group line for each
# name with one or more pairs of current and supply columns, whose power adds up.
proc read_window {path} {
    set names {}
    set declared 0
    set columns [dict create]
    set window ""
    foreach entry [wave::read_spec $path] {
        set arguments [lassign $entry number keyword]
        switch -- $keyword {
            groups {
                if {$declared} {
                    error "$path: line $number: second groups line"
                }
                if {![llength $arguments]} {
                    error "$path: line $number: groups names no group"
                }
                foreach name $arguments {
                    if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
                        error "$path: line $number: '$name' is not a group name"
                    }
                    if {$name in $names} {
                        error "$path: line $number: group $name is named twice"
                    }
                    lappend names $name
                }
                set declared 1
            }
            group {
                set pairs [lassign $arguments name]
                if {![llength $pairs] || [llength $pairs] % 2} {
                    error "$path: line $number: group takes a name and pairs of a current column and a supply column"
                }
                if {[dict exists $columns $name]} {
                    error "$path: line $number: group $name is given twice"
                }
                dict set columns $name [list $number $pairs]
            }
            window {
                if {[llength $arguments] != 3} {
                    error "$path: line $number: window takes two times and a count"
                }
                lassign $arguments t0 t1 count
                if {![string is integer -strict $count] || $count < 1} {
                    error "$path: line $number: count must be a positive integer"
                }
                set window [list [wave::number $t0] [wave::number $t1] $count]
            }
            default {
                error "$path: line $number: unknown keyword '$keyword'"
            }
        }
    }
    if {$window eq ""} {
        error "$path: no window line"
    }
    if {!$declared} {
        error "$path: no groups line"
    }
    dict for {name entry} $columns {
        if {$name ni $names} {
            error "$path: line [lindex $entry 0]: group $name is not in the groups line"
        }
    }
    set groups {}
    foreach name $names {
        if {![dict exists $columns $name]} {
            error "$path: no group line for $name"
        }
        lappend groups [list $name [lindex [dict get $columns $name] 1]]
    }
    return [list $groups $window]
}

# energy of each group of one record in its window, as a list of name and energy, with the
# window's length and count
proc record_energy {data_path window_path} {
    lassign [read_window $window_path] groups window
    lassign $window t0 t1 count

    # ngspice gives a source delivering power a negative branch current
    set table [wave::read_table $data_path]
    set times [wave::scale $table]
    set energies {}
    foreach group $groups {
        lassign $group name pairs
        set power [lrepeat [llength $times] 0.0]
        foreach {current supply} $pairs {
            set sum {}
            foreach p $power i [wave::column $table $current] v [wave::column $table $supply] {
                lappend sum [expr {$p - $i * $v}]
            }
            set power $sum
        }
        lappend energies $name [wave::integral $times $power $t0 $t1]
    }
    return [list $energies [expr {$t1 - $t0}] $count]
}

# energy is shared over the searches of every record and power over all their windows, for each
# group and for their sum
wave::main "energy.tcl DATA WINDOW \[DATA WINDOW ...\]" pairs {
    set totals {}
    set duration 0.0
    set searches 0
    foreach {data_path window_path} $argv {
        lassign [record_energy $data_path $window_path] energies part_duration part_count
        if {![llength $totals]} {
            set first $window_path
            foreach {name energy} $energies {
                dict set totals $name 0.0
            }
        } elseif {[dict keys $energies] ne [dict keys $totals]} {
            error "$window_path has the groups '[join [dict keys $energies]]', $first has '[join [dict keys $totals]]'"
        }
        foreach {name energy} $energies {
            dict set totals $name [expr {[dict get $totals $name] + $energy}]
        }
        set duration [expr {$duration + $part_duration}]
        incr searches $part_count
    }

    set energy 0.0
    dict for {name group_energy} $totals {
        puts [format "energy_%s_pj = %.4f" $name [expr {$group_energy / $searches * 1e12}]]
        set energy [expr {$energy + $group_energy}]
    }
    puts [format "energy_pj = %.4f" [expr {$energy / $searches * 1e12}]]
    puts [format "power_uw = %.3f" [expr {$energy / $duration * 1e6}]]
}
