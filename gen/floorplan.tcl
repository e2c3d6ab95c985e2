# estimated row floorplan for schematic wire loads
#
# Left to right a row holds bits 0 to 3, seg_ctrl, bits 4 to 15 and ml_sense; the rep detector
# of seg_ctrl (evl inverter and NOR) sits beside ml_sense at the end of the replica line. The
# column nets (bit lines, search lines) and the control trunks (lat, evl, pch_n at both
# controller columns) run vertically and each row carries one row height of them. Wires are
# taken as 0.2 fF/um, a minimum-width Metal2/Metal3 line between neighbours.

namespace eval floorplan {
    variable bits 16
    variable bit_pitch_um 5.0
    variable row_height_um 4.0
    variable ctrl_width_um 8.0
    variable sense_width_um 8.0
    variable wire_fF_per_um 0.2
}

# net -> estimated length in um, for the nets of one row
proc floorplan::row_wires {} {
    variable bits
    variable bit_pitch_um
    variable row_height_um
    variable ctrl_width_um
    variable sense_width_um

    set row_um [expr {$bits * $bit_pitch_um + $ctrl_width_um + $sense_width_um}]
    set seg2_um [expr {10 * $bit_pitch_um}]
    set to_sense_um [expr {12 * $bit_pitch_um + $sense_width_um / 2.0}]

    set wires [dict create wl $row_um]
    for {set i 0} {$i < $bits} {incr i} {
        foreach group {bl blb sl slb} {
            dict set wires $group$i $row_height_um
        }
    }
    dict set wires lat $row_height_um
    dict set wires evl [expr {2 * $row_height_um}]
    dict set wires pch_n [expr {2 * $row_height_um}]

    # segment 1 chain
    dict set wires m1 [expr {4 * $bit_pitch_um}]
    foreach net {c1 c2 c3} {
        dict set wires $net $bit_pitch_um
    }
    dict set wires f1 [expr {$ctrl_width_um / 2.0}]

    # segment 2 and the nets that cross it to ml_sense
    dict set wires nl $to_sense_um
    dict set wires vg $seg2_um
    dict set wires rep $to_sense_um
    dict set wires en2 [expr {$ctrl_width_um / 2.0}]
    # the rep detector (evl inverter and NOR) sits at the sense end of the replica line
    dict set wires en3 [expr {2 * $bit_pitch_um}]

    # segment 3
    dict set wires ml [expr {2 * $bit_pitch_um}]
    dict set wires t0 $bit_pitch_um
    dict set wires t1 $bit_pitch_um
    dict set wires f3 [expr {$sense_width_um / 2.0}]
    dict set wires match [expr {$sense_width_um / 2.0}]
    return $wires
}
