source [file join $::root benches snm.tcl]

# Curves are {q qb} lists in the order of their sweep. A forced-Q curve is
# given as qb against q, and its mirror serves as the forced-QB curve.
proc mirror {curve} {
    return [list [lindex $curve 1] [lindex $curve 0]]
}

proc step {threshold} {
    return [list [list 0 $threshold $threshold 1.8] {1.8 1.8 0 0}]
}

proc run_post {case vdd} {
    set ::env(SIGNOFF_DIR) [file join $::root tests cases $case]
    set ::env(SIGNOFF_VDD) $vdd
    set failed [catch {exec [info nameofexecutable] [file join $::root benches snm.tcl] 2>@1} output options]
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

# KNOWN BUTTERFLIES
test snm-step-symmetric "steps at vdd/2 give vdd/2" -body {
    snm::hold_margin [step 0.9] [mirror [step 0.9]]
} -result 0.9

test snm-step-skewed "steps at 0.6 and 0.9 V give the smaller lobe, 0.6 V" -body {
    snm::hold_margin [step 0.6] [mirror [step 0.9]]
} -result 0.6

test snm-step-skewed-swapped "the same steps in the other order give 0.6 V" -body {
    snm::hold_margin [step 0.9] [mirror [step 0.6]]
} -result 0.6

# A 0.3 to 1.5 V ramp against a step at 0.6 V. By hand the lobes are 0.42 V
# (at c = -1.2) and 0.66 V (at c = 0.6).
test snm-ramp-step "a ramp against a step gives 0.42 V" -body {
    format %.6f [snm::hold_margin {{0 0.3 1.5 1.8} {1.8 1.8 0 0}} [mirror [step 0.6]]]
} -result 0.420000

test snm-ramp-step-swapped "the ramp and step in the other order give 0.42 V" -body {
    format %.6f [snm::hold_margin [step 0.6] [mirror {{0 0.3 1.5 1.8} {1.8 1.8 0 0}}]]
} -result 0.420000

test snm-separation-sign "separations of the ramp and step carry the hand-computed signs" -body {
    lmap point [snm::separations {{0 0.3 1.5 1.8} {1.8 1.8 0 0}} [mirror [step 0.6]]] {
        lmap value $point {format %.3f $value}
    }
} -result {{-1.800 0.000} {-1.500 0.300} {-1.200 0.420} {0.600 -0.660} {1.500 -0.300} {1.800 0.000}}

test snm-monostable "a pair of gain 0.5 crosses once and gives 0" -body {
    set weak {{0 1.8} {1.35 0.45}}
    snm::hold_margin $weak [mirror $weak]
} -result 0.0

test snm-monostable-skewed "a step against a weak ramp that never reaches the rails gives 0" -body {
    snm::hold_margin [step 0.9] [mirror {{0 1.8} {1.2 1.0}}]
} -result 0.0

test snm-near-rails "stable points a few microvolts inside or outside the rails still count" -body {
    set inside {{0 0.9 0.9 1.8} {1.799998 1.799998 0.000002 0.000002}}
    set outside {{0 0.9 0.9 1.8} {1.800003 1.800003 -0.000003 -0.000003}}
    format %.4f [snm::hold_margin $inside [mirror $outside]]
} -result 0.9000

test snm-not-inverter "a rising transfer curve fails" -body {
    snm::hold_margin {{0 1.8} {0 1.8}} [mirror [step 0.9]]
} -returnCodes error -match glob -result "*not monotonic*"

# POST SCRIPT
test snm-post-step "step files print hold_mv = 900.0" -body {
    run_post snm_step 1.8
} -result {0 {hold_mv = 900.0}}

test snm-post-missing "a missing curve file fails without a figure" -body {
    run_post snm_missing 1.8
} -match glob -result {1 {snm: no waveform file*snm_qb.dat}}

test snm-post-garbled "a garbled value fails without a figure" -body {
    run_post snm_garbled 1.8
} -match glob -result {1 {snm: *not a number}}

test snm-load-nan "a curve holding nan fails" -body {
    snm::load [file join $::root tests cases snm_nan] 1.8
} -returnCodes error -match glob -result "*v(xcell.qb) reaches nan V*"

test snm-post-no-column "a table without v(xcell.q) fails without a figure" -body {
    run_post snm_no_column 1.8
} -match glob -result {1 {snm: no vector v(xcell.q)*}}

test snm-post-short "a sweep that stops at 1.2 V fails without a figure" -body {
    run_post snm_short 1.8
} -match glob -result {1 {snm: *short of 0 to 1.8 V}}

test snm-post-wrong-supply "curves swept to 1.8 V fail against a 1.98 V supply" -body {
    run_post snm_step 1.98
} -match glob -result {1 {snm: *short of 0 to 1.98 V}}

rename mirror {}
rename step {}
rename run_post {}
