#!/usr/bin/env tclsh

# Each file runs in its own tclsh, so one that dies counts as a failure and cannot stop the rest.

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0

foreach path [lsort [glob -nocomplain -directory $here *.test]] {
    set name [file tail $path]
    catch {exec [info nameofexecutable] $path 2>@1} output
    puts $output
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total file_passed skipped file_failed]} {
        incr passed $file_passed
        incr failed $file_failed
    } else {
        puts "$name: no summary, counted as one failure"
        incr failed
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
