# Output latch: enable inverter, interlocked detectors on DB and DBB, NAND
# set-reset latch and Q's inverter. Origin on the top edge, below the AND;
# the block reaches down to -20.84. Its enable inverter's PMOS sits above
# that edge in the AND's p row, on the AND's VDD bar, SE strap and n-well.

# SIZES
# W L in um from the leaf netlist
set en_p {0.42 0.15} ; set en_n {0.42 0.15}
set det_p {3.0 0.35} ; set det_h {3.0 0.15} ; set det_n {0.42 1.0} ; set det_c {0.42 0.15}
set lat_i {0.42 0.15} ; set lat_p {0.84 0.15} ; set lat_n {0.84 0.15}
set q_p {1.5 0.15} ; set q_n {0.5 0.15}

# ENABLE INVERTER
# p side in the AND's p row, its gate on the AND's SE strap
set yEp 1.95 ; set yse [expr {$yEp - 0.74}] ; set yE0 -0.35
cellname create dout_latch
load dout_latch
fet pfet_01v8_hvt $en_p 0 $yEp
foreach x {0.22 -0.22} { mcon $x $yEp }
col poly 0 $yse [expr {$yEp - 0.2}]
pcon 0 $yse h
# n side
fet nfet_01v8 $en_n 0 $yE0
set y [expr {$yE0 + 0.485}]
r poly -0.075 [expr {$yE0 + 0.2}] 0.075 $y
pcon 0 $y h
bar li -1.385 0.165 $y
mcon -1.3 $y
via1 -1.3 $y
r m2 -1.43 $y -1.17 $yse
mcon -0.22 $yE0
r li 0.135 [expr {$yE0 - 0.535}] 0.305 $yE0
mcon 0.22 [expr {$yE0 - 0.45}]
r m1 -0.13 [expr {$yE0 - 0.565}] 0.365 [expr {$yE0 - 0.335}]
via1 0 [expr {$yE0 - 0.45}]

# OUTPUT LATCH
# detectors: DB left, DBB right, heads below them
set yn2 -1.33
set yR1 [expr {$yn2 - 2.30}] ; set yR2 [expr {$yR1 - 4.20}]
set ye [expr {$yR2 - 1.855}] ; set ya1 [expr {$ye - 0.46}] ; set yb1 [expr {$ya1 - 0.42}]
set yR3 [expr {$yb1 - 0.565}] ; set yp3 [expr {$yR3 - 0.605}] ; set yR4 [expr {$yp3 - 0.605}]
foreach s {-1 1} {
    fet pfet_01v8_lvt $det_p [expr {$s * 0.88}] $yR1
    foreach dx {1.22 0.78} {
        fet pfet_01v8_hvt $det_h [expr {$s * $dx}] $yR2
        fet nfet_01v8 $det_c [expr {$s * $dx}] $yR3
        col poly [expr {$s * $dx}] [expr {$yR3 + 0.2}] [expr {$yR2 - 1.5}]
    }
    fet nfet_01v8 $det_n [expr {$s * 0.645}] $yR4
}
tap n $yn2 -0.6 -0.15
r nwell -$E [expr {$yR2 - 1.83}] $E [expr {$yn2 + 0.305}]
# detector gates, RI and SI, heads to VDD
set y [expr {$yR1 + 1.86}]
foreach s {-1 1} {
    set x [expr {$s * 0.75}]
    col poly $x $y [expr {$yR1 + 1.6}] 0.135
    gate $x $y
    col li [expr {$s * 0.56}] [expr {$yR2 + 1.5}] [expr {$yR1 - 1.5}]
    mcon [expr {$s * 1.20}] $yR1
    via1 [expr {$s * 1.30}] $yR1
    mcon [expr {$s * 1.44}] $yR2
}
vdd $yR2 -1.295 1.295
# ENB up the left of the axis to the enable inverter
r m1 -0.445 $ye -0.305 [expr {$yEp + 0.115}]
foreach s {-1 1} { pcon [expr {$s * 1.22}] $ye ; mcon [expr {$s * 1.22}] $ye }
bar m1 -1.365 1.365 $ye
# interlock, RESET right and SET left
foreach s {-1 1} y [list $ya1 $yb1] {
    pcon [expr {-$s * 0.78}] $y
    bar li [expr {$s * 1.385}] [expr {-$s * 0.78}] $y
    mcon [expr {$s * 1.30}] $y
    via1 [expr {$s * 1.30}] $y
}
# pull-downs
mbar m1 0.415 1.585 $yR3
foreach s {-1 1} {
    foreach dx {1.44 0.56} { mcon [expr {$s * $dx}] $yR3 }
    via1 [expr {$s * 1.30}] $yR3
    col li [expr {$s * 1.00}] $yp3 $yR3
}
tap p $yp3
set y [expr {$yR4 - 0.485}]
foreach s {-1 1} {
    set x [expr {$s * 0.75}]
    col poly $x $y [expr {$yR4 - 0.3}] 0.165
    gate $x $y h
    mcon [expr {$s * 1.29}] $yR4
    via1 [expr {$s * 1.30}] $yR4
}
mcon 0 $yR4
via1 0 $yR4
# NAND latch, RESETB left and SETB right; output inverter on the axis
set yn3 [expr {$yR4 - 0.90}] ; set yPi [expr {$yn3 - 0.99}] ; set yQp [expr {$yn3 - 1.18}]
set yR5 [expr {$yn3 - 2.62}] ; set yj2 [expr {$yR5 - 0.695}]
set ya2 [expr {$yj2 - 0.42}] ; set yb2 [expr {$ya2 - 0.42}] ; set yR6 [expr {$yb2 - 0.775}]
set yNi [expr {$yR6 - 1.495}] ; set yNq [expr {$yR6 - 1.75}] ; set ypb [expr {$yR6 - 2.51}]
fet pfet_01v8_hvt $q_p 0 $yQp
fet nfet_01v8 $q_n 0 $yNq
foreach s {-1 1} {
    fet pfet_01v8_hvt $lat_i [expr {$s * 1.22}] $yPi
    fet nfet_01v8 $lat_i [expr {$s * 1.22}] $yNi
    foreach dx {1.10 0.66} {
        fet pfet_01v8_hvt $lat_p [expr {$s * $dx}] $yR5
        fet nfet_01v8 $lat_n [expr {$s * $dx}] $yR6
        col poly [expr {$s * $dx}] [expr {$yR6 + 0.47}] [expr {$yR5 - 0.47}]
    }
}
r poly -0.075 [expr {$yNq + 0.2}] 0.075 [expr {$yQp - 0.7}]
r nwell -$E [expr {$yR5 - 0.75}] $E [expr {$yn3 + 0.305}]
tap n $yn3
tap p $ypb
# RESETB and SETB inverters
foreach s {-1 1} {
    set x [expr {$s * 1.22}]
    foreach {yg yi} [list [expr {$yn3 - 0.42}] $yPi [expr {$yNi - 0.565}] $yNi] {
        col poly $x $yg $yi
        gate $x $yg v [expr {$s * 1.30}]
    }
    set x [expr {$s * 1.10}]
    foreach {yg yi yl} [list [expr {$yn3 - 1.71}] $yPi $yR5 [expr {$yR6 - 0.78}] $yNi $yR6] {
        col poly $x $yg $yl
        pcon $x $yg
        col li [expr {$s * 1.00}] $yg $yi
    }
    mcon [expr {$s * 1.44}] $yPi
    col m2 [expr {$s * 1.30}] [expr {$yNi - 0.565}] $yR1 0.13
}
m m1 0.955 [expr {$yn3 - 0.535}] 1.43 [expr {$yn3 - 0.305}]
m m1 0.955 [expr {$yNi - 0.68}] 1.43 [expr {$yNi - 0.45}]
# supplies, Q down the axis
mcon -0.22 $yPi
vdd $yPi -0.075 1.295
foreach s {-1 1} { foreach dx {1.32 0.44} { mcon [expr {$s * $dx}] $yR5 } }
vdd $yR5 -0.295 0.295
foreach y [list [expr {$yQp - 0.5}] [expr {$yNq - 0.10}]] {
    mcon 0.22 $y
    bar m1 -0.07 0.365 $y
}
r m1 -0.07 [expr {$yNq - 0.215}] 0.07 [expr {$yQp - 0.385}]
r li -0.305 $ypb -0.135 $yNq
# LQ and LQB crossed
r li 0.795 $yj2 0.965 $yR5
bar li 0.795 1.405 $yj2
r li 1.235 $yR6 1.405 $yj2
r li -0.965 $ya2 -0.795 $yR5
r li -1.405 $yR6 -1.235 $ya2
bar li -1.405 0.66 $ya2
pcon 0.66 $ya2
pcon 0 $ya2
bar li -0.66 1.405 $yb2
pcon -0.66 $yb2
# pull-down sources to the tap
set y [expr {$yR6 - 0.695}]
foreach s {-1 1} {
    r li [expr {$s * 0.355}] $y [expr {$s * 0.525}] $yR6
    bar li [expr {$s * 0.355}] [expr {$s * 0.685}] $y
    r li [expr {$s * 0.515}] $ypb [expr {$s * 0.685}] $y
    mcon [expr {$s * 1.44}] [expr {$yNi + 0.07}]
    mcon [expr {$s * 0.60}] [expr {$yNi + 0.07}]
}
m m1 0.455 [expr {$yNi - 0.045}] 1.585 [expr {$yNi + 0.185}]
# edges: DB and DBB gate pads at 0.75 either side of the axis, the VSS tap
# where the axis and edge rails end, Q on metal 1 on the axis
set edge(dout_latch,DB) [expr {$yR4 - 0.485}]
set edge(dout_latch,VSS) $ypb
set edge(dout_latch,Q) [expr {($yQp + $yNq) / 2}]
