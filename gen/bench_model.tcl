source [file join [file dirname [info script]] deck.tcl]
source [file join [file dirname [info script]] wires.tcl]

namespace eval model_bench {
    # one supply a block, so that each energy is read from its own source
    variable supplies {
        row     {vdd      vdd}
        control {vcontrol vdd_control}
        search  {vsearch  vdd_search}
        write   {vwrite   vdd_write}
        word    {vword    vdd_word}
    }

    # quiet precharge after the last cycle, longer than the leakage window of the calibration
    variable idle_ns 10.0

    # The simulator's own time points stay near 10 ps through an edge, so the crossings move by
    # less than 10 ps between maximum steps of 50 ps and 500 ps, and the runs take 10 to 20 %
    # less time at the coarser step.
    variable max_step 500p

    # core run: words as offsets from one base word, and the search keys as the same offsets.
    # After the warm-up key, the flags of the last key's words fall in case 1, in case 8 (the
    # repeated key, a glitch) and in case 5, while the new key's words rise.
    variable base 0xA5C3
    variable core_offsets {
        0x0000 0x0000 0x0001 0x0001 0x8201 0x8201 0x0002 0x4000
        0x0C00 0x00F0 0x8000 0x0210 0x0201 0x8200 0xFFFF 0x5A5A
    }
    variable core_keys {0x0000 0x0001 0x0001 0x8201}
    variable warm_up 1

    # The core run stops this long after its last evaluate edge, past the slowest flag at ss;
    # a flag edge later than that would be missing from the transistor record and fail the bench.
    variable core_tail_ns 3.0
}

proc model_bench::supply_lines {blocks} {
    variable supplies
    set lines {}
    foreach block $blocks {
        lassign [dict get $supplies $block] source net
        if {$net ne "vdd"} {
            lappend lines "$source $net 0 {vdd}"
        }
    }
    return $lines
}

proc model_bench::supply_net {block} {
    variable supplies
    return [lindex [dict get $supplies $block] 1]
}

proc model_bench::current_column {block} {
    variable supplies
    return "i([lindex [dict get $supplies $block] 0])"
}

# the pins' sources, counted with the block that each drives
proc model_bench::pin_columns {} {
    set search {}
    foreach net [deck::bus key 16] {
        lappend search i(v$net) v(${net}_src)
    }
    return [dict create control_pins {i(vpre) v(pre_src) i(vwe) v(we_src)} search_pins $search]
}

proc model_bench::current_columns {blocks} {
    set columns [dict create]
    foreach block $blocks {
        dict set columns $block [current_column $block]
    }
    return $columns
}

# wires of the core for the given nets
proc model_bench::feed_lines {nets} {
    set lines {}
    foreach net $nets {
        lappend lines [spicelib::wire feed_$net $net [wires::fF $net] 0]
    }
    return $lines
}

proc model_bench::column_nets {} {
    set nets {}
    foreach group {sl slb bl blb} {
        lappend nets {*}[deck::bus $group 16]
    }
    return $nets
}

# row cycles: after a write, each case follows a case 8 search, so its flag falls, and a case 8
# search follows it, so the flag rises from low; a write then clears the flag
proc model_bench::row_plan {} {
    set plan [list {write first} {8 rise} {8 glitch}]
    for {set case 1} {$case <= 7} {incr case} {
        lappend plan [list $case fall] {8 rise}
    }
    lappend plan {write fall}
    return $plan
}

proc model_bench::row_cycles {} {
    set cycles {}
    foreach step [row_plan] {
        lassign $step case role
        if {$case eq "write"} {
            lappend cycles [deck::write_cycle 0 $deck::stored]
        } else {
            lappend cycles [deck::search_cycle [deck::case_key $deck::stored $case]]
        }
    }
    return [stim::schedule $cycles]
}

# row cycles with the case and role of each, for the calibration
proc model_bench::row_schedule {} {
    set cycles {}
    foreach step [row_plan] cycle [row_cycles] {
        lassign $step case role
        lappend cycles [dict merge $cycle [dict create case $case role $role]]
    }
    return $cycles
}

# periphery cycles: every key bit changes, in both directions, and then none
proc model_bench::drivers_cycles {} {
    set word $deck::stored
    set inverse [expr {$word ^ 0xFFFF}]
    set cycles {}
    foreach key [list $word $word $inverse $word $word] {
        lappend cycles [deck::search_cycle $key]
    }
    return [stim::schedule $cycles]
}

proc model_bench::core_cycles {} {
    variable base
    variable core_keys
    set cycles {}
    foreach offset $core_keys {
        lappend cycles [deck::search_cycle [expr {$base ^ $offset}] $deck::short_precharge_ns]
    }
    return [stim::schedule $cycles]
}

proc model_bench::core_words {} {
    variable base
    variable core_offsets
    return [lmap offset $core_offsets {expr {$base ^ $offset}}]
}

# start of the counted part of the core run: the end of the warm-up searches
proc model_bench::core_from {timed} {
    variable warm_up
    return [dict get [lindex $timed [expr {$warm_up - 1}]] end]
}

proc model_bench::core_stop {timed} {
    variable core_tail_ns
    return [expr {[dict get [lindex $timed end] fall] + $core_tail_ns}]
}

proc model_bench::stop_time {timed} {
    variable idle_ns
    return [expr {[dict get [lindex $timed end] end] + $idle_ns}]
}

proc model_bench::search_nets {} {
    return [concat [deck::bus sl 16] [deck::bus slb 16]]
}

# rows as capacitors of their measured load on the given nets
proc model_bench::row_load_lines {loads rows nets} {
    set lines {}
    foreach net $nets {
        lappend lines [spicelib::wire rows_$net $net [expr {$rows * [dict get $loads $net]}] 0]
    }
    return $lines
}

# the bitlines stay precharged through searches, so deck.tcl's estimate for 15 rows serves
proc model_bench::bitline_load_lines {rows} {
    set lines {}
    foreach group {bl blb} {
        foreach net [deck::bus $group 16] {
            set fF [expr {[dict get $deck::other_rows $group] * $rows / 15.0}]
            lappend lines [spicelib::wire rows_$net $net $fF 0]
        }
    }
    return $lines
}

# word line, bitlines and, if asked, search lines of one row from a driver's resistance, with
# no other rows on them
proc model_bench::row_inputs {timed drive_search_lines} {
    set lines [list "" "* row inputs"]
    lappend lines [stim::pin wl [stim::evaluate_events $timed 0 $deck::is_write] 500]
    for {set i 0} {$i < 16} {incr i} {
        if {$drive_search_lines} {
            lappend lines [stim::pin sl$i [stim::input_events $timed $deck::search_line $i 1] 500]
            lappend lines [stim::pin slb$i [stim::input_events $timed $deck::search_line $i 0] 500]
        }
        lappend lines [stim::pin bl$i [stim::evaluate_events $timed 1 $deck::bitline_low $i 0] 500]
        lappend lines [stim::pin blb$i [stim::evaluate_events $timed 1 $deck::bitline_low $i 1] 500]
    }
    return $lines
}

# Control edges of the load deck, in the pre_driver's order: at the evaluate edge pch_n and evl
# rise in turn; at its end evl and pch_n fall in turn (ns after each phase edge).
namespace eval model_bench {
    variable control_order {pch_n {0.0 0.4} evl {0.1 0.2}}
}

proc model_bench::load_cycles {} {
    set word $deck::stored
    set inverse [expr {$word ^ 0xFFFF}]
    return [stim::schedule [list [deck::write_cycle 0 $word] [deck::search_cycle $inverse] \
        [deck::search_cycle $word] [deck::search_cycle $inverse]]]
}

proc model_bench::control_events {timed net} {
    variable control_order
    lassign [dict get $control_order $net] rise_after fall_after
    set events [list 0.0 0]
    foreach cycle $timed {
        lappend events [expr {[dict get $cycle fall] + $rise_after}] 1
        lappend events [expr {[dict get $cycle end] + $fall_after}] 0
    }
    return $events
}

# one row alone, every control and search line driven from its own source, for the charge the
# row takes on each of them
proc model_bench::load_deck {includes} {
    variable max_step
    set timed [load_cycles]
    set lines [deck::head "hawcam word row alone, charge on its control and search lines" $includes]
    lappend lines "" "* control lines in the pre_driver's order"
    foreach net {evl pch_n} {
        lappend lines [stim::pin $net [control_events $timed $net]]
    }
    lappend lines {*}[row_inputs $timed 1] {*}[deck::row_instance]
    set saves [concat vdd [lmap net [concat evl pch_n [search_nets]] {string cat v$net#branch}]]
    lappend lines {*}[deck::tail [stop_time $timed] $saves model_load.txt $max_step {} $deck::row_options]
    return [join $lines \n]
}

# start (ns) of every rising edge of each control and search line in the load deck
proc model_bench::load_rises {} {
    set timed [load_cycles]
    set rises [dict create]
    foreach net {evl pch_n} {
        set events [control_events $timed $net]
        dict set rises $net {}
        foreach {t level} [lrange $events 2 end] {
            if {$level} {
                dict lappend rises $net $t
            }
        }
    }
    for {set i 0} {$i < 16} {incr i} {
        foreach {net level} [list sl$i 1 slb$i 0] {
            set previous 0
            dict set rises $net {}
            foreach cycle $timed {
                set now [apply $deck::search_line $cycle $i $level]
                if {$now && !$previous} {
                    dict lappend rises $net [dict get $cycle change]
                }
                set previous $now
            }
        }
    }
    return $rises
}

# the two search lines of each bit, whose loads are taken as one
proc model_bench::search_pairs {} {
    set pairs {}
    for {set i 0} {$i < 16} {incr i} {
        lappend pairs [list sl$i slb$i]
    }
    return $pairs
}

# The row with its pre_driver and search-line drivers, loaded as in the core. Each of the other
# 15 rows is the charge that one row takes on a control or search line (row_loads), because the
# estimates in deck.tcl left the falling flags about 13 % early against the core at tt, ss and ff.
proc model_bench::row_deck {includes loads} {
    variable max_step
    set timed [row_cycles]
    set lines [deck::head "hawcam word row with its drivers, segment cases for the model" $includes]
    lappend lines {*}[supply_lines {row control search}]

    lappend lines "" "* precharge and evaluate controls" [stim::pin pre [stim::pre_events $timed]]
    lappend lines [stim::pin we [stim::input_events $timed $deck::is_write]]
    lappend lines [stim::tie t_we 0] [stim::tie test_sel 0]
    lappend lines "xpre pre we t_we test_sel evl pch_n we_sel [supply_net control] 0 pre_driver"
    lappend lines {*}[row_load_lines $loads 15 {evl pch_n}] {*}[feed_lines {evl pch_n}]

    lappend lines "" "* key pins and search-line drivers"
    for {set i 0} {$i < 16} {incr i} {
        lappend lines [stim::pin key$i [stim::input_events $timed $deck::key_bit $i]]
        lappend lines [stim::tie t_key$i 0]
        lappend lines "xsl$i key$i t_key$i test_sel we_sel sl$i slb$i [supply_net search] 0 sl_driver"
    }
    lappend lines {*}[row_inputs $timed 0] {*}[row_load_lines $loads 15 [search_nets]]
    lappend lines {*}[bitline_load_lines 15] {*}[feed_lines [column_nets]]
    lappend lines [spicelib::wire feed_wl wl [wires::word_line] 0]
    lappend lines {*}[deck::row_instance]

    set saves [list vdd pre match vdd#branch vcontrol#branch vsearch#branch]
    lappend lines {*}[deck::tail [stop_time $timed] $saves model_row.txt $max_step {} $deck::row_options]
    return [join $lines \n]
}

# the periphery without the rows: pre_driver, search-line, write and word-line drivers, each on
# its own supply, with the 16 rows as the charge one row takes on each line
proc model_bench::drivers_deck {includes drivers_netlist loads} {
    variable max_step
    set timed [drivers_cycles]
    set lines [deck::head "hawcam drivers, search energy and leakage for the model" $includes]
    lappend lines {*}[supply_lines {control search write word}]

    lappend lines "" "* precharge and evaluate controls" [stim::pin pre [stim::pre_events $timed]]
    lappend lines [stim::pin we [stim::input_events $timed $deck::is_write]]
    lappend lines [stim::tie t_we 0] [stim::tie test_sel 0]
    lappend lines "xpre pre we t_we test_sel evl pch_n we_sel [supply_net control] 0 pre_driver"

    lappend lines "" "* search-line and write drivers"
    for {set i 0} {$i < 16} {incr i} {
        lappend lines [stim::pin key$i [stim::input_events $timed $deck::key_bit $i]]
        lappend lines [stim::tie t_key$i 0] [stim::tie wr_data$i 0] [stim::tie t_data$i 0]
        lappend lines "xsl$i key$i t_key$i test_sel we_sel sl$i slb$i [supply_net search] 0 sl_driver"
        lappend lines "xwr$i wr_data$i t_data$i test_sel we_sel evl bl$i blb$i [supply_net write] 0 wr_driver"
    }

    lappend lines "" "* word-line decoder"
    set ports [spicelib::ports [dict get [spicelib::subckts $drivers_netlist] wl_driver]]
    set connections [dict create test_sel test_sel we_sel we_sel evl evl vdd [supply_net word] vss 0]
    for {set i 0} {$i < 4} {incr i} {
        lappend lines [stim::tie wr_addr$i 0] [stim::tie t_addr$i 0]
        dict set connections "wr_addr\[$i\]" wr_addr$i
        dict set connections "t_addr\[$i\]" t_addr$i
    }
    for {set w 0} {$w < 16} {incr w} {
        dict set connections "wl\[$w\]" wl$w
    }
    lappend lines [spicelib::instance xwl wl_driver $ports $connections]

    lappend lines "" "* the 16 rows and the feed wires"
    lappend lines {*}[row_load_lines $loads 16 [concat evl pch_n [search_nets]]]
    lappend lines {*}[bitline_load_lines 16]
    lappend lines {*}[feed_lines [concat evl pch_n we_sel test_sel [column_nets] [deck::bus wl 16]]]

    set saves [list vdd pre vcontrol#branch vsearch#branch vwrite#branch vword#branch]
    foreach net [concat pre we [deck::bus key 16]] {
        lappend saves ${net}_src v$net#branch
    }
    lappend lines {*}[deck::tail [stop_time $timed] $saves model_drivers.txt $max_step {} $deck::row_options]
    return [join $lines \n]
}

# the whole core holding its words from the start, a warm-up search and the counted searches
proc model_bench::core_deck {includes} {
    variable max_step
    set timed [core_cycles]
    set lines [deck::head "hawcam core, short search run against the model" $includes]
    lappend lines {*}[deck::core_lines $timed [core_words]]
    set saves [concat vdd pre [deck::bus match 16] $deck::start_node]
    lappend lines {*}[deck::tail [core_stop $timed] $saves model_core.txt $max_step $deck::start_node \
        $deck::core_options]
    return [join $lines \n]
}

# level of the store node that the core deck reads back, from its first word
proc model_bench::start_level {vdd} {
    regexp {xbit(\d+)_d$} $deck::start_node -> bit
    return [expr {[stim::bit [lindex [core_words] 0] $bit] * $vdd}]
}

# pin events of a schedule for the model testbench, at the middle of each edge
proc model_bench::stimulus {timed words from} {
    set half [expr {$stim::edge_ns / 2.0}]
    set lines {}
    set w 0
    foreach word $words {
        lappend lines [format "word %d %04X" $w $word]
        incr w
    }
    lappend lines [format "record %.4f" $from]
    set events {}
    foreach {t level} [stim::pre_events $timed] {
        lappend events [list $t pre $level]
    }
    foreach cycle $timed {
        set t [dict get $cycle change]
        set write [expr {[dict get $cycle op] eq "write"}]
        lappend events [list $t we $write] [list $t key [format %04X [dict get $cycle key]]]
        lappend events [list $t wr_addr [format %X [dict get $cycle addr]]]
        lappend events [list $t wr_data [format %04X [dict get $cycle data]]]
    }
    # events at time 0 are the levels the pins start from
    set stop [core_stop $timed]
    foreach event [lsort -real -index 0 $events] {
        lassign $event t pin value
        set at [expr {$t > 0 ? $t + $half : 0.0}]
        if {$at < $stop} {
            lappend lines [format "at %.4f %s %s" $at $pin $value]
        }
    }
    lappend lines [format "stop %.4f" $stop]
    return "[join $lines \n]\n"
}
