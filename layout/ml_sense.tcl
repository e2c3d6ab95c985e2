namespace eval ml_sense_tile {
    namespace import ::frame::rect
    variable width 19.1
    variable pins {
        lat   {m2 10.62 0 10.86 7.2}
        evl   {m2 1.37 3.81 1.75 4.19}
        pch_n {m2 0.41 4.41 0.79 4.79}
        nl    {m2 5.77 2.01 6.15 2.39}
        rep   {m2 4.285 2.61 4.665 2.99}
        t0    {m2 7.76 1.41 8.14 1.79}
        t1    {m2 0.75 0.81 1.13 1.19}
        f3    {m1 0 1.45 2.17 1.75}
        match {m2 17.94 2.95 18.24 3.45}
        en3   {m2 4.80 3.30 5.20 3.50}
        ml    {m2 9.34 4.05 9.74 4.25}
    }
}

proc ml_sense_tile::draw {} {
    variable width
    load ml_sense_tile
    frame::rails $width

    # footer Mfoot3, its gate bar running on to the detector's evl gate
    rect ndiff 0.35 0.90 2.24 1.90
    foreach x {0.70 1.23 1.76} {
        rect poly $x 0.72 [expr {$x + 0.13}] 2.30
    }
    rect poly 0.70 2.00 2.93 2.30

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

    # evl gate contact and pad
    rect m1 1.41 1.99 1.71 2.31
    rect pc 1.48 2.07 1.64 2.23
    rect m2 1.44 2.00 1.68 4.19
    rect m2 1.37 3.81 1.75 4.19
    rect via1 1.46 2.05 1.66 2.25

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
    rect m2 0.41 4.50 7.04 4.70

    # en3 detector NMOS: Mn_evl, Mn_nor2, then the two fingers of Mn_nor1 on the rep gates of the
    # PMOS, with vss between them and en3 on both sides
    rect ndiff 2.45 0.90 3.55 1.20
    rect ndiff 3.55 0.90 4.91 2.40
    rect m1 3.05 0.60 3.21 1.18
    rect ndc 3.05 0.97 3.21 1.13
    rect m1 4.13 0.60 4.29 2.38
    rect ndc 4.13 0.97 4.29 2.33
    rect m1 4.68 0.92 4.84 2.38
    rect ndc 4.68 0.97 4.84 2.33

    # en3 strap between the drains
    foreach x {3.60 4.68} {
        rect m1 [expr {$x - 0.03}] 1.35 [expr {$x + 0.19}] 1.65
        rect via1 [expr {$x - 0.02}] 1.40 [expr {$x + 0.18}] 1.60
    }
    rect m2 3.52 1.40 4.92 1.60

    # en3 detector PMOS: Mp_evl, Mp_nor1, Mp_nor2
    rect pdiff 2.45 5.75 3.00 6.25
    rect pdiff 3.00 4.25 5.42 6.25
    foreach x {3.07 5.19} {
        rect m1 $x 4.40 [expr {$x + 0.16}] 6.60
        rect pdc $x 4.45 [expr {$x + 0.16}] 6.18
    }

    # evl, evl_b and rep gates run through both rows
    rect poly 2.80 0.72 2.93 6.43
    rect poly 3.35 0.72 3.48 6.43
    rect poly 4.41 0.72 4.54 6.43
    rect poly 3.88 0.72 4.01 6.43
    rect poly 4.94 3.85 5.07 6.43
    rect poly 3.88 3.85 4.54 4.15
    rect poly 3.18 3.85 3.48 4.15
    rect poly 4.94 3.85 5.24 4.15

    # nor_mid, split by the en3 drain
    foreach x {3.60 4.66} {
        rect m1 $x 4.95 [expr {$x + 0.16}] 6.23
        rect m1 [expr {$x - 0.03}] 5.35 [expr {$x + 0.19}] 5.65
        rect pdc $x 5.00 [expr {$x + 0.16}] 6.18
        rect via1 [expr {$x - 0.02}] 5.40 [expr {$x + 0.18}] 5.60
    }
    rect m2 3.53 5.40 4.89 5.60

    # evl_b
    rect m1 2.52 0.92 2.68 6.23
    rect ndc 2.52 0.97 2.68 1.13
    rect pdc 2.52 5.82 2.68 6.18
    rect m1 2.52 3.92 3.46 4.08
    rect m1 3.20 3.85 3.46 4.15
    rect pc 3.25 3.92 3.41 4.08
    rect m1 4.94 3.82 5.24 4.15
    rect pc 5.01 3.92 5.17 4.08
    rect m2 3.18 3.90 5.24 4.10
    rect via1 3.23 3.90 3.43 4.10
    rect via1 4.99 3.90 5.19 4.10

    # rep gate contact and pad
    rect poly 4.325 2.65 4.625 2.95
    rect m1 4.345 2.62 4.605 2.98
    rect pc 4.395 2.72 4.555 2.88
    rect m2 4.285 2.61 4.665 2.99
    rect via1 4.375 2.70 4.575 2.90

    # en3 from the detector drains
    rect m1 3.60 0.92 3.76 3.55
    rect m1 3.60 3.39 4.29 3.55
    rect m1 4.13 3.39 4.29 6.23
    rect m1 3.57 3.25 3.79 3.55
    rect ndc 3.60 0.97 3.76 1.13
    rect pdc 4.13 4.32 4.29 6.18
    rect m2 3.53 3.30 5.80 3.50
    rect via1 3.58 3.30 3.78 3.50

    # stack: t0 en3 s3 nl ml nl s3 en3 t0
    rect ndiff 5.15 0.90 7.57 1.90
    foreach x {5.50 7.09} {
        rect poly $x 0.72 [expr {$x + 0.13}] 2.95
    }
    foreach x {6.03 6.56} {
        rect poly $x 0.72 [expr {$x + 0.13}] 2.35
    }
    rect poly 5.81 2.05 6.69 2.35
    rect poly 5.50 2.65 7.22 2.95

    # nl gate contact and pad
    rect m1 5.81 2.05 6.09 2.38
    rect pc 5.88 2.12 6.04 2.28
    rect m2 5.77 2.01 6.15 2.39
    rect via1 5.86 2.10 6.06 2.30

    # en3 gate contact
    rect m1 5.52 2.72 5.78 3.55
    rect pc 5.57 2.72 5.73 2.88
    rect via1 5.55 3.30 5.75 3.50

    # t0 columns onto the t0 line and pad
    foreach x {5.22 7.34} {
        rect m1 $x 0.92 [expr {$x + 0.16}] 1.88
        rect m1 [expr {$x - 0.03}] 0.85 [expr {$x + 0.19}] 1.15
    }
    rect m2 5.15 0.90 8.14 1.10
    rect m2 7.76 0.90 8.14 1.79
    foreach x {5.22 7.34} {
        rect ndc $x 0.97 [expr {$x + 0.16}] 1.83
        rect via1 [expr {$x - 0.02}] 0.90 [expr {$x + 0.18}] 1.10
    }

    # s3 columns, joined on Metal2, up to the precharge
    rect m1 5.75 0.92 5.91 1.86
    rect m1 5.72 1.45 5.94 1.75
    rect m1 6.81 0.92 6.97 3.46
    rect m1 6.78 1.45 7.00 1.75
    rect m1 6.81 3.30 7.52 3.46
    rect m1 7.36 3.30 7.52 6.23
    rect m2 5.68 1.50 7.04 1.70
    rect ndc 5.75 0.97 5.91 1.81
    rect ndc 6.81 0.97 6.97 1.83
    rect via1 5.73 1.50 5.93 1.70
    rect via1 6.79 1.50 6.99 1.70

    # ml column up to its precharge and the ml line
    rect m1 6.28 0.92 6.44 6.23
    rect m1 6.25 4.00 6.47 4.30
    rect ndc 6.28 0.97 6.44 1.83
    rect via1 6.26 4.05 6.46 4.25
    rect m2 6.21 4.05 10.41 4.25

    # Mpre_ml and Mpre_s3
    rect pdiff 6.21 5.65 7.04 6.25
    rect pdiff 7.04 5.95 7.59 6.25
    rect pdc 6.28 5.72 6.44 6.18
    rect m1 6.81 5.67 6.97 6.60
    rect pdc 6.81 5.72 6.97 6.18
    rect pdc 7.36 6.02 7.52 6.18

    # pch_n gates of the stack precharges and Mpre_t0
    foreach x {6.56 7.11 8.15} {
        rect poly $x 5.25 [expr {$x + 0.13}] 6.43
    }
    rect poly 6.56 5.25 8.28 5.55
    rect m1 6.76 5.32 7.02 5.48
    rect m1 6.81 4.45 6.97 5.48
    rect m1 6.78 4.45 7.00 4.75
    rect pc 6.81 5.32 6.97 5.48
    rect via1 6.79 4.50 6.99 4.70

    # Mpre_t0 drain down to the t0 pad
    rect m1 7.87 1.45 8.03 6.23
    rect m1 7.84 1.45 8.06 1.75
    rect via1 7.85 1.50 8.05 1.70

    # sense inverter, keeper and Mpre_t0, PMOS
    rect pdiff 7.80 5.95 8.35 6.25
    rect pdiff 8.35 5.25 9.71 6.25
    rect pdiff 9.71 6.10 10.15 6.25
    rect pdiff 10.15 5.95 10.45 6.25
    rect pdc 7.87 6.02 8.03 6.18
    foreach x {8.42 9.48} {
        rect m1 $x 5.27 [expr {$x + 0.16}] 6.60
        rect pdc $x 5.32 [expr {$x + 0.16}] 6.18
    }
    rect poly 8.70 4.85 9.36 5.15
    rect poly 9.23 4.85 9.36 6.43
    rect poly 9.78 5.53 10.08 6.43

    # Mn_sense, its gate widened to 0.26 over the diffusion
    rect ndiff 8.33 0.90 9.27 1.20
    rect m1 8.40 0.60 8.56 1.18
    rect ndc 8.40 0.97 8.56 1.13
    rect poly 8.67 0.72 8.93 1.38
    rect poly 8.70 0.72 8.83 6.43

    # ml gate contact
    rect poly 8.47 4.00 8.83 4.30
    rect m1 8.47 3.98 8.75 4.31
    rect pc 8.54 4.07 8.70 4.23
    rect via1 8.51 4.05 8.71 4.25

    # sense from both drains to the keeper gate and on to the latch
    rect m1 8.95 0.92 9.13 6.23
    rect m1 8.95 0.92 9.20 1.18
    rect ndc 9.04 0.97 9.20 1.13
    rect pdc 8.95 5.32 9.11 6.18
    rect m1 8.95 4.52 11.35 4.68
    rect m1 9.85 4.52 10.01 5.81
    rect pc 9.85 5.60 10.01 5.76
    rect m1 11.13 4.45 11.35 4.75
    rect via1 11.14 4.50 11.34 4.70
    rect m2 11.09 4.50 14.56 4.70

    # keeper drain onto the ml line
    rect m2 10.20 4.05 10.40 5.80
    rect m1 10.19 5.50 10.41 5.80
    rect m1 10.22 5.50 10.38 6.23
    rect pdc 10.22 6.02 10.38 6.18
    rect via1 10.20 5.55 10.40 5.75

    # lat trunk and its branch to the latch gates
    rect m2 10.62 0 10.86 7.2
    rect m2 10.62 3.40 15.79 3.60

    # lat inverter
    rect ndiff 11.04 0.90 11.87 1.20
    rect pdiff 11.04 5.75 11.87 6.25
    rect poly 11.39 0.72 11.52 6.43
    rect m1 11.11 0.60 11.27 1.18
    rect ndc 11.11 0.97 11.27 1.13
    rect m1 11.11 5.77 11.27 6.60
    rect pdc 11.11 5.82 11.27 6.18
    rect poly 11.18 3.35 11.52 3.65
    rect m1 11.16 3.34 11.46 3.66
    rect pc 11.25 3.42 11.41 3.58
    rect via1 11.23 3.40 11.43 3.60

    # lat_n
    rect m1 11.64 0.92 11.80 6.23
    rect ndc 11.64 0.97 11.80 1.13
    rect pdc 11.64 5.82 11.80 6.18
    rect m1 11.64 4.05 13.165 4.21
    rect m1 11.61 2.55 11.83 2.85
    rect via1 11.62 2.60 11.82 2.80
    rect m2 11.57 2.60 15.79 2.80

    # set clocked inverter: Mp_set1, Mp_set2, Mn_set1, Mn_set2
    rect ndiff 12.14 0.90 14.82 2.10
    rect pdiff 12.14 4.75 13.63 6.25
    foreach x {12.21 14.59} {
        rect m1 $x 0.60 [expr {$x + 0.16}] 2.08
        rect ndc $x 0.97 [expr {$x + 0.16}] 2.03
    }
    rect m1 12.21 5.05 12.37 6.60
    rect pdc 12.21 5.10 12.37 6.18
    rect poly 12.49 0.72 12.62 6.43
    rect poly 13.02 0.72 13.15 2.55
    rect poly 13.81 0.72 13.94 2.55
    rect poly 12.95 2.25 13.94 2.55
    rect poly 13.02 3.98 13.15 6.43
    rect poly 14.34 0.72 14.47 4.75

    # set_n, split by the flag_n drain
    foreach x {12.74 14.06} {
        rect m1 $x 0.92 [expr {$x + 0.16}] 2.08
        rect m1 [expr {$x - 0.03}] 1.35 [expr {$x + 0.19}] 1.65
        rect ndc $x 0.97 [expr {$x + 0.16}] 2.03
        rect via1 [expr {$x - 0.02}] 1.40 [expr {$x + 0.18}] 1.60
    }
    rect m2 12.67 1.40 14.29 1.60

    # flag_n of the set inverter
    rect m1 13.40 0.92 13.56 6.23
    rect ndc 13.40 0.97 13.56 2.03
    rect pdc 13.40 4.82 13.56 6.18

    # set inverter gate contacts
    rect poly 12.405 4.38 12.705 4.68
    rect m1 12.425 4.40 12.685 4.75
    rect pc 12.475 4.45 12.635 4.61
    rect via1 12.455 4.50 12.655 4.70
    rect poly 14.255 4.45 14.555 4.75
    rect m1 14.27 4.43 14.55 4.76
    rect pc 14.325 4.52 14.485 4.68
    rect via1 14.305 4.50 14.505 4.70
    rect m1 13.02 2.27 13.18 3.65
    rect m1 12.99 3.35 13.21 3.65
    rect pc 13.02 2.32 13.18 2.48
    rect via1 13.00 3.40 13.20 3.60
    rect poly 12.935 3.98 13.235 4.28
    rect m1 13.005 4.00 13.165 4.26
    rect pc 13.005 4.05 13.165 4.21

    # hold clocked inverter: Mp_hold1, Mp_hold2, Mn_hold1, Mn_hold2
    rect pdiff 15.09 5.95 16.53 6.25
    rect ndiff 15.09 0.90 15.39 1.20
    rect ndiff 15.39 0.90 16.25 1.05
    rect ndiff 16.25 0.90 16.55 1.20
    rect m1 16.30 5.97 16.46 6.60
    rect pdc 16.30 6.02 16.46 6.18
    rect m1 16.32 0.60 16.48 1.18
    rect ndc 16.32 0.97 16.48 1.13
    rect poly 16.05 0.72 16.18 6.43
    rect poly 15.57 3.35 15.70 6.43
    rect poly 15.57 0.72 15.70 2.85

    # flag_n of the hold inverter, joined to the set inverter
    rect m1 15.16 0.92 15.32 6.23
    rect ndc 15.16 0.97 15.32 1.13
    rect pdc 15.16 6.02 15.32 6.18
    rect m1 13.40 2.92 15.32 3.08
    rect m1 15.13 3.85 15.35 4.15
    rect via1 15.14 3.90 15.34 4.10
    rect m2 15.09 3.90 17.71 4.10

    # hold inverter gate contacts
    rect poly 15.485 3.35 15.785 3.65
    rect m1 15.50 3.32 15.77 3.68
    rect pc 15.555 3.42 15.715 3.58
    rect via1 15.535 3.40 15.735 3.60
    rect poly 15.485 2.55 15.785 2.85
    rect m1 15.50 2.53 15.77 2.87
    rect pc 15.555 2.62 15.715 2.78
    rect via1 15.535 2.60 15.735 2.80
    rect poly 15.965 3.15 16.265 3.45
    rect m1 15.985 3.22 17.07 3.38
    rect pc 16.035 3.22 16.195 3.38

    # flag inverter and output inverter
    rect pdiff 16.84 5.95 17.41 6.25
    rect pdiff 17.41 4.25 18.77 6.25
    rect ndiff 16.84 0.90 17.14 1.20
    rect ndiff 17.14 0.90 17.41 1.05
    rect ndiff 17.41 0.90 18.24 2.40
    rect poly 17.21 0.72 17.34 6.43
    rect poly 17.76 0.72 17.89 6.43
    rect poly 18.29 3.85 18.42 6.43
    rect poly 17.21 3.85 18.42 4.15
    rect m1 17.48 4.40 17.64 6.60
    rect pdc 17.48 4.45 17.64 6.18
    rect m1 18.54 4.27 18.70 6.60
    rect pdc 18.54 4.32 18.70 6.18
    rect m1 17.48 0.60 17.64 2.38
    rect ndc 17.48 0.97 17.64 2.33

    # flag
    rect m1 16.91 0.92 17.07 6.23
    rect ndc 16.91 0.97 17.07 1.13
    rect pdc 16.91 6.02 17.07 6.18

    # flag_n gate contact
    rect m1 17.41 3.84 17.71 4.16
    rect pc 17.48 3.92 17.64 4.08
    rect via1 17.46 3.90 17.66 4.10

    # match
    rect m1 18.01 0.92 18.17 6.23
    rect ndc 18.01 0.97 18.17 2.33
    rect pdc 18.01 4.32 18.17 6.18
    rect m1 17.98 3.05 18.20 3.35
    rect via1 17.99 3.10 18.19 3.30
    rect m2 17.94 2.95 18.24 3.45
}
