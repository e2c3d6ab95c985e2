source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# pre rises at 10 and 30 ns and falls at 2, 22 and 42 ns, the flag rises 0.9 ns after the second
# fall and falls at 30.5 ns, all with 100 ps edges on 1.2 V
proc edges {level_at times} {
    set rows {}
    foreach t $times {
        lappend rows [list $t [{*}$level_at $t]]
    }
    return $rows
}
proc pre_level {t} {
    foreach start {2e-9 22e-9 42e-9} {
        set rise [expr {$start - 12e-9}]
        if {$t >= $rise && $t < $rise + 0.1e-9} {
            return [expr {1.2 * ($t - $rise) / 0.1e-9}]
        }
        if {$t >= $rise + 0.1e-9 && $t < $start} {
            return 1.2
        }
        if {$t >= $start && $t < $start + 0.1e-9} {
            return [expr {1.2 * (1 - ($t - $start) / 0.1e-9)}]
        }
    }
    return 0.0
}
proc flag_level {t} {
    set rise 22.9e-9
    set fall 30.5e-9
    if {$t < $rise} {
        return 0.0
    }
    if {$t < $rise + 0.1e-9} {
        return [expr {1.2 * ($t - $rise) / 0.1e-9}]
    }
    if {$t < $fall} {
        return 1.2
    }
    if {$t < $fall + 0.1e-9} {
        return [expr {1.2 * (1 - ($t - $fall) / 0.1e-9)}]
    }
    return 0.0
}

set times {}
for {set step 0} {$step <= 5000} {incr step} {
    lappend times [expr {$step * 10e-12}]
}
set rows {}
foreach t $times {
    lappend rows [list $t 1.2 [pre_level $t] [flag_level $t]]
}
set data [table delay.txt {time v(vdd) v(pre) v(match)} $rows]

proc spec {name trig targ} {
    text_file $name "supply v(vdd)\ntrig $trig\ntarg $targ\n"
}

test delay-1 {second falling edge of pre to the rising flag} -body {
    lassign [measure delay.tcl $data [spec second.txt "v(pre) fall 2" "v(match) rise"]] status output
    list $status [near [figure $output eval_to_flag_ns] 0.9 1e-3]
} -result {0 1}

test delay-2 {target edge is taken after the trigger} -body {
    lassign [measure delay.tcl $data [spec falling.txt "v(pre) fall 2" "v(match) fall"]] status output
    list $status [near [figure $output eval_to_flag_ns] 8.5 1e-3]
} -result {0 1}

test delay-3 {the trigger edge counts} -body {
    lassign [measure delay.tcl $data [spec rising.txt "v(pre) rise 2" "v(match) fall"]] status output
    list $status [near [figure $output eval_to_flag_ns] 0.5 1e-3]
} -result {0 1}

test delay-4 {no target after the trigger fails} -body {
    lassign [measure delay.tcl $data [spec late.txt "v(pre) fall 3" "v(match) rise"]] status output message
    list $status [figure $output eval_to_flag_ns] [string match "*no rise crossing*" $message]
} -result {1 {} 1}

test delay-5 {a trigger edge beyond the record fails} -body {
    lassign [measure delay.tcl $data [spec fourth.txt "v(pre) fall 4" "v(match) rise"]] status output
    list $status [figure $output eval_to_flag_ns]
} -result {1 {}}

test delay-6 {a wrong edge word fails} -body {
    lassign [measure delay.tcl $data [spec word.txt "v(pre) falling 2" "v(match) rise"]] status output
    list $status [figure $output eval_to_flag_ns]
} -result {1 {}}

test delay-7 {missing column fails} -body {
    lassign [measure delay.tcl $data [spec column.txt "v(pre) fall 2" "v(flag) rise"]] status output
    list $status [figure $output eval_to_flag_ns]
} -result {1 {}}

test delay-8 {garbled data fails} -body {
    set garbled [text_file garbled_spec.txt "supply v(a)\ntrig v(a) rise 1\ntarg v(a) fall\n"]
    lassign [measure delay.tcl [file join $cases garbled.txt] $garbled] status output
    list $status [figure $output eval_to_flag_ns]
} -result {1 {}}

test delay-9 {missing data file fails} -body {
    lindex [measure delay.tcl [file join $scratch absent.txt] [spec any.txt "v(pre) fall 1" "v(match) rise"]] 0
} -result 1

finish
