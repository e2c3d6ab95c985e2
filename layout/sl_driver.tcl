if {![namespace exists input_select]} {
    source [file join [file dirname [file normalize [info script]]] input_select.tcl]
}

namespace eval sl_driver_tile {
    namespace import ::frame::rect ::frame::port_label
    variable width 5.0
    variable wide_width 7.6
    variable height 14.4

    # Metal1 rails (y ranges)
    variable rail_bands {0 0.6 6.6 7.8 13.8 14.4}

    variable pins {
        key      {m2 0.81 0.81 1.19 1.19}
        t_key    {m2 1.51 1.33 1.89 1.71}
        test_sel {m2 3.88 1.95 4.26 2.33}
        we_sel   {m2 0.74 2.88 1.12 3.26}
        sl       {m2 2.95 8.91 3.15 14.4}
        slb      {m2 4.09 13.10 4.29 14.4}
        vdd      {m1 0 6.6 5.0 7.8}
        vss      {m1 0 0 5.0 0.6}
    }
    variable wide_pins [dict merge $pins {
        sl       {m2 3.48 13.55 3.70 14.4}
        slb      {m2 6.64 13.55 6.86 14.4}
        vdd      {m1 0 6.6 7.6 7.8}
        vss      {m1 0 0 7.6 0.6}
    }]
}

proc sl_driver_tile::via {x y} {
    rect via1 $x $y [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# the frame row at the bottom and the same mirrored above it, sharing the vdd rail
proc sl_driver_tile::rails {width} {
    frame::rails $width
    frame::flipped_rails $width 7.2
}

proc sl_driver_tile::draw {{width 5.0}} {
    variable wide_width
    variable pins
    variable wide_pins
    set wide [expr {$width == $wide_width}]
    load [expr {$wide ? "sl_driver_wide" : "sl_driver"}]
    rails $width

    # lower row: we_sel and key inverters, transmission gates, test_sel inverter

    # nmos: we_n, W, vss, K, k_n | key, g1, k_mux, g2, t_key | tsn, T, vss
    rect ndiff 0.25 2.45 0.55 2.75
    rect ndiff 0.55 2.525 0.85 2.675
    rect ndiff 0.85 2.45 1.66 2.75
    rect ndiff 2.04 2.45 3.36 2.75
    rect ndiff 3.85 2.45 4.15 2.75
    rect ndiff 4.15 2.525 4.42 2.675
    rect ndiff 4.42 2.45 4.72 2.75
    foreach x {0.32 0.92 1.43 2.11 2.62 3.13 3.92 4.49} {
        rect ndc $x 2.52 [expr {$x + 0.16}] 2.68
    }

    # pmos: we_n, W, vdd, K (0.6), k_n | key, g1', k_mux, g2', t_key | tsn, T, vdd
    rect pdiff 0.31 4.56 0.85 4.86
    rect pdiff 0.85 4.56 1.66 5.16
    rect pdiff 2.04 4.56 3.36 4.86
    rect pdiff 3.88 4.56 4.69 4.86
    foreach x {0.38 0.92 2.11 2.62 3.13 3.95 4.46} {
        rect pdc $x 4.63 [expr {$x + 0.16}] 4.79
    }
    rect pdc 1.43 4.63 1.59 5.09

    # supplies
    rect m1 0.92 0.6 1.08 2.73
    rect m1 4.49 0.6 4.65 2.73
    rect m1 0.92 4.58 1.08 6.6
    rect m1 4.46 4.58 4.62 6.6

    # inverter gates W and K run through both rows; T also
    rect poly 0.65 2.27 0.78 5.04
    rect poly 1.19 2.27 1.32 5.34
    rect poly 4.22 1.99 4.35 5.04

    # we_sel onto W
    rect poly 0.65 2.92 0.95 3.22
    rect pc 0.72 2.99 0.88 3.15
    rect m1 0.72 2.92 1.03 3.22
    via 0.80 2.97
    rect m2 0.74 2.88 1.12 3.26

    # we_n bridge, then up on Metal2 past the vdd rail
    rect m1 0.32 2.47 0.48 2.73
    rect m1 0.38 2.47 0.54 4.84
    rect m1 0.38 3.50 0.97 3.80
    via 0.74 3.55
    rect m2 0.74 3.50 0.94 8.0

    # k_n on Metal2 from both drains, leaving the gap free for the k_mux gate line
    rect m1 1.35 2.42 1.61 2.78
    via 1.38 2.50
    rect m1 1.35 4.58 1.61 5.14
    via 1.38 4.76
    rect m2 1.38 2.45 1.58 8.0

    # key: pad, Metal2 across the ties to its column, column up to both drains
    rect m2 0.81 0.81 1.19 1.19
    rect m2 0.81 0.895 2.26 1.105
    rect m2 2.02 0.85 2.26 1.15
    via 2.05 0.90
    rect m1 2.03 0.85 2.29 1.15
    rect m1 2.11 0.85 2.27 4.84

    # t_key: pad onto poly, up between the two groups and over to its column
    rect m2 1.51 1.33 1.89 1.71
    via 1.60 1.42
    rect m1 1.57 1.37 1.90 1.67
    rect pc 1.715 1.44 1.875 1.60
    rect poly 1.645 1.37 1.945 1.67
    rect poly 1.73 1.37 1.86 3.635
    rect poly 1.73 3.505 3.36 3.635
    rect poly 3.06 3.42 3.36 3.72
    rect pc 3.13 3.49 3.29 3.65
    rect m1 3.13 2.47 3.29 4.84

    # k_mux: column, gate line to K and over to its Metal2 riser
    rect m1 2.62 2.47 2.78 4.84
    rect poly 1.19 3.985 3.70 4.115
    rect poly 2.55 3.90 2.85 4.20
    rect pc 2.62 3.97 2.78 4.13
    rect poly 3.40 3.90 3.70 4.20
    rect pc 3.47 3.97 3.63 4.13
    rect m1 3.47 3.90 3.77 4.20
    via 3.56 3.95
    rect m2 3.56 3.90 3.76 10.50

    input_select::draw

    # upper row: NAND pair, then the two output inverters of two fingers each

    # pmos: vdd, k_n, slb_n, we_n, vdd, we_n, sl_n, k_mux, vdd, sl_n, sl, sl_n, vdd, slb_n, slb, slb_n, vdd
    rect pdiff 0.31 8.66 2.65 9.16
    rect pdiff 2.38 8.66 4.69 9.46
    foreach x {0.38 0.89 1.40 1.91 2.42} {
        rect pdc $x 8.73 [expr {$x + 0.16}] 9.09
    }
    foreach x {2.93 3.44 3.95 4.46} {
        rect pdc $x 8.73 [expr {$x + 0.16}] 9.39
    }
    foreach x {0.38 1.40 2.42} {
        rect m1 $x 7.8 [expr {$x + 0.16}] 9.14
    }
    foreach x {3.44 4.46} {
        rect m1 $x 7.8 [expr {$x + 0.16}] 9.44
    }

    # nmos: slb_n, k_n, slb_s, we_n, vss, we_n, sl_s, k_mux, sl_n | sl, sl_n, vss, slb_n, slb
    rect ndiff 0.31 12.90 2.65 13.50
    rect ndiff 2.86 12.70 4.18 13.50
    foreach x {0.38 1.40 2.42} {
        rect ndc $x 12.97 [expr {$x + 0.16}] 13.43
    }
    foreach x {2.93 3.44 3.95} {
        rect ndc $x 12.77 [expr {$x + 0.16}] 13.43
    }
    rect m1 1.40 12.92 1.56 13.8
    rect m1 3.44 12.72 3.60 13.8

    # gates; the sl_n and slb_n outer fingers have no nmos under them
    foreach x {0.65 1.16 1.67 2.18 3.20} {
        rect poly $x 8.48 [expr {$x + 0.13}] 13.68
    }
    rect poly 2.69 8.48 2.82 9.93
    rect poly 3.71 8.07 3.84 13.68
    rect poly 4.22 8.07 4.35 9.64

    # slb_n: drains bridged at the left, gates reached by a poly bar under the pmos
    rect m1 0.89 8.02 1.05 9.91
    rect m1 0.38 9.75 1.05 9.91
    rect m1 0.38 9.75 0.54 13.48
    rect pc 0.89 8.07 1.05 8.23
    rect poly 0.82 8.00 1.12 8.30
    rect poly 0.82 8.07 4.35 8.23

    # sl_n: pmos drain to the outer finger, nmos drain down to a poly jog onto the inner one
    rect m1 1.91 8.68 2.07 9.91
    rect m1 1.91 9.65 2.835 9.91
    rect pc 2.675 9.70 2.835 9.86
    rect poly 2.605 9.63 2.905 9.93
    rect poly 2.605 9.70 3.33 9.86
    rect m1 2.42 10.75 2.58 13.48
    rect m1 2.42 10.75 2.72 11.01
    rect pc 2.56 10.80 2.72 10.96
    rect poly 2.49 10.73 2.79 11.03
    rect poly 2.49 10.80 3.33 10.96

    # k_n onto its gate; it passes under the we_n riser
    via 1.38 10.25
    rect m1 1.35 10.20 1.61 10.50
    rect m1 0.72 10.27 1.61 10.43
    rect m1 0.72 10.22 0.88 10.48
    rect pc 0.72 10.27 0.88 10.43
    rect poly 0.65 10.20 0.95 10.50
    rect m2 1.38 8.0 1.58 10.50

    # we_n onto both of its gates
    rect m2 0.74 8.0 0.94 11.0
    via 0.74 10.75
    rect m1 0.72 10.70 0.97 11.00
    rect m1 0.72 10.77 1.56 10.93
    rect poly 1.16 10.70 1.80 11.00
    rect pc 1.40 10.77 1.56 10.93
    rect m1 1.40 10.72 1.56 10.98

    # k_mux from its riser
    via 3.56 10.25
    rect m1 3.53 10.20 3.77 10.50
    rect m1 2.165 10.27 3.77 10.43
    rect m1 2.165 10.22 2.325 10.48
    rect pc 2.165 10.27 2.325 10.43
    rect poly 2.095 10.20 2.395 10.50

    # sl on Metal2 from both drains to the top edge
    rect m1 2.93 8.68 3.17 9.44
    via 2.95 8.96
    rect m1 2.93 12.72 3.17 13.48
    via 2.95 13.05

    # slb bridged on Metal1, Metal2 from the nmos drain to the top edge
    rect m1 3.95 8.68 4.11 13.48
    rect m1 3.95 13.10 4.32 13.40
    via 4.09 13.15

    # the upper vss rail reaches the lower one through the substrate only otherwise; in the wide
    # cell the strap moves right, clear of the slb jog
    set strap [expr {$wide ? 7.07 : 4.50}]
    rect m2 $strap 0.15 [expr {$strap + 0.2}] 14.25
    foreach y {0.2 14.0} {
        via $strap $y
    }

    if {$wide} {
        # search lines jog over to the cam_xor columns
        rect m2 2.95 8.91 3.15 13.80
        rect m2 2.95 13.55 3.70 13.80
        rect m2 3.48 13.55 3.70 14.4
        rect m2 4.09 13.10 4.29 13.80
        rect m2 4.09 13.55 6.86 13.80
        rect m2 6.64 13.55 6.86 14.4
        set shapes $wide_pins
    } else {
        rect m2 2.95 8.91 3.15 14.4
        rect m2 4.09 13.10 4.29 14.4
        set shapes $pins
    }

    foreach net {key t_key test_sel we_sel sl slb vdd vss} {
        port_label $net [dict get $shapes $net]
    }
}
