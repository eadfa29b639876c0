#!/usr/bin/env tclsh
# Types out the energy bench's test inputs, each case from a short
# description, into tests/cases/energy_*.
# Usage: tclsh tests/cases/mkenergy.tcl
#
# A signal is a list of breakpoints {ns value}, held beyond its ends. The
# table's time points are every signal's breakpoints, so each signal is
# exactly piecewise linear and every charge below is exact.

namespace eval mkenergy {
    variable here [file dirname [file normalize [info script]]]
    variable vdd 1.8
    # 17 start cycles of 1 ns, then two reads at 10 MHz and the rise that
    # ends the second: CLK crosses half the supply at these times (ns)
    variable starts {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17}
    variable rises {30 130 230}
    variable falls {80 180}
    variable edge 0.1
    # Outside the reads each supply delivers 1 mA, which a wrong window
    # would pick up.
    variable outside 1e-3
}

# CLK: 0.5 ns high in each start cycle, 50 ns high in each read unless the
# reads' falls are given.
proc mkenergy::clock {{falls ""}} {
    variable starts
    variable rises
    variable edge
    if {$falls eq ""} {
        set falls $mkenergy::falls
    }
    variable vdd
    set half [expr {$edge / 2.0}]
    set points {0 0}
    foreach rise [concat $starts $rises] fall [concat [lmap start $starts {expr {$start + 0.5}}] $falls] {
        lappend points [expr {$rise - $half}] 0 [expr {$rise + $half}] $vdd
        if {$fall ne ""} {
            lappend points [expr {$fall - $half}] $vdd [expr {$fall + $half}] 0
        }
    }
    lappend points [expr {[lindex $rises end] + 10}] $vdd
    return $points
}

# Pulses of current, each {start_ns width_ns charge_fc}: a trapezoid with
# 0.1 ns ramps whose charge is the given one, zero between pulses.
proc mkenergy::pulses {list {scale 1.0}} {
    set points {}
    foreach pulse [lsort -real -index 0 $list] {
        lassign $pulse start width charge
        set level [expr {$scale * $charge * 1e-15 / (($width - 0.1) * 1e-9)}]
        lappend points $start 0 [expr {$start + 0.1}] $level [expr {$start + $width - 0.1}] $level \
            [expr {$start + $width}] 0
    }
    return $points
}

# A supply's current as ngspice gives it, negative while it delivers: the
# pulses inside the reads and the outside current before and after them.
proc mkenergy::supply {list} {
    variable rises
    variable outside
    set first [lindex $rises 0]
    set last [lindex $rises end]
    set points [list 0 -$outside [expr {$first - 0.1}] -$outside [expr {$first - 0.05}] 0]
    lappend points {*}[mkenergy::pulses $list -1.0]
    lappend points [expr {$last + 0.05}] 0 [expr {$last + 0.1}] -$outside [expr {$last + 10}] -$outside
    return $points
}

# The charge (fC) in each window of each read, for a path: read, high and
# precharge, first read then second. Returns its pulses.
proc mkenergy::windows {read high precharge} {
    variable rises
    variable falls
    set pulses {}
    foreach index {0 1} {
        set rise [lindex $rises $index]
        set fall [lindex $falls $index]
        lappend pulses [list [expr {$rise + 0.3}] 1.1 [lindex $read $index]]
        lappend pulses [list [expr {$rise + 5}] 10.1 [lindex $high $index]]
        lappend pulses [list [expr {$fall + 5}] 20.1 [lindex $precharge $index]]
    }
    return $pulses
}

# Value of a breakpoint list at a time, held beyond its ends.
proc mkenergy::value {points time} {
    if {$time <= [lindex $points 0]} {
        return [lindex $points 1]
    }
    foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
        if {$time >= $t0 && $time <= $t1} {
            if {$t1 == $t0} {
                return $v1
            }
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / double($t1 - $t0)}]
        }
    }
    return [lindex $points end]
}

# THE BENCH'S SIGNALS
# A read of 1, then a read of 0, on both paths. Self: 120 and 80 fC in the
# read windows, 15 and 5 fC in the high phases, 60 and 40 fC in the
# precharges, so 360, 36 and 180 fJ at 1.8 V and 576 fJ in all. Ref: 120
# and 80, 30 and 10, 250 and 150 fC, so 360, 72 and 720 fJ and 1152 fJ:
# a 50% saving.
proc mkenergy::signals {} {
    variable rises
    set r1 [lindex $rises 0]
    set r2 [lindex $rises 1]
    dict create \
        v(CLK) [mkenergy::clock] \
        i(VSELF) [mkenergy::supply [mkenergy::windows {120 80} {15 5} {60 40}]] \
        i(VREF) [mkenergy::supply [mkenergy::windows {120 80} {30 10} {250 150}]] \
        v(Q_SELF) [list 0 0 [expr {$r1 + 1}] 0 [expr {$r1 + 2}] 1.8 [expr {$r2 + 1}] 1.8 [expr {$r2 + 2}] 0] \
        v(Q_REF) [list 0 0 [expr {$r1 + 1}] 0 [expr {$r1 + 2}] 1.8 [expr {$r2 + 1}] 1.8 [expr {$r2 + 2}] 0] \
        v(RBL_SELF) [list 0 1.8 5 0.1 9.9 1.8 [expr {$r1 + 1}] 1.8 [expr {$r1 + 2}] 0.8 [expr {$r1 + 3}] 1.8] \
        v(RBLB_SELF) [list 0 1.8 [expr {$r2 + 1}] 1.8 [expr {$r2 + 2}] 0.9 [expr {$r2 + 3}] 1.8] \
        v(RBL_REF) [list 0 1.8 [expr {$r1 + 1}] 1.8 [expr {$r1 + 2}] 0.05 [expr {$r1 + 3}] 1.8] \
        v(RBLB_REF) [list 0 1.8 [expr {$r2 + 1}] 1.8 [expr {$r2 + 2}] 0.2 [expr {$r2 + 3}] 1.8]
}

# BLOCK CURRENTS
# One device in each block of each path, as the schematic's cells below
# place it: the precharge and the amplifier each a PMOS with its source on
# the supply, forward, carrying the path's precharge and read pulses; the
# AND a PMOS with its drain on the supply, conducting backwards, so drawing;
# the latch an NMOS with its drain on the supply, conducting backwards, so
# returning. Self: AND twice its high pulses and latch once, so 180, 360,
# 72 and -36 fJ. Ref: AND 1.5 times and latch 0.5 times, so 720, 360, 108
# and -36 fJ. Each path's blocks add up to its total.
namespace eval mkenergy {
    variable devices {
        precharge xprecharge.xmp0.msky130_fd_pr__pfet_01v8_hvt
        amplifier xsense.xmp0.msky130_fd_pr__pfet_01v8
        and xand.xmpa.msky130_fd_pr__pfet_01v8
        latch xout.xmnq.msky130_fd_pr__nfet_01v8
    }
}

proc mkenergy::block_signals {} {
    variable rises
    variable devices
    set last [expr {[lindex $rises end] + 10}]
    set signals [dict create]
    foreach {path read high precharge and latch} {
        xself {120 80} {15 5} {60 40} 2.0 1.0
        xref {120 80} {30 10} {250 150} 1.5 0.5
    } {
        set pulses [mkenergy::windows $read $high $precharge]
        set only_read [lmap pulse $pulses index {0 1 2 0 1 2} {expr {$index == 0 ? $pulse : [lreplace $pulse 2 2 0]}}]
        set only_high [lmap pulse $pulses index {0 1 2 0 1 2} {expr {$index == 1 ? $pulse : [lreplace $pulse 2 2 0]}}]
        set only_precharge [lmap pulse $pulses index {0 1 2 0 1 2} {expr {$index == 2 ? $pulse : [lreplace $pulse 2 2 0]}}]
        foreach {block device} $devices currents [list $only_precharge $only_read $only_high $only_high] \
            scale [list 1.0 1.0 $and $latch] vds {0.9 0.9 -0.1 -0.1} {
            dict set signals @m.$path.$device\[id\] [mkenergy::pulses $currents $scale]
            dict set signals @m.$path.$device\[vds\] [list 0 $vds $last $vds]
        }
    }
    return $signals
}

# A hierarchical column of the four blocks, for each path, as signoff hands
# a deck the schematic's cells; or a flat one, as it hands the extraction.
proc mkenergy::cells {form} {
    set lines [list "* Cells of a test input, typed out by tests/cases/mkenergy.tcl"]
    if {$form eq "extracted"} {
        foreach column {column column_ref} {
            lappend lines ".subckt $column RBL RBLB SE Q VDD VSS" \
                "X0 xsense_db xsense_dbb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5" ".ends $column"
        }
        return [join $lines \n]\n
    }
    lappend lines ".subckt precharge PCH_B RBL VDD" \
        "XMP0 RBL PCH_B VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.84" \
        "XMEQ RBL PCH_B RBLB VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42" ".ends" \
        ".subckt sense_amp PCH_B TAIL RBL DB VDD VSS" \
        "XMP0 DB RBL VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1.0" \
        "XMN0 DB RBL TAIL VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1.0" \
        "XMC0 DB VSS RBL VDD sky130_fd_pr__pfet_01v8 L=0.15" "+ W=1.0" ".ends" \
        ".subckt and3 A B C Y VDD VSS" \
        "XMPA VDD A Y VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84" \
        "XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5" ".ends" \
        ".subckt dout_latch EN DB Q VDD VSS" \
        "XMNQ VDD DB Q VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5" ".ends"
    foreach column {column column_ref} and {"SE DB DB TAIL" "SE VDD VDD TAIL"} {
        lappend lines ".subckt $column PCH_B SE Q RBL VDD VSS" \
            "Xprecharge PCH_B RBL VDD precharge" "Xsense PCH_B TAIL RBL DB VDD VSS sense_amp" \
            "Xand $and VDD VSS and3" "Xout SE DB Q VDD VSS dout_latch" ".ends"
    }
    return [join $lines \n]\n
}

# The table of ngspice's wrdata, with a first line that names its generator.
proc mkenergy::table {signals {note ""}} {
    set grid {}
    dict for {name points} $signals {
        foreach {time value} $points {
            lappend grid $time
        }
    }
    set grid [lsort -real -unique $grid]
    set lines [list "# Test input typed out by tests/cases/mkenergy.tcl[expr {$note eq "" ? "" : ": $note"}]"]
    lappend lines " [join [concat time [dict keys $signals]] {  }]"
    foreach time $grid {
        set row [list [format %.10e [expr {$time * 1e-9}]]]
        dict for {name points} $signals {
            lappend row [format %.10e [mkenergy::value $points $time]]
        }
        lappend lines " [join $row {  }]"
    }
    return [join $lines \n]\n
}

# THE CASES
# Each is a list of files and their contents, with its changes from the
# known signals.
proc mkenergy::cases {} {
    set known [mkenergy::signals]
    set blocks [mkenergy::block_signals]
    # blocks.dat as the bench writes it, every vector left after remzerovec
    variable rises
    set last [expr {[lindex $rises end] + 10}]
    set all [dict merge [dict create v(CLK) [dict get $known v(CLK)] time [list 0 0 $last [expr {$last * 1e-9}]] \
        i(VSELF) [dict get $known i(VSELF)]] $blocks]
    set cases [dict create]
    dict set cases energy_known [list energy.dat [mkenergy::table $known] cells.spice [mkenergy::cells extracted]]

    # a self Q that stays high through the read of 0
    set wrong [dict replace $known v(Q_SELF) {0 0 31 0 32 1.8}]
    dict set cases energy_wrong_read [list energy.dat [mkenergy::table $wrong "self Q stuck at 1"] \
        cells.spice [mkenergy::cells extracted]]

    set missing [dict remove $known i(VREF)]
    dict set cases energy_no_vector [list energy.dat [mkenergy::table $missing "no i(VREF)"] \
        cells.spice [mkenergy::cells extracted]]

    # one value garbled, one line short, on the line after the first read's rise
    set text [split [mkenergy::table $known "a letter O in a number"] \n]
    set index [lsearch -glob $text " 3.0050000000e-08*"]
    lset text $index [string map {e-08 O-08} [lindex $text $index]]
    dict set cases energy_garbled [list energy.dat [join $text \n] cells.spice [mkenergy::cells extracted]]
    set text [split [mkenergy::table $known "a value missing"] \n]
    lset text $index [lrange [lindex $text $index] 0 end-1]
    dict set cases energy_short_line [list energy.dat [join $text \n] cells.spice [mkenergy::cells extracted]]

    dict set cases energy_blocks_known [list energy.dat [mkenergy::table $known] blocks.dat [mkenergy::table $all] \
        cells.spice [mkenergy::cells schematic]]

    # the AND's device of the self path lost from the saved vectors
    set lost [dict filter $all script {name points} {expr {![string match @m.xself.xand.* $name]}}]
    dict set cases energy_blocks_missing [list energy.dat [mkenergy::table $known] \
        blocks.dat [mkenergy::table $lost "no vectors of xself.xand.xmpa"] cells.spice [mkenergy::cells schematic]]

    # the self latch's device conducting forward, so the blocks draw 72 fJ
    # more than the supply
    set forward [dict replace $all @m.xself.xout.xmnq.msky130_fd_pr__nfet_01v8\[vds\] {0 0.1}]
    dict set cases energy_blocks_apart [list energy.dat [mkenergy::table $known] \
        blocks.dat [mkenergy::table $forward "self latch conducting forward"] cells.spice [mkenergy::cells schematic]]

    dict set cases energy_blocks_no_file [list energy.dat [mkenergy::table $known] cells.spice [mkenergy::cells schematic]]
    return $cases
}

proc mkenergy::main {} {
    variable here
    dict for {case files} [mkenergy::cases] {
        file mkdir [file join $here $case]
        foreach {name text} $files {
            set fh [open [file join $here $case $name] w]
            puts -nonewline $fh $text
            close $fh
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    mkenergy::main
}
