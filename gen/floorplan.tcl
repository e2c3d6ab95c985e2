# estimated feed wires of the core, from its drivers to the array, which the drawn rows do not
# carry; wires are taken as 0.2 fF/um, a minimum-width Metal2/Metal3 line between neighbours

namespace eval floorplan {
    variable wire_fF_per_um 0.2

    # search lines and bitlines from the drivers under the array into the first row
    variable column_feed_um 10.0

    # evl and pch_n from the pre-driver under the controller column, and on to the sense column
    # at the far end of the row, which lat reaches alone
    variable trunk_feed_um {evl 140.0 pch_n 140.0 lat 120.0}

    # word lines from the decoder beside the array
    variable word_feed_um 5.0
}

# net -> estimated feed length in um, for the nets of the core
proc floorplan::core_wires {} {
    variable column_feed_um
    variable trunk_feed_um
    variable word_feed_um
    set wires [dict create {*}$trunk_feed_um]
    for {set i 0} {$i < 16} {incr i} {
        foreach group {bl blb sl slb} {
            dict set wires $group$i $column_feed_um
        }
        dict set wires wl$i $word_feed_um
    }
    return $wires
}
