namespace eval ml_sense_tile {
    namespace import ::frame::rect
    variable width 20.16
    variable pins {
        evl   {m2 1.37 3.81 1.75 4.19}
        vg    {m2 2.89 0.81 3.27 1.19}
        pch_n {m2 0.41 4.41 0.79 4.79}
        nl    {m2 6.83 2.01 7.21 2.39}
        rep   {m2 5.345 2.61 5.725 2.99}
        t0    {m2 8.82 1.41 9.20 1.79}
        t1    {m2 0.75 0.81 1.13 1.19}
        f3    {m1 0 1.45 2.17 1.75}
        match {m2 19.00 2.95 19.30 3.45}
        en3   {m2 5.86 3.30 6.26 3.50}
        ml    {m2 10.40 4.05 10.80 4.25}
    }
}

proc ml_sense_tile::draw {} {
    variable width
    load ml_sense_tile
    frame::rails $width

    # footer Mfoot3
    rect ndiff 0.35 0.90 2.24 1.90
    foreach x {0.70 1.23 1.76} {
        rect poly $x 0.72 [expr {$x + 0.13}] 2.30
    }
    rect poly 0.70 2.00 1.89 2.30

    # vss columns are contacted at the bottom only, so the f3 strip to the edge pad can pass over them
    rect m1 0.42 0.60 0.58 1.18
    rect m1 1.48 0.60 1.64 1.18
    rect m1 0.95 0.92 1.11 1.88
    rect m1 2.01 0.92 2.17 1.88
    rect m1 0 1.45 2.17 1.75
    rect ndc 0.42 0.97 0.58 1.13
    rect ndc 1.48 0.97 1.64 1.13
    rect ndc 0.95 0.97 1.11 1.83
    rect ndc 2.01 0.97 2.17 1.83

    # seg1_ok inverter, Mn_seg1 and Mp_seg1
    rect ndiff 2.45 0.90 3.28 1.20
    rect pdiff 2.45 5.25 3.28 6.25
    rect poly 2.80 0.72 2.93 6.43
    rect m1 3.05 0.60 3.21 1.18
    rect ndc 3.05 0.97 3.21 1.13
    rect m1 3.05 5.27 3.21 6.60
    rect pdc 3.05 5.32 3.21 6.18

    # seg1_ok from both drains to the footer's gate bar
    rect m1 2.52 0.92 2.68 6.23
    rect ndc 2.52 0.97 2.68 1.13
    rect pdc 2.52 5.32 2.68 6.18
    rect m1 1.41 1.99 1.71 2.31
    rect m1 1.41 2.07 2.68 2.31
    rect pc 1.48 2.07 1.64 2.23

    # vg gate contact and pad
    rect poly 2.80 1.45 3.23 1.75
    rect m1 2.93 1.45 3.23 1.75
    rect pc 3.00 1.52 3.16 1.68
    rect via1 2.98 1.50 3.18 1.70
    rect m2 2.93 0.81 3.23 1.75
    rect m2 2.89 0.81 3.27 1.19

    # evl pad and the detector's evl gate, reached under evl_b
    rect m2 1.37 3.81 1.75 4.19
    rect m2 1.44 2.50 1.68 4.19
    rect m2 1.44 2.50 3.41 2.70
    rect via1 3.16 2.50 3.36 2.70
    rect m1 3.15 2.35 3.37 2.80
    rect pc 3.18 2.52 3.34 2.68
    rect poly 3.11 2.45 3.99 2.75

    # Mpre_t1
    rect pdiff 0.35 5.95 1.18 6.25
    rect poly 0.70 4.45 0.83 6.43
    rect poly 0.45 4.45 0.83 4.75
    rect m1 0.42 5.97 0.58 6.60
    rect pdc 0.42 6.02 0.58 6.18
    rect m1 0.45 4.44 0.75 4.76
    rect pc 0.52 4.52 0.68 4.68
    rect m2 0.41 4.41 0.79 4.79
    rect via1 0.50 4.50 0.70 4.70

    # t1 down to its pad. No track is reserved for t1, so the pad sits on the vg track, which
    # segment 2 does not use past bit 13.
    rect m1 0.95 2.40 1.11 6.23
    rect m1 0.92 2.40 1.14 2.70
    rect pdc 0.95 6.02 1.11 6.18
    rect m2 0.93 0.81 1.13 2.70
    rect m2 0.75 0.81 1.13 1.19
    rect via1 0.93 2.45 1.13 2.65

    # pch_n across to the stack precharges
    rect m2 0.41 4.50 8.10 4.70

    # en3 detector NMOS: Mn_evl, then the two fingers of Mn_nor1 on the rep gates of the PMOS,
    # with vss between them and en3 on both sides
    rect ndiff 3.51 0.90 4.34 1.20
    rect ndiff 3.51 0.90 4.30 1.40
    rect ndiff 4.59 0.90 5.97 2.40
    rect m1 4.11 0.60 4.27 1.18
    rect ndc 4.11 0.97 4.27 1.13
    rect m1 5.19 0.60 5.35 2.38
    rect ndc 5.19 0.97 5.35 2.33
    rect m1 5.74 0.92 5.90 2.38
    rect ndc 5.74 0.97 5.90 2.33

    # en3 strap between the drains
    foreach x {4.66 5.74} {
        rect m1 [expr {$x - 0.03}] 1.35 [expr {$x + 0.19}] 1.65
        rect via1 [expr {$x - 0.02}] 1.40 [expr {$x + 0.18}] 1.60
    }
    rect m2 4.58 1.40 5.98 1.60

    # en3 detector PMOS: Mp_evl, then the two 1 um fingers of Mp_nor2 on the rep gates, with vdd
    # on both sides of them
    rect pdiff 3.51 5.25 6.48 6.25
    foreach x {4.13 6.25} {
        rect m1 $x 4.40 [expr {$x + 0.16}] 6.60
        rect pdc $x 5.32 [expr {$x + 0.16}] 6.18
    }

    # evl and rep gates run through both rows
    rect poly 3.86 0.72 3.99 6.43
    rect poly 5.47 0.72 5.60 6.43
    rect poly 4.94 0.72 5.07 6.43
    rect poly 4.94 3.85 5.60 4.15

    # vdd of the outer Mp_nor2 sources, joined on Metal2 past the en3 drain
    foreach x {4.66 5.72} {
        rect m1 $x 4.95 [expr {$x + 0.16}] 6.23
        rect m1 [expr {$x - 0.03}] 5.35 [expr {$x + 0.19}] 5.65
        rect pdc $x 5.32 [expr {$x + 0.16}] 6.18
        rect via1 [expr {$x - 0.02}] 5.40 [expr {$x + 0.18}] 5.60
    }
    rect m2 4.59 5.40 5.95 5.60

    # evl_b
    rect m1 3.58 0.92 3.74 6.23
    rect ndc 3.58 0.97 3.74 1.33
    rect pdc 3.58 5.32 3.74 6.18

    # evl_b to the latch, on Metal3 over the detector and on Metal2 from the stack on. It climbs
    # from its drain column to the wl track's height. evl itself stops at the detector.
    rect m1 3.55 3.25 3.77 3.55
    rect via1 3.56 3.30 3.76 3.50
    rect m2 3.56 3.25 3.76 4.10
    rect m2 3.56 3.90 4.29 4.10
    rect via2 3.56 3.30 3.76 3.50
    rect m3 3.56 3.25 6.71 3.55
    rect m3 6.46 2.65 6.71 3.55
    rect m3 6.46 2.65 7.72 2.95
    rect via2 7.47 2.65 7.67 2.85
    rect m2 7.47 2.60 7.67 2.90
    rect m2 7.47 2.60 16.85 2.80

    # rep gate contact and pad
    rect poly 5.385 2.65 5.685 2.95
    rect m1 5.405 2.62 5.665 2.98
    rect pc 5.455 2.72 5.615 2.88
    rect m2 5.345 2.61 5.725 2.99
    rect via1 5.435 2.70 5.635 2.90

    # en3 from the detector drains
    rect m1 4.66 0.92 4.82 3.55
    rect m1 4.66 3.39 5.35 3.55
    rect m1 5.19 3.39 5.35 6.23
    rect m1 4.63 3.25 4.85 3.55
    rect ndc 4.66 0.97 4.82 1.13
    rect pdc 5.19 5.32 5.35 6.18
    rect m2 4.59 3.30 6.86 3.50
    rect via1 4.64 3.30 4.84 3.50

    # stack: t0 en3 s3 nl ml nl s3 en3 t0
    rect ndiff 6.21 0.90 8.63 1.90
    foreach x {6.56 8.15} {
        rect poly $x 0.72 [expr {$x + 0.13}] 2.95
    }
    foreach x {7.09 7.62} {
        rect poly $x 0.72 [expr {$x + 0.13}] 2.35
    }
    rect poly 6.87 2.05 7.75 2.35
    rect poly 6.56 2.65 8.28 2.95

    # nl gate contact and pad
    rect m1 6.87 2.05 7.15 2.38
    rect pc 6.94 2.12 7.10 2.28
    rect m2 6.83 2.01 7.21 2.39
    rect via1 6.92 2.10 7.12 2.30

    # en3 gate contact
    rect m1 6.58 2.72 6.84 3.55
    rect pc 6.63 2.72 6.79 2.88
    rect via1 6.61 3.30 6.81 3.50

    # t0 columns onto the t0 line and pad
    foreach x {6.28 8.40} {
        rect m1 $x 0.92 [expr {$x + 0.16}] 1.88
        rect m1 [expr {$x - 0.03}] 0.85 [expr {$x + 0.19}] 1.15
    }
    rect m2 6.21 0.90 9.20 1.10
    rect m2 8.82 0.90 9.20 1.79
    foreach x {6.28 8.40} {
        rect ndc $x 0.97 [expr {$x + 0.16}] 1.83
        rect via1 [expr {$x - 0.02}] 0.90 [expr {$x + 0.18}] 1.10
    }

    # s3 columns, joined on Metal2, up to the precharge
    rect m1 6.81 0.92 6.97 1.86
    rect m1 6.78 1.45 7.00 1.75
    rect m1 7.87 0.92 8.03 3.46
    rect m1 7.84 1.45 8.06 1.75
    rect m1 7.87 3.30 8.58 3.46
    rect m1 8.42 3.30 8.58 6.23
    rect m2 6.74 1.50 8.10 1.70
    rect ndc 6.81 0.97 6.97 1.81
    rect ndc 7.87 0.97 8.03 1.83
    rect via1 6.79 1.50 6.99 1.70
    rect via1 7.85 1.50 8.05 1.70

    # ml column up to its precharge and the ml line
    rect m1 7.34 0.92 7.50 6.23
    rect m1 7.31 4.00 7.53 4.30
    rect ndc 7.34 0.97 7.50 1.83
    rect via1 7.32 4.05 7.52 4.25
    rect m2 7.27 4.05 11.47 4.25

    # Mpre_ml and Mpre_s3
    rect pdiff 7.27 5.65 8.10 6.25
    rect pdiff 8.10 5.95 8.65 6.25
    rect pdc 7.34 5.72 7.50 6.18
    rect m1 7.87 5.67 8.03 6.60
    rect pdc 7.87 5.72 8.03 6.18
    rect pdc 8.42 6.02 8.58 6.18

    # pch_n gates of the stack precharges and Mpre_t0
    foreach x {7.62 8.17 9.21} {
        rect poly $x 5.25 [expr {$x + 0.13}] 6.43
    }
    rect poly 7.62 5.25 9.34 5.55
    rect m1 7.82 5.32 8.08 5.48
    rect m1 7.87 4.45 8.03 5.48
    rect m1 7.84 4.45 8.06 4.75
    rect pc 7.87 5.32 8.03 5.48
    rect via1 7.85 4.50 8.05 4.70

    # Mpre_t0 drain down to the t0 pad
    rect m1 8.93 1.45 9.09 6.23
    rect m1 8.90 1.45 9.12 1.75
    rect via1 8.91 1.50 9.11 1.70

    # sense inverter, keeper and Mpre_t0, PMOS
    rect pdiff 8.86 5.95 9.41 6.25
    rect pdiff 9.41 5.25 10.77 6.25
    rect pdiff 10.77 6.10 11.21 6.25
    rect pdiff 11.21 5.95 11.51 6.25
    rect pdc 8.93 6.02 9.09 6.18
    foreach x {9.48 10.54} {
        rect m1 $x 5.27 [expr {$x + 0.16}] 6.60
        rect pdc $x 5.32 [expr {$x + 0.16}] 6.18
    }
    rect poly 9.76 4.85 10.42 5.15
    rect poly 10.29 4.85 10.42 6.43
    rect poly 10.84 5.53 11.14 6.43

    # Mn_sense, its gate widened to 0.26 over the diffusion
    rect ndiff 9.39 0.90 10.33 1.20
    rect m1 9.46 0.60 9.62 1.18
    rect ndc 9.46 0.97 9.62 1.13
    rect poly 9.73 0.72 9.99 1.38
    rect poly 9.76 0.72 9.89 6.43

    # ml gate contact
    rect poly 9.53 4.00 9.89 4.30
    rect m1 9.53 3.98 9.81 4.31
    rect pc 9.60 4.07 9.76 4.23
    rect via1 9.57 4.05 9.77 4.25

    # sense from both drains to the keeper gate and on to the latch
    rect m1 10.01 0.92 10.19 6.23
    rect m1 10.01 0.92 10.26 1.18
    rect ndc 10.10 0.97 10.26 1.13
    rect pdc 10.01 5.32 10.17 6.18
    rect m1 10.01 4.52 12.41 4.68
    rect m1 10.91 4.52 11.07 5.81
    rect pc 10.91 5.60 11.07 5.76
    rect m1 12.19 4.45 12.41 4.75
    rect via1 12.20 4.50 12.40 4.70
    rect m2 12.15 4.50 15.62 4.70

    # keeper drain onto the ml line
    rect m2 11.26 4.05 11.46 5.80
    rect m1 11.25 5.50 11.47 5.80
    rect m1 11.28 5.50 11.44 6.23
    rect pdc 11.28 6.02 11.44 6.18
    rect via1 11.26 5.55 11.46 5.75

    # evl_b to the Mp_set2 gate
    rect m1 12.70 2.55 12.86 4.21
    rect m1 12.67 2.55 12.89 2.85
    rect via1 12.68 2.60 12.88 2.80
    rect m1 12.70 4.05 14.225 4.21

    # set inverter: Mp_set1 and Mp_set2 clocked by evl_b over the two fingers of Mn_set1, whose
    # drains between them are flag_n
    rect ndiff 13.20 0.90 15.88 2.10
    rect pdiff 13.20 5.50 14.69 6.25
    foreach x {13.27 15.65} {
        rect m1 $x 0.60 [expr {$x + 0.16}] 2.08
        rect ndc $x 0.97 [expr {$x + 0.16}] 2.03
    }
    rect m1 13.27 5.05 13.43 6.60
    rect pdc 13.27 5.57 13.43 6.18
    rect poly 13.55 0.72 13.68 6.43
    rect poly 14.08 3.98 14.21 6.43
    rect poly 15.40 0.72 15.53 4.75

    # flag_n drains of Mn_set1, joined on Metal2 past the middle column
    foreach x {13.80 15.12} {
        rect m1 $x 0.92 [expr {$x + 0.16}] 2.08
        rect m1 [expr {$x - 0.03}] 1.35 [expr {$x + 0.19}] 1.65
        rect ndc $x 0.97 [expr {$x + 0.16}] 2.03
        rect via1 [expr {$x - 0.02}] 1.40 [expr {$x + 0.18}] 1.60
    }
    rect m2 13.73 1.40 15.35 1.60

    # flag_n of the set inverter
    rect m1 14.46 0.92 14.62 6.23
    rect ndc 14.46 0.97 14.62 2.03
    rect pdc 14.46 5.57 14.62 6.18

    # set inverter gate contacts
    rect poly 13.465 4.38 13.765 4.68
    rect m1 13.485 4.40 13.745 4.75
    rect pc 13.535 4.45 13.695 4.61
    rect via1 13.515 4.50 13.715 4.70
    rect poly 15.315 4.45 15.615 4.75
    rect m1 15.33 4.43 15.61 4.76
    rect pc 15.385 4.52 15.545 4.68
    rect via1 15.365 4.50 15.565 4.70
    rect poly 13.995 3.98 14.295 4.28
    rect m1 14.065 4.00 14.225 4.26
    rect pc 14.065 4.05 14.225 4.21

    # hold inverter: the keeper Mp_hold1 over Mn_hold2, clocked by evl_b, and Mn_hold1
    rect pdiff 16.15 5.95 17.59 6.25
    rect ndiff 16.15 0.90 16.45 1.20
    rect ndiff 16.45 0.90 17.31 1.05
    rect ndiff 17.31 0.90 17.61 1.20
    rect m1 17.36 5.97 17.52 6.60
    rect pdc 17.36 6.02 17.52 6.18
    rect m1 17.38 0.60 17.54 1.18
    rect ndc 17.38 0.97 17.54 1.13
    rect poly 17.11 0.72 17.24 6.43
    rect poly 16.63 0.72 16.76 2.85

    # flag_n of the hold inverter, joined to the set inverter
    rect m1 16.22 0.92 16.38 6.23
    rect ndc 16.22 0.97 16.38 1.13
    rect pdc 16.22 6.02 16.38 6.18
    rect m1 14.46 2.92 16.38 3.08
    rect m1 16.19 3.85 16.41 4.15
    rect via1 16.20 3.90 16.40 4.10
    rect m2 16.15 3.90 18.77 4.10

    # hold inverter gate contacts
    rect poly 16.545 2.55 16.845 2.85
    rect m1 16.56 2.53 16.83 2.87
    rect pc 16.615 2.62 16.775 2.78
    rect via1 16.595 2.60 16.795 2.80
    rect poly 17.025 3.15 17.325 3.45
    rect m1 17.045 3.22 18.13 3.38
    rect pc 17.095 3.22 17.255 3.38

    # flag inverter and output inverter
    rect pdiff 17.90 5.95 18.47 6.25
    rect pdiff 18.47 4.25 19.83 6.25
    rect ndiff 17.90 0.90 18.20 1.20
    rect ndiff 18.20 0.90 18.47 1.05
    rect ndiff 18.47 0.90 19.30 2.40
    rect poly 18.27 0.72 18.40 6.43
    rect poly 18.82 0.72 18.95 6.43
    rect poly 19.35 3.85 19.48 6.43
    rect poly 18.27 3.85 19.48 4.15
    rect m1 18.54 4.40 18.70 6.60
    rect pdc 18.54 4.45 18.70 6.18
    rect m1 19.60 4.27 19.76 6.60
    rect pdc 19.60 4.32 19.76 6.18
    rect m1 18.54 0.60 18.70 2.38
    rect ndc 18.54 0.97 18.70 2.33

    # flag
    rect m1 17.97 0.92 18.13 6.23
    rect ndc 17.97 0.97 18.13 1.13
    rect pdc 17.97 6.02 18.13 6.18

    # flag_n gate contact
    rect m1 18.47 3.84 18.77 4.16
    rect pc 18.54 3.92 18.70 4.08
    rect via1 18.52 3.90 18.72 4.10

    # match
    rect m1 19.07 0.92 19.23 6.23
    rect ndc 19.07 0.97 19.23 2.33
    rect pdc 19.07 4.32 19.23 6.18
    rect m1 19.04 3.05 19.26 3.35
    rect via1 19.05 3.10 19.25 3.30
    rect m2 19.00 2.95 19.30 3.45
}
