source [file join [file dirname [file normalize [info script]]] waves.tcl]

# Input pin capacitance from the charge that each pin's driver puts in over
# an edge, C = Q / VDD, the largest over the pin's edges.
namespace eval pin_cap {
    # Edges of benches/pin_cap.sp: pin, then its measured edges as start
    # time (ns), direction and the state of the rest of the macro
    variable edges {
        clk {90 rise idle 180 fall idle 200 rise read 210 fall read 240 rise write 250 fall write}
        a0  {10 rise open 20 fall open 100 rise closed 110 fall closed}
        d0  {30 rise open 40 fall open 120 rise closed 130 fall closed}
        re  {50 rise open 60 fall open 140 rise closed 150 fall closed}
        we  {70 rise open 80 fall open 160 rise closed 170 fall closed}
    }
    # window about each edge's start (ns), which holds the driver's delay
    # and the pin's settling
    variable before 1.0
    variable after 8.0
    # the pin within this fraction of VDD of its rails at both window ends
    variable settled 0.02
}

# Capacitance in fF of each measured edge, as a dict pin to a list of
# {state direction capacitance}.
proc pin_cap::edges {table vdd} {
    variable edges
    variable before
    variable after
    variable settled
    if {![string is double -strict $vdd] || !($vdd > 0 && $vdd < 10)} {
        error "supply '$vdd' is no voltage"
    }
    set time [waves::finite $table time]
    set result [dict create]
    dict for {pin list} $edges {
        set voltage [waves::finite $table v($pin)]
        # the sense source's current, positive into the pin
        set current [waves::finite $table i(vs$pin)]
        foreach {start direction state} $list {
            set from [expr {($start - $before) * 1e-9}]
            set to [expr {($start + $after) * 1e-9}]
            lassign [expr {$direction eq "rise" ? {0.0 1.0} : {1.0 0.0}}] low_end high_end
            foreach at [list $from $to] rail [list $low_end $high_end] {
                set v [waves::value_at $time $voltage $at]
                if {abs($v - $rail * $vdd) > $settled * $vdd} {
                    error [format "%s at %.1f ns is %.3f V, not at the rail of its %s edge at %.1f ns" \
                        $pin [expr {$at * 1e9}] $v $direction $start]
                }
            }
            set charge [expr {[waves::mean $time $current $from $to] * ($to - $from)}]
            set capacitance [expr {($direction eq "rise" ? $charge : -$charge) / $vdd * 1e15}]
            if {!($capacitance > 0)} {
                error [format "%s's %s edge at %.1f ns draws %.3g C the wrong way" $pin $direction $start $charge]
            }
            dict lappend result $pin [list $state $direction $capacitance]
        }
    }
    return $result
}

# The driver's delay in ns at each measured edge, from the source's 50 %
# point (its 100 ps ramp starts at the edge's time) to the pin's, as a dict
# pin to a list of delays.
proc pin_cap::delays {table vdd} {
    variable edges
    variable after
    set time [waves::finite $table time]
    set result [dict create]
    dict for {pin list} $edges {
        set voltage [waves::finite $table v($pin)]
        foreach {start direction state} $list {
            set source [expr {($start + 0.05) * 1e-9}]
            set found [waves::crossings $time $voltage [expr {$vdd / 2.0}] $direction $source \
                [expr {($start + $after) * 1e-9}]]
            if {[llength $found] != 1} {
                error [format "%s crosses half the supply %d times after its %s edge at %.1f ns" \
                    $pin [llength $found] $direction $start]
            }
            dict lappend result $pin [expr {([lindex $found 0] - $source) * 1e9}]
        }
    }
    return $result
}

# Figures: cap_PIN_ff, the largest capacitance over the pin's edges in fF,
# and cap_PIN_min_ff, the least; delay_PIN_ns, the driver's largest delay
# into the pin. A0 and D0 stand for A and D.
proc pin_cap::measure {table vdd} {
    set figures [dict create]
    dict for {pin list} [pin_cap::edges $table $vdd] {
        set name [string map {a0 a d0 d} $pin]
        set values [lmap edge $list {lindex $edge 2}]
        dict set figures cap_${name}_ff [tcl::mathfunc::max {*}$values]
        dict set figures cap_${name}_min_ff [tcl::mathfunc::min {*}$values]
    }
    dict for {pin list} [pin_cap::delays $table $vdd] {
        dict set figures delay_[string map {a0 a d0 d} $pin]_ns [tcl::mathfunc::max {*}$list]
    }
    return $figures
}

proc pin_cap::main {} {
    foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set table [waves::read [file join $::env(SIGNOFF_DIR) pin_cap.dat]]
    set vdd $::env(SIGNOFF_VDD)
    dict for {pin list} [pin_cap::edges $table $vdd] {
        foreach edge $list {
            lassign $edge state direction capacitance
            puts stderr [format "%s %s %s: %.2f fF" $pin $state $direction $capacitance]
        }
    }
    dict for {pin list} [pin_cap::delays $table $vdd] {
        puts stderr [format "%s driver delays: %s ns" $pin [join [lmap delay $list {format %.3f $delay}] {, }]]
    }
    dict for {name value} [pin_cap::measure $table $vdd] {
        puts [format [expr {[string match *_ns $name] ? "%s = %.3f" : "%s = %.2f"}] $name $value]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch pin_cap::main message]} {
        puts stderr "pin_cap: $message"
        exit 1
    }
}
