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

# Pre falls at 2, 22 and 42 ns and rises at 10, 30 and 50 ns. Every node moves its stage delay
# after each fall and returns after each rise, with 100 ps ramps on 1.2 V. The delays differ from
# cycle to cycle, and the stuck node never moves in the third.
set stage_delays {
    evl {rise {0.30 0.25 0.17} 0.1}
    m1 {fall {0.60 0.50 0.36} 0.6}
    en3 {rise {1.50 1.30 0.93} 0.2}
    ml {fall {1.90 1.60 1.19} 0.4}
    match {rise {2.40 2.00 1.46} 0.5}
    stuck {fall {0.70 0.70} 0.3}
}

# corner points of a 1.2 V signal that starts at level and turns at each time (ns)
proc turns {level starts} {
    set points [list [list 0 $level]]
    foreach start $starts {
        set other [expr {1.2 - $level}]
        lappend points [list $start $level] [list [expr {$start + 0.1}] $other]
        set level $other
    }
    lappend points [list 60 $level]
    return $points
}

# nl at 1.2 V with a dip to each level at each time (ns), 200 ps either side
proc dips {pairs} {
    set points [list {0 1.2}]
    foreach {at level} $pairs {
        lappend points [list [expr {$at - 0.2}] 1.2] [list $at $level] [list [expr {$at + 0.2}] 1.2]
    }
    lappend points {60 1.2}
    return $points
}

proc level_at {points t} {
    lassign [lindex $points 0] t0 v0
    foreach point [lrange $points 1 end] {
        lassign $point t1 v1
        if {$t <= $t1} {
            return [expr {$t1 == $t0 ? $v1 : $v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
        lassign $point t0 v0
    }
    return $v0
}

set signals [dict create v(vdd) {{0 1.2} {60 1.2}} v(pre) [turns 1.2 {2 10 22 30 42 50}]]
dict for {node stage} $stage_delays {
    lassign $stage direction delays restore
    set starts {}
    foreach fall {2 22 42} rise {10 30 50} delay $delays {
        if {$delay ne ""} {
            lappend starts [expr {$fall + $delay}] [expr {$rise + $restore}]
        }
    }
    dict set signals v($node) [turns [expr {$direction eq "rise" ? 0.0 : 1.2}] $starts]
}

# In the window from 42.05 to 43.51 ns one nl dips deeper early and the other late. The deeper
# dips at 41 and 45 ns lie outside the window.
dict set signals v(early) [dips {41.0 0.10 42.6 0.55 43.2 0.75 45.0 0.20}]
dict set signals v(late) [dips {41.0 0.10 42.6 0.85 43.2 0.65 45.0 0.20}]

set corners {}
dict for {name points} $signals {
    lappend corners {*}[lmap point $points {lindex $point 0}]
}
set rows {}
foreach t [lsort -real -unique $corners] {
    set row [list [expr {$t * 1e-9}]]
    dict for {name points} $signals {
        lappend row [level_at $points $t]
    }
    lappend rows $row
}
set stage_data [table stages.txt [list time {*}[dict keys $signals]] $rows]

set stage_lines "stage evl v(evl) rise\nstage m1 v(m1) fall\nstage en3 v(en3) rise\nstage ml v(ml) fall\nstage match v(match) rise\n"

proc stages {name trigger body} {
    text_file $name "supply v(vdd)\ntrig v(pre) fall $trigger\ntarg v(match) rise\n$body"
}

proc stage_figures {output} {
    lmap name {evl m1 en3 ml match} {figure $output stage_${name}_ns}
}

proc each_near {values expected tolerance} {
    lmap value $values target $expected {near $value $target $tolerance}
}

test stage-1 {stages from the third falling edge of pre} -body {
    lassign [measure delay.tcl $stage_data [stages third.txt 3 $stage_lines]] status output
    list $status [each_near [stage_figures $output] {0.17 0.36 0.93 1.19 1.46} 1e-3] \
        [near [figure $output eval_to_flag_ns] 1.46 1e-3]
} -result {0 {1 1 1 1 1} 1}

test stage-2 {stages follow the trigger edge} -body {
    lassign [measure delay.tcl $stage_data [stages second.txt 2 $stage_lines]] status output
    list $status [each_near [stage_figures $output] {0.25 0.50 1.30 1.60 2.00} 1e-3]
} -result {0 {1 1 1 1 1}}

test stage-3 {the edge of a stage line counts} -body {
    set body "stage m1 v(m1) rise\nstage en3 v(en3) fall\n"
    lassign [measure delay.tcl $stage_data [stages swapped.txt 3 $body]] status output
    list $status [near [figure $output stage_m1_ns] 8.6 1e-3] [near [figure $output stage_en3_ns] 8.2 1e-3]
} -result {0 1 1}

test stage-4 {a stage without a crossing after the trigger fails} -body {
    set body "${stage_lines}stage stuck v(stuck) fall\n"
    lassign [measure delay.tcl $stage_data [stages stuck.txt 3 $body]] status output message
    list $status [figure $output eval_to_flag_ns] [figure $output stage_evl_ns] \
        [string match "*stage stuck: no fall crossing*" $message]
} -result {1 {} {} 1}

test stage-5 {a stage column that is missing fails} -body {
    lassign [measure delay.tcl $stage_data [stages no_stage.txt 3 "stage m1 v(m9) fall\n"]] status output message
    list $status [figure $output eval_to_flag_ns] [string match "*no column v(m9)*" $message]
} -result {1 {} 1}

test low-1 {deeper dip early in the window} -body {
    lassign [measure delay.tcl $stage_data [stages early.txt 3 "low nl v(early)\n"]] status output
    list $status [near [figure $output nl_min_v] 0.55 1e-3] [string match "*lowest nl at 42.6000 ns*" $output]
} -result {0 1 1}

test low-2 {deeper dip late in the window} -body {
    lassign [measure delay.tcl $stage_data [stages late.txt 3 "low nl v(late)\n"]] status output
    list $status [near [figure $output nl_min_v] 0.65 1e-3] [string match "*lowest nl at 43.2000 ns*" $output]
} -result {0 1 1}

test low-3 {a low column that is missing fails} -body {
    lassign [measure delay.tcl $stage_data [stages no_low.txt 3 "low nl v(nl)\n"]] status output message
    list $status [figure $output nl_min_v] [string match "*no column v(nl)*" $message]
} -result {1 {} 1}

test spec-1 {garbled stage and low lines fail} -body {
    set results {}
    foreach body {
        "stage m1 v(m1)\n"
        "stage m1 v(m1) falling\n"
        "stage m1 v(m1) fall 3\n"
        "stage M-1 v(m1) fall\n"
        "stage m1 v(m1) fall\nstage m1 v(ml) fall\n"
        "stage\n"
        "low nl\n"
        "low nl v(early) v(late)\n"
        "low nl v(early)\nlow nl v(late)\n"
        "lowest nl v(early)\n"
    } {
        lassign [measure delay.tcl $stage_data [stages garbled_line.txt 3 [subst -nocommands -novariables $body]]] \
            status output
        lappend results [list $status [figure $output eval_to_flag_ns]]
    }
    lsort -unique $results
} -result {{1 {}}}

finish
