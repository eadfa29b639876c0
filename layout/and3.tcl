# Three-input AND that drives the amplifier's tail: A on SE, B and C on DB
# and DBB (or on VDD in column_ref, by straps that column.tcl draws). Origin
# on the top edge, below the amplifier; the block reaches down to -13.8. The
# output latch's enable inverter shares its p row, SE strap and n-well.

# SIZES
# W L in um from the leaf netlist, per finger where folded
set and_a_n {1.5 0.15} ; set and_a_p {0.84 0.15} ; set and_bc_n {0.84 0.15}
set and_bc_p {2.0 0.35} ; set and_y_n {1.0 0.15} ; set and_y_p {2.0 0.15} ;# B, C p 4.0 in 2

# AND
# n side, then p side; B and C under DB and DBB
set y1 -0.80 ; set y2 -2.80 ; set y3 -4.85 ; set ytp -6.35
set y4 -8.90 ; set y5 -11.85
cellname create and3
load and3
fet nfet_01v8 $and_y_n 0.4 $y1
fet nfet_01v8 $and_bc_n -0.75 $y2
fet nfet_01v8 $and_bc_n 0.75 $y2
fet nfet_01v8 $and_a_n 1.08 $y3
fet pfet_01v8_lvt $and_bc_p -0.64 $y4 0 2
fet pfet_01v8_lvt $and_bc_p 0.64 $y4 0 2
fet pfet_01v8 $and_a_p -1.08 $y5
fet pfet_01v8_hvt $and_y_p 1.08 $y5
# TAIL up the right-hand track
r m2 1.17 [expr {$y5 + 0.5}] 1.43 $y1
mcon 0.18 $y1
via1 0 $y1
bar m1 -0.13 0.325 $y1
mcon 0.62 $y1
bar m1 0.475 1.43 $y1
via1 1.3 $y1
# YB
set y [expr {$y1 - 0.775}]
r poly 0.325 $y 0.475 [expr {$y1 - 0.5}]
pcon 0.4 $y h
bar li -1.055 0.565 $y
r li -1.055 $y2 -0.885 $y
r li -1.385 [expr {$y2 - 0.44}] -0.885 [expr {$y2 + 0.085}]
r li -1.385 [expr {$y4 + 0.9}] -1.215 $y2
# B and C, N1 across, N2 out
bar li -0.53 0.53 $y2
set y [expr {$y2 - 0.695}]
foreach s {-1 1} {
    col poly [expr {$s * 0.75}] $y [expr {$y2 - 0.4}]
    pcon [expr {$s * 0.75}] $y h
    mcon [expr {$s * 0.75}] $y
}
set yand [list $y]
bar li 0.885 1.385 $y2
r li 1.235 $y3 1.405 $y2
# A input on SE, and a tap
mcon 0.86 $y3
bar m1 -0.13 1.005 $y3
via1 0 $y3
set y [expr {$y3 - 1.025}]
r poly 1.005 $y 1.155 [expr {$y3 - 0.75}]
pcon 1.08 $y h
mcon 1.08 $y
bar m1 -1.43 1.225 $y
via1 -1.3 $y
r m2 -1.43 [expr {$y5 - 0.74}] -1.17 $y
bar psd -0.7 1.4 $ytp 0.125
bar psc -0.58 1.28 $ytp 0.085
bar li -0.7 1.4 $ytp
mcon 0 $ytp
via1 0 $ytp
# B and C pull-ups sharing YB
set y [expr {$y4 + 1.36}]
foreach s {-1 1} {
    r poly [expr {$s * 0.145}] [expr {$y4 + 1.08}] [expr {$s * 1.135}] [expr {$y4 + 1.25}]
    pcon [expr {$s * 0.75}] $y
    mcon [expr {$s * 0.75}] $y
    mcon [expr {$s * 0.64}] $y4
}
lappend yand $y
vdd $y4
set y [expr {$y4 - 1.275}]
bar li -1.365 1.365 $y
foreach dx {-1.28 0 1.28} { r li [expr {$dx - 0.085}] $y [expr {$dx + 0.085}] [expr {$y4 - 1.0}] }
# A pull-up and output pull-up
r li -0.945 $y5 -0.775 [expr {$y4 - 1.275}]
set y [expr {$y5 + 1.355}]
r poly 1.005 [expr {$y5 + 1.1}] 1.155 $y
pcon 1.08 $y
r li 0.995 $y 1.165 [expr {$y4 - 1.275}]
mcon 0.86 [expr {$y5 + 0.5}]
r m1 0.715 [expr {$y5 + 0.385}] 1.43 [expr {$y5 + 0.615}]
via1 1.3 [expr {$y5 + 0.5}]
foreach x {-1.3 1.3} { mcon $x $y5 }
vdd $y5 -1.155 0.075
# SE strap reaches the enable inverter's gate at the axis
set yse [expr {$y5 - 0.74}]
col poly -1.08 $yse [expr {$y5 - 0.2}]
pcon -1.08 $yse h
bar li -1.165 0.085 $yse
mcon -1.08 $yse
bar m1 -1.43 -0.935 $yse
via1 -1.3 $yse
set ynt -13.25
tap n $ynt -0.7 -0.05
r nwell -$E [expr {$ynt - 0.305}] $E [expr {$ytp - 0.35}]
# SE across the pitch on metal 3
set yse3 -7.30
via2 -1.3 $yse3
rail m3 [expr {$yse3 - 0.15}] [expr {$yse3 + 0.15}]
# edges: TAIL on metal 2 at 1.3, SE on metal 3, B and C gate pads at 0.75
# either side of the axis under the DB and DBB tracks
set edge(and3,TAIL) $y1
set edge(and3,SE) $yse3
set edge(and3,BC) $yand
