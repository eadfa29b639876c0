# Write driver, below the array. Origin on the top edge, where the array's
# first cell begins; the block reaches down to -2.85.

# SIZES
# W L in um from the leaf netlist
set wd_data {0.84 0.15} ; set wd_foot {0.84 0.15}       ;# WD foot 1.68 in 2

# WRITE DRIVER
# data pair, WD foot on the axis
set yd -0.82 ; set ym [expr {$yd - 1.11}]
cellname create write_driver
load write_driver
foreach s {-1 1} {
    fet nfet_01v8 $wd_data [expr {$s * 1.08}] $yd
    fet nfet_01v8 $wd_foot [expr {$s * 0.22}] $ym
}
m m2 1.17 $yd 1.43 0
bar li -0.86 0.86 $yd
r li -0.085 $ym 0.085 $yd
foot $ym 0.83
rail m1 [expr {$ym - 0.81}] [expr {$ym - 0.58}]
# D_B and D up to metal 3
set y [expr {$yd - 0.695}]
m poly 1.005 [expr {$yd - 0.70}] 1.155 [expr {$yd - 0.50}]
m m1 0.935 [expr {$yd - 0.855}] 1.33 [expr {$yd - 0.535}]
foreach s {-1 1} {
    mcon [expr {$s * 1.30}] $yd
    via1 [expr {$s * 1.30}] $yd
    mcon [expr {$s * 0.44}] $ym
    gate [expr {$s * 1.08}] $y h [expr {$s * 1.2}]
    via2 [expr {$s * 1.2}] $y
    sq m3 [expr {$s * 1.2}] $y 0.25 0.25
}
# edges: WD on metal 1, D_B and D on metal 3
set edge(write_driver,WD) [expr {$ym - 0.695}]
set edge(write_driver,D) [expr {$yd - 0.695}]
