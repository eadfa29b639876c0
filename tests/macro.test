source [file join $::root benches macro.tcl]
source [file join $::root tests tables.tcl]

set rows {{W 0 1 10.05 15.05} {R 0 1 20.05 25.05} {W 0 0 30.05 35.05} {R 0 0 40.05 45.05}}

# ACTIVE CURRENT
test active-window "60 uA drawn from 20 to 40 ns and 600 uA elsewhere gives 60 uA" -body {
    set table [make_table {i(vdd) {0 -600e-6 20.0 -600e-6 20.01 -50e-6 40.1 -50e-6 40.11 -600e-6} i(vdda) {0 -10e-6}} 0.01 50]
    format %.1f [macro::active_ua $table $rows]
} -result 60.0

test active-sign "a supply that sinks current reads negative" -body {
    set table [make_table {i(vdd) {0 60e-6} i(vdda) {0 0}} 0.01 50]
    format %.1f [macro::active_ua $table $rows]
} -result -60.0

test active-no-writes "a sequence of reads only fails" -body {
    set table [make_table {i(vdd) {0 -60e-6} i(vdda) {0 0}} 0.01 50]
    macro::active_ua $table {{R 0 1 20.05 25.05}}
} -returnCodes error -match glob -result "*no reads followed by writes*"

# STANDBY CURRENT
test standby-last-100 "the mean over the last 100 ns, not the whole tail" -body {
    set table [make_table {i(vdd) {0 -1e-3 500 -1e-3 500.1 -2e-6 700 -2e-6} i(vdda) {0 -0.5e-6}} 0.1 700]
    format %.2f [macro::standby_ua $table {{R 0 1 10.05 15.05} {I 0 0 110.05 160.05}}]
} -result 2.50

test standby-apart "array and periphery apart: 0.3 uA on VDDA and 2 uA on VDD" -body {
    set rows {{R 0 1 10.05 15.05} {I 0 0 110.05 160.05}}
    set table [make_table {i(vdd) {0 -2e-6} i(vdda) {0 -0.3e-6}} 0.1 700]
    list [format %.2f [macro::standby_ua $table $rows i(vdda)]] [format %.2f [macro::standby_ua $table $rows i(vdd)]]
} -result {0.30 2.00}

test standby-no-array "a run without the array's supply current fails" -body {
    set table [make_table {i(vdd) {0 -2e-6}} 0.1 700]
    macro::standby_ua $table {{R 0 1 10.05 15.05} {I 0 0 110.05 160.05}}
} -returnCodes error -match glob -result "*i(vdda)*"

test standby-short "a tail with CLK low for under 500 ns fails" -body {
    set table [make_table {i(vdd) {0 -2e-6} i(vdda) {0 0}} 0.1 400]
    macro::standby_ua $table {{R 0 1 10.05 15.05} {I 0 0 110.05 160.05}}
} -returnCodes error -match glob -result "CLK is low for only*"

test standby-no-idle "a sequence without an idle tail fails" -body {
    set table [make_table {i(vdd) {0 -2e-6} i(vdda) {0 0}} 0.1 700]
    macro::standby_ua $table {{R 0 1 10.05 15.05}}
} -returnCodes error -match glob -result "*no idle tail*"

test main-unknown "an unknown bench name fails" -body {
    set path [makeFile "time v(clk)\n0 0\n1 0\n" unknown.dat]
    macro::main unknown [file dirname $path] [file join $::root benches macro_sequence.txt] 1.8
} -returnCodes error -match glob -result "*"
