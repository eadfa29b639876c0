source [file join $::root benches pin_cap.tcl]

# A table as the bench writes it: each pin driven at its edges through a
# driver into a known capacitance, a smooth step (two poles of 50 ps) that
# starts 0.1 ns after the edge, sampled every 5 ps near each edge and every
# 0.5 ns between.
# caps gives each pin's capacitance in fF, or a list of one a measured edge.
proc pin_table {caps {vdd 1.8}} {
    set tau 50e-12
    set times {}
    dict for {pin list} $pin_cap::edges {
        foreach {start direction state} $list {
            for {set step -20} {$step <= 400} {incr step} {
                lappend times [expr {$start * 1e-9 + $step * 5e-12}]
            }
        }
    }
    for {set step 0} {$step <= 540} {incr step} {
        lappend times [expr {$step * 0.5e-9}]
    }
    set times [lsort -real -unique $times]
    set table [dict create time $times]
    dict for {pin list} $pin_cap::edges {
        set values [dict get $caps $pin]
        set edges {}
        set index 0
        foreach {start direction state} $list {
            set c [lindex $values [expr {[llength $values] == 1 ? 0 : $index}]]
            lappend edges [expr {$start * 1e-9 + 0.1e-9}] [expr {$direction eq "rise"}] [expr {$c * 1e-15}]
            incr index
        }
        set voltage {}
        set current {}
        foreach time $times {
            set v 0.0
            set i 0.0
            foreach {at high c} $edges {
                if {$time < $at} {
                    break
                }
                set x [expr {($time - $at) / $tau}]
                set decay [expr {(1 + $x) * exp(-$x)}]
                set v [expr {$high ? $vdd * (1 - $decay) : $vdd * $decay}]
                set i [expr {($high ? 1 : -1) * $c * $vdd / $tau * $x * exp(-$x)}]
            }
            lappend voltage $v
            lappend current $i
        }
        dict set table v($pin) $voltage
        dict set table i(vs$pin) $current
    }
    return $table
}

proc rounded {figures} {
    dict map {name value} $figures {format %.1f $value}
}

set known {clk 21.0 a0 3.0 d0 3.5 re 4.0 we 5.5}

# KNOWN ANSWER
test pin-cap-known "known capacitors give their values, least and largest alike" -body {
    rounded [dict filter [pin_cap::measure [pin_table $known] 1.8] key cap_*]
} -result {cap_clk_ff 21.0 cap_clk_min_ff 21.0 cap_a_ff 3.0 cap_a_min_ff 3.0 cap_d_ff 3.5 cap_d_min_ff 3.5 cap_re_ff 4.0 cap_re_min_ff 4.0 cap_we_ff 5.5 cap_we_min_ff 5.5}

# The step starts 0.1 ns after the edge and crosses half its swing 1.678
# time constants later; the source's 50 % point is 0.05 ns after the edge.
test pin-cap-delay "the driver's delay from the source's 50 % point to the pin's" -body {
    dict map {name value} [dict filter [pin_cap::measure [pin_table $known] 1.8] key delay_*] {format %.3f $value}
} -result {delay_clk_ns 0.134 delay_a_ns 0.134 delay_d_ns 0.134 delay_re_ns 0.134 delay_we_ns 0.134}

test pin-cap-delay-late "one late edge sets the pin's delay" -body {
    set table [pin_table $known]
    set times [dict get $table time]
    # the pin held low after its rise at 100 ns until 100.6 ns, where it
    # jumps to its rail: half the supply at 100.598 ns
    dict set table v(a0) [lmap time $times value [dict get $table v(a0)] {
        expr {$time >= 100.05e-9 && $time < 100.6e-9 ? 0.0 : $value}
    }]
    format %.3f [dict get [pin_cap::measure $table 1.8] delay_a_ns]
} -result 0.548

test pin-cap-supply "charge over the swing at 1.62 V gives the same capacitance" -body {
    dict get [rounded [pin_cap::measure [pin_table $known 1.62] 1.62]] cap_clk_ff
} -result 21.0

test pin-cap-double "a pin drawing twice the charge reads twice the capacitance" -body {
    dict get [rounded [pin_cap::measure [pin_table [dict replace $known a0 6.0]] 1.8]] cap_a_ff
} -result 6.0

test pin-cap-wrong-supply "a swing read against the wrong supply is caught by the rails" -body {
    pin_cap::measure [pin_table $known 1.8] 0.9
} -returnCodes error -match glob -result "clk at * not at the rail of its rise edge at 90.0 ns"

# LARGEST AND LEAST OVER THE EDGES, IN BOTH ORDERS
test pin-cap-rise-largest "a rising edge larger than the falling ones" -body {
    set caps [dict replace $known a0 {4.0 3.0 3.0 3.0}]
    rounded [dict filter [pin_cap::measure [pin_table $caps] 1.8] key cap_a*]
} -result {cap_a_ff 4.0 cap_a_min_ff 3.0}

test pin-cap-fall-largest "the last falling edge larger than the rest" -body {
    set caps [dict replace $known a0 {3.0 3.0 3.0 4.0}]
    rounded [dict filter [pin_cap::measure [pin_table $caps] 1.8] key cap_a*]
} -result {cap_a_ff 4.0 cap_a_min_ff 3.0}

test pin-cap-per-edge "each edge keeps its state, direction and value" -body {
    set caps [dict replace $known clk {20 22 24 26 28 30}]
    lmap edge [dict get [pin_cap::edges [pin_table $caps] 1.8] clk] {
        list [lindex $edge 0] [lindex $edge 1] [format %.1f [lindex $edge 2]]
    }
} -result {{idle rise 20.0} {idle fall 22.0} {read rise 24.0} {read fall 26.0} {write rise 28.0} {write fall 30.0}}

# SIGN, EDGES AND SETTLING
test pin-cap-sign "a sense source the wrong way round fails" -body {
    set table [pin_table $known]
    dict set table i(vsd0) [lmap value [dict get $table i(vsd0)] {expr {-$value}}]
    pin_cap::measure $table 1.8
} -returnCodes error -match glob -result "d0's rise edge at 30.0 ns draws * the wrong way"

test pin-cap-swapped-edges "a pin whose edges are not where the bench puts them fails" -body {
    set table [pin_table $known]
    dict set table v(we) [lmap value [dict get $table v(we)] {expr {1.8 - $value}}]
    pin_cap::measure $table 1.8
} -returnCodes error -match glob -result "we at 69.0 ns is 1.800 V, not at the rail of its rise edge at 70.0 ns"

test pin-cap-short-run-fails "a run that ends before the last window fails" -body {
    set table [pin_table $known]
    set times [dict get $table time]
    set keep [llength [lmap time $times {expr {$time < 255e-9 ? 1 : [continue]}}]]
    pin_cap::measure [dict map {name values} $table {lrange $values 0 [expr {$keep - 1}]}] 1.8
} -returnCodes error -match glob -result "*lies outside the run"

# MISSING OR GARBLED DATA
test pin-cap-no-vector "a missing current fails" -body {
    pin_cap::measure [dict remove [pin_table $known] i(vsre)] 1.8
} -returnCodes error -result "no vector i(vsre) in the waveforms"

test pin-cap-nan "a current of nan fails" -body {
    set table [pin_table $known]
    dict set table i(vsa0) [lreplace [dict get $table i(vsa0)] 10 10 nan]
    pin_cap::measure $table 1.8
} -returnCodes error -result "i(vsa0) holds nan"

test pin-cap-no-supply "a supply that is no voltage fails" -body {
    pin_cap::measure [pin_table $known] {}
} -returnCodes error -result "supply '' is no voltage"

test pin-cap-main-missing "the post script fails with no data file" -body {
    set folder [makeDirectory pin_cap_empty]
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_VDD) 1.8
    set failed [catch {exec [info nameofexecutable] [file join $::root benches pin_cap.tcl] 2>@1} output]
    list $failed [string match "*no waveform file*" $output]
} -result {1 1} -cleanup {
    unset ::env(SIGNOFF_DIR) ::env(SIGNOFF_VDD)
}

test pin-cap-main-garbled "the post script fails on a garbled data file" -body {
    set folder [makeDirectory pin_cap_garbled]
    set fh [open [file join $folder pin_cap.dat] w]
    puts $fh "time v(CLK) i(VSCLK)"
    puts $fh "0.0 0.0 0.0"
    puts $fh "1e-9 0.0 x"
    close $fh
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_VDD) 1.8
    set failed [catch {exec [info nameofexecutable] [file join $::root benches pin_cap.tcl] 2>@1} output]
    list $failed [string match "*'x' is not a number*" $output]
} -result {1 1} -cleanup {
    unset ::env(SIGNOFF_DIR) ::env(SIGNOFF_VDD)
}
