source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# Records on 1.2 V with 100 ps edges, every 10 ps from 0 to 30 ns. pre falls (half supply) at 5.05,
# 15.05 and 25.05 ns. match0 rises 0.8 ns after the first, glitches low 0.3 ns and back 0.8 ns
# after the second and falls 0.3 ns after the third; match1 starts high, falls 0.3 ns after the
# first and rises 0.8 ns after the third.
set transistor_delays {0.8 0.3 0.8 0.3 0.3 0.8}

# level at t of a signal that starts at start and steps at each crossing time (ns)
proc level {start steps t} {
    set value $start
    foreach {crossing new} $steps {
        if {$t >= $crossing + 0.05} {
            set value $new
        } elseif {$t > $crossing - 0.05} {
            set value [expr {$value + ($new - $value) * ($t - $crossing + 0.05) / 0.1}]
            break
        } else {
            break
        }
    }
    return [expr {1.2 * $value}]
}

# delays in the order match0 rise 1, fall 2, rise 2, fall 3, match1 fall 1, rise 3 (ns), with "-"
# for the glitch delays to leave the glitch out. Options: shift (ns, the whole record later),
# pre (the falls of pre), extra (more match1 crossings and levels), names (the match columns).
proc record {name delays args} {
    set options [dict merge {shift 0.0 pre {5.05 15.05 25.05} extra {} names {v(match0) v(match1)}} $args]
    set shift [dict get $options shift]
    lassign $delays rise_1 fall_2 rise_2 fall_3 fall_1 rise_3
    set pre {}
    foreach fall [dict get $options pre] {
        lappend pre [expr {$fall + $shift}] 0 [expr {$fall + $shift + 5.0}] 1
    }
    lassign [lmap t {5.05 15.05 25.05} {expr {$t + $shift}}] t1 t2 t3
    set match0 [list [expr {$t1 + $rise_1}] 1]
    if {$fall_2 ne "-"} {
        lappend match0 [expr {$t2 + $fall_2}] 0 [expr {$t2 + $rise_2}] 1
    }
    lappend match0 [expr {$t3 + $fall_3}] 0
    set match1 {}
    foreach {t value} [concat [list [expr {$t1 + $fall_1}] 0 [expr {$t3 + $rise_3}] 1] [dict get $options extra]] {
        lappend match1 [list $t $value]
    }
    set match1 [concat {*}[lsort -real -index 0 $match1]]
    set rows {}
    for {set step 0} {$step <= 3000} {incr step} {
        set t [expr {$step * 0.01}]
        lappend rows [list [expr {$t * 1e-9}] 1.2 [level 1 $pre $t] [level 0 $match0 $t] [level 1 $match1 $t]]
    }
    return [table $name [concat time v(vdd) v(pre) [dict get $options names]] $rows]
}

proc spec {name {columns "v(match0) v(match1)"} {from 2n}} {
    text_file $name "supply v(vdd)\ntrigger v(pre) fall\ncolumns $columns\nfrom $from\n"
}

set transistors [record transistors.txt $transistor_delays]
set plain [spec plain.txt]

test model_error-1 {a model with the transistors' delays has no error} -body {
    lassign [measure model_error.tcl $transistors [record same.txt $transistor_delays] $plain] status output
    list $status [near [figure $output delay_error_pct] 0.0 1e-3]
} -result {0 1}

test model_error-2 {one edge 0.9 ns against 0.8 ns is 12.5 % of the transistors' delay} -body {
    set model [record slow.txt {0.9 0.3 0.8 0.3 0.3 0.8}]
    lassign [measure model_error.tcl $transistors $model $plain] status output
    list $status [near [figure $output delay_error_pct] 12.5 0.05]
} -result {0 1}

test model_error-3 {a model at half the delays is 50 % off} -body {
    set model [record half.txt [lmap d $transistor_delays {expr {$d / 2.0}}]]
    lassign [measure model_error.tcl $transistors $model $plain] status output
    list $status [near [figure $output delay_error_pct] 50.0 0.2]
} -result {0 1}

test model_error-4 {the worst of 5 % and 20 % is taken in either order} -body {
    set first [record worst_late.txt {0.8 0.315 0.8 0.3 0.3 0.96}]
    set second [record worst_early.txt {0.8 0.36 0.8 0.3 0.3 0.84}]
    lassign [measure model_error.tcl $transistors $first $plain] status_1 output_1
    lassign [measure model_error.tcl $transistors $second $plain] status_2 output_2
    list $status_1 [near [figure $output_1 delay_error_pct] 20.0 0.1] \
        $status_2 [near [figure $output_2 delay_error_pct] 20.0 0.1]
} -result {0 1 0 1}

test model_error-5 {a fall edge counts as much as a rise edge} -body {
    set model [record fall.txt {0.8 0.3 0.8 0.3 0.15 0.8}]
    lassign [measure model_error.tcl $transistors $model $plain] status output
    list $status [near [figure $output delay_error_pct] 50.0 0.3]
} -result {0 1}

test model_error-6 {delays are taken from each record's own evaluate edges} -body {
    set model [record shifted.txt $transistor_delays shift 0.5]
    lassign [measure model_error.tcl $transistors $model $plain] status output
    list $status [near [figure $output delay_error_pct] 0.0 1e-3]
} -result {0 1}

test model_error-7 {a glitch missing from the model fails} -body {
    set model [record no_glitch.txt {0.8 - - 0.3 0.3 0.8}]
    lassign [measure model_error.tcl $transistors $model $plain] status output message
    list $status [figure $output delay_error_pct] [string match "*match0) fall after evaluate edge 2 where*" $message]
} -result {1 {} 1}

test model_error-8 {an edge the transistors lack fails} -body {
    set model [record late_edge.txt $transistor_delays extra {26.5 0 27.5 1}]
    lassign [measure model_error.tcl $transistors $model $plain] status output message
    list $status [figure $output delay_error_pct] [string match "*which the transistors do not*" $message]
} -result {1 {} 1}

test model_error-9 {a fall where the transistors rise fails} -body {
    set model [record swapped.txt $transistor_delays names {v(match1) v(match0)}]
    lassign [measure model_error.tcl $transistors $model $plain] status output message
    list $status [figure $output delay_error_pct] [string match "*rise after evaluate edge 1 where the model has*fall*" $message]
} -result {1 {} 1}

test model_error-10 {a flag edge in the precharge phase fails} -body {
    set early [record early.txt $transistor_delays extra {3.0 0 3.5 1}]
    lassign [measure model_error.tcl $early $transistors $plain] status output message
    list $status [figure $output delay_error_pct] [string match "*before the first evaluate edge*" $message]
} -result {1 {} 1}

test model_error-11 {records with different evaluate edges fail} -body {
    set model [record two_falls.txt $transistor_delays pre {5.05 15.05}]
    lassign [measure model_error.tcl $transistors $model $plain] status output
    list $status [figure $output delay_error_pct]
} -result {1 {}}

test model_error-12 {no flag edge to compare fails} -body {
    set late [spec late.txt "v(match0) v(match1)" 29n]
    lassign [measure model_error.tcl $transistors $transistors $late] status output
    list $status [figure $output delay_error_pct]
} -result {1 {}}

test model_error-13 {garbled model record fails} -body {
    lassign [measure model_error.tcl $transistors [file join $cases garbled.txt] $plain] status output
    list $status [figure $output delay_error_pct]
} -result {1 {}}

test model_error-14 {missing column fails} -body {
    lassign [measure model_error.tcl $transistors $transistors [spec column.txt "v(match0) v(match2)"]] status output
    list $status [figure $output delay_error_pct]
} -result {1 {}}

test model_error-15 {missing from line fails} -body {
    set spec [text_file nofrom.txt "supply v(vdd)\ntrigger v(pre) fall\ncolumns v(match0)\n"]
    lassign [measure model_error.tcl $transistors $transistors $spec] status output
    list $status [figure $output delay_error_pct]
} -result {1 {}}

test model_error-16 {missing model record fails} -body {
    lindex [measure model_error.tcl $transistors [file join $scratch absent.txt] $plain] 0
} -result 1

finish
