source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root meas model_calibration.tcl]

# Records on 1.2 V, every 10 ps, times in ns. A source that delivers a current reads negative,
# as in ngspice. Pulses have 0.1 ns ramps, so a pulse of width w ns carries its current for
# w + 0.1 ns.

# a record with one command prefix a column, called with the time
proc record {name stop columns} {
    set names [list time]
    set makers {}
    foreach {column maker} $columns {
        lappend names $column
        lappend makers $maker
    }
    set rows {}
    for {set step 0} {$step <= round($stop * 100)} {incr step} {
        set t [expr {$step * 0.01}]
        set row [list [expr {$t * 1e-9}]]
        foreach maker $makers {
            lappend row [{*}$maker $t]
        }
        lappend rows $row
    }
    return [table $name $names $rows]
}

proc supply {t} {
    return 1.2
}

proc grounded {t} {
    return 0.0
}

# a 0/1 level times the supply, stepping at each crossing time with a 0.1 ns ramp about it
proc steps {start crossings t} {
    set value $start
    foreach {crossing new} $crossings {
        if {$t >= $crossing + 0.05} {
            set value $new
        } elseif {$t > $crossing - 0.05} {
            set value [expr {$value + ($new - $value) * ($t - $crossing + 0.05) / 0.1}]
            break
        } else {
            break
        }
    }
    return [expr {1.2 * $value}]
}

# source current: a steady base and pulses of {start width amperes}
proc current {base pulses t} {
    set amperes $base
    foreach pulse $pulses {
        lassign $pulse start width peak
        if {$t <= $start || $t >= $start + $width + 0.2} {
            continue
        }
        if {$t < $start + 0.1} {
            set amperes [expr {$amperes + $peak * ($t - $start) / 0.1}]
        } elseif {$t <= $start + 0.1 + $width} {
            set amperes [expr {$amperes + $peak}]
        } else {
            set amperes [expr {$amperes + $peak * ($start + $width + 0.2 - $t) / 0.1}]
        }
    }
    return [expr {-$amperes}]
}

# a pulse from start that delivers the given energy (pJ) on 1.2 V
proc energy_pulse {start pj} {
    return [list $start 0.9 [expr {$pj * 1e-3 / 1.2}]]
}

# a pulse from start that charges the given load (fF) to 1.2 V
proc charge_pulse {start fF} {
    return [list $start 0.4 [expr {$fF * 1.2e-15 / 0.5e-9}]]
}

proc relative {value expected tolerance} {
    expr {$value ne "" && abs($value - $expected) <= $tolerance * abs($expected)}
}

# load deck: lat rises at 2 and 12 ns, sl0 and slb0 at 2 ns; the lat pulse at 6 ns lies outside
# every charge window
proc load_record {name {lat {5.0 10.0}} {sl0 2.0} {slb0 4.0}} {
    lassign $lat first second
    set lat_pulses [list [charge_pulse 2.2 $first] [charge_pulse 6.0 40.0] [charge_pulse 12.2 $second]]
    set sl0_pulses [list [charge_pulse 2.2 [expr {abs($sl0)}]]]
    set slb0_pulses [list [charge_pulse 2.2 $slb0]]
    set sl0_sign [expr {$sl0 < 0 ? -1 : 1}]
    record $name 16 [list v(vdd) supply i(vlat) [list current 0.0 $lat_pulses] \
        i(vsl0) [list signed $sl0_sign [list current 0.0 $sl0_pulses]] \
        i(vslb0) [list current 0.0 $slb0_pulses]]
}

proc signed {sign maker t} {
    return [expr {$sign * [{*}$maker $t]}]
}

set loads [load_record loads.txt]
set rises {lat {2.0 12.0} sl0 2.0 slb0 2.0}

test loads-1 {charge over the supply is the load, the mean of every edge} -body {
    set result [calibration::row_loads $loads {lat {2.0 12.0}} {}]
    relative [dict get $result lat] 7.5 1e-6
} -result 1

test loads-2 {a single edge gives its own load} -body {
    set first [calibration::row_loads $loads {lat 2.0} {}]
    set second [calibration::row_loads $loads {lat 12.0} {}]
    list [relative [dict get $first lat] 5.0 1e-6] [relative [dict get $second lat] 10.0 1e-6]
} -result {1 1}

test loads-3 {the mean does not depend on the order of the edges} -body {
    set swapped [load_record swapped_loads.txt {10.0 5.0}]
    set result [calibration::row_loads $swapped {lat {2.0 12.0}} {}]
    relative [dict get $result lat] 7.5 1e-6
} -result 1

test loads-4 {both lines of a pair take the mean of the two} -body {
    set result [calibration::row_loads $loads $rises {{sl0 slb0}}]
    list [relative [dict get $result sl0] 3.0 1e-6] [relative [dict get $result slb0] 3.0 1e-6] \
        [relative [dict get $result lat] 7.5 1e-6]
} -result {1 1 1}

test loads-5 {a source that takes charge back fails} -body {
    set sunk [record sunk.txt 16 [list v(vdd) supply i(vlat) [list signed -1 [list current 0.0 [list [charge_pulse 2.2 5.0]]]]]]
    calibration::row_loads $sunk {lat 2.0} {}
} -returnCodes error -match glob -result {the row takes no charge on lat *}

test loads-6 {a wrong sign on one line of a pair fails, though the pair's mean is positive} -body {
    set wrong [load_record wrong_pair.txt {5.0 10.0} -2.0 6.0]
    calibration::row_loads $wrong $rises {{sl0 slb0}}
} -returnCodes error -match glob -result {the row takes no charge on sl0 *}

test loads-7 {a line without an edge fails} -body {
    calibration::row_loads $loads {lat {}} {}
} -returnCodes error -result {no rising edge on lat in the load deck}

test loads-8 {an edge too close to the end of the record fails} -body {
    calibration::row_loads $loads {lat 15.5} {}
} -returnCodes error -match glob -result {*outside the record*}

test loads-9 {a missing column fails} -body {
    calibration::row_loads $loads {lat 2.0 pch_n 2.0} {}
} -returnCodes error -match glob -result {*no column i(vpch_n)*}

test loads-10 {a pair without edges fails} -body {
    calibration::row_loads $loads {sl0 2.0} {{sl0 slb0}}
} -returnCodes error -result {no rising edges given for slb0}

test loads-11 {an empty file fails} -body {
    calibration::row_loads [text_file empty.txt ""] {lat 2.0} {}
} -returnCodes error -match glob -result {*empty file}

test loads-12 {a garbled file fails} -body {
    calibration::row_loads [file join $cases garbled.txt] {lat 2.0} {}
} -returnCodes error -match glob -result {*line 4*}

test loads-13 {a missing file fails} -body {
    calibration::row_loads [file join $scratch absent.txt] {lat 2.0} {}
} -returnCodes error -match glob -result {cannot read *}

test loads-14 {a supply without a positive mean fails} -body {
    set dead [record dead.txt 16 {v(vdd) grounded i(vlat) {current 1e-6 {}}}]
    calibration::row_loads $dead {lat 2.0} {}
} -returnCodes error -match glob -result {*v(vdd) has no positive mean}

# Row deck: cycles every 8 ns, pre falling 3.05 ns into each (the evaluate edge) and rising at its
# end, 1 uA of leakage, and a pulse of each cycle's energy 0.5 ns after its evaluate edge. The
# flag rises 0.70, 0.80 and 0.96 ns after the edge in the three rise cycles, falls 0.5 ns and
# rises 1.3 ns after it in the glitch cycle, and falls 0.45, 0.55 and 0.6 ns after it in case 1,
# case 2 and the write.
set row_plan {{write first} {8 rise} {8 glitch} {1 fall} {8 rise} {2 fall} {8 rise} {write fall}}

proc row_cycles {{plan ""}} {
    if {$plan eq ""} {
        set plan $::row_plan
    }
    set cycles {}
    set k 0
    foreach step $plan {
        lassign $step case role
        lappend cycles [dict create case $case role $role fall [expr {8.0 * $k + 3.0}] end [expr {8.0 * $k + 8.0}]]
        incr k
    }
    return $cycles
}

# options: rises and rise_pj (the three rise cycles), drop_flag and drop_pre (cycles whose flag
# or pre edges are left out), invert (the flag upside down), precharge_pj (a pulse of each cycle
# 5.3 ns after its evaluate edge, in the precharge that follows it)
proc row_record {name args} {
    set options [dict merge {rises {0.70 0.80 0.96} rise_pj {0.40 0.41 0.48} drop_flag {} drop_pre {}
        invert 0 precharge_pj {0 0 0 0 0 0 0 0}} $args]
    lassign [dict get $options rises] rise_1 rise_2 rise_3
    lassign [dict get $options rise_pj] pj_1 pj_2 pj_3
    set flag_edges [list {} [list $rise_1 1] {0.5 0 1.3 1} {0.45 0} [list $rise_2 1] {0.55 0} \
        [list $rise_3 1] {0.6 0}]
    set energies [list 5.0 $pj_1 0.46 0.08 $pj_2 0.09 $pj_3 0.2]

    set pre {}
    set flag {}
    set pulses {}
    for {set k 0} {$k < 8} {incr k} {
        set edge [expr {8.0 * $k + 3.05}]
        if {$k ni [dict get $options drop_pre]} {
            lappend pre $edge 0 [expr {$edge + 5.0}] 1
        }
        if {$k ni [dict get $options drop_flag]} {
            foreach {delay level} [lindex $flag_edges $k] {
                lappend flag [expr {$edge + $delay}] [expr {[dict get $options invert] ? 1 - $level : $level}]
            }
        }
        lappend pulses [energy_pulse [expr {$edge + 0.5}] [lindex $energies $k]]
        if {[lindex [dict get $options precharge_pj] $k] != 0} {
            lappend pulses [energy_pulse [expr {$edge + 5.3}] [lindex [dict get $options precharge_pj] $k]]
        }
    }
    set start [dict get $options invert]
    record $name 74 [list v(vdd) supply v(pre) [list steps 1 $pre] v(match) [list steps $start $flag] \
        i(vdd) [list current 1e-6 $pulses]]
}

set row [row_record row.txt]

test row-1 {rise delay is the mean of the rise cycles, and each is kept} -body {
    set figures [calibration::row_figures $row [row_cycles] i(vdd) 3.0]
    list [relative [dict get $figures rise_ns] 0.82 1e-6] \
        [lmap t [dict get $figures rises_ns] {format %.4f $t}]
} -result {1 {0.7000 0.8000 0.9600}}

test row-2 {the mean rise does not depend on the order of the cycles} -body {
    set reversed [row_record row_reversed.txt rises {0.96 0.80 0.70} rise_pj {0.48 0.41 0.40}]
    set figures [calibration::row_figures $reversed [row_cycles] i(vdd) 3.0]
    list [relative [dict get $figures rise_ns] 0.82 1e-6] [relative [dict get $figures energy_case8_pj] 0.43 1e-6]
} -result {1 1}

test row-3 {fall delays are taken from the falling flag of each case} -body {
    set figures [calibration::row_figures $row [row_cycles] i(vdd) 3.0]
    list [relative [dict get $figures fall_case1_ns] 0.45 1e-6] \
        [relative [dict get $figures fall_case2_ns] 0.55 1e-6] \
        [relative [dict get $figures fall_write_ns] 0.6 1e-6]
} -result {1 1 1}

test row-4 {the glitch gives the case 8 fall and its own rise} -body {
    set figures [calibration::row_figures $row [row_cycles] i(vdd) 3.0]
    list [relative [dict get $figures fall_case8_ns] 0.5 1e-6] [relative [dict get $figures rise_glitch_ns] 1.3 1e-6]
} -result {1 1}

test row-5 {leakage is the power of the quiet tail} -body {
    set figures [calibration::row_figures $row [row_cycles] i(vdd) 3.0]
    relative [dict get $figures leakage_row_w] 1.2e-6 1e-6
} -result 1

test row-6 {case energies less leakage, and the flag fall out of the fall cases} -body {
    set figures [calibration::row_figures $row [row_cycles] i(vdd) 3.0]
    list [relative [dict get $figures energy_case8_pj] 0.43 1e-6] \
        [relative [dict get $figures flag_fall_pj] 0.06 1e-5] \
        [relative [dict get $figures energy_case1_pj] 0.02 1e-4] \
        [relative [dict get $figures energy_case2_pj] 0.03 1e-4]
} -result {1 1 1 1}

# 0.1 pJ after the first rise, 0.05 pJ after the glitch and 0.2 pJ after the third rise: the
# precharges count in their cycles, and not in the flag fall
test row-16 {the flag fall is taken from evaluate phases, and the precharges count in their cycles} -body {
    set charged [row_record row_precharge.txt precharge_pj {0 0.1 0.05 0 0 0 0.2 0}]
    set figures [calibration::row_figures $charged [row_cycles] i(vdd) 3.0]
    list [relative [dict get $figures flag_fall_pj] 0.06 1e-5] \
        [relative [dict get $figures energy_case8_pj] 0.53 1e-5] \
        [relative [dict get $figures energy_case1_pj] 0.02 1e-4]
} -result {1 1 1}

test row-17 {a glitch cycle that does not follow a rise cycle fails} -body {
    set plan [lreplace $::row_plan 1 1 {8 first}]
    calibration::row_figures $row [row_cycles $plan] i(vdd) 3.0
} -returnCodes error -result {the glitch cycle at 19.0 ns does not follow a rise cycle}

test row-7 {a rise cycle whose flag does not rise fails} -body {
    set missing [row_record row_no_rise.txt drop_flag 4]
    calibration::row_figures $missing [row_cycles] i(vdd) 3.0
} -returnCodes error -match glob -result {flag rise of the cycle at 35.0 ns comes after its evaluate phase}

test row-8 {a flag upside down fails} -body {
    set inverted [row_record row_inverted.txt invert 1]
    calibration::row_figures $inverted [row_cycles] i(vdd) 3.0
} -returnCodes error -result {flag enters the cycle at 11.0 ns high}

test row-9 {a missing evaluate edge fails} -body {
    set missing [row_record row_no_pre.txt drop_pre 3]
    calibration::row_figures $missing [row_cycles] i(vdd) 3.0
} -returnCodes error -result {pre does not fall in the cycle at 27.0 ns}

test row-10 {a glitch taken for a rise from low fails} -body {
    set plan [lreplace $::row_plan 2 2 {8 rise}]
    calibration::row_figures $row [row_cycles $plan] i(vdd) 3.0
} -returnCodes error -result {flag enters the cycle at 19.0 ns high}

test row-15 {a rise taken for a fall fails} -body {
    set plan [lreplace $::row_plan 4 4 {3 fall}]
    calibration::row_figures $row [row_cycles $plan] i(vdd) 3.0
} -returnCodes error -result {flag enters the cycle at 35.0 ns low}

test row-11 {a record without a glitch cycle in its plan fails} -body {
    set plan [lreplace $::row_plan 2 2 {8 first}]
    calibration::row_figures $row [row_cycles $plan] i(vdd) 3.0
} -returnCodes error -result {the row cycles hold no glitch cycle}

test row-12 {an unknown role fails} -body {
    set plan [lreplace $::row_plan 3 3 {1 drop}]
    calibration::row_figures $row [row_cycles $plan] i(vdd) 3.0
} -returnCodes error -match glob -result {*unknown role drop}

test row-13 {a missing column fails} -body {
    calibration::row_figures $row [row_cycles] i(vrow) 3.0
} -returnCodes error -match glob -result {*no column i(vrow)*}

test row-14 {an empty or garbled file fails} -body {
    list [catch {calibration::row_figures [text_file empty_row.txt "\n\n"] [row_cycles] i(vdd) 3.0}] \
        [catch {calibration::row_figures [file join $cases garbled.txt] [row_cycles] i(vdd) 3.0}]
} -result {1 1}

# Drivers deck: five search cycles every 8 ns, evaluate edges at 3.05 ns into each, a steady
# leakage on each block (2, 3, 4 and 5 uA) and a pulse of each cycle's energy 0.5 ns after its
# evaluate edge. The first cycle's large pulses must not count.
set keys {0xA5C3 0xA5C3 0x5A3C 0xA5C3 0xA5C3}
set blocks {control i(vcontrol) search i(vsearch) write i(vwrite) word i(vword)}

proc drivers_cycles {keys} {
    set cycles {}
    set k 0
    foreach key $keys {
        lappend cycles [dict create key $key fall [expr {8.0 * $k + 3.0}] end [expr {8.0 * $k + 8.0}]]
        incr k
    }
    return $cycles
}

proc drivers_record {name {search {9.0 1.30 1.50 0.10 0.14}} {control {9.0 1.00 1.04 1.02 1.10}}} {
    set columns [list v(vdd) supply]
    foreach {block base energies} [list control 2e-6 $control search 3e-6 $search \
            write 4e-6 {9.0 0.05 0.05 0.05 0.05} word 5e-6 {9.0 0.03 0.03 0.03 0.03}] {
        set pulses {}
        set k 0
        foreach pj $energies {
            lappend pulses [energy_pulse [expr {8.0 * $k + 3.55}] $pj]
            incr k
        }
        lappend columns i(v$block) [list current $base $pulses]
    }
    record $name 50 $columns
}

set drivers [drivers_record drivers.txt]

test drivers-1 {leakage of each block} -body {
    set figures [calibration::drivers_figures $drivers [drivers_cycles $keys] $blocks 3.0]
    lmap block {control search write word} expected {2.4e-6 3.6e-6 4.8e-6 6e-6} {
        relative [dict get $figures leakage_${block}_w] $expected 1e-6
    }
} -result {1 1 1 1}

test drivers-2 {search line energy from toggled against still cycles} -body {
    set figures [calibration::drivers_figures $drivers [drivers_cycles $keys] $blocks 3.0]
    relative [dict get $figures search_line_pj] 0.08 1e-5
} -result 1

test drivers-3 {control energy is the mean steady energy and the idle search energy} -body {
    set figures [calibration::drivers_figures $drivers [drivers_cycles $keys] $blocks 3.0]
    relative [dict get $figures control_pj] 1.24 1e-5
} -result 1

test drivers-4 {the means do not depend on the order of the cycles} -body {
    set swapped [drivers_record drivers_swapped.txt {9.0 1.50 1.30 0.14 0.10} {9.0 1.10 1.02 1.04 1.00}]
    set figures [calibration::drivers_figures $swapped [drivers_cycles $keys] $blocks 3.0]
    list [relative [dict get $figures search_line_pj] 0.08 1e-5] [relative [dict get $figures control_pj] 1.24 1e-5]
} -result {1 1}

test drivers-5 {a key that changes some bits only fails} -body {
    calibration::drivers_figures $drivers [drivers_cycles {0xA5C3 0xA5C3 0xA5C2 0xA5C3 0xA5C3}] $blocks 3.0
} -returnCodes error -result {drivers cycle 1 changes 1 key bits, neither none nor all}

test drivers-6 {cycles without a toggled search fail} -body {
    calibration::drivers_figures $drivers [drivers_cycles {0xA5C3 0xA5C3 0xA5C3 0xA5C3 0xA5C3}] $blocks 3.0
} -returnCodes error -result {mean of no values}

test drivers-7 {a missing column fails} -body {
    calibration::drivers_figures $drivers [drivers_cycles $keys] [dict replace $blocks word i(vwl)] 3.0
} -returnCodes error -match glob -result {*no column i(vwl)*}

test drivers-8 {a block without a column fails} -body {
    calibration::drivers_figures $drivers [drivers_cycles $keys] [dict remove $blocks write] 3.0
} -returnCodes error -result {no current column given for the write block}

test drivers-9 {an empty or garbled file fails} -body {
    list [catch {calibration::drivers_figures [text_file empty_drivers.txt ""] [drivers_cycles $keys] $blocks 3.0}] \
        [catch {calibration::drivers_figures [file join $cases garbled.txt] [drivers_cycles $keys] $blocks 3.0}]
} -result {1 1}

# The pins beside the four blocks: pre takes 0.04 pJ a cycle at 1.2 V, and key0 stands for all 16
# key pins, 0.34 and 0.30 pJ in the toggled cycles and 0.02 pJ in the still ones. Its source sits
# at 0.6 V, so its current pulses carry half those energies.
proc half_supply {t} {
    return 0.6
}

proc pins_record {name} {
    set columns [list v(vdd) supply]
    foreach {block base energies} [list control 2e-6 {9.0 1.00 1.04 1.02 1.10} search 3e-6 {9.0 1.30 1.50 0.10 0.14} \
            write 4e-6 {9.0 0.05 0.05 0.05 0.05} word 5e-6 {9.0 0.03 0.03 0.03 0.03} \
            pre 1e-7 {9.0 0.04 0.04 0.04 0.04} key0 1e-7 {9.0 0.68 0.60 0.04 0.04}] {
        set pulses {}
        set k 0
        foreach pj $energies {
            lappend pulses [energy_pulse [expr {8.0 * $k + 3.55}] $pj]
            incr k
        }
        lappend columns i(v$block) [list current $base $pulses]
    }
    lappend columns v(pre_src) supply v(key0_src) half_supply
    record $name 50 $columns
}

set pinned [pins_record pinned_drivers.txt]
set pin_blocks [concat $blocks [list control_pins {i(vpre) v(pre_src)} search_pins {i(vkey0) v(key0_src)}]]

test drivers-10 {pins count with the block they drive, each at its own source voltage} -body {
    set figures [calibration::drivers_figures $pinned [drivers_cycles $keys] $pin_blocks 3.0]
    list [relative [dict get $figures search_line_pj] 0.09875 1e-5] [relative [dict get $figures control_pj] 1.30 1e-5] \
        [relative [dict get $figures leakage_control_pins_w] 1.2e-7 1e-6] [relative [dict get $figures leakage_search_pins_w] 0.6e-7 1e-6]
} -result {1 1 1 1}

test drivers-11 {without pin columns the blocks alone are counted} -body {
    set figures [calibration::drivers_figures $pinned [drivers_cycles $keys] $blocks 3.0]
    list [relative [dict get $figures search_line_pj] 0.08 1e-5] [relative [dict get $figures control_pj] 1.24 1e-5] \
        [dict exists $figures leakage_control_pins_w]
} -result {1 1 0}

test drivers-12 {a pin block with an unpaired column fails} -body {
    calibration::drivers_figures $pinned [drivers_cycles $keys] [dict replace $pin_blocks search_pins {i(vkey0) v(key0_src) i(vkey1)}] 3.0
} -returnCodes error -match glob -result {*not pairs of a current and a voltage*}

# energy over a window: 1 mA on 1.2 V for 2 ns
set steady [record steady.txt 4 {v(vdd) supply i(vdd) {current 1e-3 {}}}]

test window-1 {energy of a steady current over a window} -body {
    set table [wave::read_table $steady]
    relative [calibration::window_energy $table i(vdd) 1e-9 3e-9] 2.4e-12 1e-6
} -result 1

test window-2 {a window beyond the record fails} -body {
    calibration::window_energy [wave::read_table $steady] i(vdd) 3e-9 5e-9
} -returnCodes error -match glob -result {*outside the record*}

test window-3 {a record shorter than the leakage window fails} -body {
    set short [record short.txt 2 {v(vdd) supply i(vdd) {current 1e-6 {}}}]
    calibration::leakage [wave::read_table $short] i(vdd)
} -returnCodes error -match glob -result {*outside the record*}

# parameters from figures with unequal values
proc row_figures {args} {
    set figures [dict create rise_ns 0.8 fall_write_ns 0.6 leakage_row_w 1e-8]
    for {set case 1} {$case <= 8} {incr case} {
        dict set figures fall_case${case}_ns [expr {0.4 + 0.01 * $case}]
        dict set figures energy_case${case}_pj [expr {0.05 * $case}]
    }
    return [dict merge $figures $args]
}

proc drivers_figures {args} {
    return [dict merge {search_line_pj 0.08 control_pj 1.2 leakage_control_w 2e-8 leakage_search_w 3e-8
        leakage_write_w 4e-8 leakage_word_w 5e-8} $args]
}

test parameters-1 {names in the model's order, leakage of 16 rows and the blocks} -body {
    set values [calibration::parameters [row_figures] [drivers_figures] 1.2]
    list [dict keys $values] [relative [dict get $values fall_case3_ns] 0.43 1e-9] \
        [relative [dict get $values leakage_uw] 0.30 1e-9]
} -result {{supply_v rise_ns fall_case1_ns fall_case2_ns fall_case3_ns fall_case4_ns fall_case5_ns fall_case6_ns fall_case7_ns fall_case8_ns fall_write_ns energy_case1_pj energy_case2_pj energy_case3_pj energy_case4_pj energy_case5_pj energy_case6_pj energy_case7_pj energy_case8_pj search_line_pj control_pj leakage_uw} 1 1}

test parameters-2 {a missing figure fails} -body {
    calibration::parameters [dict remove [row_figures] fall_case5_ns] [drivers_figures] 1.2
} -returnCodes error -match glob -result {*fall_case5_ns*}

test parameters-3 {a delay that is not positive fails} -body {
    calibration::parameters [row_figures fall_case2_ns 0.0] [drivers_figures] 1.2
} -returnCodes error -result {parameter fall_case2_ns is not a positive delay: 0.0}

test parameters-4 {a negative energy fails} -body {
    calibration::parameters [row_figures] [drivers_figures search_line_pj -0.01] 1.2
} -returnCodes error -result {parameter search_line_pj is a negative energy: -0.01}

test parameters-5 {a negative leakage fails} -body {
    calibration::parameters [row_figures leakage_row_w -1e-8] [drivers_figures] 1.2
} -returnCodes error -match glob -result {parameter leakage_uw is a negative power: *}

test parameters-6 {infinite and undefined figures fail} -body {
    list [catch {calibration::parameters [row_figures energy_case4_pj Inf] [drivers_figures] 1.2}] \
        [catch {calibration::parameters [row_figures rise_ns NaN] [drivers_figures] 1.2}]
} -result {1 1}

test flag-1 {the flag rise and the slowest fall of the parameters} -body {
    set values [calibration::parameters [row_figures fall_case3_ns 0.7] [drivers_figures] 1.2]
    calibration::flag_delays $values
} -result {flag_rise_ns 0.8 flag_fall_ns 0.7}

test flag-2 {the slowest fall is taken in either order} -body {
    set first [calibration::flag_delays {rise_ns 0.8 fall_case1_ns 0.6 fall_write_ns 0.4}]
    set last [calibration::flag_delays {rise_ns 0.8 fall_case1_ns 0.4 fall_write_ns 0.6}]
    list [dict get $first flag_fall_ns] [dict get $last flag_fall_ns]
} -result {0.6 0.6}

test flag-3 {the write fall counts among the falls} -body {
    dict get [calibration::flag_delays {rise_ns 0.8 fall_case1_ns 0.4 fall_write_ns 0.9}] flag_fall_ns
} -result 0.9

test flag-4 {parameters without a rise or without falls fail} -body {
    list [catch {calibration::flag_delays {fall_case1_ns 0.4}}] [catch {calibration::flag_delays {rise_ns 0.8}}]
} -result {1 1}

test energy-1 {one energy a search, in order} -body {
    calibration::energy_record [text_file energies.txt "1 2.5\n2 0.125\n3 3.0\n"] 3
} -result {2.5 0.125 3.0}

test energy-2 {fewer searches than the run fails} -body {
    calibration::energy_record [text_file short_energies.txt "1 2.5\n2 0.125\n"] 3
} -returnCodes error -match glob -result {*holds 2 searches of 3}

test energy-3 {a search out of order fails} -body {
    calibration::energy_record [text_file order.txt "1 2.5\n3 0.125\n2 3.0\n"] 3
} -returnCodes error -match glob -result {*line 2 holds search 3 where search 2 belongs}

test energy-4 {a garbled line fails} -body {
    list [catch {calibration::energy_record [text_file garbled_energies.txt "1 2.5\n2 nan\n3 3.0\n"] 3}] \
        [catch {calibration::energy_record [text_file extra.txt "1 2.5\n2 0.1 pJ\n3 3.0\n"] 3}]
} -result {1 1}

test energy-5 {a negative energy fails} -body {
    calibration::energy_record [text_file negative.txt "1 2.5\n2 -0.1\n"] 2
} -returnCodes error -match glob -result {*search 2 has a negative energy*}

test energy-6 {an empty or missing record fails} -body {
    list [catch {calibration::energy_record [text_file no_energies.txt ""] 3}] \
        [catch {calibration::energy_record [file join $scratch absent.txt] 3}]
} -result {1 1}

finish
