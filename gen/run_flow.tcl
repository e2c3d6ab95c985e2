#!/usr/bin/env tclsh
# usage: tclsh gen/run_flow.tcl
#
# Runs the test-mode logic through the stock OpenROAD flow in build/flow, then times the routed
# design at the slow and at the fast corner alone and prints its violations and slacks.

if {![info exists env(FLOW_HOME)] || ![file isdirectory $env(FLOW_HOME)]} {
    puts stderr "run_flow.tcl: FLOW_HOME is not set or not a folder"
    exit 2
}
set root [pwd]
set work [file join $root build flow]
set results [file join $work results ihp-sg13g2 hawcam_test base]
set reports [file join $work reports ihp-sg13g2 hawcam_test base]
set libraries [file join $env(FLOW_HOME) platforms ihp-sg13g2 lib]

proc run {log args} {
    if {[catch {exec {*}$args > $log 2>@1}]} {
        puts stderr "run_flow.tcl: [lindex $args 0] failed, see $log"
        exit 1
    }
}

# a fresh run, because the flow does not rebuild on every change of its inputs
file delete -force $work
file mkdir $work
run [file join $work flow.log] make -C $env(FLOW_HOME) \
    DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work NUM_CORES=2

set env(FINAL_ODB) [file join $results 6_final.odb]
set env(FINAL_SPEF) [file join $results 6_final.spef]
set env(FINAL_SDC) [file join $root flow hawcam_test.sdc]
foreach name {FINAL_ODB FINAL_SPEF} {
    if {![file readable $env($name)]} {
        puts stderr "run_flow.tcl: the flow left no $env($name)"
        exit 1
    }
}

set antennas [file join $work antennas.log]
run $antennas openroad -no_init -threads 2 -exit [file join $root flow final_antennas.tcl]

# one corner in each session
foreach {corner lib} {slow sg13g2_stdcell_slow_1p08V_125C.lib fast sg13g2_stdcell_fast_1p32V_m40C.lib} {
    set env(CORNER_LIB) [file join $libraries $lib]
    set timing($corner) [file join $work timing_$corner.log]
    run $timing($corner) openroad -no_init -threads 2 -exit [file join $root flow final_timing.tcl]
}

if {[catch {exec tclsh [file join $root meas flow_figures.tcl] [file join $reports 5_route_drc.rpt] \
        $antennas $timing(slow) $timing(fast)} figures]} {
    puts stderr "run_flow.tcl: $figures"
    exit 1
}
puts $figures
