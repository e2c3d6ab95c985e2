#!/usr/bin/env tclsh
# usage: tclsh gen/bench_core_cases.tcl [OUTDIR]

source [file join [file dirname [info script]] deck.tcl]

set outdir [deck::outdir]
set precharge $deck::short_precharge_ns

# Word 7 and word 8 are written back to back, each over its complement, and each is then found
# between two neighbours in case 6 (segment 2 missing on one bit), so that the coupling between
# neighbouring rows of the drawn core acts on the matching word. The other words miss in segment 1.
# The last two searches find the neighbours themselves, which shows that the cells held what the
# deck set.
set value 0x3C5A
set second [expr {$value ^ (1 << 9)}]
set words {}
for {set w 0} {$w < 16} {incr w} {
    lappend words [expr {$value ^ (1 << ($w % 4))}]
}
lset words 6 [expr {$value ^ (1 << 6)}]
lset words 7 [expr {$value ^ 0xFFFF}]
lset words 8 [expr {$second ^ 0xFFFF}]
lset words 9 [expr {$second ^ (1 << 11)}]

set cycles [list [deck::write_cycle 7 $value $precharge] [deck::write_cycle 8 $second $precharge 1] \
    [deck::search_cycle $value $precharge 1] [deck::search_cycle $second $precharge] \
    [deck::search_cycle [lindex $words 6] $precharge] [deck::search_cycle [lindex $words 9] $precharge]]
set timed [stim::schedule $cycles]

set lines [deck::head "hawcam drawn core, neighbours of a matching word in case 6" build/hawcam_core_schematic.spice]
lappend lines {*}[deck::core_lines $timed $words {} 1]
lappend lines {*}[deck::tail [deck::stop_time $timed] [concat vdd [deck::bus match 16]] core_cases.txt 500p {} \
    $deck::core_options]
deck::write $outdir/core_cases.sp $lines
spicelib::write $outdir/core_cases.expect [deck::expect_text $timed 16 [deck::match_columns] $words]
