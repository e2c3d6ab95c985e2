#!/usr/bin/env tclsh

source [file join [file dirname [info script]] wave.tcl]

wave::main "ml_min.tcl DATA WINDOWS" 2 {
    lassign $argv data_path windows_path
    set column ""
    set supply ""
    set race {}
    set windows {}
    foreach entry [wave::read_spec $windows_path] {
        set arguments [lassign $entry number keyword]
        switch -- $keyword {
            column - supply {
                if {[llength $arguments] != 1} {
                    error "$windows_path: line $number: $keyword takes one name"
                }
                set $keyword [lindex $arguments 0]
            }
            race {
                if {[llength $arguments] != 2} {
                    error "$windows_path: line $number: race takes the nl and en3 columns"
                }
                set race $arguments
            }
            window {
                if {[llength $arguments] ni {3 4}} {
                    error "$windows_path: line $number: window takes a label, two times and an optional race"
                }
                lassign $arguments label t0 t1 kind
                if {$kind ni {"" race}} {
                    error "$windows_path: line $number: unknown window kind '$kind'"
                }
                lappend windows [list $label [wave::number $t0] [wave::number $t1] [expr {$kind eq "race"}]]
            }
            default {
                error "$windows_path: line $number: unknown keyword '$keyword'"
            }
        }
    }
    foreach {name value} [list column $column supply $supply race $race] {
        if {$value eq ""} {
            error "$windows_path: no $name line"
        }
    }
    if {![llength $windows]} {
        error "$windows_path: no window line"
    }
    if {![llength [lsearch -all -index 3 $windows 1]]} {
        error "$windows_path: no race window"
    }

    set table [wave::read_table $data_path]
    set times [wave::scale $table]
    set values [wave::column $table $column]
    set half [expr {[wave::mean $times [wave::column $table $supply]] / 2.0}]
    if {$half <= 0} {
        error "supply column $supply has no positive mean"
    }
    lassign $race nl_column en3_column
    set nl [wave::column $table $nl_column]
    set en3 [wave::column $table $en3_column]

    # lowest ml in every window; nl where en3 first rises through half supply in a race window
    set lowest ""
    set highest_nl ""
    foreach window $windows {
        lassign $window label t0 t1 is_race
        lassign [wave::minimum $times $values $t0 $t1] level when
        if {$lowest eq "" || $level < $lowest} {
            set lowest $level
            set worst $label
            set worst_time $when
        }
        if {!$is_race} {
            continue
        }
        wave::check_window $times $t0 $t1
        set rise [lindex [wave::crossings $times $en3 $half rise $t0] 0]
        if {$rise eq "" || $rise > $t1} {
            error "window $label: en3 does not rise through half supply"
        }
        set level [wave::at $times $nl $rise]
        if {$highest_nl eq "" || $level > $highest_nl} {
            set highest_nl $level
            set race_worst $label
            set race_time $rise
        }
    }
    puts [format "lowest ml in window %s at %.3f ns" $worst [expr {$worst_time * 1e9}]]
    puts [format "highest nl at en3 in window %s at %.3f ns" $race_worst [expr {$race_time * 1e9}]]
    puts [format "ml_min_v = %.4f" $lowest]
    puts [format "nl_at_en3_v = %.4f" $highest_nl]
}
