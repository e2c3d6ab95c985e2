#!/usr/bin/env tclsh
# usage: tclsh gen/row.tcl [CELLDIR] [OUT]
#
# The row carries no wire loads of its own: the drawn row brings its wires through extraction,
# and this netlist is also the schematic that the layout is compared with.

source [file join [file dirname [info script]] spicelib.tcl]

set celldir [expr {[llength $argv] > 0 ? [lindex $argv 0] : "build/cells"}]
set out [expr {[llength $argv] > 1 ? [lindex $argv 1] : "build/hawcam_row.spice"}]

set cells [spicelib::collect $celldir {cam_xnor cam_xor seg_ctrl ml_sense}]
foreach name {cam_xnor cam_xor seg_ctrl ml_sense} {
    set port($name) [spicelib::ports [dict get $cells $name]]
}

set bits 15
set rowports [list wl]
foreach group {bl blb sl slb} {
    for {set i 0} {$i <= $bits} {incr i} {
        lappend rowports $group$i
    }
}
lappend rowports evl pch_n match vdd vss

set lines {}
dict for {name text} $cells {
    lappend lines $text ""
}
lappend lines ".subckt hawcam_row [join $rowports]"

# segment 1, m1 down to f1
set chain [list m1 c1 c2 c3 f1]
for {set i 0} {$i < 4} {incr i} {
    lappend lines [spicelib::instance xbit$i cam_xnor $port(cam_xnor) [dict create \
        wl wl bl bl$i blb blb$i sl sl$i slb slb$i \
        up [lindex $chain $i] dn [lindex $chain [expr {$i + 1}]] vdd vdd vss vss]]
}

# segment 2 on nl and vg
for {set i 4} {$i < 14} {incr i} {
    lappend lines [spicelib::instance xbit$i cam_xor $port(cam_xor) [dict create \
        wl wl bl bl$i blb blb$i sl sl$i slb slb$i nl nl vg vg vdd vdd vss vss]]
}

# segment 3: ml_sense holds the nl and en3 devices at the top of the stack (ml to t0) and the
# footer under the two bit stacks (f3 to ground)
set chain [list t0 t1 f3]
for {set i 14} {$i < 16} {incr i} {
    set k [expr {$i - 14}]
    lappend lines [spicelib::instance xbit$i cam_xnor $port(cam_xnor) [dict create \
        wl wl bl bl$i blb blb$i sl sl$i slb slb$i \
        up [lindex $chain $k] dn [lindex $chain [expr {$k + 1}]] vdd vdd vss vss]]
}

lappend lines [spicelib::instance xctrl seg_ctrl $port(seg_ctrl) [dict create \
    evl evl pch_n pch_n m1 m1 f1 f1 en2 en2 nl nl vg vg rep rep en3 en3 evl_b evl_b vdd vdd vss vss]]
lappend lines [spicelib::instance xsense ml_sense $port(ml_sense) [dict create \
    evl_b evl_b pch_n pch_n vg vg ml ml t0 t0 t1 t1 f3 f3 nl nl en3 en3 match match \
    vdd vdd vss vss]]

lappend lines ".ends hawcam_row" ""

spicelib::write $out [join $lines \n]
