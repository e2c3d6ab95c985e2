source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# the router's report after one iteration on the test-mode logic, 13 violations
set drc [file join $cases flow_drc_report.rpt]

proc timing {name setup hold} {
    text_file $name "Startpoint: match\[13\] (input port clocked by clk)\n   1.84   slack (MET)\n\nsetup_slack_ns = $setup\nhold_slack_ns = $hold\n"
}

proc antennas {name count} {
    text_file $name "\[INFO ANT-0002\] Found $count net violations.\nantenna_violations = $count\n"
}

proc figures {args} {
    lassign [measure flow_figures.tcl {*}$args] status output
    list $status [figure $output route_violations] [figure $output slack_slow_ns] [figure $output slack_fast_ns]
}

test flow-1 {router violations and antenna nets add up, each corner its worst slack} -body {
    figures $drc [antennas two.log 2] [timing slow.log 1.8425 0.2808] [timing fast.log 2.5132 0.1188]
} -result {0 15 0.2808 0.1188}

test flow-2 {a setup slack below the hold slack is the worst} -body {
    figures $drc [antennas none.log 0] [timing slow.log -0.5 0.3] [timing fast.log 0.3 0.7]
} -result {0 13 -0.5000 0.3000}

test flow-3 {a hold slack below the setup slack is the worst} -body {
    figures $drc [antennas none.log 0] [timing slow.log 0.3 -0.5] [timing fast.log 0.7 0.3]
} -result {0 13 -0.5000 0.3000}

test flow-4 {slow and fast keep their own logs} -body {
    figures $drc [antennas none.log 0] [timing slow.log 2.0 1.0] [timing fast.log 4.0 3.0]
} -result {0 13 1.0000 3.0000}

test flow-5 {an empty router report holds no violation} -body {
    figures [text_file empty.rpt ""] [antennas none.log 0] [timing slow.log 1 1] [timing fast.log 1 1]
} -result {0 0 1.0000 1.0000}

test flow-6 {a line that is no violation record fails} -body {
    figures [text_file odd.rpt "violation type: Short\n\tsrcs: net:a net:b\nsomething else\n"] \
        [antennas none.log 0] [timing slow.log 1 1] [timing fast.log 1 1]
} -result {1 {} {} {}}

test flow-7 {details before any violation fail} -body {
    figures [text_file headless.rpt "\tbbox = (0, 0) - (1, 1) on Layer Metal2\n"] \
        [antennas none.log 0] [timing slow.log 1 1] [timing fast.log 1 1]
} -result {1 {} {} {}}

test flow-8 {a missing router report fails} -body {
    figures [file join $scratch absent.rpt] [antennas none.log 0] [timing slow.log 1 1] [timing fast.log 1 1]
} -result {1 {} {} {}}

test flow-9 {an antenna count that is not a number fails} -body {
    figures $drc [antennas many.log many] [timing slow.log 1 1] [timing fast.log 1 1]
} -result {1 {} {} {}}

test flow-10 {two antenna counts fail} -body {
    set log [text_file twice.log "antenna_violations = 0\nantenna_violations = 0\n"]
    figures $drc $log [timing slow.log 1 1] [timing fast.log 1 1]
} -result {1 {} {} {}}

test flow-11 {a log without its hold slack fails} -body {
    figures $drc [antennas none.log 0] [text_file setup.log "setup_slack_ns = 1.0\n"] [timing fast.log 1 1]
} -result {1 {} {} {}}

test flow-12 {the timer's slack of a design without paths fails} -body {
    figures $drc [antennas none.log 0] [timing slow.log 1.0 1e+30] [timing fast.log 1 1]
} -result {1 {} {} {}}

test flow-13 {a slack that is not a number fails} -body {
    figures $drc [antennas none.log 0] [timing slow.log 1.0 1.0] [timing fast.log nan 1.0]
} -result {1 {} {} {}}

test flow-14 {garbled data fails} -body {
    figures $drc [file join $cases garbled.txt] [timing slow.log 1 1] [timing fast.log 1 1]
} -result {1 {} {} {}}

finish
