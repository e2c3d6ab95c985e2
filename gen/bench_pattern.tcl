#!/usr/bin/env tclsh
# usage: tclsh gen/bench_pattern.tcl [OUTDIR]

source [file join [file dirname [info script]] deck.tcl]

set outdir [deck::outdir]
set precharge $deck::short_precharge_ns

# checkerboard and its inverse written in address order (word 7 then word 8 back to back) and
# searched, one phase a deck so that no run passes 15 minutes; the inverse deck starts with the
# checkerboard in the cells, so that every cell flips. The write of word 8 and the first search
# of each phase take their inputs 0.3 ns early.
proc checkerboard {phase} {
    set words {}
    for {set w 0} {$w < 16} {incr w} {
        lappend words [expr {($w + $phase) % 2 ? 0xAAAA : 0x5555}]
    }
    return $words
}

foreach phase {0 1} {
    set cycles {}
    set w 0
    foreach word [checkerboard $phase] {
        lappend cycles [deck::write_cycle $w $word $precharge [expr {$w == 8}]]
        incr w
    }
    lappend cycles [deck::search_cycle 0x5555 $precharge 1] [deck::search_cycle 0xAAAA $precharge]
    set timed [stim::schedule $cycles]
    set before [expr {$phase ? [checkerboard 0] : {}}]

    set name pattern$phase
    set title [expr {$phase ? "inverse" : "checkerboard"}]
    set lines [deck::head "hawcam core, $title written and searched" $deck::core_includes]
    lappend lines {*}[deck::core_lines $timed $before]
    lappend lines {*}[deck::tail [deck::stop_time $timed] [concat vdd [deck::bus match 16] $deck::start_node] \
        $name.txt 500p $deck::start_node $deck::core_options]
    deck::write $outdir/$name.sp $lines
    spicelib::write $outdir/$name.expect [deck::expect_text $timed 16 [deck::match_columns] $before]
    spicelib::write $outdir/$name.start [deck::start_text $before]
}
