source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# An ideal inverter switching at vm, swept from 0 to 1 V, with its jump as two rows at vm.
proc step_curve {name vm} {
    table $name {v-sweep v(out)} [list {0 1} [list $vm 1] [list $vm 0] {1 0}]
}

# With steps at vm_d (d to db) and vm_db (db to d), the lobes are min(vm_d, 1 - vm_db) and
# min(1 - vm_d, vm_db).
proc butterfly {vm_d vm_db} {
    set first [step_curve force_d_$vm_d.txt $vm_d]
    set second [step_curve force_db_$vm_db.txt $vm_db]
    measure snm.tcl $first $second
}

test snm-1 {symmetric ideal steps give half the supply} -body {
    lassign [butterfly 0.5 0.5] status output
    list $status [near [figure $output hold_snm_mv] 500 0.5]
} -result {0 1}

test snm-2 {the smaller lobe is the upper one} -body {
    lassign [butterfly 0.3 0.5] status output
    list $status [near [figure $output hold_snm_mv] 300 0.5]
} -result {0 1}

test snm-3 {the smaller lobe is the lower one} -body {
    lassign [butterfly 0.7 0.5] status output
    list $status [near [figure $output hold_snm_mv] 300 0.5]
} -result {0 1}

test snm-4 {file order does not matter} -body {
    set first [step_curve a_0.35.txt 0.35]
    set second [step_curve b_0.55.txt 0.55]
    lassign [measure snm.tcl $first $second] status_1 output_1
    lassign [measure snm.tcl $second $first] status_2 output_2
    list $status_1 $status_2 [near [figure $output_1 hold_snm_mv] 350 0.5] \
        [near [figure $output_2 hold_snm_mv] 350 0.5]
} -result {0 0 1 1}

# A gain of 5 between 0.4 and 0.6 V shrinks each lobe from 500 to 400 mV.
test snm-5 {finite gain} -body {
    set rows {}
    for {set i 0} {$i <= 100} {incr i} {
        set x [expr {$i / 100.0}]
        lappend rows [list $x [expr {min(1.0, max(0.0, 1.0 - ($x - 0.4) / 0.2))}]]
    }
    set first [table gain_d.txt {v-sweep v(db)} $rows]
    set second [table gain_db.txt {v-sweep v(d)} $rows]
    lassign [measure snm.tcl $first $second] status output
    list $status [near [figure $output hold_snm_mv] 400 0.5]
} -result {0 1}

test snm-6 {a cell with one stable state has no margin} -body {
    set first [step_curve mono_d.txt 0.5]
    set second [table mono_db.txt {v-sweep v(d)} {{0 0.2} {1 0.2}}]
    lassign [measure snm.tcl $first $second] status output
    list $status [figure $output hold_snm_mv]
} -result {0 0.0}

test snm-7 {missing file fails} -body {
    lassign [measure snm.tcl [step_curve here.txt 0.5] [file join $scratch absent.txt]] status output message
    list $status [figure $output hold_snm_mv] [string match *absent.txt* $message]
} -result {1 {} 1}

test snm-8 {garbled file fails} -body {
    lassign [measure snm.tcl [step_curve here.txt 0.5] [file join $cases garbled.txt]] status output
    list $status [figure $output hold_snm_mv]
} -result {1 {}}

test snm-9 {a file with one column fails} -body {
    set single [text_file single.txt " v-sweep\n 0\n 1\n"]
    lassign [measure snm.tcl [step_curve here.txt 0.5] $single] status output
    list $status [figure $output hold_snm_mv]
} -result {1 {}}

test snm-10 {wrong argument count fails} -body {
    lindex [measure snm.tcl [step_curve here.txt 0.5]] 0
} -result 2

finish
