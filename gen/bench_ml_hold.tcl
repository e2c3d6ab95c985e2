#!/usr/bin/env tclsh
# usage: tclsh gen/bench_ml_hold.tcl [OUTDIR]

source [file join [file dirname [info script]] deck.tcl]

set outdir [deck::outdir]

# every bit flipped against the stored word and against its complement
set cycles {}
foreach word [list $deck::stored [expr {$deck::stored ^ 0xFFFF}]] {
    lappend cycles [deck::write_cycle 0 $word]
    for {set b 0} {$b < 16} {incr b} {
        set cycle [deck::search_cycle [expr {$word ^ (1 << $b)}]]
        dict set cycle bit $b
        lappend cycles $cycle
    }
}
set timed [stim::schedule $cycles]

set lines [deck::head "hawcam word row, match line hold with one mismatched bit" $deck::row_includes]
lappend lines {*}[deck::control_lines $timed] {*}[deck::row_lines $timed] {*}[deck::row_instance]

# A 100 ps maximum step: with the pre-driver at its full load, one sample at ss and 85 C stopped
# with a time step too small in an evaluate phase at 500 ps.
lappend lines {*}[deck::tail [deck::stop_time $timed] {vdd xdut.ml xdut.nl xdut.en3} ml_hold.txt 100p {} \
    $deck::row_options]
deck::write $outdir/ml_hold.sp $lines

# a segment 2 bit gives case 6, where nl must fall before en3 rises
set text "column v(xdut.ml)\nsupply v(vdd)\nrace v(xdut.nl) v(xdut.en3)\n"
foreach cycle $timed {
    if {[dict get $cycle op] ne "search"} {
        continue
    }
    set bit [dict get $cycle bit]
    set kind [expr {$bit >= 4 && $bit <= 13 ? " race" : ""}]
    append text "window key_[deck::hex [dict get $cycle key]] [deck::seconds [dict get $cycle fall]] [deck::seconds [dict get $cycle end]]$kind\n"
}
spicelib::write $outdir/ml_hold.expect $text
