# Inner nets of the column as a command bench's own deck must name them:
# through the schematic's hierarchy, or in the flat extracted column, whose
# nets are named x1_n for the schematic's x1/n.

namespace eval nets {}

# "extracted" where the netlist that signoff hands a command holds the drawn
# column, flat; "schematic" where it leaves the column to the bench.
proc nets::form {netlist} {
    set fh [open $netlist]
    set text [read $fh]
    close $fh
    set start [regexp -nocase -line -indices {^\.subckt\s+column\s.*$} $text found]
    if {!$start} {
        return schematic
    }
    set rest [string range $text [lindex $found 1] end]
    if {![regexp -nocase -line -indices {^\.ends} $rest end]} {
        error "the column's subcircuit in $netlist has no .ends"
    }
    set body [string range $rest 0 [lindex $end 0]]
    if {[regexp -nocase -line {^x\S+(\s+\S+)*\s+(bitcell|sense_amp|and3|dout_latch|precharge|write_driver)\s*$} $body]} {
        error "the column in $netlist is hierarchical, not an extraction"
    }
    return extracted
}

# The column's form in the cells that signoff hands a plain deck (cells.spice
# of a run): "schematic" where the column is made of leaf block instances,
# "extracted" where it is flat.
proc nets::deck_form {netlist} {
    set fh [open $netlist]
    set text [read $fh]
    close $fh
    if {![regexp -nocase -line {^\.subckt\s+column\s} $text]} {
        error "$netlist holds no column subcircuit"
    }
    if {[catch {nets::form $netlist} form]} {
        if {[string match "*is hierarchical*" $form]} {
            return schematic
        }
        error $form
    }
    return $form
}

# Node name of an inner net given by its schematic path, such as
# xcolumn0.xcell3.q.
proc nets::inner {form path} {
    set parts [split $path .]
    if {[llength $parts] < 2 || "" in $parts} {
        error "'$path' is not an instance path with a net"
    }
    switch -- $form {
        schematic {
            return $path
        }
        extracted {
            return "[lindex $parts 0].[join [lrange $parts 1 end] _]"
        }
    }
    error "unknown netlist form $form"
}

# Files a deck includes for the column: the schematic column, or only the
# wires that lie outside the drawn one.
proc nets::includes {form root} {
    set lines [list ".include [file join $root netlist wires.spice]"]
    switch -- $form {
        schematic {
            lappend lines ".include [file join $root netlist column.spice]"
        }
        extracted {}
        default {
            error "unknown netlist form $form"
        }
    }
    return $lines
}
