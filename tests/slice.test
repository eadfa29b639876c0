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
