source [file join $::root benches energy.tcl]

# SYNTHETIC READS
# CLK crosses 0.9 V at 10, 110 and 210 ns, so the two windows span 200 ns.
# Each path draws a steady current inside them and 1 mA outside, which a
# wrong window would pick up. Vectors are breakpoint lists {ns value} over
# a common grid, and any of them can be replaced.
set grid {0 1 1.1 2 2.1 3 3.1 4 4.1 5 9.9 9.95 10.05 11 12 13 60 60.1 109.9 109.95 110.05 111 112 113 160 160.1
    209.9 209.95 210.05 211 215}

proc waveform {points time} {
    foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
        if {$time >= $t0 && $time <= $t1} {
            if {$time == $t1} {
                return $v1
            }
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / double($t1 - $t0)}]
        }
    }
    error "no breakpoint at $time ns"
}

proc synthetic {args} {
    set vectors [dict create \
        v(clk) {0 0 9.95 0 10.05 1.8 60 1.8 60.1 0 109.95 0 110.05 1.8 160 1.8 160.1 0 209.95 0
            210.05 1.8 215 1.8} \
        i(vself) {0 -1e-3 5 -1e-3 9.9 -2e-6 210.05 -2e-6 211 -1e-3 215 -1e-3} \
        i(vref) {0 -1e-3 5 -1e-3 9.9 -5e-6 210.05 -5e-6 211 -1e-3 215 -1e-3} \
        v(q_self) {0 0 11 0 12 1.8 111 1.8 112 0 215 0} \
        v(q_ref) {0 0 11 0 12 1.8 111 1.8 112 0 215 0} \
        v(rbl_self) {0 1.8 5 0.1 9.9 1.8 11 1.8 12 0.8 13 1.8 215 1.8} \
        v(rblb_self) {0 1.8 111 1.8 112 0.9 113 1.8 215 1.8} \
        v(rbl_ref) {0 1.8 11 1.8 12 0.05 13 1.8 215 1.8} \
        v(rblb_ref) {0 1.8 111 1.8 112 0.2 113 1.8 215 1.8}]
    foreach {name points} $args {
        dict set vectors $name $points
    }
    set table [dict create time [lmap time $::grid {expr {$time * 1e-9}}]]
    dict for {name points} $vectors {
        dict set table $name [lmap time $::grid {waveform $points $time}]
    }
    return $table
}

proc figures {table {vdd 1.8} {writes 0}} {
    set figures [energy::measure $table $vdd $writes]
    return [dict map {name value} $figures {
        format [expr {[string is integer $value] ? "%d" : "%.3f"}] $value
    }]
}

proc run_post {folder vdd} {
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_VDD) $vdd
    set failed [catch {exec [info nameofexecutable] [file join $::root benches energy.tcl] 2>@1} output options]
    unset ::env(SIGNOFF_DIR) ::env(SIGNOFF_VDD)
    if {!$failed} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        return -options $options $output
    }
    regsub {\nchild process exited abnormally$} $output {} output
    return [list [lindex $code 2] $output]
}

proc case {name} {
    return [file join $::root tests cases $name]
}

# ENERGY
# 2 uA and 5 uA over 200 ns at 1.8 V are 720 fJ and 1800 fJ.
test energy-known "steady currents give 720 and 1800 fJ, a 60% saving" -body {
    set figures [figures [synthetic]]
    dict with figures {
        list $energy_self_fj $energy_ref_fj $saving_pct
    }
} -result {720.000 1800.000 60.000}

test energy-swapped "self drawing more than ref gives a negative saving" -body {
    set figures [figures [synthetic i(vself) {0 -1e-3 5 -1e-3 9.9 -5e-6 210.05 -5e-6 211 -1e-3 215 -1e-3} \
        i(vref) {0 -1e-3 5 -1e-3 9.9 -2e-6 210.05 -2e-6 211 -1e-3 215 -1e-3}]]
    dict with figures {
        list $energy_self_fj $energy_ref_fj $saving_pct
    }
} -result {1800.000 720.000 -150.000}

test energy-supply "the energy scales with the supply, 648 fJ at 1.62 V" -body {
    dict get [figures [synthetic] 1.62] energy_self_fj
} -result 648.000

test energy-returned "a self path that returns charge to its source counts negative" -body {
    set figures [figures [synthetic i(vself) {0 -1e-3 5 -1e-3 9.9 1e-6 210.05 1e-6 211 -1e-3 215 -1e-3}]]
    dict with figures {
        list $energy_self_fj $saving_pct
    }
} -result {-360.000 120.000}

test energy-no-reference "a reference source that delivers nothing fails" -body {
    energy::measure [synthetic i(vref) {0 1e-6 215 1e-6}] 1.8
} -returnCodes error -match glob -result "*reference path drew no energy*"

test energy-writes "two write cycles ahead of the reads are left out of the windows" -body {
    set clock {0 0 1 0 1.1 1.8 2 1.8 2.1 0 3 0 3.1 1.8 4 1.8 4.1 0 9.95 0 10.05 1.8 60 1.8 60.1 0 109.95 0 110.05 1.8
        160 1.8 160.1 0 209.95 0 210.05 1.8 215 1.8}
    set figures [figures [synthetic v(clk) $clock] 1.8 2]
    dict with figures {
        list $energy_self_fj $energy_ref_fj $saving_pct
    }
} -result {720.000 1800.000 60.000}

test energy-writes-missing "a bench with write cycles whose clock lacks them fails" -body {
    energy::measure [synthetic] 1.8 2
} -returnCodes error -match glob -result "*CLK rises 3 times where the bench has 5 rises*"

# LOWEST READ BITLINE
test low-rbl-first "the deeper dip in the first read is the lowest, the dip before the window is not" -body {
    set figures [figures [synthetic]]
    dict with figures {
        list $low_rbl_self_v $low_rbl_ref_v
    }
} -result {0.800 0.050}

test low-rbl-second "the deeper dip in the second read is the lowest" -body {
    set figures [figures [synthetic v(rbl_self) {0 1.8 11 1.8 12 0.9 13 1.8 215 1.8} \
        v(rblb_self) {0 1.8 111 1.8 112 0.8 113 1.8 215 1.8} \
        v(rbl_ref) {0 1.8 11 1.8 12 0.2 13 1.8 215 1.8} \
        v(rblb_ref) {0 1.8 111 1.8 112 0.05 113 1.8 215 1.8}]]
    dict with figures {
        list $low_rbl_self_v $low_rbl_ref_v
    }
} -result {0.800 0.050}

# READ DATA
test read-right "Q at 1 then 0 on both paths counts no error" -body {
    dict get [figures [synthetic]] read_errors
} -result 0

test read-wrong-self "a self Q stuck at 1 is one error" -body {
    dict get [figures [synthetic v(q_self) {0 0 11 0 12 1.8 215 1.8}]] read_errors
} -result 1

test read-wrong-ref "a ref Q that never rises is one error" -body {
    dict get [figures [synthetic v(q_ref) {0 0 215 0}]] read_errors
} -result 1

test read-weak "a Q of 1.6 V, short of 90% of 1.8 V, is an error" -body {
    dict get [figures [synthetic v(q_self) {0 0 11 0 12 1.6 111 1.6 112 0 215 0}]] read_errors
} -result 1

# CLOCK
test clock-short "a clock that rises twice fails" -body {
    energy::measure [synthetic v(clk) {0 0 9.95 0 10.05 1.8 60 1.8 60.1 0 109.95 0 110.05 1.8 215 1.8}] 1.8
} -returnCodes error -match glob -result "*CLK rises 2 times*"

test clock-nan "a current holding nan fails" -body {
    set table [synthetic]
    dict set table i(vself) [lreplace [dict get $table i(vself)] 5 5 nan]
    energy::measure $table 1.8
} -returnCodes error -match glob -result "*i(vself) holds nan*"

# POST SCRIPT
test post-known "the known table prints every figure" -body {
    run_post [case energy_known] 1.8
} -result {0 {saving_pct = 60.00
energy_self_fj = 720.0
energy_ref_fj = 1800.0
low_rbl_self_v = 0.800
low_rbl_ref_v = 0.050
read_errors = 0}}

test post-wrong-read "a wrong Q prints no saving and fails" -body {
    run_post [case energy_wrong_read] 1.8
} -result {1 {energy_self_fj = 720.0
energy_ref_fj = 1800.0
low_rbl_self_v = 0.800
low_rbl_ref_v = 0.050
read_errors = 1
energy: 1 reads gave the wrong Q, so no saving is given}}

test post-missing "a folder without the table fails with no figure" -body {
    run_post [makeDirectory energy_empty] 1.8
} -cleanup {
    removeDirectory energy_empty
} -match glob -result {1 {energy: no waveform file*energy.dat}}

test post-no-vector "a table without the reference current fails with no figure" -body {
    run_post [case energy_no_vector] 1.8
} -result {1 {energy: no vector i(vref) in the waveforms}}

test post-garbled "a garbled value fails with no figure" -body {
    run_post [case energy_garbled] 1.8
} -match glob -result {1 {energy: *not a number}}

test post-short-line "a line with a value missing fails with no figure" -body {
    run_post [case energy_short_line] 1.8
} -match glob -result {1 {energy: *9 values where the header has 10}}

test post-bad-supply "a supply that is no number fails with no figure" -body {
    run_post [case energy_known] 1.8V
} -result {1 {energy: supply '1.8V' is no voltage}}

rename waveform {}
rename synthetic {}
rename figures {}
rename run_post {}
rename case {}
unset grid
