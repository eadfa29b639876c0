# One interactive ngspice that holds a circuit across many runs, since
# setting up its kit devices costs far more than a run of a command bench.

namespace eval session {
    variable channel ""
    variable markers 0
}

# The simulator settings are those that signoff gives its own decks.
proc session::start {folder name deck} {
    variable channel
    set fh [open [file join $folder .spiceinit] w]
    puts $fh "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
    close $fh
    set fh [open [file join $folder $name.sp] w]
    puts -nonewline $fh $deck
    close $fh
    set here [pwd]
    cd $folder
    try {
        set channel [open [list | ngspice -p $name.sp 2>@1] r+]
    } finally {
        cd $here
    }
    fconfigure $channel -buffering line
    session::command "set wr_singlescale\nset wr_vecnames"
}

# Sends lines to ngspice and returns its output up to a marker, failing on
# any sign of an error.
proc session::command {text} {
    variable channel
    variable markers
    if {$channel eq ""} {
        error "no ngspice session is open"
    }
    set marker "@@done[incr markers]"
    puts $channel $text
    puts $channel "echo $marker"
    set output {}
    while {1} {
        if {[gets $channel line] < 0} {
            error "ngspice ended early:\n[join [lrange $output end-20 end] \n]"
        }
        if {$line eq $marker} {
            break
        }
        lappend output $line
    }
    foreach line $output {
        if {[regexp -nocase {error|abort|too small|singular|no such|not found|unknown|cannot} $line]} {
            error "ngspice: $line"
        }
    }
    return $output
}

proc session::stop {} {
    variable channel
    if {$channel ne ""} {
        catch {puts $channel quit}
        catch {close $channel}
        set channel ""
    }
}
