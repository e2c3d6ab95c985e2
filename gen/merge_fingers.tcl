#!/usr/bin/env tclsh
# usage: tclsh gen/merge_fingers.tcl EXTRACTED OUT
#
# Magic extracts every finger as a device of its own. Fingers with the same gate, bulk, model,
# length and the same two diffusion nets are written back as one device of ng fingers, with
# their widths and the junction areas and perimeters on each side summed. This cuts the core
# benches' simulation time by about a quarter, and it also changes their figures: the kit's MOS
# model divides the gate fringe capacitance (cfrw) by ng, so a merged device has 1/ng of the
# fringe of its fingers simulated apart, and the merged netlist gives shorter delays than Magic's.
# Capacitors and every other line pass unchanged.

set geometry {w ad as pd ps}
set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}

proc value {text} {
    global scale
    if {[regexp {^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)$} $text -> mantissa suffix]} {
        return [expr {$mantissa * ($suffix eq "" ? 1.0 : [dict get $scale $suffix])}]
    }
    error "not a number: '$text'"
}

proc merge {lines} {
    global geometry
    set groups [dict create]
    set out {}
    foreach line $lines {
        if {![regexp {^[Xx]} $line]} {
            lappend out [list line $line]
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 6} {
            error "device line with too few fields: $line"
        }
        lassign $fields name drain gate source bulk model
        set params [dict create]
        foreach pair [lrange $fields 6 end] {
            if {![regexp {^([^=]+)=(.+)$} $pair -> key setting]} {
                error "device $name: unparsed parameter '$pair'"
            }
            dict set params [string tolower $key] $setting
        }
        foreach key [concat $geometry l] {
            if {![dict exists $params $key]} {
                error "device $name has no $key"
            }
        }

        # one side of the channel per diffusion net, in a fixed order
        lassign [lsort [list $drain $source]] first second
        set rest [dict remove $params {*}$geometry]
        set key [list $first $gate $second $bulk $model $rest]
        set flipped [expr {$drain ne $first}]
        set w [value [dict get $params w]]
        set first_area [value [dict get $params [expr {$flipped ? "as" : "ad"}]]]
        set second_area [value [dict get $params [expr {$flipped ? "ad" : "as"}]]]
        set first_perimeter [value [dict get $params [expr {$flipped ? "ps" : "pd"}]]]
        set second_perimeter [value [dict get $params [expr {$flipped ? "pd" : "ps"}]]]
        if {![dict exists $groups $key]} {
            dict set groups $key [list $name 0 0.0 0.0 0.0 0.0 0.0]
            # the merged device stands where its first finger stood
            lappend out [list device $key]
        }
        lassign [dict get $groups $key] first_name count sum_w sum_fa sum_sa sum_fp sum_sp
        dict set groups $key [list $first_name [incr count] [expr {$sum_w + $w}] \
            [expr {$sum_fa + $first_area}] [expr {$sum_sa + $second_area}] \
            [expr {$sum_fp + $first_perimeter}] [expr {$sum_sp + $second_perimeter}]]
    }

    set result {}
    foreach entry $out {
        lassign $entry kind key
        if {$kind eq "device"} {
            lassign $key first gate second bulk model rest
            lassign [dict get $groups $key] name count w fa sa fp sp
            set params [format "w=%.6g ad=%.6g as=%.6g pd=%.6g ps=%.6g" $w $fa $sa $fp $sp]
            dict for {param setting} $rest {
                append params " $param=$setting"
            }
            lappend result "$name $first $gate $second $bulk $model ng=$count $params"
        } else {
            lappend result $key
        }
    }
    return $result
}

if {[llength $argv] != 2} {
    puts stderr "usage: merge_fingers.tcl EXTRACTED OUT"
    exit 2
}
lassign $argv in_path out_path
if {[catch {
    set channel [open $in_path]
    set lines [split [read $channel] \n]
    close $channel
    if {![llength [lsearch -all -regexp $lines {^[Xx]}]]} {
        error "$in_path holds no device"
    }
    set merged [merge $lines]
    set channel [open $out_path w]
    puts -nonewline $channel [join $merged \n]
    close $channel
} message]} {
    puts stderr "merge_fingers.tcl: $message"
    exit 1
}
