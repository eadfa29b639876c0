# Figures of a write and read sequence, from the wrdata table of a bench and the
# sequence file that benches/mkstim.tcl typed out. Times are in ns, levels in V.

source [file join [file dirname [info script]] waves.tcl]

namespace eval sequence {}

# Time of the CLK pin's rise through half the supply for the cycle that the
# sequence starts at rise_ns.
proc sequence::clock_edge {times clock vdd rise_ns} {
    set found [waves::crossings $times $clock [expr {$vdd / 2}] rise [expr {($rise_ns - 0.5) * 1e-9}] [expr {($rise_ns + 0.5) * 1e-9}]]
    if {[llength $found] != 1} {
        error "CLK crosses [expr {$vdd / 2}] V [llength $found] times near $rise_ns ns"
    }
    return [expr {[lindex $found 0] * 1e9}]
}

# End of a cycle's window: the next cycle's rise, or the end of the run.
proc sequence::window_end {rows index times} {
    lindex [sequence::window_ends $rows $times] $index
}

# window_end of every row, in row order.
proc sequence::window_ends {rows times} {
    if {![llength $rows]} {
        return {}
    }
    set ends [lmap row [lrange $rows 1 end] {lindex $row 3}]
    lappend ends [expr {[lindex $times end] * 1e9}]
    return $ends
}

# Time in ns after which the signal stays inside its band [low, high] up to
# window_end, or "" if it is outside the band at window_end.
proc sequence::settle {times values low high from_ns to_ns} {
    set settled ""
    set previous_ns ""
    foreach time $times value $values {
        set ns [expr {$time * 1e9}]
        if {$ns > $to_ns} {
            break
        }
        set inside [expr {$value >= $low && $value <= $high}]
        if {$ns >= $from_ns} {
            if {!$inside} {
                set settled ""
            } elseif {$settled eq ""} {
                # entry into the band, interpolated from the sample before
                set settled $ns
                if {$previous_ns ne "" && $previous_ns >= $from_ns} {
                    set edge [expr {$previous < $low ? $low : $high}]
                    set settled [expr {$previous_ns + ($edge - $previous) * ($ns - $previous_ns) / double($value - $previous)}]
                }
            }
        }
        set previous_ns $ns
        set previous $value
    }
    return $settled
}

proc sequence::band {bit vdd} {
    expr {$bit ? [list [expr {0.9 * $vdd}] 1e9] : [list -1e9 [expr {0.1 * $vdd}]]}
}

# Bits read wrong: each read's Q must lie within 10% of the right rail both
# judge_ns after its edge and at the end of its cycle.
proc sequence::bit_errors {table rows vdd q_names {judge_ns 6.0}} {
    set times [waves::column $table time]
    set errors 0
    foreach row $rows end [sequence::window_ends $rows $times] {
        lassign $row op - data rise
        if {$op ne "R"} {
            continue
        }
        set judged [list [expr {min($rise + $judge_ns, $end - 0.01)}] [expr {$end - 0.01}]]
        set bit_index 0
        foreach name $q_names {
            set bit [expr {($data >> $bit_index) & 1}]
            lassign [sequence::band $bit $vdd] low high
            set values [waves::column $table $name]
            foreach at $judged {
                set level [waves::value_at $times $values [expr {$at * 1e-9}]]
                if {$level < $low || $level > $high} {
                    incr errors
                    break
                }
            }
            incr bit_index
        }
    }
    return $errors
}

# Worst read access in ns, over the bits whose value differs from the previous
# read's (the first read is compared with start_word). A bit that never
# settles counts to the end of its cycle.
proc sequence::access {table rows vdd q_names start_word} {
    set times [waves::column $table time]
    set clock [waves::column $table v(clk)]
    set previous $start_word
    set worst ""
    foreach row $rows end [sequence::window_ends $rows $times] {
        lassign $row op - data rise
        if {$op ne "R"} {
            continue
        }
        set edge [sequence::clock_edge $times $clock $vdd $rise]
        set bit_index 0
        foreach name $q_names {
            set bit [expr {($data >> $bit_index) & 1}]
            if {$bit != (($previous >> $bit_index) & 1)} {
                lassign [sequence::band $bit $vdd] low high
                set settled [sequence::settle $times [waves::column $table $name] $low $high $edge $end]
                set delay [expr {($settled eq "" ? $end : $settled) - $edge}]
                set worst [expr {$worst eq "" ? $delay : max($worst, $delay)}]
            }
            incr bit_index
        }
        set previous $data
    }
    if {$worst eq ""} {
        error "no read changes Q, so there is no access time"
    }
    return $worst
}

# Worst write time in ns, from the CLK edge to both storage nodes of the
# written cell within 10% of their rails. cells maps a row to {q qb} names.
proc sequence::write_time {table rows vdd cells} {
    set times [waves::column $table time]
    set clock [waves::column $table v(clk)]
    set worst ""
    foreach row $rows end [sequence::window_ends $rows $times] {
        lassign $row op cell_row data rise
        if {$op ne "W" || ![dict exists $cells $cell_row]} {
            continue
        }
        lassign [dict get $cells $cell_row] q_name qb_name
        set edge [sequence::clock_edge $times $clock $vdd $rise]
        set bit [expr {$data & 1}]
        set settled $edge
        foreach name [list $q_name $qb_name] value [list $bit [expr {!$bit}]] {
            lassign [sequence::band $value $vdd] low high
            set node [sequence::settle $times [waves::column $table $name] $low $high $edge $end]
            set settled [expr {$node eq "" ? $end : max($settled, $node)}]
        }
        set worst [expr {$worst eq "" ? $settled - $edge : max($worst, $settled - $edge)}]
    }
    if {$worst eq ""} {
        error "no write to a recorded cell, so there is no write time"
    }
    return $worst
}

# Rising crossings of level by signal within each read's high phase, as a list.
proc sequence::pulses {table rows name level} {
    set times [waves::column $table time]
    set values [waves::column $table $name]
    set counts {}
    foreach row $rows {
        lassign $row op - - rise fall
        if {$op eq "R"} {
            lappend counts [llength [waves::crossings $times $values $level rise [expr {$rise * 1e-9}] [expr {$fall * 1e-9}]]]
        }
    }
    return $counts
}

# Tail restarts: crossings of the tail gate through 0.3 V after the first,
# summed over every read from its edge until CLK falls.
proc sequence::tail_restarts {table rows name} {
    set restarts 0
    foreach count [sequence::pulses $table $rows $name 0.3] {
        incr restarts [expr {max(0, $count - 1)}]
    }
    return $restarts
}
