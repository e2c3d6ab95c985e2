#!/usr/bin/env tclsh

source [file join [file dirname [info script]] wave.tcl]

# Each curve becomes w = x + y as a function of u = x - y, where x is d and y is db. A square with
# its lower left corner on one curve and its upper right corner on the other spans the same u, so
# its side is half the difference in w. Monotone transfer curves keep the other two corners inside
# the lobe.

proc curve_points {path swept} {
    set table [wave::read_table $path]
    set names [dict get $table names]
    if {[llength $names] < 2} {
        error "$path: needs the swept node and the recorded node"
    }
    set sweep [wave::column $table [lindex $names 0]]
    set response [wave::column $table [lindex $names 1]]
    set points {}
    foreach s $sweep r $response {
        if {$swept eq "x"} {
            lappend points [list [expr {$s - $r}] [expr {$s + $r}]]
        } else {
            lappend points [list [expr {$r - $s}] [expr {$r + $s}]]
        }
    }
    return [lsort -real -index 0 $points]
}

proc split_points {points} {
    set u {}
    set w {}
    foreach point $points {
        lappend u [lindex $point 0]
        lappend w [lindex $point 1]
    }
    return [list $u $w]
}

proc lobes {first second} {
    lassign [split_points $first] u1 w1
    lassign [split_points $second] u2 w2
    set low [expr {max([lindex $u1 0], [lindex $u2 0])}]
    set high [expr {min([lindex $u1 end], [lindex $u2 end])}]
    if {$high <= $low} {
        error "the two curves share no range"
    }
    set grid [lsort -real -unique [concat $u1 $u2]]
    set upper 0.0
    set lower 0.0
    foreach u $grid {
        if {$u < $low || $u > $high} {
            continue
        }
        set difference [expr {[wave::at $u1 $w1 $u] - [wave::at $u2 $w2 $u]}]
        set upper [expr {max($upper, $difference / 2.0)}]
        set lower [expr {max($lower, -$difference / 2.0)}]
    }
    return [list $upper $lower]
}

wave::main "snm.tcl CURVE_FILE_1 CURVE_FILE_2" 2 {
    lassign $argv first_path second_path
    lassign [lobes [curve_points $first_path x] [curve_points $second_path y]] upper lower
    puts [format "lobes %.1f mV and %.1f mV" [expr {$upper * 1e3}] [expr {$lower * 1e3}]]
    if {min($upper, $lower) <= 0.0} {
        puts "one lobe is missing, so the cell holds one state only"
    }
    puts [format "hold_snm_mv = %.1f" [expr {min($upper, $lower) * 1e3}]]
}
