#!/usr/bin/env tclsh
# usage: tclsh gen/benches.tcl [OUTDIR]

source [file join [file dirname [info script]] stim.tcl]
source [file join [file dirname [info script]] spicelib.tcl]

set outdir [expr {[llength $argv] > 0 ? [lindex $argv 0] : "build/benches"}]
file mkdir $outdir

# row benches stand in for the other 15 rows on shared nets with their estimated input and wire
# capacitance (fF): a search line sees a transmission gate or a stack gate per row, a bitline one
# access drain, and the controls the footers, precharge devices and latch gates
set other_rows {sl 38 slb 38 bl 20 blb 20 lat 45 evl 75 pch_n 90}

# fast benches shorten the precharge to what the search lines need
set short_precharge_ns 3.0
set cycle_precharge_ns 15.0
set match_load_fF 15

set is_write {{cycle} {expr {[dict get $cycle op] eq "write"}}}
set search_line {{cycle i level} {
    expr {[dict get $cycle op] eq "search" && [stim::bit [dict get $cycle key] $i] == $level}
}}
set bitline_low {{cycle i level} {
    expr {[dict get $cycle op] eq "write" && [stim::bit [dict get $cycle data] $i] == $level}
}}
set key_bit {{cycle i} {stim::bit [dict get $cycle key] $i}}

proc ns {t} {
    return [format %.4fn $t]
}

proc hex {word} {
    return [format 0x%04X $word]
}

proc write_cycle {addr data {precharge 3.0} {early 0}} {
    return [dict create op write addr $addr data $data key 0 precharge_ns $precharge early $early]
}

proc search_cycle {key {precharge 3.0} {early 0}} {
    return [dict create op search addr 0 data 0 key $key precharge_ns $precharge early $early]
}

# stored words after each cycle, and the expected flags of each cycle
proc expected_flags {timed words} {
    set samples {}
    set stored [lrepeat $words -1]
    foreach cycle $timed {
        set bits ""
        if {[dict get $cycle op] eq "write"} {
            lset stored [dict get $cycle addr] [dict get $cycle data]
            set bits [string repeat 0 $words]
        } else {
            foreach word $stored {
                append bits [expr {$word == [dict get $cycle key] ? 1 : 0}]
            }
        }
        lappend samples $bits
    }
    return $samples
}

# flags are read at the end of the precharge after each evaluate, so the latch holds them through
# a whole precharge and an input change
proc sample_times {timed tail_ns} {
    set times {}
    set count [llength $timed]
    for {set i 0} {$i < $count} {incr i} {
        if {$i + 1 < $count} {
            lappend times [expr {[dict get [lindex $timed [expr {$i + 1}]] fall] - 0.2}]
        } else {
            lappend times [expr {[dict get [lindex $timed $i] end] + $tail_ns - 0.2}]
        }
    }
    return $times
}

proc expect_text {timed words columns tail_ns} {
    set lines [list "supply v(vdd)" "columns [join $columns]"]
    foreach cycle $timed bits [expected_flags $timed $words] t [sample_times $timed $tail_ns] {
        if {[dict get $cycle op] eq "write"} {
            set label "write[dict get $cycle addr]_[hex [dict get $cycle data]]"
        } else {
            set label "search_[hex [dict get $cycle key]]"
        }
        lappend lines "sample $label [format %.4e [expr {$t * 1e-9}]] $bits"
    }
    return "[join $lines \n]\n"
}

proc deck_head {title includes} {
    set lines [list $title]
    foreach file $includes {
        lappend lines ".include $file"
    }
    lappend lines "" "vdd vdd 0 {vdd}"
    return $lines
}

# KLU solves the core's matrix about four times faster than the default sparse solver. Gear
# integration is used because the trapezoidal rule stopped the search decks with a time step
# too small.
proc deck_tail {stop_ns saves datafile {max_step 500p}} {
    return [list "" ".control" "save [join $saves]" "option klu" "option method=gear" \
        "tran 100p [ns $stop_ns] 0 $max_step" \
        "set wr_singlescale" "set wr_vecnames" "option numdgt=7" \
        "wrdata $datafile [join [lmap s $saves {data_name $s}]]" ".endc" ".end" ""]
}

proc data_name {save} {
    if {[regexp {^(\S+)#branch$} $save -> source]} {
        return "i($source)"
    }
    return "v($save)"
}

# pre_driver with its other selects tied off, and the other rows' loads on its outputs
proc control_lines {timed} {
    global other_rows
    set lines [list "* precharge and evaluate controls" [stim::pin pre [stim::pre_events $timed]]]
    foreach net {we t_we test_sel} {
        lappend lines [stim::tie $net 0]
    }
    lappend lines "xpre pre we t_we test_sel lat evl pch_n we_sel vdd 0 pre_driver"
    foreach net {lat evl pch_n} {
        lappend lines [spicelib::wire other_$net $net [dict get $other_rows $net] 0]
    }
    return $lines
}

# search lines, bitlines and word line of one row from sources with a driver's resistance
proc row_lines {timed {drive_search_lines 1}} {
    global other_rows
    set lines [list "" "* row inputs"]
    lappend lines [stim::pin wl [stim::evaluate_events $timed 0 $::is_write] 500]
    for {set i 0} {$i < 16} {incr i} {
        if {$drive_search_lines} {
            lappend lines [stim::pin sl$i [stim::input_events $timed $::search_line $i 1] 500]
            lappend lines [stim::pin slb$i [stim::input_events $timed $::search_line $i 0] 500]
        }
        # bitline pair: precharged high, pulled low in a write's evaluate phase
        lappend lines [stim::pin bl$i [stim::evaluate_events $timed 1 $::bitline_low $i 0] 500]
        lappend lines [stim::pin blb$i [stim::evaluate_events $timed 1 $::bitline_low $i 1] 500]
        foreach net {sl slb bl blb} {
            lappend lines [spicelib::wire other_$net$i $net$i [dict get $other_rows $net] 0]
        }
    }
    return $lines
}

proc row_instance {} {
    global match_load_fF
    set nets [list wl]
    foreach group {bl blb sl slb} {
        for {set i 0} {$i < 16} {incr i} {
            lappend nets $group$i
        }
    }
    lappend nets lat evl pch_n match vdd 0
    return [list "" "xdut [join $nets] hawcam_row" [spicelib::wire match_load match $match_load_fF 0]]
}

proc write_file {path text} {
    spicelib::write $path $text
}

# word_cases: the eight segment cases against a stored word and against its complement
set stored 0xA5C3
set cycles {}
foreach word [list $stored [expr {$stored ^ 0xFFFF}]] {
    lappend cycles [write_cycle 0 $word]
    # cases 1 to 4 miss in segment 1 (bit 1), 5 to 8 match there; seg 2 flips bit 9, seg 3 bit 15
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
        lappend cycles [search_cycle $key]
    }
}
set timed [stim::schedule $cycles]
set stop [expr {[dict get [lindex $timed end] end] + $short_precharge_ns}]
set lines [deck_head "hawcam word row, eight segment cases" {build/hawcam_row.spice build/hawcam_drivers.spice}]
lappend lines {*}[control_lines $timed] {*}[row_lines $timed] {*}[row_instance]
lappend lines {*}[deck_tail $stop {vdd match} word_cases.txt]
write_file $outdir/word_cases.sp [join $lines \n]
write_file $outdir/word_cases.expect [expect_text $timed 1 {v(match)} $short_precharge_ns]

# ml_hold: every bit flipped against a stored word and against its complement
set cycles {}
set windows {}
foreach word [list $stored [expr {$stored ^ 0xFFFF}]] {
    lappend cycles [write_cycle 0 $word]
    for {set b 0} {$b < 16} {incr b} {
        lappend cycles [search_cycle [expr {$word ^ (1 << $b)}]]
    }
}
set timed [stim::schedule $cycles]
set stop [expr {[dict get [lindex $timed end] end] + $short_precharge_ns}]
set lines [deck_head "hawcam word row, match line hold with one mismatched bit" {build/hawcam_row.spice build/hawcam_drivers.spice}]
lappend lines {*}[control_lines $timed] {*}[row_lines $timed] {*}[row_instance]
lappend lines {*}[deck_tail $stop {vdd xdut.ml} ml_hold.txt]
write_file $outdir/ml_hold.sp [join $lines \n]
set text "column v(xdut.ml)\n"
foreach cycle $timed {
    if {[dict get $cycle op] eq "search"} {
        append text "window key_[hex [dict get $cycle key]] [format %.4e [expr {[dict get $cycle fall] * 1e-9}]] [format %.4e [expr {[dict get $cycle end] * 1e-9}]]\n"
    }
}
write_file $outdir/ml_hold.expect $text

# delay: a case 8 search through the search-line drivers, timed from the pre pin to the match pin
set cycles [list [write_cycle 0 $stored] [search_cycle [expr {$stored ^ 0xFFFF}]] [search_cycle $stored]]
set timed [stim::schedule $cycles]
set stop [expr {[dict get [lindex $timed end] end] + $short_precharge_ns}]
set lines [deck_head "hawcam word row with its drivers, evaluate edge to match flag" {build/hawcam_row.spice build/hawcam_drivers.spice}]
lappend lines "* precharge and evaluate controls" [stim::pin pre [stim::pre_events $timed]]
lappend lines [stim::pin we [stim::input_events $timed $is_write]]
lappend lines [stim::tie t_we 0] [stim::tie test_sel 0]
lappend lines "xpre pre we t_we test_sel lat evl pch_n we_sel vdd 0 pre_driver"
foreach net {lat evl pch_n} {
    lappend lines [spicelib::wire other_$net $net [dict get $other_rows $net] 0]
}
lappend lines "" "* key pins and search-line drivers"
for {set i 0} {$i < 16} {incr i} {
    lappend lines [stim::pin key$i [stim::input_events $timed $key_bit $i]]
    lappend lines [stim::tie t_key$i 0]
    lappend lines "xsl$i key$i t_key$i test_sel we_sel sl$i slb$i vdd 0 sl_driver"
}
lappend lines {*}[row_lines $timed 0] {*}[row_instance]
# fine steps, so the crossings are not interpolated across 100 ps
lappend lines {*}[deck_tail $stop {vdd pre match} delay.txt 10p]
write_file $outdir/delay.sp [join $lines \n]
write_file $outdir/delay.expect "supply v(vdd)\ntrig v(pre) fall 3\ntarg v(match) rise\n"

# the whole core from its pins, with the test inputs tied inactive
proc core_lines {timed} {
    global match_load_fF is_write key_bit
    set lines [list "* pins" [stim::pin pre [stim::pre_events $timed]]]
    lappend lines [stim::pin we [stim::input_events $timed $is_write]]
    set addr_bit {{cycle i} {stim::bit [dict get $cycle addr] $i}}
    set data_bit {{cycle i} {stim::bit [dict get $cycle data] $i}}
    for {set i 0} {$i < 4} {incr i} {
        lappend lines [stim::pin wr_addr$i [stim::input_events $timed $addr_bit $i]]
    }
    for {set i 0} {$i < 16} {incr i} {
        lappend lines [stim::pin wr_data$i [stim::input_events $timed $data_bit $i]]
        lappend lines [stim::pin key$i [stim::input_events $timed $key_bit $i]]
    }
    lappend lines "" "* test inputs tied inactive"
    foreach net [concat t_we test_sel [core_bus t_addr 4] [core_bus t_key 16] [core_bus t_data 16]] {
        lappend lines [stim::tie $net 0]
    }
    set ports [concat [core_bus key 16] we [core_bus wr_addr 4] [core_bus wr_data 16] pre \
        [core_bus t_key 16] t_we [core_bus t_addr 4] [core_bus t_data 16] test_sel \
        [core_bus match 16] vdd 0]
    lappend lines "" "xdut [join $ports] hawcam_core"
    foreach net [core_bus match 16] {
        lappend lines [spicelib::wire ${net}_load $net $match_load_fF 0]
    }

    # Every cell starts at 0. From the symmetric operating point the 256 cells flipped together
    # at the first input edge, and the time step collapsed there at fs.
    lappend lines "" "* cells at 0 before the first write"
    for {set w 0} {$w < 16} {incr w} {
        set nodes {}
        for {set i 0} {$i < 16} {incr i} {
            lappend nodes "v(xdut.xrow$w.xbit$i.d)=0"
        }
        lappend lines ".ic [join $nodes]"
    }
    return $lines
}

proc core_bus {name width} {
    set nets {}
    for {set i 0} {$i < $width} {incr i} {
        lappend nets $name$i
    }
    return $nets
}

set core_includes {build/hawcam_row.spice build/hawcam_drivers.spice build/hawcam_core.spice}
set match_columns [lmap net [core_bus match 16] {string cat "v($net)"}]

# pattern: checkerboard and its inverse written in address order (word 7 then word 8 back to
# back) and searched; the write of word 8 and the first search of each phase take their inputs
# 0.3 ns early
set cycles {}
foreach phase {0 1} {
    for {set w 0} {$w < 16} {incr w} {
        set word [expr {($w + $phase) % 2 ? 0xAAAA : 0x5555}]
        lappend cycles [write_cycle $w $word $short_precharge_ns [expr {$w == 8}]]
    }
    lappend cycles [search_cycle 0x5555 $short_precharge_ns 1] [search_cycle 0xAAAA $short_precharge_ns]
}
set timed [stim::schedule $cycles]
set stop [expr {[dict get [lindex $timed end] end] + $short_precharge_ns}]
set lines [deck_head "hawcam core, checkerboard and inverse written and searched" $core_includes]
lappend lines {*}[core_lines $timed]
lappend lines {*}[deck_tail $stop [concat vdd [core_bus match 16]] pattern.txt]
write_file $outdir/pattern.sp [join $lines \n]
write_file $outdir/pattern.expect [expect_text $timed 16 $match_columns $short_precharge_ns]

# search: 16 random words written, then 64 random keys at the 20 ns cycle, in four decks of 16
# keys that run side by side; energy and power are taken over the search cycles alone
expr {srand(20261222)}
set words {}
for {set w 0} {$w < 16} {incr w} {
    lappend words [expr {int(rand() * 65536)}]
}
set keys {}
for {set k 0} {$k < 64} {incr k} {
    lappend keys [expr {int(rand() * 65536)}]
}
for {set part 0} {$part < 4} {incr part} {
    set cycles {}
    for {set w 0} {$w < 16} {incr w} {
        lappend cycles [write_cycle $w [lindex $words $w] $short_precharge_ns]
    }
    foreach key [lrange $keys [expr {16 * $part}] [expr {16 * $part + 15}]] {
        lappend cycles [search_cycle $key $cycle_precharge_ns]
    }
    set timed [stim::schedule $cycles]
    set first [dict get [lindex $timed 16] rise]
    set last [dict get [lindex $timed end] end]
    set stop [expr {$last + $short_precharge_ns}]
    set name search$part
    set lines [deck_head "hawcam core, energy of random keys against random words, part $part" $core_includes]
    lappend lines {*}[core_lines $timed]
    lappend lines {*}[deck_tail $stop [concat vdd vdd#branch [core_bus match 16]] $name.txt]
    write_file $outdir/$name.sp [join $lines \n]
    write_file $outdir/$name.expect [expect_text $timed 16 $match_columns $short_precharge_ns]
    write_file $outdir/$name.window "current i(vdd)\nsupply v(vdd)\nwindow [format %.4e [expr {$first * 1e-9}]] [format %.4e [expr {$last * 1e-9}]] 16\n"
}
