#!/usr/bin/env tclsh
# usage: tclsh gen/run_logic.tcl
#
# Compiles the test-mode sequencer with the core model and the kit's cell models, runs its
# testbench in Icarus in $SIGNOFF_DIR and prints the failed checks and the unknown outputs.

foreach name {SIGNOFF_DIR PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "run_logic.tcl: $name is not set"
        exit 2
    }
}
set cells [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
set sources [list tb/hawcam_test_tb.sv rtl/hawcam_test.sv model/hawcam_core.sv \
    [file join $cells sg13g2_udp.v] [file join $cells sg13g2_stdcell.v]]
set params tests/cases/model_tt.params
foreach path [concat $sources [list $params]] {
    if {![file readable $path]} {
        puts stderr "run_logic.tcl: cannot read $path"
        exit 1
    }
}
file mkdir $env(SIGNOFF_DIR)
set image [file join $env(SIGNOFF_DIR) logic.vvp]
set log [file join $env(SIGNOFF_DIR) logic.log]

# Icarus cannot honour the cells' ifnone paths, which -gno-specify drops anyway, and widens the
# sensitivity of the sequencer's constant selects, which changes no result.
set failed [catch {exec iverilog -g2012 -gno-specify -o $image {*}$sources 2>@1} output]
foreach line [split $output \n] {
    if {$line ne "" && ![regexp {sorry: (ifnone|constant selects in always_\* processes)} $line]} {
        puts stderr $line
    }
}
if {$failed} {
    puts stderr "run_logic.tcl: iverilog failed"
    exit 1
}

if {[catch {exec vvp -n $image +hawcam_params=$params > $log 2>@1}]} {
    puts stderr "run_logic.tcl: the simulation failed, see $log"
    exit 1
}

# the bench prints its summary only after its last case
set channel [open $log]
set text [read $channel]
close $channel
foreach name {bench_failures reset_unknown_outputs} {
    set lines [regexp -all -inline -line "^$name = \\d+\$" $text]
    if {[llength $lines] != 1} {
        puts stderr "run_logic.tcl: [llength $lines] lines of $name in $log, expected one"
        exit 1
    }
    puts [lindex $lines 0]
}
