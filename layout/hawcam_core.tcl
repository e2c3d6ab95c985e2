# run from the output folder: magic -dnull -noconsole -rcfile ihp-sg13g2.magicrc hawcam_core.tcl
#
# Core coordinates: the array's lower left corner at 0 0, row w from 7.2 w, the decoder left of
# the array, the column drivers under it and the pre-driver under the drivers of bits 0 to 3.

set here [file dirname [file normalize [info script]]]
source [file join $here hawcam_row.tcl]
foreach block {sl_driver wr_driver wl_driver pre_driver} {
    source [file join $here $block.tcl]
}

foreach width {5.0 7.6} {
    sl_driver_tile::draw $width
    wr_driver_tile::draw $width
}
wl_driver_tile::draw
pre_driver_tile::draw

set pitch $frame::height
set rows 16
set top [expr {$rows * $pitch}]
set decoder_x -1.0
set sl_bottom [expr {-$sl_driver_tile::height}]
set band_bottom [expr {$sl_bottom - $wr_driver_tile::height}]
set bottom [expr {$band_bottom - $pre_driver_tile::height}]
set last_column [expr {$origin(xsense)}]

# feeds from the pre-driver through the controller's column, and the trunks that carry evl and
# pch_n under the array to the sense column
set slot [dict create evl 21.05 test_sel 22.05 we_sel 24.05 pch_n 25.75]
set trunk_y [dict create evl -22.0 pch_n -21.0]

load hawcam_core

proc place {cell x y {flip 0}} {
    box ${x}um ${y}um ${x}um ${y}um
    if {$flip} {
        getcell $cell v child 0 0
    } else {
        getcell $cell child 0 0
    }
}

proc shift {shape dx dy} {
    lassign $shape layer x1 y1 x2 y2
    return [list $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

proc centre {shape} {
    lassign $shape layer x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# a row pin in core coordinates; odd rows are mirrored in y so that neighbours share rails
proc row_pin {w name net} {
    global pitch
    lassign [pin $name $net] layer x1 y1 x2 y2
    if {$w % 2} {
        set base [expr {$pitch * ($w + 1)}]
        return [list $layer $x1 [expr {$base - $y2}] $x2 [expr {$base - $y1}]]
    }
    set base [expr {$pitch * $w}]
    return [list $layer $x1 [expr {$y1 + $base}] $x2 [expr {$y2 + $base}]]
}

proc hline {layer x1 x2 y {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc vline {layer x y1 y2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# array
for {set w 0} {$w < $rows} {incr w} {
    if {$w % 2} {
        place hawcam_row 0 [expr {$pitch * ($w + 1)}] 1
    } else {
        place hawcam_row 0 [expr {$pitch * $w}]
    }
}
place wl_driver $decoder_x 0
place pre_driver 0 $bottom

# column drivers: sl_driver under each bit, wr_driver under that, the bitlines passed up through
# the sl_driver on Metal2, and the per-bit inputs brought up from the bottom edge on Metal4
set columns {}
for {set bit 0} {$bit < 16} {incr bit} {
    set x $origin(xbit$bit)
    set wide [expr {$cell(xbit$bit) eq "cam_xor_tile"}]
    set suffix [expr {$wide ? "_wide" : ""}]
    place sl_driver$suffix $x $sl_bottom
    place wr_driver$suffix $x $band_bottom
    lappend columns $x [expr {$x + ($wide ? $cam_xor_tile::width : $cam_xnor_tile::width)}]

    foreach net {bl blb} {
        lassign [dict get $cam_store_tile::pins $net] layer x1
        vline m2 [expr {$x + $x1 + 0.1}] $sl_bottom 0
    }

    foreach {net tile pad} [list key$bit sl_driver key t_key$bit sl_driver t_key \
            wr_data$bit wr_driver data t_data$bit wr_driver t_data] {
        set dy [expr {$tile eq "sl_driver" ? $sl_bottom : $band_bottom}]
        lassign [centre [shift [dict get [set ${tile}_tile::pins] $pad] $x $dy]] cx cy
        stack $cx $cy {via2 m3 via3 m4}
        vline m4 $cx $bottom $cy
        port_label $net [list m4 [expr {$cx - 0.1}] $bottom [expr {$cx + 0.1}] [expr {$bottom + 0.5}]]
    }
}
set band_right [expr {[lindex $columns end] - 0.25}]

# Metal3 buses along the band, each with a Via2 on every tile's pad. The write band's buses run
# on over the decoder's predecode to the decoder's own inputs.
set buses {}
foreach {tile net dy} [list sl_driver test_sel $sl_bottom sl_driver we_sel $sl_bottom \
        wr_driver test_sel $band_bottom wr_driver evl $band_bottom wr_driver we_sel $band_bottom] {
    set y [lindex [centre [shift [dict get [set ${tile}_tile::pins] $net] 0 $dy]] 1]
    set left 0.2
    if {$tile eq "wr_driver"} {
        lassign [centre [shift [dict get $wl_driver_tile::pins $net] $decoder_x 0]] pad_x pad_y
        set left [expr {$pad_x - 0.19}]
        stack $pad_x $y {via3 m4}
        vline m4 $pad_x $y $pad_y
        stack $pad_x $pad_y {via2 m3 via3 m4}
    }
    hline m3 $left $band_right $y
    foreach {x1 x2} $columns {
        lassign [centre [shift [dict get [set ${tile}_tile::pins] $net] $x1 $dy]] cx
        rect via2 [expr {$cx - 0.1}] [expr {$y - 0.1}] [expr {$cx + 0.1}] [expr {$y + 0.1}]
    }
    lappend buses $net $y
}

# controller's column: evl and pch_n straight up to the controller's trunks, the rest up to the
# buses and trunks they feed
foreach {net x} $slot {
    set reach [expr {$net in {evl pch_n} ? 0.0 : -1e9}]
    foreach {bus y} $buses {
        if {$bus eq $net} {
            stack $x $y {m2 via2}
            set reach [expr {max($reach, $y + 0.19)}]
        }
    }
    if {[dict exists $trunk_y $net]} {
        set y [dict get $trunk_y $net]
        stack $x $y {m2 via2 m3}
        set reach [expr {max($reach, $y + 0.19)}]
    }
    vline m2 $x $band_bottom $reach [expr {$net eq "evl" ? 0.24 : 0.2}]
}

# evl and pch_n on Metal3 under the array to the sense column, then up its evl and pch_n trunks
set sense $origin(xsense)
set rise [dict create \
    evl [list m4 [lindex [centre $trunk(evl)] 0] via3] \
    pch_n [list m4 [lindex [centre $trunk(pch_n)] 0] via3]]
dict for {net y} $trunk_y {
    lassign [dict get $rise $net] layer x via
    hline m3 [dict get $slot $net] [expr {$x + 0.19}] $y
    stack $x $y [list $via $layer]
    vline $layer $x [expr {$y - 0.19}] 0 [expr {$layer eq "m4" ? 0.3 : 0.24}]
}

# word lines from the decoder across the gap to each row's track
set wl_start [expr {[lindex [dict get $spans wl] 0] + 0.3}]
for {set w 0} {$w < $rows} {incr w} {
    set pad [shift [dict get $wl_driver_tile::pins wl\[$w\]] $decoder_x 0]
    lassign [centre $pad] cx cy
    stack $cx $cy {via2}
    hline m3 [lindex $pad 1] $wl_start $cy
}

# match flags on Metal3 to the right edge
set right $row_width
for {set w 0} {$w < $rows} {incr w} {
    lassign [centre [row_pin $w xsense match]] cx cy
    stack $cx $cy {via2}
    hline m3 [expr {$cx - 0.19}] $right $cy 0.38
    port_label match$w [list m3 [expr {$right - 0.5}] [expr {$cy - 0.19}] $right [expr {$cy + 0.19}]]
}

# band rails across the controller's and the replica's columns and on into the sense column,
# where they meet their straps
set rails {}
foreach {tile dy} [list sl_driver $sl_bottom wr_driver $band_bottom] {
    foreach {y1 y2} [set ${tile}_tile::rail_bands] {
        lappend rails [expr {$y1 + $dy}] [expr {$y2 + $dy}]
    }
}
set gaps [list $origin(xctrl) [expr {$origin(xctrl) + $seg_ctrl_tile::width}] \
    $origin(xreplica) [expr {$origin(xreplica) + $replica_tile::width}] \
    $last_column [expr {$last_column + 9.0}]]
foreach {y1 y2} $rails {
    foreach {x1 x2} $gaps {
        rect m1 $x1 $y1 $x2 $y2
    }
}

# supply straps on Metal4: vss and vdd_row over the array on every shared rail, the band's
# supplies in the replica's column and in the sense column on their own rails
proc strap {net x ys {y_low {}} {y_high {}}} {
    foreach y $ys {
        stack $x $y {via1 m2 via2 m3 via3}
    }
    set y1 [expr {$y_low ne "" ? $y_low : [tcl::mathfunc::min {*}$ys] - 0.19}]
    set y2 [expr {$y_high ne "" ? $y_high : [tcl::mathfunc::max {*}$ys] + 0.19}]
    port_label $net [list m4 [expr {$x - 0.5}] $y1 [expr {$x + 0.5}] $y2]
}

set vss_rails [list 0.3]
set vdd_rails {}
for {set k 1} {$k < $rows} {incr k} {
    lappend [expr {$k % 2 ? "vdd_rails" : "vss_rails"}] [expr {$pitch * $k}]
}
lappend vss_rails [expr {$top - 0.3}]
foreach bit {1 6 11} {
    strap vss [expr {$origin(xbit$bit) + 1.5}] $vss_rails
}
foreach bit {2 7 12} {
    strap vdd_row [expr {$origin(xbit$bit) + 1.5}] $vdd_rails
}

set band_supplies [dict create \
    vdd_sl [list [expr {$sl_bottom + 7.2}]] \
    vdd_wr [list [expr {$band_bottom + 7.2}] [expr {$band_bottom + 18.4}]] \
    vss [list -0.3 $sl_bottom [expr {$band_bottom + 14.4}] [expr {$band_bottom + 0.3}]]]
foreach x0 [list [expr {$origin(xreplica) + 2.5}] [expr {$last_column + 3.0}]] {
    set x $x0
    dict for {net ys} $band_supplies {
        strap $net $x $ys $band_bottom 0
        set x [expr {$x + 2.2}]
    }
}

# the decoder's supply straps join the write drivers' straps of bit 0 on Metal3, and its vss strap
# the array's first vss strap at the top
lassign [centre [shift [dict get $wl_driver_tile::pins vdd] $decoder_x 0]] decoder_vdd
lassign [centre [shift [dict get $wl_driver_tile::pins vss] $decoder_x 0]] decoder_vss
set links [list \
    vdd_wr $decoder_vdd [expr {$band_bottom + 7.2}] [expr {$origin(xbit0) + [dict get $wr_driver_tile::straps vdd]}] \
    vss $decoder_vss [expr {$band_bottom + 9.0}] [expr {$origin(xbit0) + [dict get $wr_driver_tile::straps vss]}] \
    vss $decoder_vss [expr {$top - 0.3}] [expr {$origin(xbit1) + 1.5}]]
foreach {net x1 y x2} $links {
    stack $x1 $y {via2 m3}
    stack $x2 $y {via2 m3}
    vline m2 $x2 [expr {$y - 0.19}] [expr {$y + 0.19}]
    hline m3 $x1 $x2 $y
}

# the pre-driver's supply on a Metal3 strap over its rail at the bottom edge
set pre_y [expr {$bottom + 0.3}]
foreach x {10.0 14.0 18.0 22.0} {
    stack $x $pre_y {via1 m2 via2}
}
port_label vdd_pre [list m3 9.5 $bottom 22.5 [expr {$bottom + 0.6}]]

# remaining ports: the decoder's addresses at the left edge and the pre-driver's inputs at the bottom
for {set bit 0} {$bit < 4} {incr bit} {
    foreach {net pin} [list wr_addr$bit wr_addr\[$bit\] t_addr$bit t_addr\[$bit\]] {
        port_label $net [shift [dict get $wl_driver_tile::pins $pin] $decoder_x 0]
    }
}
foreach net {pre we t_we test_sel} {
    lassign [dict get $pre_driver_tile::pins $net] layer x1 y1 x2 y2
    port_label $net [list $layer $x1 $bottom $x2 [expr {$bottom + 0.5}]]
}

set left [expr {$decoder_x - $wl_driver_tile::width}]
puts "hawcam_core: [format %.2f [expr {$right - $left}]] um x [format %.2f [expr {$top - $bottom}]] um"

gds write hawcam_core
lef write hawcam_core -hide
foreach block {sl_driver wr_driver wl_driver pre_driver} {
    load $block
    gds write $block
}
quit -noprompt
