namespace eval cam_store_tile {
    variable width 3.0

    variable pins {
        bl  {m2 0.32 0 0.52 7.2}
        blb {m2 2.48 0 2.68 7.2}
        wl  {m2 1.31 3.21 1.69 3.59}
        d   {m1 2.6 3.69 3.0 3.91}
        db  {m1 2.6 2.89 3.0 3.11}
    }
}

# The bit tile paints the rails, ties and n-well over the store, so none of them are drawn here.
# Metal1 stays out of y 1.27 to 1.93, where the bit tile runs its chain wire across the store, so
# d and db cross that band on Metal2 and the inverter gates on poly.
proc cam_store_tile::draw {} {
    load cam_store_tile

    # nmos row: bl, access, d, pull-down, vss, pull-down, db, access, blb
    frame::rect ndiff 0.27 0.88 0.57 1.18
    frame::rect ndiff 0.57 0.955 0.84 1.105
    frame::rect ndiff 0.84 0.88 2.16 1.18
    frame::rect ndiff 2.16 0.955 2.43 1.105
    frame::rect ndiff 2.43 0.88 2.73 1.18
    foreach x {0.34 0.91 1.42 1.93 2.50} {
        frame::rect ndc $x 0.95 [expr {$x + 0.16}] 1.11
    }

    # pmos row: d, load, vdd, load, db
    frame::rect pdiff 0.78 4.25 1.08 4.55
    frame::rect pdiff 1.08 4.325 1.92 4.475
    frame::rect pdiff 1.35 4.25 1.65 4.55
    frame::rect pdiff 1.92 4.25 2.22 4.55
    foreach x {0.85 1.42 1.99} {
        frame::rect pdc $x 4.32 [expr {$x + 0.16}] 4.48
    }

    # access gates
    frame::rect poly 0.64 0.70 0.77 3.55
    frame::rect poly 0.555 3.25 0.855 3.55
    frame::rect pc 0.625 3.32 0.785 3.48
    frame::rect poly 2.23 0.70 2.36 3.55
    frame::rect poly 2.145 3.25 2.445 3.55
    frame::rect pc 2.215 3.32 2.375 3.48

    # inverter gates, stepped out at the pmos to clear the vdd contact
    frame::rect poly 1.18 0.70 1.31 4.05
    frame::rect poly 1.15 3.95 1.28 4.70
    frame::rect poly 1.095 2.85 1.395 3.15
    frame::rect pc 1.165 2.92 1.325 3.08
    frame::rect poly 1.69 0.70 1.82 4.05
    frame::rect poly 1.72 3.95 1.85 4.70
    frame::rect poly 1.605 3.65 1.905 3.95
    frame::rect pc 1.675 3.72 1.835 3.88

    # nmos contacts to metal1 and vss
    frame::rect m1 0.315 0.82 0.525 1.26
    frame::rect m1 0.855 0.82 1.075 1.26
    frame::rect m1 1.42 0.30 1.58 1.16
    frame::rect m1 1.925 0.82 2.145 1.26
    frame::rect m1 2.475 0.82 2.685 1.26

    # pmos contacts to metal1 and vdd
    frame::rect m1 0.845 4.19 1.065 4.61
    frame::rect m1 1.42 4.27 1.58 6.90
    frame::rect m1 1.935 4.19 2.155 4.61

    # cross-couple and pads at the right edge
    frame::rect m1 1.115 2.89 3.0 3.11
    frame::rect m1 0.815 3.69 3.0 3.91

    # word line
    frame::rect m1 0.575 3.29 2.425 3.51
    frame::rect m2 1.31 3.21 1.69 3.59
    frame::rect via1 1.40 3.30 1.60 3.50

    # bit lines
    frame::rect m2 0.32 0 0.52 7.2
    frame::rect via1 0.32 0.93 0.52 1.13
    frame::rect m2 2.48 0 2.68 7.2
    frame::rect via1 2.48 0.93 2.68 1.13

    # d and db risers from the nmos to the pmos drains
    frame::rect m2 0.86 0.88 1.06 4.55
    foreach y {0.93 3.70 4.30} {
        frame::rect via1 0.86 $y 1.06 [expr {$y + 0.2}]
    }
    frame::rect m2 1.94 0.88 2.14 4.55
    foreach y {0.93 2.90 4.30} {
        frame::rect via1 1.94 $y 2.14 [expr {$y + 0.2}]
    }
}
