# row frame shared by every tile: height, rails, substrate and well ties, and the Metal3 tracks
# that the row draws over the tiles

namespace eval frame {
    namespace export rect port_label
    variable height 7.2
    variable nwell_bottom 3.9

    # centre y and width of each Metal3 track, and the height of the tiles' landing pads for it.
    # chain carries m1 at the segment 1 end and t0 at the segment 3 end, which never overlap. rep,
    # evl and pch_n are only pad heights: rep runs at rep_run, and evl and pch_n leave the sense
    # tile on Metal4 trunks, so no Metal3 of theirs runs along the row.
    variable tracks {
        vg    {1.0 0.4}
        chain {1.6 0.3}
        nl    {2.2 0.3}
        rep   {2.8 0.3}
        wl    {3.4 0.3}
        evl   {4.0 0.3}
        pch_n {4.6 0.3}
    }

    # rep lands on its pads at 2.8 but runs at 5.8, lifted over the wl track by Metal4 stubs. Side by side with nl it coupled 16 fF onto it, and its fall pulled a matched
    # nl down to half supply in case 8 at ss.
    variable rep_run {5.8 0.3}

    # vg goes on from bit 13 to the sense tile over the vss rail, as t1 holds the vg track's height
    # from bit 14 on. A Metal5 run at the track's height coupled 0.95 fF more onto nl, and a
    # matched nl fell 28 mV lower at ss and -20 C.
    variable vg_run {0.3 0.3}

    # Metal1 pads that join neighbours across a tile edge sit in this band
    variable chain_band {1.45 1.75}

    # nothing but the rails, ties, well and chain pads comes nearer a left or right edge
    variable edge_keepout 0.25
}

proc frame::rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc frame::track_y {name} {
    variable tracks
    return [lindex [dict get $tracks $name] 0]
}

# vss rail over a row of substrate ties, vdd rail over a row of well ties. The ties stop 0.3 um
# short of each edge, so the well encloses them at the ends of the row too. The well ties are
# drawn as nsd, because Magic writes an n-buried layer (32/0) under every well that holds an
# ntap, and the kit's rules then want every N+ diffusion 1 um away from that well.
proc frame::rails {width {well 1}} {
    variable height
    variable nwell_bottom
    set top $height
    rect m1 0 0 $width 0.6
    rect ptap 0.3 0.24 [expr {$width - 0.3}] 0.54
    rect ptapc 0.37 0.31 [expr {$width - 0.37}] 0.47
    if {$well} {
        rect nwell 0 $nwell_bottom $width $top
        rect nsd 0.3 [expr {$top - 0.54}] [expr {$width - 0.3}] [expr {$top - 0.24}]
        rect nsc 0.37 [expr {$top - 0.47}] [expr {$width - 0.37}] [expr {$top - 0.31}]
    }
    rect m1 0 [expr {$top - 0.6}] $width $top
}

# the same rails for a row mirrored in y whose bottom edge is at base: vdd below, vss above
proc frame::flipped_rails {width base} {
    variable height
    variable nwell_bottom
    set top [expr {$base + $height}]
    rect nwell 0 $base $width [expr {$top - $nwell_bottom}]
    rect nsd 0.3 [expr {$base + 0.24}] [expr {$width - 0.3}] [expr {$base + 0.54}]
    rect nsc 0.37 [expr {$base + 0.31}] [expr {$width - 0.37}] [expr {$base + 0.47}]
    rect m1 0 $base $width [expr {$base + 0.6}]
    rect m1 0 [expr {$top - 0.6}] $width $top
    rect ptap 0.3 [expr {$top - 0.54}] [expr {$width - 0.3}] [expr {$top - 0.24}]
    rect ptapc 0.37 [expr {$top - 0.47}] [expr {$width - 0.37}] [expr {$top - 0.31}]
}

# a port, or with port 0 a probe label, on a shape painted in the current cell
proc frame::port_label {net shape {port 1}} {
    lassign $shape layer x1 y1 x2 y2
    rect $layer $x1 $y1 $x2 $y2
    label $net c $layer
    if {$port} {
        port make
    }
}
