# Nine-transistor cell, drawn once and placed sixteen times by column.tcl.
# Origin on the VSS edge at the column's left edge, height H; VDDA on the
# top edge, which mirrored neighbours share.

# SIZES
# W L in um from the leaf netlist
set bit_pu {0.42 0.25} ; set bit_pd {0.42 0.25} ; set bit_wa {0.42 0.15}
set bit_rd {0.42 1.0} ; set bit_rf {0.42 0.15}          ;# RD foot 0.84 in 2

# BITCELL
# rows up from the VSS edge to the VDDA edge
set yF 1.30 ; set yR 2.27 ; set yN 2.96 ; set yP 4.51
cellname create bitcell
load bitcell
foreach s {-1 1} {
    fet nfet_01v8 $bit_wa [expr {$s * 1.22}] $yF
    fet nfet_01v8 $bit_rf [expr {$s * 0.22}] $yF
    fet nfet_01v8 $bit_rd [expr {$s * 0.645}] $yR
    fet nfet_01v8 $bit_pd [expr {$s * 0.27}] $yN
    fet pfet_01v8_hvt $bit_pu [expr {$s * 0.27}] $yP
}
# taps, well, wordlines
tap p 0
tap n $H
r nwell -$E 4.12 $E [expr {$H + 0.31}]
rail m1 0.33 0.56
rail m1 0.70 0.93
# bitlines, shield, VDDA on metal 2
set y1 -0.16 ; set y2 [expr {$H + 0.16}]
m m2 1.23 $y1 1.37 $y2
m m2 0.58 $y1 0.72 $y2
r m2 -0.07 $y1 0.07 $y2
m m2 [expr {$E - 0.07}] $y1 [expr {$E + 0.07}] $y2
# read foot on RD
m poly 0.145 0.28 0.295 0.96
r poly -0.295 0.28 0.295 0.61
r pc -0.085 0.36 0.085 0.53
r li -0.085 0.28 0.085 0.61
mcon 0 0.445
m li 0.355 0 0.525 1.07
r li -0.085 1.07 0.085 2.50
# write access on WR
m poly 1.145 0.28 1.295 0.96
m poly 1.085 0.28 1.355 0.61
m pc 1.135 0.36 1.305 0.53
m li 1.135 0.28 1.305 0.90
m m1 1.14 1.155 1.555 1.445
# storage nodes to the access devices
m li 0.455 1.70 0.625 2.73
m li 0.455 1.70 1.085 1.87
m li 0.915 1.53 1.085 1.87
# drains to the bitlines, sources to VSS
m m1 0.52 2.125 1.405 2.415
foreach s {-1 1} {
    mcon [expr {$s * 1.22}] 0.815
    mcon [expr {$s * 1.44}] $yF
    via1 [expr {$s * 1.30}] $yF
    mcon [expr {$s * 1.29}] $yR
    via1 [expr {$s * 0.65}] $yR
    mcon [expr {$s * 0.54}] $yN
    mcon [expr {$s * 0.54}] $yP
}
mcon 0 $yN
via1 0 $yN
# one gate line a side
m poly 0.145 2.55 0.395 2.70
m poly 0.145 3.22 0.395 4.25
# cross-coupling
m m1 0.425 [expr {$yN - 0.145}] 0.655 [expr {$yP + 0.145}]
set ya 3.525 ; set yb 3.945
pcon 0.27 $ya
pcon -0.27 $yb
r li -0.625 3.15 -0.455 [expr {$ya + 0.085}]
bar li -0.625 0.27 $ya
r li 0.455 [expr {$yb - 0.085}] 0.625 4.32
bar li -0.27 0.625 $yb
r li -0.085 4.70 0.085 $H
foreach {name layer x y} {WR m1 -1.4 0.815 RD m1 -1.4 0.445 VDD m1 -0.7 5.16 VSS m2 0 1.0
        WBL m2 -1.3 2.5 RBL m2 -0.65 3.5 RBLB m2 0.65 3.5 WBLB m2 1.3 2.5} {
    pin $name $layer $x $y
}
