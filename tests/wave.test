source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $root meas wave.tcl]

# a triangle from 0 up to 1 V at 1 ns and back to 0 at 2 ns, twice
set triangle [table triangle.txt {time v(a)} {
    {0 0} {1e-9 1} {2e-9 0} {3e-9 1} {4e-9 0}
}]

test read-1 {names and columns} -body {
    set table [wave::read_table $triangle]
    list [dict get $table names] [wave::column $table v(a)]
} -result {{time v(a)} {0.0 1.0 0.0 1.0 0.0}}

test read-2 {missing file fails} -body {
    wave::read_table [file join $scratch absent.txt]
} -returnCodes error -match glob -result {cannot read *}

test read-3 {garbled row fails} -body {
    wave::read_table [file join $cases garbled.txt]
} -returnCodes error -match glob -result {*line 4*}

test read-4 {header alone fails} -body {
    wave::read_table [text_file header.txt " time v(a)\n"]
} -returnCodes error -match glob -result {*fewer than two rows*}

test read-5 {row of the wrong length fails} -body {
    wave::read_table [text_file short.txt " time v(a)\n 0 1\n 1e-9\n"]
} -returnCodes error -match glob -result {*line 3*}

test read-6 {unparsed number fails} -body {
    wave::read_table [text_file word.txt " time v(a)\n 0 1\n 1e-9 high\n"]
} -returnCodes error -match glob -result {*unparsed field 'high'*}

test read-7 {nan in a row fails} -body {
    wave::read_table [text_file nan.txt " time v(a)\n 0 1\n 1e-9 nan\n"]
} -returnCodes error -match glob -result {*unparsed field 'nan'*}

test read-8 {missing column fails} -body {
    wave::column [wave::read_table $triangle] v(b)
} -returnCodes error -match glob -result {*no column v(b)*}

test at-1 {interpolation on a ramp} -body {
    set table [wave::read_table $triangle]
    format %.4f [wave::at [wave::scale $table] [wave::column $table v(a)] 0.25e-9]
} -result 0.2500

test at-2 {time outside the record fails} -body {
    set table [wave::read_table $triangle]
    wave::at [wave::scale $table] [wave::column $table v(a)] 5e-9
} -returnCodes error -match glob -result {*outside the record*}

test cross-1 {rising and falling edges are told apart} -body {
    set table [wave::read_table $triangle]
    set t [wave::scale $table]
    set v [wave::column $table v(a)]
    list [format %.3f [expr {[wave::cross $t $v 0.3 rise 1] * 1e9}]] \
         [format %.3f [expr {[wave::cross $t $v 0.3 fall 1] * 1e9}]]
} -result {0.300 1.700}

test cross-2 {n-th crossing} -body {
    set table [wave::read_table $triangle]
    format %.3f [expr {[wave::cross [wave::scale $table] [wave::column $table v(a)] 0.3 rise 2] * 1e9}]
} -result 2.300

test cross-3 {first crossing after a time} -body {
    set table [wave::read_table $triangle]
    format %.3f [expr {[wave::cross_after [wave::scale $table] [wave::column $table v(a)] 0.5 fall 2.1e-9] * 1e9}]
} -result 3.500

test cross-4 {a crossing that is not there fails} -body {
    set table [wave::read_table $triangle]
    wave::cross [wave::scale $table] [wave::column $table v(a)] 0.3 rise 3
} -returnCodes error -match glob -result {only 2 rise crossings*}

test integral-1 {area of one triangle with interpolated ends} -body {
    set table [wave::read_table $triangle]
    set t [wave::scale $table]
    set v [wave::column $table v(a)]
    list [format %.4f [expr {[wave::integral $t $v 0 2e-9] * 1e9}]] \
         [format %.4f [expr {[wave::integral $t $v 0.5e-9 1e-9] * 1e9}]]
} -result {1.0000 0.3750}

test number-1 {spice suffixes} -body {
    list [wave::number 18.5n] [wave::number 2p] [wave::number 1meg] [wave::number 3e-9]
} -result {1.85e-8 2e-12 1000000.0 3e-9}

test number-2 {a word is not a number} -body {
    wave::number later
} -returnCodes error -match glob -result {not a number*}

finish
