#!/usr/bin/env tclsh
# Types out the input waveforms and the expected reads of each bench sequence.
# Usage: tclsh benches/mkstim.tcl slice|macro|macro_corner|column
#
# A cycle is {op row data}, op being R, W or I (idle), data a 16-bit word.
# Inputs change 1 ns after the rising edge, while the latches are closed, so
# the next cycle's values are already on the pins during the high phase.

set bench [lindex $argv 0]
set here [file dirname [info script]]
set edge 0.1
set start 10.0
set input_delay 1.0

proc pwl {name values} {
    set words {}
    foreach {time level} $values {
        lappend words [format %gn $time] [expr {$level ? "{vdd}" : "0"}]
    }
    set line "V$name ${name}_SRC 0 PWL("
    set lines {}
    foreach word $words {
        if {[string length $line] > 90} {
            lappend lines $line
            set line "+"
        }
        append line " $word"
    }
    lappend lines "$line )"
    return [join $lines \n]
}

# EXPECTED CYCLES: op row data rise fall, times at the middle of each edge
proc write_sequence {bench cycles timing} {
    global here edge
    set out [list "# $bench sequence, typed out by benches/mkstim.tcl: op row data rise_ns fall_ns"]
    foreach cycle $cycles times $timing {
        lassign $cycle op row data
        lassign $times rise fall
        lappend out [format "%s %d %d %g %g" $op $row $data [expr {$rise + $edge / 2}] [expr {$fall + $edge / 2}]]
    }
    set fh [open [file join $here ${bench}_sequence.txt] w]
    puts $fh [join $out \n]
    close $fh
}

# SEQUENCES
proc checkerboard {row} {
    expr {$row % 2 ? 0xAAAA : 0x5555}
}

switch $bench {
    slice {
        set high 5.0
        set low 3.0
        set width 1
        set cycles {
            {W 15 0} {R 15 0} {R 0 1} {W 0 0} {R 0 0} {W 15 1} {R 15 1} {R 0 0} {R 15 1}
        }
        set hold_last 2000.0
    }
    macro {
        set high 50.0
        set low 50.0
        set width 16
        set cycles {}
        for {set row 0} {$row < 16} {incr row} {
            lappend cycles [list W $row [checkerboard $row]]
        }
        for {set row 0} {$row < 16} {incr row} {
            lappend cycles [list R $row [checkerboard $row]]
            lappend cycles [list W $row [expr {0xFFFF ^ [checkerboard $row]}]]
        }
        for {set row 0} {$row < 16} {incr row} {
            lappend cycles [list R $row [expr {0xFFFF ^ [checkerboard $row]}]]
        }
        set hold_last 0.0
    }
    macro_corner {
        set high 50.0
        set low 50.0
        set width 16
        set rows {0 5 10 15}
        set cycles {}
        foreach row $rows {
            lappend cycles [list W $row [checkerboard $row]]
        }
        foreach row $rows {
            lappend cycles [list R $row [checkerboard $row]]
        }
        foreach row $rows {
            lappend cycles [list W $row [expr {0xFFFF ^ [checkerboard $row]}]]
        }
        foreach row $rows {
            lappend cycles [list R $row [expr {0xFFFF ^ [checkerboard $row]}]]
        }
        lappend cycles {I 0 0}
        set hold_last 0.0
        set idle 600.0
    }
    column {
        set high 5.0
        set low 3.0
        set cycles {}
        for {set row 0} {$row < 16} {incr row} {
            lappend cycles [list W $row 1]
        }
        lappend cycles {W 15 0} {R 15 0} {R 0 1} {W 0 0} {R 0 0} {W 15 1} {R 15 1} {R 0 0} {R 15 1}
    }
    default {
        puts stderr "unknown sequence $bench"
        exit 1
    }
}

# COLUMN CONTROL LINES
# The drawn column alone takes the wordlines, PCH_B, WD, SE, D and D_B that
# clock_gen and the row drivers give it in the slice at ss, the slowest
# corner, so that every corner sees edges no earlier than its own. Each is a
# source edge about 0.1 ns ahead of the line's own crossing, in ns from the
# cycle's CLK edge (rise) or from CLK falling (fall). A write to every row
# sets the start state without any initial condition.
if {$bench eq "column"} {
    set offsets {
        PCH_B {rise 0.60 fall 2.36} WD {rise 0.44 fall 0.50} WR {rise 0.83 fall 0.71}
        RD {rise 0.96 to 1.80} SE {rise 1.47 to 2.65} D {fall 2.17}
    }
    set lines {}
    for {set row 0} {$row < 16} {incr row} {
        lappend lines WR$row
    }
    lappend lines RD0 RD15 PCH_B WD SE D D_B
    set points [dict create]
    foreach line $lines {
        dict set points $line {0 0}
    }
    set bit [lindex $cycles 0 2]
    dict set points D [list 0 $bit]
    dict set points D_B [list 0 [expr {!$bit}]]
    proc pulse {line on off} {
        upvar points points edge edge
        dict lappend points $line $on 0 [expr {$on + $edge}] 1 $off 1 [expr {$off + $edge}] 0
    }
    set rise $start
    set index 0
    foreach cycle $cycles {
        lassign $cycle op row data
        set fall [expr {$rise + $high}]
        pulse PCH_B [expr {$rise + [dict get $offsets PCH_B rise]}] [expr {$fall + [dict get $offsets PCH_B fall]}]
        switch $op {
            W {
                pulse WR$row [expr {$rise + [dict get $offsets WR rise]}] [expr {$fall + [dict get $offsets WR fall]}]
                pulse WD [expr {$rise + [dict get $offsets WD rise]}] [expr {$fall + [dict get $offsets WD fall]}]
            }
            R {
                pulse RD$row [expr {$rise + [dict get $offsets RD rise]}] [expr {$rise + [dict get $offsets RD to]}]
                pulse SE [expr {$rise + [dict get $offsets SE rise]}] [expr {$rise + [dict get $offsets SE to]}]
            }
        }
        # data for the next cycle follows LG's fall, as the input latches give it
        set next [lindex $cycles [incr index]]
        if {$next ne "" && [lindex $next 0] eq "W" && [lindex $next 2] != $bit} {
            set bit [lindex $next 2]
            set at [expr {$fall + [dict get $offsets D fall]}]
            dict lappend points D $at [expr {!$bit}] [expr {$at + $edge}] $bit
            dict lappend points D_B $at $bit [expr {$at + $edge}] [expr {!$bit}]
        }
        lappend timing [list $rise $fall]
        set rise [expr {$rise + $high + $low}]
    }
    set out [list "* Control lines of the column sequence, typed out by benches/mkstim.tcl" \
        ".param tstop=[format %gn $rise]"]
    foreach line $lines {
        lappend out [pwl $line [dict get $points $line]]
    }
    set fh [open [file join $here column_stimulus.spice] w]
    puts $fh [join $out \n]
    close $fh
    write_sequence column $cycles $timing
    exit 0
}
set period [expr {$high + $low}]
if {![info exists idle]} {
    set idle 0.0
}

# PIN LEVELS PER CYCLE
proc levels {cycle width} {
    lassign $cycle op row data
    set pins [dict create RE [expr {$op eq "R" || $op eq "W"}] WE [expr {$op eq "W"}]]
    for {set bit 0} {$bit < 4} {incr bit} {
        dict set pins A$bit [expr {($row >> $bit) & 1}]
    }
    for {set bit 0} {$bit < $width} {incr bit} {
        dict set pins D$bit [expr {$op eq "W" ? ($data >> $bit) & 1 : 0}]
    }
    return $pins
}

# PWL SOURCES
set pins [dict keys [levels [lindex $cycles 0] $width]]
set points [dict create]
set first [levels [lindex $cycles 0] $width]
foreach pin $pins {
    dict set points $pin [list 0 [dict get $first $pin]]
}
set clock {0 0}
set index 0
set rise $start
foreach cycle $cycles {
    set fall [expr {$rise + $high}]
    if {$index == [llength $cycles] - 1} {
        set fall [expr {$fall + $hold_last}]
    }
    if {[lindex $cycle 0] ne "I"} {
        lappend clock $rise 0 [expr {$rise + $edge}] 1 $fall 1 [expr {$fall + $edge}] 0
    }
    set next [lindex $cycles [expr {$index + 1}]]
    if {$next ne ""} {
        set now [levels $cycle $width]
        set then [levels $next $width]
        foreach pin $pins {
            set change [expr {$rise + $input_delay}]
            dict lappend points $pin $change [dict get $now $pin] [expr {$change + $edge}] [dict get $then $pin]
        }
    }
    lappend timing [list $rise $fall]
    set rise [expr {[lindex $cycle 0] eq "I" ? $rise + $idle : $rise + $period}]
    incr index
}
set stop [expr {$rise + $hold_last}]


set out [list "* Input waveforms of the $bench sequence, typed out by benches/mkstim.tcl" \
    ".param tstop=[format %gn $stop] tperiod=[format %gn $period] tstart=[format %gn $start]"]
lappend out [pwl CLK $clock]
foreach pin $pins {
    lappend out [pwl $pin [dict get $points $pin]]
}
set fh [open [file join $here ${bench}_stimulus.spice] w]
puts $fh [join $out \n]
close $fh

write_sequence $bench $cycles $timing

# START STATE OF THE WHOLE MACRO: every cell and output latch at 0
# The macro's columns are simulated as their flat extraction, whose inner
# nets the helper names; signoff does not rename nets two levels down.
if {$bench ne "slice"} {
    source [file join $here nets.tcl]
    set out [list "* Start state of the whole macro, typed out by benches/mkstim.tcl"]
    for {set column 0} {$column < 16} {incr column} {
        for {set row 0} {$row < 16} {incr row} {
            set q xmacro.[nets::inner extracted xcolumn$column.xcell$row.q]
            set qb xmacro.[nets::inner extracted xcolumn$column.xcell$row.qb]
            lappend out ".ic v($q)=0 v($qb)={vdd}"
        }
        set lq xmacro.[nets::inner extracted xcolumn$column.xout.lq]
        set lqb xmacro.[nets::inner extracted xcolumn$column.xout.lqb]
        lappend out ".ic v($lq)=0 v($lqb)={vdd}"
    }
    set fh [open [file join $here macro_start.spice] w]
    puts $fh [join $out \n]
    close $fh
}
