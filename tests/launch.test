source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root gen launch.tcl]

# A stand-in ngspice on the path: the deck text says what it does. It marks itself running while
# it sleeps, and logs how many decks run beside it.
set bin [file join $scratch bin]
file mkdir $bin
text_file [file join bin ngspice] {#!/bin/sh
marker=../running.$$
touch $marker
ls ../running.* | wc -l >> ../concurrent.txt
sleep 0.5
rm -f $marker
grep -q crash run.sp && kill -9 $$
grep -q fail run.sp && exit 3
grep -q error run.sp && echo "Error: no such vector"
exit 0
}
file attributes [file join $bin ngspice] -permissions 0755
set env(PATH) "$bin:$env(PATH)"

proc decks {folder texts} {
    set names {}
    set index 0
    foreach text $texts {
        set name $folder$index
        launch::deck $name [file join $::scratch $folder $name] $text
        lappend names $name
        incr index
    }
    return $names
}

proc highest {folder} {
    set channel [open [file join $::scratch $folder concurrent.txt]]
    set counts [regexp -all -inline {\d+} [read $channel]]
    close $channel
    return [tcl::mathfunc::max {*}$counts]
}

test launch-1 {decks that run clean pass, all at once} -body {
    set names [decks clean {ok ok ok ok}]
    list [launch::wait $names] [highest clean] [file exists [file join $scratch clean clean2 run.log]]
} -result {{} 4 1}

test launch-2 {a failed, killed or erring deck is reported, the others not} -body {
    set failures [launch::wait [decks mixed {ok fail crash error}]]
    list [dict keys $failures] [string match "Error: no such vector (see *run.log)" [dict get $failures mixed3]]
} -result {{mixed1 mixed2 mixed3} 1}

test launch-3 {a cap holds the decks that run at once, and every deck still runs} -body {
    set launch::limit 2
    set failures [launch::wait [decks capped {ok ok ok ok fail}]]
    set launch::limit 0
    list [dict keys $failures] [highest capped]
} -result {capped4 2}

test launch-4 {decks can be waited for one at a time} -body {
    set names [decks partial {ok ok}]
    set first [launch::wait [lindex $names 0]]
    set second [launch::wait [lindex $names 1]]
    list $first $second $launch::running
} -result {{} {} 0}

finish
