#!/usr/bin/env tclsh
# Spread of the amplifier's offset over a mismatch run of the offset bench.
# Usage: tclsh benches/offset_spread.tcl RUN
#
# RUN is the folder of `signoff sim signoff/sram9t.toml offset --out RUN`.
# A command bench runs once a sample and sees no other sample, so this reads
# the offset that each sample printed (RUN/spec/offset/CORNER_sample_N/
# command.log) and prints, for each corner, the mean, the sigma, the largest
# distance of a sample from the mean in sigmas, which a single population
# keeps near 2.5 for 50 samples, and the samples beyond 3 sigma. The count
# and sigma must agree with the sigma rows that signoff wrote in
# RUN/spec/values.csv.

source [file join [file dirname [file normalize [info script]]] waves.tcl]

namespace eval spread {
    variable least 3   ;# samples a sigma needs to mean anything
}

# A dict of corner to a dict of sample number to offset in mV.
proc spread::samples {run} {
    set folder [file join $run spec offset]
    if {![file isdirectory $folder]} {
        error "no offset runs in $folder"
    }
    set found [dict create]
    foreach sample [glob -nocomplain -types d -directory $folder *_sample_*] {
        if {![regexp {^([a-z]+)_sample_([0-9]+)$} [file tail $sample] -> corner number]} {
            error "cannot read the sample folder [file tail $sample]"
        }
        set log [file join $sample command.log]
        set lines [regexp -all -inline -line {^offset_mv\s*=.*$} [waves::text $log]]
        if {[llength $lines] != 1} {
            error "$log holds [llength $lines] lines of offset_mv"
        }
        set value [string trim [lindex [split [lindex $lines 0] =] 1]]
        if {![string is double -strict $value] || !($value > -1e6 && $value < 1e6)} {
            error "$log: offset_mv '$value' is not a number"
        }
        dict set found $corner [scan $number %d] $value
    }
    if {[dict size $found] == 0} {
        error "no mismatch samples in $folder"
    }
    return $found
}

# The sigma rows of values.csv: a dict of corner to {count sigma}.
proc spread::rows {run} {
    set path [file join $run spec values.csv]
    set lines [split [string trim [waves::text $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: no header row,where,value,unit,netlist"
    }
    set rows [dict create]
    foreach line [lrange $lines 1 end] {
        if {![regexp {^([^,"]*),"([^"]*)",([^,]*),([^,]*),([^,]*)$} $line -> row where value unit netlist]} {
            error "$path: cannot read '$line'"
        }
        if {[regexp {^([a-z]+), sigma of ([0-9]+) samples$} $where -> corner count]} {
            if {![string is double -strict $value]} {
                error "$path: sigma '$value' of $row is not a number"
            }
            dict set rows $corner [list $count $value]
        }
    }
    return $rows
}

# Mean, sigma (about the mean, n - 1, as signoff gives it), the sample
# farthest from the mean, its distance in sigmas, and the samples beyond 3
# sigma, in sample order.
proc spread::figures {samples} {
    variable least
    set count [dict size $samples]
    if {$count < $least} {
        error "$count samples are too few for a sigma"
    }
    set values [dict values $samples]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / ($count - 1))}]
    if {!($sigma > 0)} {
        error "every sample gives $mean mV, so there is no sigma"
    }
    set largest -1
    set farthest ""
    set beyond {}
    foreach number [lsort -integer [dict keys $samples]] {
        set distance [expr {abs([dict get $samples $number] - $mean) / $sigma}]
        if {$distance > $largest} {
            set largest $distance
            set farthest $number
        }
        if {$distance > 3} {
            lappend beyond $number
        }
    }
    dict create samples $count mean_mv $mean sigma_mv $sigma largest_sigmas $largest farthest $farthest beyond $beyond
}

proc spread::main {run} {
    set offsets [spread::samples $run]
    set rows [spread::rows $run]
    foreach corner [lsort [dict keys $offsets]] {
        set figures [spread::figures [dict get $offsets $corner]]
        if {![dict exists $rows $corner]} {
            error "values.csv holds no sigma row at $corner"
        }
        lassign [dict get $rows $corner] count sigma
        if {$count != [dict get $figures samples]} {
            error "values.csv counts $count samples at $corner where the run holds [dict get $figures samples]"
        }
        if {abs($sigma - [dict get $figures sigma_mv]) > 1e-6 * abs($sigma)} {
            error "values.csv gives a sigma of $sigma mV at $corner where the samples give [dict get $figures sigma_mv]"
        }
        dict with figures {
            puts "${corner}_samples = $samples"
            puts [format "${corner}_mean_mv = %.3f" $mean_mv]
            puts [format "${corner}_sigma_mv = %.3f" $sigma_mv]
            puts [format "${corner}_largest_sigmas = %.3f" $largest_sigmas]
            puts "${corner}_farthest_sample = $farthest"
            puts "${corner}_beyond_3sigma = [expr {[llength $beyond] ? [join $beyond ,] : "none"}]"
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh benches/offset_spread.tcl RUN"
        exit 2
    }
    if {[catch {spread::main [lindex $argv 0]} message]} {
        puts stderr "offset_spread: $message"
        exit 1
    }
}
