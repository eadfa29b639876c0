source [file join [file dirname [info script]] waves.tcl]
source [file join [file dirname [info script]] session.tcl]
source [file join [file dirname [info script]] search.tcl]
source [file join [file dirname [info script]] nets.tcl]

namespace eval offset {
    # Control edges in ns: precharge ends, the read lines are let go, SE fires,
    # and Q is read well after SE has fallen.
    variable precharge_end 2.0
    variable release 3.5
    variable strobe 4.0
    variable strobe_end 5.0
    variable stop 6.5
    variable edge 0.1

    # The read lines are driven to VDD - common -/+ split/2, so both stay below
    # the precharge level for either sign.
    variable common 0.08
    variable bracket {-0.15 0.15 8}
    variable splits [dict create]
    variable outputs [dict create]

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable polarity ""
}

proc offset::pwl {points} {
    join [lmap {time value} $points {format "%.6gn %.6g" $time $value}]
}

# A control line from its PWL source through a kit buffer of the given
# strength: low, then high from the time from, and low again from the time to
# where one is given.
proc offset::pulse {name from to vdd {strength 2}} {
    variable edge
    set points [list 0 0 $from 0 [expr {$from + $edge}] $vdd]
    if {$to ne ""} {
        lappend points $to $vdd [expr {$to + $edge}] 0
    }
    list "V$name ${name}_SRC 0 PWL([offset::pwl $points])" \
        "Xbuf_$name ${name}_SRC 0 0 VDD VDD $name sky130_fd_sc_hd__buf_$strength"
}

# Levels of RBL and RBLB in V for a split RBLB - RBL in V.
proc offset::levels {split vdd} {
    variable common
    if {abs($split) > 2 * $common} {
        error "a split of $split V lifts a read line above the precharge level"
    }
    list [expr {$vdd - $common - $split / 2.0}] [expr {$vdd - $common + $split / 2.0}]
}

proc offset::deck {header netlist root vdd form} {
    variable precharge_end
    variable release
    variable strobe
    variable strobe_end
    set lines [list "* sram9t_16x16 sense amplifier offset: the column with its read lines driven apart" \
        ".include $header" ".include $netlist" {*}[nets::includes $form $root] ""]

    lappend lines "* SUPPLY" "VDD VDD 0 {vdd}" ""

    # PCH_B and SE carry sixteen columns, so their buffers are sized as the
    # column bench's are.
    lappend lines "* CONTROL THROUGH KIT BUFFERS" \
        {*}[offset::pulse PCH_B $precharge_end "" $vdd 16] \
        {*}[offset::pulse SE $strobe $strobe_end $vdd 8] \
        {*}[offset::pulse HOLD $release "" $vdd] \
        "VOFF OFF_SRC 0 0" "Xbuf_OFF OFF_SRC 0 0 VDD VDD OFF sky130_fd_sc_hd__buf_2" ""

    # Each read line is set through a kit PMOS that lets go of it before SE,
    # so the latch senses floating lines as in a read.
    lappend lines "* READ LINES SET THROUGH KIT SWITCHES" \
        "VRBL RBL_SRC 0 {vdd}" "VRBLB RBLB_SRC 0 {vdd}" \
        "XSRBL RBL HOLD RBL_SRC VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15" \
        "XSRBLB RBLB HOLD RBLB_SRC VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15" ""

    set idle [lrepeat 32 OFF]
    lappend lines "* COLUMN, wordlines, WD and data held low" \
        "Xcolumn [join $idle]" "+ PCH_B OFF SE OFF OFF Q WBL WBLB RBL RBLB VDD VDD 0 column"
    lappend lines "Xflop OFF Q 0 0 VDD VDD QF sky130_fd_sc_hd__dfxtp_1" "CQ Q 0 10f" ""

    # SE and PCH_B carry the other fifteen columns, as in the slice, so that
    # SE's edge couples onto DB and DBB as it does in the macro.
    lappend lines "* OTHER COLUMNS" \
        "Xwire_PCH_B PCH_B 0 pch_wire others=15" "Xwire_SE SE 0 se_wire others=15" \
        "Xload_pch_hvt VDD PCH_B VDD VDD sky130_fd_pr__pfet_01v8_hvt W=5.88 L=0.15 m=15" \
        "Xload_se_p VDD SE VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 m=15" \
        "Xload_se_hvt VDD SE VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 m=15" \
        "Xload_se_n 0 SE 0 0 sky130_fd_pr__nfet_01v8 W=1.92 L=0.15 m=15" ""
    # Even rows hold 1 and odd rows 0, so that each read line carries eight
    # read ports that are on and eight that are off, as in a checkerboard.
    lappend lines "* START STATE"
    for {set row 0} {$row < 16} {incr row} {
        set high [expr {$row % 2 == 0}]
        lappend lines [format ".ic v(%s)=%s v(%s)=%s" [nets::inner $form xcolumn.xcell$row.q] [expr {$high ? "{vdd}" : 0}] \
            [nets::inner $form xcolumn.xcell$row.qb] [expr {$high ? 0 : "{vdd}"}]]
    }
    lappend lines "" ".option method=gear klu" ".end"
    return [join $lines \n]\n
}

# Q at the end of one run: 1 or 0, failing where it has not settled.
proc offset::read_q {table vdd} {
    variable stop
    set times [waves::column $table time]
    if {[lindex $times end] < $stop * 1e-9 * (1 - 1e-6)} {
        error "the run ends at [lindex $times end] s, short of its [expr {$stop * 1e-9}] s"
    }
    set q [lindex [waves::column $table v(q)] end]
    if {$q > 0.9 * $vdd} {
        return 1
    }
    if {$q < 0.1 * $vdd} {
        return 0
    }
    error "Q ends at $q V, neither high nor low"
}

# Split RBLB - RBL in V at the ports as SE rises through half the supply.
proc offset::port_split {table vdd} {
    set times [waves::column $table time]
    set edges [waves::crossings $times [waves::column $table v(se)] [expr {$vdd / 2}] rise]
    if {[llength $edges] != 1} {
        error "SE rises [llength $edges] times in a run"
    }
    set at [lindex $edges 0]
    expr {[waves::value_at $times [waves::column $table v(rblb)] $at] - [waves::value_at $times [waves::column $table v(rbl)] $at]}
}

# One run at a split in V at the sources; returns Q and keeps the split that
# reached the ports. A split already run is not run again.
proc offset::simulate {folder vdd split} {
    variable stop
    variable splits
    variable outputs
    set key [format %.6f $split]
    if {[dict exists $outputs $key]} {
        return [dict get $outputs $key]
    }
    lassign [offset::levels $split $vdd] rbl rblb
    set result [file join $folder offset.dat]
    file delete $result
    session::command [join [list "alter vrbl dc = $rbl" "alter vrblb dc = $rblb" "tran 10p ${stop}n 0 20p" \
        "wrdata $result v(q) v(se) v(rbl) v(rblb)" "destroy all"] \n]
    set table [waves::read $result]
    set q [offset::read_q $table $vdd]
    set port [offset::port_split $table $vdd]
    dict set splits $key $port
    dict set outputs $key $q
    offset::note $folder [format "split %+.2f mV at the sources, %+.2f mV at the ports: Q = %d" [expr {$split * 1e3}] [expr {$port * 1e3}] $q]
    return $q
}

# Whether Q takes the value that it takes at the bracket's high end.
proc offset::passes {folder vdd split} {
    variable polarity
    expr {[offset::simulate $folder $vdd $split] == $polarity}
}

proc offset::note {folder text} {
    set fh [open [file join $folder offset.log] a]
    puts $fh $text
    close $fh
}

# The split RBLB - RBL in mV at the ports at which Q turns over: the mean of
# the two ends of the search's last bracket.
proc offset::measure {folder header netlist root vdd} {
    variable bracket
    variable polarity
    variable splits
    variable outputs
    set splits [dict create]
    set outputs [dict create]
    lassign $bracket low high steps
    file delete [file join $folder offset.log]
    set form [nets::form $netlist]
    try {
        session::start $folder offset [offset::deck $header $netlist $root $vdd $form]
        set polarity [offset::simulate $folder $vdd $high]
        if {[offset::simulate $folder $vdd $low] == $polarity} {
            error "Q is $polarity at both ends of the bracket, so the amplifier does not resolve the split"
        }
        set found [search::bisect [list offset::passes $folder $vdd] $low $high $steps]
    } finally {
        session::stop
    }
    set resolution [expr {($high - $low) / (2.0 ** $steps)}]
    set ends [list [dict get $splits [format %.6f $found]] [dict get $splits [format %.6f [expr {$found - $resolution}]]]]
    list offset_mv [expr {([lindex $ends 0] + [lindex $ends 1]) / 2 * 1e3}] polarity $polarity
}

proc offset::main {} {
    variable root
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set figures [offset::measure $::env(SIGNOFF_DIR) $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $root $::env(SIGNOFF_VDD)]
    puts [format "offset_mv = %.3f" [dict get $figures offset_mv]]
    puts [format "q_at_high_split = %d" [dict get $figures polarity]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch offset::main message]} {
        puts stderr "offset: $message"
        exit 1
    }
}
