source [file join $::root benches bist.tcl]

set good "VCD info: none\nresult done=1 pass=0 fail_addr=6 cycles=162 pass_early=0 q_unknown=0 unknown=0 clear_misses=0 user_misses=0\nbist_tb.sv:236: \$finish called at 1355000 (1ps)"

# RESULT LINE
test bist-parse-known "the result line as a dict" -body {
    bist::parse $good
} -result {done 1 pass 0 fail_addr 6 cycles 162 pass_early 0 q_unknown 0 unknown 0 clear_misses 0 user_misses 0}

test bist-parse-negative "an unknown FAIL_ADDR reads as -1" -body {
    dict get [bist::parse [string map {fail_addr=6 fail_addr=-1} $good]] fail_addr
} -result -1

test bist-parse-none "no result line fails" -body {
    bist::parse "VCD info: none\nsimulation ended"
} -returnCodes error -result "0 result lines in the bench's output"

test bist-parse-two "two result lines fail" -body {
    bist::parse "$good\n$good"
} -returnCodes error -result "2 result lines in the bench's output"

test bist-parse-garbled "a field that is not KEY=INTEGER fails" -body {
    bist::parse [string map {pass=0 pass=x} $good]
} -returnCodes error -result "garbled result field 'pass=x'"

test bist-parse-short "a missing key fails" -body {
    bist::parse [string map {" user_misses=0" ""} $good]
} -returnCodes error -result "no user_misses in the result line"

test bist-parse-twice "a key given twice fails" -body {
    bist::parse [string map {"cycles=162" "cycles=162 cycles=163"} $good]
} -returnCodes error -result "result field cycles given twice"

# MARCH ORDER AND PREDICTIONS
test bist-march-length "ten operations a word" -body {
    llength [bist::march]
} -result 160

test bist-march-ends "first and last operations" -body {
    list [lindex [bist::march] 0] [lindex [bist::march] end]
} -result {{write 0 0} {read 15 0}}

test bist-march-down "the fourth element starts at the top word" -body {
    lrange [bist::march] 80 81
} -result {{read 15 0} {write 15 1}}

test bist-predict-none "no fault, no failing address" -body {
    bist::predict {}
} -result none

test bist-predict-stuck0 "a cell stuck at 0 fails at the first read of ones there, in M2" -body {
    bist::predict {fault stuck0 word 6 bit 2}
} -result 6

test bist-predict-stuck1 "a cell stuck at 1 fails at the first read of zeros there, in M1" -body {
    bist::predict {fault stuck1 word 11 bit 13}
} -result 11

test bist-predict-nofall "a cell that cannot fall fails in M3, on the way down" -body {
    bist::predict {fault nofall word 4 bit 7}
} -result 4

test bist-predict-coupled "a rise of word 2 clears word 12, found in M4" -body {
    bist::predict {fault coupled word 2 bit 9 victim 12}
} -result 12

test bist-predict-coupled-down "a rise of word 12 clears word 2, found in M2 at word 2" -body {
    bist::predict {fault coupled word 12 bit 9 victim 2}
} -result 2

test bist-predict-alias "a write to word 5 that also writes word 10 fails at 10 in M1" -body {
    bist::predict {fault alias word 5 victim 10}
} -result 10

test bist-predict-alias-down "a write to word 10 that also writes word 5 fails at 5 in M3" -body {
    bist::predict {fault alias word 10 victim 5}
} -result 5

test bist-nth-read "the fourth read is word 3 in M1" -body {
    bist::nth_read 4
} -result 3

# JUDGEMENT
test bist-misses-none "a result as expected" -body {
    bist::misses [bist::parse $good] [bist::expected run {fault stuck0 word 6 bit 2}]
} -result {}

test bist-misses-address "a wrong address is a miss" -body {
    bist::misses [bist::parse $good] [bist::expected run {fault stuck1 word 11 bit 13}]
} -result {{fail_addr 6, expected 11}}

test bist-misses-hold "the hold case needs an unknown Q" -body {
    bist::misses [bist::parse [string map {fail_addr=6 fail_addr=3} $good]] [bist::expected hold {hold_read 4}]
} -result {{q_unknown 0, expected some}}

test bist-expected-reset "a run started by the reset's release waits two synchroniser edges" -body {
    list [dict get [bist::expected reset {}] cycles] [dict get [bist::expected reset_edge {}] cycles] \
        [dict get [bist::expected run {}] cycles]
} -result {164 164 162}

test bist-misses-reset-edge "a run that starts on the first edge after the release is a miss" -body {
    bist::misses [bist::parse [string map {pass=0 pass=1 fail_addr=6 fail_addr=0} $good]] [bist::expected reset_edge {}]
} -result {{cycles 162, expected 164}}
