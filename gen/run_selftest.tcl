#!/usr/bin/env tclsh
# usage: tclsh gen/run_selftest.tcl short|fault|whole
#
# whole runs at tt in build/selftest with the kit's models, outside signoff.

source [file join [file dirname [info script]] deck.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]

if {[llength $argv] != 1 || [lindex $argv 0] ni {short fault whole}} {
    puts stderr "usage: run_selftest.tcl short|fault|whole"
    exit 2
}
set mode [lindex $argv 0]

namespace eval selftest {
    # The precharge leaves 2 ns of setup after the test inputs settle at the core pins. test_sel,
    # which loads every driver, settles last, about 2.15 ns after pre rises at ss.
    variable precharge_ns 4.2

    # clock to output of the sequencer, clock gate and reset flip-flop at the slow Liberty corner
    variable sequencer_delay_ns 0.8

    # release clocks while pre stays high, then the first launch
    variable enable_ns 0.2
    variable release_ns {1.0 2.0}
    variable release_high_ns 0.4
    variable start_ns 2.0

    variable capture_offset_ns 0.05
    variable end_margin_ns 2.0

    # the short run: every word matching once in each parity
    variable short_searches 2

    variable stuck_word 6
    variable stuck_bit 2
    variable stuck_ohms 100

    variable start_checks {xdut.xrow0.xbit0_d xdut.xrow1.xbit0_d}
}

proc selftest::word_value {word phase} {
    return [expr {($word + $phase) % 2 ? 0xAAAA : 0x5555}]
}

# the sequencer's order: per phase 16 writes, 16 own-data searches, 32 flipped-bit searches,
# then two idle launches
proc selftest::sequence {} {
    variable precharge_ns
    set cycles {}
    foreach phase {0 1} {
        for {set word 0} {$word < 16} {incr word} {
            lappend cycles [deck::write_cycle $word [word_value $word $phase] $precharge_ns]
        }
        for {set slot 0} {$slot < 16} {incr slot} {
            lappend cycles [deck::search_cycle [word_value $slot $phase] $precharge_ns]
        }
        foreach parity {0 1} {
            for {set bit 0} {$bit < 16} {incr bit} {
                set key [expr {[word_value $parity $phase] ^ (1 << $bit)}]
                lappend cycles [deck::search_cycle $key $precharge_ns]
            }
        }
    }
    lappend cycles [deck::search_cycle 0 $precharge_ns] [deck::search_cycle 0 $precharge_ns]
    return $cycles
}

# every cell starts opposite to its first write
proc selftest::start_words {} {
    set words {}
    for {set word 0} {$word < 16} {incr word} {
        lappend words [word_value $word 1]
    }
    return $words
}

# sampled launches and the cycles that the run covers, the last one only to its capture edge
proc selftest::plan {mode} {
    variable short_searches
    variable start_ns
    set all [sequence]
    set sampled [expr {$mode eq "whole" ? 128 : 16 + $short_searches}]
    set covered [expr {$mode eq "whole" ? 130 : $sampled + 1}]
    set timed [stim::schedule [lrange $all 0 [expr {$covered - 1}]] $start_ns]
    return [list $sampled $timed]
}

proc selftest::capture_time {timed index} {
    variable capture_offset_ns
    return [expr {[dict get [lindex $timed $index] change] + $capture_offset_ns}]
}

proc selftest::stop_time {timed} {
    variable end_margin_ns
    return [expr {[dict get [lindex $timed end] change] + $end_margin_ns}]
}

proc selftest::clock_events {timed} {
    variable release_ns
    variable release_high_ns
    set events [list 0.0 0]
    foreach t $release_ns {
        lappend events $t 1 [expr {$t + $release_high_ns}] 0
    }
    foreach cycle $timed {
        lappend events [dict get $cycle change] 1 [dict get $cycle fall] 0
    }
    return $events
}

# bridge node lists, top bit first as the vectors of the wrapper expect them
proc selftest::high_first {name width {suffix ""}} {
    set nets {}
    for {set i [expr {$width - 1}]} {$i >= 0} {incr i -1} {
        lappend nets $name$i$suffix
    }
    return $nets
}

proc selftest::core_inputs {} {
    return [concat [high_first t_key 16] [high_first t_data 16] t_we [high_first t_addr 4] test_sel]
}

proc selftest::reported {} {
    return [concat pass done failed [high_first fail_addr 4]]
}

proc selftest::deck_lines {mode timed includes core} {
    variable sequencer_delay_ns
    variable enable_ns
    variable start_checks

    set title "hawcam core in test mode, the sequencer in co-simulation ($mode)"
    set lines [deck::head $title $includes]

    lappend lines "" "* clock, precharge and test enable"
    lappend lines [stim::pin clk [clock_events $timed]]
    lappend lines [stim::pin pre [stim::pre_events $timed]]
    lappend lines [stim::pin test_en [list 0.0 0 $enable_ns 1]]

    # The functional inputs hold a write of 0x0F0F to word 9 and a key of 0x33CC, so a select
    # that let them through while test_sel is high would break the sequence.
    lappend lines "" "* functional inputs held busy"
    lappend lines [stim::tie we 1]
    foreach {bus width value} {wr_addr 4 0x9 wr_data 16 0x0F0F key 16 0x33CC} {
        for {set i 0} {$i < $width} {incr i} {
            lappend lines [stim::tie $bus$i [stim::bit $value $i]]
        }
    }

    lappend lines "" "xdut [join [deck::core_ports]] $core"
    foreach net [deck::bus match 16] {
        lappend lines [spicelib::wire ${net}_load $net $deck::match_load_fF 0]
    }

    lappend lines "" "* sequencer"
    lappend lines ".model sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p"
    lappend lines ".model drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.1n t_fall=0.1n"
    lappend lines ".model sequencer d_cosim simulation=\"ivlng\" sim_args=\[\"selftest\"\] delay=${sequencer_delay_ns}n"
    set sensed [concat clk test_en [high_first match 16]]
    set sensed_logic [lmap net $sensed {string cat ${net}_logic}]
    set driven_logic [lmap net [concat [core_inputs] [reported]] {string cat ${net}_logic}]
    lappend lines "asense \[[join $sensed]\] \[[join $sensed_logic]\] sense"
    lappend lines "asequencer \[[join $sensed_logic]\] \[[join $driven_logic]\] sequencer"
    lappend lines "adrive \[[join $driven_logic]\] \[[join [lmap net [concat [core_inputs] [reported]] {string cat ${net}_out}]]\] drive"
    foreach net [core_inputs] {
        lappend lines "r$net ${net}_out $net 1k"
    }

    lappend lines "" "* cells before the first write"
    set words [start_words]
    for {set word 0} {$word < 16} {incr word} {
        set nodes {}
        for {set i 0} {$i < 16} {incr i} {
            set bit [stim::bit [lindex $words $word] $i]
            lappend nodes "v(xdut.xrow$word.xbit${i}_d)=[stim::level $bit]"
            lappend nodes "v(xdut.xrow$word.xbit${i}_db)=[stim::level [expr {1 - $bit}]]"
        }
        lappend lines ".ic [join $nodes]"
    }

    set saves [concat vdd [deck::bus match 16] test_sel_out failed_out \
        [lmap net [deck::bus fail_addr 4] {string cat ${net}_out}] $start_checks]
    if {$mode eq "whole"} {
        lappend saves pass_out done_out
    }
    # An A device makes ngspice cut trtol from 7 to 1 for the whole circuit, which nearly doubled
    # the time steps. xtrtol keeps the time-step control of the other core benches.
    set tail [deck::tail [stop_time $timed] $saves selftest.txt 500p $start_checks \
        $deck::core_options]
    set control [lsearch -exact $tail .control]
    return [concat $lines [linsert $tail [expr {$control + 1}] "set xtrtol=7"]]
}

proc selftest::flag_expect {timed sampled} {
    set bits [deck::expected_flags $timed 16 [start_words]]
    set lines [list "supply v(vdd)" "columns [join [deck::match_columns]]"]
    for {set k 0} {$k < $sampled} {incr k} {
        set label [deck::cycle_label [lindex $timed $k]]
        lappend lines "sample $label [deck::seconds [capture_time $timed [expr {$k + 1}]]] [lindex $bits $k]"
    }
    return "[join $lines \n]\n"
}

# fail_addr low bit first, then the latched failure, test_sel, done and pass
proc selftest::status_expect {timed mode} {
    variable stuck_word
    set columns [lmap net [deck::bus fail_addr 4] {string cat "v(${net}_out)"}]
    lappend columns v(failed_out) v(test_sel_out)
    if {$mode eq "fault"} {
        set bits "[string reverse [format %04b $stuck_word]]11"
    } else {
        set bits 000001
    }
    if {$mode eq "whole"} {
        lappend columns v(done_out) v(pass_out)
        append bits 11
    }
    set t [expr {[stop_time $timed] - 0.2}]
    return "supply v(vdd)\ncolumns [join $columns]\nsample status [deck::seconds $t] $bits\n"
}

# the row with one store node tied low, and the core with that row in one word
proc selftest::stuck_cells {row_netlist} {
    variable stuck_word
    variable stuck_bit
    variable stuck_ohms
    global root

    set node xbit${stuck_bit}_d
    set rows [spicelib::subckts $row_netlist]
    if {![dict exists $rows hawcam_row]} {
        error "$row_netlist holds no hawcam_row"
    }
    set row [dict get $rows hawcam_row]
    if {![regexp "\\s$node\\s" $row]} {
        error "hawcam_row in $row_netlist has no node $node"
    }
    set row_lines [split $row \n]
    set row_lines [lreplace $row_lines 0 0 [regsub {^(\.subckt\s+)hawcam_row\M} [lindex $row_lines 0] {\1hawcam_row_stuck}]]
    set row_lines [lreplace $row_lines end end "rstuck $node vss $stuck_ohms" ".ends hawcam_row_stuck"]

    set core [dict get [spicelib::subckts [file join $root build hawcam_core.spice]] hawcam_core]
    set core_lines {}
    set replaced 0
    foreach line [split $core \n] {
        if {[regexp {^\.(subckt|ends)\s+hawcam_core\M} $line]} {
            set line [regsub {hawcam_core} $line hawcam_core_stuck]
        } elseif {[regexp "^xrow$stuck_word\\s.*\\shawcam_row\\s*\$" $line]} {
            set line [regsub {hawcam_row\s*$} $line hawcam_row_stuck]
            incr replaced
        }
        lappend core_lines $line
    }
    if {$replaced != 1} {
        error "hawcam_core has $replaced instances xrow$stuck_word of hawcam_row"
    }
    return "[join $row_lines \n]\n\n[join $core_lines \n]\n"
}

proc selftest::check_log {log} {
    variable start_checks
    if {![file exists $log]} {
        error "no ngspice log $log"
    }
    set in [open $log]
    set text [read $in]
    close $in
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error\M|timestep too small|aborted|d_cosim failed|cannot open shared library|icarus shim failed|mismatched xspice|time reversal} $line]} {
            error "ngspice: $line (see $log)"
        }
    }

    # an .ic on an unknown node is dropped silently, so one low and one high start are read back
    set words [start_words]
    foreach node $start_checks {
        if {![regexp -line "^start level of [string map {. \\.} $node] (\\S+)\\s*\$" $text -> level]} {
            error "no start level of $node in $log"
        }
        regexp {xrow(\d+)\.xbit(\d+)_d$} $node -> word bit
        set expected [stim::bit [lindex $words $word] $bit]
        if {![string is double -strict $level] || ($expected && $level < 1.0) || (!$expected && $level > 0.1)} {
            error "start level of $node is $level, not [expr {$expected ? {vdd} : 0}]"
        }
    }
}

# runs meas/flags.tcl; returns the count and the sample lines
proc selftest::flags {data expect} {
    global root
    if {[catch {exec [info nameofexecutable] [file join $root meas flags.tcl] $data $expect} report]} {
        error "flags.tcl $expect: $report"
    }
    set count ""
    set lines {}
    foreach line [split $report \n] {
        if {[regexp {^wrong_flags = (\d+)$} $line -> count]} {
            continue
        }
        lappend lines $line
    }
    if {$count eq ""} {
        error "flags.tcl $expect printed no count"
    }
    return [list $count $lines]
}

proc selftest::kit_header {} {
    set models $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
    set lines [list "* tt"]
    foreach {file section} {cornerMOSlv.lib mos_tt cornerMOShv.lib mos_tt cornerRES.lib res_typ
        cornerCAP.lib cap_typ cornerHBT.lib hbt_typ cornerDIO.lib dio_tt} {
        lappend lines ".lib $models/$file $section"
    }
    lappend lines ".include $models/sg13g2_bondpad.lib" ".option seed=1" ".temp 27" ".param vdd=1.2"
    return "[join $lines \n]\n"
}

# run folder, models and row netlist
if {$mode eq "whole"} {
    if {![info exists env(PDK_ROOT)] || ![file isdirectory $env(PDK_ROOT)/ihp-sg13g2]} {
        puts stderr "run_selftest.tcl: PDK_ROOT does not hold ihp-sg13g2"
        exit 2
    }
    set folder [file join $root build selftest]
    file mkdir $folder
    set header [file join $folder header.spice]
    spicelib::write $header [selftest::kit_header]

    # The kit's start-up file loads the OSDI models. ngspice reads it from the run folder, and
    # one thread is added to it.
    set in [open $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit]
    set init [read $in]
    close $in
    spicelib::write [file join $folder .spiceinit] "$init\nset num_threads=1\n"
    set env(PDK) ihp-sg13g2
    set env(SPICE_USERINIT_DIR) $folder
    set drawn [lmap block {hawcam_row sl_driver pre_driver} {file join $root build ${block}_extracted.spice}]
} else {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)] || $env($name) eq ""} {
            puts stderr "run_selftest.tcl: $name is not set"
            exit 2
        }
    }
    set folder $env(SIGNOFF_DIR)
    set header $env(SIGNOFF_HEADER)
    set drawn [list $env(SIGNOFF_NETLIST)]
}
foreach file [concat $drawn [list $root/build/drivers_write.spice $root/build/hawcam_core.spice]] {
    if {![file exists $file]} {
        puts stderr "run_selftest.tcl: no $file (run make netlists extracted)"
        exit 2
    }
}

if {[catch {
    # sequencer
    set cells $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
    exec iverilog -g2012 -gno-specify -s selftest_cosim -o [file join $folder selftest] \
        [file join $root tb selftest_cosim.sv] [file join $root rtl hawcam_test.sv] \
        $cells/sg13g2_udp.v $cells/sg13g2_stdcell.v 2> [file join $folder iverilog.log]

    # deck
    lassign [selftest::plan $mode] sampled timed
    set includes [concat [list $header] $drawn [list $root/build/drivers_write.spice $root/build/hawcam_core.spice]]
    set core hawcam_core
    if {$mode eq "fault"} {
        set stuck [file join $folder stuck_cells.spice]
        spicelib::write $stuck [selftest::stuck_cells [lindex $drawn 0]]
        lappend includes $stuck
        set core hawcam_core_stuck
    }
    deck::write [file join $folder selftest.sp] [selftest::deck_lines $mode $timed $includes $core]
    spicelib::write [file join $folder selftest.expect] [selftest::flag_expect $timed $sampled]
    spicelib::write [file join $folder selftest_status.expect] [selftest::status_expect $timed $mode]

    # simulation
    set log [file join $folder selftest.log]
    set data [file join $folder selftest.txt]
    file delete -force $log $data
    if {[catch {exec sh -c "cd '$folder' && exec ngspice -b selftest.sp > selftest.log 2>&1"} message]} {
        error "ngspice failed: $message (see $log)"
    }
    selftest::check_log $log

    # flags and the sequencer's report
    lassign [selftest::flags $data [file join $folder selftest.expect]] wrong_flags flag_lines
    lassign [selftest::flags $data [file join $folder selftest_status.expect]] wrong_status status_lines
} message]} {
    puts stderr "run_selftest.tcl: $message"
    exit 1
}

if {![regexp {^status at \S+ ns flags 0x([0-9a-f]+) expected} [lindex $status_lines 0] -> read]} {
    puts stderr "run_selftest.tcl: unparsed status line '[lindex $status_lines 0]'"
    exit 1
}
set read [expr {"0x$read"}]
set undefined [regexp {undefined} [lindex $status_lines 0]]
set fail_addr [expr {$read & 15}]
set failed [expr {($read >> 4) & 1}]

foreach line $flag_lines {
    puts $line
}
puts "sequencer: test_sel [expr {($read >> 5) & 1}], fail latched $failed, fail_addr $fail_addr[expr {$undefined ? ", some levels undefined" : ""}]"

switch -- $mode {
    short {
        puts "flag_errors = [expr {$wrong_flags + $wrong_status}]"
    }
    fault {
        puts "fail_addr_wrong = [expr {$wrong_status > 0}]"
    }
    whole {
        if {$undefined} {
            puts stderr "run_selftest.tcl: a level of the sequencer's report is undefined"
            exit 1
        }
        puts "pass = [expr {($read >> 7) & 1}]"
        puts "done = [expr {($read >> 6) & 1}]"
        puts "fail_addr = $fail_addr"
        puts "flag_errors = $wrong_flags"
        if {$wrong_flags || $wrong_status} {
            exit 1
        }
    }
}
