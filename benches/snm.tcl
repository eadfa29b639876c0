source [file join [file dirname [file normalize [info script]]] waves.tcl]

# The stable points sit on the rails only to within the cell's leakage, so a
# separation within touch of zero counts as a crossing.
namespace eval snm {
    variable coverage 1e-3   ;# V, allowed gap between a sweep and the rails
    variable touch 1e-4      ;# V
}

# CURVE FILES
# Each curve is a pair of lists {q qb} in the order of its sweep.
proc snm::load {folder vdd} {
    variable coverage
    set curves {}
    foreach {name forced} {snm_q.dat q snm_qb.dat qb} {
        set path [file join $folder $name]
        set table [waves::read $path]
        set q [waves::column $table v(xcell.q)]
        set qb [waves::column $table v(xcell.qb)]
        foreach node {q qb} {
            foreach value [set $node] {
                if {!($value > -0.1 && $value < $vdd + 0.1)} {
                    error "$path: v(xcell.$node) reaches $value V, outside the supply"
                }
            }
        }

        set swept [set $forced]
        set previous -1e99
        foreach value $swept {
            if {$value < $previous} {
                error "$path: v(xcell.$forced) does not rise along the sweep"
            }
            set previous $value
        }
        if {[lindex $swept 0] > $coverage || [lindex $swept end] < $vdd - $coverage} {
            error "$path: v(xcell.$forced) runs from [lindex $swept 0] to [lindex $swept end], short of 0 to $vdd V"
        }
        lappend curves [list $q $qb]
    }
    return $curves
}

# ROTATED COORDINATES
# Returns {offsets positions}: along the curve, the offset c = qb - q of the
# 45 degree line through each point, ascending, and q at that point.
proc snm::rotate {curve} {
    lassign $curve qs qbs
    set offsets {}
    set positions {}
    foreach q $qs qb $qbs {
        set offset [expr {double($qb) - $q}]
        if {[llength $offsets] && $offset == [lindex $offsets end] && $q == [lindex $positions end]} {
            continue
        }
        lappend offsets $offset
        lappend positions [expr {double($q)}]
    }
    if {[llength $offsets] < 2} {
        error "a transfer curve needs at least two distinct points"
    }
    if {[lindex $offsets 0] > [lindex $offsets end]} {
        set offsets [lreverse $offsets]
        set positions [lreverse $positions]
    }
    foreach low [lrange $offsets 0 end-1] high [lrange $offsets 1 end] {
        if {$high <= $low} {
            error "transfer curve is not monotonic, so it is no inverter's"
        }
    }
    return [list $offsets $positions]
}

# q where the line qb = q + offset meets a rotated curve
proc snm::meet {rotated offset} {
    lassign $rotated offsets positions
    set index [lsearch -sorted -real -bisect $offsets $offset]
    if {$index >= [llength $offsets] - 1} {
        return [lindex $positions end]
    }
    set low [lindex $offsets $index]
    set high [lindex $offsets $index+1]
    set from [lindex $positions $index]
    set to [lindex $positions $index+1]
    return [expr {$from + ($to - $from) * ($offset - $low) / ($high - $low)}]
}

# Separation q(second) - q(first) along each 45 degree line that both curves
# meet, as a list of {offset separation}. Between the points of the two curves
# it is linear, so these lines give it exactly.
proc snm::separations {first second} {
    set a [snm::rotate $first]
    set b [snm::rotate $second]
    set low [expr {max([lindex $a 0 0], [lindex $b 0 0])}]
    set high [expr {min([lindex $a 0 end], [lindex $b 0 end])}]
    if {$low > $high} {
        error "the two transfer curves share no 45 degree line"
    }

    set offsets [list $low $high]
    foreach offset [concat [lindex $a 0] [lindex $b 0]] {
        if {$offset > $low && $offset < $high} {
            lappend offsets $offset
        }
    }
    set result {}
    foreach offset [lsort -real -unique $offsets] {
        lappend result [list $offset [expr {[snm::meet $b $offset] - [snm::meet $a $offset]}]]
    }
    return $result
}

# SQUARE IN THE SMALLER LOBE
# Side in V. A lobe lies between consecutive crossings of the separation, and
# its largest square has the lobe's largest separation as its side.
proc snm::hold_margin {first second} {
    variable touch
    set runs {}
    foreach point [snm::separations $first $second] {
        set separation [lindex $point 1]
        set sign [expr {abs($separation) <= $touch ? 0 : ($separation > 0 ? 1 : -1)}]
        if {[llength $runs] && [lindex $runs end 0] == $sign} {
            lset runs end 1 [expr {max([lindex $runs end 1], abs($separation))}]
        } else {
            lappend runs [list $sign [expr {abs($separation)}]]
        }
    }

    set crossings 0
    set previous ""
    foreach run $runs {
        if {[lindex $run 0] == 0 || ($previous ne "" && [lindex $previous 0] != 0)} {
            incr crossings
        }
        set previous $run
    }
    if {$crossings < 3} {
        return 0.0
    }

    set side 1e99
    foreach run [lrange $runs 1 end-1] {
        if {[lindex $run 0] != 0} {
            set side [expr {min($side, [lindex $run 1])}]
        }
    }
    return $side
}

proc snm::main {} {
    foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    if {![string is double -strict $::env(SIGNOFF_VDD)]} {
        error "SIGNOFF_VDD '$::env(SIGNOFF_VDD)' is not a number"
    }
    set curves [snm::load $::env(SIGNOFF_DIR) $::env(SIGNOFF_VDD)]
    set side [snm::hold_margin {*}$curves]
    puts [format "hold_mv = %.1f" [expr {$side * 1000.0}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch snm::main message]} {
        puts stderr "snm: $message"
        exit 1
    }
}
