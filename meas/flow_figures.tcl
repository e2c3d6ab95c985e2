#!/usr/bin/env tclsh

source [file join [file dirname [info script]] wave.tcl]

proc read_lines {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    return $lines
}

# the detailed router writes one unindented line for each violation and indents its details
proc drc_violations {path} {
    set count 0
    set number 0
    foreach line [read_lines $path] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[string match "violation type: ?*" $line]} {
            incr count
        } elseif {![string is space [string index $line 0]] || $count == 0} {
            error "$path: line $number: not a violation record: '$line'"
        }
    }
    return $count
}

proc single_figure {path name} {
    set values [regexp -all -inline -line "^$name = (\\S*)\\s*\$" [join [read_lines $path] \n]]
    if {[llength $values] != 2} {
        error "$path: [expr {[llength $values] / 2}] lines of $name, expected one"
    }
    return [lindex $values 1]
}

proc antenna_violations {path} {
    set value [single_figure $path antenna_violations]
    if {![string is digit -strict $value]} {
        error "$path: antenna_violations '$value' is not a count"
    }
    return $value
}

# a path-less timer reports a slack of about 1e30, which must not pass as a slack
proc worst_slack {path} {
    set worst ""
    foreach name {setup_slack_ns hold_slack_ns} {
        set value [single_figure $path $name]
        if {![wave::is_number $value] || abs($value) > 1e3} {
            error "$path: $name '$value' is not a slack"
        }
        if {$worst eq "" || $value < $worst} {
            set worst $value
        }
    }
    return $worst
}

wave::main "flow_figures.tcl DRC_REPORT ANTENNA_LOG SLOW_LOG FAST_LOG" 4 {
    lassign $argv drc_path antenna_path slow_path fast_path
    set violations [expr {[drc_violations $drc_path] + [antenna_violations $antenna_path]}]
    set slow [worst_slack $slow_path]
    set fast [worst_slack $fast_path]
    puts "route_violations = $violations"
    puts [format "slack_slow_ns = %.4f" $slow]
    puts [format "slack_fast_ns = %.4f" $fast]
}
