namespace eval replica_tile {
    namespace import ::frame::rect
    variable width 10.5

    # series devices in the replica stack (2 to 4 fit above the off half)
    variable stages 3

    variable pins {
        rep {m2 2.09 2.61 8.41 2.99}
        vg  {m2 1.07 0.81 9.43 1.19}
    }
}

# centre of contact column j and left edge of gate i (between columns i-1 and i)
proc replica_tile::col {j} {
    return [expr {1.17 + 0.51 * $j}]
}

proc replica_tile::gate {i} {
    return [expr {1.36 + 0.51 * ($i - 1)}]
}

proc replica_tile::draw {} {
    variable width
    variable stages
    set vdd_gates {10 11 14 15}
    load replica_tile
    frame::rails $width 0

    # dummy array: five rows of four stacks, the two off stacks left and the two on stacks
    # right, so every gate line keeps one net through all rows, 1 um clear of both edges
    foreach y {1.11 1.82 2.53 3.24 3.95} {
        rect ndiff 1.02 $y 9.48 [expr {$y + 0.5}]
    }
    for {set i 1} {$i <= 16} {incr i} {
        set x [gate $i]
        if {$i in $vdd_gates} {
            rect poly $x 0.93 [expr {$x + 0.13}] 6.85
        } else {
            rect poly $x 0.62 [expr {$x + 0.13}] 4.63
        }
    }

    # vss gates to the rail
    rect poly 1.36 0.62 9.14 0.75
    foreach j {2 6} {
        set x [col $j]
        rect poly [expr {$x - 0.32}] 0.61 [expr {$x + 0.32}] 0.91
        rect pc [expr {$x - 0.08}] 0.68 [expr {$x + 0.08}] 0.84
        rect m1 [expr {$x - 0.08}] 0.60 [expr {$x + 0.08}] 0.89
    }

    # contact columns
    for {set j 0} {$j <= 16} {incr j} {
        set x [col $j]
        rect m1 [expr {$x - 0.105}] 1.23 [expr {$x + 0.105}] 4.33
        foreach y {1.28 1.99 2.70 3.41 4.12} {
            rect ndc [expr {$x - 0.08}] $y [expr {$x + 0.08}] [expr {$y + 0.16}]
        }
    }

    # vg columns onto the vg bar
    rect m2 1.07 0.81 9.43 1.19
    foreach j {0 4 8 12 16} {
        set x [col $j]
        rect m1 [expr {$x - 0.105}] 0.855 [expr {$x + 0.105}] 1.23
        rect via1 [expr {$x - 0.1}] 0.90 [expr {$x + 0.1}] 1.10
    }

    # rep columns onto the rep bar
    rect m2 2.09 2.61 8.41 2.99
    foreach j {2 6 10 14} {
        set x [col $j]
        rect via1 [expr {$x - 0.1}] 2.70 [expr {$x + 0.1}] 2.90
    }

    # dummy_off and dummy_on
    rect m2 1.53 1.61 4.89 1.82
    rect m2 5.61 1.61 8.97 1.82
    foreach j {1 3 5 7 9 11 13 15} {
        set x [col $j]
        rect via1 [expr {$x - 0.1}] 1.615 [expr {$x + 0.1}] 1.815
    }

    # on gates to the vdd rail
    foreach i $vdd_gates {
        set x [gate $i]
        rect poly [expr {$x - 0.085}] 6.55 [expr {$x + 0.215}] 6.85
        rect pc [expr {$x - 0.015}] 6.62 [expr {$x + 0.145}] 6.78
    }

    # replica stack above the off half, rep drain in the middle
    set last [expr {2 * $stages}]
    rect ndiff 1.02 4.99 [expr {[col $last] + 0.15}] 5.49
    for {set i 1} {$i <= $last} {incr i} {
        set x [gate $i]
        rect poly $x 4.81 [expr {$x + 0.13}] 6.85
        rect poly [expr {$x - 0.085}] 6.55 [expr {$x + 0.215}] 6.85
        rect pc [expr {$x - 0.015}] 6.62 [expr {$x + 0.145}] 6.78
    }
    for {set j 0} {$j <= $last} {incr j} {
        set x [col $j]
        rect ndc [expr {$x - 0.08}] 5.06 [expr {$x + 0.08}] 5.22
    }

    # rep_mid nodes, each pair joined above the stack, innermost lowest
    for {set k 1} {$k < $stages} {incr k} {
        set y [expr {5.45 + 0.34 * ($k - 1)}]
        set left [col [expr {$stages - $k}]]
        set right [col [expr {$stages + $k}]]
        rect m1 [expr {$left - 0.105}] 5.01 [expr {$left + 0.105}] [expr {$y + 0.16}]
        rect m1 [expr {$right - 0.105}] 5.01 [expr {$right + 0.105}] [expr {$y + 0.16}]
        rect m1 $left $y $right [expr {$y + 0.16}]
    }

    # rep and vg down to array columns on their left
    set x [col 0]
    rect m1 [expr {$x - 0.105}] 4.33 [expr {$x + 0.105}] 5.27
    foreach {j target} [list $stages [expr {2 + 4 * (($stages - 2) / 4)}] \
                          $last [expr {4 * ($last / 4)}]] {
        set x [col $j]
        set to [col $target]
        rect m1 [expr {$x - 0.105}] 4.55 [expr {$x + 0.105}] 5.27
        rect m1 [expr {$to - 0.105}] 4.33 [expr {$to + 0.105}] 4.71
        rect m1 [expr {$to - 0.105}] 4.55 [expr {$x + 0.105}] 4.71
    }
}
