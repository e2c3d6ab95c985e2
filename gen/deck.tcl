# deck text shared by the bench generators: cycles, expected flags, deck head and tail, and the
# row and core surroundings

source [file join [file dirname [info script]] stim.tcl]
source [file join [file dirname [info script]] spicelib.tcl]
source [file join [file dirname [info script]] wires.tcl]

namespace eval deck {
    # The other 15 rows on shared nets (fF). The controls and search lines are 15 times the
    # charge that one extracted row took over a full swing at tt in the model bench's load deck
    # (evl 8.47, pch_n 9.42 fF, search lines up to 3.36 fF), since the first estimates of 75
    # and 90 fF left the pre_driver at half its load in the core. A bitline sees one access
    # drain a row.
    variable other_rows {sl 50 slb 50 bl 20 blb 20 evl 127 pch_n 141}

    # fast benches shorten the precharge to what the search lines need
    variable short_precharge_ns 3.0
    variable cycle_precharge_ns 15.0
    variable match_load_fF 15

    # the row benches' stored word
    variable stored 0xA5C3

    # a store node of the core, read back at the start of a run
    variable start_node xdut.xrow0.xbit0_d

    # A 1 Tohm shunt on every node of the row benches: ml_hold at ss and -20 C stopped with a time
    # step too small at the pre pin in one mismatch sample of 20. A current tolerance of 0.1 pA in
    # place of 1 pA: another sample there stopped the same way at the fast en3 rise of the en3
    # detector without its evl_b input, and runs through with it in about the same time.
    variable row_options {rshunt=1e12 abstol=1e-13}

    # The core's operating point never converges by plain Newton steps from the .ic start, and the
    # 100 that ngspice tries first took about a tenth of a core deck's analysis before its gmin
    # stepping. The result is the same (byte-identical records of a pattern deck at tt).
    variable core_options {noopiter}

    # supply pins of the core by group, in pin order
    variable core_supplies {row vdd_row sl vdd_sl wr vdd_wr pre vdd_pre}

    variable row_includes {build/hawcam_row.spice build/drivers_search.spice}
    variable core_includes {build/hawcam_row.spice build/drivers_search.spice build/drivers_write.spice
        build/hawcam_core.spice}

    # the schematics of the drawn leaves, for which a command bench includes the sign-off tool's
    # netlist instead
    variable drawn_includes {build/hawcam_row.spice build/drivers_search.spice}

    variable is_write {{cycle} {expr {[dict get $cycle op] eq "write"}}}
    variable search_line {{cycle i level} {
        expr {[dict get $cycle op] eq "search" && [stim::bit [dict get $cycle key] $i] == $level}
    }}
    variable bitline_low {{cycle i level} {
        expr {[dict get $cycle op] eq "write" && [stim::bit [dict get $cycle data] $i] == $level}
    }}
    variable key_bit {{cycle i} {stim::bit [dict get $cycle key] $i}}
}

proc deck::ns {t} {
    return [format %.4fn $t]
}

proc deck::seconds {t} {
    return [format %.4e [expr {$t * 1e-9}]]
}

proc deck::hex {word} {
    return [format 0x%04X $word]
}

proc deck::bus {name width} {
    set nets {}
    for {set i 0} {$i < $width} {incr i} {
        lappend nets $name$i
    }
    return $nets
}

# key that puts a stored word in a segment case: segment 1 misses on bit 1, segment 2 on bit 9
# and segment 3 on bit 15, so cases 1 to 4 miss in segment 1
proc deck::case_key {word case} {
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
    return $key
}

proc deck::write_cycle {addr data {precharge 3.0} {early 0}} {
    return [dict create op write addr $addr data $data key 0 precharge_ns $precharge early $early]
}

proc deck::search_cycle {key {precharge 3.0} {early 0}} {
    return [dict create op search addr 0 data 0 key $key precharge_ns $precharge early $early]
}

proc deck::stop_time {timed} {
    variable short_precharge_ns
    return [expr {[dict get [lindex $timed end] end] + $short_precharge_ns}]
}

# stored words after each cycle, and the expected flags of each cycle
proc deck::expected_flags {timed words {initial {}}} {
    set samples {}
    set stored [expr {[llength $initial] ? $initial : [lrepeat $words -1]}]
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
proc deck::sample_times {timed tail_ns} {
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

proc deck::cycle_label {cycle} {
    if {[dict get $cycle op] eq "write"} {
        return "write[dict get $cycle addr]_[hex [dict get $cycle data]]"
    }
    return "search_[hex [dict get $cycle key]]"
}

proc deck::expect_text {timed words columns {initial {}} {supply vdd}} {
    variable short_precharge_ns
    set lines [list "supply v($supply)" "columns [join $columns]"]
    foreach cycle $timed bits [expected_flags $timed $words $initial] t [sample_times $timed $short_precharge_ns] {
        lappend lines "sample [cycle_label $cycle] [seconds $t] $bits"
    }
    return "[join $lines \n]\n"
}

# one source for each supply net, named like its net
proc deck::head {title includes {supplies vdd}} {
    set lines [list $title]
    foreach file $includes {
        lappend lines ".include $file"
    }
    lappend lines ""
    foreach net $supplies {
        lappend lines "$net $net 0 {vdd}"
    }
    return $lines
}

# KLU solves the core's matrix about four times faster than the default sparse solver. Gear
# integration is used because the trapezoidal rule stopped the search decks with a time step
# too small.
proc deck::tail {stop_ns saves datafile {max_step 500p} {checks {}} {options {}}} {
    set lines [list "" ".control"]
    for {set i 0} {$i < [llength $saves]} {incr i 8} {
        lappend lines "save [join [lrange $saves $i [expr {$i + 7}]]]"
    }
    lappend lines "option klu" "option method=gear"
    foreach option $options {
        lappend lines "option $option"
    }
    lappend lines "tran 100p [ns $stop_ns] 0 $max_step"
    foreach node $checks {
        lappend lines "let start_level = v($node)\[0\]" "echo start level of $node \$&start_level"
    }
    return [concat $lines [list \
        "set wr_singlescale" "set wr_vecnames" "option numdgt=7" \
        "wrdata $datafile [join [lmap s $saves {data_name $s}]]" ".endc" ".end" ""]]
}

proc deck::data_name {save} {
    if {[regexp {^(\S+)#branch$} $save -> source]} {
        return "i($source)"
    }
    return "v($save)"
}

# loads of the other rows on the pre_driver outputs
proc deck::control_loads {} {
    variable other_rows
    set lines {}
    foreach net {evl pch_n} {
        lappend lines [spicelib::wire other_$net $net [dict get $other_rows $net] 0]
        lappend lines [feed_wire $net]
    }
    return $lines
}

# the core's wire from a driver to the array, as measured on the extracted core
proc deck::feed_wire {net} {
    return [spicelib::wire feed_$net $net [wires::fF $net] 0]
}

# pre_driver with its other selects tied off
proc deck::control_lines {timed} {
    set lines [list "* precharge and evaluate controls" [stim::pin pre [stim::pre_events $timed]]]
    foreach net {we t_we test_sel} {
        lappend lines [stim::tie $net 0]
    }
    lappend lines "xpre pre we t_we test_sel evl pch_n we_sel vdd 0 pre_driver"
    return [concat $lines [control_loads]]
}

# search lines, bitlines and word line of one row from sources with a driver's resistance
proc deck::row_lines {timed {drive_search_lines 1}} {
    variable other_rows
    variable is_write
    variable search_line
    variable bitline_low
    set lines [list "" "* row inputs"]
    lappend lines [stim::pin wl [stim::evaluate_events $timed 0 $is_write] 500]
    for {set i 0} {$i < 16} {incr i} {
        if {$drive_search_lines} {
            lappend lines [stim::pin sl$i [stim::input_events $timed $search_line $i 1] 500]
            lappend lines [stim::pin slb$i [stim::input_events $timed $search_line $i 0] 500]
        }
        # bitline pair: precharged high, pulled low in a write's evaluate phase
        lappend lines [stim::pin bl$i [stim::evaluate_events $timed 1 $bitline_low $i 0] 500]
        lappend lines [stim::pin blb$i [stim::evaluate_events $timed 1 $bitline_low $i 1] 500]
        foreach net {sl slb bl blb} {
            lappend lines [spicelib::wire other_$net$i $net$i [dict get $other_rows $net] 0]
            lappend lines [feed_wire $net$i]
        }
    }
    return $lines
}

# The row and its flag load. Every cell starts at 0, as in the core decks: from the symmetric
# operating point one mismatch sample of ml_hold at ff stopped with a time step too small at
# 0.92 ns, while the 16 cells left it ahead of the first write. ngspice ignores, with a warning,
# an .ic on a node it does not know, so both the extracted names (xbit0_d) and the schematic's
# (xbit0.d) are given.
proc deck::row_instance {} {
    variable match_load_fF
    set nets [concat wl [bus bl 16] [bus blb 16] [bus sl 16] [bus slb 16] evl pch_n match vdd 0]
    set nodes {}
    foreach separator {_ .} {
        for {set i 0} {$i < 16} {incr i} {
            lappend nodes "v(xdut.xbit$i${separator}d)=0"
        }
    }
    return [list "" "xdut [join $nets] hawcam_row" [spicelib::wire match_load match $match_load_fF 0] \
        ".ic [join $nodes]"]
}

# pins of the core in order, its supplies on the given nets or all on vdd
proc deck::core_ports {{supplies {}}} {
    variable core_supplies
    if {![llength $supplies]} {
        set supplies [lrepeat [dict size $core_supplies] vdd]
    }
    if {[llength $supplies] != [dict size $core_supplies]} {
        error "the core has [dict size $core_supplies] supply pins, not [llength $supplies]"
    }
    return [concat [bus key 16] we [bus wr_addr 4] [bus wr_data 16] pre \
        [bus t_key 16] t_we [bus t_addr 4] [bus t_data 16] test_sel [bus match 16] $supplies 0]
}

# the whole core from its pins, with the test inputs tied inactive; the cells start at 0, or
# holding the given words. The store nodes are named as in the 16 extracted rows, or as in the
# flat extraction of the drawn core (xrow7_xbit0_d).
# the functional inputs that core_lines drives, each from a source of its own
proc deck::driven_pins {} {
    return [concat pre we [bus wr_addr 4] [bus wr_data 16] [bus key 16]]
}

proc deck::core_lines {timed {stored {}} {supplies {}} {flat 0}} {
    variable match_load_fF
    variable is_write
    variable key_bit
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
    foreach net [concat t_we test_sel [bus t_addr 4] [bus t_key 16] [bus t_data 16]] {
        lappend lines [stim::tie $net 0]
    }
    lappend lines "" "xdut [join [core_ports $supplies]] hawcam_core"
    foreach net [bus match 16] {
        lappend lines [spicelib::wire ${net}_load $net $match_load_fF 0]
    }

    # Every cell starts at 0, or at the given word. From the symmetric operating point the 256
    # cells flipped together at the first input edge, and the time step collapsed there at fs.
    # The store nodes carry the names of the extracted row (xbit0/d becomes xbit0_d), and
    # ngspice ignores an .ic on a node it does not know, so the tail reads one of them back.
    lappend lines "" "* cells before the first cycle"
    set separator [expr {$flat ? "_" : "."}]
    for {set w 0} {$w < 16} {incr w} {
        set nodes {}
        for {set i 0} {$i < 16} {incr i} {
            set node xdut.xrow$w${separator}xbit${i}
            if {[llength $stored]} {
                set bit [stim::bit [lindex $stored $w] $i]
                lappend nodes "v(${node}_d)=[stim::level $bit]"
                lappend nodes "v(${node}_db)=[stim::level [expr {1 - $bit}]]"
            } else {
                lappend nodes "v(${node}_d)=0"
            }
        }
        lappend lines ".ic [join $nodes]"
    }
    return $lines
}

# a command bench's includes: the sign-off tool's netlist of the drawn leaves in place of the
# first of their schematics, and the others dropped
proc deck::signoff_includes {includes netlist} {
    variable drawn_includes
    set drawn [lmap path $drawn_includes {file tail $path}]
    set out {}
    foreach path $includes {
        if {[file tail $path] ni $drawn} {
            lappend out $path
        } elseif {$netlist ni $out} {
            lappend out $netlist
        }
    }
    if {$netlist ni $out} {
        error "no drawn leaf among the includes [join $includes]"
    }
    return $out
}

# the level that the start node must read back, for run_parts.tcl
proc deck::start_text {stored} {
    variable start_node
    set bit [expr {[llength $stored] ? [stim::bit [lindex $stored 0] 0] : 0}]
    return "$start_node $bit\n"
}

proc deck::match_columns {} {
    return [lmap net [bus match 16] {string cat "v($net)"}]
}

proc deck::outdir {} {
    global argv
    set outdir [expr {[llength $argv] > 0 ? [lindex $argv 0] : "build/benches"}]
    file mkdir $outdir
    return $outdir
}

proc deck::write {path lines} {
    spicelib::write $path [join $lines \n]
}
