#!/usr/bin/env tclsh
# usage: tclsh gen/bench_pattern.tcl [OUTDIR]

source [file join [file dirname [info script]] deck.tcl]

set outdir [deck::outdir]
set precharge $deck::short_precharge_ns

# checkerboard and its inverse written in address order (word 7 then word 8 back to back) and
# searched; the write of word 8 and the first search of each phase take their inputs 0.3 ns early
set cycles {}
foreach phase {0 1} {
    for {set w 0} {$w < 16} {incr w} {
        set word [expr {($w + $phase) % 2 ? 0xAAAA : 0x5555}]
        lappend cycles [deck::write_cycle $w $word $precharge [expr {$w == 8}]]
    }
    lappend cycles [deck::search_cycle 0x5555 $precharge 1] [deck::search_cycle 0xAAAA $precharge]
}
set timed [stim::schedule $cycles]

set lines [deck::head "hawcam core, checkerboard and inverse written and searched" $deck::core_includes]
lappend lines {*}[deck::core_lines $timed]
lappend lines {*}[deck::tail [deck::stop_time $timed] [concat vdd [deck::bus match 16] $deck::start_node] \
    pattern.txt 500p $deck::start_node]
deck::write $outdir/pattern.sp $lines
spicelib::write $outdir/pattern.expect [deck::expect_text $timed 16 [deck::match_columns]]
