#!/usr/bin/env tclsh
# usage: tclsh gen/bench_word_cases.tcl [OUTDIR]

source [file join [file dirname [info script]] deck.tcl]

set outdir [deck::outdir]

# the eight segment cases against the stored word and against its complement; cases 1 to 4 miss
# in segment 1 (bit 1), segment 2 misses on bit 9 and segment 3 on bit 15
set cycles {}
foreach word [list $deck::stored [expr {$deck::stored ^ 0xFFFF}]] {
    lappend cycles [deck::write_cycle 0 $word]
    foreach case {1 2 3 4 5 6 7 8} {
        set key $word
        if {$case <= 4} {
            set key [expr {$key ^ 0x0002}]
        }
        if {$case in {2 4 5 6}} {
            set key [expr {$key ^ 0x0200}]
        }
        if {$case in {3 4 5 7}} {
            set key [expr {$key ^ 0x8000}]
        }
        lappend cycles [deck::search_cycle $key]
    }
}
set timed [stim::schedule $cycles]

set lines [deck::head "hawcam word row, eight segment cases" $deck::row_includes]
lappend lines {*}[deck::control_lines $timed] {*}[deck::row_lines $timed] {*}[deck::row_instance]

# the segment nodes stay in the record for the datasheet's match-line plot
set saves {vdd pre match xdut.ml xdut.nl xdut.en3}
lappend lines {*}[deck::tail [deck::stop_time $timed] $saves word_cases.txt 500p {} $deck::row_options]
deck::write $outdir/word_cases.sp $lines
spicelib::write $outdir/word_cases.expect [deck::expect_text $timed 1 {v(match)}]
