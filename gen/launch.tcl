# ngspice decks side by side, one thread each in a folder of its own, for the command benches

namespace eval launch {
    # HAWCAM_DECKS caps the decks that run at once on a shared machine. It is left unset under
    # signoff, where every deck of a bench starts at once.
    variable limit 0
    if {[info exists ::env(HAWCAM_DECKS)] && $::env(HAWCAM_DECKS) ne ""} {
        if {![string is integer -strict $::env(HAWCAM_DECKS)] || $::env(HAWCAM_DECKS) < 1} {
            error "HAWCAM_DECKS must be a positive integer, not '$::env(HAWCAM_DECKS)'"
        }
        set limit $::env(HAWCAM_DECKS)
    }

    variable queue {}
    variable running 0
    variable status
    variable folder
}

# writes the deck to run.sp in its folder and starts it, or queues it while the cap is reached
proc launch::deck {name deck_folder text} {
    variable queue
    variable status
    variable folder
    file mkdir $deck_folder
    set out [open [file join $deck_folder run.sp] w]
    puts -nonewline $out $text
    close $out
    set folder($name) $deck_folder
    set status($name) queued
    lappend queue $name
    start
}

proc launch::start {} {
    variable limit
    variable queue
    variable running
    variable status
    variable folder
    while {[llength $queue] && ($limit == 0 || $running < $limit)} {
        set queue [lassign $queue name]
        # the shell's times line gives the processor time of ngspice
        set script "cd '$folder($name)' && ngspice -b run.sp > run.log 2>&1; code=\$?; times > cpu.txt; exit \$code"
        set channel [open "|sh -c {$script}" r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list launch::finished $channel $name]
        set status($name) running
        incr running
    }
}

proc launch::finished {channel name} {
    variable running
    variable status
    if {![eof $channel]} {
        read $channel
        return
    }
    fconfigure $channel -blocking 1
    set status($name) [expr {[catch {close $channel}] ? "failed" : "ok"}]
    incr running -1
    start
}

# waits for the named decks, and returns the failure of each as a list of name and message
proc launch::wait {names} {
    variable status
    variable folder
    while {[llength [lmap name $names {expr {$status($name) in {queued running} ? $name : [continue]}}]]} {
        vwait launch::running
    }
    set failures {}
    foreach name $names {
        set log [file join $folder($name) run.log]
        set errors {}
        if {[file exists $log]} {
            set in [open $log]
            foreach line [split [read $in] \n] {
                if {[regexp -nocase {^\s*error\M} $line]} {
                    lappend errors $line
                }
            }
            close $in
        }
        if {$status($name) ne "ok" || [llength $errors] > 0} {
            lappend failures $name "[lindex $errors 0] (see $log)"
        }
    }
    return $failures
}

# drops the queued decks and waits for the running ones, before a bench gives up
proc launch::stop {} {
    variable queue
    variable running
    set queue {}
    while {$running > 0} {
        vwait launch::running
    }
}

proc launch::processor_time {name} {
    variable folder
    set path [file join $folder($name) cpu.txt]
    if {![file readable $path]} {
        return "unknown"
    }
    set in [open $path]
    set lines [split [string trim [read $in]] \n]
    close $in
    set total 0.0
    foreach field [regexp -all -inline {\S+} [lindex $lines end]] {
        if {[regexp {^(\d+)m([\d.]+)s$} $field -> minutes seconds]} {
            set total [expr {$total + 60 * $minutes + $seconds}]
        }
    }
    return [format %.1f $total]
}
