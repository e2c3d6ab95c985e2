#!/usr/bin/env tclsh

source [file join [file dirname [info script]] wave.tcl]

proc edge {word path number} {
    if {$word ni {rise fall}} {
        error "$path: line $number: edge must be rise or fall, not '$word'"
    }
    return $word
}

wave::main "delay.tcl DATA SPEC" 2 {
    lassign $argv data_path spec_path
    set supply ""
    set trigger ""
    set target ""
    foreach entry [wave::read_spec $spec_path] {
        set arguments [lassign $entry number keyword]
        switch -- $keyword {
            supply {
                if {[llength $arguments] != 1} {
                    error "$spec_path: line $number: supply takes one column"
                }
                set supply [lindex $arguments 0]
            }
            trig {
                if {[llength $arguments] != 3} {
                    error "$spec_path: line $number: trig takes a column, an edge and a count"
                }
                lassign $arguments column direction count
                set trigger [list $column [edge $direction $spec_path $number] $count]
            }
            targ {
                if {[llength $arguments] != 2} {
                    error "$spec_path: line $number: targ takes a column and an edge"
                }
                lassign $arguments column direction
                set target [list $column [edge $direction $spec_path $number]]
            }
            default {
                error "$spec_path: line $number: unknown keyword '$keyword'"
            }
        }
    }
    foreach {name value} [list supply $supply trig $trigger targ $target] {
        if {$value eq ""} {
            error "$spec_path: no $name line"
        }
    }

    set table [wave::read_table $data_path]
    set times [wave::scale $table]
    set half [expr {[wave::mean $times [wave::column $table $supply]] / 2.0}]
    if {$half <= 0} {
        error "supply column $supply has no positive mean"
    }
    lassign $trigger column direction count
    set start [wave::cross $times [wave::column $table $column] $half $direction $count]
    lassign $target column direction
    set end [wave::cross_after $times [wave::column $table $column] $half $direction $start]
    puts [format "trigger at %.4f ns, target at %.4f ns" [expr {$start * 1e9}] [expr {$end * 1e9}]]
    puts [format "eval_to_flag_ns = %.4f" [expr {($end - $start) * 1e9}]]
}
