#!/usr/bin/env tclsh
# usage: tclsh doc/plot_datasheet.tcl RUN SWEEP OUTDIR
#
# RUN is a signoff run folder of signoff/hawcam.toml (build/signoff/hawcam), SWEEP the folder of
# `make delay-sweep`. gnuplot draws the pictures.

source [file join [file dirname [info script]] .. meas wave.tcl]

if {[llength $argv] != 3} {
    puts stderr "usage: plot_datasheet.tcl RUN SWEEP OUTDIR"
    exit 2
}
lassign $argv run sweep outdir
if {[auto_execok gnuplot] eq ""} {
    puts stderr "plot_datasheet.tcl: gnuplot is not installed"
    exit 1
}
file mkdir $outdir
set work [file join $sweep plots]
file mkdir $work

proc write_file {path text} {
    set out [open $path w]
    puts -nonewline $out $text
    close $out
}

proc need {path} {
    if {![file isfile $path]} {
        error "no file $path"
    }
    return $path
}

proc gnuplot {name script} {
    global work outdir
    set path [file join $work $name.gp]
    write_file $path "set terminal pngcairo size 640,400 font \"sans,10\"\nset output \"[file join $outdir $name.png]\"\n$script\n"
    exec gnuplot $path
}

# delay over corners and temperature
set lines {}
foreach corner {tt ss ff sf fs} {
    set in [open [need [file join $sweep delay_$corner spec values.csv]]]
    foreach row [lrange [split [string trim [read $in]] \n] 1 end] {
        lassign [split $row ,] name where value
        if {$name eq "delay_slow" && [regexp {temp=(\S+) vdd=(\S+)} $where -> temp vdd]} {
            lappend points($corner) [list $temp $value]
        }
    }
    close $in
    if {![info exists points($corner)]} {
        error "no delay figures for $corner in $sweep"
    }
    set data [join [lmap point [lsort -real -index 0 $points($corner)] {join $point " "}] \n]
    write_file [file join $work delay_$corner.dat] "$data\n"
    lappend lines "\"[file join $work delay_$corner.dat]\" using 1:2 with linespoints title \"$corner\""
}
gnuplot delay_corners "set xlabel \"temperature (C)\"\nset ylabel \"pre pin to match pin (ns)\"
set title \"extracted row with its drivers, case 8, 1.08 V\"
set key outside right\nset grid\nset yrange \[0:1.6\]
set arrow from -20,1.5 to 85,1.5 nohead dashtype 2
plot [join $lines {, }]"

# match line of a case 6 search beside a case 8 one
set table [wave::read_table [need [file join $run spec word_cases tt word_cases.txt]]]
set times [wave::scale $table]
set pre [wave::column $table v(pre)]
set half [expr {[wave::mean $times [wave::column $table v(vdd)]] / 2.0}]
set panels {}
foreach {case fall} {6 7 8 9} {
    set start [wave::cross $times $pre $half fall $fall]
    set rows {}
    foreach t $times p $pre ml [wave::column $table v(xdut.ml)] nl [wave::column $table v(xdut.nl)] \
            en3 [wave::column $table v(xdut.en3)] match [wave::column $table v(match)] {
        set x [expr {($t - $start) * 1e9}]
        if {$x >= -0.5 && $x <= 3.0} {
            lappend rows "$x $p $ml $nl $en3 $match"
        }
    }
    set path [file join $work case$case.dat]
    write_file $path "[join $rows \n]\n"
    lappend panels "set title \"case $case\"
plot \"$path\" using 1:2 with lines title \"pre\", \"\" using 1:3 with lines lw 2 title \"ml\", \
\"\" using 1:4 with lines title \"nl\", \"\" using 1:5 with lines title \"en3\", \"\" using 1:6 with lines title \"match\""
}
gnuplot match_line "set terminal pngcairo size 900,380 font \"sans,10\"
set output \"[file join $outdir match_line.png]\"
set multiplot layout 1,2\nset xlabel \"time from the falling edge of pre (ns)\"\nset ylabel \"V\"
set yrange \[-0.1:1.4\]\nset grid\nset key bottom left
[join $panels \n]\nunset multiplot"

# butterfly curves of the store
set folder [file join $run spec snm tt_vdd_1.08_sample_1]
set forward [wave::read_table [need [file join $folder snm_d.txt]]]
set backward [wave::read_table [need [file join $folder snm_db.txt]]]
set rows {}
foreach s [wave::column $forward [lindex [dict get $forward names] 0]] r [wave::column $forward v(db)] {
    lappend rows "$s $r"
}
write_file [file join $work butterfly_d.dat] "[join $rows \n]\n"
set rows {}
foreach s [wave::column $backward [lindex [dict get $backward names] 0]] r [wave::column $backward v(d)] {
    lappend rows "$r $s"
}
write_file [file join $work butterfly_db.dat] "[join $rows \n]\n"
gnuplot butterfly "set terminal pngcairo size 440,420 font \"sans,10\"
set output \"[file join $outdir butterfly.png]\"
set size square\nset xlabel \"d (V)\"\nset ylabel \"db (V)\"\nset grid
set title \"store hold curves, tt, 1.08 V, mismatch sample 1\"
plot \"[file join $work butterfly_d.dat]\" using 1:2 with lines title \"db from d\", \
\"[file join $work butterfly_db.dat]\" using 1:2 with lines title \"d from db\""

# model energy over random keys
set in [open [need [file join $run spec model tt model_energy.txt]]]
set energies {}
foreach line [split [read $in] \n] {
    if {[llength $line] > 0 && [wave::is_number [lindex $line end]]} {
        lappend energies [lindex $line end]
    }
}
close $in
if {[llength $energies] < 100} {
    error "model energy record has [llength $energies] searches"
}
write_file [file join $work energy.dat] "[join $energies \n]\n"
gnuplot model_energy "set xlabel \"energy of one search (pJ)\"\nset ylabel \"searches\"
set title \"model at tt, [llength $energies] random keys against random words\"
set style fill solid 0.5\nset grid\nbin(x) = 0.05 * floor(x / 0.05) + 0.025
plot \"[file join $work energy.dat]\" using (bin(\$1)):(1.0) smooth frequency with boxes notitle"

puts "plots written to $outdir"
