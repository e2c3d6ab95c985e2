#!/usr/bin/env tclsh

source [file join [file dirname [info script]] wave.tcl]

proc read_expect {path} {
    set supply ""
    set columns {}
    set samples {}
    foreach entry [wave::read_spec $path] {
        set arguments [lassign $entry number keyword]
        switch -- $keyword {
            supply {
                if {[llength $arguments] != 1} {
                    error "$path: line $number: supply takes one column"
                }
                set supply [lindex $arguments 0]
            }
            columns {
                if {![llength $arguments]} {
                    error "$path: line $number: columns names no column"
                }
                set columns $arguments
            }
            sample {
                if {[llength $arguments] != 3} {
                    error "$path: line $number: sample takes a label, a time and the bits"
                }
                lassign $arguments label time bits
                if {![regexp {^[01]+$} $bits]} {
                    error "$path: line $number: bits must be 0 and 1, not '$bits'"
                }
                lappend samples [list $label [wave::number $time] $bits $number]
            }
            default {
                error "$path: line $number: unknown keyword '$keyword'"
            }
        }
    }
    if {$supply eq ""} {
        error "$path: no supply line"
    }
    if {![llength $columns]} {
        error "$path: no columns line"
    }
    if {![llength $samples]} {
        error "$path: no sample line"
    }
    foreach sample $samples {
        lassign $sample label time bits number
        if {[string length $bits] != [llength $columns]} {
            error "$path: line $number: [string length $bits] bits for [llength $columns] columns"
        }
    }
    return [list $supply $columns $samples]
}

# word 0 is the first bit and the lowest bit of the hex value
proc to_hex {bits width} {
    set value 0
    set index 0
    foreach bit [split $bits ""] {
        if {$bit} {
            set value [expr {$value | (1 << $index)}]
        }
        incr index
    }
    return [format "0x%0*x" $width $value]
}

wave::main "flags.tcl DATA EXPECT" 2 {
    lassign $argv data_path expect_path
    lassign [read_expect $expect_path] supply columns samples
    set table [wave::read_table $data_path]
    set times [wave::scale $table]
    set vdd [wave::mean $times [wave::column $table $supply]]
    if {$vdd <= 0} {
        error "supply column $supply has a mean of $vdd V"
    }
    set high [expr {0.7 * $vdd}]
    set low [expr {0.3 * $vdd}]
    set width [expr {([llength $columns] + 3) / 4}]

    set wrong 0
    set lines {}
    foreach sample $samples {
        lassign $sample label time expected
        set read ""
        set undefined ""
        foreach column $columns expected_bit [split $expected ""] {
            set level [wave::at $times [wave::column $table $column] $time]
            if {$level >= $high} {
                append read 1
                append undefined 0
            } elseif {$level <= $low} {
                append read 0
                append undefined 0
            } else {
                append read [expr {!$expected_bit}]
                append undefined 1
            }
            if {[string index $read end] != $expected_bit} {
                incr wrong
            }
        }
        set line [format "%s at %g ns flags %s expected %s" $label [expr {$time * 1e9}] \
            [to_hex $read $width] [to_hex $expected $width]]
        if {[string first 1 $undefined] >= 0} {
            append line " undefined [to_hex $undefined $width]"
        }
        lappend lines $line
    }
    foreach line $lines {
        puts $line
    }
    puts "wrong_flags = $wrong"
}
