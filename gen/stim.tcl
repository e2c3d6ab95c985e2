# cycle schedule and pin waveforms for the bench decks
#
# A cycle starts when pre rises. Inputs change 1 ns later (0.7 ns in a cycle marked early),
# pre falls after the precharge time and evaluate lasts 5 ns. A write cycle holds every search
# line low; a search cycle holds the bitlines precharged and every word line low.

namespace eval stim {
    variable edge_ns 0.1
    variable hold_ns 1.0
    variable early_hold_ns 0.7
    variable eval_ns 5.0
}

# cycles: list of dicts with op (write, search), addr, data, key, and optional early, precharge_ns
# returns the cycles with their times: rise (pre rises), change (inputs), fall (pre falls), end
proc stim::schedule {cycles {start_ns 0.0}} {
    variable hold_ns
    variable early_hold_ns
    variable eval_ns
    set t $start_ns
    set timed {}
    foreach cycle $cycles {
        set precharge [dict get $cycle precharge_ns]
        set hold [expr {[dict exists $cycle early] && [dict get $cycle early] ? $early_hold_ns : $hold_ns}]
        if {$precharge - $hold < 2.0 - 1e-9} {
            error "precharge of $precharge ns leaves less than 2 ns of setup"
        }
        dict set cycle rise $t
        dict set cycle change [expr {$t + $hold}]
        dict set cycle fall [expr {$t + $precharge}]
        dict set cycle end [expr {$t + $precharge + $eval_ns}]
        set t [dict get $cycle end]
        lappend timed $cycle
    }
    return $timed
}

# pre pin: high from 0, low in every evaluate phase, high again at the end
proc stim::pre_events {timed} {
    set events [list 0.0 1]
    foreach cycle $timed {
        lappend events [dict get $cycle fall] 0 [dict get $cycle end] 1
    }
    return $events
}

# events of a level that changes at each cycle's input change; the lambda maps a cycle (and args)
# to 0 or 1
proc stim::input_events {timed lambda args} {
    set events [list 0.0 0]
    foreach cycle $timed {
        lappend events [dict get $cycle change] [apply $lambda $cycle {*}$args]
    }
    return $events
}

# events of a level that leaves its idle value only in the evaluate phase of cycles that the
# lambda accepts
proc stim::evaluate_events {timed idle lambda args} {
    set events [list 0.0 $idle]
    foreach cycle $timed {
        if {[apply $lambda $cycle {*}$args]} {
            lappend events [dict get $cycle fall] [expr {1 - $idle}] [dict get $cycle end] $idle
        }
    }
    return $events
}

proc stim::bit {word index} {
    return [expr {($word >> $index) & 1}]
}

# pwl text of a list of time (ns) and 0/1 pairs, levels in units of {vdd}
proc stim::pwl {events} {
    variable edge_ns
    set points {}
    set level -1
    foreach {t value} $events {
        if {$level < 0} {
            lappend points "0 [level $value]"
        } elseif {$value != $level} {
            lappend points "[format %.4f $t]n [level $level]" "[format %.4f [expr {$t + $edge_ns}]]n [level $value]"
        }
        set level $value
    }
    return "pwl([join $points { }])"
}

proc stim::level {value} {
    return [expr {$value ? "{vdd}" : "0"}]
}

# a pin driven through a source resistance
proc stim::pin {net events {ohms 1k}} {
    return "v$net ${net}_src 0 [pwl $events]\nr$net ${net}_src $net $ohms"
}

# a pin tied to a level through a resistance
proc stim::tie {net value {ohms 1k}} {
    return "v$net ${net}_src 0 [level $value]\nr$net ${net}_src $net $ohms"
}
