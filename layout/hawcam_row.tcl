# run from the output folder: magic -dnull -noconsole -rcfile ihp-sg13g2.magicrc hawcam_row.tcl

set here [file dirname [file normalize [info script]]]
foreach tile {frame cam_xnor cam_xor replica seg_ctrl ml_sense} {
    source [file join $here $tile.tcl]
}

namespace import frame::rect frame::port_label

# tiles
foreach tile {cam_xnor_tile cam_xor_tile replica_tile seg_ctrl_tile ml_sense_tile} {
    ${tile}::draw
}

# left to right, with the replica amid segment 2 between two cam_xor tiles
set order {}
foreach bit {0 1 2 3} {
    lappend order xbit$bit cam_xnor_tile
}
lappend order xctrl seg_ctrl_tile
foreach bit {4 5 6 7 8} {
    lappend order xbit$bit cam_xor_tile
}
lappend order xreplica replica_tile
foreach bit {9 10 11 12 13} {
    lappend order xbit$bit cam_xor_tile
}
foreach bit {14 15} {
    lappend order xbit$bit cam_xnor_tile
}
lappend order xsense ml_sense_tile

load hawcam_row
set x 0.0
foreach {name tile} $order {
    box ${x}um 0um ${x}um 0um
    getcell $tile child 0 0
    set origin($name) $x
    set cell($name) $tile
    set x [expr {$x + [set ${tile}::width]}]
}
set row_width $x

# a pin of a placed tile, in row coordinates
proc pin {name pin} {
    global origin cell
    lassign [dict get [set $cell($name)::pins] $pin] layer x1 y1 x2 y2
    set dx $origin($name)
    return [list $layer [expr {$x1 + $dx}] $y1 [expr {$x2 + $dx}] $y2]
}

# Via2 from a pad to its track, one every 0.5 um along a long pad
proc drop_vias {track shape} {
    lassign $shape layer x1 y1 x2 y2
    set y [frame::track_y $track]
    set count [expr {max(1, int(($x2 - $x1 - 0.18) / 0.5))}]
    set pitch [expr {($x2 - $x1) / $count}]
    set xs {}
    for {set i 0} {$i < $count} {incr i} {
        set cx [expr {$x1 + ($i + 0.5) * $pitch}]
        rect via2 [expr {$cx - 0.1}] [expr {$y - 0.1}] [expr {$cx + 0.1}] [expr {$y + 0.1}]
        lappend xs $cx
    }
    return $xs
}

proc draw_track {track x1 x2} {
    lassign [dict get $frame::tracks $track] y width
    set half [expr {$width / 2.0}]
    rect m3 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# each track and the pads it joins
set bits2 {}
foreach bit {4 5 6 7 8 9 10 11 12 13} {
    lappend bits2 xbit$bit
}
set words {}
foreach bit {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
    lappend words xbit$bit wl
}
set joins [dict create \
    wl $words \
    vg [concat {xctrl vg} [concat {*}[lmap name $bits2 {list $name vg}]] {xreplica vg}]]

# m1 and t0 share the chain track, at the two ends of the row
set chains {m1 {xbit0 up xctrl m1} t0 {xbit14 up xsense t0}}

set spans [dict create]
foreach {net pads} [concat $joins $chains] {
    set track [expr {$net in {m1 t0} ? "chain" : $net}]
    set xs {}
    foreach {name pin} $pads {
        lappend xs {*}[drop_vias $track [pin $name $pin]]
    }
    dict set spans $net [list [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]]
}

# vias and landings stacked on one point, bottom up
proc stack {cx y layers} {
    foreach layer $layers {
        set half [expr {[string match via* $layer] ? 0.1 : 0.19}]
        rect $layer [expr {$cx - $half}] [expr {$y - $half}] [expr {$cx + $half}] [expr {$y + $half}]
    }
}

# nl runs on Metal5 through one via stack a pad. On Metal3 it lay beside the vg and t0 tracks,
# which fall in every search that passes segment 1, and a matched nl fell from 1.08 to 0.78 V at
# ss. rep keeps its Metal3 run, reached from its pads at 2.8 by Metal4 stubs over the wl track, and
# nl and rep span the same length. A Metal5 rep run beside nl coupled 1.9 fF onto it.
set run_x(nl) {}
foreach {name pin} [concat {xctrl nl} [concat {*}[lmap name $bits2 {list $name nl}]] {xsense nl}] {
    lassign [pin $name $pin] layer x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    stack $cx [frame::track_y nl] {via2 m3 via3 m4 via4}
    lappend run_x(nl) $cx
}

lassign $frame::rep_run run_y run_width
set pad_y [frame::track_y rep]
set run_x(rep) {}
foreach {name pin} {xctrl rep xreplica rep xsense rep} {
    lassign [pin $name $pin] layer x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    stack $cx $pad_y {via2 m3 via3}
    rect m4 [expr {$cx - 0.19}] [expr {$pad_y - 0.19}] [expr {$cx + 0.19}] [expr {$run_y + 0.19}]
    stack $cx $run_y {via3 m3}
    lappend run_x(rep) $cx
}

set all [concat $run_x(nl) $run_x(rep)]
set common [list [expr {[tcl::mathfunc::min {*}$all] - 0.3}] [expr {[tcl::mathfunc::max {*}$all] + 0.3}]]
dict for {net span} $spans {
    set track [expr {$net in {m1 t0} ? "chain" : $net}]
    draw_track $track {*}$span
}
set runs [list nl m5 [frame::track_y nl] 0.3 rep m3 $run_y $run_width]
foreach {net layer y width} $runs {
    set half [expr {$width / 2.0}]
    rect $layer [lindex $common 0] [expr {$y - $half}] [lindex $common 1] [expr {$y + $half}]
    dict set spans $net $common
}

# vg on from bit 13 to the sense tile's footer inverter, under t1's run
set vg_y [frame::track_y vg]
lassign $frame::vg_run low low_width
set half [expr {$low_width / 2.0}]
set xs {}
foreach {name pin} {xbit13 vg xsense vg} {
    lassign [pin $name $pin] layer x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    rect m3 [expr {$cx - $half}] [expr {$low - $half}] [expr {$cx + $half}] $vg_y
    lappend xs $cx
}
stack [lindex $xs end] $vg_y {via2 m3}
rect m3 [expr {[lindex $xs 0] - $half}] [expr {$low - $half}] [expr {[lindex $xs end] + $half}] \
    [expr {$low + $half}]

# evl and pch_n reach the sense tile by Metal4 trunks of its own, which the core joins to the
# controller's trunks once below the array. A Metal3 line along every row would switch about
# 60 fF more each cycle in each of the 16 rows.
foreach net {evl pch_n} {
    lassign [pin xsense $net] layer x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    rect m3 [expr {$cx - 0.19}] [expr {$cy - 0.19}] [expr {$cx + 0.19}] [expr {$cy + 0.19}]
    rect via2 [expr {$cx - 0.1}] [expr {$cy - 0.1}] [expr {$cx + 0.1}] [expr {$cy + 0.1}]
    rect via3 [expr {$cx - 0.1}] [expr {$cy - 0.1}] [expr {$cx + 0.1}] [expr {$cy + 0.1}]
    set trunk($net) [list m4 [expr {$cx - 0.15}] 0 [expr {$cx + 0.15}] $frame::height]
    rect {*}$trunk($net)
    rect m4 [expr {$cx - 0.19}] [expr {$cy - 0.19}] [expr {$cx + 0.19}] [expr {$cy + 0.19}]
}

# t1 joins bits 14 and 15 by their chain pads; a Via1 on bit 14's dn pad takes it down to the vg
# track's height, which segment 2 leaves free from bit 14 on, and over to the sense tile's
# precharge device
set x1 [expr {$origin(xbit15) - 0.40}]
set x2 [expr {$origin(xbit15) - 0.02}]
rect via1 [expr {$origin(xbit15) - 0.22}] 1.50 [expr {$origin(xbit15) - 0.02}] 1.70
rect m2 $x1 0.81 $x2 1.79
set xs [drop_vias vg [list m2 $x1 0.81 $x2 1.19]]
lappend xs {*}[drop_vias vg [pin xsense t1]]
rect m3 [expr {[lindex $xs 0] - 0.3}] 0.85 [expr {[lindex $xs end] + 0.3}] 1.15

# ports on metal in the top cell
set wl_y [frame::track_y wl]
port_label wl [list m3 [lindex [dict get $spans wl] 0] [expr {$wl_y - 0.15}] \
    [expr {[lindex [dict get $spans wl] 0] + 0.5}] [expr {$wl_y + 0.15}]]
foreach group {bl blb sl slb} {
    for {set bit 0} {$bit < 16} {incr bit} {
        port_label $group$bit [pin xbit$bit $group]
    }
}
port_label evl [pin xctrl evl]
port_label pch_n [pin xctrl pch_n]
port_label evl $trunk(evl)
port_label pch_n $trunk(pch_n)
port_label match [pin xsense match]
port_label vdd [list m1 0 6.6 1.0 7.2]
port_label vss [list m1 0 0 1.0 0.6]

# probe labels on the nets that the benches watch
foreach {net layer y width} $runs {
    lassign [dict get $spans $net] x1 x2
    port_label $net [list $layer $x1 [expr {$y - 0.15}] [expr {$x1 + 0.5}] [expr {$y + 0.15}]] 0
}
foreach net {en3 ml} {
    port_label $net [pin xsense $net] 0
}

puts "hawcam_row: [format %.2f $row_width] um x $frame::height um"

# the core's script sources this one and writes the row with the rest
if {[file normalize [info script]] eq [file normalize [lindex $argv end]]} {
    gds write hawcam_row
    quit -noprompt
}
