source [file join [file dirname [info script]] waves.tcl]
source [file join [file dirname [info script]] session.tcl]
source [file join [file dirname [info script]] nets.tcl]
source [file join [file dirname [info script]] sequence.tcl]

namespace eval model {
    # CLK source in ns: two cycles with the shortest high and low phases that
    # the macro allows. The first reads row 0, which holds 1, over a Q that
    # holds 0; the second reads row 15, which holds 0.
    variable clock_rise {4.0 12.0}
    variable high 5.0
    variable edge 0.1
    variable stop 17.0
    variable change_a 10.0

    # Low read bitline's linear fall: drops below its level at RD's rise
    variable fit_drops {0.02 0.15}

    # Amplifier runs: splits at SE as fractions of the nominal one, and the
    # split at which the model's amplifier delays are given
    variable split_fractions {0.6 1.5}
    variable split_ref_mv 100.0

    # Source timing of the amplifier runs relative to each CLK source edge in
    # ns, before the control run has set them: RDEN's rise, the SE_IN pulse
    # after it in each run, RDEN's fall after SE_IN and SE_IN's width
    variable amp_timing {rden 0.3 delays {0.3 0.6} rden_fall 0.35 width 1.0}

    # Parameters in the order that the model and its file give them
    variable names {vdd_v t_clk_rden_ns t_rden_rd_ns t_rd_on_ns i_cell_ua c_rbl_ff t_clk_read_ns t_line_ns
        t_se_buf_ns split_ref_mv t_sense_1_ns t_sense_0_ns tau_amp_1_ns tau_amp_0_ns t_write_ns}

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable form schematic
}

# STIMULUS

proc model::pwl {points} {
    join [lmap {time value} $points {format "%.6gn %.6g" $time $value}]
}

proc model::clock_points {vdd} {
    variable clock_rise
    variable high
    variable edge
    set points {0 0}
    foreach rise $clock_rise {
        lappend points $rise 0 [expr {$rise + $edge}] $vdd [expr {$rise + $high}] $vdd [expr {$rise + $high + $edge}] 0
    }
    return $points
}

# Pulses of 100 ps edges, high from each start for its width.
proc model::pulse_points {starts width vdd} {
    variable edge
    set points {0 0}
    foreach start $starts {
        lappend points $start 0 [expr {$start + $edge}] $vdd [expr {$start + $width}] $vdd [expr {$start + $width + $edge}] 0
    }
    return $points
}

# Ns points as an alter vector in s.
proc model::alter_vector {points} {
    join [lmap {time value} $points {format "%.6ge-9 %.6g" $time $value}]
}

# DECK PIECES

# The loads of the 15 other columns and of the macro's 22 input latches on
# one clock generator's lines, and the full wires. own is 1 where a drawn
# column of the deck hangs on the line, 0 where its input is tied off.
proc model::control_loads {prefix pch_own se_own wd_own} {
    set node [string toupper $prefix]
    set lines {}
    foreach {line wire own} [list PCH_B pch_wire $pch_own SE se_wire $se_own WD wd_wire $wd_own] {
        lappend lines "X${prefix}_wire_$line ${node}_$line 0 $wire others=[expr {16 - $own}]"
    }
    set pch [expr {16 - $pch_own}]
    set se [expr {16 - $se_own}]
    set wd [expr {16 - $wd_own}]
    lappend lines "X${prefix}_wire_LG ${node}_LG 0 control_wire" \
        "X${prefix}_load_pch VDD ${node}_PCH_B VDD VDD sky130_fd_pr__pfet_01v8_hvt W=5.88 L=0.15 m=$pch" \
        "X${prefix}_load_lg_p VDD ${node}_LG VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1.26 L=0.15 m=22" \
        "X${prefix}_load_lg_n 0 ${node}_LG 0 0 sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 m=22" \
        "X${prefix}_load_se_p VDD ${node}_SE VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 m=$se" \
        "X${prefix}_load_se_hvt VDD ${node}_SE VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 m=$se" \
        "X${prefix}_load_se_n 0 ${node}_SE 0 0 sky130_fd_pr__nfet_01v8 W=1.92 L=0.15 m=$se" \
        "X${prefix}_load_wd 0 ${node}_WD 0 0 sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 m=$wd"
    return $lines
}

# A wordline's wire across sixteen columns and the other fifteen columns'
# cell gates on it.
proc model::wordline_loads {name kind} {
    list "Xwire_$name $name 0 ${kind}_wordline_wire others=15" "Xload_$name $name 0 model_wordline_load"
}

# A drawn column whose given rows' wordlines are named and the rest tied low.
proc model::column {inst wordlines pch wd se d d_b q prefix clk} {
    set ports {}
    foreach line {WR RD} {
        for {set row 0} {$row < 16} {incr row} {
            lappend ports [expr {[dict exists $wordlines $line$row] ? [dict get $wordlines $line$row] : 0}]
        }
    }
    list "$inst [join $ports]" \
        "+ $pch $wd $se $d $d_b $q ${prefix}_WBL ${prefix}_WBLB ${prefix}_RBL ${prefix}_RBLB VDD VDD 0 column" \
        "${inst}_flop $clk $q 0 0 VDD VDD ${q}F sky130_fd_sc_hd__dfxtp_1" \
        "C[string range $inst 1 end]_q $q 0 10f"
}

# Even rows hold 1 and odd rows 0, so row 0 reads 1 and row 15 reads 0; Q
# starts at 0.
proc model::start_state {inst prefix} {
    variable form
    set lines [list ".ic v(${prefix}_RBL)={vdd} v(${prefix}_RBLB)={vdd} v(${prefix}_WBL)={vdd} v(${prefix}_WBLB)={vdd}"]
    for {set row 0} {$row < 16} {incr row} {
        set high [expr {$row % 2 == 0}]
        lappend lines [format ".ic v(%s)=%s v(%s)=%s" [nets::inner $form $inst.xcell$row.q] [expr {$high ? "{vdd}" : 0}] \
            [nets::inner $form $inst.xcell$row.qb] [expr {$high ? 0 : "{vdd}"}]]
    }
    lappend lines [format ".ic v(%s)=0 v(%s)={vdd}" [nets::inner $form $inst.xout.lq] [nets::inner $form $inst.xout.lqb]]
    return $lines
}

proc model::head {title header netlist root} {
    variable form
    list "* $title" ".include $header" ".include $netlist" {*}[nets::includes $form $root] "" \
        "* SUPPLY" "VDD VDD 0 {vdd}" "" \
        ".subckt model_wordline_load WL VSS" \
        "Xgate VSS WL VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 m=15" \
        ".ends" ""
}

# BLOCK DECK
# Four groups on one CLK source, each with its own clock generator:
#   c  clock_gen, delay line and row drivers as in the macro; RD0 and PCH_B
#      drive a drawn column whose SE is held low, so that its cell discharges
#      the read bitline alone
#   i  one cell's read current into bitlines held at VDD
#   a, b  the amplifier and output latch of a drawn column, SE from clock_gen's
#      buffer and RD from a row driver, each pair of edges from its own sources
#   w  a write of 0 into row 0 through clock_gen, a row driver and the column
proc model::blocks_deck {header netlist root vdd} {
    variable amp_timing
    set lines [model::head "sram9t_16x16 model characterisation: the read path's blocks" $header $netlist $root]
    lappend lines "* CLOCK SOURCE" "VCLK CLK_SRC 0 PWL([model::pwl [model::clock_points $vdd]])" ""

    lappend lines "* CONTROL, DELAY LINE AND ROW DRIVER, READ BITLINE" \
        "Xc_buf_clk CLK_SRC 0 0 VDD VDD C_CLK sky130_fd_sc_hd__buf_2" \
        "Xc_clock C_CLK VDD 0 C_PCH_B C_LG C_READ C_RDEN C_WREN C_WD C_SE_IN C_SE VDD 0 clock_gen" \
        "Xc_delay C_READ C_SE_IN VDD 0 delay_line" {*}[model::control_loads c 1 0 0] \
        "Xc_row0 VDD VDD C_RDEN C_WREN C_RD0 C_WR0 VDD 0 row_driver" \
        {*}[model::wordline_loads C_RD0 read] {*}[model::wordline_loads C_WR0 write]
    for {set row 1} {$row < 16} {incr row} {
        lappend lines "Xc_row$row 0 0 C_RDEN C_WREN C_RD$row C_WR$row VDD 0 row_driver"
    }
    lappend lines {*}[model::column xp {WR0 C_WR0 RD0 C_RD0} C_PCH_B 0 0 0 VDD P_Q P C_CLK] ""

    lappend lines "* CELL READ CURRENT" \
        "Xi_cell 0 VDD VDD VDD I_RBL I_RBLB VDD 0 bitcell" \
        "VI_RBL I_RBL 0 {vdd}" "VI_RBLB I_RBLB 0 {vdd}" ""

    foreach run {a b} delay [dict get $amp_timing delays] {
        set p [string toupper $run]
        lassign [model::amp_sources $amp_timing $delay $vdd] rden0 rden15 se_in
        lappend lines "* AMPLIFIER AND OUTPUT LATCH, RUN $run" \
            "X${run}_buf_clk CLK_SRC 0 0 VDD VDD ${p}_CLK sky130_fd_sc_hd__buf_2" \
            "X${run}_clock ${p}_CLK 0 0 ${p}_PCH_B ${p}_LG ${p}_READ ${p}_RDEN ${p}_WREN ${p}_WD ${p}_SE_IN ${p}_SE VDD 0 clock_gen" \
            {*}[model::control_loads $run 1 1 1]
        foreach {name points} [list RDEN0 $rden0 RDEN15 $rden15 SE_IN $se_in] {
            lappend lines "V${run}_$name ${p}_${name}_SRC 0 PWL([model::pwl $points])" \
                "X${run}_buf_$name ${p}_${name}_SRC 0 0 VDD VDD ${p}_$name sky130_fd_sc_hd__buf_2"
        }
        foreach row {0 15} {
            lappend lines "X${run}_row$row VDD VDD ${p}_RDEN$row 0 ${p}_RD$row ${p}_WR$row VDD 0 row_driver" \
                {*}[model::wordline_loads ${p}_RD$row read] {*}[model::wordline_loads ${p}_WR$row write]
        }
        lappend lines {*}[model::column x$run [list WR0 ${p}_WR0 WR15 ${p}_WR15 RD0 ${p}_RD0 RD15 ${p}_RD15] \
            ${p}_PCH_B ${p}_WD ${p}_SE 0 VDD ${p}_Q $p ${p}_CLK] ""
    }

    lappend lines "* WRITE" \
        "Xw_buf_clk CLK_SRC 0 0 VDD VDD W_CLK sky130_fd_sc_hd__buf_2" \
        "Xw_clock W_CLK VDD VDD W_PCH_B W_LG W_READ W_RDEN W_WREN W_WD W_SE_IN W_SE VDD 0 clock_gen" \
        "Xw_delay W_READ W_SE_IN VDD 0 delay_line" {*}[model::control_loads w 1 1 1] \
        "Xw_row0 VDD VDD W_RDEN W_WREN W_RD0 W_WR0 VDD 0 row_driver" \
        {*}[model::wordline_loads W_RD0 read] {*}[model::wordline_loads W_WR0 write]
    for {set row 1} {$row < 16} {incr row} {
        lappend lines "Xw_row$row 0 0 W_RDEN W_WREN W_RD$row W_WR$row VDD 0 row_driver"
    }
    lappend lines {*}[model::column xw {WR0 W_WR0 RD0 W_RD0} W_PCH_B W_WD W_SE 0 VDD W_Q W W_CLK] ""

    lappend lines "* START STATE" {*}[model::start_state xp P] {*}[model::start_state xa A] {*}[model::start_state xb B] \
        {*}[model::start_state xw W] ".ic v(xi_cell.q)={vdd} v(xi_cell.qb)=0" \
        "" ".option method=gear klu" ".end"
    return [join $lines \n]\n
}

# RDEN0, RDEN15 and SE_IN source points of one amplifier run: in each cycle
# SE_IN rises delay ns after RDEN, and RDEN falls after SE_IN as clock_gen's
# latch drops it.
proc model::amp_sources {timing delay vdd} {
    variable clock_rise
    set rden [dict get $timing rden]
    set fall [dict get $timing rden_fall]
    set width [dict get $timing width]
    set starts [lmap rise $clock_rise {expr {$rise + $rden}}]
    set rden_width [expr {$delay + $fall}]
    list [model::pulse_points [lindex $starts 0] $rden_width $vdd] \
        [model::pulse_points [lindex $starts 1] $rden_width $vdd] \
        [model::pulse_points [lmap start $starts {expr {$start + $delay}}] $width $vdd]
}

proc model::block_vectors {} {
    variable form
    set names {v(c_clk) v(c_rden) v(c_rd0) v(c_read) v(c_se_in) v(c_se) v(p_rbl) v(p_rblb) i(vi_rblb)}
    foreach run {a b} {
        lappend names v(${run}_clk) v(${run}_se) v(${run}_rbl) v(${run}_rblb) v(${run}_q)
    }
    lappend names v(w_clk) v([nets::inner $form xw.xcell0.q]) v([nets::inner $form xw.xcell0.qb])
    return $names
}

# TRANSISTOR DECK
# The slice's netlist, one column with the whole decode and control and the
# other columns' loads, reading row 0 and then row 15.
proc model::read_deck {header netlist root vdd} {
    variable change_a
    variable edge
    set lines [model::head "sram9t_16x16 nominal read on transistors: the slice's netlist" $header $netlist $root]
    lappend lines "* SOURCES AND INPUT DRIVERS" "VCLK CLK_SRC 0 PWL([model::pwl [model::clock_points $vdd]])" \
        "Xbuf_CLK CLK_SRC 0 0 VDD VDD CLK sky130_fd_sc_hd__buf_2"
    set a_points [list 0 0 $change_a 0 [expr {$change_a + $edge}] $vdd]
    foreach pin {A0 A1 A2 A3 RE WE D0} points [list $a_points $a_points $a_points $a_points [list 0 $vdd] {0 0} {0 0}] {
        lappend lines "V$pin ${pin}_SRC 0 PWL([model::pwl $points])" "Xbuf_$pin ${pin}_SRC 0 0 VDD VDD $pin sky130_fd_sc_hd__buf_2"
    }
    lappend lines "" "* INPUT LATCHES"
    foreach pin {A0 A1 A2 A3 RE WE D0} {
        lappend lines "Xlatch_$pin $pin LG ${pin}_L ${pin}_LB VDD 0 input_latch"
    }
    lappend lines "" "* CONTROL AND DECODE" \
        "Xclock CLK RE_L WE_L PCH_B LG READ RDEN WREN WD SE_IN SE VDD 0 clock_gen" \
        "Xdelay READ SE_IN VDD 0 delay_line" \
        "Xpredecode_low A0_L A1_L PL0 PL1 PL2 PL3 VDD 0 predecoder" \
        "Xpredecode_high A2_L A3_L PH0 PH1 PH2 PH3 VDD 0 predecoder"
    set wordlines {}
    for {set row 0} {$row < 16} {incr row} {
        lappend lines "Xrow$row PL[expr {$row % 4}] PH[expr {$row / 4}] RDEN WREN RD$row WR$row VDD 0 row_driver" \
            {*}[model::wordline_loads RD$row read] {*}[model::wordline_loads WR$row write]
        dict set wordlines WR$row WR$row
        dict set wordlines RD$row RD$row
    }
    lappend lines "" "* COLUMN UNDER TEST" {*}[model::column xcolumn $wordlines PCH_B WD SE D0_L D0_LB Q T CLK] ""
    lappend lines "* OTHER COLUMNS" \
        "Xwire_PCH_B PCH_B 0 pch_wire others=15" "Xwire_LG LG 0 control_wire" \
        "Xwire_SE SE 0 se_wire others=15" "Xwire_WD WD 0 wd_wire others=15" \
        "Xload_pch_hvt VDD PCH_B VDD VDD sky130_fd_pr__pfet_01v8_hvt W=5.88 L=0.15 m=15" \
        "Xload_lg_p VDD LG VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1.26 L=0.15 m=15" \
        "Xload_lg_n 0 LG 0 0 sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 m=15" \
        "Xload_se_p VDD SE VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 m=15" \
        "Xload_se_hvt VDD SE VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 m=15" \
        "Xload_se_n 0 SE 0 0 sky130_fd_pr__nfet_01v8 W=1.92 L=0.15 m=15" \
        "Xload_wd 0 WD 0 0 sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 m=15" ""
    lappend lines "* START STATE" {*}[model::start_state xcolumn T] "" ".option method=gear klu" ".end"
    return [join $lines \n]\n
}

# MEASUREMENTS
# Times in ns; tables hold s.

# First crossing of half the supply in a direction, from a time on.
proc model::cross {table name vdd direction from_ns {to_ns 1e9}} {
    set found [waves::crossings [waves::column $table time] [waves::column $table $name] [expr {$vdd / 2}] $direction \
        [expr {$from_ns * 1e-9}] [expr {$to_ns * 1e-9}]]
    if {$found eq ""} {
        error "$name does not $direction through [expr {$vdd / 2}] V between $from_ns and $to_ns ns"
    }
    expr {[lindex $found 0] * 1e9}
}

proc model::value {table name at_ns} {
    waves::value_at [waves::column $table time] [waves::column $table $name] [expr {$at_ns * 1e-9}]
}

# Time at which a node enters the band {low high} and stays there until to_ns,
# or an error.
proc model::settle {table name low high from_ns to_ns} {
    set settled [sequence::settle [waves::column $table time] [waves::column $table $name] $low $high $from_ns $to_ns]
    if {$settled eq ""} {
        error "$name does not settle between $low and $high V from $from_ns to $to_ns ns"
    }
    return $settled
}

# Q within 10% of the rail of bit, from from_ns, settled until to_ns.
proc model::q_settle {table name bit vdd from_ns to_ns} {
    lassign [sequence::band $bit $vdd] low high
    model::settle $table $name $low $high $from_ns $to_ns
}

# Linear fall of a read bitline from its level at start_ns: rate in V/ns from
# the crossings of the two drops, and the time at which the line through them
# leaves that level.
proc model::linear_fall {table name start_ns drops} {
    lassign $drops small large
    if {!($small > 0 && $large > $small)} {
        error "the drops $drops are not two growing positive levels"
    }
    set times [waves::column $table time]
    set values [waves::column $table $name]
    set level [waves::value_at $times $values [expr {$start_ns * 1e-9}]]
    set at {}
    foreach drop $drops {
        set found [waves::crossings $times $values [expr {$level - $drop}] fall [expr {$start_ns * 1e-9}]]
        if {$found eq ""} {
            error "$name does not fall $drop V below its [format %.4f $level] V at $start_ns ns"
        }
        lappend at [expr {[lindex $found 0] * 1e9}]
    }
    lassign $at first second
    set rate [expr {($large - $small) / ($second - $first)}]
    list rate $rate start [expr {$first - $small / $rate}]
}

# Regeneration of the amplifier from two runs, each {split_mv delay_ns}:
# delay = t_sense + tau ln(split_ref / split). Where the larger split is
# slower by less than flat_fraction of the delay, the amplifier is not limited
# by regeneration there (the slow corners), and the delay is taken as flat.
proc model::amp_fit {runs split_ref {flat_fraction 0.05}} {
    lassign [lsort -real -index 0 $runs] small large
    lassign $small split_small delay_small
    lassign $large split_large delay_large
    if {!($split_small > 0) || $split_large < 1.1 * $split_small} {
        error "the amplifier runs' splits [format %.1f $split_small] and [format %.1f $split_large] mV are not apart"
    }
    set tau [expr {($delay_small - $delay_large) / log($split_large / $split_small)}]
    if {$tau < 0 && $delay_large - $delay_small < $flat_fraction * $delay_small} {
        return [list tau 0.0 t_sense [expr {($delay_small + $delay_large) / 2}]]
    }
    if {$tau < 0} {
        error "the amplifier is slower from the larger split ([format %.1f $split_large] mV, $delay_large ns) than from the smaller"
    }
    list tau $tau t_sense [expr {$delay_large - $tau * log($split_ref / $split_large)}]
}

# Control, read bitline, cell current and write from the block table.
proc model::control_figures {table vdd} {
    variable clock_rise
    variable high
    variable fit_drops
    set from [expr {[lindex $clock_rise 0] - 0.5}]
    set to [expr {[lindex $clock_rise 0] + $high}]
    set clk [model::cross $table v(c_clk) $vdd rise $from $to]
    set rden [model::cross $table v(c_rden) $vdd rise $clk $to]
    set rd [model::cross $table v(c_rd0) $vdd rise $rden $to]
    set read [model::cross $table v(c_read) $vdd rise $clk $to]
    set se_in [model::cross $table v(c_se_in) $vdd rise $read $to]
    set se [model::cross $table v(c_se) $vdd rise $se_in $to]
    set se_in_fall [model::cross $table v(c_se_in) $vdd fall $se_in $to]
    set rden_fall [model::cross $table v(c_rden) $vdd fall $rden $to]
    set fall [model::linear_fall $table v(p_rblb) $rd $fit_drops]
    set current [expr {abs([model::value $table i(vi_rblb) $clk]) * 1e6}]
    if {!($current > 0)} {
        error "the cell draws no read current"
    }
    set rate [dict get $fall rate]
    set w_clk [model::cross $table v(w_clk) $vdd rise $from $to]
    list t_clk_rden_ns [expr {$rden - $clk}] t_rden_rd_ns [expr {$rd - $rden}] \
        t_rd_on_ns [expr {[dict get $fall start] - $rd}] i_cell_ua $current c_rbl_ff [expr {$current / $rate}] \
        t_clk_read_ns [expr {$read - $clk}] t_line_ns [expr {$se_in - $read}] t_se_buf_ns [expr {$se - $se_in}] \
        t_write_ns [expr {[model::written $table $vdd $w_clk $to] - $w_clk}] \
        rden_to_se_in_ns [expr {$se_in - $rden}] se_in_to_rden_fall_ns [expr {$rden_fall - $se_in}] \
        se_in_width_ns [expr {$se_in_fall - $se_in}] rbl_rate_v_per_ns $rate
}

# Time at which the written cell's nodes are both within 10% of their rails:
# row 0 holds 1 and takes 0.
proc model::written {table vdd from to} {
    variable form
    set q [model::q_settle $table v([nets::inner $form xw.xcell0.q]) 0 $vdd $from $to]
    set qb [model::q_settle $table v([nets::inner $form xw.xcell0.qb]) 1 $vdd $from $to]
    expr {max($q, $qb)}
}

# Split at SE and the delay from SE to Q settled, for each amplifier run and
# each cycle: {run {bit {split_mv delay_ns} ...} ...}
proc model::amp_points {table vdd} {
    variable clock_rise
    variable high
    set points {}
    foreach run {a b} {
        foreach rise $clock_rise bit {1 0} {
            set to [expr {$rise + $high}]
            set se [model::cross $table v(${run}_se) $vdd rise $rise $to]
            set split [expr {abs([model::value $table v(${run}_rbl) $se] - [model::value $table v(${run}_rblb) $se]) * 1e3}]
            set q [model::q_settle $table v(${run}_q) $bit $vdd $se $to]
            dict set points $run $bit [list $split [expr {$q - $se}]]
        }
    }
    return $points
}

# Source timing of the amplifier runs that puts their splits at the given
# fractions of the nominal one, from the control figures.
proc model::retime {control fractions} {
    variable amp_timing
    set nominal [expr {[dict get $control rden_to_se_in_ns]}]
    # from RD's rise plus the foot's lag to SE, the cell discharges the line
    set discharge [expr {[dict get $control t_clk_read_ns] + [dict get $control t_line_ns] + [dict get $control t_se_buf_ns] \
        - [dict get $control t_clk_rden_ns] - [dict get $control t_rden_rd_ns] - [dict get $control t_rd_on_ns]}]
    if {$discharge <= 0} {
        error "SE rises [format %.3f [expr {-$discharge}]] ns before the cell starts to discharge the read bitline"
    }
    set delays [lmap fraction $fractions {expr {max(0.05, $nominal - (1 - $fraction) * $discharge)}}]
    dict create rden [dict get $amp_timing rden] delays $delays \
        rden_fall [dict get $control se_in_to_rden_fall_ns] width [dict get $control se_in_width_ns]
}

# BLOCK RUNS
# One ngspice holds the block deck: a first run with the default amplifier
# timing gives the control figures, a second places the amplifier runs'
# splits around the nominal one.
proc model::characterise {folder header netlist root vdd} {
    variable amp_timing
    variable split_fractions
    variable split_ref_mv
    variable form
    set form [nets::form $netlist]
    set result [file join $folder model_blocks.dat]
    try {
        session::start $folder model_blocks [model::blocks_deck $header $netlist $root $vdd]
        session::command "save [model::block_vectors]"
        set table [model::block_run $result]
        set control [model::control_figures $table $vdd]
        set timing [model::retime $control $split_fractions]
        set lines {}
        foreach run {a b} delay [dict get $timing delays] {
            lassign [model::amp_sources $timing $delay $vdd] rden0 rden15 se_in
            foreach {name points} [list rden0 $rden0 rden15 $rden15 se_in $se_in] {
                lappend lines "alter @v${run}_$name\[pwl\] = \[ [model::alter_vector $points] \]"
            }
        }
        session::command [join $lines \n]
        set table [model::block_run $result]
        set control [model::control_figures $table $vdd]
        set points [model::amp_points $table $vdd]
    } finally {
        session::stop
    }
    set parameters [dict create vdd_v $vdd]
    foreach name {t_clk_rden_ns t_rden_rd_ns t_rd_on_ns i_cell_ua c_rbl_ff t_clk_read_ns t_line_ns t_se_buf_ns} {
        dict set parameters $name [dict get $control $name]
    }
    dict set parameters split_ref_mv $split_ref_mv
    foreach bit {1 0} {
        set fit [model::amp_fit [list [dict get $points a $bit] [dict get $points b $bit]] $split_ref_mv]
        dict set parameters t_sense_${bit}_ns [dict get $fit t_sense]
        dict set parameters tau_amp_${bit}_ns [dict get $fit tau]
    }
    dict set parameters t_write_ns [dict get $control t_write_ns]
    set notes [dict create c_rbl_wire_ff [model::wire_capacitance $netlist RBL] \
        amp_split_a_mv [lindex [dict get $points a 1] 0] amp_split_b_mv [lindex [dict get $points b 1] 0]]
    list $parameters $notes
}

# The start state comes from the initial conditions alone (uic), with 4 ns
# before the first edge to settle: at sf and -20 C the operating point of the
# four drawn columns was still in gmin stepping after 10 minutes.
proc model::block_run {result} {
    variable stop
    file delete $result
    session::command [join [list "tran 10p ${stop}n 0 20p uic" "wrdata $result [model::block_vectors]" "destroy all"] \n]
    waves::read $result
}

# Extracted wiring capacitance in fF on a net of the drawn column, coupling
# included; 0 where the column is a schematic.
proc model::wire_capacitance {netlist net} {
    set fh [open $netlist]
    set text [read $fh]
    close $fh
    set total 0.0
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+column\s} $line]} {
            set inside 1
        } elseif {$inside && [regexp -nocase {^\.ends} $line]} {
            break
        } elseif {$inside && [regexp -nocase {^c\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line - a b value]} {
            if {[string equal -nocase $a $net] || [string equal -nocase $b $net]} {
                set total [expr {$total + [model::farads $value]}]
            }
        }
    }
    expr {$total * 1e15}
}

# A SPICE capacitance such as 7.2e-17, 3.1f or 0.5fF in F.
proc model::farads {text} {
    if {![regexp -nocase {^([-+0-9.eE]+?)(f|p|n|u)?f?$} $text - number scale]} {
        error "'$text' is not a capacitance"
    }
    if {![string is double -strict $number]} {
        error "'$text' is not a capacitance"
    }
    expr {$number * [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6} [string tolower $scale]]}
}

# PARAMETER FILE

proc model::write_parameters {path parameters} {
    variable names
    foreach name $names {
        if {![dict exists $parameters $name]} {
            error "no value for the parameter $name"
        }
    }
    set fh [open $path w]
    foreach name $names {
        puts $fh [format "%s = %.6g" $name [dict get $parameters $name]]
    }
    close $fh
}

# TRANSISTOR READ

proc model::transistor_access {folder header netlist root vdd} {
    variable form
    variable clock_rise
    variable high
    set form [nets::form $netlist]
    set result [file join $folder model_read.dat]
    file delete $result
    try {
        session::start $folder model_read [model::read_deck $header $netlist $root $vdd]
        session::command "save v(clk) v(q)"
        model::read_run $result
    } finally {
        session::stop
    }
    model::read_times [waves::read $result] $vdd
}

proc model::read_run {result} {
    variable stop
    session::command [join [list "tran 10p ${stop}n 0 20p uic" "wrdata $result v(clk) v(q)" "destroy all"] \n]
}

# Access of each read in ns: CLK at the pin through half the supply to Q
# within 10% of its new rail, {1 ns 0 ns}.
proc model::read_times {table vdd} {
    variable clock_rise
    variable high
    set times {}
    foreach rise $clock_rise bit {1 0} {
        set to [expr {$rise + $high}]
        set edge [model::cross $table v(clk) $vdd rise [expr {$rise - 0.5}] $to]
        lappend times $bit [expr {[model::q_settle $table v(q) $bit $vdd $edge $to] - $edge}]
    }
    return $times
}

# MODEL IN ICARUS
# The same two reads on the model, with CLK's rise at the same times.
proc model::testbench {} {
    variable clock_rise
    variable high
    variable change_a
    variable edge
    set first [expr {[lindex $clock_rise 0] + $edge / 2}]
    set second [expr {[lindex $clock_rise 1] + $edge / 2}]
    return [string map [list @FIRST@ $first @SECOND@ $second @HIGH@ $high @CHANGE@ $change_a] {`timescale 1ns / 1fs
module model_read;
  reg CLK = 1'b0;
  reg RE = 1'b1;
  reg WE = 1'b0;
  reg [3:0] A = 4'd0;
  reg [15:0] D = 16'h0000;
  wire [15:0] Q;
  realtime t_q = -1.0;
  integer word;
  sram9t_16x16 dut (.CLK(CLK), .RE(RE), .WE(WE), .A(A), .D(D), .Q(Q), .VDD(), .VDDA(), .VSS());
  always @(Q[0]) t_q = $realtime;
  initial begin
    for (word = 0; word < 16; word = word + 1)
      dut.mem[word] = (word % 2 == 0) ? 16'hffff : 16'h0000;
    #(@FIRST@) CLK = 1'b1;
    #(@HIGH@) CLK = 1'b0;
    if (Q[0] !== 1'b1) $fatal(1, "model_read: the read of row 0 gives %b", Q[0]);
    $display("access_model_1_ns = %.6f", t_q - @FIRST@);
    #(@CHANGE@ - $realtime) A = 4'd15;
    #(@SECOND@ - $realtime) CLK = 1'b1;
    #(@HIGH@) CLK = 1'b0;
    if (Q[0] !== 1'b0) $fatal(1, "model_read: the read of row 15 gives %b", Q[0]);
    $display("access_model_0_ns = %.6f", t_q - @SECOND@);
    $finish;
  end
endmodule
}]
}

# Runs the model on a parameter file and returns {1 ns 0 ns}.
proc model::model_access {folder root parameters_path} {
    set bench [file join $folder model_read.sv]
    set fh [open $bench w]
    puts -nonewline $fh [model::testbench]
    close $fh
    set compiled [file join $folder model_read.vvp]
    exec iverilog -g2012 -o $compiled [file join $root model sram9t_16x16.sv] $bench 2>@1
    set output [exec vvp -n $compiled +sram9t_params=$parameters_path 2>@1]
    model::parse_access $output
}

# The testbench's two access lines, {1 ns 0 ns}; fails where either is
# missing or not a positive number.
proc model::parse_access {output} {
    set times {}
    foreach bit {1 0} {
        if {![regexp -line "^access_model_${bit}_ns = (\\S+)\$" $output - value] || ![string is double -strict $value] \
            || !($value > 0)} {
            error "the model gives no access time for a read of $bit:\n$output"
        }
        lappend times $bit $value
    }
    return $times
}

# Worst of each side's reads and their difference in percent of the
# transistors'.
proc model::compare {model transistors} {
    set model_ns [tcl::mathfunc::max {*}[dict values $model]]
    set transistor_ns [tcl::mathfunc::max {*}[dict values $transistors]]
    if {!($transistor_ns > 0)} {
        error "no transistor access time"
    }
    list access_error_pct [expr {abs($model_ns - $transistor_ns) / $transistor_ns * 100}] \
        access_model_ns $model_ns access_transistor_ns $transistor_ns
}

# ENTRY

proc model::environment {} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    if {[info exists ::env(SIGNOFF_VDD)]} {
        return $::env(SIGNOFF_VDD)
    }
    set fh [open $::env(SIGNOFF_HEADER)]
    set text [read $fh]
    close $fh
    if {![regexp -nocase -line {^\.param\s+vdd\s*=\s*(\S+)} $text - vdd] || ![string is double -strict $vdd]} {
        error "SIGNOFF_VDD is not set and $::env(SIGNOFF_HEADER) sets no vdd"
    }
    return $vdd
}

proc model::main {} {
    variable root
    set vdd [model::environment]
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set folder $::env(SIGNOFF_DIR)
    lassign [model::characterise $folder $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $root $vdd] parameters notes
    set path [file join $folder sram9t_params.txt]
    model::write_parameters $path $parameters
    set model [model::model_access $folder $root $path]
    set transistors [model::transistor_access $folder $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $root $vdd]
    set figures [model::compare $model $transistors]
    dict for {name value} $figures {
        puts [format "%s = %.4f" $name $value]
    }
    foreach bit {1 0} {
        puts [format "access_model_%s_ns = %.4f" $bit [dict get $model $bit]]
        puts [format "access_transistor_%s_ns = %.4f" $bit [dict get $transistors $bit]]
    }
    dict for {name value} $parameters {
        puts [format "%s = %.6g" $name $value]
    }
    dict for {name value} $notes {
        puts [format "%s = %.4f" $name $value]
    }
}

# Writes the parameter file alone, for a bench that runs the model.
proc model::parameters_only {path} {
    variable root
    set vdd [model::environment]
    set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [file dirname [file normalize $path]]}]
    file mkdir $folder
    lassign [model::characterise $folder $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $root $vdd] parameters
    model::write_parameters $path $parameters
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {
        switch -- [llength $::argv] {
            0 {
                model::main
            }
            2 {
                if {[lindex $::argv 0] ne "params"} {
                    error "usage: tclsh benches/model.tcl \[params OUT\]"
                }
                model::parameters_only [lindex $::argv 1]
            }
            default {
                error "usage: tclsh benches/model.tcl \[params OUT\]"
            }
        }
    } message]} {
        puts stderr "model: $message"
        exit 1
    }
}
