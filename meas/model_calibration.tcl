source [file join [file dirname [info script]] wave.tcl]

namespace eval calibration {
    # charge window after the start of each rising line in the load deck
    variable charge_ns 1.0

    # leakage is read over the last part of each deck's quiet tail
    variable leakage_ns 4.0
}

proc calibration::mean {values} {
    if {![llength $values]} {
        error "mean of no values"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc calibration::half_supply {table} {
    set half [expr {[wave::mean [wave::scale $table] [wave::column $table v(vdd)]] / 2.0}]
    if {$half <= 0} {
        error "[dict get $table path]: v(vdd) has no positive mean"
    }
    return $half
}

# energy (J) that a supply delivers over a window, with the sign ngspice gives a source current
# a current column against v(vdd), or pairs of a current and a voltage column whose power adds up
proc calibration::window_energy {table current t0 t1} {
    set pairs [expr {[llength $current] == 1 ? [list $current v(vdd)] : $current}]
    if {[llength $pairs] % 2} {
        error "current columns '$current' are not pairs of a current and a voltage"
    }
    set times [wave::scale $table]
    set power [lrepeat [llength $times] 0.0]
    foreach {column supply} $pairs {
        set sum {}
        foreach p $power i [wave::column $table $column] v [wave::column $table $supply] {
            lappend sum [expr {$p - $i * $v}]
        }
        set power $sum
    }
    return [wave::integral $times $power $t0 $t1]
}

# mean power (W) over the last part of the record
proc calibration::leakage {table current} {
    variable leakage_ns
    set times [wave::scale $table]
    set t1 [lindex $times end]
    set t0 [expr {$t1 - $leakage_ns * 1e-9}]
    return [expr {[window_energy $table $current $t0 $t1] / ($t1 - $t0)}]
}

# energy window of a cycle (s): its evaluate phase and the precharge of the next one
proc calibration::window {cycle precharge_ns} {
    set t0 [expr {[dict get $cycle fall] * 1e-9}]
    set t1 [expr {$t0 + ([dict get $cycle end] - [dict get $cycle fall] + $precharge_ns) * 1e-9}]
    return [list $t0 $t1]
}

# Crossing of the pre pin at the evaluate edge of a cycle. The search stops at the cycle's end,
# so that a missing edge is not taken from the next cycle.
proc calibration::evaluate_edge {table cycle half} {
    set times [wave::scale $table]
    set start [expr {([dict get $cycle fall] - 0.05) * 1e-9}]
    set t [wave::cross_after $times [wave::column $table v(pre)] $half fall $start]
    if {$t > [dict get $cycle end] * 1e-9} {
        error "pre does not fall in the cycle at [dict get $cycle fall] ns"
    }
    return $t
}

# flag edge after the evaluate edge; it must come within the evaluate phase
proc calibration::flag_edge {table cycle half direction after} {
    set times [wave::scale $table]
    set t [wave::cross_after $times [wave::column $table v(match)] $half $direction $after]
    if {$t > [dict get $cycle end] * 1e-9} {
        error "flag $direction of the cycle at [dict get $cycle fall] ns comes after its evaluate phase"
    }
    return $t
}

# the flag must enter the evaluate phase at the level that the cycle's role gives
proc calibration::flag_start {table cycle half edge high} {
    set level [wave::at [wave::scale $table] [wave::column $table v(match)] $edge]
    if {($level > $half) != $high} {
        error "flag enters the cycle at [dict get $cycle fall] ns [expr {$high ? "low" : "high"}]"
    }
}

# Load of one row (fF) on each line of rises, which gives the start (ns) of every rising edge of
# the line: the charge its source gives over charge_ns from each start, over the supply. Both
# lines of a pair then take the mean of the two, since a stored 1 or 0 joins one or the other to
# the compare node. Each line is checked before the mean, so that a wrong sign cannot hide.
proc calibration::row_loads {path rises pairs} {
    variable charge_ns
    set table [wave::read_table $path]
    set times [wave::scale $table]
    set vdd [expr {2.0 * [half_supply $table]}]

    set loads [dict create]
    dict for {net starts} $rises {
        if {![llength $starts]} {
            error "no rising edge on $net in the load deck"
        }
        set current [wave::column $table i(v$net)]
        set charges {}
        foreach t $starts {
            set t0 [expr {$t * 1e-9}]
            lappend charges [expr {-[wave::integral $times $current $t0 [expr {$t0 + $charge_ns * 1e-9}]]}]
        }
        set fF [expr {[mean $charges] / $vdd * 1e15}]
        if {$fF <= 0} {
            error "the row takes no charge on $net ($fF fF)"
        }
        dict set loads $net $fF
    }

    foreach pair $pairs {
        lassign $pair first second
        foreach net $pair {
            if {![dict exists $loads $net]} {
                error "no rising edges given for $net"
            }
        }
        set both [expr {([dict get $loads $first] + [dict get $loads $second]) / 2.0}]
        dict set loads $first $both
        dict set loads $second $both
    }
    return $loads
}

# Row figures from cycles with case, role, fall and end (ns): delays (ns) of each edge kind and
# case, dynamic energy (pJ) of each case, and leakage (W). A rise cycle takes the flag up from
# low, a glitch cycle down from high and up again, and a fall cycle down from high. A case's own
# energy is that of its cycle less the flag fall that it also holds. The flag fall is the glitch
# cycle's evaluate phase less that of the rise cycle just before it, with the same word, key and
# flag rise: the precharge that follows a cycle is left out of that difference, because it also
# charges the chain nodes that the next key opens, and so depends on the next key (about 0.1 pJ
# apart between the rise cycles of the model bench at ss).
proc calibration::row_figures {path cycles current precharge_ns} {
    set table [wave::read_table $path]
    set half [half_supply $table]
    set leakage [leakage $table $current]
    set figures [dict create leakage_row_w $leakage]
    set rises {}
    set rise_energies {}
    set fall_energies {}
    set glitch_energy ""
    set previous ""
    foreach cycle $cycles {
        set case [dict get $cycle case]
        set edge [evaluate_edge $table $cycle $half]
        lassign [window $cycle $precharge_ns] t0 t1
        set energy [expr {([window_energy $table $current $t0 $t1] - $leakage * ($t1 - $t0)) * 1e12}]
        # the evaluate phase alone, where the flag moves
        set t1 [expr {[dict get $cycle end] * 1e-9}]
        set evaluate [expr {([window_energy $table $current $t0 $t1] - $leakage * ($t1 - $t0)) * 1e12}]
        switch -- [dict get $cycle role] {
            first {}
            rise {
                flag_start $table $cycle $half $edge 0
                set rise [flag_edge $table $cycle $half rise $edge]
                lappend rises [expr {($rise - $edge) * 1e9}]
                lappend rise_energies $energy
            }
            glitch {
                flag_start $table $cycle $half $edge 1
                set fall [flag_edge $table $cycle $half fall $edge]
                set rise [flag_edge $table $cycle $half rise $fall]
                dict set figures fall_case8_ns [expr {($fall - $edge) * 1e9}]
                dict set figures rise_glitch_ns [expr {($rise - $edge) * 1e9}]
                if {$previous eq "" || [dict get $previous role] ne "rise"} {
                    error "the glitch cycle at [dict get $cycle fall] ns does not follow a rise cycle"
                }
                set glitch_energy [expr {$evaluate - [dict get $previous evaluate]}]
            }
            fall {
                flag_start $table $cycle $half $edge 1
                set fall [flag_edge $table $cycle $half fall $edge]
                if {$case eq "write"} {
                    dict set figures fall_write_ns [expr {($fall - $edge) * 1e9}]
                } else {
                    dict set figures fall_case${case}_ns [expr {($fall - $edge) * 1e9}]
                    dict set fall_energies $case $energy
                }
            }
            default {
                error "row cycle at [dict get $cycle fall] ns has an unknown role [dict get $cycle role]"
            }
        }
        set previous [dict merge $cycle [dict create evaluate $evaluate]]
    }
    if {$glitch_energy eq ""} {
        error "the row cycles hold no glitch cycle"
    }

    dict set figures rises_ns $rises
    dict set figures rise_ns [mean $rises]
    set case8 [mean $rise_energies]
    set flag_fall $glitch_energy
    dict for {case energy} $fall_energies {
        dict set figures energy_case${case}_pj [expr {$energy - $flag_fall}]
    }
    dict set figures energy_case8_pj $case8
    dict set figures flag_fall_pj $flag_fall
    return $figures
}

# Periphery figures from search cycles with key, fall and end (ns), and the current column of
# each block (control, search, write, word): energy (pJ) per rising search line, control energy
# per cycle, and leakage (W) of each block. The first search starts from rest and is not counted.
proc calibration::drivers_figures {path cycles currents precharge_ns} {
    set table [wave::read_table $path]
    set blocks {control search write word}
    set figures [dict create]
    foreach block $blocks {
        if {![dict exists $currents $block]} {
            error "no current column given for the $block block"
        }
        dict set figures leakage_${block}_w [leakage $table [dict get $currents $block]]
    }

    # the input pins, where given, count with the block that they drive
    set pins {}
    foreach {pin block} {control_pins control search_pins search} {
        if {[dict exists $currents $pin]} {
            lappend pins $pin $block
            dict set figures leakage_${pin}_w [leakage $table [dict get $currents $pin]]
        }
    }

    set steady {}
    set still {}
    set toggled {}
    for {set k 1} {$k < [llength $cycles]} {incr k} {
        set cycle [lindex $cycles $k]
        lassign [window $cycle $precharge_ns] t0 t1
        set energy {}
        foreach block [concat $blocks [dict keys $pins]] {
            dict set energy $block [expr {([window_energy $table [dict get $currents $block] $t0 $t1] \
                - [dict get $figures leakage_${block}_w] * ($t1 - $t0)) * 1e12}]
        }
        foreach {pin block} $pins {
            dict set energy $block [expr {[dict get $energy $block] + [dict get $energy $pin]}]
        }
        lappend steady [expr {[dict get $energy control] + [dict get $energy write] + [dict get $energy word]}]

        # the window holds the input change of the next cycle
        set changed 0
        if {$k + 1 < [llength $cycles]} {
            set changed [expr {[dict get $cycle key] ^ [dict get [lindex $cycles [expr {$k + 1}]] key]}]
        }
        set lines [string length [string map {0 {}} [format %b $changed]]]
        if {$lines == 0} {
            lappend still [dict get $energy search]
        } elseif {$lines == 16} {
            lappend toggled [dict get $energy search]
        } else {
            error "drivers cycle $k changes $lines key bits, neither none nor all"
        }
    }
    set idle [mean $still]
    dict set figures search_line_pj [expr {([mean $toggled] - $idle) / 16.0}]
    dict set figures control_pj [expr {[mean $steady] + $idle}]
    return $figures
}

# the model's parameter lines from the row and periphery figures
proc calibration::parameters {row drivers vdd} {
    set values [list supply_v $vdd rise_ns [dict get $row rise_ns]]
    for {set case 1} {$case <= 8} {incr case} {
        lappend values fall_case${case}_ns [dict get $row fall_case${case}_ns]
    }
    lappend values fall_write_ns [dict get $row fall_write_ns]
    for {set case 1} {$case <= 8} {incr case} {
        lappend values energy_case${case}_pj [dict get $row energy_case${case}_pj]
    }
    lappend values search_line_pj [dict get $drivers search_line_pj]
    lappend values control_pj [dict get $drivers control_pj]
    set leakage [expr {16 * [dict get $row leakage_row_w]}]
    foreach block {control search write word control_pins search_pins} {
        if {[dict exists $drivers leakage_${block}_w]} {
            set leakage [expr {$leakage + [dict get $drivers leakage_${block}_w]}]
        }
    }
    lappend values leakage_uw [expr {$leakage * 1e6}]

    # Tcl lets Inf and NaN through string is double, so only plain decimals pass
    foreach {name value} $values {
        if {![wave::is_number $value]} {
            error "parameter $name is not a number: $value"
        }
        if {[string match *_ns $name] && $value <= 0} {
            error "parameter $name is not a positive delay: $value"
        }
        if {[string match *_pj $name] && $value < 0} {
            error "parameter $name is a negative energy: $value"
        }
        if {[string match *_uw $name] && $value < 0} {
            error "parameter $name is a negative power: $value"
        }
    }
    return $values
}

# the calibrated flag rise and the slowest of the flag falls (ns)
proc calibration::flag_delays {parameters} {
    if {![dict exists $parameters rise_ns]} {
        error "the parameters hold no rise_ns"
    }
    set falls {}
    dict for {name value} $parameters {
        if {[string match fall_*_ns $name]} {
            lappend falls $value
        }
    }
    if {![llength $falls]} {
        error "the parameters hold no fall delay"
    }
    return [list flag_rise_ns [dict get $parameters rise_ns] flag_fall_ns [tcl::mathfunc::max {*}$falls]]
}

# Energy of each search (pJ) from the model's record, one "index energy" line a search with the
# indices 1 to count in order.
proc calibration::energy_record {path count} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set energies {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        lassign $fields index energy
        if {[llength $fields] != 2 || ![regexp {^[0-9]+$} $index] || ![wave::is_number $energy]} {
            error "$path: line $number is not an index and an energy: $line"
        }
        if {$index != [llength $energies] + 1} {
            error "$path: line $number holds search $index where search [expr {[llength $energies] + 1}] belongs"
        }
        if {$energy < 0} {
            error "$path: search $index has a negative energy: $energy"
        }
        lappend energies [expr {double($energy)}]
    }
    if {[llength $energies] != $count} {
        error "$path holds [llength $energies] searches of $count"
    }
    return $energies
}
