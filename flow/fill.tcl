# fill without the kit's decap cells goes in before detailed routing, where it routes clean
filler_placement $::env(FILL_CELLS)
check_placement
