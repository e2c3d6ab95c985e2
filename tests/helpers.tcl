package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] hawcam_tests_[pid]]
file mkdir $scratch

# writes a wrdata-style table, rows as lists of numbers
proc table {name names rows} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts $channel " [join $names "  "]"
    foreach row $rows {
        set fields {}
        foreach value $row {
            lappend fields [format %.8e $value]
        }
        puts $channel " [join $fields "  "]"
    }
    close $channel
    return $path
}

proc text_file {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# runs a measurement script, returns exit status, stdout and stderr
proc measure {script args} {
    set errors [file join $::scratch stderr.txt]
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::root meas $script] {*}$args 2> $errors} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    set channel [open $errors]
    set message [read $channel]
    close $channel
    return [list $status $output $message]
}

proc figure {output name} {
    if {[regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return $value
    }
    return ""
}

proc near {value expected tolerance} {
    expr {$value ne "" && abs($value - $expected) <= $tolerance}
}

proc finish {} {
    file delete -force $::scratch
    cleanupTests
}
