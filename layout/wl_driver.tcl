namespace eval wl_driver_tile {
    namespace import ::frame::rect ::frame::port_label

    variable words 16
    variable pitch 7.2
    # Shapes are placed in slice coordinates: x from the left edge of the slice column, which
    # is at cell x = -slice_width, and y within the current slice or predecode row.
    variable slice_width 5.35
    variable left -5.51
    variable bottom -36.0
    variable width [expr {$slice_width - $left}]
    variable height [expr {$words * $pitch - $bottom}]

    # supply straps, 0.355 um wide so that they keep the 0.24 um wide-line space to their
    # neighbours
    variable straps {vss 0.03 vdd 0.625}

    # predecoded lines; the order lets each predecode row put both its outputs under the slices
    variable lines [dict create]
    foreach {net k} {en_n 0 low[0] 1 low[2] 2 high[0] 3 high[2] 4 high[1] 5 high[3] 6 low[1] 7 low[3] 8} {
        dict set lines $net [expr {1.22 + 0.41 * $k}]
    }

    # channel between the address bits and the predecoders: a and a_n of bits 0 and 2 go down
    # to the next row, a_n of bits 1 and 3 up to the row before
    variable channel {ts -2.05 tsn -1.64 a -1.23 an -0.82 an_up -0.41}

    # Metal1 tracks across the band of a predecode row, bottom edges
    variable track {}
    for {set n 1} {$n <= 9} {incr n} {
        lappend track [expr {1.40 + 0.40 * $n}]
    }

    # drawing frame: origin of the current slice or row, and whether it is mirrored in y
    variable origin 0.0
    variable flip 0
    variable spans [dict create]

    variable pins [dict create]
    for {set word 0} {$word < $words} {incr word} {
        set y [expr {$pitch * $word + ($word % 2 ? 3.61 : 3.21)}]
        dict set pins wl\[$word\] [list m2 -0.44 $y -0.06 [expr {$y + 0.38}]]
    }
    foreach bit {0 1 2 3} {
        set base [expr {-$pitch * ($bit + 1)}]
        foreach {net y} {wr_addr 3.41 t_addr 0.12} {
            set y1 [expr {$bit % 2 ? $base + $y : $base + $pitch - $y - 0.38}]
            dict set pins $net\[$bit\] [list m2 [expr {$left - $slice_width}] $y1 \
                [expr {$left - $slice_width + 0.38}] [expr {$y1 + 0.38}]]
        }
    }
    foreach {net x} {test_sel -2.14 evl 2.21 we_sel 4.37} {
        set x1 [expr {$x - $slice_width}]
        dict set pins $net [list m2 $x1 $bottom [expr {$x1 + 0.38}] [expr {$bottom + 0.38}]]
    }
    foreach {net x} $straps {
        set x1 [expr {$x - $slice_width}]
        dict set pins $net [list m2 $x1 $bottom [expr {$x1 + 0.355}] [expr {$words * $pitch}]]
    }
    unset word y base bit net x x1 y1 k n
}

proc wl_driver_tile::level {n} {
    variable track
    return [lindex $track [expr {$n - 1}]]
}

proc wl_driver_tile::frame_at {y mirrored} {
    variable origin
    variable flip
    set origin $y
    set flip $mirrored
}

proc wl_driver_tile::cell_y {y} {
    variable origin
    variable flip
    variable pitch
    return [expr {$flip ? $origin + $pitch - $y : $origin + $y}]
}

# paint in slice coordinates of the current frame
proc wl_driver_tile::put {layer x1 y1 x2 y2} {
    variable slice_width
    set ya [cell_y $y1]
    set yb [cell_y $y2]
    if {$ya > $yb} {
        lassign [list $yb $ya] ya yb
    }
    rect $layer [format %.3f [expr {$x1 - $slice_width}]] [format %.3f $ya] \
        [format %.3f [expr {$x2 - $slice_width}]] [format %.3f $yb]
}

proc wl_driver_tile::cuts {layer x ys} {
    foreach y $ys {
        put $layer $x $y [expr {$x + 0.16}] [expr {$y + 0.16}]
    }
}

# via onto a predecoded or channel line, which is drawn at the end to cover all its vias
proc wl_driver_tile::line_via {name x y} {
    variable spans
    put via1 $x $y [expr {$x + 0.2}] [expr {$y + 0.2}]
    set ya [cell_y $y]
    set yb [cell_y [expr {$y + 0.2}]]
    if {$ya > $yb} {
        lassign [list $yb $ya] ya yb
    }
    if {[dict exists $spans $name]} {
        lassign [dict get $spans $name] x0 lo hi
        set ya [expr {min($ya, $lo)}]
        set yb [expr {max($yb, $hi)}]
    }
    dict set spans $name [list $x $ya $yb]
}

proc wl_driver_tile::extend {name y} {
    variable spans
    lassign [dict get $spans $name] x lo hi
    dict set spans $name [list $x [expr {min($y, $lo)}] [expr {max($y, $hi)}]]
}

# Metal1 track at y with gate contacts at centres and vias at vias, given as {line x}, or as
# {{} x} for a column of the cell itself; the track spans all of them
proc wl_driver_tile::tap {y centres vias} {
    set xs {}
    foreach cx $centres {
        put poly [expr {$cx - 0.15}] [expr {$y - 0.04}] [expr {$cx + 0.15}] [expr {$y + 0.26}]
        put pc [expr {$cx - 0.08}] [expr {$y + 0.03}] [expr {$cx + 0.08}] [expr {$y + 0.19}]
        lappend xs [expr {$cx - 0.13}] [expr {$cx + 0.13}]
    }
    foreach {name x} $vias {
        if {$name eq ""} {
            put via1 $x [expr {$y + 0.01}] [expr {$x + 0.2}] [expr {$y + 0.21}]
        } else {
            line_via $name $x [expr {$y + 0.01}]
        }
        lappend xs [expr {$x - 0.05}] [expr {$x + 0.25}]
    }
    put m1 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] [expr {$y + 0.22}]
}

# rails, ties and well of a slice or row, with vias up to the supply straps; the ties stop
# 0.3 um short of each end as in frame::rails
proc wl_driver_tile::rails {x1 x2 well_bottom} {
    put m1 $x1 0 $x2 0.6
    put ptap [expr {$x1 + 0.3}] 0.24 [expr {$x2 - 0.3}] 0.54
    put ptapc [expr {$x1 + 0.37}] 0.31 [expr {$x2 - 0.37}] 0.47
    put nwell $x1 $well_bottom $x2 7.2
    put nsd [expr {$x1 + 0.3}] 6.66 [expr {$x2 - 0.3}] 6.96
    put nsc [expr {$x1 + 0.37}] 6.73 [expr {$x2 - 0.37}] 6.89
    put m1 $x1 6.6 $x2 7.2
    put via1 0.10 0.20 0.30 0.40
    put via1 0.71 6.80 0.91 7.00
}

# one word: sel_n = nand(high, low), and wl high while sel_n and en_n are both low. The pull-up
# stack is drawn as vdd | sel_n | wl_s | en_n | wl | en_n | wl_s | sel_n | vdd, so the two wl_s
# nodes are strapped over the top and the outer gates are joined by a poly bridge above that.
proc wl_driver_tile::slice {word} {
    variable slice_width
    variable pitch
    variable lines
    frame_at [expr {$word * $pitch}] [expr {$word % 2}]
    rails 0 $slice_width 3.9

    # nmos: nand, the small pull-down on sel_n, two fingers of the en_n pull-down
    put ndiff 0.43 0.90 1.79 1.30
    put ndiff 1.79 0.90 2.06 1.20
    put ndiff 2.06 0.90 3.42 1.65
    cuts ndc 0.50 1.02
    cuts ndc 1.58 0.97
    foreach x {2.13 2.66 3.19} {
        cuts ndc $x {0.97 1.42}
    }
    put m1 0.47 0.97 0.69 2.07
    put m1 1.55 0.60 1.77 1.18
    put m1 2.10 0.92 2.32 2.07
    put m1 2.63 0.60 2.85 1.63
    put m1 3.16 0.92 3.38 2.07

    # pmos: nand, then the pull-up stack
    put pdiff 0.43 4.25 1.51 4.55
    put pdiff 1.51 4.25 3.95 5.75
    cuts pdc 0.50 4.32
    cuts pdc 1.03 4.32
    foreach x {1.58 2.13 2.66 3.19 3.72} {
        cuts pdc $x {4.32 4.92 5.52}
    }
    put m1 0.47 4.27 0.69 6.60
    put m1 1.00 3.85 1.22 4.53
    put m1 1.55 4.27 1.77 6.60
    put m1 2.10 4.27 2.32 6.15
    put m1 2.63 3.85 2.85 5.73
    put m1 3.16 4.27 3.38 6.15
    put m1 3.69 4.27 3.91 6.60
    put m1 2.10 5.93 3.38 6.15

    # gates: high, low, sel_n, en_n, en_n, sel_n
    put poly 0.78 0.72 0.91 4.73
    put poly 1.31 0.72 1.44 4.73
    put poly 1.86 0.72 1.99 6.26
    put poly 2.41 0.72 2.54 5.93
    put poly 2.94 0.72 3.07 5.93
    put poly 3.47 4.07 3.60 6.26
    put poly 1.86 6.13 3.60 6.26

    # sel_n from the nand drains to the first sel_n gate, once below and once above the band,
    # so that the address and enable tracks between them cross no vertical Metal1
    put m1 0.47 1.85 1.91 2.07
    put poly 1.63 1.81 1.99 2.11
    put pc 1.70 1.88 1.86 2.04
    put m1 1.00 3.85 2.055 4.07
    put poly 1.775 3.81 2.075 4.11
    put pc 1.845 3.88 2.005 4.04

    # wl: both nmos drains and the pmos drain run out to the pad at the right edge
    put m1 2.10 1.85 5.23 2.07
    put m1 2.63 3.85 5.23 4.07
    put m1 4.97 1.85 5.23 4.07
    put via1 5.00 3.30 5.20 3.50
    put m2 4.91 3.21 5.29 3.59

    # taps onto the predecoded lines
    set high high\[[expr {$word / 4}]\]
    set low low\[[expr {$word % 4}]\]
    tap 2.27 0.845 [list $high [dict get $lines $high]]
    tap 2.72 1.375 [list $low [dict get $lines $low]]
    tap 3.17 {2.475 3.005} [list en_n [dict get $lines en_n]]
}

# address bit: a_mux = test_sel ? t_addr : wr_addr through two transmission gates, then
# a_n = !a_mux and a = !a_n. The nmos and pmos under each transmission gate poly take opposite
# selects, so each gate is cut in the band and contacted on its own track.
proc wl_driver_tile::bit {bit} {
    variable left
    variable channel
    set b [expr {$left + 0.40}]

    # transmission gates: wr_addr | a_mux | t_addr
    put ndiff [expr {$b - 0.07}] 0.90 [expr {$b + 1.29}] 1.20
    put pdiff [expr {$b - 0.07}] 5.95 [expr {$b + 1.29}] 6.25
    foreach dx {0 0.53 1.06} {
        set x [expr {$b + $dx}]
        cuts ndc $x 0.97
        cuts pdc $x 6.02
        put m1 [expr {$x - 0.03}] 0.90 [expr {$x + 0.19}] 1.32
        put m1 [expr {$x - 0.03}] 5.83 [expr {$x + 0.19}] 6.25
        put via1 [expr {$x - 0.02}] 0.95 [expr {$x + 0.18}] 1.15
        put via1 [expr {$x - 0.02}] 6.00 [expr {$x + 0.18}] 6.20
    }
    put poly [expr {$b + 0.28}] 0.72 [expr {$b + 0.41}] [expr {[level 2] + 0.26}]
    put poly [expr {$b + 0.28}] [expr {[level 4] - 0.04}] [expr {$b + 0.41}] 6.43
    put poly [expr {$b + 0.81}] 0.72 [expr {$b + 0.94}] [expr {[level 4] + 0.26}]
    put poly [expr {$b + 0.81}] [expr {[level 6] - 0.04}] [expr {$b + 0.94}] 6.43

    # wr_addr and t_addr in from the pads at the left edge; t_addr passes under the other
    # columns over the vss rail
    put m2 [expr {$b - 0.02}] 0.90 [expr {$b + 0.18}] 6.25
    put m2 $left 3.41 [expr {$b + 0.18}] 3.79
    put m2 [expr {$b + 0.51}] 0.90 [expr {$b + 0.71}] 6.25
    put m2 [expr {$b + 1.04}] 0.12 [expr {$b + 1.24}] 6.25
    put m2 $left 0.12 [expr {$b + 1.24}] 0.50

    # inverters: a_n | vss or vdd | a
    put ndiff [expr {$b + 1.54}] 0.90 [expr {$b + 2.90}] 1.20
    put pdiff [expr {$b + 1.54}] 5.65 [expr {$b + 2.90}] 6.25
    foreach dx {0.35 0.88} {
        put poly [expr {$b + 1.54 + $dx}] 0.72 [expr {$b + 1.67 + $dx}] 6.43
    }
    foreach dx {1.61 2.14 2.67} {
        set x [expr {$b + $dx}]
        cuts ndc $x 0.97
        cuts pdc $x 5.87
    }
    foreach dx {1.61 2.67} {
        set x [expr {$b + $dx}]
        put m1 [expr {$x - 0.03}] 0.90 [expr {$x + 0.19}] 1.32
        put m1 [expr {$x - 0.03}] 5.68 [expr {$x + 0.19}] 6.10
        put via1 [expr {$x - 0.02}] 0.95 [expr {$x + 0.18}] 1.15
        put via1 [expr {$x - 0.02}] 5.85 [expr {$x + 0.18}] 6.05
        put m2 [expr {$x - 0.02}] 0.90 [expr {$x + 0.18}] 6.10
    }
    put m1 [expr {$b + 2.11}] 0.60 [expr {$b + 2.33}] 1.18
    put m1 [expr {$b + 2.11}] 5.82 [expr {$b + 2.33}] 6.60

    # test_sel and test_sel_n to the cut gates, a_mux to the first inverter
    tap [level 1] [expr {$b + 1.955}] [list {} [expr {$b + 0.51}]]
    tap [level 2] [expr {$b + 0.345}] [list tsn [dict get $channel tsn]]
    tap [level 4] [list [expr {$b + 0.345}] [expr {$b + 0.875}]] [list ts [dict get $channel ts]]
    tap [level 6] [expr {$b + 0.875}] [list tsn [dict get $channel tsn]]
    return $b
}

# two-input nand and inverter, x at the first contact column; the first input drives the nmos
# next to the nand output. The inverter output lands on its line directly when the line lies
# over the drain column, otherwise through tracks 2 and 8.
proc wl_driver_tile::predecoder {x line name} {
    put ndiff [expr {$x - 0.07}] 0.90 [expr {$x + 1.27}] 1.50
    put ndiff [expr {$x + 1.27}] 0.90 [expr {$x + 1.82}] 1.30
    put pdiff [expr {$x - 0.07}] 5.85 [expr {$x + 1.01}] 6.25
    put pdiff [expr {$x + 1.01}] 5.45 [expr {$x + 1.82}] 6.25
    foreach dx {0.28 0.81 1.34} {
        put poly [expr {$x + $dx}] 0.72 [expr {$x + $dx + 0.13}] 6.43
    }
    cuts ndc $x 1.12
    cuts ndc [expr {$x + 1.06}] 1.02
    cuts ndc [expr {$x + 1.59}] 1.02
    foreach dx {0 0.53 1.06} {
        cuts pdc [expr {$x + $dx}] 5.97
    }
    cuts pdc [expr {$x + 1.59}] {5.52 6.02}

    # supplies
    put m1 [expr {$x - 0.03}] 5.92 [expr {$x + 0.19}] 6.60
    put m1 [expr {$x + 1.03}] 0.60 [expr {$x + 1.25}] 1.23
    put m1 [expr {$x + 1.03}] 5.92 [expr {$x + 1.25}] 6.60

    # nand output to the inverter gate on the bottom and top tracks; the contacts sit left of
    # the gate to keep clear of the output column
    put m1 [expr {$x - 0.03}] 1.07 [expr {$x + 0.19}] 2.02
    put m1 [expr {$x - 0.03}] [level 1] [expr {$x + 1.40}] [expr {[level 1] + 0.22}]
    put m1 [expr {$x + 0.50}] [level 9] [expr {$x + 0.72}] 6.18
    put m1 [expr {$x + 0.50}] [level 9] [expr {$x + 1.40}] [expr {[level 9] + 0.22}]
    foreach n {1 9} {
        set y [level $n]
        put poly [expr {$x + 1.12}] [expr {$y - 0.04}] [expr {$x + 1.47}] [expr {$y + 0.26}]
        put pc [expr {$x + 1.19}] [expr {$y + 0.03}] [expr {$x + 1.35}] [expr {$y + 0.19}]
    }

    # output
    set drain [expr {$x + 1.59}]
    if {abs($line - ($drain - 0.02)) < 0.005} {
        put m1 [expr {$drain - 0.03}] 0.95 [expr {$drain + 0.19}] 1.37
        put m1 [expr {$drain - 0.03}] 5.47 [expr {$drain + 0.19}] 6.25
        line_via $name $line 1.00
        line_via $name $line 6.00
    } else {
        put m1 $drain 0.97 [expr {$drain + 0.16}] [expr {[level 2] + 0.22}]
        put m1 $drain [level 8] [expr {$drain + 0.16}] 6.23
        foreach n {2 8} {
            set y [level $n]
            set x1 [expr {min($drain, $line - 0.05)}]
            set x2 [expr {max($drain + 0.16, $line + 0.25)}]
            put m1 $x1 $y $x2 [expr {$y + 0.22}]
            line_via $name $line [expr {$y + 0.01}]
        }
    }
    return [list [expr {$x + 0.345}] [expr {$x + 0.875}]]
}

# predecode row: an address bit at the left, two predecoders under the slices, each given as
# {x output first second} with inputs own_a or own_an from this row's bit, a or an from the
# other row of the pair
proc wl_driver_tile::row {index decoders} {
    variable pitch
    variable left
    variable slice_width
    variable lines
    variable channel
    frame_at [expr {-$pitch * ($index + 1)}] [expr {$index % 2 == 0}]
    rails $left $slice_width 5.1
    set b [bit $index]
    set pair [expr {$index / 2}]
    set upper [expr {$index % 2 == 0}]

    set gates [dict create own_a {} own_an {} a {} an {}]
    foreach decoder $decoders {
        lassign $decoder x net first second
        lassign [predecoder $x [dict get $lines $net] $net] g0 g1
        dict lappend gates $first $g0
        dict lappend gates $second $g1
    }

    # a and a_n of this bit, sent on to the other row of the pair
    set a [dict get $channel a]
    set an [dict get $channel an]
    set an_up [dict get $channel an_up]
    set own_a [list {} [expr {$b + 2.65}]]
    set own_an [list {} [expr {$b + 1.59}]]
    if {$upper} {
        lappend own_a a$pair $a
        lappend own_an an$pair $an
    } else {
        lappend own_an an_up$pair $an_up
    }
    tap [level 7] [dict get $gates own_a] $own_a
    tap [level 5] [concat [expr {$b + 2.485}] [dict get $gates own_an]] $own_an

    # a and a_n of the other bit
    if {$upper} {
        tap [level 6] [dict get $gates an] [list an_up$pair $an_up]
    } else {
        tap [level 4] [dict get $gates a] [list a$pair $a]
        tap [level 6] [dict get $gates an] [list an$pair $an]
    }
}

# bottom row: test_sel inverter under the channel, and en_n = nand(we_sel, evl). The en_n gate
# has six straight gates, evl we_sel we_sel evl evl we_sel, three fingers a device. The nmos
# fingers are 1.335 um (4.005 um a device), the pmos 2.0 um under evl and 0.67 um under we_sel.
proc wl_driver_tile::bottom_row {} {
    variable left
    variable slice_width
    variable channel
    variable bottom
    frame_at $bottom 1
    rails $left $slice_width 3.9

    # test_sel inverter, output on the tsn line
    put ndiff -2.22 0.90 -1.39 1.20
    put pdiff -2.22 5.65 -1.39 6.25
    put poly -1.87 0.72 -1.74 6.43
    foreach x {-2.15 -1.62} {
        cuts ndc $x 0.97
        cuts pdc $x 5.87
    }
    put m1 -2.18 0.60 -1.96 1.18
    put m1 -2.18 5.82 -1.96 6.60
    put m1 -1.65 0.90 -1.43 1.32
    put m1 -1.65 5.68 -1.43 6.10
    line_via tsn -1.64 0.95
    line_via tsn -1.64 5.85
    tap [level 4] -1.805 [list ts [dict get $channel ts]]
    put m2 -2.14 6.82 -1.76 7.2
    extend ts [expr {$bottom + 0.05}]

    # en_n gate. The columns beside the pmos steps sit 0.14 um from the we_sel gate, so the step
    # keeps 0.07 um from both the gate and the contacts. The band has tracks of its own.
    set s_y 2.40
    set evl_y 2.80
    set we_y 3.20
    set out_y 3.60
    set e 1.24
    set cols {}
    foreach dx {0 0.53 1.08 1.63 2.16 2.69 3.24} {
        lappend cols [expr {$e + $dx}]
    }
    set gates {}
    foreach dx {0.28 0.83 1.36 1.91 2.44 2.99} {
        lappend gates [expr {$e + $dx}]
    }
    put ndiff [expr {$e - 0.07}] 0.90 [expr {$e + 3.47}] 2.235
    put pdiff [expr {$e - 0.07}] 5.58 [expr {$e + 3.47}] 6.25
    put pdiff [expr {$e - 0.07}] 4.25 [expr {$e + 0.76}] 6.25
    put pdiff [expr {$e + 1.56}] 4.25 [expr {$e + 2.92}] 6.25
    foreach g $gates {
        put poly $g 0.72 [expr {$g + 0.13}] 6.43
    }
    foreach x $cols kind {out s vss s out s vss} top {vdd out vdd out vdd out vdd} \
        tall {1 1 0 1 1 1 0} {
        cuts ndc $x {0.97 1.31 1.65 1.99}
        cuts pdc $x [expr {$tall ? {4.32 4.72 5.12 5.52 5.92} : {5.65 5.99}}]
        set x1 [expr {$x - 0.03}]
        set x2 [expr {$x + 0.19}]
        switch $kind {
            out {put m1 $x1 0.92 $x2 2.20}
            s {put m1 $x1 0.92 $x2 [expr {$s_y + 0.22}]}
            vss {put m1 $x1 0.60 $x2 2.20}
        }
        if {$top eq "vdd"} {
            put m1 $x1 [expr {$tall ? 4.27 : 5.60}] $x2 6.60
        } else {
            put m1 $x1 $out_y $x2 6.13
        }
    }

    # en_s across its three columns
    put m1 [expr {[lindex $cols 1] - 0.03}] $s_y [expr {[lindex $cols 5] + 0.19}] [expr {$s_y + 0.22}]

    # en_n: nmos columns 0 and 4 rise on Metal2 to the pmos track; column 0 is the en_n line
    set c0 [lindex $cols 0]
    set c4 [lindex $cols 4]
    put m1 [expr {$c0 - 0.07}] $out_y [expr {[lindex $cols 5] + 0.19}] [expr {$out_y + 0.22}]
    line_via en_n [expr {$c0 - 0.02}] 1.28
    line_via en_n [expr {$c0 - 0.02}] [expr {$out_y + 0.01}]
    put via1 [expr {$c4 - 0.02}] 1.28 [expr {$c4 + 0.18}] 1.48
    put via1 [expr {$c4 - 0.02}] [expr {$out_y + 0.01}] [expr {$c4 + 0.18}] [expr {$out_y + 0.21}]
    put m2 [expr {$c4 - 0.02}] 1.23 [expr {$c4 + 0.18}] [expr {$out_y + 0.26}]

    # evl and we_sel up from their pads at the bottom edge
    set evl [expr {[lindex $cols 2] - 0.02}]
    set we [expr {[lindex $cols 6] - 0.02}]
    tap $evl_y [lmap i {0 3 4} {expr {[lindex $gates $i] + 0.065}}] [list {} $evl]
    tap $we_y [lmap i {1 2 5} {expr {[lindex $gates $i] + 0.065}}] [list {} $we]
    put m2 $evl [expr {$evl_y - 0.04}] [expr {$evl + 0.2}] 7.2
    put m2 [expr {$evl - 0.09}] 6.82 [expr {$evl + 0.29}] 7.2
    put m2 $we [expr {$we_y - 0.04}] [expr {$we + 0.2}] 7.2
    put m2 [expr {$we - 0.09}] 6.82 [expr {$we + 0.29}] 7.2
}

proc wl_driver_tile::draw {} {
    variable words
    variable pitch
    variable spans
    variable straps
    variable bottom
    variable slice_width
    variable pins
    set spans [dict create]
    load wl_driver

    for {set word 0} {$word < $words} {incr word} {
        slice $word
    }

    # predecode rows, top down: bits 0 and 1 decode to low[], bits 2 and 3 to high[]
    row 0 {{0.06 low[0] an own_an} {2.52 low[1] an own_a}}
    row 1 {{0.47 low[2] own_a an} {2.93 low[3] own_a a}}
    row 2 {{0.88 high[0] an own_an} {2.98 high[1] an own_a}}
    row 3 {{0.00 high[2] own_a an} {2.11 high[3] own_a a}}
    bottom_row

    # predecoded and channel lines, supply straps
    dict for {name span} $spans {
        lassign $span x lo hi
        rect m2 [format %.3f [expr {$x - $slice_width}]] [format %.3f [expr {$lo - 0.05}]] \
            [format %.3f [expr {$x + 0.2 - $slice_width}]] [format %.3f [expr {$hi + 0.05}]]
    }
    dict for {net x} $straps {
        rect m2 [expr {$x - $slice_width}] $bottom [expr {$x + 0.355 - $slice_width}] [expr {$words * $pitch}]
    }

    dict for {net shape} $pins {
        port_label $net $shape
    }
}
