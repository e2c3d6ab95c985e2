source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# ml falls linearly from 1.2 V at 0 to 0 at 10 ns
set ramp [table ramp.txt {time v(ml)} {{0 1.2} {10e-9 0}}]

# two dips: to 0.95 V at 3 ns and to 0.92 V at 13 ns, else 1.2 V
set dips [table dips.txt {time v(ml)} {
    {0 1.2} {2e-9 1.2} {3e-9 0.95} {4e-9 1.2} {12e-9 1.2} {13e-9 0.92} {14e-9 1.2} {20e-9 1.2}
}]

proc windows {name body} {
    text_file $name "column v(ml)\n$body"
}

test ml-1 {window ends are interpolated} -body {
    lassign [measure ml_min.tcl $ramp [windows ramp_window.txt "window mid 2n 4n\n"]] status output
    list $status [near [figure $output ml_min_v] 0.72 1e-4]
} -result {0 1}

test ml-2 {lowest window last} -body {
    lassign [measure ml_min.tcl $dips [windows last.txt "window bit3 1n 5n\nwindow bit13 11n 15n\n"]] status output
    list $status [near [figure $output ml_min_v] 0.92 1e-4] [string match "*window bit13 at 13.000 ns*" $output]
} -result {0 1 1}

test ml-3 {lowest window first} -body {
    lassign [measure ml_min.tcl $dips [windows first.txt "window bit13 11n 15n\nwindow bit3 1n 5n\n"]] status output
    list $status [near [figure $output ml_min_v] 0.92 1e-4] [string match "*window bit13*" $output]
} -result {0 1 1}

test ml-4 {a window misses a dip outside it} -body {
    lassign [measure ml_min.tcl $dips [windows narrow.txt "window early 0 2.5n\n"]] status output
    list $status [near [figure $output ml_min_v] 1.075 1e-4]
} -result {0 1}

test ml-5 {window outside the record fails} -body {
    lassign [measure ml_min.tcl $dips [windows outside.txt "window late 18n 25n\n"]] status output message
    list $status [figure $output ml_min_v] [string match *outside* $message]
} -result {1 {} 1}

test ml-6 {missing column fails} -body {
    set spec [text_file other.txt "column v(nl)\nwindow a 1n 5n\n"]
    lassign [measure ml_min.tcl $dips $spec] status output
    list $status [figure $output ml_min_v]
} -result {1 {}}

test ml-7 {garbled data fails} -body {
    set spec [text_file garbled_window.txt "column v(a)\nwindow a 0 1n\n"]
    lassign [measure ml_min.tcl [file join $cases garbled.txt] $spec] status output
    list $status [figure $output ml_min_v]
} -result {1 {}}

test ml-8 {window with a missing time fails} -body {
    lassign [measure ml_min.tcl $dips [windows half.txt "window a 1n\n"]] status output
    list $status [figure $output ml_min_v]
} -result {1 {}}

test ml-9 {missing data file fails} -body {
    lindex [measure ml_min.tcl [file join $scratch absent.txt] [windows any.txt "window a 1n 2n\n"]] 0
} -result 1

finish
