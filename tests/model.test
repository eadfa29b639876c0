source [file join $::root benches model.tcl]
source [file join $::root tests tables.tcl]

# CROSSINGS AND SETTLING
test model-cross-known "RDEN rising 0.3 ns after CLK, each through half the supply" -body {
    set table [make_table {v(clk) {0 0 2.0 0 2.1 1.8} v(rden) {0 0 2.30 0 2.40 1.8}} 0.01 5]
    set clk [model::cross $table v(clk) 1.8 rise 1.5]
    format %.3f [expr {[model::cross $table v(rden) 1.8 rise $clk] - $clk}]
} -result 0.300

test model-cross-direction "a falling line has no rising crossing" -body {
    model::cross [make_table {v(rden) {0 1.8 2.0 1.8 2.1 0}} 0.01 5] v(rden) 1.8 rise 0
} -returnCodes error -match glob -result "v(rden) does not rise*"

test model-settle-last-entry "Q that crosses, dips back and settles counts from its last entry" -body {
    set table [make_table {v(q) {0 0 3.0 1.7 3.2 1.5 3.5 1.8}} 0.01 6]
    format %.2f [model::q_settle $table v(q) 1 1.8 2.0 6.0]
} -result 3.32

test model-settle-sign "the same Q never settles low" -body {
    model::q_settle [make_table {v(q) {0 0 3.0 1.8}} 0.01 6] v(q) 0 1.8 2.0 6.0
} -returnCodes error -match glob -result "v(q) does not settle*"

# READ BITLINE
test model-fall-known "a line falling at 0.5 V/ns from 3 ns" -body {
    set table [make_table {v(rbl) {0 1.8 3.0 1.8 4.0 1.3}} 0.005 6]
    set fall [model::linear_fall $table v(rbl) 2.5 {0.02 0.15}]
    list [format %.3f [dict get $fall rate]] [format %.3f [dict get $fall start]]
} -result {0.500 3.000}

test model-fall-rising "a line that rises instead fails" -body {
    model::linear_fall [make_table {v(rbl) {0 1.5 3.0 1.5 4.0 1.8}} 0.005 6] v(rbl) 2.5 {0.02 0.15}
} -returnCodes error -match glob -result "*does not fall*"

test model-fall-drops "drops given in the wrong order fail" -body {
    model::linear_fall [make_table {v(rbl) {0 1.8 3.0 1.8 4.0 1.3}} 0.005 6] v(rbl) 2.5 {0.15 0.02}
} -returnCodes error -match glob -result "*two growing positive levels*"

# AMPLIFIER FIT
# delay = 0.9 + 0.06 ln(100 / split)
test model-amp-known "tau and the delay at 100 mV from two runs" -body {
    set runs [list [list 150.0 [expr {0.9 + 0.06 * log(100 / 150.0)}]] [list 300.0 [expr {0.9 + 0.06 * log(100 / 300.0)}]]]
    set fit [model::amp_fit $runs 100.0]
    list [format %.4f [dict get $fit tau]] [format %.4f [dict get $fit t_sense]]
} -result {0.0600 0.9000}

test model-amp-order "the same runs given the other way round" -body {
    set runs [list [list 300.0 [expr {0.9 + 0.06 * log(100 / 300.0)}]] [list 150.0 [expr {0.9 + 0.06 * log(100 / 150.0)}]]]
    set fit [model::amp_fit $runs 100.0]
    list [format %.4f [dict get $fit tau]] [format %.4f [dict get $fit t_sense]]
} -result {0.0600 0.9000}

test model-amp-slower-large "an amplifier slower from the larger split fails" -body {
    model::amp_fit {{150.0 0.8} {300.0 0.9}} 100.0
} -returnCodes error -match glob -result "*slower from the larger split*"

test model-amp-flat "a larger split slower by under 5% is flat: no time constant, the mean delay" -body {
    set fit [model::amp_fit {{300.0 1.40} {150.0 1.38}} 100.0]
    list [format %.4f [dict get $fit tau]] [format %.4f [dict get $fit t_sense]]
} -result {0.0000 1.3900}

test model-amp-close "two runs at nearly the same split fail" -body {
    model::amp_fit {{150.0 0.9} {155.0 0.88}} 100.0
} -returnCodes error -match glob -result "*not apart*"

# AMPLIFIER RUN TIMING
# SE 0.8 ns and RD 0.5 ns after CLK, the foot 0.05 ns later: 0.25 ns of discharge
set model_control {t_clk_read_ns 0.1 t_line_ns 0.5 t_se_buf_ns 0.2 t_clk_rden_ns 0.3 t_rden_rd_ns 0.2 t_rd_on_ns 0.05
    rden_to_se_in_ns 0.4 se_in_to_rden_fall_ns 0.35 se_in_width_ns 1.1}

test model-retime-known "SE_IN 0.1 ns earlier for 0.6 of the split, 0.125 ns later for 1.5" -body {
    set timing [model::retime $model_control {0.6 1.5}]
    list [lmap delay [dict get $timing delays] {format %.3f $delay}] [dict get $timing rden_fall] [dict get $timing width]
} -result {{0.300 0.525} 0.35 1.1}

test model-retime-early "SE ahead of the cell's discharge fails" -body {
    model::retime [dict replace $model_control t_line_ns 0.1] {0.6 1.5}
} -returnCodes error -match glob -result "SE rises 0.150 ns before*"

# TRANSISTOR READS
test model-read-times "reads of 1 and then 0, each from its CLK edge" -body {
    set table [make_table {v(clk) {0 0 4.0 0 4.1 1.8 9.0 1.8 9.1 0 12.0 0 12.1 1.8}
        v(q) {0 0 5.5 0 5.7 1.8 13.0 1.8 13.4 0}} 0.005 17]
    lmap value [model::read_times $table 1.8] {format %.3f $value}
} -result {1.000 1.630 0.000 1.310}

test model-read-wrong "a Q that reads 0 where 1 is stored fails" -body {
    model::read_times [make_table {v(clk) {0 0 4.0 0 4.1 1.8 9.0 1.8 9.1 0 12.0 0 12.1 1.8} v(q) {0 0}} 0.005 17] 1.8
} -returnCodes error -match glob -result "v(q) does not settle*"

# COMPARISON
test model-compare-worst "the worst read of each side, model slower on one read and faster on the other" -body {
    dict map {name value} [model::compare {1 1.8 0 1.6} {1 1.7 0 1.9}] {format %.3f $value}
} -result {access_error_pct 5.263 access_model_ns 1.800 access_transistor_ns 1.900}

test model-compare-swapped "the reads in the other order give the same" -body {
    dict map {name value} [model::compare {0 1.6 1 1.8} {0 1.9 1 1.7}] {format %.3f $value}
} -result {access_error_pct 5.263 access_model_ns 1.800 access_transistor_ns 1.900}

# EXTRACTED CAPACITANCE
test model-wire-known "RBL's capacitors inside the column only, either terminal, any case" -body {
    format %.2f [model::wire_capacitance [file join $::root tests cases model_column.spice] RBL]
} -result 13.50

test model-farads "SPICE capacitances in three spellings" -body {
    lmap text {7.2e-17 3.1f 2p} {format %.3g [model::farads $text]}
} -result {7.2e-17 3.1e-15 2e-12}

test model-farads-garbled "a capacitance that is not a number fails" -body {
    model::farads 1.2x
} -returnCodes error -match glob -result "*not a capacitance*"

# DECKS
test model-deck-extracted "the block deck names the drawn columns' inner nets in the extracted form" -body {
    set model::form extracted
    set deck [model::blocks_deck header.spice cells.spice $::root 1.8]
    set model::form schematic
    list [string match "*.ic v(xw.xcell0_q)={vdd}*" $deck] [string match "*xw.xcell0.q*" $deck] \
        [string match "*netlist/column.spice*" $deck] [regexp -all -line {^x[pabw] .*} $deck]
} -result {1 0 0 4}

test model-deck-schematic "the read deck includes the schematic column where none is drawn" -body {
    set deck [model::read_deck header.spice cells.spice $::root 1.8]
    list [string match "*.ic v(xcolumn.xcell0.q)={vdd}*" $deck] [string match "*netlist/column.spice*" $deck]
} -result {1 1}

# MODEL OUTPUT
test model-parse-known "the testbench's two access lines" -body {
    model::parse_access "access_model_1_ns = 1.742778\naccess_model_0_ns = 1.677778\nmodel_read.sv:30: \$finish called"
} -result {1 1.742778 0 1.677778}

test model-parse-missing "output without the read of 0 fails" -body {
    model::parse_access "access_model_1_ns = 1.742778"
} -returnCodes error -match glob -result "*read of 0*"

test model-parse-garbled "an access that is not a number fails" -body {
    model::parse_access "access_model_1_ns = nan\naccess_model_0_ns = 1.6"
} -returnCodes error -match glob -result "*read of 1*"

test model-params-missing "a parameter file is not written without every parameter" -body {
    set path [file join [tcltest::temporaryDirectory] params]
    try {
        model::write_parameters $path {vdd_v 1.8}
    } finally {
        file delete $path
    }
} -returnCodes error -match glob -result "no value for the parameter t_clk_rden_ns"

# THE MODEL IN ICARUS
proc model_case {name {params known}} {
    set compiled [file join [tcltest::temporaryDirectory] model_bench.vvp]
    if {![file exists $compiled]} {
        exec iverilog -g2012 -o $compiled [file join $::root model sram9t_16x16.sv] \
            [file join $::root tests cases model_bench.sv] 2>@1
    }
    set arguments [list +case=$name]
    if {$params ne ""} {
        lappend arguments +sram9t_params=[file join $::root tests cases model_params_$params]
    }
    exec vvp -n $compiled {*}$arguments 2>@1
}

proc model_line {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output - value]} {
        error "no $name in:\n$output"
    }
    return $value
}

test model-equations-one "a read of 1 lands at t_se + t_sense + tau ln(split_ref / split)" -body {
    set output [model_case read]
    set split [expr {50.0 / 50.0 * ((0.1 + 0.5 + 0.2) - (0.3 + 0.2) - 0.05) * 1e3}]
    list [model_line $output q_before] [model_line $output q] [expr {abs([model_line $output access_ns] - (0.8 + 0.9 + 0.1 * log(100 / $split))) < 1e-5}]
} -result {x 1 1}

test model-equations-zero "a read of 0 takes the falling side's delay and time constant" -body {
    set output [model_case read_zero]
    list [model_line $output q] [format %.4f [model_line $output access_ns]]
} -result {0 1.5542}

test model-hold "A moving 0.05 ns after the edge leaves Q unknown" -body {
    model_line [model_case hold] q
} -result x

test model-hold-same-step "A moving in the edge's own time step leaves Q unknown" -body {
    model_line [model_case hold_same_step] q
} -result x

test model-hold-idle "RE rising 0.05 ns after an idle cycle's edge leaves the Q of the read before unknown" -body {
    set output [model_case hold_idle]
    list [model_line $output q_read] [model_line $output q]
} -result {1 x}

test model-hold-met "A moving 0.2 ns after the edge reads normally" -body {
    model_line [model_case hold_met] q
} -result 1

test model-setup "A moving 0.3 ns before the edge leaves Q unknown" -body {
    model_line [model_case setup] q
} -result x

test model-write "RE and WE together write, after the write time and not before" -body {
    set output [model_case write]
    list [model_line $output early] [model_line $output late] [model_line $output q]
} -result {0000 1234 x}

test model-write-hold "D moving inside the hold leaves the addressed word unknown and no other" -body {
    set output [model_case write_hold]
    list [model_line $output late] [model_line $output other]
} -result {xxxx ffff}

test model-no-plusarg "the model refuses to run without its parameter file" -body {
    model_case read ""
} -returnCodes error -match glob -result "*no parameter file*"

test model-no-file "nor with a file that does not exist" -body {
    model_case read absent
} -returnCodes error -match glob -result "*cannot open the parameter file*"

test model-garbled "nor with a garbled value" -body {
    model_case read garbled
} -returnCodes error -match glob -result "*line 8 is not 'name = number'*"

test model-missing "nor with a parameter missing" -body {
    model_case read missing
} -returnCodes error -match glob -result "*lacks parameters*"

test model-twice "nor with a parameter given twice" -body {
    model_case read twice
} -returnCodes error -match glob -result "*gives a parameter twice*"

test model-negative "nor with a negative capacitance" -body {
    model_case read negative
} -returnCodes error -match glob -result "*impossible value*"

file delete [file join [tcltest::temporaryDirectory] model_bench.vvp]
