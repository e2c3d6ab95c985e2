#!/usr/bin/env tclsh

source [file join [file dirname [info script]] wave.tcl]

proc read_spec {path} {
    set spec [dict create]
    foreach entry [wave::read_spec $path] {
        set arguments [lassign $entry number keyword]
        switch -- $keyword {
            supply {
                if {[llength $arguments] != 1} {
                    error "$path: line $number: supply takes one column"
                }
                dict set spec supply [lindex $arguments 0]
            }
            trigger {
                if {[llength $arguments] != 2 || [lindex $arguments 1] ni {rise fall}} {
                    error "$path: line $number: trigger takes a column and rise or fall"
                }
                dict set spec trigger $arguments
            }
            columns {
                if {![llength $arguments]} {
                    error "$path: line $number: columns names no column"
                }
                dict set spec columns $arguments
            }
            from {
                if {[llength $arguments] != 1} {
                    error "$path: line $number: from takes one time"
                }
                dict set spec from [wave::number [lindex $arguments 0]]
            }
            default {
                error "$path: line $number: unknown keyword '$keyword'"
            }
        }
    }
    foreach keyword {supply trigger columns from} {
        if {![dict exists $spec $keyword]} {
            error "$path: no $keyword line"
        }
    }
    return $spec
}

# Evaluate edges after the start time, and each flag edge after it as column, evaluate edge
# index, direction and delay from that evaluate edge. A flag edge before the first evaluate edge
# is an error, since flags move only in the evaluate phase.
proc record_edges {path spec} {
    set table [wave::read_table $path]
    set times [wave::scale $table]
    set from [dict get $spec from]
    set half [expr {[wave::mean $times [wave::column $table [dict get $spec supply]]] / 2.0}]
    if {$half <= 0} {
        error "$path: supply column [dict get $spec supply] has no positive mean"
    }
    lassign [dict get $spec trigger] column direction
    set triggers [wave::crossings $times [wave::column $table $column] $half $direction $from]
    if {![llength $triggers]} {
        error "$path: no $direction crossing of $column after [expr {$from * 1e9}] ns"
    }

    set edges {}
    foreach column [dict get $spec columns] {
        set values [wave::column $table $column]
        set found {}
        foreach direction {rise fall} {
            foreach t [wave::crossings $times $values $half $direction $from] {
                lappend found [list $t $direction]
            }
        }
        foreach edge [lsort -real -index 0 $found] {
            lassign $edge t direction
            set index -1
            foreach trigger $triggers {
                if {$trigger < $t} {
                    incr index
                }
            }
            if {$index < 0} {
                error [format "%s: %s %s at %.4f ns comes before the first evaluate edge" \
                    $path $column $direction [expr {$t * 1e9}]]
            }
            lappend edges [list $column $index $direction [expr {$t - [lindex $triggers $index]}]]
        }
    }
    return [list [llength $triggers] $edges]
}

proc describe {edge} {
    lassign $edge column index direction
    return "$column $direction after evaluate edge [expr {$index + 1}]"
}

wave::main "model_error.tcl TRANSISTOR_DATA MODEL_DATA SPEC" 3 {
    lassign $argv transistor_path model_path spec_path
    set spec [read_spec $spec_path]
    lassign [record_edges $transistor_path $spec] transistor_count transistor_edges
    lassign [record_edges $model_path $spec] model_count model_edges
    if {$transistor_count != $model_count} {
        error "the transistor record has $transistor_count evaluate edges and the model's $model_count"
    }
    if {![llength $transistor_edges]} {
        error "the transistor record has no flag edge to compare"
    }

    # both records must hold the same edges, in the same order within each column
    set worst 0.0
    set count [expr {max([llength $transistor_edges], [llength $model_edges])}]
    for {set i 0} {$i < $count} {incr i} {
        set transistor [lindex $transistor_edges $i]
        set model [lindex $model_edges $i]
        if {$transistor eq ""} {
            error "the model has [describe $model], which the transistors do not"
        }
        if {$model eq ""} {
            error "the transistors have [describe $transistor], which the model does not"
        }
        if {[lrange $transistor 0 2] ne [lrange $model 0 2]} {
            error "the transistors have [describe $transistor] where the model has [describe $model]"
        }
        set measured [lindex $transistor 3]
        set modelled [lindex $model 3]
        set error_pct [expr {abs($modelled - $measured) / $measured * 100.0}]
        puts [format "%s: transistors %.4f ns, model %.4f ns, %.2f %%" [describe $transistor] \
            [expr {$measured * 1e9}] [expr {$modelled * 1e9}] $error_pct]
        set worst [expr {max($worst, $error_pct)}]
    }
    puts [format "delay_error_pct = %.3f" $worst]
}
