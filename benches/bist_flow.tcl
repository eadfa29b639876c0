namespace eval flow_bench {
    variable corners {slow fast}
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc flow_bench::read_report {path} {
    if {![file exists $path]} {
        error "no report $path"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

# The router writes one entry a violation, each opened by its type; a clean
# route leaves the report empty.
proc flow_bench::violations {path} {
    set text [flow_bench::read_report $path]
    set count [regexp -all -line {^\s*violation type:} $text]
    if {$count == 0 && [string trim $text] ne ""} {
        error "$path is neither empty nor a list of violations"
    }
    return $count
}

# Worst setup and hold slack in ns over the corners, from lines
# "corner NAME" each followed by "worst slack max N" and "worst slack min N".
proc flow_bench::slacks {path corners} {
    set text [flow_bench::read_report $path]
    set found [dict create]
    set corner ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^corner (\S+)$} $line -> name]} {
            if {[dict exists $found $name]} {
                error "$path names corner $name twice"
            }
            set corner $name
            dict set found $corner {}
        } elseif {[regexp {^worst slack (max|min) (\S+)$} $line -> kind value]} {
            if {$corner eq ""} {
                error "$path gives a slack before any corner"
            }
            # a plain decimal, never inf or nan
            if {![regexp {^-?[0-9]+(\.[0-9]+)?$} $value]} {
                error "$path: slack '$value' at $corner is not a number"
            }
            if {[dict exists $found $corner $kind]} {
                error "$path gives the $kind slack at $corner twice"
            }
            dict set found $corner $kind $value
        } else {
            error "$path: unexpected line '$line'"
        }
    }
    set setup {}
    set hold {}
    foreach corner $corners {
        foreach kind {max min} {
            if {![dict exists $found $corner $kind]} {
                error "$path has no $kind slack at corner $corner"
            }
        }
        lappend setup [dict get $found $corner max]
        lappend hold [dict get $found $corner min]
    }
    return [list setup_slack_ns [tcl::mathfunc::min {*}$setup] hold_slack_ns [tcl::mathfunc::min {*}$hold]]
}

proc flow_bench::measure {reports} {
    variable corners
    set figures [dict create violations [flow_bench::violations [file join $reports 5_route_drc.rpt]]]
    return [dict merge $figures [flow_bench::slacks [file join $reports 6_corners.rpt] $corners]]
}

proc flow_bench::main {} {
    variable root
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set work [file join $::env(SIGNOFF_DIR) flow]
    file delete -force $work
    exec [info nameofexecutable] [file join $root flow run.tcl] $work 2>@ stderr
    set figures [flow_bench::measure [file join $work reports sky130hd bist base]]
    puts [format "violations = %d" [dict get $figures violations]]
    puts [format "setup_slack_ns = %.3f" [dict get $figures setup_slack_ns]]
    puts [format "hold_slack_ns = %.3f" [dict get $figures hold_slack_ns]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch flow_bench::main message]} {
        puts stderr "bist_flow: $message"
        exit 1
    }
}
