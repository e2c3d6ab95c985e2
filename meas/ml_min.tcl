#!/usr/bin/env tclsh

source [file join [file dirname [info script]] wave.tcl]

wave::main "ml_min.tcl DATA WINDOWS" 2 {
    lassign $argv data_path windows_path
    set column ""
    set windows {}
    foreach entry [wave::read_spec $windows_path] {
        set arguments [lassign $entry number keyword]
        switch -- $keyword {
            column {
                if {[llength $arguments] != 1} {
                    error "$windows_path: line $number: column takes one name"
                }
                set column [lindex $arguments 0]
            }
            window {
                if {[llength $arguments] != 3} {
                    error "$windows_path: line $number: window takes a label and two times"
                }
                lassign $arguments label t0 t1
                lappend windows [list $label [wave::number $t0] [wave::number $t1]]
            }
            default {
                error "$windows_path: line $number: unknown keyword '$keyword'"
            }
        }
    }
    if {$column eq ""} {
        error "$windows_path: no column line"
    }
    if {![llength $windows]} {
        error "$windows_path: no window line"
    }

    set table [wave::read_table $data_path]
    set times [wave::scale $table]
    set values [wave::column $table $column]
    set lowest ""
    foreach window $windows {
        lassign $window label t0 t1
        lassign [wave::minimum $times $values $t0 $t1] level when
        if {$lowest eq "" || $level < $lowest} {
            set lowest $level
            set worst $label
            set worst_time $when
        }
    }
    puts [format "lowest in window %s at %.3f ns" $worst [expr {$worst_time * 1e9}]]
    puts [format "ml_min_v = %.4f" $lowest]
}
