source [file join $::root benches sequence.tcl]

source [file join $::root tests tables.tcl]

set clock {v(clk) {0 0 10.0 0 10.1 1.8 15.0 1.8 15.1 0 20.0 0 20.1 1.8 25.0 1.8 25.1 0}}
set two_reads {{R 0 0 10.05 15.05} {R 0 1 20.05 25.05}}

# ACCESS
test access-fall "Q falling through 10% of 1.8 V at 11.9 ns after CLK at 10.05 ns gives 1.85 ns" -body {
    set table [make_table [list {*}$clock v(q) {0 1.8 11.0 1.8 12.0 0}]]
    format %.3f [sequence::access $table {{R 0 0 10.05 15.05}} 1.8 {v(q)} 1]
} -result 1.850

test access-worst-of-two "the slower of two reads sets the figure, in either order" -body {
    set fast_then_slow [make_table [list {*}$clock v(q) {0 1.8 10.5 1.8 11.5 0 20.5 0 23.5 1.8}]]
    set slow_then_fast [make_table [list {*}$clock v(q) {0 1.8 10.5 1.8 13.5 0 20.5 0 21.5 1.8}]]
    list [format %.2f [sequence::access $fast_then_slow $two_reads 1.8 {v(q)} 1]] \
        [format %.2f [sequence::access $slow_then_fast $two_reads 1.8 {v(q)} 1]]
} -result {3.15 3.15}

test access-wrong-edge "Q moving the wrong way never settles, so the cycle's end counts" -body {
    set table [make_table [list {*}$clock v(q) {0 0 11.0 0 12.0 1.8}]]
    format %.2f [sequence::access $table {{R 0 0 10.05 15.05}} 1.8 {v(q)} 1]
} -result 19.95

test access-unchanged "a read of the value already on Q gives no access time" -body {
    set table [make_table [list {*}$clock v(q) {0 1.8}]]
    sequence::access $table {{R 0 1 10.05 15.05}} 1.8 {v(q)} 1
} -returnCodes error -match glob -result "no read changes Q*"

test access-no-clock "a CLK that never rises fails" -body {
    set table [make_table {v(clk) {0 0} v(q) {0 1.8 11 1.8 12 0}}]
    sequence::access $table {{R 0 0 10.05 15.05}} 1.8 {v(q)} 1
} -returnCodes error -match glob -result "CLK crosses*0 times*"

# BIT ERRORS
test errors-none "right data at 6 ns and at the cycle's end" -body {
    set table [make_table [list {*}$clock v(q) {0 1.8 11.0 1.8 12.0 0 21.0 0 22.0 1.8}]]
    sequence::bit_errors $table $two_reads 1.8 {v(q)}
} -result 0

test errors-late "Q that arrives 7 ns after the edge is wrong at 6 ns" -body {
    set table [make_table [list {*}$clock v(q) {0 1.8 16.9 1.8 17.0 0 21.0 0 22.0 1.8}]]
    sequence::bit_errors $table $two_reads 1.8 {v(q)}
} -result 1

test errors-midrail "Q stuck at half the supply is wrong" -body {
    set table [make_table [list {*}$clock v(q) {0 0.9}]]
    sequence::bit_errors $table $two_reads 1.8 {v(q)}
} -result 2

test errors-bits "each bit of a word is judged on its own vector" -body {
    set table [make_table [list {*}$clock v(q0) {0 1.8} v(q1) {0 1.8}]]
    sequence::bit_errors $table {{R 0 1 10.05 15.05}} 1.8 {v(q0) v(q1)}
} -result 1

# WRITE TIME
test write-slower-node "the later of the two storage nodes sets the write time, in either order" -body {
    set slow_q [make_table [list {*}$clock v(n1) {0 0 10.5 0 11.5 1.8} v(n2) {0 1.8 10.5 1.8 11.0 0}]]
    set slow_qb [make_table [list {*}$clock v(n1) {0 0 10.5 0 11.0 1.8} v(n2) {0 1.8 10.5 1.8 11.5 0}]]
    list [format %.2f [sequence::write_time $slow_q {{W 3 1 10.05 15.05}} 1.8 {3 {v(n1) v(n2)}}]] \
        [format %.2f [sequence::write_time $slow_qb {{W 3 1 10.05 15.05}} 1.8 {3 {v(n1) v(n2)}}]]
} -result {1.35 1.35}

test write-zero "writing 0 wants Q low and QB high" -body {
    set table [make_table [list {*}$clock v(n1) {0 1.8 10.5 1.8 11.0 0} v(n2) {0 0 10.5 0 11.0 1.8}]]
    format %.2f [sequence::write_time $table {{W 3 0 10.05 15.05}} 1.8 {3 {v(n1) v(n2)}}]
} -result 0.90

test write-failed "a cell that does not flip counts to the cycle's end" -body {
    set table [make_table [list {*}$clock v(n1) {0 0} v(n2) {0 1.8}]]
    format %.2f [sequence::write_time $table {{W 3 1 10.05 15.05}} 1.8 {3 {v(n1) v(n2)}}]
} -result 19.95

test write-none "a sequence with no write to a recorded cell fails" -body {
    set table [make_table [list {*}$clock v(n1) {0 0} v(n2) {0 1.8}]]
    sequence::write_time $table {{W 4 1 10.05 15.05}} 1.8 {3 {v(n1) v(n2)}}
} -returnCodes error -match glob -result "no write*"

# TAIL RESTARTS
test restarts-one-pulse "one tail pulse in a read is no restart" -body {
    set table [make_table [list {*}$clock v(tail) {0 0 11 0 11.1 1.8 11.5 1.8 11.6 0}]]
    sequence::tail_restarts $table {{R 0 0 10.05 15.05}} v(tail)
} -result 0

test restarts-second-pulse "a second rise through 0.3 V within the high phase is one restart" -body {
    set table [make_table [list {*}$clock v(tail) {0 0 11 0 11.1 1.8 11.5 1.8 11.6 0 13 0 13.1 0.4 13.2 0}]]
    sequence::tail_restarts $table {{R 0 0 10.05 15.05}} v(tail)
} -result 1

test restarts-below-level "a bump to 0.25 V does not count" -body {
    set table [make_table [list {*}$clock v(tail) {0 0 11 0 11.1 1.8 11.5 1.8 11.6 0 13 0 13.1 0.25 13.2 0}]]
    sequence::tail_restarts $table {{R 0 0 10.05 15.05}} v(tail)
} -result 0

test restarts-missing "a missing tail vector fails" -body {
    set table [make_table $clock]
    sequence::tail_restarts $table {{R 0 0 10.05 15.05}} v(tail)
} -returnCodes error -match glob -result "no vector*"
