source [file join [file dirname [file normalize [info script]]] helpers.tcl]

proc merged {name text} {
    set in [text_file $name.in $text]
    set out [file join $::scratch $name.out]
    set status [catch {exec [info nameofexecutable] [file join $::root gen merge_fingers.tcl] $in $out 2>@1} message]
    if {$status} {
        return [list 1 $message]
    }
    set channel [open $out]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    return [list 0 $lines]
}

proc param {line name} {
    regexp " $name=(\\S+)" $line -> value
    return $value
}

# two fingers share the nl drain, written with drain and source in both orders
set pair {.subckt row nl db mid vss
X1 nl db mid vss sg13_lv_nmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
Cw1 nl mid 1.5e-16
X2 mid db nl vss sg13_lv_nmos ad=0.2p pd=1.9u as=95f ps=0.88u w=0.5u l=0.13u pre_layout=0
.ends
}

test merge-1 {two fingers become one device of two} -body {
    lassign [merged pair $pair] status lines
    set devices [lsearch -all -inline -regexp $lines {^X}]
    set device [lindex $devices 0]
    list $status [llength $devices] [param $device ng] [param $device w]
} -result {0 1 2 1e-06}

test merge-2 {junction areas add on each side of the channel} -body {
    lassign [merged pair $pair] status lines
    set device [lindex [lsearch -all -inline -regexp $lines {^X}] 0]
    # mid is written first, so ad is mid's side: 0.17p + 0.2p, and as is nl's: 95f + 95f
    list [lrange [regexp -all -inline {\S+} $device] 1 3] \
        [near [param $device ad] 3.7e-13 1e-18] [near [param $device as] 1.9e-13 1e-18] \
        [near [param $device pd] 3.58e-6 1e-12] [near [param $device ps] 1.76e-6 1e-12]
} -result {{mid db nl} 1 1 1 1}

test merge-3 {other gates and lengths stay apart, other lines stay in place} -body {
    lassign [merged apart {.subckt row a b c d vss
X1 a b c vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=0.13u
X2 a d c vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=0.13u
Cw1 a c 1e-15
X3 c b a vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=0.5u
.ends
}] status lines
    list $status [llength [lsearch -all -regexp $lines {^X}]] [lindex $lines 3]
} -result {0 3 {Cw1 a c 1e-15}}

test merge-4 {an unparsed parameter fails} -body {
    lindex [merged garbled {X1 a b c vss sg13_lv_nmos w=1u l=0.13u ad=1p as=1p pd=1u ps=1u broken
}] 0
} -result 1

test merge-5 {a device without its width fails} -body {
    lindex [merged no_width {X1 a b c vss sg13_lv_nmos l=0.13u ad=1p as=1p pd=1u ps=1u
}] 0
} -result 1

test merge-6 {a netlist without devices fails} -body {
    lindex [merged empty ".subckt row a b\n.ends\n"] 0
} -result 1

test merge-7 {a missing netlist fails} -body {
    set status [catch {exec [info nameofexecutable] [file join $root gen merge_fingers.tcl] \
        [file join $scratch absent.spice] [file join $scratch absent.out]}]
} -result 1

finish
