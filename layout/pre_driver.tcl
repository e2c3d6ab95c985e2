namespace eval pre_driver_tile {
    namespace import ::frame::rect ::frame::port_label
    variable width 26.2
    variable height 7.85

    # pmos diffusion sits on 0.95 and grows up, nmos diffusion hangs from 6.95
    variable p_base 0.95
    variable n_top 6.95

    # test_sel enters at the bottom and leaves at the top as one net
    variable pins {
        test_sel     {m2 0.50 0 0.70 6.56}
        we           {m2 4.05 0 4.25 1.25}
        t_we         {m2 5.51 0 5.71 1.25}
        pre          {m2 7.615 0 7.815 4.26}
        evl          {m2 20.93 6.77 21.17 7.85}
        test_sel_top {m2 21.95 6.36 22.15 7.85}
        we_sel       {m2 23.95 5.54 24.15 7.85}
        pch_n        {m2 25.63 1.70 25.87 7.85}
    }
}

# contact centres of a strip on the 0.53 um gate pitch
proc pre_driver_tile::cols {first count} {
    set xs {}
    for {set j 0} {$j < $count} {incr j} {
        lappend xs [expr {$first + 0.53 * $j}]
    }
    return $xs
}

# y range of a diffusion of height h in the pmos or the nmos row
proc pre_driver_tile::span {row h} {
    variable p_base
    variable n_top
    if {$row eq "p"} {
        return [list $p_base [expr {$p_base + $h}]]
    }
    return [list [expr {$n_top - $h}] $n_top]
}

# Height of the contact region j between gates j-1 and j. It takes the narrower gate's width,
# because the taller diffusion has to stay 0.07 um clear of the narrower gate's poly.
proc pre_driver_tile::region {widths j} {
    set hs {}
    foreach i [list [expr {$j - 1}] $j] {
        if {$i >= 0 && $i < [llength $widths]} {
            lappend hs [lindex $widths $i]
        }
    }
    return [expr {max(0.3, [tcl::mathfunc::min {*}$hs])}]
}

# One diffusion strip: a gate of each width between neighbouring contact centres, its diffusion
# reaching 0.23 um past the gate on both sides. Regions listed in tall keep the wider gate's
# height, where the gap to the narrower gate is 0.41 um.
proc pre_driver_tile::strip {row contacts widths {tall {}}} {
    set layer [expr {$row eq "p" ? "pdiff" : "ndiff"}]
    for {set i 0} {$i < [llength $widths]} {incr i} {
        lassign [span $row [lindex $widths $i]] y1 y2
        set x1 [expr {[lindex $contacts $i] - 0.03}]
        set x2 [expr {[lindex $contacts [expr {$i + 1}]] + 0.03}]
        rect $layer $x1 $y1 $x2 $y2
    }
    for {set j 0} {$j < [llength $contacts]} {incr j} {
        set x [lindex $contacts $j]
        set h [region $widths $j]
        if {$j in $tall} {
            set h [expr {max([lindex $widths [expr {$j - 1}]], [lindex $widths $j])}]
        }
        lassign [span $row $h] y1 y2
        rect $layer [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    }
}

proc pre_driver_tile::contact {row x h} {
    lassign [span $row $h] y1 y2
    set cut [expr {$row eq "p" ? "pdc" : "ndc"}]
    rect $cut [expr {$x - 0.08}] [expr {$y1 + 0.07}] [expr {$x + 0.08}] [expr {$y2 - 0.07}]
    rect m1 [expr {$x - 0.08}] [expr {$y1 + 0.02}] [expr {$x + 0.08}] [expr {$y2 - 0.02}]
}

# source contact with its strap to the vdd or vss rail
proc pre_driver_tile::source {row x h} {
    variable height
    contact $row $x $h
    lassign [span $row $h] y1 y2
    if {$row eq "p"} {
        rect m1 [expr {$x - 0.08}] 0.3 [expr {$x + 0.08}] $y2
    } else {
        rect m1 [expr {$x - 0.08}] $y1 [expr {$x + 0.08}] [expr {$height - 0.3}]
    }
}

# drain contacts of both rows joined by a straight metal1 column
proc pre_driver_tile::column {x hp hn} {
    contact p $x $hp
    contact n $x $hn
    lassign [span p $hp] y1 y2
    lassign [span n $hn] y3 y4
    rect m1 [expr {$x - 0.08}] $y1 [expr {$x + 0.08}] $y4
}

proc pre_driver_tile::via {x y} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m1 [expr {$x - 0.105}] [expr {$y - 0.15}] [expr {$x + 0.105}] [expr {$y + 0.15}]
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc pre_driver_tile::poly_contact {x y} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    rect m1 [expr {$x - 0.08}] [expr {$y - 0.13}] [expr {$x + 0.08}] [expr {$y + 0.13}]
}

proc pre_driver_tile::gate {x y1 y2} {
    rect poly $x $y1 [expr {$x + 0.13}] $y2
}

proc pre_driver_tile::draw {} {
    variable width
    variable height
    load pre_driver

    # vdd rail over the well ties, drawn as nsd because Magic puts an n-buried layer under a well
    # that holds ntap. The well keeps 1 um inside the side edges and clear of the top edge, where
    # the neighbours' wells are on other supplies.
    rect m1 0 0 $width 0.6
    rect nwell 1.0 0 [expr {$width - 1.0}] 4.3
    rect nsd 1.24 0.24 [expr {$width - 1.24}] 0.54
    rect nsc 1.31 0.31 [expr {$width - 1.31}] 0.47

    # vss rail over the substrate ties
    rect m1 0 [expr {$height - 0.6}] $width $height
    rect ptap 0.3 [expr {$height - 0.54}] [expr {$width - 0.3}] [expr {$height - 0.24}]
    rect ptapc 0.37 [expr {$height - 0.47}] [expr {$width - 0.37}] [expr {$height - 0.31}]

    draw_select
    draw_pre
    draw_evl
    draw_pch
    label_ports
}

# test_sel inverter, we mux and the two we_sel inverters
proc pre_driver_tile::draw_select {} {
    variable height

    # we_sel and we_n inverters: M29 M27 over M30 M28
    strip p {1.50 2.03 2.56} {2.0 0.6}
    strip n {1.50 2.03 2.56} {1.0 0.3}
    column 1.50 2.0 1.0
    source p 2.03 0.6
    source n 2.03 0.3
    column 2.56 0.6 0.3
    gate 1.70 0.77 7.13
    gate 2.23 0.77 7.13

    # we_n gate from its drain column
    poly_contact 1.86 3.28
    rect m1 1.78 3.15 2.64 3.41

    # we_mux gate
    poly_contact 2.21 4.17
    via 2.03 4.16
    rect m1 1.925 4.01 2.29 4.31

    # test_sel inverter, M21 over M22. The 0.15 um finger needs 0.07 um between its gate and
    # the wider contact regions, so this pair sits on a 0.57 um pitch.
    strip p {3.07 3.64} {0.3}
    strip n {3.07 3.64} {0.15}
    column 3.07 0.3 0.3
    source p 3.64 0.3
    source n 3.64 0.3
    gate 3.29 0.77 7.13

    # mux on a wider pitch, so each gate can take its own contact between the columns:
    # M24 and M26 over M23 and M25, we, we_mux and t_we in both rows
    strip p {4.15 4.88 5.61} {0.3 0.3}
    strip n {4.15 4.88 5.61} {0.3 0.3}
    foreach x {4.15 4.88 5.61} {
        column $x 0.3 0.3
    }

    # test_sel_n reaches M26 and M23 on one poly path under the we_mux column
    gate 5.18 0.77 2.13
    rect poly 4.45 2.00 5.31 2.13
    gate 4.45 2.00 7.13
    poly_contact 4.515 3.72
    via 4.515 3.72
    rect m1 4.41 3.42 4.62 3.87
    via 3.07 3.72
    rect m2 2.92 3.62 4.665 3.82

    # test_sel on M24, from a branch of the input, and on M25, from the line above
    gate 4.45 0.77 1.75
    poly_contact 4.515 1.60
    via 4.515 1.60
    rect m1 4.41 1.35 4.62 1.80
    gate 5.18 6.28 7.13
    poly_contact 5.245 6.43
    rect m1 5.14 6.18 5.35 6.61
    via 5.245 6.46

    # test_sel on the inverter gate
    poly_contact 3.43 1.60
    rect m1 3.35 1.45 3.745 1.75
    via 3.64 1.60

    # we and t_we pins onto the mux columns
    rect m2 4.05 0 4.25 1.25
    via 4.15 1.10
    rect m2 5.51 0 5.71 1.25
    via 5.61 1.10

    # we_mux to the gate of M27 and M28
    via 4.88 4.16
    rect m2 1.88 4.06 5.03 4.26

    # test_sel: pin, branch to the gates, line to the top edge
    rect m2 0.50 0 0.70 6.56
    rect m2 0.50 1.50 4.665 1.70
    rect m2 0.50 6.36 22.15 6.56
    rect m2 21.95 6.36 22.15 $height

    # we_sel line to the top edge
    via 1.50 5.64
    rect m2 1.35 5.54 24.15 5.74
    rect m2 23.95 5.54 24.15 $height
}

# input buffer, pre_l and interlock inverters and the evl_down gate, all on straight gates:
# M3 M1 M1 M5 M5 M10 M9 over M4 M2 M2 M6 M6 M11 M12. M2 is drawn as two fingers of 0.75 um
# to keep the gate columns straight.
proc pre_driver_tile::draw_pre {} {
    variable height
    set xs {6.12 6.65 7.18 7.71 8.24 8.77 9.30 9.83}
    strip p $xs {2.0 3.0 3.0 2.0 2.0 2.0 2.0}
    strip n $xs {1.0 0.75 0.75 1.5 1.5 1.5 0.3}
    foreach x {6.32 6.85 7.38 7.91 8.44 8.97 9.50} {
        gate $x 0.77 7.13
    }

    # pre_l, pre_n and interlock columns, and the sources
    column 6.12 2.0 1.0
    column 7.18 3.0 0.75
    column 8.24 2.0 1.5
    source p 6.65 2.0
    source n 6.65 0.75
    source p 7.71 2.0
    source n 7.71 0.75
    source p 8.77 2.0
    source n 8.77 1.5
    source n 9.83 0.3

    # evl_down from both rows; the series node of M10 and M9 has no contact
    contact n 9.30 0.3
    rect m1 9.22 4.10 9.38 6.67
    contact p 9.83 2.0
    rect m1 9.75 2.93 9.91 4.30
    rect m1 9.22 4.10 9.91 4.30

    # pre: pin, gate contact over the 3 um fingers and the line to the pch_n gates
    rect poly 6.85 4.02 7.68 4.32
    rect pc 7.45 4.09 7.61 4.25
    rect m1 7.45 4.01 7.82 4.31
    via 7.715 4.16
    rect m2 7.615 0 7.815 4.26
    rect m2 7.565 4.06 21.38 4.26

    # pre_n to the M3 gate and onto its line
    poly_contact 6.47 4.60
    rect m1 6.39 4.45 7.285 4.75
    via 7.18 4.60
    poly_contact 8.94 4.60
    rect poly 8.79 4.45 9.10 4.75
    rect m1 8.675 4.45 9.02 4.75
    via 8.78 4.60
    rect m2 7.03 4.50 10.55 4.70

    # pre_l to the M5 and M6 gates
    via 6.12 5.04
    rect poly 7.73 4.89 8.57 5.19
    rect pc 7.80 4.96 7.96 5.12
    rect m1 7.605 4.89 7.96 5.19
    via 7.71 5.04
    rect m2 5.97 4.94 7.86 5.14

    # interlock to the M9 and M12 gate
    poly_contact 9.48 3.74
    rect m1 8.16 3.61 9.56 3.87

    # evl_down line to the M14 gates
    via 9.30 5.04
    rect m2 9.15 4.94 18.44 5.14
}

# evl drivers: M7 and M13 with M8 above their left end, M14 and the evl_n inverter M15 M16.
# The M15 M16 gate sits 0.41 um from the last M13 finger, so the shared source keeps its
# full contact.
proc pre_driver_tile::draw_evl {} {
    variable height
    set xs [cols 10.34 18]
    lappend xs 19.90
    set widths [lrepeat 17 2.0]
    lappend widths 0.5
    strip p $xs $widths {17}
    strip n [lrange $xs 0 5] {2.0 2.0 2.0 2.0 2.0}
    strip n [lrange $xs 15 18] {2.0 2.0 1.5} {2}

    # pmos: M7 drain, then M13 sources and evl drains
    contact p 10.34 2.0
    rect m1 10.26 2.93 10.42 3.43
    for {set j 1} {$j <= 17} {incr j} {
        set x [lindex $xs $j]
        if {$j % 2} {
            source p $x 2.0
        } else {
            contact p $x 2.0
            rect m1 [expr {$x - 0.105}] 1.70 [expr {$x + 0.105}] 2.00
            rect via1 [expr {$x - 0.1}] 1.75 [expr {$x + 0.1}] 1.95
        }
    }
    rect m2 11.30 1.70 18.92 2.00

    # M8: vss and evl_up columns, the evl_up ones down to the strap over the M13 gate bar
    foreach j {0 2 4} {
        source n [lindex $xs $j] 2.0
    }
    foreach j {1 3 5} {
        set x [lindex $xs $j]
        contact n $x 2.0
        rect m1 [expr {$x - 0.08}] 3.13 [expr {$x + 0.08}] 5.02
    }

    # gates: M7 and M8's first finger in one line, M13 on the lower bar, M8 on the upper bar
    set gs [cols 10.54 17]
    gate [lindex $gs 0] 0.77 7.13
    foreach x [lrange $gs 1 16] {
        gate $x 0.77 3.43
    }
    rect poly 11.07 3.13 19.15 3.43
    foreach x [lrange $gs 1 4] {
        gate $x 4.47 7.13
    }
    rect poly 10.36 4.47 12.79 4.77

    # evl_up strap with contacts onto the M13 bar along its length
    rect m1 10.26 3.13 18.37 3.43
    foreach j {3 5 7 9 11 13 15} {
        set x [lindex $xs $j]
        rect pc [expr {$x - 0.08}] 3.20 [expr {$x + 0.08}] 3.36
    }

    # pre_n onto the M8 bar
    rect pc 10.43 4.54 10.59 4.70
    rect m1 10.28 4.45 10.59 4.75
    via 10.40 4.60

    # M14 on its own bar, driven by evl_down
    source n 18.29 2.0
    source n 19.35 2.0
    gate [lindex $gs 15] 4.47 7.13
    gate [lindex $gs 16] 4.47 7.13
    rect poly 18.14 4.47 19.15 4.77
    rect pc 18.21 4.54 18.37 4.70
    rect m1 18.185 4.30 18.395 4.75
    via 18.29 4.60
    rect m2 18.14 4.50 18.44 5.14

    # evl: drain column of M13 and M14, up to the top edge
    contact n 18.82 2.0
    rect m1 18.74 1.70 18.90 7.07
    via 18.82 6.92
    rect m2 18.67 6.77 21.17 7.07
    rect m2 20.93 6.77 21.17 $height

    # evl_n inverter on one gate line, its input taken from the evl column
    gate 19.57 0.77 7.13
    poly_contact 19.55 4.03
    rect m1 18.74 3.90 19.63 4.16
    column 19.90 0.5 1.5
}

# pch_n nand: M18 and M17 over M19 and M20, with the same 0.41 um gap after the narrow M18
proc pre_driver_tile::draw_pch {} {
    variable height
    set xs [concat 20.41 [cols 20.96 7]]
    strip p $xs {0.5 2.0 2.0 2.0 2.0 2.0 2.0} {1}
    strip n [lrange $xs 0 4] {1.5 1.5 1.5 1.5}

    column 20.41 0.5 1.5
    column 22.55 2.0 1.5
    foreach x {21.49 23.61} {
        contact p $x 2.0
    }
    foreach x {20.96 22.02 23.08 24.14} {
        source p $x 2.0
    }
    source n 21.49 1.5

    # pch_n drains onto the line at the right edge
    foreach x {20.41 21.49 22.55 23.61} {
        rect m1 [expr {$x - 0.105}] 1.70 [expr {$x + 0.105}] 2.00
        rect via1 [expr {$x - 0.1}] 1.75 [expr {$x + 0.1}] 1.95
    }
    rect m2 20.31 1.70 25.87 2.00
    rect m2 25.63 1.70 25.87 $height

    # pch_s between the two stacks
    foreach x {20.96 22.02} {
        contact n $x 1.5
        rect m1 [expr {$x - 0.08}] 4.50 [expr {$x + 0.08}] 5.47
    }
    rect m1 20.88 4.50 22.10 4.70

    # gates: evl_n and pre lines through both rows, the other M17 fingers on a bar
    set gs [concat 20.61 [cols 21.16 6]]
    foreach x [lrange $gs 0 2] {
        gate $x 0.77 7.13
    }
    foreach x [lrange $gs 3 6] {
        gate $x 0.77 3.43
    }
    rect poly 21.16 3.13 23.94 3.43
    poly_contact 21.225 4.16
    via 21.225 4.16
    rect m1 21.12 3.86 21.33 4.31

    # evl_n reaches the first line under the pch_n column, and the last M19 finger on metal2
    rect poly 19.88 4.33 20.74 4.63
    rect pc 19.95 4.40 20.11 4.56
    rect m1 19.95 4.35 20.11 4.61
    gate [lindex $gs 3] 3.63 7.13
    poly_contact 22.20 3.78
    rect m1 22.12 3.13 22.28 3.91
    via 22.02 3.28
    rect m1 21.915 3.13 22.28 3.43
    via 19.90 3.28
    rect m2 19.75 3.18 22.17 3.38
}

proc pre_driver_tile::label_ports {} {
    variable pins
    variable height
    dict for {name shape} $pins {
        port_label [expr {$name eq "test_sel_top" ? "test_sel" : $name}] $shape
    }
    port_label vdd [list m1 0 0 1.0 0.6]
    port_label vss [list m1 0 [expr {$height - 0.6}] 1.0 $height]
}
