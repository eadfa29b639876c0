#!/usr/bin/env tclsh
# Types out netlist/column.spice and netlist/sram9t_16x16.spice, whose rows and
# columns are too regular to write by hand.

set rows 16
set columns 16
set here [file dirname [info script]]

proc range {prefix count} {
    set names {}
    for {set index 0} {$index < $count} {incr index} {
        lappend names $prefix$index
    }
    return $names
}

proc wrap {words} {
    set lines {}
    set line ""
    foreach word $words {
        if {[string length "$line $word"] > 100} {
            lappend lines $line
            set line "+"
        }
        append line " $word"
    }
    lappend lines $line
    return [join [lmap line $lines {string trimleft $line}] \n]
}

# COLUMN
set wordlines [concat [range WR $rows] [range RD $rows]]
set out [list "* Column of 16 nine-transistor cells with its periphery." \
    "* Typed out by netlist/mktop.tcl." "" \
    [wrap [concat .subckt column $wordlines PCH_B WD SE D D_B Q WBL WBLB RBL RBLB VDD VSS]]]
for {set row 0} {$row < $rows} {incr row} {
    lappend out "Xcell$row WR$row RD$row WBL WBLB RBL RBLB VDD VSS bitcell"
}
lappend out "Xprecharge PCH_B WBL WBLB RBL RBLB VDD precharge"
lappend out "Xwrite WD D D_B WBL WBLB VSS write_driver"
lappend out "Xsense PCH_B TAIL RBL RBLB DB DBB VDD VSS sense_amp"
lappend out "Xand SE DB DBB TAIL VDD VSS and3"
lappend out "Xout SE DB DBB Q VDD VSS dout_latch"
lappend out ".ends"

# Reference form for the energy bench: the AND's data inputs tied to VDD, so
# the tail follows SE for its whole width.
set reference {}
foreach line $out {
    if {[string match ".subckt column *" $line]} {
        set line [string map {".subckt column " ".subckt column_ref "} $line]
    }
    if {[string match "Xand *" $line]} {
        set line "Xand SE VDD VDD TAIL VDD VSS and3"
    }
    lappend reference $line
}
lappend out "" {*}[lrange $reference 3 end]
set fh [open [file join $here column.spice] w]
puts $fh [join $out \n]
close $fh

# TOP
set inputs [concat [range A 4] RE WE [range D $columns]]
set out [list "* sram9t_16x16, 16 words of 16 bits." "* Typed out by netlist/mktop.tcl." "" \
    [wrap [concat .subckt sram9t_16x16 CLK [range A 4] RE WE [range D $columns] [range Q $columns] VDD VSS]]]

lappend out "" "* INPUT LATCHES, transparent while PCH_B is low"
foreach name $inputs {
    lappend out "Xlatch_$name $name PCH_B ${name}_L ${name}_LB VDD VSS input_latch"
}

lappend out "" "* CONTROL"
lappend out "Xclock CLK RE_L WE_L PCH_B READ RDEN WREN WD SE_IN SE VDD VSS clock_gen"
lappend out "Xdelay READ SE_IN VDD VSS delay_line"
foreach line {PCH_B SE WD} {
    lappend out "Xwire_$line $line VSS control_wire"
}

lappend out "" "* DECODE"
lappend out "Xpredecode_low A0_L A1_L PL0 PL1 PL2 PL3 VDD VSS predecoder"
lappend out "Xpredecode_high A2_L A3_L PH0 PH1 PH2 PH3 VDD VSS predecoder"
for {set row 0} {$row < $rows} {incr row} {
    lappend out "Xrow$row PL[expr {$row % 4}] PH[expr {$row / 4}] RDEN WREN RD$row WR$row VDD VSS row_driver"
    lappend out "Xwire_RD$row RD$row VSS wordline_wire"
    lappend out "Xwire_WR$row WR$row VSS wordline_wire"
}

lappend out "" "* COLUMNS"
for {set column 0} {$column < $columns} {incr column} {
    set bitlines [list WBL$column WBLB$column RBL$column RBLB$column]
    lappend out [wrap [concat Xcolumn$column $wordlines PCH_B WD SE D${column}_L D${column}_LB Q$column $bitlines VDD VSS column]]
    lappend out "Xwire_bitlines$column $bitlines VSS bitline_wires"
}
lappend out ".ends"
set fh [open [file join $here sram9t_16x16.spice] w]
puts $fh [join $out \n]
close $fh
