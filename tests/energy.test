source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# The supply delivers a current ramping from 0 to 1 mA over 10 ns at 1 V, so ngspice reports
# i(vdd) from 0 to -1 mA. Energy over the ramp is 5 pJ.
set ramp [table ramp.txt {time i(vdd) v(vdd)} {{0 0 1} {10e-9 -1e-3 1} {20e-9 -1e-3 1}}]

proc window {name body} {
    text_file $name "groups all\ngroup all i(vdd) v(vdd)\n$body"
}

test energy-1 {ramp energy and mean power} -body {
    lassign [measure energy.tcl $ramp [window one.txt "window 0 10n 1\n"]] status output
    list $status [near [figure $output energy_pj] 5.0 1e-3] [near [figure $output power_uw] 500.0 1e-2]
} -result {0 1 1}

test energy-2 {energy is shared over the count, power is not} -body {
    lassign [measure energy.tcl $ramp [window two.txt "window 10n 20n 2\n"]] status output
    list $status [near [figure $output energy_pj] 5.0 1e-3] [near [figure $output power_uw] 1000.0 1e-2]
} -result {0 1 1}

test energy-3 {a sinking supply gives negative energy} -body {
    set sink [table sink.txt {time i(vdd) v(vdd)} {{0 1e-3 1.2} {10e-9 1e-3 1.2}}]
    lassign [measure energy.tcl $sink [window sink_window.txt "window 0 10n 1\n"]] status output
    list $status [near [figure $output energy_pj] -12.0 1e-3]
} -result {0 1}

test energy-4 {window outside the record fails} -body {
    lassign [measure energy.tcl $ramp [window outside.txt "window 0 30n 1\n"]] status output
    list $status [figure $output energy_pj] [figure $output power_uw]
} -result {1 {} {}}

test energy-5 {missing current column fails} -body {
    set spec [text_file other.txt "groups all\ngroup all i(vdda) v(vdd)\nwindow 0 10n 1\n"]
    lassign [measure energy.tcl $ramp $spec] status output
    list $status [figure $output energy_pj]
} -result {1 {}}

test energy-6 {zero count fails} -body {
    lassign [measure energy.tcl $ramp [window zero.txt "window 0 10n 0\n"]] status output
    list $status [figure $output energy_pj]
} -result {1 {}}

test energy-7 {garbled data fails} -body {
    set spec [text_file garbled_window.txt "groups all\ngroup all v(a) v(a)\nwindow 0 1n 1\n"]
    lassign [measure energy.tcl [file join $cases garbled.txt] $spec] status output
    list $status [figure $output energy_pj]
} -result {1 {}}

test energy-8 {missing window line fails} -body {
    lassign [measure energy.tcl $ramp [text_file nowindow.txt "groups all\ngroup all i(vdd) v(vdd)\n"]] status output
    list $status [figure $output energy_pj]
} -result {1 {}}

test energy-9 {two records add their energy, counts and windows, in either order} -body {
    set flat [table flat.txt {time i(vdd) v(vdd)} {{0 -2e-3 1} {10e-9 -2e-3 1}}]
    set flat_window [window flat_window.txt "window 0 10n 4\n"]
    set ramp_window [window ramp_window.txt "window 0 10n 1\n"]
    lassign [measure energy.tcl $ramp $ramp_window $flat $flat_window] status_1 output_1
    lassign [measure energy.tcl $flat $flat_window $ramp $ramp_window] status_2 output_2
    list $status_1 [near [figure $output_1 energy_pj] 5.0 1e-3] [near [figure $output_1 power_uw] 1250.0 1e-2] \
        $status_2 [near [figure $output_2 energy_pj] 5.0 1e-3] [near [figure $output_2 power_uw] 1250.0 1e-2]
} -result {0 1 1 0 1 1}

test energy-10 {an odd number of arguments fails} -body {
    lassign [measure energy.tcl $ramp [window odd.txt "window 0 10n 1\n"] $ramp] status output
    list $status [figure $output energy_pj]
} -result {2 {}}

# Four supply groups over 10 ns, each at its own voltage: the rows ramp to 1 mA at 1.0 V (5 pJ),
# the search-line drivers draw 0.25 mA at 1.2 V (3 pJ), the write drivers 0.1 mA at 1.1 V
# (1.1 pJ) and the pre-driver 0.06 mA at 1.3 V (0.78 pJ), 9.88 pJ in all. The columns are not
# in the order of the groups.
set grouped [table grouped.txt {time i(vdd_pre) v(vdd_pre) i(vdd_sl) v(vdd_sl) i(vdd_row) v(vdd_row) i(vdd_wr) v(vdd_wr)} {
    {0 -6e-5 1.3 -2.5e-4 1.2 0 1.0 -1e-4 1.1}
    {10e-9 -6e-5 1.3 -2.5e-4 1.2 -1e-3 1.0 -1e-4 1.1}
}]
set group_lines "groups row sl wr pre
group row i(vdd_row) v(vdd_row)
group sl i(vdd_sl) v(vdd_sl)
group wr i(vdd_wr) v(vdd_wr)
group pre i(vdd_pre) v(vdd_pre)
"

proc group_figures {output} {
    lmap name {row sl wr pre} {figure $output energy_${name}_pj}
}

test energy-11 {each group's energy, and the total as their sum} -body {
    lassign [measure energy.tcl $grouped [text_file groups.txt "${group_lines}window 0 10n 1\n"]] status output
    set groups [group_figures $output]
    list $status {*}[lmap value $groups expected {5.0 3.0 1.1 0.78} {near $value $expected 1e-3}] \
        [near [figure $output energy_pj] 9.88 1e-3] [near [figure $output power_uw] 988.0 1e-2] \
        [near [tcl::mathop::+ {*}$groups] [figure $output energy_pj] 3e-4]
} -result {0 1 1 1 1 1 1 1}

test energy-12 {groups add over records and share the searches of all of them} -body {
    set one [text_file groups_one.txt "${group_lines}window 0 10n 1\n"]
    set three [text_file groups_three.txt "${group_lines}window 0 10n 3\n"]
    lassign [measure energy.tcl $grouped $one $grouped $three] status output
    list $status {*}[lmap value [group_figures $output] expected {2.5 1.5 0.55 0.39} {near $value $expected 1e-3}] \
        [near [figure $output energy_pj] 4.94 1e-3] [near [figure $output power_uw] 988.0 1e-2]
} -result {0 1 1 1 1 1 1}

test energy-13 {a missing group line fails} -body {
    set spec [text_file no_pre.txt "[join [lrange [split $group_lines \n] 0 3] \n]\nwindow 0 10n 1\n"]
    lassign [measure energy.tcl $grouped $spec] status output message
    list $status [figure $output energy_pj] [string match "*no group line for pre*" $message]
} -result {1 {} 1}

test energy-14 {a group line without its supply column fails} -body {
    set spec [text_file short_group.txt [string map {"i(vdd_wr) v(vdd_wr)" "i(vdd_wr)"} "${group_lines}window 0 10n 1\n"]]
    lassign [measure energy.tcl $grouped $spec] status output
    list $status [figure $output energy_pj] [figure $output energy_row_pj]
} -result {1 {} {}}

test energy-15 {a group missing from the groups line fails} -body {
    set spec [text_file misnamed.txt [string map {"group pre" "group pe"} "${group_lines}window 0 10n 1\n"]]
    lassign [measure energy.tcl $grouped $spec] status output
    list $status [figure $output energy_pj]
} -result {1 {}}

test energy-16 {a group column missing from the record fails} -body {
    set spec [text_file wrong_column.txt [string map {i(vdd_sl) i(vdd_sl2)} "${group_lines}window 0 10n 1\n"]]
    lassign [measure energy.tcl $grouped $spec] status output
    list $status [figure $output energy_pj]
} -result {1 {}}

test energy-17 {records with other groups fail} -body {
    set four [text_file four.txt "${group_lines}window 0 10n 1\n"]
    set two [text_file two.txt "groups row sl\ngroup row i(vdd_row) v(vdd_row)\ngroup sl i(vdd_sl) v(vdd_sl)\nwindow 0 10n 1\n"]
    lassign [measure energy.tcl $grouped $four $grouped $two] status output
    list $status [figure $output energy_pj]
} -result {1 {}}

test energy-18 {a current line of one supply fails} -body {
    set spec [text_file mixed.txt "current i(vdd_row)\n${group_lines}window 0 10n 1\n"]
    lassign [measure energy.tcl $grouped $spec] status output
    list $status [figure $output energy_pj]
} -result {1 {}}

test energy-19 {the search bench's window files read, a group for each supply of the core and one for the pins} -body {
    set benches [file join $scratch benches]
    exec [info nameofexecutable] [file join $root gen bench_search.tcl] $benches
    set window [file join $benches search0.window]
    set channel [open $window]
    regexp -line {^window (\S+) (\S+) (\d+)$} [read $channel] -> t0 t1 count
    close $channel
    set names {time i(vdd_row) v(vdd_row) i(vdd_sl) v(vdd_sl) i(vdd_wr) v(vdd_wr) i(vdd_pre) v(vdd_pre)}
    set pins [list pre we {*}[lmap i {0 1 2 3} {string cat wr_addr $i}]]
    for {set i 0} {$i < 16} {incr i} {
        lappend pins wr_data$i key$i
    }
    foreach net $pins {
        lappend names i(v$net) v(${net}_src)
    }
    set rows {}
    foreach t [list 0 [expr {$t1 / 2}] [expr {$t1 + 20e-9}]] {
        lappend rows [concat $t -1e-3 1.2 -2e-4 1.2 -1e-4 1.2 -5e-5 1.2 [lrepeat [llength $pins] -1e-6 1.2]]
    }
    set data [table search0.txt $names $rows]
    lassign [measure energy.tcl $data $window] status output
    set seconds [expr {($t1 - $t0) / $count * 1e12}]
    list $status {*}[lmap value [concat [group_figures $output] [figure $output energy_pins_pj]] \
        current [list 1e-3 2e-4 1e-4 5e-5 [expr {38 * 1e-6}]] {
        near $value [expr {$current * 1.2 * $seconds}] 1e-3
    }]
} -result {0 1 1 1 1 1}


# Two pin sources in one group: a pin at 1.2 V draws a steady 0.1 mA (1.2 pJ over 10 ns) and a
# pin at 0 V draws 1 mA and costs nothing, beside a supply of 0.5 mA at 1.0 V (5 pJ).
set pinned [table pinned.txt {time i(vdd) v(vdd) i(vkey0) v(key0_src) i(vpre) v(pre_src)} {
    {0 -5e-4 1.0 -1e-3 0 -1e-4 1.2}
    {10e-9 -5e-4 1.0 -1e-3 0 -1e-4 1.2}
}]
set pin_lines "groups core pins
group core i(vdd) v(vdd)
group pins i(vkey0) v(key0_src) i(vpre) v(pre_src)
window 0 10n 1
"

test energy-20 {a group of several sources adds their power} -body {
    lassign [measure energy.tcl $pinned [text_file pins.txt $pin_lines]] status output
    list $status [near [figure $output energy_pins_pj] 1.2 1e-3] [near [figure $output energy_core_pj] 5.0 1e-3] \
        [near [figure $output energy_pj] 6.2 1e-3]
} -result {0 1 1 1}

test energy-21 {a group with an odd column count fails} -body {
    set spec [text_file odd_pins.txt [string map {"v(pre_src)" ""} $pin_lines]]
    lassign [measure energy.tcl $pinned $spec] status output
    list $status [figure $output energy_pj] [figure $output energy_pins_pj]
} -result {1 {} {}}

test energy-22 {a pin column missing from the record fails} -body {
    set spec [text_file lost_pin.txt [string map {"i(vpre)" "i(vwe)"} $pin_lines]]
    lassign [measure energy.tcl $pinned $spec] status output
    list $status [figure $output energy_pj]
} -result {1 {}}

finish
