source [file join $::root benches crossings.tcl]

set log "slice ss: access_ns=2.5, bit_errors=0\nrow read_access, met on the schematic: 2.5 ns (at most 6) at ss\nNot a sign-off.\n"

test figures-known "two figures of one bench line, in order" -body {
    crossings::figures $log
} -result {{slice ss access_ns 2.5} {slice ss bit_errors 0}}

test figures-pairs "names and values are kept apart" -body {
    lmap figure [crossings::figures $log] {lrange $figure 2 3}
} -result {{access_ns 2.5} {bit_errors 0}}

test figures-garbled "a figure without a value fails" -body {
    crossings::figures "slice ss: access_ns=2.5, bit_errors\n"
} -returnCodes error -match glob -result "unreadable figure*"

test figures-mismatch "a mismatch range with its sigma is kept whole" -body {
    lmap figure [crossings::figures "snm ss temp=85 mismatch: hold_mv=592..659(sigma 14.6)\n"] {lrange $figure 2 3}
} -result {{hold_mv {592..659(sigma 14.6)}}}

test figures-word "a value that is no number fails" -body {
    crossings::figures "slice ss: access_ns=fast\n"
} -returnCodes error -match glob -result "unreadable figure*"

test rows-verdict "a row's verdict and figure" -body {
    crossings::rows $log
} -result {{read_access {met on the schematic} {2.5 ns (at most 6) at ss}}}

test main-empty "a folder without logs fails" -body {
    crossings::main [makeDirectory empty_crossings]
} -returnCodes error -match glob -result "no crossing logs*"

test main-failed-run "a log without figures fails" -body {
    set folder [makeDirectory failed_crossings]
    makeFile "SIGNOFF ERROR: ngspice died\n" [file join $folder ss-temp_85.log]
    crossings::main $folder
} -returnCodes error -match glob -result "*holds no figure*"
