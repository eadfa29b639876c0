# Inside OpenROAD, as the flow's last hook: worst slack at each corner,
# with the derate that the step read again from the committed SDC
if {[namespace exists ::ord]} {
    set fh [open [file join $::env(REPORTS_DIR) 6_corners.rpt] w]
    foreach corner $::env(CORNERS) {
        set scene [sta::find_scene $corner]
        puts $fh "corner $corner"
        foreach kind {max min} {
            puts $fh [format "worst slack %s %.3f" $kind [sta::time_sta_ui [sta::worst_slack_scene $scene $kind]]]
        }
    }
    close $fh
    return
}

# tclsh flow/run.tcl ?WORK?, by default into build/flow
set root [file dirname [file dirname [file normalize [info script]]]]
set work [file normalize [expr {$argc > 0 ? [lindex $argv 0] : [file join $root build flow]}]]
if {![info exists env(FLOW_HOME)]} {
    puts stderr "run: FLOW_HOME is not set"
    exit 1
}
file mkdir $work
set log [file join $work flow.log]
if {[catch {
    exec make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work finish >& $log
}]} {
    puts stderr "run: the flow failed, see $log"
    exit 1
}
puts $work
