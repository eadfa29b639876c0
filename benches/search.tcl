namespace eval search {}

# Smallest value in [low, high] at which the command prefix passes, after a
# fixed number of halvings. The prefix must fail at low and pass at high.
proc search::bisect {passes low high steps} {
    if {$low >= $high} {
        error "empty bracket from $low to $high"
    }
    if {[search::verdict $passes $low]} {
        error "passes at the low end $low, so the bracket holds no threshold"
    }
    if {![search::verdict $passes $high]} {
        error "fails at the high end $high, so the bracket holds no threshold"
    }
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[search::verdict $passes $middle]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return $high
}

proc search::verdict {passes value} {
    set result [{*}$passes $value]
    if {![string is boolean -strict $result]} {
        error "'$result' from the pass test at $value is not a verdict"
    }
    return [string is true $result]
}
