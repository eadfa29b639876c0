source [file join [file dirname [info script]] sequence.tcl]

namespace eval column {}

proc column::main {folder sequence_file vdd} {
    set table [waves::read [file join $folder column.dat]]
    set rows [waves::sequence $sequence_file]
    list bit_errors [sequence::bit_errors $table $rows $vdd {v(q)}] reads [llength [lsearch -all -index 0 -exact $rows R]]
}

if {[info exists argv0] && [file tail $argv0] eq "column.tcl"} {
    if {[catch {
        set figures [column::main $::env(SIGNOFF_DIR) [file join [file dirname [info script]] column_sequence.txt] $::env(SIGNOFF_VDD)]
    } message]} {
        puts stderr "column: $message"
        exit 1
    }
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}
