# Summary of the crossings run outside CI: every figure that each bench
# printed, and every row that signoff judged, from the logs in one folder.

namespace eval crossings {}

proc crossings::figures {text} {
    set found {}
    foreach line [split $text \n] {
        if {[string match "row *" $line]} {
            continue
        }
        if {[regexp {^(\w+) ([^:]+): (.+=.+)$} $line -> bench where pairs]} {
            foreach pair [split $pairs ,] {
                # a value, or over mismatch its range and sigma: 1.2..3.4(sigma 0.5)
                if {![regexp {^\s*(\w+)=([-+0-9.eE]+(\.\.[-+0-9.eE]+\(sigma [-+0-9.eE]+\))?)\s*$} $pair -> name value]} {
                    error "unreadable figure '$pair' in: $line"
                }
                lappend found [list $bench $where $name $value]
            }
        }
    }
    return $found
}

proc crossings::rows {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^row (\w+), ([^:]+): (.+)$} $line -> name status rest]} {
            lappend found [list $name $status $rest]
        }
    }
    return $found
}

proc crossings::main {folder} {
    set logs [lsort [glob -nocomplain -directory $folder *.log]]
    if {![llength $logs]} {
        error "no crossing logs in $folder"
    }
    puts "| Crossing | Bench | Where | Figure | Value |"
    puts "|---|---|---|---|---|"
    set judged {}
    foreach log $logs {
        set fh [open $log]
        set text [read $fh]
        close $fh
        set crossing [file rootname [file tail $log]]
        set figures [crossings::figures $text]
        if {![llength $figures]} {
            error "$log holds no figure: the run failed or was cut short"
        }
        foreach figure $figures {
            lassign $figure bench where name value
            puts "| $crossing | $bench | $where | $name | $value |"
        }
        foreach row [crossings::rows $text] {
            lappend judged [list $crossing {*}$row]
        }
    }
    puts ""
    puts "| Crossing | Row | Verdict | Figure |"
    puts "|---|---|---|---|"
    foreach row $judged {
        lassign $row crossing name status rest
        puts "| $crossing | $name | $status | $rest |"
    }
}

if {[info exists argv0] && [file tail $argv0] eq "crossings.tcl"} {
    if {[catch {crossings::main [lindex $argv 0]} message]} {
        puts stderr "crossings: $message"
        exit 1
    }
}
