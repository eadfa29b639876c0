source [file join $::root benches bist_flow.tcl]

proc flow_case {case} {
    set figures [flow_bench::measure [file join $::root tests cases $case]]
    return [dict map {name value} $figures {
        format [expr {$name eq "violations" ? "%d" : "%.3f"}] $value
    }]
}

# KNOWN ANSWER
test bist-flow-known "a clean route and the worst of each kind over both corners" -body {
    flow_case bist_flow_known
} -result {violations 0 setup_slack_ns 0.187 hold_slack_ns 0.149}

test bist-flow-violations "each violation entry counts once" -body {
    dict get [flow_case bist_flow_violations] violations
} -result 2

# WORST IN BOTH ORDERS
test bist-flow-slow-worst "the slow corner listed first and worst" -body {
    flow_case bist_flow_slow_worst
} -result {violations 0 setup_slack_ns -0.250 hold_slack_ns 0.050}

test bist-flow-fast-worst "the fast corner listed first and worst" -body {
    flow_case bist_flow_fast_worst
} -result {violations 0 setup_slack_ns -0.250 hold_slack_ns 0.050}

# MISSING OR GARBLED REPORTS
test bist-flow-no-corners "no slack report fails" -body {
    flow_case bist_flow_no_corners
} -returnCodes error -match glob -result "no report *6_corners.rpt"

test bist-flow-missing-corner "a corner without its hold slack fails" -body {
    flow_case bist_flow_missing_corner
} -returnCodes error -match glob -result "*has no min slack at corner fast"

test bist-flow-garbled "a slack that is not a number fails" -body {
    flow_case bist_flow_garbled
} -returnCodes error -match glob -result "*slack 'INF' at fast is not a number"

test bist-flow-garbled-drc "a routing report that lists no violation but is not empty fails" -body {
    flow_case bist_flow_garbled_drc
} -returnCodes error -match glob -result "*is neither empty nor a list of violations"

test bist-flow-no-drc "no routing report fails" -body {
    flow_case bist_flow_no_drc
} -returnCodes error -match glob -result "no report *5_route_drc.rpt"

test bist-flow-unset "the bench fails without its run folder" -body {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    set failed [catch {exec [info nameofexecutable] [file join $::root benches bist_flow.tcl] 2>@1} output]
    array set ::env $saved
    list $failed $output
} -match glob -result {1 *SIGNOFF_DIR is not set*}
