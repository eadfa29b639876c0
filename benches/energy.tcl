source [file join [file dirname [file normalize [info script]]] waves.tcl]

namespace eval energy {
    variable expected {1 0}   ;# data of the reads, in bench order
    variable paths {self ref}
    variable writes 17        ;# cycles that set the start state, ahead of the measured reads
}

# Every vector that the measurement reads must hold finite numbers, since
# waves::read lets nan and inf through.
proc energy::vector {table name} {
    set values [waves::column $table $name]
    foreach value $values {
        if {!($value > -1e30 && $value < 1e30)} {
            error "$name holds $value"
        }
    }
    return $values
}

# READ WINDOWS
# Each read runs from its CLK rise to the next, so n reads need n + 1 rises.
# Windows of the reads, from each read's rise to the next rise; the write
# cycles ahead of them are left out.
proc energy::windows {time clock vdd writes} {
    variable expected
    set rises [waves::crossings $time $clock [expr {$vdd / 2.0}] rise]
    set wanted [expr {$writes + [llength $expected] + 1}]
    if {[llength $rises] != $wanted} {
        error "CLK rises [llength $rises] times where the bench has $wanted rises"
    }
    set rises [lrange $rises $writes end]
    set windows {}
    foreach from [lrange $rises 0 end-1] to [lrange $rises 1 end] {
        lappend windows [list $from $to]
    }
    return $windows
}

# Returns a dict of the figures, energies in fJ and voltages in V.
proc energy::measure {table vdd {writes 0}} {
    variable expected
    variable paths
    if {![string is double -strict $vdd] || !($vdd > 0 && $vdd < 10)} {
        error "supply '$vdd' is no voltage"
    }
    set time [energy::vector $table time]
    set windows [energy::windows $time [energy::vector $table v(clk)] $vdd $writes]
    set from [lindex $windows 0 0]
    set to [lindex $windows end 1]

    # SUPPLY ENERGY
    # ngspice gives the current into the source's + terminal, which is
    # negative while the source delivers.
    set figures [dict create]
    foreach path $paths {
        set current [energy::vector $table i(v$path)]
        set charge [expr {-[waves::mean $time $current $from $to] * ($to - $from)}]
        dict set figures energy_${path}_fj [expr {$vdd * $charge * 1e15}]
    }
    if {!([dict get $figures energy_ref_fj] > 0)} {
        error "the reference path drew no energy"
    }
    dict set figures saving_pct [expr {100.0 * (1.0 - [dict get $figures energy_self_fj] / [dict get $figures energy_ref_fj])}]

    # LOWEST READ BITLINE
    foreach path $paths {
        set low 1e99
        foreach line {rbl rblb} {
            set values [energy::vector $table v(${line}_$path)]
            set low [expr {min($low, [lindex [waves::extremes $time $values $from $to] 0])}]
        }
        dict set figures low_rbl_${path}_v $low
    }

    # READ DATA
    # Q is judged where the next cycle starts, within 10% of its rail.
    set errors 0
    foreach path $paths {
        set q [energy::vector $table v(q_$path)]
        foreach window $windows bit $expected {
            set value [waves::value_at $time $q [lindex $window 1]]
            if {$bit ? $value < 0.9 * $vdd : $value > 0.1 * $vdd} {
                incr errors
            }
        }
    }
    dict set figures read_errors $errors
    return $figures
}

# Prints the figures. A wrong read leaves the saving out and fails the run,
# since the energy of a broken read proves nothing.
proc energy::main {} {
    foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set table [waves::read [file join $::env(SIGNOFF_DIR) energy.dat]]
    set figures [energy::measure $table $::env(SIGNOFF_VDD) $energy::writes]
    set errors [dict get $figures read_errors]
    if {$errors == 0} {
        puts [format "saving_pct = %.2f" [dict get $figures saving_pct]]
    }
    puts [format "energy_self_fj = %.1f" [dict get $figures energy_self_fj]]
    puts [format "energy_ref_fj = %.1f" [dict get $figures energy_ref_fj]]
    puts [format "low_rbl_self_v = %.3f" [dict get $figures low_rbl_self_v]]
    puts [format "low_rbl_ref_v = %.3f" [dict get $figures low_rbl_ref_v]]
    puts "read_errors = $errors"
    if {$errors > 0} {
        error "$errors reads gave the wrong Q, so no saving is given"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch energy::main message]} {
        puts stderr "energy: $message"
        exit 1
    }
}
