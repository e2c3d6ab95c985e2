#!/usr/bin/env tclsh
# usage: tclsh gen/bench_delay.tcl [OUTDIR]

source [file join [file dirname [info script]] deck.tcl]

set outdir [deck::outdir]

# A case 8 search through the search-line drivers, timed from the pre pin to the match pin. The run
# ends 4 ns after the timed evaluate edge, where the slowest flag is below 2 ns, because the fine
# steps cost most of its time.
set stored $deck::stored
set cycles [list [deck::write_cycle 0 $stored] [deck::search_cycle [expr {$stored ^ 0xFFFF}]] \
    [deck::search_cycle $stored]]
set timed [stim::schedule $cycles]
set stop [expr {[dict get [lindex $timed end] fall] + 4.0}]

set lines [deck::head "hawcam word row with its drivers, evaluate edge to match flag" $deck::row_includes]
lappend lines "* precharge and evaluate controls" [stim::pin pre [stim::pre_events $timed]]
lappend lines [stim::pin we [stim::input_events $timed $deck::is_write]]
lappend lines [stim::tie t_we 0] [stim::tie test_sel 0]
lappend lines "xpre pre we t_we test_sel evl pch_n we_sel vdd 0 pre_driver"
lappend lines {*}[deck::control_loads]

lappend lines "" "* key pins and search-line drivers"
for {set i 0} {$i < 16} {incr i} {
    lappend lines [stim::pin key$i [stim::input_events $timed $deck::key_bit $i]]
    lappend lines [stim::tie t_key$i 0]
    lappend lines "xsl$i key$i t_key$i test_sel we_sel sl$i slb$i vdd 0 sl_driver"
}
lappend lines {*}[deck::row_lines $timed 0] {*}[deck::row_instance]

# stages of the last search: label, node and edge
set stages {
    evl evl rise
    m1 xdut.m1 fall
    en3 xdut.en3 rise
    ml xdut.ml fall
    match match rise
}
set saves {vdd pre}
foreach {label node direction} $stages {
    lappend saves $node
}
lappend saves xdut.nl

# fine steps, so the crossings are not interpolated across 100 ps
lappend lines {*}[deck::tail $stop $saves delay.txt 10p {} $deck::row_options]
deck::write $outdir/delay.sp $lines

set text "supply v(vdd)\ntrig v(pre) fall 3\ntarg v(match) rise\n"
foreach {label node direction} $stages {
    append text "stage $label v($node) $direction\n"
}
append text "low nl v(xdut.nl)\n"
spicelib::write $outdir/delay.expect $text
