#!/usr/bin/env tclsh
# usage: tclsh gen/core.tcl CELLDIR OUTDIR [WIRES]
#
# Writes the search-line driver and the pre-driver to drivers_search.spice, the write and
# word-line drivers to drivers_write.spice, and the whole core with its rows and drivers, as the
# drawn core is compared with it, to hawcam_core_schematic.spice. Given the table of wires
# measured on the extracted core (meas/core_wires.tcl), it also writes hawcam_core to
# hawcam_core.spice with those wires, for the benches. hawcam_row and the drivers come from files
# of their own there, so that the drawn and extracted blocks can replace them.

source [file join [file dirname [info script]] spicelib.tcl]
source [file join [file dirname [info script]] wires.tcl]

if {[llength $argv] < 2 || [llength $argv] > 3} {
    puts stderr "usage: core.tcl CELLDIR OUTDIR \[WIRES\]"
    exit 2
}
lassign $argv celldir outdir wires

set drivers {sl_driver wr_driver wl_driver pre_driver}
set cells [spicelib::collect $celldir $drivers]
foreach name $drivers {
    set port($name) [spicelib::ports [dict get $cells $name]]
}

proc bus {name width} {
    set nets {}
    for {set i 0} {$i < $width} {incr i} {
        lappend nets $name$i
    }
    return $nets
}

# the search path's drivers, which are drawn leaves of the benches, and the write path's
foreach {file names} {drivers_search {sl_driver pre_driver} drivers_write {wr_driver wl_driver}} {
    set lines {}
    foreach name $names {
        lappend lines [dict get $cells $name] ""
    }
    spicelib::write [file join $outdir $file.spice] [join $lines \n]
}

set lines {}

# core, with a supply pin for each group (rows, search-line drivers, write and word-line drivers,
# pre-driver), which the search decks feed from sources of their own
set coreports [concat [bus key 16] we [bus wr_addr 4] [bus wr_data 16] pre \
    [bus t_key 16] t_we [bus t_addr 4] [bus t_data 16] test_sel [bus match 16] \
    vdd_row vdd_sl vdd_wr vdd_pre vss]
lappend lines ".subckt hawcam_core [join $coreports]"

lappend lines [spicelib::instance xpre pre_driver $port(pre_driver) [dict create \
    pre pre we we t_we t_we test_sel test_sel evl evl pch_n pch_n we_sel we_sel \
    vdd vdd_pre vss vss]]

for {set i 0} {$i < 16} {incr i} {
    lappend lines [spicelib::instance xsl$i sl_driver $port(sl_driver) [dict create \
        key key$i t_key t_key$i test_sel test_sel we_sel we_sel sl sl$i slb slb$i \
        vdd vdd_sl vss vss]]
    lappend lines [spicelib::instance xwr$i wr_driver $port(wr_driver) [dict create \
        data wr_data$i t_data t_data$i test_sel test_sel we_sel we_sel evl evl \
        bl bl$i blb blb$i vdd vdd_wr vss vss]]
}

# the decoder's bus pins are named like wr_addr[3] in its netlist
set connections [dict create test_sel test_sel we_sel we_sel evl evl vdd vdd_wr vss vss]
for {set i 0} {$i < 4} {incr i} {
    dict set connections "wr_addr\[$i\]" wr_addr$i
    dict set connections "t_addr\[$i\]" t_addr$i
}
for {set i 0} {$i < 16} {incr i} {
    dict set connections "wl\[$i\]" wl$i
}
lappend lines [spicelib::instance xwl wl_driver $port(wl_driver) $connections]

# rows straight in the core, since an array subcircuit would need 101 pins
set columns [concat [bus bl 16] [bus blb 16] [bus sl 16] [bus slb 16]]
for {set w 0} {$w < 16} {incr w} {
    lappend lines "xrow$w wl$w [join $columns] evl pch_n match$w vdd_row vss hawcam_row"
}

# the schematic of the drawn core: every subcircuit, no wires
set rowtext [spicelib::subckts [file join $outdir hawcam_row.spice]]
set schematic [concat [dict values $rowtext] [dict values $cells] $lines [list ".ends hawcam_core" ""]]
spicelib::write [file join $outdir hawcam_core_schematic.spice] [join $schematic \n]

# wires between the blocks as measured on the extracted core
if {$wires ne ""} {
    lappend lines "" "* wiring of the extracted core less its drawn leaves' own, from $wires"
    foreach {net fF} [wires::load_table $wires] {
        lappend lines [spicelib::wire $net $net $fF]
    }
    lappend lines ".ends hawcam_core" ""
    spicelib::write [file join $outdir hawcam_core.spice] [join $lines \n]
}
