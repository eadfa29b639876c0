source [file join $::root benches waves.tcl]

# A table on a common time axis (ns) from piecewise-linear signals, each given
# as {name {t0 v0 t1 v1 ...}}.
proc make_table {signals {step 0.01} {stop 30.0}} {
    set table [dict create time {}]
    foreach {name points} $signals {
        dict set table $name {}
    }
    for {set index 0} {$index * $step <= $stop} {incr index} {
        set ns [expr {$index * $step}]
        dict lappend table time [expr {$ns * 1e-9}]
        foreach {name points} $signals {
            set times {}
            set values {}
            foreach {time value} $points {
                lappend times $time
                lappend values $value
            }
            set clamped [expr {min(max($ns, [lindex $times 0]), [lindex $times end])}]
            dict lappend table $name [waves::value_at $times $values $clamped]
        }
    }
    return $table
}
