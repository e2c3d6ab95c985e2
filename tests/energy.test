source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# The supply delivers a current ramping from 0 to 1 mA over 10 ns at 1 V, so ngspice reports
# i(vdd) from 0 to -1 mA. Energy over the ramp is 5 pJ.
set ramp [table ramp.txt {time i(vdd) v(vdd)} {{0 0 1} {10e-9 -1e-3 1} {20e-9 -1e-3 1}}]

proc window {name body} {
    text_file $name "current i(vdd)\nsupply v(vdd)\n$body"
}

test energy-1 {ramp energy and mean power} -body {
    lassign [measure energy.tcl $ramp [window one.txt "window 0 10n 1\n"]] status output
    list $status [near [figure $output energy_pj] 5.0 1e-3] [near [figure $output power_uw] 500.0 1e-2]
} -result {0 1 1}

test energy-2 {energy is shared over the count, power is not} -body {
    lassign [measure energy.tcl $ramp [window two.txt "window 10n 20n 2\n"]] status output
    list $status [near [figure $output energy_pj] 5.0 1e-3] [near [figure $output power_uw] 1000.0 1e-2]
} -result {0 1 1}

test energy-3 {a sinking supply gives negative energy} -body {
    set sink [table sink.txt {time i(vdd) v(vdd)} {{0 1e-3 1.2} {10e-9 1e-3 1.2}}]
    lassign [measure energy.tcl $sink [window sink_window.txt "window 0 10n 1\n"]] status output
    list $status [near [figure $output energy_pj] -12.0 1e-3]
} -result {0 1}

test energy-4 {window outside the record fails} -body {
    lassign [measure energy.tcl $ramp [window outside.txt "window 0 30n 1\n"]] status output
    list $status [figure $output energy_pj] [figure $output power_uw]
} -result {1 {} {}}

test energy-5 {missing current column fails} -body {
    set spec [text_file other.txt "current i(vdda)\nsupply v(vdd)\nwindow 0 10n 1\n"]
    lassign [measure energy.tcl $ramp $spec] status output
    list $status [figure $output energy_pj]
} -result {1 {}}

test energy-6 {zero count fails} -body {
    lassign [measure energy.tcl $ramp [window zero.txt "window 0 10n 0\n"]] status output
    list $status [figure $output energy_pj]
} -result {1 {}}

test energy-7 {garbled data fails} -body {
    set spec [text_file garbled_window.txt "current v(a)\nsupply v(a)\nwindow 0 1n 1\n"]
    lassign [measure energy.tcl [file join $cases garbled.txt] $spec] status output
    list $status [figure $output energy_pj]
} -result {1 {}}

test energy-8 {missing window line fails} -body {
    lassign [measure energy.tcl $ramp [text_file nowindow.txt "current i(vdd)\nsupply v(vdd)\n"]] status output
    list $status [figure $output energy_pj]
} -result {1 {}}

test energy-9 {two records add their energy, counts and windows, in either order} -body {
    set flat [table flat.txt {time i(vdd) v(vdd)} {{0 -2e-3 1} {10e-9 -2e-3 1}}]
    set flat_window [window flat_window.txt "window 0 10n 4\n"]
    set ramp_window [window ramp_window.txt "window 0 10n 1\n"]
    lassign [measure energy.tcl $ramp $ramp_window $flat $flat_window] status_1 output_1
    lassign [measure energy.tcl $flat $flat_window $ramp $ramp_window] status_2 output_2
    list $status_1 [near [figure $output_1 energy_pj] 5.0 1e-3] [near [figure $output_1 power_uw] 1250.0 1e-2] \
        $status_2 [near [figure $output_2 energy_pj] 5.0 1e-3] [near [figure $output_2 power_uw] 1250.0 1e-2]
} -result {0 1 1 0 1 1}

test energy-10 {an odd number of arguments fails} -body {
    lassign [measure energy.tcl $ramp [window odd.txt "window 0 10n 1\n"] $ramp] status output
    list $status [figure $output energy_pj]
} -result {2 {}}

finish
