#!/usr/bin/env tclsh
# usage: tclsh gen/bench_search.tcl [OUTDIR]

source [file join [file dirname [info script]] deck.tcl]

set outdir [deck::outdir]

# 64 random keys at the 20 ns cycle against 16 random words, in four decks of 16 keys that run
# side by side. The words stand in the cells from the start (pattern shows the writes), which
# keeps each extracted core deck near 7 minutes. The first search of a deck starts from rest
# and draws less, so each deck opens with the last key of its part, which is not counted.
expr {srand(20261222)}
set words {}
for {set w 0} {$w < 16} {incr w} {
    lappend words [expr {int(rand() * 65536)}]
}
set keys {}
for {set k 0} {$k < 64} {incr k} {
    lappend keys [expr {int(rand() * 65536)}]
}

# each supply group of the core on a source of its own, with the flags read against the row supply
set supplies [dict values $deck::core_supplies]
set saves [concat $supplies [lmap net $supplies {string cat $net #branch}]]
set groups "groups [join [dict keys $deck::core_supplies]] pins\n"
dict for {group net} $deck::core_supplies {
    append groups "group $group i($net) v($net)\n"
}

# The pins group is the net energy of the input sources, their series resistance included. An
# ideal source takes energy back at each falling edge, which a logic driver does not, so the
# driving logic pays more than this group. The test inputs are tied to ground and draw nothing.
set pins {}
foreach net [deck::driven_pins] {
    lappend saves ${net}_src v$net#branch
    lappend pins i(v$net) v(${net}_src)
}
append groups "group pins [join $pins]\n"

set parts 4
set per_part [expr {[llength $keys] / $parts}]
for {set part 0} {$part < $parts} {incr part} {
    set counted [lrange $keys [expr {$per_part * $part}] [expr {$per_part * ($part + 1) - 1}]]
    set cycles {}
    foreach key [concat [lindex $counted end] $counted] {
        lappend cycles [deck::search_cycle $key $deck::cycle_precharge_ns]
    }
    set timed [stim::schedule $cycles]
    set first [dict get [lindex $timed 1] rise]
    set last [dict get [lindex $timed end] end]

    set name search$part
    set lines [deck::head "hawcam core, energy of random keys against random words, part $part" \
        $deck::core_includes $supplies]
    lappend lines {*}[deck::core_lines $timed $words $supplies]
    lappend lines {*}[deck::tail [deck::stop_time $timed] [concat $saves [deck::bus match 16] \
        $deck::start_node] $name.txt 500p $deck::start_node $deck::core_options]
    deck::write $outdir/$name.sp $lines
    spicelib::write $outdir/$name.expect [deck::expect_text $timed 16 [deck::match_columns] $words \
        [dict get $deck::core_supplies row]]
    spicelib::write $outdir/$name.start [deck::start_text $words]
    spicelib::write $outdir/$name.window "${groups}window [deck::seconds $first] [deck::seconds $last] $per_part\n"
}
