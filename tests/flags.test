source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# word 0 high from 5 ns, word 2 high from 15 ns, word 1 low, word 3 parked
proc four_flags {supply {parked 0}} {
    set rows {}
    foreach t {0 4.9 5 14.9 15 20} {
        set word0 [expr {$t >= 5 ? $supply : 0}]
        set word2 [expr {$t >= 15 ? $supply : 0}]
        lappend rows [list [expr {$t * 1e-9}] $supply $word0 0 $word2 $parked]
    }
    table flags_${supply}_$parked.txt {time v(vdd) v(m0) v(m1) v(m2) v(m3)} $rows
}

proc expect {name samples} {
    text_file $name "# four words\nsupply v(vdd)\ncolumns v(m0) v(m1) v(m2) v(m3)\n$samples"
}

test flags-1 {right flags, hex with word 0 as the low bit} -body {
    set data [four_flags 1.2]
    set spec [expect right.txt "sample early 2n 0000\nsample case8 18.5n 1010\n"]
    lassign [measure flags.tcl $data $spec] status output
    list $status [lindex [split $output \n] 0] [lindex [split $output \n] 1] [figure $output wrong_flags]
} -result {0 {early at 2 ns flags 0x0 expected 0x0} {case8 at 18.5 ns flags 0x5 expected 0x5} 0}

test flags-2 {a middle level is wrong whatever is expected} -body {
    set data [four_flags 1.2 0.6]
    set spec [expect middle.txt "sample low 18.5n 1010\nsample high 18.5n 1011\n"]
    lassign [measure flags.tcl $data $spec] status output
    list $status [figure $output wrong_flags] [regexp {undefined 0x8} $output]
} -result {0 2 1}

test flags-3 {each wrong flag counts once} -body {
    set data [four_flags 1.2]
    set spec [expect wrong.txt "sample swapped 18.5n 0101\n"]
    lassign [measure flags.tcl $data $spec] status output
    list $status [figure $output wrong_flags]
} -result {0 4}

test flags-4 {thresholds follow the supply column} -body {
    set rows {}
    foreach t {0 10} {
        lappend rows [list [expr {$t * 1e-9}] 1.32 0.9]
    }
    set data [table supply.txt {time v(vdd) v(m0)} $rows]
    set spec [text_file one.txt "supply v(vdd)\ncolumns v(m0)\nsample late 5n 1\n"]
    lassign [measure flags.tcl $data $spec] status output
    list $status [figure $output wrong_flags]
} -result {0 1}

test flags-5 {word 15 is the top bit} -body {
    set names {time v(vdd)}
    set row {0 1.2}
    set columns {}
    for {set word 0} {$word < 16} {incr word} {
        lappend names v(m$word)
        lappend row [expr {$word == 15 ? 1.2 : 0}]
        lappend columns v(m$word)
    }
    set data [table sixteen.txt $names [list $row [lreplace $row 0 0 1e-8]]]
    set spec [text_file sixteen_expect.txt "supply v(vdd)\ncolumns $columns\nsample top 5n 0000000000000001\n"]
    lassign [measure flags.tcl $data $spec] status output
    list $status [lindex [split $output \n] 0]
} -result {0 {top at 5 ns flags 0x8000 expected 0x8000}}

test flags-6 {only the figure line holds an equals sign} -body {
    set data [four_flags 1.2]
    set data [four_flags 1.2 0.6]
    set spec [expect signs.txt "sample a 2n 0000\nsample b 18.5n 1011\n"]
    lassign [measure flags.tcl $data $spec] status output
    llength [regexp -all -inline -line {^.*=.*$} $output]
} -result 1

test flags-7 {missing column fails} -body {
    set data [four_flags 1.2]
    set spec [text_file absent.txt "supply v(vdd)\ncolumns v(m0) v(m9)\nsample a 2n 00\n"]
    lassign [measure flags.tcl $data $spec] status output
    list $status [figure $output wrong_flags]
} -result {1 {}}

test flags-8 {bits that do not fit the columns fail} -body {
    set data [four_flags 1.2]
    lassign [measure flags.tcl $data [expect short.txt "sample a 2n 010\n"]] status output
    list $status [figure $output wrong_flags]
} -result {1 {}}

test flags-9 {garbled expect file fails} -body {
    set data [four_flags 1.2]
    lassign [measure flags.tcl $data [file join $cases garbled_expect.txt]] status output message
    list $status [figure $output wrong_flags] [string match *unknown* $message]
} -result {1 {} 1}

test flags-10 {sample outside the record fails} -body {
    set data [four_flags 1.2]
    lassign [measure flags.tcl $data [expect outside.txt "sample a 25n 0000\n"]] status output
    list $status [figure $output wrong_flags]
} -result {1 {}}

test flags-11 {garbled data fails} -body {
    set spec [text_file garbled_columns.txt "supply time\ncolumns v(a)\nsample a 0.5n 0\n"]
    lassign [measure flags.tcl [file join $cases garbled.txt] $spec] status output
    list $status [figure $output wrong_flags]
} -result {1 {}}

test flags-12 {missing data file fails} -body {
    lassign [measure flags.tcl [file join $scratch absent.txt] [expect any.txt "sample a 2n 0000\n"]] status
    set status
} -result 1

finish
