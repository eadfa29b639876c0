source [file join $::root benches offset.tcl]
source [file join $::root tests tables.tcl]

# LEVELS
test levels-split "a 40 mV split puts RBL 20 mV under and RBLB 20 mV over the common level" -body {
    lmap level [offset::levels 0.04 1.8] {format %.3f $level}
} -result {1.700 1.740}

test levels-sign "a negative split lowers RBLB instead" -body {
    lmap level [offset::levels -0.04 1.8] {format %.3f $level}
} -result {1.740 1.700}

test levels-over "a split that lifts a line above the precharge level fails" -body {
    offset::levels 0.2 1.8
} -returnCodes error -match glob -result "*above the precharge level*"

# OUTPUT
test read-q-both "Q high and Q low at the end of the run" -body {
    set high [make_table {v(q) {0 0 5 1.8}} 0.01 6.5]
    set low [make_table {v(q) {0 1.8 5 0}} 0.01 6.5]
    list [offset::read_q $high 1.8] [offset::read_q $low 1.8]
} -result {1 0}

test read-q-between "a Q that ends between the rails fails" -body {
    offset::read_q [make_table {v(q) {0 0 5 0.9}} 0.01 6.5] 1.8
} -returnCodes error -match glob -result "Q ends at*"

test read-q-short "a run that stops short fails" -body {
    offset::read_q [make_table {v(q) {0 0}} 0.01 5.0] 1.8
} -returnCodes error -match glob -result "*short of*"

# SPLIT AT THE PORTS
test port-split-known "RBLB 30 mV under RBL as SE rises gives -30 mV, whatever comes after" -body {
    set table [make_table {v(se) {0 0 4 0 4.2 1.8} v(rbl) {0 1.72} v(rblb) {0 1.69 4.2 1.69 4.5 1.0}} 0.01 6.5]
    format %.1f [expr {[offset::port_split $table 1.8] * 1e3}]
} -result -30.0

test port-split-swapped "the same lines swapped give +30 mV" -body {
    set table [make_table {v(se) {0 0 4 0 4.2 1.8} v(rbl) {0 1.69 4.2 1.69 4.5 1.0} v(rblb) {0 1.72}} 0.01 6.5]
    format %.1f [expr {[offset::port_split $table 1.8] * 1e3}]
} -result 30.0

test port-split-no-strobe "a run in which SE never rises fails" -body {
    offset::port_split [make_table {v(se) {0 0} v(rbl) {0 1.7} v(rblb) {0 1.7}} 0.01 6.5] 1.8
} -returnCodes error -match glob -result "SE rises 0 times*"
