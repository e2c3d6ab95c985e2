namespace eval input_select {
    namespace import ::frame::rect
}

# The search-line and write drivers select their input alike: a test_sel inverter (tsn) and two
# transmission gates at the same places in the lower row. This draws the wiring of test_sel and
# tsn to the four gates, in the current cell.
proc input_select::draw {} {
    # tsn: inverter drains, poly line to g1, Metal1 over the pmos to g2'
    rect m1 3.92 2.47 4.08 2.73
    rect m1 3.95 2.47 4.11 5.21
    rect poly 2.38 2.27 2.51 3.24
    rect poly 2.38 3.11 4.04 3.24
    rect poly 3.74 3.025 4.04 3.325
    rect pc 3.81 3.095 3.97 3.255
    rect m1 3.81 3.045 4.11 3.305
    rect poly 2.89 4.38 3.02 5.28
    rect poly 2.805 4.98 3.105 5.28
    rect pc 2.875 5.05 3.035 5.21
    rect m1 2.875 5.00 3.035 5.26
    rect m1 2.875 5.05 4.11 5.21

    # test_sel: g2 and T below the nmos, riser on Metal2 to g1' above the pmos
    rect poly 2.89 1.99 3.02 2.93
    rect poly 2.805 1.99 3.105 2.29
    rect pc 2.875 2.06 3.035 2.22
    rect poly 4.05 1.99 4.35 2.29
    rect pc 4.12 2.06 4.28 2.22
    rect m1 2.875 2.06 4.28 2.22
    rect m1 2.875 2.01 3.035 2.27
    rect m1 4.12 2.01 4.28 2.27
    rect m1 3.94 1.99 4.20 2.29
    rect via1 3.97 2.04 4.17 2.24
    rect m2 3.88 1.95 4.26 2.33
    rect m2 3.97 1.95 4.17 5.73
    rect via1 3.97 5.48 4.17 5.68
    rect m1 3.94 5.43 4.20 5.73
    rect m1 2.365 5.50 4.20 5.66
    rect m1 2.365 5.45 2.525 5.71
    rect poly 2.38 4.38 2.51 5.73
    rect poly 2.295 5.43 2.595 5.73
    rect pc 2.365 5.50 2.525 5.66
}
