source [file join [file dirname [info script]] waves.tcl]
source [file join [file dirname [info script]] session.tcl]
source [file join [file dirname [info script]] search.tcl]
source [file join [file dirname [info script]] nets.tcl]

namespace eval timing {
    variable words 16
    variable columns 2
    variable pins {A0 A1 A2 A3 RE WE D0 D1}

    # CLK source in ns: one cycle from 1 ns, with the shortest high and low
    # phases that the macro allows
    variable clock_rise 1.0
    variable clock_fall 6.0
    variable stop 9.0
    variable edge 0.1

    # Bus values on either side of the edge: a write of word 3 next to a
    # read of word 4, so A0, A1 and A2 move one way, WE and the data the other.
    variable read4 {A0 0 A1 0 A2 1 A3 0 RE 1 WE 0 D0 0 D1 1}
    variable write3 {A0 1 A1 1 A2 0 A3 0 RE 1 WE 1 D0 1 D1 0}

    # Word 3 starts opposite to its write, so both columns flip it. Every other
    # word holds the same bit in both columns, so a stray write of either data
    # pattern changes one of them.
    variable start {3 {0 1}}
    for {set word 0} {$word < $words} {incr word} {
        if {$word != 3} {
            dict set start $word [list [expr {$word % 2}] [expr {$word % 2}]]
        }
    }

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable measured [dict create]
    variable form schematic   ;# how the netlist names the column's inner nets
}

# Node name of a cell's storage node, q or qb.
proc timing::cell_node {column word node} {
    variable form
    nets::inner $form xcolumn$column.xcell$word.$node
}

# JUDGEMENT

# Cells whose storage nodes are not within 10% of the expected rails at the
# end of the run, as a list of column/word. expected maps word to one bit a column.
proc timing::wrong_cells {table expected vdd} {
    set times [waves::column $table time]
    set end [lindex $times end]
    set wrong {}
    dict for {word bits} $expected {
        set column 0
        foreach bit $bits {
            set q [waves::value_at $times [waves::column $table v([timing::cell_node $column $word q])] $end]
            set qb [waves::value_at $times [waves::column $table v([timing::cell_node $column $word qb])] $end]
            set high [expr {0.9 * $vdd}]
            set low [expr {0.1 * $vdd}]
            set ones [expr {$bit ? $q : $qb}]
            set zeros [expr {$bit ? $qb : $q}]
            if {$ones < $high || $zeros > $low} {
                lappend wrong $column/$word
            }
            incr column
        }
    }
    return $wrong
}

# Time in ns from the CLK pin's rise to the bus pins' move, both through half
# the supply. For setup it is how long before the edge the last pin settles,
# for hold how long after the edge the first pin leaves.
proc timing::pin_offset {table kind pins vdd} {
    set times [waves::column $table time]
    set half [expr {$vdd / 2}]
    set clock [waves::crossings $times [waves::column $table v(clk)] $half rise]
    if {[llength $clock] != 1} {
        error "CLK rises through $half V [llength $clock] times"
    }
    set moves {}
    foreach pin $pins {
        set found [waves::crossings $times [waves::column $table v([string tolower $pin])] $half either]
        if {[llength $found] != 1} {
            error "$pin crosses $half V [llength $found] times"
        }
        lappend moves [lindex $found 0]
    }
    if {$moves eq ""} {
        error "no bus pin moves"
    }
    switch -- $kind {
        setup {
            return [expr {([lindex $clock 0] - [tcl::mathfunc::max {*}$moves]) * 1e9}]
        }
        hold {
            return [expr {([tcl::mathfunc::min {*}$moves] - [lindex $clock 0]) * 1e9}]
        }
    }
    error "unknown measurement $kind"
}

# Expected end state: word 3 written, every other word as it started.
proc timing::expected {} {
    variable start
    variable write3
    set expected $start
    dict set expected 3 [list [dict get $write3 D0] [dict get $write3 D1]]
    return $expected
}

# Pins that differ between two bus values.
proc timing::moving {before after} {
    variable pins
    lmap pin $pins {expr {[dict get $before $pin] != [dict get $after $pin] ? $pin : [continue]}}
}

# STIMULUS

# Breakpoints of a source in ns and V: the first value, then a 100 ps move
# whose midpoint lies at the given time.
proc timing::source_points {before after at vdd} {
    variable edge
    set points [list 0 [expr {$before * $vdd}]]
    if {$before != $after} {
        lappend points [expr {$at - $edge / 2}] [expr {$before * $vdd}] [expr {$at + $edge / 2}] [expr {$after * $vdd}]
    }
    return $points
}

proc timing::clock_points {vdd} {
    variable clock_rise
    variable clock_fall
    variable edge
    list 0 0 $clock_rise 0 [expr {$clock_rise + $edge}] $vdd $clock_fall $vdd [expr {$clock_fall + $edge}] 0
}

proc timing::pwl {points} {
    join [lmap {time value} $points {format "%.6gn %.6g" $time $value}]
}

# Bus values before and after the move, and the time of the move's midpoint,
# for a setup or hold offset in ns.
proc timing::scenario {kind offset} {
    variable read4
    variable write3
    variable clock_rise
    variable clock_fall
    variable edge
    set middle [expr {$clock_rise + $edge / 2}]
    switch -- $kind {
        setup {
            set scenario [list $read4 $write3 [expr {$middle - $offset}]]
        }
        hold {
            set scenario [list $write3 $read4 [expr {$middle + $offset}]]
        }
        default {
            error "unknown measurement $kind"
        }
    }
    set at [lindex $scenario 2]
    if {$at - $edge <= 0.1 || $at + $edge >= $clock_fall} {
        error "a $kind offset of $offset ns moves the bus outside the high phase and the low phase before it"
    }
    return $scenario
}

# DECK

proc timing::deck {header netlist root vdd} {
    variable words
    variable columns
    variable pins
    variable read4
    variable start
    variable form
    set others [expr {16 - $columns}]
    set lines [list "* sram9t_16x16 input setup and hold: two columns with the whole decode and control" \
        ".include $header" ".include $netlist" \
        {*}[nets::includes $form $root] ""]

    lappend lines "* SUPPLY" "VDD VDD 0 {vdd}" ""

    lappend lines "* SOURCES AND INPUT DRIVERS"
    lappend lines "VCLK CLK_SRC 0 PWL([timing::pwl [timing::clock_points $vdd]])"
    lappend lines "Xbuf_CLK CLK_SRC 0 0 VDD VDD CLK sky130_fd_sc_hd__buf_2"
    foreach pin $pins {
        set level [dict get $read4 $pin]
        lappend lines "V$pin ${pin}_SRC 0 PWL([timing::pwl [timing::source_points $level $level 0 $vdd]])"
        lappend lines "Xbuf_$pin ${pin}_SRC 0 0 VDD VDD $pin sky130_fd_sc_hd__buf_2"
    }
    lappend lines ""

    lappend lines "* INPUT LATCHES"
    foreach pin $pins {
        lappend lines "Xlatch_$pin $pin LG ${pin}_L ${pin}_LB VDD 0 input_latch"
    }
    lappend lines ""

    lappend lines "* CONTROL AND DECODE" \
        "Xclock CLK RE_L WE_L PCH_B LG READ RDEN WREN WD SE_IN SE VDD 0 clock_gen" \
        "Xdelay READ SE_IN VDD 0 delay_line" \
        "Xpredecode_low A0_L A1_L PL0 PL1 PL2 PL3 VDD 0 predecoder" \
        "Xpredecode_high A2_L A3_L PH0 PH1 PH2 PH3 VDD 0 predecoder"
    for {set word 0} {$word < $words} {incr word} {
        lappend lines "Xrow$word PL[expr {$word % 4}] PH[expr {$word / 4}] RDEN WREN RD$word WR$word VDD 0 row_driver"
        foreach line {RD WR} {
            lappend lines "Xwire_$line$word $line$word 0 [expr {$line eq "RD" ? "read" : "write"}]_wordline_wire others=$others" \
                "Xload_$line$word $line$word 0 wordline_load"
        }
    }
    lappend lines ""

    lappend lines "* COLUMNS UNDER TEST"
    set wordlines {}
    foreach line {WR RD} {
        for {set word 0} {$word < $words} {incr word} {
            lappend wordlines $line$word
        }
    }
    for {set column 0} {$column < $columns} {incr column} {
        lappend lines "Xcolumn$column $wordlines" \
            "+ PCH_B WD SE D${column}_L D${column}_LB Q$column WBL$column WBLB$column RBL$column RBLB$column VDD VDD 0 column" \
            "Xflop$column CLK Q$column 0 0 VDD VDD QF$column sky130_fd_sc_hd__dfxtp_1" \
            "CQ$column Q$column 0 10f"
    }
    lappend lines ""

    # Gate loads of the 14 columns and 14 data latches that are left out, as in
    # the slice bench, and their full wires.
    lappend lines "* OTHER COLUMNS" \
        "Xwire_PCH_B PCH_B 0 pch_wire others=$others" \
        "Xwire_LG LG 0 control_wire" \
        "Xwire_SE SE 0 se_wire others=$others" \
        "Xwire_WD WD 0 wd_wire others=$others" \
        "Xload_pch_hvt VDD PCH_B VDD VDD sky130_fd_pr__pfet_01v8_hvt W=5.88 L=0.15 m=$others" \
        "Xload_lg_p VDD LG VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1.26 L=0.15 m=$others" \
        "Xload_lg_n 0 LG 0 0 sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 m=$others" \
        "Xload_se_p VDD SE VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 m=$others" \
        "Xload_se_hvt VDD SE VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 m=$others" \
        "Xload_se_n 0 SE 0 0 sky130_fd_pr__nfet_01v8 W=1.92 L=0.15 m=$others" \
        "Xload_wd 0 WD 0 0 sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 m=$others" \
        ".subckt wordline_load WL VSS" \
        "Xgate VSS WL VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 m=$others" \
        ".ends" ""

    lappend lines "* START STATE"
    dict for {word bits} $start {
        set column 0
        foreach bit $bits {
            lappend lines ".ic v([timing::cell_node $column $word q])=[expr {$bit ? "{vdd}" : 0}] v([timing::cell_node $column $word qb])=[expr {$bit ? 0 : "{vdd}"}]"
            incr column
        }
    }
    for {set column 0} {$column < $columns} {incr column} {
        lappend lines ".ic v([nets::inner $form xcolumn$column.xout.lq])={vdd} v([nets::inner $form xcolumn$column.xout.lqb])=0"
    }
    lappend lines "" ".option method=gear klu" ".end"
    return [join $lines \n]\n
}

# NGSPICE SESSION
# One interactive ngspice holds the circuit for every run of a corner. Each
# step moves the bus sources with alter and runs the transient again.
proc timing::start {folder deck} {
    session::start $folder input_timing $deck
    session::command "save [timing::vectors]"
}

proc timing::vectors {} {
    variable words
    variable columns
    variable pins
    set names [list v(clk)]
    foreach pin $pins {
        lappend names v([string tolower $pin])
    }
    for {set column 0} {$column < $columns} {incr column} {
        for {set word 0} {$word < $words} {incr word} {
            lappend names v([timing::cell_node $column $word q]) v([timing::cell_node $column $word qb])
        }
    }
    return $names
}

# One run at a setup or hold offset in ns. Returns 1 if the write lands and
# no other word changes, and keeps the pin offset of the run.
proc timing::simulate {folder vdd kind offset} {
    variable pins
    variable stop
    variable measured
    lassign [timing::scenario $kind $offset] before after at
    set lines {}
    foreach pin $pins {
        set points [timing::source_points [dict get $before $pin] [dict get $after $pin] $at $vdd]
        lappend lines "alter @v[string tolower $pin]\[pwl\] = \[ [join [lmap {time value} $points {format "%.6ge-9 %.6g" $time $value}]] \]"
    }
    set result [file join $folder input_timing.dat]
    file delete $result
    lappend lines "tran 10p ${stop}n 0 20p" "wrdata $result [timing::vectors]" "destroy all"
    session::command [join $lines \n]

    lassign [timing::judge $result $kind [timing::moving $before $after] $vdd] wrong pin_ns
    dict set measured $kind [format %.6f $offset] $pin_ns
    timing::note $folder [format "%s %+.4f ns at the sources, %+.4f ns at the pins: %s" $kind $offset $pin_ns \
        [expr {$wrong eq "" ? "pass" : "fail, wrong $wrong"}]]
    return [expr {$wrong eq ""}]
}

# Wrong cells and the pin offset in ns of one run's table, which must reach
# the end of the cycle.
proc timing::judge {path kind moving vdd} {
    variable stop
    set table [waves::read $path]
    set end [lindex [waves::column $table time] end]
    if {$end < $stop * 1e-9 * (1 - 1e-6)} {
        error "$path ends at $end s, short of the cycle"
    }
    list [timing::wrong_cells $table [timing::expected] $vdd] [timing::pin_offset $table $kind $moving $vdd]
}

proc timing::note {folder text} {
    set fh [open [file join $folder input_timing.log] a]
    puts $fh $text
    close $fh
}

# Setup and hold in ns at the pins, each from the least passing offset. A
# bracket is the lowest and highest offset at the sources and the number of
# halvings, which here reach 10 ps.
proc timing::measure {folder header netlist root vdd {brackets {setup {-0.32 0.32 6} hold {-0.32 0.96 7}}}} {
    variable measured
    variable form
    set measured [dict create]
    set form [nets::form $netlist]
    file delete [file join $folder input_timing.log]
    try {
        timing::start $folder [timing::deck $header $netlist $root $vdd]
        set figures {}
        dict for {kind bracket} $brackets {
            lassign $bracket low high steps
            set offset [search::bisect [list timing::simulate $folder $vdd $kind] $low $high $steps]
            dict set figures ${kind}_ns [dict get $measured $kind [format %.6f $offset]]
        }
    } finally {
        session::stop
    }
    return $figures
}

proc timing::main {} {
    variable root
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set figures [timing::measure $::env(SIGNOFF_DIR) $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $root $::env(SIGNOFF_VDD)]
    dict for {name value} $figures {
        puts [format "%s = %.4f" $name $value]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch timing::main message]} {
        puts stderr "input_timing: $message"
        exit 1
    }
}
