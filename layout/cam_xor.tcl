source [file join [file dirname [info script]] cam_store.tcl]

namespace eval cam_xor_tile {
    namespace import ::frame::rect
    variable width 7.6

    variable pins [dict merge [dict remove $cam_store_tile::pins d db] {
        sl  {m2 3.48 0 3.70 7.2}
        slb {m2 6.64 0 6.86 7.2}
        nl  {m2 3.99 2.01 6.33 2.39}
        vg  {m2 4.97 0.81 5.35 1.19}
    }]
}

proc cam_xor_tile::draw {} {
    variable width
    cam_store_tile::draw
    load cam_xor_tile
    frame::rails $width
    getcell cam_store_tile child 0 0 parent 0 0

    # compare strip, the two stacks sharing the middle vg. It starts 0.03 um inside the store's
    # width, which is clear of the store's access gate at this height.
    rect ndiff 2.97 1.95 7.35 2.45
    foreach x {3.12 3.63 4.14 4.65 5.16 5.67 6.18 6.69 7.20} {
        rect ndc [expr {$x - 0.08}] 2.12 [expr {$x + 0.08}] 2.28
    }

    # search gates, joined above the data gates
    foreach x {3.31 4.84 5.35 6.88} {
        rect poly $x 1.77 [expr {$x + 0.13}] 3.13
    }
    rect poly 3.31 3.00 4.97 3.13
    rect poly 5.35 3.00 7.01 3.13

    # data gates, each pair on one contact over its nl drain
    foreach x {3.82 4.33 5.86 6.37} {
        rect poly $x 1.77 [expr {$x + 0.13}] 2.82
    }
    rect poly 3.82 2.52 4.46 2.82
    rect poly 5.86 2.52 6.50 2.82
    rect pc 4.06 2.59 4.22 2.75
    rect pc 6.10 2.59 6.26 2.75

    # sl and slb columns down to the search gates
    rect m2 3.48 0 3.70 7.2
    rect poly 3.44 3.00 3.74 3.30
    rect pc 3.51 3.07 3.67 3.23
    rect m1 3.44 3.00 3.74 3.32
    rect via1 3.49 3.05 3.69 3.25
    rect m2 6.64 0 6.86 7.2
    rect poly 6.60 3.00 7.01 3.30
    rect pc 6.67 3.07 6.83 3.23
    rect m1 6.60 3.00 6.90 3.32
    rect via1 6.65 3.05 6.85 3.25

    # db and d from the store pads
    rect m1 3.00 2.59 3.20 3.11
    rect m1 3.00 2.59 4.27 2.75
    rect m1 3.00 3.69 6.26 3.91
    rect m1 6.10 2.54 6.26 3.91

    # nl drains up to the pad
    foreach x {4.14 6.18} {
        rect m1 [expr {$x - 0.17}] 2.05 [expr {$x + 0.17}] 2.33
        rect via1 [expr {$x - 0.1}] 2.10 [expr {$x + 0.1}] 2.30
    }
    rect m2 3.99 2.01 6.33 2.39

    # mid_sl and mid_slb under the strip
    foreach x {3.63 4.65 5.67 6.69} {
        rect m1 [expr {$x - 0.08}] 1.60 [expr {$x + 0.08}] 2.33
    }
    rect m1 3.55 1.60 4.73 1.78
    rect m1 5.59 1.60 6.77 1.78

    # vg sources, bar and pad
    foreach x {3.12 5.16 7.20} {
        rect m1 [expr {$x - 0.08}] 1.24 [expr {$x + 0.08}] 2.33
    }
    rect m1 3.04 1.24 7.28 1.42
    rect m1 5.055 0.855 5.265 1.42
    rect via1 5.06 0.90 5.26 1.10
    rect m2 4.97 0.81 5.35 1.19
}
