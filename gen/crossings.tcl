#!/usr/bin/env tclsh
# usage: tclsh gen/crossings.tcl [CORES [NAME ...]]
#
# Each block's shortest bench once at the crossings of the supply and temperature ranges that the
# locked corners do not take. signoff writes each run's table to build/crossings/NAME/spec.

set cores [expr {[llength $argv] ? [lindex $argv 0] : 8}]
set only [lrange $argv 1 end]

# name, process, supply, temperature
set crossings {
    slow_cold    ss 1.08 -20
    fast_hot_low ff 1.08 85
    sf_high_hot  sf 1.32 85
    fs_low_cold  fs 1.08 -20
}

# the cell, the row, the drivers with the row, and the core with and without the sequencer at two
# crossings; the drawn core's own bench at the one whose process its configuration has
set main signoff/hawcam.toml
set core signoff/hawcam_core.toml
set runs {}
foreach {name process vdd temp} $crossings {
    lappend runs $main $name $process $vdd $temp {snm word_cases ml_hold delay}
}
set samples [dict create]

# The replica race is closest at high supply, where the en3 detector fires earliest, so ml_hold
# runs there over 20 mismatch samples at both corners with a fast nl device.
foreach {name process} {race_fast_high_hot ff race_sf_high_hot sf} {
    lappend runs $main $name $process 1.32 85 ml_hold
    dict set samples $name 20
}
foreach {name process vdd temp} {core_fast_hot_low ff 1.08 85 core_sf_high_cold sf 1.32 -20} {
    lappend runs $main $name $process $vdd $temp {pattern selftest}
}
lappend runs $core drawn_core_fast_hot_low ff 1.08 85 core_cases

set failed {}
foreach {config name process vdd temp benches} $runs {
    if {[llength $only] && $name ni $only} {
        continue
    }
    set out build/crossings/$name
    # the rows' own samples, unless the crossing sets its count
    set options {}
    if {[dict exists $samples $name]} {
        set options [list --samples [dict get $samples $name]]
    }
    puts "crossing $name: $process, $vdd V, $temp C: $benches $options"
    if {[catch {exec signoff sim $config {*}$benches --corner $process \
            --at vdd=$vdd --at temp=$temp {*}$options -j $cores --out $out >@ stdout 2>@ stderr}]} {
        lappend failed $name
    }
}
if {[llength $failed]} {
    puts stderr "crossings.tcl: signoff sim failed at [join $failed {, }]"
    exit 1
}
