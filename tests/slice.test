source [file join $::root benches slice.tcl]
source [file join $::root tests tables.tcl]

set one_read {{R 0 0 10.05 15.05}}
set clock_pair {0 0 10.0 0 10.1 1.8 15.0 1.8 15.1 0 20.0 0 20.1 1.8 25.0 1.8 25.1 0}
set two_reads {{R 0 0 10.05 15.05} {R 15 1 20.05 25.05}}

# SPLIT AT SE
test split-least "the smaller split at SE of two reads, in either order" -body {
    set signals [list v(clk) $clock_pair v(se) {0 0 11 0 11.1 1.8 12 1.8 12.1 0 21 0 21.1 1.8 22 1.8 22.1 0} v(rbl) {0 1.8}]
    set first_small [make_table [concat $signals {v(rblb) {0 1.8 10.5 1.8 11.5 0.8 20.5 1.8 21.5 0.3}}]]
    set first_large [make_table [concat $signals {v(rblb) {0 1.8 10.5 1.8 11.5 0.3 20.5 1.8 21.5 0.8}}]]
    list [format %.0f [slice::se_split $first_small $two_reads 1.8]] [format %.0f [slice::se_split $first_large $two_reads 1.8]]
} -result {550 550}

test split-no-strobe "a read without SE fails" -body {
    set table [make_table [list v(clk) $clock_pair v(se) {0 0} v(rbl) {0 1.8} v(rblb) {0 1.8}]]
    slice::se_split $table $one_read 1.8
} -returnCodes error -match glob -result "SE never rises*"

# LOWEST BITLINE
test lowest-either-line "the lowest of RBL and RBLB over the reads" -body {
    set table [make_table [list v(clk) $clock_pair v(rbl) {0 1.8 11 0.7 12 1.8} v(rblb) {0 1.8 21 0.9 22 1.8}]]
    format %.2f [slice::lowest_bitline $table $two_reads]
} -result 0.70

# PRECHARGE MARGIN
test margin-last-fall "PCH_B at 16.0 ns after WD at 15.3 ns leaves 0.7 ns" -body {
    set quiet {0 0}
    set table [make_table [list v(clk) $clock_pair v(pch_b) {0 1.8 15.95 1.8 16.05 0} v(wd) {0 0 10.5 0 10.6 1.8 15.25 1.8 15.35 0} \
        v(rd0) $quiet v(rd15) $quiet v(wr0) {0 0 10.5 0 10.6 1.8 15.15 1.8 15.25 0} v(wr15) $quiet v(se) $quiet]]
    format %.2f [slice::fall_margin $table {{W 0 0 10.05 15.05}} 1.8 v(pch_b)]
} -result 0.70

test margin-late-precharge "PCH_B ahead of WR gives a negative margin" -body {
    set quiet {0 0}
    set table [make_table [list v(clk) $clock_pair v(pch_b) {0 1.8 15.15 1.8 15.25 0} v(wd) $quiet \
        v(rd0) $quiet v(rd15) $quiet v(wr0) {0 0 10.5 0 10.6 1.8 15.45 1.8 15.55 0} v(wr15) $quiet v(se) $quiet]]
    format %.2f [slice::fall_margin $table {{W 0 0 10.05 15.05}} 1.8 v(pch_b)]
} -result -0.30

test margin-lg "LG at 15.6 ns after WR at 15.2 ns leaves 0.4 ns, whatever PCH_B does" -body {
    set quiet {0 0}
    set table [make_table [list v(clk) $clock_pair v(pch_b) {0 1.8 15.05 1.8 15.15 0} v(lg) {0 1.8 15.55 1.8 15.65 0} v(wd) $quiet \
        v(rd0) $quiet v(rd15) $quiet v(wr0) {0 0 10.5 0 10.6 1.8 15.15 1.8 15.25 0} v(wr15) $quiet v(se) $quiet]]
    format %.2f [slice::fall_margin $table {{W 0 0 10.05 15.05}} 1.8 v(lg)]
} -result 0.40

test margin-lg-never "an LG that never falls fails, naming LG" -body {
    set quiet {0 0}
    set table [make_table [list v(clk) $clock_pair v(lg) {0 1.8} v(wd) $quiet \
        v(rd0) $quiet v(rd15) $quiet v(wr0) {0 0 10.5 0 10.6 1.8 15.15 1.8 15.25 0} v(wr15) $quiet v(se) $quiet]]
    slice::fall_margin $table {{W 0 0 10.05 15.05}} 1.8 v(lg)
} -returnCodes error -match glob -result "LG does not fall*"

# CELLS
test cells-forms "the written cells' nodes in either form" -body {
    list [dict get [slice::cells schematic] 15] [dict get [slice::cells extracted] 0]
} -result {{v(xcolumn.xcell15.q) v(xcolumn.xcell15.qb)} {v(xcolumn.xcell0_q) v(xcolumn.xcell0_qb)}}

# WHOLE POST
test main-missing "a run folder without the table fails" -body {
    slice::main /nonexistent [file join $::root benches slice_sequence.txt] 1.8
} -returnCodes error -match glob -result "no waveform file*"

# LATCH CLOSE
test close-latest "LG rising 0.4 and 0.7 ns after two edges gives 0.7 ns, in either order" -body {
    set early_late [make_table [list v(clk) $clock_pair v(lg) {0 0 10.4 0 10.5 1.8 16 1.8 16.1 0 20.7 0 20.8 1.8}]]
    set late_early [make_table [list v(clk) $clock_pair v(lg) {0 0 10.7 0 10.8 1.8 16 1.8 16.1 0 20.4 0 20.5 1.8}]]
    list [format %.2f [slice::latch_close $early_late $two_reads 1.8]] [format %.2f [slice::latch_close $late_early $two_reads 1.8]]
} -result {0.70 0.70}

test close-never "an LG that stays low fails" -body {
    set table [make_table [list v(clk) $clock_pair v(lg) {0 0}]]
    slice::latch_close $table $one_read 1.8
} -returnCodes error -match glob -result "LG does not rise*"

# TAIL LOOP DELAY
# DBB falls through 0.7 VDD (1.26 V) at 11.30 ns and the tail through 0.3 V
# at 11.55 ns in the first read; DB at 21.20 and 21.30 ns in the second.
set tail_pair {0 0 11.0 0 11.1 1.8 11.5 1.8 11.56 0 21.0 0 21.1 1.8 21.25 1.8 21.31 0}
set low_250 {0 1.8 11.2 1.8 11.4 0.72 15.5 0.72 15.6 1.8}
set low_100 {0 1.8 21.1 1.8 21.3 0.72 25.5 0.72 25.6 1.8}
set high_rail {0 1.8}

test loop-known "DBB at 11.30 ns and the tail at 11.55 ns give 250 ps" -body {
    set table [make_table [list v(xcolumn.tail) $tail_pair v(xcolumn.db) $high_rail v(xcolumn.dbb) $low_250]]
    lmap value [slice::loop_delay $table $one_read 1.8 v(xcolumn.tail) v(xcolumn.db) v(xcolumn.dbb)] {format %.1f $value}
} -result {250.0 0.0}

test loop-worst "the longer loop of two reads, whichever output falls, in either order" -body {
    set long_first [make_table [list v(xcolumn.tail) $tail_pair v(xcolumn.db) $low_100 v(xcolumn.dbb) $low_250]]
    set short_first [make_table [list v(xcolumn.tail) {0 0 11.0 0 11.1 1.8 11.35 1.8 11.41 0 21.0 0 21.1 1.8 21.4 1.8 21.46 0} \
        v(xcolumn.db) {0 1.8 21.1 1.8 21.3 0.72 25.5 0.72 25.6 1.8} v(xcolumn.dbb) {0 1.8 11.2 1.8 11.4 0.72 15.5 0.72 15.6 1.8}]]
    list [format %.1f [lindex [slice::loop_delay $long_first $two_reads 1.8 v(xcolumn.tail) v(xcolumn.db) v(xcolumn.dbb)] 0]] \
        [format %.1f [lindex [slice::loop_delay $short_first $two_reads 1.8 v(xcolumn.tail) v(xcolumn.db) v(xcolumn.dbb)] 0]]
} -result {250.0 250.0}

test loop-first-crossing "the first fall of the lower output counts, not a later one after a dip" -body {
    set table [make_table [list v(xcolumn.tail) $tail_pair v(xcolumn.db) $high_rail \
        v(xcolumn.dbb) {0 1.8 11.2 1.8 11.4 0.72 11.45 1.5 11.48 0.72 15.5 0.72 15.6 1.8}]]
    format %.1f [lindex [slice::loop_delay $table $one_read 1.8 v(xcolumn.tail) v(xcolumn.db) v(xcolumn.dbb)] 0]
} -result 250.0

test loop-tail-stays "a tail that never falls below 0.3 V after rising fails" -body {
    set table [make_table [list v(xcolumn.tail) {0 0 11.0 0 11.1 1.8 16.0 1.8 16.1 0.5} v(xcolumn.db) $high_rail v(xcolumn.dbb) $low_250]]
    slice::loop_delay $table $one_read 1.8 v(xcolumn.tail) v(xcolumn.db) v(xcolumn.dbb)
} -returnCodes error -match glob -result "TAIL never falls below 0.3 V after rising in the read at 10.05 ns"

test loop-tail-never "a read whose tail never rises is counted, and the other read is measured" -body {
    set table [make_table [list v(xcolumn.tail) {0 0 21.0 0 21.1 1.8 21.4 1.8 21.46 0} \
        v(xcolumn.db) {0 1.8 21.1 1.8 21.3 0.72 25.5 0.72 25.6 1.8} v(xcolumn.dbb) {0 1.8 11.0 1.8 11.2 0.5 15.5 0.5 15.6 1.8}]]
    lmap value [slice::loop_delay $table $two_reads 1.8 v(xcolumn.tail) v(xcolumn.db) v(xcolumn.dbb)] {format %.1f $value}
} -result {250.0 1.0}

test loop-tail-never-all "a run in which no read opens its tail fails" -body {
    set table [make_table [list v(xcolumn.tail) {0 0.1} v(xcolumn.db) $high_rail v(xcolumn.dbb) $low_250]]
    slice::loop_delay $table $one_read 1.8 v(xcolumn.tail) v(xcolumn.db) v(xcolumn.dbb)
} -returnCodes error -match glob -result "no read opened its tail*1 reads kept it shut*"

test loop-no-crossing "outputs that stay above 0.7 VDD until the tail falls fail" -body {
    set table [make_table [list v(xcolumn.tail) $tail_pair v(xcolumn.db) $high_rail v(xcolumn.dbb) {0 1.8 11.2 1.8 11.4 1.3 11.6 1.3 12.0 0.72}]]
    slice::loop_delay $table $one_read 1.8 v(xcolumn.tail) v(xcolumn.db) v(xcolumn.dbb)
} -returnCodes error -match glob -result "neither DB nor DBB falls through 1.26 V before TAIL falls*"

test loop-missing "a table without DB fails" -body {
    set table [make_table [list v(xcolumn.tail) $tail_pair v(xcolumn.dbb) $low_250]]
    slice::loop_delay $table $one_read 1.8 v(xcolumn.tail) v(xcolumn.db) v(xcolumn.dbb)
} -returnCodes error -match glob -result "no vector v(xcolumn.db)*"

# FAILED MEASURES
test measure-apart "a failed measure is kept with its names, and the others' values stand" -body {
    set figures {}
    set failures {}
    slice::measure one {expr {1 + 1}}
    slice::measure {two three} {error "no vector v(x)"}
    slice::measure {four five} {list 4 5}
    list $figures $failures
} -result {{one 2 four 4 five 5} {{two, three: no vector v(x)}}}
