source [file join [file dirname [file normalize [info script]]] waves.tcl]
source [file join [file dirname [file normalize [info script]]] nets.tcl]

namespace eval energy {
    variable expected {1 0}   ;# data of the reads, in bench order
    variable paths {self ref}
    variable writes 17        ;# cycles that set the start state, ahead of the measured reads
    variable read_time 2e-9   ;# the read window, from CLK's rise
    # Instance and subcircuit of each path in the deck
    variable instances {self {xself column} ref {xref column_ref}}
    # Blocks in the column that draw from the path's supply, by subcircuit
    variable blocks {precharge precharge amplifier sense_amp and and3 latch dout_latch}
    # The blocks count channel currents only; the charge of the n-wells and
    # gates on the supply, which the two reads mostly return, and leakage make
    # the rest, which stays within this share of the path's total.
    variable block_tolerance 0.02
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

# Each read's rise, the end of its read window, CLK's fall and the next rise.
# CLK must fall once in each read, after the read window.
proc energy::phases {time clock vdd windows} {
    variable read_time
    set falls [waves::crossings $time $clock [expr {$vdd / 2.0}] fall]
    set phases {}
    foreach window $windows {
        lassign $window from to
        set inside {}
        foreach fall $falls {
            if {$fall > $from && $fall < $to} {
                lappend inside $fall
            }
        }
        if {[llength $inside] != 1} {
            error "CLK falls [llength $inside] times in the read from $from s"
        }
        set fall [lindex $inside 0]
        set read_end [expr {$from + $read_time}]
        if {$fall <= $read_end} {
            error "CLK falls at $fall s, within the read window that starts at $from s"
        }
        lappend phases [list $from $read_end $fall $to]
    }
    return $phases
}

# Charge in C that a current drawn from a source (negative while it delivers)
# carries over [from, to].
proc energy::charge {time current from to} {
    expr {-[waves::mean $time $current $from $to] * ($to - $from)}
}

# Returns a dict of the figures, energies in fJ and voltages in V.
proc energy::measure {table vdd {writes 0}} {
    variable expected
    variable paths
    if {![string is double -strict $vdd] || !($vdd > 0 && $vdd < 10)} {
        error "supply '$vdd' is no voltage"
    }
    set time [waves::finite $table time]
    set windows [energy::windows $time [waves::finite $table v(clk)] $vdd $writes]
    set from [lindex $windows 0 0]
    set to [lindex $windows end 1]

    # SUPPLY ENERGY
    # ngspice gives the current into the source's + terminal, which is
    # negative while the source delivers.
    set figures [dict create]
    foreach path $paths {
        set current [waves::finite $table i(v$path)]
        dict set figures energy_${path}_fj [expr {$vdd * [energy::charge $time $current $from $to] * 1e15}]
    }
    if {!([dict get $figures energy_ref_fj] > 0)} {
        error "the reference path drew no energy"
    }
    dict set figures saving_pct [expr {100.0 * (1.0 - [dict get $figures energy_self_fj] / [dict get $figures energy_ref_fj])}]

    # ENERGY BY WINDOW
    # The read, the rest of the high phase and the precharge, each summed
    # over the reads; together they make the total.
    set phases [energy::phases $time [waves::finite $table v(clk)] $vdd $windows]
    foreach path $paths {
        set current [waves::finite $table i(v$path)]
        foreach window {read high precharge} {
            set charge 0.0
            foreach phase $phases {
                set index [lsearch {read high precharge} $window]
                set charge [expr {$charge + [energy::charge $time $current [lindex $phase $index] [lindex $phase $index+1]]}]
            }
            dict set figures energy_${path}_${window}_fj [expr {$vdd * $charge * 1e15}]
        }
    }

    # LOWEST READ BITLINE
    foreach path $paths {
        set low 1e99
        foreach line {rbl rblb} {
            set values [waves::finite $table v(${line}_$path)]
            set low [expr {min($low, [lindex [waves::extremes $time $values $from $to] 0])}]
        }
        dict set figures low_rbl_${path}_v $low
    }
    dict set figures low_rbl_v [dict get $figures low_rbl_self_v]

    # READ DATA
    # Q is judged where the next cycle starts, within 10% of its rail.
    set errors 0
    foreach path $paths {
        set q [waves::finite $table v(q_$path)]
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

# ENERGY BY BLOCK
# The schematic's devices whose drain or source is the path's supply, from
# the cells of a run: a dict of path to a list of {block vector type
# terminal}, vector being the device's ngspice name without its [parameter].
proc energy::supplied_devices {text} {
    variable instances
    variable blocks
    # the first definition of each subcircuit, as ngspice keeps it
    regsub -all {\n\+} $text " " text
    set subcircuits [dict create]
    set name ""
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt"} {
            set name [lindex $words 1]
            set body [list [lrange $words 2 end]]
        } elseif {[lindex $words 0] eq ".ends"} {
            if {$name ne "" && ![dict exists $subcircuits $name]} {
                dict set subcircuits $name $body
            }
            set name ""
        } elseif {$name ne "" && [string match x* [lindex $words 0]]} {
            lappend body [lmap word $words {expr {[string match *=* $word] ? [break] : $word}}]
        }
    }
    set found [dict create]
    dict for {path instance} $instances {
        lassign $instance top column
        if {![dict exists $subcircuits $column]} {
            error "the cells hold no subcircuit $column"
        }
        set body [dict get $subcircuits $column]
        set supply [lsearch -inline -exact [lindex $body 0] vdd]
        if {$supply eq ""} {
            error "$column has no port VDD"
        }
        set devices {}
        foreach {block cell} $blocks {
            set placed [lsearch -all -inline -index end -exact [lrange $body 1 end] $cell]
            if {[llength $placed] != 1} {
                error "$column holds [llength $placed] instances of $cell"
            }
            set placed [lindex $placed 0]
            if {![dict exists $subcircuits $cell]} {
                error "the cells hold no subcircuit $cell"
            }
            set cell_body [dict get $subcircuits $cell]
            set ports [lindex $cell_body 0]
            set nets [lrange $placed 1 end-1]
            if {[llength $ports] != [llength $nets]} {
                error "[lindex $placed 0] joins [llength $nets] nets to the [llength $ports] ports of $cell"
            }
            set on_supply [lmap port $ports net $nets {expr {$net eq $supply ? $port : [continue]}}]
            set count 0
            foreach device [lrange $cell_body 1 end] {
                lassign $device name drain gate source bulk model
                if {![regexp {^sky130_fd_pr__([np])fet_} $model -> type] || [llength $device] != 6} {
                    error "$cell holds '[join $device]', which the block figures do not reach"
                }
                set terminals [lmap terminal {d s} node [list $drain $source] {expr {$node in $on_supply ? $terminal : [continue]}}]
                if {[llength $terminals] == 1} {
                    lappend devices [list $block "@m.$top.[lindex $placed 0].$name.m$model" $type [lindex $terminals 0]]
                    incr count
                }
            }
            if {$count == 0} {
                error "no device of $cell draws from the supply of $column"
            }
        }
        dict set found $path $devices
    }
    return $found
}

# Current that a device draws from the supply through its terminal on it.
# ngspice gives a channel current [id] that keeps its sign when the device
# conducts the other way, so the direction comes from the sign of [vds],
# which is in the NMOS sense for both types.
proc energy::drawn {table vector type terminal} {
    set current [waves::finite $table $vector\[id\]]
    set vds [waves::finite $table $vector\[vds\]]
    # Forward, the current enters an NMOS at its drain and a PMOS at its source.
    set sign [expr {($type eq "n") == ($terminal eq "d") ? 1 : -1}]
    lmap value $current voltage $vds {expr {$voltage < 0 ? -$sign * $value : $sign * $value}}
}

# Energy in fJ that each block of each path draws over the measured reads,
# and the rest of the path's total, which must stay within the tolerance.
proc energy::block_figures {table devices vdd from to totals} {
    variable blocks
    variable block_tolerance
    set time [waves::finite $table time]
    set figures [dict create]
    set failures {}
    dict for {path list} $devices {
        set sum 0.0
        foreach {block cell} $blocks {
            set charge 0.0
            foreach device $list {
                lassign $device owner vector type terminal
                if {$owner eq $block} {
                    set drawn [energy::drawn $table $vector $type $terminal]
                    set charge [expr {$charge + [waves::mean $time $drawn $from $to] * ($to - $from)}]
                }
            }
            set energy [expr {$vdd * $charge * 1e15}]
            dict set figures block_${path}_${block}_fj $energy
            set sum [expr {$sum + $energy}]
        }
        set total [dict get $totals energy_${path}_fj]
        set rest [expr {$total - $sum}]
        dict set figures block_${path}_rest_fj $rest
        if {!(abs($rest) <= $block_tolerance * abs($total))} {
            lappend failures [format "the blocks of the %s path sum to %.1f fJ against its %.1f fJ, outside %g%%" \
                $path $sum $total [expr {100 * $block_tolerance}]]
        }
    }
    dict set figures failures $failures
    return $figures
}

# Prints the figures. A wrong read leaves the saving out and fails the run,
# since the energy of a broken read proves nothing.
proc energy::main {} {
    variable writes
    foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set folder $::env(SIGNOFF_DIR)
    set vdd $::env(SIGNOFF_VDD)
    set table [waves::read [file join $folder energy.dat]]
    set figures [energy::measure $table $vdd $writes]

    # The blocks need the schematic's device names.
    set form [nets::deck_form [file join $folder cells.spice]]
    if {$form eq "schematic"} {
        set devices [energy::supplied_devices [waves::text [file join $folder cells.spice]]]
        set currents [waves::read [file join $folder blocks.dat] @m.*]
        set time [waves::finite $table time]
        set windows [energy::windows $time [waves::finite $table v(clk)] $vdd $writes]
        set blocks [energy::block_figures $currents $devices $vdd [lindex $windows 0 0] [lindex $windows end 1] $figures]
    }

    set errors [dict get $figures read_errors]
    if {$errors == 0} {
        puts [format "saving_pct = %.2f" [dict get $figures saving_pct]]
    }
    foreach path {self ref} {
        foreach name [list energy_${path}_fj energy_${path}_read_fj energy_${path}_high_fj energy_${path}_precharge_fj] {
            puts [format "$name = %.1f" [dict get $figures $name]]
        }
    }
    foreach name {low_rbl_v low_rbl_self_v low_rbl_ref_v} {
        puts [format "$name = %.3f" [dict get $figures $name]]
    }
    puts "read_errors = $errors"
    set failures {}
    if {$form eq "schematic"} {
        foreach path {self ref} {
            foreach block {precharge amplifier and latch rest} {
                set name block_${path}_${block}_fj
                set text [format %.1f [dict get $blocks $name]]
                # no minus sign on a rest that rounds to zero
                puts "$name = [expr {$text eq "-0.0" ? "0.0" : $text}]"
            }
        }
        set failures [dict get $blocks failures]
    } else {
        puts "note: no block figures, since the extracted column's devices do not carry the schematic's names (run with --schematic)"
    }
    if {$errors > 0} {
        lappend failures "$errors reads gave the wrong Q, so no saving is given"
    }
    if {[llength $failures] > 0} {
        error [join $failures "; "]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch energy::main message]} {
        puts stderr "energy: $message"
        exit 1
    }
}
