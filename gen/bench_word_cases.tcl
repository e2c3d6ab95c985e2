#!/usr/bin/env tclsh
# usage: tclsh gen/bench_word_cases.tcl [OUTDIR]

source [file join [file dirname [info script]] deck.tcl]

set outdir [deck::outdir]

# the eight segment cases against the stored word and against its complement
set cycles {}
foreach word [list $deck::stored [expr {$deck::stored ^ 0xFFFF}]] {
    lappend cycles [deck::write_cycle 0 $word]
    foreach case {1 2 3 4 5 6 7 8} {
        lappend cycles [deck::search_cycle [deck::case_key $word $case]]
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
