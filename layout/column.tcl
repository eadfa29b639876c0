# Column of netlist/column.spice, assembled from one Magic cell a block:
# sixteen cells mirrored in pairs, the precharge above them, the write
# driver, amplifier, AND and output latch below, and the lines that run
# through the periphery. Writes build/layout/column.gds and column_ref.gds.

set here [file dirname [info script]]
foreach block {common bitcell precharge write_driver sense_amp and3 dout_latch} {
    source [file join $here $block.tcl]
}

# PLACES
# each block's origin in the column, y from the array's VSS edge
set Y(precharge) [expr {16 * $H}]
set Y(write_driver) 0
set Y(sense_amp) -2.85
set Y(and3) -13.5
set Y(dout_latch) -27.3
# a block's edge net, in the column
proc at {block net} {
    global Y edge
    expr {$Y($block) + $edge($block,$net)}
}

# ARRAY
# pairs mirrored about their VDDA edge, row 0 at the bottom
cellname create column_body
load column_body
for {set i 0} {$i < 16} {incr i} {
    if {$i % 2 == 0} {
        set yl [expr {$i * $H}] ; set s 1
        place bitcell $yl
    } else {
        set yl [expr {($i + 1) * $H}] ; set s -1
        place bitcell $yl v
    }
    lappend rows $i [expr {$yl + $s * 0.815}] [expr {$yl + $s * 0.445}]
}

# PERIPHERY
foreach block {precharge write_driver sense_amp and3 dout_latch} {
    place $block $Y($block)
}

# LINES THROUGH THE PERIPHERY
# RBL and RBLB from the array to the amplifier, DB and DBB from the
# amplifier past the AND to the output latch, VSS on the axis
m m2 0.62 [at sense_amp RBL] 0.88 0
m m2 0.62 [at dout_latch DB] 0.88 [at sense_amp DB]
r m2 -0.13 [at dout_latch VSS] 0.13 0
# TAIL from the AND up to the amplifier
r m2 1.17 [at and3 TAIL] 1.43 [at sense_amp TAIL]
# PCH_B from the amplifier up to the precharge
r m3 -0.15 [at sense_amp PCH_B] 0.15 [at precharge PCH_B]
# VDD on the edges, 0.14 clear of the array's VDDA rails, and over the
# array on metal 4
m m2 [expr {$E - 0.14}] [at dout_latch VSS] [expr {$E + 0.14}] -0.30
set yv [at sense_amp VDD] ; set yt [at precharge VDD]
foreach x [list -$E $E] {
    foreach y [list $yv $yt] { via2 $x $y ; via3 $x $y }
    col m4 $x $yv $yt 0.15
}

# TOP CELLS
# the AND's data inputs on DB and DBB (column) or VDD (column_ref)
proc and_inputs {net} {
    global Y edge
    foreach y $edge(and3,BC) {
        set y [expr {$Y(and3) + $y}]
        if {$net eq "DB"} { foreach x {-0.75 0.75} { via1 $x $y } } else { vdd $y -0.605 0.605 }
    }
}
proc ports {} {
    global E rows
    foreach {i ywr yrd} $rows {
        pin WR$i m1 -1.4 $ywr
        pin RD$i m1 -1.4 $yrd
    }
    foreach {name layer x y} [list WBL m2 -1.3 2.6 RBL m2 -0.65 2.6 VSS m2 0 2.6 \
            RBLB m2 0.65 2.6 WBLB m2 1.3 2.6 VDDA m2 -$E 2.6 VDD m2 -$E -5.0 \
            PCH_B m3 -1.4 [at precharge PCH_B] WD m1 -1.4 [at write_driver WD] \
            SE m3 -1.4 [at and3 SE] D_B m3 -1.2 [at write_driver D] \
            D m3 1.2 [at write_driver D] Q m1 0 [at dout_latch Q]] {
        pin $name $layer $x $y
    }
}
file mkdir build/layout
foreach {top net} {column DB column_ref VDD} {
    cellname create $top
    load $top
    box values 0 0 0 0
    getcell column_body child 0 0 parent 0 0
    and_inputs $net
    ports
    gds write build/layout/$top.gds
}
quit -noprompt
