source [file join $::root benches waves.tcl]

# CROSSINGS
test crossings-rise "a ramp from 0 to 1 over 0..10 crosses 0.3 at 3" -body {
    waves::crossings {0 10} {0 1} 0.3 rise
} -result 3.0

test crossings-direction "a rising edge is no fall" -body {
    waves::crossings {0 10} {0 1} 0.3 fall
} -result {}

test crossings-both "up then down crosses twice, in order" -body {
    waves::crossings {0 1 2} {0 2 0} 1 either
} -result {0.5 1.5}

test crossings-window "a window drops the earlier crossing" -body {
    waves::crossings {0 1 2} {0 2 0} 1 either 1 2
} -result 1.5

# VALUES
test value-at "midway on a ramp" -body {
    waves::value_at {0 4} {0 2} 1
} -result 0.5

test value-outside "a time outside the run fails" -body {
    waves::value_at {0 4} {0 2} 5
} -returnCodes error -match glob -result "*outside the run*"

test mean-ramp "mean of a ramp from 0 to 2 over its whole length is 1" -body {
    waves::mean {0 1 2} {0 1 2} 0 2
} -result 1.0

test mean-window "mean of a step that is 3 for the second half of 0..4 over 2..4 is 3" -body {
    waves::mean {0 2 2.000001 4} {0 0 3 3} 2.000001 4
} -result 3.0

test extremes "least and greatest samples in a window" -body {
    waves::extremes {0 1 2 3} {5 -1 7 9} 0 2
} -result {-1 7}

# FILES
test read-table "a small table reads back by name" -body {
    set path [makeFile "time v(a) v(b)\n0 1 2\n1 3 4\n" waves_ok.dat]
    set table [waves::read $path]
    list [waves::column $table v(b)] [waves::column $table time]
} -result {{2 4} {0 1}}

test read-missing "a missing file fails" -body {
    waves::read /nonexistent/waves.dat
} -returnCodes error -match glob -result "no waveform file*"

test read-garbled "a garbled value fails" -body {
    waves::read [makeFile "time v(a)\n0 1\n1 x\n" waves_bad.dat]
} -returnCodes error -match glob -result "*not a number*"

test read-short-row "a short row fails" -body {
    waves::read [makeFile "time v(a) v(b)\n0 1 2\n1 3\n" waves_short.dat]
} -returnCodes error -match glob -result "*values where the header has*"

test read-no-header "a file without names fails" -body {
    waves::read [makeFile "0 1\n1 2\n" waves_nohead.dat]
} -returnCodes error -match glob -result "*no header*"

test column-missing "an absent vector fails" -body {
    waves::column [dict create time {0 1}] v(q)
} -returnCodes error -match glob -result "no vector*"

test sequence-garbled "a garbled sequence row fails" -body {
    waves::sequence [makeFile "X 1 2 3 4\n" sequence_bad.txt]
} -returnCodes error -match glob -result "*cannot read*"
