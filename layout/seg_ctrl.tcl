namespace eval seg_ctrl_tile {
    namespace import ::frame::rect
    variable width 6.2
    variable pins {
        evl   {m2 0.93 0 1.17 7.2}
        pch_n {m2 5.63 0 5.87 7.2}
        f1    {m1 0 1.45 1.11 1.75}
        m1    {m2 1.42 1.41 1.80 1.79}
        nl    {m2 2.00 2.01 2.38 2.39}
        rep   {m2 0.29 2.61 0.67 2.99}
        vg    {m2 1.98 0.80 5.37 1.20}
    }
}

proc seg_ctrl_tile::draw {} {
    variable width
    load seg_ctrl_tile
    frame::rails $width

    # footers: Mfoot1 (gates 0, 1) and Mfoot2 (gates 2 to 9), one strip
    rect ndiff 0.35 0.90 5.95 1.90
    foreach x {0.70 1.23 1.76 2.29 2.82 3.35 3.88 4.41 4.94 5.47} {
        rect poly $x 0.72 [expr {$x + 0.13}] 2.30
    }
    rect poly 0.70 2.00 1.36 2.30
    rect poly 1.76 2.00 5.60 2.30

    # vss columns to the rail. The first is contacted at the bottom only, so the f1 strip to the
    # edge pad can pass over it.
    rect m1 0.42 0.60 0.58 1.18
    foreach x {1.48 2.54 3.60 4.66 5.72} {
        rect m1 $x 0.60 [expr {$x + 0.16}] 1.88
    }
    rect m1 2.54 1.88 2.70 3.57
    rect ndc 0.42 0.97 0.58 1.13
    foreach x {1.48 2.54 3.60 4.66 5.72} {
        rect ndc $x 0.97 [expr {$x + 0.16}] 1.83
    }

    # f1 column and its edge pad
    rect m1 0.95 0.92 1.11 1.88
    rect m1 0 1.45 1.11 1.75
    rect ndc 0.95 0.97 1.11 1.83

    # vg columns onto the wide pad
    foreach x {2.01 3.07 4.13 5.19} {
        rect m1 $x 0.92 [expr {$x + 0.16}] 1.88
        rect m1 [expr {$x - 0.03}] 0.85 [expr {$x + 0.19}] 1.15
    }
    rect m1 5.19 1.88 5.35 2.65
    rect m2 1.98 0.80 5.37 1.20
    foreach x {2.01 3.07 4.13 5.19} {
        rect ndc $x 0.97 [expr {$x + 0.16}] 1.83
        rect via1 [expr {$x - 0.02}] 0.90 [expr {$x + 0.18}] 1.10
    }

    # evl gate contact and trunk
    rect m1 0.92 2.07 1.18 2.50
    rect pc 0.97 2.07 1.13 2.23
    rect m2 0.93 0 1.17 7.2
    rect m2 0.86 3.81 1.24 4.19
    rect via1 0.95 2.25 1.15 2.45

    # en2 gate contact
    rect m1 3.02 2.07 3.28 2.23
    rect pc 3.07 2.07 3.23 2.23

    # Mn_en2
    rect ndiff 2.47 3.29 3.30 3.59
    rect poly 2.82 3.11 2.95 5.53
    rect ndc 2.54 3.36 2.70 3.52
    rect ndc 3.07 3.36 3.23 3.52

    # precharge of rep and nl
    rect pdiff 0.35 4.35 1.71 5.15
    rect poly 0.70 4.17 0.83 6.05
    rect poly 1.23 4.17 1.36 6.05

    # Mp_en2, keeper, Mpre_m1, Mpre_vg
    rect pdiff 2.47 4.35 3.83 5.35
    rect pdiff 3.83 4.35 4.47 4.50
    rect pdiff 4.47 4.35 5.02 4.75
    rect pdiff 5.02 4.35 5.85 5.15
    rect poly 3.35 3.85 3.48 5.53
    rect poly 3.90 3.85 4.40 4.68
    rect poly 4.82 4.17 4.95 6.05
    rect poly 5.37 4.17 5.50 6.05

    # pch_n gate bar, contact and trunk
    rect poly 0.70 5.75 5.90 6.05
    rect m1 5.60 5.75 5.90 6.07
    rect pc 5.67 5.82 5.83 5.98
    rect m2 5.63 0 5.87 7.2
    rect m2 5.56 4.41 5.94 4.79
    rect via1 5.65 5.80 5.85 6.00

    # vdd columns to the rail
    foreach x {0.95 5.09} {
        rect m1 $x 4.37 [expr {$x + 0.16}] 6.60
        rect pdc $x 4.42 [expr {$x + 0.16}] 5.08
    }
    foreach x {2.54 3.60} {
        rect m1 $x 4.37 [expr {$x + 0.16}] 6.60
        rect pdc $x 4.42 [expr {$x + 0.16}] 5.28
    }

    # rep down to its pad
    rect m1 0.42 4.37 0.58 5.13
    rect m1 0.39 4.45 0.61 4.75
    rect m2 0.40 2.61 0.60 4.75
    rect m2 0.29 2.61 0.67 2.99
    rect pdc 0.42 4.42 0.58 5.08
    rect via1 0.40 4.50 0.60 4.70

    # nl down to its pad
    rect m1 1.48 2.09 1.64 5.13
    rect m1 1.48 2.09 2.30 2.31
    rect m2 2.00 2.01 2.38 2.39
    rect pdc 1.48 4.42 1.64 5.08
    rect via1 2.05 2.10 2.25 2.30

    # en2 from both inverter drains to the footer gates and the keeper gate
    rect m1 3.07 2.07 3.23 5.33
    rect m1 3.07 3.92 4.28 4.08
    rect pdc 3.07 4.42 3.23 5.28
    rect pc 4.07 3.92 4.23 4.08

    # m1 gates of the inverter
    rect poly 2.47 3.85 3.48 4.15
    rect m1 2.47 3.83 2.77 4.15
    rect pc 2.54 3.92 2.70 4.08

    # m1 drains, gate contact and pad
    rect m1 4.54 4.37 4.70 4.73
    rect m1 4.51 3.85 4.73 4.37
    rect pdc 4.54 4.42 4.70 4.68
    rect m2 1.49 3.90 4.77 4.10
    rect m2 1.49 1.41 1.73 4.10
    rect m2 1.42 1.41 1.80 1.79
    rect via1 2.52 3.90 2.72 4.10
    rect via1 4.52 3.90 4.72 4.10

    # vg precharge down to the last footer column
    rect m1 5.62 2.45 5.78 5.13
    rect m1 5.19 2.45 5.78 2.65
    rect pdc 5.62 4.42 5.78 5.08
}
