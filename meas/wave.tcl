namespace eval wave {}

# plain decimal numbers only, so nan, inf and hex never pass as data

proc wave::is_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# tables written by ngspice wrdata with wr_vecnames, scale first

proc wave::read_table {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set names {}
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        if {$names eq ""} {
            set names $fields
            foreach name $names {
                if {[wave::is_number $name]} {
                    error "$path: line $number holds numbers where the column names belong"
                }
            }
            continue
        }
        if {[llength $fields] != [llength $names]} {
            error "$path: line $number has [llength $fields] fields for [llength $names] columns"
        }
        foreach field $fields {
            if {![wave::is_number $field]} {
                error "$path: line $number has an unparsed field '$field'"
            }
        }
        lappend rows $fields
    }
    if {$names eq ""} {
        error "$path: empty file"
    }
    if {[llength $rows] < 2} {
        error "$path: fewer than two rows of data"
    }

    set columns [dict create]
    set index 0
    foreach name $names {
        set values {}
        foreach row $rows {
            lappend values [expr {double([lindex $row $index])}]
        }
        dict set columns $name $values
        incr index
    }
    return [dict create path $path names $names columns $columns]
}

proc wave::column {table name} {
    set columns [dict get $table columns]
    if {![dict exists $columns $name]} {
        error "[dict get $table path]: no column $name (columns: [dict get $table names])"
    }
    return [dict get $columns $name]
}

proc wave::scale {table} {
    return [wave::column $table [lindex [dict get $table names] 0]]
}

# numbers with spice suffixes (18.5n, 2p, 1meg)

proc wave::number {text} {
    set text [string tolower [string trim $text]]
    if {[wave::is_number $text]} {
        return [expr {double($text)}]
    }
    set factors {meg 1e6 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 g 1e9 t 1e12}
    foreach {suffix factor} $factors {
        if {[string match *$suffix $text]} {
            set mantissa [string range $text 0 end-[string length $suffix]]
            if {[wave::is_number $mantissa]} {
                return [expr {$mantissa * $factor}]
            }
        }
    }
    error "not a number: '$text'"
}

# keyword lines of a small spec file, # starts a comment

proc wave::read_spec {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set entries {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set hash [string first # $line]
        if {$hash >= 0} {
            set line [string range $line 0 [expr {$hash - 1}]]
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields]} {
            lappend entries [list $number {*}$fields]
        }
    }
    return $entries
}

proc wave::check_window {times t0 t1} {
    if {$t1 <= $t0} {
        error "window $t0 to $t1 is empty"
    }
    if {$t0 < [lindex $times 0] || $t1 > [lindex $times end]} {
        error "window $t0 to $t1 lies outside the record ([lindex $times 0] to [lindex $times end])"
    }
}

# linear interpolation

proc wave::at {times values t} {
    set last [expr {[llength $times] - 1}]
    if {$t < [lindex $times 0] || $t > [lindex $times $last]} {
        error "time $t lies outside the record"
    }
    set low 0
    set high $last
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# level crossings, direction rise, fall or either

proc wave::crossings {times values level direction {after ""}} {
    if {$direction ni {rise fall either}} {
        error "direction must be rise, fall or either, not '$direction'"
    }
    set found {}
    set previous_t [lindex $times 0]
    set previous_v [lindex $values 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        set rising [expr {$previous_v < $level && $v >= $level}]
        set falling [expr {$previous_v > $level && $v <= $level}]
        if {($rising && $direction ne "fall") || ($falling && $direction ne "rise")} {
            if {$v == $previous_v} {
                set crossing $t
            } else {
                set crossing [expr {$previous_t + ($level - $previous_v) * ($t - $previous_t) / ($v - $previous_v)}]
            }
            if {$after eq "" || $crossing > $after} {
                lappend found $crossing
            }
        }
        set previous_t $t
        set previous_v $v
    }
    return $found
}

proc wave::cross {times values level direction count} {
    if {![string is integer -strict $count] || $count < 1} {
        error "crossing number must be a positive integer, not '$count'"
    }
    set found [wave::crossings $times $values $level $direction]
    if {[llength $found] < $count} {
        error "only [llength $found] $direction crossings of $level, crossing $count asked for"
    }
    return [lindex $found [expr {$count - 1}]]
}

proc wave::cross_after {times values level direction after} {
    set found [wave::crossings $times $values $level $direction $after]
    if {![llength $found]} {
        error "no $direction crossing of $level after $after"
    }
    return [lindex $found 0]
}

# samples inside a window, with interpolated ends

proc wave::window {times values t0 t1} {
    wave::check_window $times $t0 $t1
    set window_times [list $t0]
    set window_values [list [wave::at $times $values $t0]]
    foreach t $times v $values {
        if {$t > $t0 && $t < $t1} {
            lappend window_times $t
            lappend window_values $v
        }
    }
    lappend window_times $t1
    lappend window_values [wave::at $times $values $t1]
    return [list $window_times $window_values]
}

proc wave::minimum {times values t0 t1} {
    lassign [wave::window $times $values $t0 $t1] window_times window_values
    set lowest [lindex $window_values 0]
    set when [lindex $window_times 0]
    foreach t $window_times v $window_values {
        if {$v < $lowest} {
            set lowest $v
            set when $t
        }
    }
    return [list $lowest $when]
}

# trapezoidal integral

proc wave::integral {times values t0 t1} {
    lassign [wave::window $times $values $t0 $t1] window_times window_values
    set sum 0.0
    set previous_t [lindex $window_times 0]
    set previous_v [lindex $window_values 0]
    foreach t [lrange $window_times 1 end] v [lrange $window_values 1 end] {
        set sum [expr {$sum + 0.5 * ($v + $previous_v) * ($t - $previous_t)}]
        set previous_t $t
        set previous_v $v
    }
    return $sum
}

proc wave::mean {times values} {
    set t0 [lindex $times 0]
    set t1 [lindex $times end]
    if {$t1 <= $t0} {
        error "record spans no time"
    }
    return [expr {[wave::integral $times $values $t0 $t1] / ($t1 - $t0)}]
}

# scripts print a figure or fail with a message

# count is the exact number of arguments, or "pairs" for one or more pairs
proc wave::main {usage count body} {
    global argv
    set given [llength $argv]
    if {$count eq "pairs" ? ($given == 0 || $given % 2) : $given != $count} {
        puts stderr "usage: $usage"
        exit 2
    }
    if {[catch {uplevel 1 $body} message]} {
        puts stderr "[file tail $::argv0]: $message"
        exit 1
    }
    exit 0
}
