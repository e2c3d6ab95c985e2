#!/usr/bin/env tclsh
# usage: tclsh gen/run_model.tcl, as signoff's model bench

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "run_model.tcl: $name is not set"
        exit 2
    }
}
set root [pwd]
source [file join $root gen bench_model.tcl]
source [file join $root meas model_calibration.tcl]
source [file join $root gen launch.tcl]

set random_searches 4096
set random_seed 20261222
set repeated_searches 64

proc fail {message} {
    puts stderr "run_model.tcl: $message"
    exit 1
}

proc need {path} {
    if {![file readable $path]} {
        fail "cannot read $path (run make netlists extracted)"
    }
    return $path
}

proc write_file {path text} {
    set out [open $path w]
    puts -nonewline $out $text
    close $out
}

# waits for the given decks and checks their logs; a failed deck ends the bench once no deck runs
proc wait_for {names} {
    set failures [launch::wait $names]
    foreach name $names {
        if {[dict exists $failures $name]} {
            puts stderr "run_model.tcl: $name deck failed: [dict get $failures $name]"
        }
        puts "$name deck: [launch::processor_time $name] s of processor time"
    }
    if {[dict size $failures]} {
        launch::stop
        exit 1
    }
}

# the store node read back at the start of the core deck shows that the .ic took
proc check_start_level {log expected} {
    set in [open $log]
    set text [read $in]
    close $in
    if {![regexp -line "start level of \\S+ (\\S+)" $text -> level] || ![wave::is_number $level]} {
        fail "$log holds no start level of $deck::start_node"
    }
    if {abs($level - $expected) > 0.1 * $::env(SIGNOFF_VDD)} {
        fail "$deck::start_node starts at $level V, not at $expected V: the words were not set"
    }
}

proc run_vvp {image arguments} {
    if {[catch {exec vvp $image {*}$arguments 2>@1} output]} {
        fail "the model run failed:\n$output"
    }
    if {[regexp -nocase -line {^(vvp )?(fatal|error).*$} $output line]} {
        fail "the model run failed: $line"
    }
    return $output
}

set started [clock milliseconds]
set dir $env(SIGNOFF_DIR)
set drivers_netlist [need [file join $root build drivers_write.spice]]
set core_netlist [need [file join $root build hawcam_core.spice]]
set header [need $env(SIGNOFF_HEADER)]
set netlist [need $env(SIGNOFF_NETLIST)]

# The core deck runs beside the load deck, and then beside the two block decks, which take
# their row loads from the load deck.
launch::deck core [file join $dir core] \
    [model_bench::core_deck [list $header $netlist $drivers_netlist $core_netlist]]
launch::deck load [file join $dir load] [model_bench::load_deck [list $header $netlist]]
wait_for load
if {[catch {calibration::row_loads [file join $dir load model_load.txt] [model_bench::load_rises] \
        [model_bench::search_pairs]} loads]} {
    puts stderr "run_model.tcl: row loads: $loads"
    wait_for core
    exit 1
}
puts [format "one row's load: evl %.2f fF, pch_n %.2f fF, search lines %.2f to %.2f fF" \
    [dict get $loads evl] [dict get $loads pch_n] \
    [tcl::mathfunc::min {*}[lmap net [model_bench::search_nets] {dict get $loads $net}]] \
    [tcl::mathfunc::max {*}[lmap net [model_bench::search_nets] {dict get $loads $net}]]]
launch::deck row [file join $dir row] \
    [model_bench::row_deck [list $header $netlist $drivers_netlist] $loads]
launch::deck drivers [file join $dir drivers] \
    [model_bench::drivers_deck [list $header $netlist $drivers_netlist] $drivers_netlist $loads]
wait_for {row drivers core}
check_start_level [file join $dir core run.log] [model_bench::start_level $env(SIGNOFF_VDD)]

# calibration
if {[catch {
    set row [calibration::row_figures [file join $dir row model_row.txt] [model_bench::row_schedule] \
        [model_bench::current_column row] $deck::short_precharge_ns]
    set drivers [calibration::drivers_figures [file join $dir drivers model_drivers.txt] \
        [model_bench::drivers_cycles] [dict merge [model_bench::current_columns {control search write word}] [model_bench::pin_columns]] \
        $deck::short_precharge_ns]
    set parameters [calibration::parameters $row $drivers $env(SIGNOFF_VDD)]
    set flags [calibration::flag_delays $parameters]
} message]} {
    fail "calibration: $message"
}
puts [format "row rises from a low flag: %s ns, after a glitch: %.4f ns" \
    [join [lmap t [dict get $row rises_ns] {format %.4f $t}] {, }] [dict get $row rise_glitch_ns]]
set lines [list "# $env(SIGNOFF_CORNER), $env(SIGNOFF_VDD) V, $env(SIGNOFF_TEMP) C, from the row and periphery decks of the model bench"]
foreach {name value} $parameters {
    lappend lines [format "%-16s %.6g" $name $value]
}
set params [file join $dir model.params]
write_file $params "[join $lines \n]\n"
puts "calibration in $params:"
puts [join [lrange $lines 1 end] \n]
puts [format "flag_rise_ns = %.4f" [dict get $flags flag_rise_ns]]
puts [format "flag_fall_ns = %.4f" [dict get $flags flag_fall_ns]]

# the model on the core deck's searches
set image [file join $dir model.vvp]
if {[catch {exec iverilog -g2012 -o $image [file join $root model hawcam_core.sv] \
        [file join $root model hawcam_core_tb.sv] 2>@1} output]} {
    fail "iverilog failed:\n$output"
}
set timed [model_bench::core_cycles]
set from [model_bench::core_from $timed]
set stimulus [file join $dir model_core.stim]
write_file $stimulus [model_bench::stimulus $timed [model_bench::core_words] $from]
set record [file join $dir model_core.txt]
run_vvp $image [list +hawcam_params=$params +hawcam_stimulus=$stimulus +hawcam_record=$record]

# model against transistors, every flag edge after the warm-up
set spec [file join $dir model_error.spec]
write_file $spec "supply v(vdd)\ntrigger v(pre) fall\ncolumns [join [deck::match_columns]]\nfrom [deck::seconds $from]\n"
if {[catch {exec tclsh [file join $root meas model_error.tcl] [file join $dir core model_core.txt] \
        $record $spec 2>@1} output]} {
    fail "model_error.tcl failed:\n$output"
}
puts $output

# random searches on the model, with the energy of each for the datasheet
set energy_record [file join $dir model_energy.txt]
set output [run_vvp $image [list +hawcam_params=$params +hawcam_searches=$random_searches \
    +hawcam_seed=$random_seed +hawcam_energy=$energy_record +hawcam_repeat=$repeated_searches]]
foreach name {searches search_energy_total_pj search_cycle_ns repeat_searches repeat_energy_pj} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> figure($name)] || ![wave::is_number $figure($name)]} {
        fail "the random model run printed no $name:\n$output"
    }
}
if {$figure(searches) != $random_searches} {
    fail "the random model run counted $figure(searches) searches of $random_searches"
}
if {$figure(repeat_searches) != $repeated_searches} {
    fail "the repeated key was counted in $figure(repeat_searches) searches of $repeated_searches"
}

# each record line is rounded to 1e-6 pJ
if {[catch {calibration::energy_record $energy_record $random_searches} energies]} {
    fail "energy record: $energies"
}
set recorded [tcl::mathop::+ {*}$energies]
if {abs($recorded - $figure(search_energy_total_pj)) > 1e-6 * ($random_searches + 1)} {
    fail "the energy record sums to $recorded pJ, the model's total is $figure(search_energy_total_pj) pJ"
}
set energy [expr {$figure(search_energy_total_pj) / $figure(searches)}]
puts [format "energy_pj = %.4f" $energy]
puts [format "power_uw = %.3f" [expr {$energy / $figure(search_cycle_ns) * 1e3}]]
puts [format "repeat_energy_pj = %.4f" $figure(repeat_energy_pj)]
puts [format "model bench: %.1f s of wall time" [expr {([clock milliseconds] - $started) / 1000.0}]]
