#!/usr/bin/env tclsh

source [file join [file dirname [info script]] wave.tcl]

proc edge {word path number} {
    if {$word ni {rise fall}} {
        error "$path: line $number: edge must be rise or fall, not '$word'"
    }
    return $word
}

# labels become part of figure names
proc label {word path number taken} {
    if {![regexp {^[a-z][a-z0-9_]*$} $word]} {
        error "$path: line $number: label must be lower-case letters, digits and underscores, not '$word'"
    }
    if {$word in $taken} {
        error "$path: line $number: label '$word' given twice"
    }
    return $word
}

wave::main "delay.tcl DATA SPEC" 2 {
    lassign $argv data_path spec_path
    set supply ""
    set trigger ""
    set target ""
    set stages {}
    set lows {}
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
            stage {
                if {[llength $arguments] != 3} {
                    error "$spec_path: line $number: stage takes a label, a column and an edge"
                }
                lassign $arguments name column direction
                set name [label $name $spec_path $number [dict keys $stages]]
                dict set stages $name [list $column [edge $direction $spec_path $number]]
            }
            low {
                if {[llength $arguments] != 2} {
                    error "$spec_path: line $number: low takes a label and a column"
                }
                lassign $arguments name column
                dict set lows [label $name $spec_path $number [dict keys $lows]] $column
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

    # every stage from the same trigger edge
    set stage_times {}
    dict for {name stage} $stages {
        lassign $stage column direction
        if {[catch {wave::cross_after $times [wave::column $table $column] $half $direction $start} crossing]} {
            error "stage $name: $crossing"
        }
        dict set stage_times $name $crossing
    }

    # lowest levels between the trigger and the target
    set low_levels {}
    dict for {name column} $lows {
        if {[catch {wave::minimum $times [wave::column $table $column] $start $end} lowest]} {
            error "low $name: $lowest"
        }
        dict set low_levels $name $lowest
    }

    puts [format "trigger at %.4f ns, target at %.4f ns" [expr {$start * 1e9}] [expr {$end * 1e9}]]
    puts [format "eval_to_flag_ns = %.4f" [expr {($end - $start) * 1e9}]]
    dict for {name crossing} $stage_times {
        puts [format "stage_%s_ns = %.4f" $name [expr {($crossing - $start) * 1e9}]]
    }
    dict for {name lowest} $low_levels {
        lassign $lowest level when
        puts [format "lowest %s at %.4f ns" $name [expr {$when * 1e9}]]
        puts [format "%s_min_v = %.4f" $name $level]
    }
}
