source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# A core of two rows on shared lines a and b, and a driver on a; the driver's output port is
# called y, and the core also has a net c that no leaf touches.
set schematic [text_file core_schematic.spice {.subckt leaf_row a b vdd vss
.ends
.subckt hawcam_core a b c vdd vss
xrow0 a b vdd vss leaf_row
xrow1 a b vdd vss leaf_row
xdrv in a vdd vss leaf_drv
.ends
}]

# a: 10 fF to vss, 2 fF to b, 0.5 fF to an inner node; b: 2 fF to a, 3 fF to vss; c: 1.5 fF
set extracted [text_file core_extracted.spice {* extracted
.subckt hawcam_core a b c vdd vss
X0 a b vss vss sg13_lv_nmos w=1u l=0.13u
C0 a vss 1e-14
C1 a b 2e-15
C2 xrow0_n a 0.5f
C3 b vss 3e-15
C4 c
+ vdd 1.5e-15
.ends
}]

# each row carries 1 fF on a and 0.5 fF on b, the driver 2 fF on its output
set row [text_file row.spice {* row
.subckt leaf_row a b vdd vss
C0 a vss 1e-15
C1 b vss 0.5e-15
.ends
}]
set driver [text_file driver.spice {* driver
.subckt leaf_drv in y vdd vss
C0 y vss 2e-15
C1 in vss 0.7e-15
.ends
}]

proc wire {output net} {
    if {[regexp -line "^$net (\\S+)\$" $output -> value]} {
        return $value
    }
    return ""
}

test core_wires-1 {the leaves' share is taken off each net} -body {
    lassign [measure core_wires.tcl $schematic $extracted $row $driver] status output
    list $status [near [wire $output a] 8.5 0.005] [near [wire $output b] 4.0 0.005] \
        [near [wire $output c] 1.5 0.005]
} -result {0 1 1 1}

test core_wires-2 {the order of the leaves does not matter} -body {
    lassign [measure core_wires.tcl $schematic $extracted $driver $row] status output
    list $status [near [wire $output a] 8.5 0.005] [near [wire $output b] 4.0 0.005]
} -result {0 1 1}

test core_wires-3 {with no leaf, the whole net} -body {
    lassign [measure core_wires.tcl $schematic $extracted] status output
    list $status [near [wire $output a] 12.5 0.005] [near [wire $output b] 5.0 0.005]
} -result {0 1 1}

test core_wires-4 {supplies and inner nodes are not wires} -body {
    lassign [measure core_wires.tcl $schematic $extracted $row] status output
    list $status [wire $output vss] [wire $output vdd] [wire $output xrow0_n]
} -result {0 {} {} {}}

test core_wires-5 {a leaf that carries more than the core fails} -body {
    set heavy [text_file heavy.spice {* heavy
.subckt leaf_row a b vdd vss
C0 a vss 9e-15
.ends
}]
    lassign [measure core_wires.tcl $schematic $extracted $heavy] status output message
    list $status [string match *carry* $message]
} -result {1 1}

test core_wires-10 {a leaf that carries a little more than the core gives no wire} -body {
    set edge [text_file edge.spice {* edge
.subckt leaf_row a b vdd vss
C0 b vss 2.7e-15
.ends
}]
    lassign [measure core_wires.tcl $schematic $extracted $edge] status output
    list $status [wire $output b] [near [wire $output a] 12.5 0.005]
} -result {0 0.00 1}

test core_wires-6 {a garbled capacitance fails} -body {
    set garbled [text_file garbled.spice {* garbled
.subckt hawcam_core a b c vdd vss
C0 a vss ten
.ends
}]
    lassign [measure core_wires.tcl $schematic $garbled] status output message
    list $status [string match *unreadable* $message]
} -result {1 1}

test core_wires-7 {a missing netlist fails} -body {
    lassign [measure core_wires.tcl $schematic [file join $scratch none.spice]] status
    set status
} -result 1

test core_wires-8 {a leaf with no instance in the core fails} -body {
    set stray [text_file stray.spice {* stray
.subckt leaf_other a vss
C0 a vss 1e-15
.ends
}]
    lassign [measure core_wires.tcl $schematic $extracted $stray] status output message
    list $status [string match *instance* $message]
} -result {1 1}

test core_wires-9 {an extraction with no capacitor fails} -body {
    set bare [text_file bare.spice {* bare
.subckt hawcam_core a b c vdd vss
X0 a b vss vss sg13_lv_nmos w=1u l=0.13u
.ends
}]
    lassign [measure core_wires.tcl $schematic $bare] status
    set status
} -result 1

finish
