source [file join $::root benches input_timing.tcl]
source [file join $::root tests tables.tcl]

# A pass test with a known threshold, which counts its calls.
proc threshold_passes {threshold value} {
    incr ::calls
    expr {$value >= $threshold}
}

proc search {threshold low high steps} {
    set ::calls 0
    format %.3f [search::bisect [list threshold_passes $threshold] $low $high $steps]
}

# BISECTION
test bisect-positive "a threshold of 0.305 ns is found as 0.310 on a 10 ps grid" -body {
    search 0.305 -0.64 0.64 7
} -result 0.310

test bisect-negative "a threshold of -0.205 ns is found as -0.200" -body {
    search -0.205 -0.64 0.64 7
} -result -0.200

test bisect-near-low "a threshold just above the low end" -body {
    search -0.635 -0.64 0.64 7
} -result -0.630

test bisect-near-high "a threshold just below the high end" -body {
    search 0.635 -0.64 0.64 7
} -result 0.640

test bisect-at-high "a threshold exactly at the high end" -body {
    search 0.64 -0.64 0.64 7
} -result 0.640

test bisect-count "two bracket runs and one a step, whatever the answer" -body {
    set counts {}
    foreach threshold {-0.6 0.1 0.6} {
        search $threshold -0.64 0.64 7
        lappend counts $::calls
    }
    set counts
} -result {9 9 9}

test bisect-steps "eight steps over 2.56 ns reach 10 ps" -body {
    search 0.243 -1.28 1.28 8
} -result 0.250

test bisect-short "six halvings of 0.64 ns also reach 10 ps" -body {
    search -0.061 -0.32 0.32 6
} -result -0.060

test bisect-passes-everywhere "a bracket that passes at both ends fails" -body {
    search -1.0 -0.64 0.64 7
} -returnCodes error -match glob -result "passes at the low end*"

test bisect-fails-everywhere "a bracket that fails at both ends fails" -body {
    search 1.0 -0.64 0.64 7
} -returnCodes error -match glob -result "fails at the high end*"

test bisect-inverted "a pass test that passes low and fails high fails" -body {
    search::bisect {apply {{value} {expr {$value < 0}}}} -0.64 0.64 7
} -returnCodes error -match glob -result "passes at the low end*"

test bisect-empty "a bracket with its ends swapped fails" -body {
    search 0.1 0.64 -0.64 7
} -returnCodes error -match glob -result "empty bracket*"

test bisect-no-verdict "a pass test that returns no verdict fails" -body {
    search::bisect {apply {{value} {return 0.5}}} -0.64 0.64 7
} -returnCodes error -match glob -result "*is not a verdict"

test bisect-error "an error in a run stops the search" -body {
    search::bisect {apply {{value} {error "ngspice: timestep too small"}}} -0.64 0.64 7
} -returnCodes error -result "ngspice: timestep too small"

# SYNTHETIC RUNS
# CLK rises through 0.9 V at 3.15 ns. Every cell holds what the expected end
# state says, and the moving pins are given as {pin {ns value ...}}.
proc run_table {pins {cells {}}} {
    set signals [list v(clk) {0 0 3.1 0 3.2 1.8 8.1 1.8 8.2 0}]
    foreach {pin points} $pins {
        lappend signals v([string tolower $pin]) $points
    }
    dict for {word bits} [timing::expected] {
        set column 0
        foreach bit $bits {
            set name xcolumn$column.xcell$word
            set level [expr {[dict exists $cells $name.q] ? [dict get $cells $name.q] : $bit * 1.8}]
            lappend signals v($name.q) [list 0 $level] v($name.qb) [list 0 [expr {1.8 - $level}]]
            incr column
        }
    }
    make_table $signals 0.05 11.0
}

proc write_table {table path} {
    set fh [open $path w]
    puts $fh [join [dict keys $table]]
    set columns [dict values $table]
    for {set index 0} {$index < [llength [lindex $columns 0]]} {incr index} {
        puts $fh [join [lmap column $columns {lindex $column $index}]]
    }
    close $fh
    return $path
}

set early_late {A0 {0 0 2.9 0 3.0 1.8} D0 {0 0 3.0 0 3.1 1.8}}
set late_early {A0 {0 0 3.0 0 3.1 1.8} D0 {0 0 2.9 0 3.0 1.8}}
set after_edge {A0 {0 1.8 3.3 1.8 3.4 0} D0 {0 1.8 3.5 1.8 3.6 0}}

# JUDGEMENT
test judge-clean "every cell at its rail is no wrong cell" -body {
    timing::wrong_cells [run_table $early_late] [timing::expected] 1.8
} -result {}

test judge-unwritten "word 3 left as it started is wrong in both columns" -body {
    timing::wrong_cells [run_table $early_late {xcolumn0.xcell3.q 0 xcolumn1.xcell3.q 1.8}] [timing::expected] 1.8
} -result {0/3 1/3}

test judge-stray "a stray write into word 4 of either column is caught" -body {
    list [timing::wrong_cells [run_table $early_late {xcolumn0.xcell4.q 1.8}] [timing::expected] 1.8] \
        [timing::wrong_cells [run_table $early_late {xcolumn1.xcell4.q 1.8}] [timing::expected] 1.8]
} -result {0/4 1/4}

test judge-first-last "a half-written cell is caught first and last in the table" -body {
    list [timing::wrong_cells [run_table $early_late {xcolumn0.xcell0.q 1.0}] [timing::expected] 1.8] \
        [timing::wrong_cells [run_table $early_late {xcolumn1.xcell15.q 0.3}] [timing::expected] 1.8]
} -result {0/0 1/15}

test judge-band "0.1 V short of a 1.8 V rail passes, 0.2 V does not" -body {
    list [timing::wrong_cells [run_table $early_late {xcolumn0.xcell3.q 1.7}] [timing::expected] 1.8] \
        [timing::wrong_cells [run_table $early_late {xcolumn0.xcell3.q 1.6}] [timing::expected] 1.8]
} -result {{} 0/3}

# PIN OFFSETS
test offset-setup "setup is taken from the later pin, in either order" -body {
    list [format %.3f [timing::pin_offset [run_table $early_late] setup {A0 D0} 1.8]] \
        [format %.3f [timing::pin_offset [run_table $late_early] setup {A0 D0} 1.8]]
} -result {0.100 0.100}

test offset-hold "hold is taken from the earlier pin, in either order" -body {
    set late_first {A0 {0 1.8 3.5 1.8 3.6 0} D0 {0 1.8 3.3 1.8 3.4 0}}
    list [format %.3f [timing::pin_offset [run_table $after_edge] hold {A0 D0} 1.8]] \
        [format %.3f [timing::pin_offset [run_table $late_first] hold {A0 D0} 1.8]]
} -result {0.200 0.200}

test offset-signs "a pin that moves after the edge gives negative setup, one before it negative hold" -body {
    list [format %.3f [timing::pin_offset [run_table $after_edge] setup {A0 D0} 1.8]] \
        [format %.3f [timing::pin_offset [run_table $early_late] hold {A0 D0} 1.8]]
} -result {-0.400 -0.200}

test offset-still "a listed pin that never moves fails" -body {
    timing::pin_offset [run_table [concat $early_late {WE {0 1.8}}]] setup {A0 D0 WE} 1.8
} -returnCodes error -match glob -result "WE crosses 0.9 V 0 times"

test offset-twice "a pin that moves twice fails" -body {
    timing::pin_offset [run_table {A0 {0 0 2.9 0 3.0 1.8 4.0 1.8 4.1 0}}] hold {A0} 1.8
} -returnCodes error -match glob -result "A0 crosses 0.9 V 2 times"

# RESULT FILES
test file-good "a whole run is read and judged" -body {
    set path [write_table [run_table $early_late] [makeFile {} input_timing_good.dat]]
    lassign [timing::judge $path setup {A0 D0} 1.8] wrong offset
    list $wrong [format %.3f $offset]
} -result {{} 0.100}

test file-missing "a missing result fails" -body {
    timing::judge [file join [temporaryDirectory] no_such_run.dat] setup {A0 D0} 1.8
} -returnCodes error -match glob -result "no waveform file*"

test file-garbled "a result with a word in place of a number fails" -body {
    set path [write_table [run_table $early_late] [makeFile {} input_timing_garbled.dat]]
    set fh [open $path]
    set text [read $fh]
    close $fh
    set lines [split $text \n]
    lset lines 40 [lreplace [lindex $lines 40] 3 3 garbage]
    set fh [open $path w]
    puts -nonewline $fh [join $lines \n]
    close $fh
    timing::judge $path setup {A0 D0} 1.8
} -returnCodes error -match glob -result "*is not a number"

test file-short "a run that stopped early fails" -body {
    set table [run_table $early_late]
    set cut [dict map {name values} $table {lrange $values 0 150}]
    timing::judge [write_table $cut [makeFile {} input_timing_short.dat]] setup {A0 D0} 1.8
} -returnCodes error -match glob -result "*short of the cycle"

test file-no-vector "a result without a cell's nodes fails" -body {
    set table [dict remove [run_table $early_late] v(xcolumn1.xcell9.qb)]
    timing::judge [write_table $table [makeFile {} input_timing_no_vector.dat]] setup {A0 D0} 1.8
} -returnCodes error -match glob -result "no vector v(xcolumn1.xcell9.qb)*"

# STIMULUS
test scenario-setup "setup moves the bus from a read of word 4 to a write of word 3, before the edge" -body {
    lassign [timing::scenario setup 0.2] before after at
    list [timing::moving $before $after] [format %.2f $at]
} -result {{A0 A1 A2 WE D0 D1} 0.85}

test scenario-hold "hold moves the bus from the write back to the read, after the edge" -body {
    lassign [timing::scenario hold 0.2] before after at
    list [dict get $before WE] [dict get $after WE] [format %.2f $at]
} -result {1 0 1.25}

test scenario-outside "an offset that leaves the cycle fails" -body {
    timing::scenario hold 6.0
} -returnCodes error -match glob -result "*outside the high phase*"

# WHOLE SCRIPT
test script-no-simulator "a deck that ngspice cannot load exits non-zero with no figure" -body {
    set folder [makeDirectory input_timing_run]
    set header [makeFile "* empty" input_timing_header.spice]
    set netlist [makeFile "* empty" input_timing_netlist.spice]
    set saved [array get ::env]
    array set ::env [list SIGNOFF_DIR $folder SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist SIGNOFF_VDD 1.8]
    set failed [catch {exec [info nameofexecutable] [file join $::root benches input_timing.tcl] 2>@1} output]
    array unset ::env SIGNOFF_*
    array set ::env $saved
    list $failed [regexp {=} $output] [string match "*ngspice*unknown subckt*" $output]
} -result {1 0 1}
