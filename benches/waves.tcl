# Reading and measuring the tables that ngspice's wrdata writes with
# wr_singlescale and wr_vecnames: a header of names, then one row a time point.

namespace eval waves {}

# Returns a dict of column name (lower case) to list of values: time and the
# columns whose names match keep. Lines of # ahead of the header are notes,
# such as the one that a generated test input opens with.
proc waves::read {path {keep *}} {
    if {![file readable $path]} {
        error "no waveform file $path"
    }
    set fh [open $path]
    set line_number 0
    while {[gets $fh header] >= 0} {
        incr line_number
        if {![string match "#*" $header]} {
            break
        }
    }
    set names [lmap name $header {string tolower $name}]
    if {[llength $names] < 2 || [lindex $names 0] ne "time"} {
        close $fh
        error "$path: no header of vector names"
    }
    set columns [dict create time {}]
    set kept [list 0]
    for {set index 1} {$index < [llength $names]} {incr index} {
        set name [lindex $names $index]
        if {[string match $keep $name]} {
            if {[dict exists $columns $name]} {
                close $fh
                error "$path: vector $name twice in the header"
            }
            dict set columns $name {}
            lappend kept $index
        }
    }
    set count [llength $names]
    while {[gets $fh line] >= 0} {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != $count} {
            close $fh
            error "$path:$line_number: [llength $line] values where the header has $count"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                close $fh
                error "$path:$line_number: '$value' is not a number"
            }
        }
        foreach index $kept {
            dict lappend columns [lindex $names $index] [lindex $line $index]
        }
    }
    close $fh
    if {[llength [dict get $columns time]] < 2} {
        error "$path: fewer than two time points"
    }
    return $columns
}

proc waves::column {table name} {
    set name [string tolower $name]
    if {![dict exists $table $name]} {
        error "no vector $name in the waveforms"
    }
    return [dict get $table $name]
}

# Times at which the signal crosses level in the given direction (rise, fall
# or either), within [from, to], by linear interpolation.
# A column whose every value is a finite number, since waves::read lets nan
# and inf through.
proc waves::finite {table name} {
    set values [waves::column $table $name]
    foreach value $values {
        if {!($value > -1e30 && $value < 1e30)} {
            error "$name holds $value"
        }
    }
    return $values
}

# The whole text of a file, failing plainly where there is none.
proc waves::text {path} {
    if {![file readable $path]} {
        error "no file $path"
    }
    set fh [open $path]
    set text [::read $fh]
    close $fh
    return $text
}

proc waves::crossings {times values level direction {from -1e99} {to 1e99}} {
    set found {}
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$time >= $from && $previous_time <= $to} {
            set rising [expr {$previous < $level && $value >= $level}]
            set falling [expr {$previous > $level && $value <= $level}]
            if {($rising && $direction ne "fall") || ($falling && $direction ne "rise")} {
                set crossing [expr {$previous_time + ($level - $previous) * ($time - $previous_time) / double($value - $previous)}]
                if {$crossing >= $from && $crossing <= $to} {
                    lappend found $crossing
                }
            }
        }
        set previous_time $time
        set previous $value
    }
    return $found
}

proc waves::value_at {times values at} {
    if {$at < [lindex $times 0] || $at > [lindex $times end]} {
        error "time $at lies outside the run"
    }
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time $times value $values {
        if {$time >= $at} {
            if {$time == $previous_time} {
                return $value
            }
            return [expr {$previous + ($value - $previous) * ($at - $previous_time) / double($time - $previous_time)}]
        }
        set previous_time $time
        set previous $value
    }
}

# Least and greatest value within [from, to], sample points only.
proc waves::extremes {times values from to} {
    set low 1e99
    set high -1e99
    foreach time $times value $values {
        if {$time >= $from && $time <= $to} {
            set low [expr {min($low, $value)}]
            set high [expr {max($high, $value)}]
        }
    }
    if {$low > $high} {
        error "no sample between $from and $to"
    }
    return [list $low $high]
}

# Mean over [from, to] by the trapezoid rule.
proc waves::mean {times values from to} {
    # forgive the rounding of a window edge taken from the run's own ends
    set slack [expr {1e-9 * ([lindex $times end] - [lindex $times 0])}]
    if {$from < [lindex $times 0] && [lindex $times 0] - $from < $slack} {
        set from [lindex $times 0]
    }
    if {$to > [lindex $times end] && $to - [lindex $times end] < $slack} {
        set to [lindex $times end]
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end] || $to <= $from} {
        error "window $from to $to lies outside the run"
    }
    set area 0.0
    set previous_time $from
    set previous [waves::value_at $times $values $from]
    foreach time $times value $values {
        if {$time <= $from} {
            continue
        }
        if {$time >= $to} {
            set value [waves::value_at $times $values $to]
            set time $to
        }
        set area [expr {$area + ($time - $previous_time) * ($value + $previous) / 2.0}]
        set previous_time $time
        set previous $value
        if {$time >= $to} {
            break
        }
    }
    return [expr {$area / ($to - $from)}]
}

# The rows of a sequence file from benches/mkstim.tcl: op row data rise fall (ns).
proc waves::sequence {path} {
    if {![file readable $path]} {
        error "no sequence file $path"
    }
    set rows {}
    set fh [open $path]
    while {[gets $fh line] >= 0} {
        if {[string match "#*" $line] || [string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != 5 || [lindex $line 0] ni {R W I}} {
            close $fh
            error "$path: cannot read '$line'"
        }
        lappend rows $line
    }
    close $fh
    return $rows
}
