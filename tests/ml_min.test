source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set names {time v(vdd) v(ml) v(nl) v(en3)}

# ml falls linearly from 1.2 V at 0 to 0 at 10 ns; nl falls the same way and en3 rises from 0 at
# 2 ns to 1.2 V at 6 ns, so it crosses half supply at 4 ns, where nl is 0.72 V
set ramp [table ramp.txt $names {{0 1.2 1.2 1.2 0} {2e-9 1.2 0.96 0.96 0} {6e-9 1.2 0.48 0.48 1.2} {10e-9 1.2 0 0 1.2}}]

# two ml dips: to 0.95 V at 3 ns and to 0.92 V at 13 ns, else 1.2 V; en3 rises through half
# supply at 3 ns and at 13 ns, with nl at 0.30 V then and at 0.10 V at 13 ns
set dips [table dips.txt $names {
    {0 1.2 1.2 1.2 0} {2e-9 1.2 1.2 1.2 0} {3e-9 1.2 0.95 0.30 0.6} {4e-9 1.2 1.2 0 1.2}
    {10e-9 1.2 1.2 1.2 0} {12e-9 1.2 1.2 1.2 0} {13e-9 1.2 0.92 0.10 0.6} {14e-9 1.2 1.2 0 1.2}
    {20e-9 1.2 1.2 1.2 0}
}]

# en3 starts high, falls through half supply at 2 ns and rises through it again at 6 ns
set dip_then_rise [table dip_then_rise.txt $names {
    {0 1.2 1.2 1.2 1.2} {2e-9 1.2 1.2 1.0 0.6} {3e-9 1.2 1.2 0.8 0} {5e-9 1.2 1.2 0.4 0}
    {6e-9 1.2 1.2 0.2 0.6} {7e-9 1.2 1.2 0 1.2} {10e-9 1.2 1.2 0 1.2}
}]

# the same ramp at a 1.0 V supply: en3 crosses 0.5 V at 3.667 ns, where nl is 0.76 V
set low_supply [table low_supply.txt $names {{0 1.0 1.2 1.2 0} {2e-9 1.0 0.96 0.96 0} {6e-9 1.0 0.48 0.48 1.2} {10e-9 1.0 0 0 1.2}}]

# ml holds 1.2 V until 6 ns and dips to 0.5 V at 8 ns, after en3 has risen at 2 ns
set late_dip [table late_dip.txt $names {{0 1.2 1.2 1.2 0} {1e-9 1.2 1.2 1.2 0} {3e-9 1.2 1.2 0 1.2} {6e-9 1.2 1.2 0 1.2} {8e-9 1.2 0.5 0 1.2} {10e-9 1.2 1.2 0 1.2}}]

proc windows {name body} {
    text_file $name "column v(ml)\nsupply v(vdd)\nrace v(nl) v(en3)\n$body"
}

test ml-1 {window ends are interpolated} -body {
    lassign [measure ml_min.tcl $ramp [windows ramp_window.txt "window mid 2n 4n race\n"]] status output
    list $status [near [figure $output ml_min_v] 0.72 1e-4]
} -result {0 1}

test ml-2 {lowest window last} -body {
    lassign [measure ml_min.tcl $dips [windows last.txt "window bit3 1n 5n race\nwindow bit13 11n 15n\n"]] status output
    list $status [near [figure $output ml_min_v] 0.92 1e-4] [string match "*window bit13 at 13.000 ns*" $output]
} -result {0 1 1}

test ml-3 {lowest window first} -body {
    lassign [measure ml_min.tcl $dips [windows first.txt "window bit13 11n 15n\nwindow bit3 1n 5n race\n"]] status output
    list $status [near [figure $output ml_min_v] 0.92 1e-4] [string match "*ml in window bit13*" $output]
} -result {0 1 1}

test ml-4 {a window misses a dip outside it} -body {
    lassign [measure ml_min.tcl $late_dip [windows narrow.txt "window early 0 5n race\n"]] status output
    list $status [near [figure $output ml_min_v] 1.2 1e-4]
} -result {0 1}

test ml-5 {window outside the record fails} -body {
    lassign [measure ml_min.tcl $dips [windows outside.txt "window late 18n 25n race\n"]] status output message
    list $status [figure $output ml_min_v] [string match *outside* $message]
} -result {1 {} 1}

test ml-6 {missing column fails} -body {
    set spec [text_file other.txt "column v(sl)\nsupply v(vdd)\nrace v(nl) v(en3)\nwindow a 1n 5n race\n"]
    lassign [measure ml_min.tcl $dips $spec] status output
    list $status [figure $output ml_min_v]
} -result {1 {}}

test ml-7 {garbled data fails} -body {
    set spec [text_file garbled_window.txt "column v(a)\nsupply v(a)\nrace v(a) v(a)\nwindow a 0 1n race\n"]
    lassign [measure ml_min.tcl [file join $cases garbled.txt] $spec] status output
    list $status [figure $output ml_min_v]
} -result {1 {}}

test ml-8 {window with a missing time fails} -body {
    lassign [measure ml_min.tcl $dips [windows half.txt "window a 1n\n"]] status output
    list $status [figure $output ml_min_v]
} -result {1 {}}

test ml-9 {missing data file fails} -body {
    lindex [measure ml_min.tcl [file join $scratch absent.txt] [windows any.txt "window a 1n 2n race\n"]] 0
} -result 1

test race-1 {nl where en3 crosses half supply} -body {
    lassign [measure ml_min.tcl $ramp [windows race.txt "window a 1n 9n race\n"]] status output
    list $status [near [figure $output nl_at_en3_v] 0.72 1e-3]
} -result {0 1}

test race-2 {highest nl in the second window} -body {
    lassign [measure ml_min.tcl $dips [windows order_a.txt "window low 11n 15n race\nwindow high 1n 5n race\n"]] status output
    list $status [near [figure $output nl_at_en3_v] 0.30 1e-3] [string match "*nl at en3 in window high*" $output]
} -result {0 1 1}

test race-3 {highest nl in the first window} -body {
    lassign [measure ml_min.tcl $dips [windows order_b.txt "window high 1n 5n race\nwindow low 11n 15n race\n"]] status output
    list $status [near [figure $output nl_at_en3_v] 0.30 1e-3] [string match "*nl at en3 in window high*" $output]
} -result {0 1 1}

test race-4 {a falling en3 is not the timer edge} -body {
    lassign [measure ml_min.tcl $dip_then_rise [windows edge.txt "window a 1n 9n race\n"]] status output
    list $status [near [figure $output nl_at_en3_v] 0.20 1e-3]
} -result {0 1}

test race-5 {half supply follows the supply column} -body {
    lassign [measure ml_min.tcl $low_supply [windows supply.txt "window a 1n 9n race\n"]] status output
    list $status [near [figure $output nl_at_en3_v] 0.7600 1e-3]
} -result {0 1}

test race-6 {only race windows count} -body {
    lassign [measure ml_min.tcl $dips [windows kinds.txt "window skipped 1n 5n\nwindow counted 11n 15n race\n"]] status output
    list $status [near [figure $output nl_at_en3_v] 0.10 1e-3]
} -result {0 1}

test race-7 {a race window without an en3 rise fails} -body {
    lassign [measure ml_min.tcl $dips [windows no_rise.txt "window quiet 5n 10n race\n"]] status output message
    list $status [figure $output nl_at_en3_v] [string match "*does not rise*" $message]
} -result {1 {} 1}

test race-8 {no race window fails} -body {
    lassign [measure ml_min.tcl $dips [windows no_race.txt "window a 1n 5n\n"]] status output
    list $status [figure $output ml_min_v]
} -result {1 {}}

test race-9 {no race line fails} -body {
    set spec [text_file no_columns.txt "column v(ml)\nsupply v(vdd)\nwindow a 1n 5n race\n"]
    lassign [measure ml_min.tcl $dips $spec] status output
    list $status [figure $output nl_at_en3_v]
} -result {1 {}}

test race-10 {an unknown window kind fails} -body {
    lassign [measure ml_min.tcl $dips [windows kind.txt "window a 1n 5n hazard\n"]] status output
    list $status [figure $output nl_at_en3_v]
} -result {1 {}}

finish
