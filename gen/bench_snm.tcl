#!/usr/bin/env tclsh

set outdir [expr {[llength $argv] ? [lindex $argv 0] : "build/benches"}]
file mkdir $outdir

set deck {hawcam cam_store hold noise margin
.include build/cells/cam_store.spice

vdd vdd 0 {vdd}
vss vss 0 0

* hold: word line low, bitlines precharged
rwl wl vss 10k
rbl bl vdd 10k
rblb blb vdd 10k

xdut wl bl blb d db vdd vss cam_store

* One forcing source at a time drives its node through 1 mohm while the other hangs on
* 1 tohm, so both transfer curves come from the same cell and the same mismatch draw.
vforce_d force_d 0 0
vforce_db force_db 0 0
rforce_d force_d d 1m
rforce_db force_db db 1e12

.control
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
let step = supply / 500
set top = "$&supply"
set increment = "$&step"

dc vforce_d 0 $top $increment
wrdata snm_d.txt v(db)

alter rforce_d 1e12
alter rforce_db 1m
dc vforce_db 0 $top $increment
wrdata snm_db.txt v(d)
.endc

.end
}

set channel [open [file join $outdir snm.sp] w]
puts -nonewline $channel $deck
close $channel
