namespace eval bist {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable words 16

    # Rising edges from the one that starts a run to the one after which
    # DONE is high: one a march operation, then the edge that samples the
    # last read's Q and the edge that compares it.
    variable run_cycles [expr {10 * 16 + 2}]

    # Rising edges that the reset synchroniser takes after RESET_N rises,
    # before the edge that starts a run
    variable sync_edges 2

    # name, scenario of benches/bist_tb.sv, and the fault placed in the
    # model; failures counts the cases that differ from their prediction, and
    # unknown_outputs is the fault-free run's, from reset through the run
    variable cases {
        fault_free  run         {}
        stuck_at_0  run         {fault stuck0 word 6 bit 2}
        stuck_at_1  run         {fault stuck1 word 11 bit 13}
        no_fall     run         {fault nofall word 4 bit 7}
        coupled     run         {fault coupled word 2 bit 9 victim 12}
        two_words   run         {fault alias word 5 victim 10}
        test_drop   drop        {}
        reset       reset       {}
        reset_edge  reset_edge  {}
        hold        hold        {hold_read 4}
    }

    # keys of the bench's result line
    variable keys {done pass fail_addr cycles pass_early q_unknown unknown clear_misses user_misses}
}

# MARCH C-
# Operations in order as {read|write address value}, value 0 for 0x0000 and
# 1 for 0xFFFF: up w0; up r0 w1; up r1 w0; down r0 w1; down r1 w0; up r0.
proc bist::march {} {
    variable words
    set up {}
    for {set address 0} {$address < $words} {incr address} {
        lappend up $address
    }
    set down [lreverse $up]
    set operations {}
    foreach {order steps} [list $up {{write 0}} $up {{read 0} {write 1}} $up {{read 1} {write 0}} \
            $down {{read 0} {write 1}} $down {{read 1} {write 0}} $up {{read 0}}] {
        foreach address $order {
            foreach step $steps {
                lappend operations [list {*}[lindex $step 0] $address [lindex $step 1]]
            }
        }
    }
    return $operations
}

# The first failing address that the march finds with a fault, or "none".
# Memory words are lists of 16 bits, x where unknown; a fault acts after
# each write, as the bench places it in the model.
proc bist::predict {fault} {
    variable words
    set memory [lrepeat $words [lrepeat 16 x]]
    set kind [expr {[dict exists $fault fault] ? [dict get $fault fault] : "none"}]
    foreach operation [bist::march] {
        lassign $operation action address value
        if {$action eq "read"} {
            if {[lindex $memory $address] ne [lrepeat 16 $value]} {
                return $address
            }
            continue
        }
        set before $memory
        lset memory $address [lrepeat 16 $value]
        switch -- $kind {
            none {}
            stuck0 - stuck1 {
                lset memory [dict get $fault word] [dict get $fault bit] [expr {$kind eq "stuck1"}]
            }
            nofall {
                set word [dict get $fault word]
                set bit [dict get $fault bit]
                if {[lindex $before $word $bit] eq "1" && [lindex $memory $word $bit] eq "0"} {
                    lset memory $word $bit 1
                }
            }
            coupled {
                set word [dict get $fault word]
                set bit [dict get $fault bit]
                if {[lindex $before $word $bit] eq "0" && [lindex $memory $word $bit] eq "1"} {
                    lset memory [dict get $fault victim] $bit 0
                }
            }
            alias {
                if {$address == [dict get $fault word]} {
                    lset memory [dict get $fault victim] [lindex $memory $address]
                }
            }
            default {
                error "unknown fault $kind"
            }
        }
    }
    return none
}

# Address of the nth read of the march (from 1).
proc bist::nth_read {n} {
    set reads [lmap operation [bist::march] {
        expr {[lindex $operation 0] eq "read" ? [lindex $operation 1] : [continue]}
    }]
    if {$n < 1 || $n > [llength $reads]} {
        error "the march has no read $n"
    }
    return [lindex $reads [expr {$n - 1}]]
}

# The bench's result line, "result KEY=VALUE ...", as a dict of integers.
proc bist::parse {text} {
    variable keys
    set lines [lsearch -all -inline -regexp [split $text \n] {^result }]
    if {[llength $lines] != 1} {
        error "[llength $lines] result lines in the bench's output"
    }
    set result [dict create]
    foreach field [lrange [split [string trim [lindex $lines 0]]] 1 end] {
        if {![regexp {^([a-z_]+)=(-?[0-9]+)$} $field -> key value]} {
            error "garbled result field '$field'"
        }
        if {[dict exists $result $key]} {
            error "result field $key given twice"
        }
        dict set result $key $value
    }
    foreach key $keys {
        if {![dict exists $result $key]} {
            error "no $key in the result line"
        }
    }
    return $result
}

# What a case should show, as a dict of expected values; q_unknown "some"
# means at least one.
proc bist::expected {scenario fault} {
    variable run_cycles
    variable sync_edges
    # a run started by the reset's release waits for the synchroniser
    set cycles [expr {$scenario in {reset reset_edge} ? $run_cycles + $sync_edges : $run_cycles}]
    set expected [dict create done 1 pass_early 0 q_unknown 0 unknown 0 clear_misses 0 user_misses 0 \
        cycles $cycles]
    if {$scenario eq "hold"} {
        return [dict merge $expected [dict create pass 0 fail_addr [bist::nth_read [dict get $fault hold_read]] \
            q_unknown some]]
    }
    set address [bist::predict $fault]
    if {$address eq "none"} {
        return [dict merge $expected {pass 1 fail_addr 0}]
    }
    return [dict merge $expected [dict create pass 0 fail_addr $address]]
}

# Differences between a result and what was expected, one text each.
proc bist::misses {result expected} {
    set misses {}
    dict for {key want} $expected {
        set got [dict get $result $key]
        if {$want eq "some" ? $got < 1 : $got != $want} {
            lappend misses "$key $got, expected $want"
        }
    }
    return $misses
}

proc bist::plusargs {scenario fault params} {
    set arguments [list +sram9t_params=$params +scenario=$scenario]
    dict for {key value} $fault {
        lappend arguments +$key=$value
    }
    return $arguments
}

proc bist::main {} {
    variable root
    variable cases
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set folder $::env(SIGNOFF_DIR)

    # the model's typical parameters, made here
    set params [file join $folder sram9t_params.txt]
    exec [info nameofexecutable] [file join $root benches model.tcl] params $params >@ stderr 2>@ stderr
    if {![file exists $params]} {
        error "the model bench wrote no parameters"
    }

    set image [file join $folder bist.vvp]
    exec iverilog -g2012 -o $image [file join $root benches bist_tb.sv] [file join $root rtl bist.sv] \
        [file join $root model sram9t_16x16.sv] 2>@ stderr

    set failures 0
    set unknown_outputs ""
    foreach {name scenario fault} $cases {
        set output [exec vvp -n $image {*}[bist::plusargs $scenario $fault $params] 2>@1]
        set log [open [file join $folder bist_$name.log] w]
        puts $log $output
        close $log
        set result [bist::parse $output]
        set misses [bist::misses $result [bist::expected $scenario $fault]]
        if {[llength $misses] > 0} {
            incr failures
        }
        puts stderr "$name: [expr {[llength $misses] ? "miss, [join $misses {; }]" : "as predicted"}]"
        if {$name eq "fault_free"} {
            set unknown_outputs [dict get $result unknown]
        }
    }
    puts "failures = $failures"
    puts "unknown_outputs = $unknown_outputs"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch bist::main message]} {
        puts stderr "bist: $message"
        exit 1
    }
}
