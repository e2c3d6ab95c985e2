if {![namespace exists cam_store_tile]} {
    source [file join [file dirname [file normalize [info script]]] cam_store.tcl]
}

namespace eval cam_xnor_tile {
    variable width 5.0

    variable pins [dict create \
        bl [dict get $cam_store_tile::pins bl] \
        blb [dict get $cam_store_tile::pins blb] \
        wl [dict get $cam_store_tile::pins wl] \
        sl {m2 2.95 0 3.15 7.2} \
        slb {m2 4.09 0 4.29 7.2} \
        up {m2 3.40 1.41 3.78 1.79} \
        up_edge {m1 0 1.45 0.25 1.75} \
        dn {m1 4.75 1.45 5.0 1.75}]
}

proc cam_xnor_tile::draw {} {
    variable width
    cam_store_tile::draw

    load cam_xnor_tile
    frame::rails $width
    box 0 0 0 0
    getcell cam_store_tile child 0 0

    # chain device, up on the left and dn on the right
    frame::rect ndiff 3.895 0.92 4.705 1.92
    frame::rect ndc 3.965 0.99 4.125 1.85
    frame::rect ndc 4.475 0.99 4.635 1.85
    frame::rect poly 4.235 0.74 4.365 2.29
    frame::rect poly 4.15 1.99 4.45 2.29
    frame::rect pc 4.22 2.06 4.38 2.22

    # nmos pair: sl, gate d, g, gate db, slb
    frame::rect ndiff 2.90 2.40 3.20 2.70
    frame::rect ndiff 3.20 2.475 3.47 2.625
    frame::rect ndiff 3.47 2.40 3.77 2.70
    frame::rect ndiff 3.77 2.475 4.04 2.625
    frame::rect ndiff 4.04 2.40 4.34 2.70
    foreach x {2.97 3.54 4.11} {
        frame::rect ndc $x 2.47 [expr {$x + 0.16}] 2.63
    }

    # pmos pair: sl, gate db, g, gate d, slb
    frame::rect pdiff 2.90 4.33 3.20 4.63
    frame::rect pdiff 3.20 4.405 3.47 4.555
    frame::rect pdiff 3.47 4.33 3.77 4.63
    frame::rect pdiff 3.77 4.405 4.04 4.555
    frame::rect pdiff 4.04 4.33 4.34 4.63
    foreach x {2.97 3.54 4.11} {
        frame::rect pdc $x 4.40 [expr {$x + 0.16}] 4.56
    }

    # gates of the nmos pair
    frame::rect poly 3.27 2.29 3.40 3.95
    frame::rect poly 3.185 3.65 3.485 3.95
    frame::rect pc 3.255 3.72 3.415 3.88
    frame::rect poly 3.84 2.29 3.97 3.15
    frame::rect poly 3.755 2.85 4.055 3.15
    frame::rect pc 3.825 2.92 3.985 3.08

    # gates of the pmos pair; the db gate steps left around the d contact of the nmos gate
    frame::rect poly 3.27 4.13 3.40 4.74
    frame::rect poly 2.875 4.13 3.40 4.26
    frame::rect poly 2.875 2.85 3.005 4.26
    frame::rect poly 2.79 2.85 3.09 3.15
    frame::rect pc 2.86 2.92 3.02 3.08
    frame::rect poly 3.84 3.65 3.97 4.74
    frame::rect poly 3.755 3.65 4.055 3.95
    frame::rect pc 3.825 3.72 3.985 3.88

    # d and db from the store pads
    frame::rect m1 2.81 2.89 4.035 3.11
    frame::rect m1 2.90 3.69 4.035 3.91

    # up to the left edge under the store, dn to the right edge
    frame::rect m1 3.915 0.99 4.175 1.85
    frame::rect m1 0 1.45 4.175 1.75
    frame::rect m2 3.40 1.41 3.78 1.79
    frame::rect via1 3.49 1.50 3.69 1.70
    frame::rect m1 4.425 0.99 4.685 1.85
    frame::rect m1 4.425 1.45 5.0 1.75

    # g to the chain gate and up to the pmos pair
    frame::rect m1 3.51 2.06 4.43 2.22
    frame::rect m1 3.51 2.06 3.73 2.71
    frame::rect m1 3.49 4.29 3.75 4.64
    frame::rect m2 3.52 2.41 3.72 4.625
    frame::rect via1 3.52 2.455 3.72 2.655
    frame::rect via1 3.52 4.38 3.72 4.58

    # search lines
    frame::rect m1 2.90 2.40 3.20 2.71
    frame::rect m1 4.04 2.40 4.34 2.71
    frame::rect m1 2.90 4.33 3.20 4.64
    frame::rect m1 4.04 4.33 4.34 4.64
    frame::rect m2 2.95 0 3.15 7.2
    frame::rect m2 4.09 0 4.29 7.2
    foreach y {2.455 4.38} {
        frame::rect via1 2.95 $y 3.15 [expr {$y + 0.2}]
        frame::rect via1 4.09 $y 4.29 [expr {$y + 0.2}]
    }
}
