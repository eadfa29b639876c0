source [file join [file dirname [info script]] sequence.tcl]

namespace eval macro {
    variable outputs {}
    for {set bit 0} {$bit < 16} {incr bit} {
        lappend outputs v(q$bit)
    }
}

# Mean current in uA over [from, to] ns drawn from the named supplies, the
# periphery's VDD and the array's VDDA by default. ngspice gives the current
# into the source's positive node, so the supply's own is its negative.
proc macro::supply_ua {table from_ns to_ns {sources {i(vdd) i(vdda)}}} {
    set times [waves::column $table time]
    set total 0.0
    foreach source $sources {
        set current [lmap value [waves::column $table $source] {expr {-$value}}]
        set total [expr {$total + [waves::mean $times $current [expr {$from_ns * 1e-9}] [expr {$to_ns * 1e-9}]]}]
    }
    expr {$total * 1e6}
}

# Alternating reads and writes: from the first read to the cycle after the
# last write that follows it.
proc macro::active_ua {table rows} {
    set first ""
    set last ""
    set index -1
    foreach row $rows {
        incr index
        set op [lindex $row 0]
        if {$first eq "" && $op eq "R"} {
            set first $index
        } elseif {$first ne "" && $op eq "W"} {
            set last $index
        }
    }
    if {$first eq "" || $last eq ""} {
        error "the sequence has no reads followed by writes"
    }
    set times [waves::column $table time]
    macro::supply_ua $table [lindex $rows $first 3] [sequence::window_end $rows $last $times]
}

# The last 100 ns of the idle tail, which must hold CLK low for 500 ns or more.
proc macro::standby_ua {table rows {sources {i(vdd) i(vdda)}}} {
    set idle [lsearch -index 0 -exact $rows I]
    if {$idle < 1} {
        error "the sequence has no idle tail after a clocked cycle"
    }
    set times [waves::column $table time]
    set end [expr {[lindex $times end] * 1e9}]
    set low [expr {$end - [lindex $rows [expr {$idle - 1}] 4]}]
    if {$low < 500} {
        error "CLK is low for only $low ns at the end of the run"
    }
    macro::supply_ua $table [expr {$end - 100}] $end $sources
}

proc macro::main {bench folder sequence_file vdd} {
    variable outputs
    set table [waves::read [file join $folder $bench.dat]]
    set rows [waves::sequence $sequence_file]
    set figures [list bit_errors [sequence::bit_errors $table $rows $vdd $outputs]]
    switch $bench {
        macro {
            lappend figures idd_active_ua [macro::active_ua $table $rows] access_ns [sequence::access $table $rows $vdd $outputs 0]
        }
        macro_corner {
            lappend figures idd_standby_ua [macro::standby_ua $table $rows] \
                idd_standby_array_ua [macro::standby_ua $table $rows i(vdda)] \
                idd_standby_periphery_ua [macro::standby_ua $table $rows i(vdd)]
        }
        default {
            error "unknown bench $bench"
        }
    }
    return $figures
}

if {[info exists argv0] && [file tail $argv0] eq "macro.tcl"} {
    set bench [lindex $argv 0]
    if {[catch {
        set figures [macro::main $bench $::env(SIGNOFF_DIR) [file join [file dirname [info script]] ${bench}_sequence.txt] $::env(SIGNOFF_VDD)]
    } message]} {
        puts stderr "$bench: $message"
        exit 1
    }
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}
