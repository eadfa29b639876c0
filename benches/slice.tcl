source [file join [file dirname [info script]] sequence.tcl]
source [file join [file dirname [info script]] nets.tcl]

namespace eval slice {}

# Storage nodes of the two written cells, as the netlist names them.
proc slice::cells {form} {
    set cells {}
    foreach row {0 15} {
        dict set cells $row [lmap node {q qb} {format v(%s) [nets::inner $form xcolumn.xcell$row.$node]}]
    }
    return $cells
}

# Least split between RBL and RBLB as SE rises through half the supply, in mV.
proc slice::se_split {table rows vdd} {
    set times [waves::column $table time]
    set strobe [waves::column $table v(se)]
    set rbl [waves::column $table v(rbl)]
    set rblb [waves::column $table v(rblb)]
    set least ""
    foreach row $rows {
        lassign $row op - - rise fall
        if {$op ne "R"} {
            continue
        }
        set edges [waves::crossings $times $strobe [expr {$vdd / 2}] rise [expr {$rise * 1e-9}] [expr {$fall * 1e-9}]]
        if {$edges eq ""} {
            error "SE never rises in the read at $rise ns"
        }
        set at [lindex $edges 0]
        set split [expr {abs([waves::value_at $times $rbl $at] - [waves::value_at $times $rblb $at]) * 1e3}]
        set least [expr {$least eq "" ? $split : min($least, $split)}]
    }
    return $least
}

# Lowest level of either read bitline over every read and its precharge.
proc slice::lowest_bitline {table rows} {
    set times [waves::column $table time]
    set lowest 1e9
    foreach row $rows end [sequence::window_ends $rows $times] {
        lassign $row op - - rise
        if {$op ne "R"} {
            continue
        }
        foreach name {v(rbl) v(rblb)} {
            set lowest [expr {min($lowest, [lindex [waves::extremes $times [waves::column $table $name] [expr {$rise * 1e-9}] [expr {$end * 1e-9}]] 0])}]
        }
    }
    return $lowest
}

# Least time from the last of WR, RD, WD and SE falling to the gate line
# (PCH_B or LG) falling, in ns, over the cycles that raise any of them.
proc slice::fall_margin {table rows vdd gate} {
    set times [waves::column $table time]
    set half [expr {$vdd / 2}]
    set name [string toupper [string range $gate 2 end-1]]
    set least ""
    foreach row $rows {
        lassign $row op - - rise fall
        set from [expr {$rise * 1e-9}]
        set to [expr {($fall + 3.0) * 1e-9}]
        set last ""
        foreach line {v(rd0) v(rd15) v(wr0) v(wr15) v(wd) v(se)} {
            foreach edge [waves::crossings $times [waves::column $table $line] $half fall $from $to] {
                set last [expr {$last eq "" ? $edge : max($last, $edge)}]
            }
        }
        if {$last eq ""} {
            continue
        }
        set gated [waves::crossings $times [waves::column $table $gate] $half fall [expr {$fall * 1e-9}] $to]
        if {$gated eq ""} {
            error "$name does not fall within 3 ns of CLK falling at $fall ns"
        }
        set margin [expr {([lindex $gated 0] - $last) * 1e9}]
        set least [expr {$least eq "" ? $margin : min($least, $margin)}]
    }
    return $least
}

# Delay of the tail loop in ps, the largest over the reads: from the lower
# of DB and DBB falling through 0.7 VDD to the tail gate falling through
# 0.3 V. 0.7 VDD stands in for the AND's threshold, VDD less an lvt PMOS
# threshold. The first crossing after the read's edge counts, since the
# AND's X node holds once charged; one ahead of the tail's rise puts that
# rise in the delay. A read whose low line is already past the AND's
# threshold keeps its tail shut, and the output latch takes its data at
# SE's fall: such reads are counted, not measured. Returns the delay and
# that count.
proc slice::loop_delay {table rows vdd tail db dbb} {
    set times [waves::column $table time]
    set gate [waves::column $table $tail]
    set lower [lmap b [waves::column $table $db] c [waves::column $table $dbb] {expr {min($b, $c)}}]
    set level [expr {0.7 * $vdd}]
    set worst ""
    set unopened 0
    foreach row $rows end [sequence::window_ends $rows $times] {
        lassign $row op - - rise
        if {$op ne "R"} {
            continue
        }
        set from [expr {$rise * 1e-9}]
        set to [expr {$end * 1e-9}]
        set on [waves::crossings $times $gate 0.3 rise $from $to]
        if {$on eq ""} {
            incr unopened
            continue
        }
        set off [waves::crossings $times $gate 0.3 fall [lindex $on 0] $to]
        if {$off eq ""} {
            error "TAIL never falls below 0.3 V after rising in the read at $rise ns"
        }
        set off [lindex $off 0]
        set crossed [waves::crossings $times $lower $level fall $from $off]
        if {$crossed eq ""} {
            error "neither DB nor DBB falls through [format %.3g $level] V before TAIL falls in the read at $rise ns"
        }
        set delay [expr {($off - [lindex $crossed 0]) * 1e12}]
        set worst [expr {$worst eq "" ? $delay : max($worst, $delay)}]
    }
    if {$worst eq ""} {
        error "no read opened its tail, so there is no loop delay ($unopened reads kept it shut)"
    }
    list $worst $unopened
}

# Latest rise of the latch gate LG after the CLK edge, in ns: the input
# latches close then, so A, D, RE and WE must be held about this long.
proc slice::latch_close {table rows vdd} {
    set times [waves::column $table time]
    set clock [waves::column $table v(clk)]
    set gate [waves::column $table v(lg)]
    set latest ""
    foreach row $rows {
        lassign $row op - - rise
        if {$op eq "I"} {
            continue
        }
        set edge [expr {[sequence::clock_edge $times $clock $vdd $rise] * 1e-9}]
        set closed [waves::crossings $times $gate [expr {$vdd / 2}] rise $edge [expr {$edge + 3e-9}]]
        if {$closed eq ""} {
            error "LG does not rise within 3 ns of the edge at $rise ns"
        }
        set delay [expr {([lindex $closed 0] - $edge) * 1e9}]
        set latest [expr {$latest eq "" ? $delay : max($latest, $delay)}]
    }
    return $latest
}

# Runs script in the caller and keeps its values under names in the
# caller's figures, or its error in the caller's failures, so that one
# failed measure still leaves the others printed.
proc slice::measure {names script} {
    upvar 1 figures figures failures failures
    if {[catch {uplevel 1 $script} values]} {
        lappend failures "[join $names {, }]: $values"
        return
    }
    if {[llength $names] == 1} {
        set values [list $values]
    }
    foreach name $names value $values {
        dict set figures $name $value
    }
}

# Figures of a run and the measures that failed, as {figures failures}.
proc slice::main {folder sequence_file vdd {form schematic}} {
    set cells [slice::cells $form]
    set table [waves::read [file join $folder slice.dat]]
    set rows [waves::sequence $sequence_file]
    set reads [lmap row $rows {expr {[lindex $row 0] eq "R" ? $row : [continue]}}]
    lassign [lmap net {tail db dbb} {format v(%s) [nets::inner $form xcolumn.$net]}] tail db dbb
    set figures {}
    set failures {}

    slice::measure access_ns {sequence::access $table $rows $vdd {v(q)} 1}
    slice::measure bit_errors {sequence::bit_errors $table $rows $vdd {v(q)}}
    slice::measure write_ns {sequence::write_time $table $rows $vdd $cells}
    slice::measure tail_restarts {sequence::tail_restarts $table $rows $tail}
    slice::measure se_split_mv {slice::se_split $table $rows $vdd}
    slice::measure low_rbl_v {slice::lowest_bitline $table $rows}
    slice::measure rd_pulses {
        set rd_pulses 0
        foreach row $reads count [sequence::pulses $table $reads v(rd[lindex $row 1]) [expr {$vdd / 2}]] {
            set rd_pulses [expr {max($rd_pulses, $count)}]
        }
        set rd_pulses
    }
    slice::measure se_pulses {tcl::mathfunc::max {*}[sequence::pulses $table $reads v(se) [expr {$vdd / 2}]]}
    slice::measure pch_margin_ns {slice::fall_margin $table $rows $vdd v(pch_b)}
    slice::measure lg_margin_ns {slice::fall_margin $table $rows $vdd v(lg)}
    slice::measure latch_close_ns {slice::latch_close $table $rows $vdd}
    slice::measure {loop_ps tail_unopened} {slice::loop_delay $table $rows $vdd $tail $db $dbb}
    return [list $figures $failures]
}

if {[info exists argv0] && [file tail $argv0] eq "slice.tcl"} {
    if {[catch {
        set form [nets::deck_form [file join $::env(SIGNOFF_DIR) cells.spice]]
        lassign [slice::main $::env(SIGNOFF_DIR) [file join [file dirname [info script]] slice_sequence.txt] $::env(SIGNOFF_VDD) $form] figures failures
    } message]} {
        puts stderr "slice: $message"
        exit 1
    }
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
    foreach failure $failures {
        puts stderr "slice: $failure"
    }
    exit [expr {[llength $failures] > 0}]
}
