if {![namespace exists input_select]} {
    source [file join [file dirname [file normalize [info script]]] input_select.tcl]
}

namespace eval wr_driver_tile {
    namespace import ::frame::rect ::frame::port_label
    variable width 5.0
    variable wide_width 7.6
    variable height 19.6

    # Metal1 rails (y ranges) and the Metal2 straps that join them (x centres)
    variable rail_bands {0 0.6 6.6 7.8 13.8 15.0 18.2 18.6 19.0 19.6}
    variable straps {vdd 1.89 vss 4.57}

    variable pins {
        data     {m2 3.41 0.81 3.79 1.19}
        t_data   {m2 4.11 1.33 4.49 1.71}
        test_sel {m2 3.88 1.95 4.26 2.33}
        evl      {m2 0.73 16.03 1.11 16.41}
        we_sel   {m2 0.99 16.63 1.37 17.01}
        bl       {m2 0.32 9.80 0.52 19.6}
        blb      {m2 2.48 9.80 2.68 19.6}
        vdd      {m1 0 6.6 5.0 7.8}
        vss      {m1 0 0 5.0 0.6}
    }
    variable wide_pins [dict merge $pins {
        vdd      {m1 0 6.6 7.6 7.8}
        vss      {m1 0 0 7.6 0.6}
    }]
}

proc wr_driver_tile::via {x y} {
    rect via1 $x $y [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# The 34 devices need three rows at 5 um: the frame row, the same mirrored above it, and a third
# row on the vss rail above those, which brings its own vdd rail under the top vss rail.
proc wr_driver_tile::rails {width} {
    variable height
    frame::rails $width
    frame::flipped_rails $width 7.2
    rect m1 0 14.4 $width 15.0
    rect nwell 0 16.8 $width 18.8
    rect nsd 0.3 18.25 [expr {$width - 0.3}] 18.55
    rect nsc 0.37 18.32 [expr {$width - 0.37}] 18.48
    rect m1 0 18.20 $width 18.60
    rect m1 0 19.0 $width $height
    rect ptap 0.3 19.06 [expr {$width - 0.3}] 19.36
    rect ptapc 0.37 19.13 [expr {$width - 0.37}] 19.29
}

proc wr_driver_tile::draw {{width 5.0}} {
    variable wide_width
    variable height
    variable pins
    variable wide_pins
    set wide [expr {$width == $wide_width}]
    load [expr {$wide ? "wr_driver_wide" : "wr_driver"}]
    rails $width

    # bottom row: data inverters D2 and D1, transmission gates, test_sel inverter

    # nmos: d, D2, vss, D1, d_n | data, g1, d_mux, g2, t_data | tsn, T, vss
    rect ndiff 0.25 2.45 1.66 2.75
    rect ndiff 2.04 2.45 3.36 2.75
    rect ndiff 3.85 2.45 4.15 2.75
    rect ndiff 4.15 2.525 4.42 2.675
    rect ndiff 4.42 2.45 4.72 2.75
    foreach x {0.32 0.92 1.43 2.11 2.62 3.13 3.92 4.49} {
        rect ndc $x 2.52 [expr {$x + 0.16}] 2.68
    }

    # pmos: d, D2, vdd, D1, d_n | data, g1', d_mux, g2', t_data | tsn, T, vdd
    rect pdiff 0.31 4.56 1.66 5.16
    rect pdiff 2.04 4.56 3.36 4.86
    rect pdiff 3.88 4.56 4.69 4.86
    foreach x {0.38 0.92 1.43} {
        rect pdc $x 4.63 [expr {$x + 0.16}] 5.09
    }
    foreach x {2.11 2.62 3.13 3.95 4.46} {
        rect pdc $x 4.63 [expr {$x + 0.16}] 4.79
    }

    # supplies
    rect m1 0.92 0.6 1.08 2.73
    rect m1 4.49 0.6 4.65 2.73
    rect m1 0.92 4.58 1.08 6.6
    rect m1 4.46 4.58 4.62 6.6

    # inverter gates D2, D1 and T run through both halves of the row
    rect poly 0.65 2.27 0.78 5.34
    rect poly 1.19 2.27 1.32 5.34
    rect poly 4.22 1.99 4.35 5.04

    # d_n from both D1 drains onto D2 and up on Metal2
    rect poly 0.65 2.92 0.95 3.22
    rect pc 0.72 2.99 0.88 3.15
    rect m1 0.72 2.94 1.61 3.20
    rect m1 1.35 2.42 1.61 3.20
    via 1.38 2.50
    rect m1 1.35 4.58 1.61 5.14
    via 1.38 4.76
    rect m2 1.38 2.45 1.58 10.60

    # d bridge, then up on Metal2
    rect m1 0.32 2.47 0.48 2.73
    rect m1 0.38 2.47 0.54 5.14
    rect m1 0.38 3.50 0.97 3.80
    via 0.74 3.55
    rect m2 0.74 3.50 0.94 11.10

    # data: pad, Metal2 to its column, column up to both drains
    rect m2 3.41 0.81 3.79 1.19
    rect m2 2.02 0.895 3.79 1.105
    rect m2 2.02 0.85 2.26 1.15
    via 2.05 0.90
    rect m1 2.03 0.85 2.29 1.15
    rect m1 2.11 0.85 2.27 4.84

    # t_data: pad, Metal2 over to a poly riser between the two groups, over to its column
    rect m2 4.11 1.33 4.49 1.71
    rect m2 1.55 1.415 4.49 1.625
    via 1.60 1.42
    rect m1 1.57 1.37 1.90 1.67
    rect pc 1.715 1.44 1.875 1.60
    rect poly 1.645 1.37 1.945 1.67
    rect poly 1.73 1.37 1.86 3.635
    rect poly 1.73 3.505 3.36 3.635
    rect poly 3.06 3.42 3.36 3.72
    rect pc 3.13 3.49 3.29 3.65
    rect m1 3.13 2.47 3.29 4.84

    # d_mux: column and gate line to D1
    rect m1 2.62 2.47 2.78 4.84
    rect poly 1.19 3.985 2.85 4.115
    rect poly 2.55 3.90 2.85 4.20
    rect pc 2.62 3.97 2.78 4.13

    input_select::draw

    # middle row: bitline NANDs, write NAND, H4

    # pmos: vdd, d_n, bl, write, vdd, write, blb, d, vdd, start_n, write, stop_n, vdd, hold_3, stop_n
    rect pdiff 0.31 8.66 0.85 9.16
    rect pdiff 0.85 8.66 2.11 9.66
    rect pdiff 2.11 8.66 2.38 9.16
    rect pdiff 2.38 8.66 4.15 10.16
    rect pdiff 4.15 8.66 4.69 8.96
    # the bl and blb contacts stay below the steps of the diffusion
    foreach x {0.38 0.89 1.91 2.42} {
        rect pdc $x 8.73 [expr {$x + 0.16}] 9.09
    }
    rect pdc 1.40 8.73 1.56 9.59
    rect pdc 3.44 8.73 3.60 10.09
    foreach x {3.95 4.46} {
        rect pdc $x 8.73 [expr {$x + 0.16}] 8.89
    }
    rect m1 0.38 7.8 0.54 9.14
    rect m1 1.40 7.8 1.56 9.64
    rect m1 2.42 7.8 2.58 9.14
    rect m1 3.95 7.8 4.11 8.94

    # nmos: bl, d_n, bl_s, write, vss, write, blb_s, d, blb | write, start_n, write_s, stop_n, vss, hold_3, stop_n.
    # The bitline stacks are single 2 um fingers, because two fingers each do not fit the width.
    rect ndiff 0.31 11.50 2.65 13.50
    foreach x {0.38 1.40 2.42} {
        rect ndc $x 11.57 [expr {$x + 0.16}] 13.43
    }
    rect ndiff 2.86 12.50 4.18 13.50
    rect ndiff 4.18 12.50 4.45 12.65
    rect ndiff 4.45 12.50 4.75 12.80
    foreach x {2.93 3.95} {
        rect ndc $x 12.57 [expr {$x + 0.16}] 13.43
    }
    rect ndc 4.52 12.57 4.68 12.73
    rect m1 1.40 11.52 1.56 13.8
    foreach x {0.38 2.42} {
        rect m1 $x 11.52 [expr {$x + 0.16}] 13.48
    }
    rect m1 3.95 12.52 4.11 13.8

    # gates; the write pair reaches down to its bar. H4 steps 0.03 um right before its 0.15 um
    # nmos, which keeps the contact pads beside the neck 0.07 um off the poly.
    foreach x {0.65 2.18 3.20 3.71} {
        rect poly $x 8.48 [expr {$x + 0.13}] 13.68
    }
    foreach x {1.16 1.67} {
        rect poly $x 8.07 [expr {$x + 0.13}] 13.68
    }
    rect poly 4.22 8.48 4.35 11.70
    rect poly 4.25 11.40 4.38 12.83

    # write: both drains bridged, gates of the bitline NANDs reached by a poly bar under the pmos
    rect m1 3.44 8.02 3.60 11.06
    rect m1 2.93 10.90 3.60 11.06
    rect m1 2.93 10.90 3.09 13.48
    rect pc 3.44 8.07 3.60 8.23
    rect poly 3.37 8.00 3.67 8.30
    rect poly 1.16 8.07 3.67 8.23

    # bl and blb: pmos drains up to Metal2, which also lands on the nmos drains
    rect m1 0.89 8.68 1.05 10.10
    rect m1 0.29 9.80 1.05 10.10
    via 0.32 9.85
    rect m1 0.29 12.35 0.55 12.65
    via 0.32 12.40
    rect m1 1.91 8.68 2.07 10.10
    rect m1 1.91 9.80 2.71 10.10
    via 2.48 9.85
    rect m1 2.42 12.35 2.71 12.65
    via 2.48 12.40

    # d_n and d cross over to their gates
    via 1.38 10.35
    rect m1 1.35 10.30 1.61 10.60
    rect m1 0.72 10.37 1.61 10.53
    rect m1 0.72 10.32 0.88 10.58
    rect pc 0.72 10.37 0.88 10.53
    rect poly 0.65 10.30 0.95 10.60
    via 0.74 10.85
    rect m1 0.72 10.80 0.97 11.10
    rect m1 0.72 10.87 2.325 11.03
    rect m1 2.165 10.82 2.325 11.08
    rect pc 2.165 10.87 2.325 11.03
    rect poly 2.095 10.80 2.395 11.10

    # stop_n: H4 drains bridged, over to its gate in the write NAND
    rect m1 4.46 8.68 4.62 12.78
    rect m1 4.52 12.52 4.68 12.78
    rect m1 3.78 10.37 4.62 10.53
    rect m1 3.78 10.32 3.94 10.58
    rect pc 3.78 10.37 3.94 10.53
    rect poly 3.71 10.30 4.01 10.60

    # start_n and hold_3 come down from the top row
    rect poly 3.20 11.33 3.50 11.63
    rect pc 3.27 11.40 3.43 11.56
    rect m1 3.27 11.30 3.53 11.66
    via 3.30 11.38
    rect m2 3.30 11.33 3.50 14.30
    rect m2 2.92 14.05 3.50 14.30
    rect poly 4.02 11.40 4.38 11.70
    rect pc 4.09 11.47 4.25 11.63
    rect m1 3.82 11.40 4.25 11.70
    via 3.85 11.45
    rect m2 3.85 11.40 4.05 17.25

    # top row: start NAND and H1 to H3

    # nmos: start_n, S2, start_s, S1, vss, H1, hold_1 | hold_2, H2, vss, H3, hold_3
    rect ndiff 0.25 15.50 1.63 16.00
    rect ndiff 1.63 15.575 1.90 15.725
    rect ndiff 1.90 15.50 2.20 15.80
    rect ndiff 3.28 15.50 3.58 15.80
    rect ndiff 3.58 15.575 3.85 15.725
    rect ndiff 3.85 15.50 4.15 15.80
    rect ndiff 4.15 15.575 4.42 15.725
    rect ndiff 4.42 15.50 4.72 15.80
    foreach x {0.32 1.40} {
        rect ndc $x 15.57 [expr {$x + 0.16}] 15.93
    }
    foreach x {1.97 3.35 3.92 4.49} {
        rect ndc $x 15.57 [expr {$x + 0.16}] 15.73
    }
    rect m1 1.40 15.0 1.56 15.98
    rect m1 3.92 15.0 4.08 15.78

    # pmos: vdd, S2, start_n, S1, vdd, H1, hold_1 | hold_2, H2, vdd, H3, hold_3
    rect pdiff 0.31 17.55 2.17 17.85
    rect pdiff 3.31 17.55 4.69 17.85
    foreach x {0.38 0.89 1.40 1.94 3.38 3.92 4.46} {
        rect pdc $x 17.62 [expr {$x + 0.16}] 17.78
    }
    foreach x {0.38 1.40 3.92} {
        rect m1 $x 17.57 [expr {$x + 0.16}] 18.20
    }

    foreach x {0.65 1.16} {
        rect poly $x 15.32 [expr {$x + 0.13}] 18.03
    }
    foreach x {1.70 3.65 4.22} {
        rect poly $x 15.395 [expr {$x + 0.13}] 18.03
    }

    # evl and we_sel pads on the gate contacts
    rect poly 0.59 16.07 0.89 16.37
    rect pc 0.66 16.14 0.82 16.30
    rect m1 0.66 16.07 0.96 16.37
    via 0.73 16.12
    rect m2 0.73 16.03 1.11 16.41
    rect poly 1.09 16.67 1.39 16.97
    rect pc 1.16 16.74 1.32 16.90
    rect m1 1.09 16.67 1.40 16.97
    via 1.17 16.72
    rect m2 0.99 16.63 1.37 17.01

    # start_n: both drains onto H1 and over to the Metal2 down to the write NAND
    rect m1 0.32 15.52 0.48 17.31
    rect m1 0.89 17.15 1.05 17.83
    rect m1 0.32 17.15 3.15 17.31
    rect pc 1.70 17.15 1.86 17.31
    rect poly 1.63 17.08 1.93 17.38
    rect m1 2.89 17.08 3.15 17.38
    via 2.92 17.13
    rect m2 2.92 14.05 3.12 17.38

    # hold_1 bridged on Metal2; a poly jumper to H2 passes under the hold_2 bridge
    rect m1 1.97 15.50 2.25 15.80
    via 2.02 15.55
    rect m1 1.94 17.55 2.25 17.85
    via 2.02 17.60
    rect m2 2.02 15.50 2.22 17.85
    rect m1 2.02 15.50 2.26 16.37
    rect pc 2.10 16.14 2.26 16.30
    rect poly 2.03 16.07 2.33 16.37
    rect poly 2.03 16.16 3.78 16.29

    # hold_2 over to H3
    rect m1 3.35 15.52 3.54 17.83
    rect m1 3.35 16.55 4.28 16.71
    rect pc 4.12 16.55 4.28 16.71
    rect m1 4.12 16.50 4.28 16.76
    rect poly 4.05 16.48 4.35 16.78

    # hold_3 bridged and over to its Metal2 down to H4
    rect m1 4.46 15.52 4.65 17.83
    rect m1 3.82 17.02 4.65 17.18
    rect m1 3.82 16.95 4.08 17.25
    via 3.85 17.00

    # bitlines to the top edge
    rect m2 0.32 9.80 0.52 $height
    rect m2 2.48 9.80 2.68 $height

    # straps join the three vss rails and the two vdd rails, which otherwise meet only through
    # the substrate and the wells
    rect m1 4.44 2.40 4.70 2.70
    via 4.47 2.45
    rect m2 4.47 2.40 4.67 19.45
    foreach y {14.30 19.20} {
        via 4.47 $y
    }
    via 1.79 7.30
    rect m2 1.79 7.25 1.99 14.30
    rect m2 1.58 14.05 1.99 14.30
    rect m2 1.58 14.05 1.78 18.55
    via 1.58 18.30

    set shapes [expr {$wide ? $wide_pins : $pins}]
    foreach net {data t_data test_sel evl we_sel bl blb vdd vss} {
        port_label $net [dict get $shapes $net]
    }
}
