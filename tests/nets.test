source [file join $::root benches nets.tcl]

set leaves ".subckt bitcell WR RD WBL WBLB RBL RBLB VDD VSS\nXMRF FOOT RD VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15\n.ends\n"
set flat ".subckt column WR0 RBL VDD VSS\nX0 xcell0_q xcell0_qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25\nC1 RBL VSS 3.2f\n.ends\n"
set nested ".subckt column WR0 RBL VDD VSS\nXcell0 WR0 RD0 WBL WBLB RBL RBLB VDD VSS bitcell\n.ends\n"

# FORM
test form-schematic "leaves alone leave the column to the bench" -body {
    nets::form [makeFile $leaves leaves.spice]
} -result schematic

test form-extracted "a flat column is the extraction" -body {
    nets::form [makeFile $leaves$flat flat.spice]
} -result extracted

test form-nested "a column of leaf instances is refused" -body {
    nets::form [makeFile $leaves$nested nested.spice]
} -returnCodes error -match glob -result "*hierarchical*"

test form-no-ends "a column without .ends is refused" -body {
    nets::form [makeFile ".subckt column WR0 RBL VDD VSS\nC1 RBL VSS 3f\n" open.spice]
} -returnCodes error -match glob -result "*no .ends*"

test form-missing "a missing netlist fails" -body {
    nets::form /nonexistent/cells.spice
} -returnCodes error -match glob -result "*no such file*"

# INNER NETS
test inner-both "a storage node in either form" -body {
    list [nets::inner schematic xcolumn0.xcell3.q] [nets::inner extracted xcolumn0.xcell3.q]
} -result {xcolumn0.xcell3.q xcolumn0.xcell3_q}

test inner-column-net "a net of the column itself keeps its name" -body {
    nets::inner extracted xcolumn1.tail
} -result xcolumn1.tail

test inner-garbled "a path without a net is refused" -body {
    nets::inner extracted xcolumn0.
} -returnCodes error -match glob -result "*not an instance path*"

test inner-form "an unknown form is refused" -body {
    nets::inner drawn xcolumn0.xcell3.q
} -returnCodes error -match glob -result "unknown netlist form*"

# INCLUDES
test includes-both "the schematic column and the wires, or the wires alone" -body {
    list [llength [nets::includes schematic /r]] [lindex [nets::includes schematic /r] end] [nets::includes extracted /r]
} -result {2 {.include /r/netlist/column.spice} {{.include /r/netlist/wires.spice}}}

test includes-form "an unknown form is refused" -body {
    nets::includes drawn /r
} -returnCodes error -match glob -result "unknown netlist form*"

# FORM OF A DECK'S CELLS
test deck-form-both "a column of leaf instances is the schematic, a flat one the extraction" -body {
    list [nets::deck_form [makeFile $leaves$nested deck_nested.spice]] [nets::deck_form [makeFile $leaves$flat deck_flat.spice]]
} -result {schematic extracted}

test deck-form-no-column "cells without a column fail" -body {
    nets::deck_form [makeFile $leaves deck_leaves.spice]
} -returnCodes error -match glob -result "*holds no column subcircuit*"

test deck-form-no-ends "a column without .ends fails" -body {
    nets::deck_form [makeFile ".subckt column WR0 RBL VDD VSS\nC1 RBL VSS 3f\n" deck_open.spice]
} -returnCodes error -match glob -result "*no .ends*"
