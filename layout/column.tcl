# SIZES
# W L in um from the leaf netlists, per finger where folded
set bit_pu {0.42 0.25} ; set bit_pd {0.42 0.25} ; set bit_wa {0.42 0.15}
set bit_rd {0.42 1.0} ; set bit_rf {0.42 0.15}          ;# RD foot 0.84 in 2
set pch_pu {0.84 0.15} ; set pch_eq {0.42 0.15}
set wd_data {0.84 0.15} ; set wd_foot {0.84 0.15}       ;# WD foot 1.68 in 2
set sa_cn {1.0 0.15} ; set sa_cp {1.0 0.15} ; set sa_pr {0.42 0.15}
set sa_eq {0.84 0.15} ; set sa_pair {1.0 0.5} ; set sa_tail {1.0 0.15} ;# tail 2.0 in 2
set and_a_n {1.5 0.15} ; set and_a_p {0.84 0.15} ; set and_bc_n {0.84 0.15}
set and_bc_p {2.0 0.35} ; set and_y_n {1.0 0.15} ; set and_y_p {2.0 0.15} ;# B, C p 4.0 in 2
set en_p {0.42 0.15} ; set en_n {0.42 0.15}
set det_p {3.0 0.35} ; set det_h {3.0 0.15} ; set det_n {0.42 1.0} ; set det_c {0.42 0.15}
set lat_i {0.42 0.15} ; set lat_p {0.84 0.15} ; set lat_n {0.84 0.15}
set q_p {1.5 0.15} ; set q_n {0.5 0.15}

# PITCH
# x from the centre line, E half the pitch
set W 3.44 ; set H 5.16
set E [expr {$W / 2}]

# HELPERS
proc r {layer x1 y1 x2 y2} {
    global E
    set a [expr {min($x1, $x2) + $E}] ; set b [expr {max($x1, $x2) + $E}]
    box values ${a}um [expr {min($y1, $y2)}]um ${b}um [expr {max($y1, $y2)}]um
    paint $layer
}
# a shape and its mirror image
proc m {layer dx1 y1 dx2 y2} {
    r $layer [expr {-$dx2}] $y1 [expr {-$dx1}] $y2
    r $layer $dx1 $y1 $dx2 $y2
}
# bar about y, strip about x
proc bar {layer x1 x2 y {h {}}} {
    if {$h eq ""} { set h [dict get {li 0.085 m1 0.115 poly 0.075 m3 0.15} $layer] }
    r $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}
proc mbar {layer dx1 dx2 y {h {}}} {
    bar $layer [expr {-$dx2}] [expr {-$dx1}] $y $h
    bar $layer $dx1 $dx2 $y $h
}
proc col {layer x y1 y2 {h {}}} {
    if {$h eq ""} { set h [dict get {li 0.085 m1 0.115 poly 0.075 m3 0.15} $layer] }
    r $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}
proc rail {layer y1 y2} { global E ; r $layer -$E $y1 $E $y2 }
proc sq {layer x y a b} { r $layer [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}] }
proc mcon {x y} { sq mcon $x $y 0.085 0.085 ; sq m1 $x $y 0.145 0.115 }
proc via1 {x y} { sq via1 $x $y 0.13 0.13 ; sq m1 $x $y 0.13 0.16 ; sq m2 $x $y 0.13 0.16 }
proc via2 {x y} { sq via2 $x $y 0.14 0.14 ; sq m2 $x $y 0.14 0.185 ; sq m3 $x $y 0.165 0.165 }
proc via3 {x y} { sq via3 $x $y 0.16 0.16 ; sq m3 $x $y 0.25 0.25 ; sq m4 $x $y 0.165 0.165 }
# poly contact, pads long in y or x (h)
proc pcon {x y {dir v}} {
    if {$dir eq "h"} { sq poly $x $y 0.165 0.135 ; sq li $x $y 0.165 0.085 } else {
        sq poly $x $y 0.135 0.165 ; sq li $x $y 0.085 0.165 }
    sq pc $x $y 0.085 0.085
}
# gate up to metal 2
proc gate {x y {dir v} {xv {}}} {
    pcon $x $y $dir
    mcon $x $y
    via1 [expr {$xv eq "" ? $x : $xv}] $y
}
# VDD in from both edges to l and rr
proc vdd {y {l {}} {rr {}}} {
    global E
    set e [expr {$E + 0.14}]
    if {$l eq ""} { bar m1 -$e $e $y } else { bar m1 -$e $l $y ; bar m1 $rr $e $y }
    foreach x [list -$E $E] { via1 $x $y }
}
# tap across the pitch, n on VDD, p on VSS
proc tap {type y {l {}} {rr {}}} {
    global E
    set e [expr {$E - ($type eq "n" ? 0.18 : 0)}] ; set c [expr {$E - ($type eq "n" ? 0.3 : 0.2)}]
    bar ${type}sd -$e $e $y 0.125
    bar ${type}sc -$c $c $y 0.085
    bar li -$E $E $y
    if {$type eq "p"} { mcon 0 $y ; via1 0 $y ; return }
    vdd $y $l $rr
    foreach x [list [expr {0.6 - $E}] [expr {$E - 0.6}]] { mcon $x $y }
    if {$l eq ""} { mcon 0 $y }
}
# port label on its own metal
proc pin {name layer x y} {
    sq $layer $x $y 0.05 0.05
    label $name c $layer
}
# kit device centred on x y, gate vertical
proc fet {type wl x y {orient 0} {nf 1}} {
    global fets E
    set key [list $type $wl $nf]
    if {![info exists fets($key)]} {
        set fets($key) [magic::gencell_makecell sky130::sky130_fd_pr__$type \
            w [lindex $wl 0] l [lindex $wl 1] nf $nf guard 0 topc 0 botc 0 \
            viasrc 0 viadrn 0 viagate 0 full_metal 0]
    }
    box values 0 0 0 0
    getcell $fets($key) $orient child 0 0 parent [expr {$x + $E}]um ${y}um
}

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

# ARRAY
# pairs mirrored about their VDDA edge, row 0 at the bottom
cellname create column_body
load column_body
for {set i 0} {$i < 16} {incr i} {
    box values 0 0 0 0
    if {$i % 2 == 0} {
        set yl [expr {$i * $H}] ; set s 1
        getcell bitcell child 0 0 parent 0 ${yl}um
    } else {
        set yl [expr {($i + 1) * $H}] ; set s -1
        getcell bitcell v child 0 0 parent 0 ${yl}um
    }
    lappend rows $i [expr {$yl + $s * 0.815}] [expr {$yl + $s * 0.445}]
}

# PRECHARGE
# read pair, then write pair, each with its equalizer
set Y0 [expr {16 * $H}]
set yq [expr {$Y0 + 0.79}] ; set yr [expr {$yq + 0.845}]
set yq2 [expr {$yr + 0.845}] ; set yw [expr {$yq2 + 0.845}] ; set yt [expr {$yw + 0.76}]
fet pfet_01v8_hvt $pch_eq 0 $yq
fet pfet_01v8_hvt $pch_eq 0 $yq2
foreach s {-1 1} {
    fet pfet_01v8_hvt $pch_pu [expr {$s * 0.9}] $yr 90
    fet pfet_01v8_hvt $pch_pu [expr {$s * 1.065}] $yw 90
}
r nwell -$E [expr {$Y0 + 0.40}] $E [expr {$yt + 0.31}]
tap n $yt
m m2 0.62 $Y0 0.88 [expr {$yr - 0.22}]
m m2 1.17 $Y0 1.43 [expr {$yw - 0.22}]
m m2 [expr {$E - 0.14}] [expr {$Y0 + 0.30}] [expr {$E + 0.14}] [expr {$yt + 0.16}]
foreach {y dx} [list $yr 0.35 $yw 0.61] {
    bar poly -$dx $dx $y
    r poly -0.075 [expr {$y - 0.60}] 0.075 $y
    gate 0 $y
}
r m2 -0.13 $yr 0.13 $yw
via2 0 $yw
rail m3 [expr {$yw - 0.15}] [expr {$yw + 0.15}]
# equalizers to the lines, pull-ups to VDD
foreach s {-1 1} {
    foreach {y dx} [list $yq 0.75 $yq2 1.30] {
        bar li [expr {$s * 0.135}] [expr {$s * ($dx + 0.085)}] $y
        mcon [expr {$s * $dx}] $y
        via1 [expr {$s * $dx}] $y
    }
    foreach {y dx} [list [expr {$yr - 0.22}] 0.75 [expr {$yw - 0.22}] 1.30] {
        mcon [expr {$s * $dx}] $y
        via1 [expr {$s * $dx}] $y
    }
    mcon [expr {$s * 0.90}] [expr {$yr + 0.22}]
    col li [expr {$s * 1.065}] [expr {$yw + 0.22}] $yt
}
vdd [expr {$yr + 0.22}] -0.755 0.755

# WRITE DRIVER
# data pair, WD foot on the axis
set yd -0.82 ; set ym [expr {$yd - 1.11}]
foreach s {-1 1} {
    fet nfet_01v8 $wd_data [expr {$s * 1.08}] $yd
    fet nfet_01v8 $wd_foot [expr {$s * 0.22}] $ym
}
m m2 1.17 $yd 1.43 0
bar li -0.86 0.86 $yd
r li -0.085 $ym 0.085 $yd
bar m1 -0.585 0.585 $ym
via1 0 $ym
m poly 0.145 [expr {$ym - 0.83}] 0.295 [expr {$ym - 0.55}]
r poly -0.295 [expr {$ym - 0.83}] 0.295 [expr {$ym - 0.56}]
pcon 0 [expr {$ym - 0.695}] h
mcon 0 [expr {$ym - 0.695}]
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

# SENSE AMPLIFIER
# coupling gates, precharge and equalizer, pairs, tail on the axis
set ya -3.85 ; set ytap -5.0 ; set yb -5.895 ; set yc -7.43 ; set yp -8.08
set yD -9.005 ; set yE -11.02 ; set yF -12.49
foreach s {-1 1} {
    fet nfet_01v8 $sa_cn [expr {$s * 1.01}] $ya
    fet pfet_01v8 $sa_cp [expr {$s * 1.01}] $yb
    fet pfet_01v8_hvt $sa_pr [expr {$s * 1.01}] $yc
    fet pfet_01v8 $sa_pair [expr {$s * 0.395}] $yD
    fet nfet_01v8 $sa_pair [expr {$s * 0.395}] $yE
    fet nfet_01v8 $sa_tail [expr {$s * 0.22}] $yF
}
fet pfet_01v8_hvt $sa_eq 0 $yc
r nwell -$E [expr {$yD - 0.68}] $E [expr {$ytap + 0.305}]
bar nsd -0.5 0.5 $ytap 0.125
bar nsc -0.38 0.38 $ytap 0.085
bar li -0.5 0.5 $ytap
foreach y [list $ytap $yD] { mcon 0 $y ; vdd $y }
# read lines in, DB and DBB down on li
m m2 0.62 $ya 0.88 0
mbar m1 0.62 1.375 $ya
foreach s {-1 1} {
    mcon [expr {$s * 1.23}] $ya
    via1 [expr {$s * 0.75}] $ya
    col li [expr {$s * 1.23}] $yb $ya
    col li [expr {$s * 0.79}] $yE $ya
}
# coupling gates to VDD and VSS
set y [expr {$ya + 0.775}]
m poly 0.935 [expr {$ya + 0.5}] 1.085 $y
foreach s {-1 1} { pcon [expr {$s * 1.01}] $y h ; mcon [expr {$s * 1.01}] $y }
vdd $y -0.865 0.865
set y -6.74
m poly 0.935 [expr {$y - 0.135}] 1.085 [expr {$yb - 0.55}]
mbar poly 1.085 1.165 $y 0.135
foreach s {-1 1} { pcon [expr {$s * 1.30}] $y h ; mcon [expr {$s * 1.30}] $y }
bar m1 -1.445 1.445 $y
via1 0 $y
# precharge and equalizer on PCH_B
foreach s {-1 1} {
    bar li [expr {$s * 0.135}] [expr {$s * 0.79}] $yc
    mcon [expr {$s * 1.23}] $yc
}
vdd $yc -1.085 1.085
m poly 0.935 [expr {$yp - 0.075}] 1.085 [expr {$yc - 0.16}]
r poly -0.075 [expr {$yp - 0.075}] 0.075 [expr {$yc - 0.37}]
bar poly -1.23 1.085 $yp
bar poly -1.23 -0.935 $yp 0.165
gate -1.23 $yp
via2 -1.23 $yp
bar m3 -1.38 1.38 $yp
r m3 -0.15 $yp 0.15 $yw
# cross-coupled pairs
m poly 0.145 [expr {$yE + 0.55}] 0.645 [expr {$yD - 0.55}]
set yx [expr {$yE + 0.775}] ; set yy [expr {$yx + 0.42}]
pcon 0.395 $yx
pcon -0.395 $yy
bar li -0.875 0.395 $yx
bar li -0.395 0.875 $yy
mbar m1 0.62 0.935 $yE
foreach s {-1 1} {
    mcon [expr {$s * 0.79}] $yE
    via1 [expr {$s * 0.75}] $yE
    mcon [expr {$s * 0.44}] $yF
}
# tail
r li -0.085 $yF 0.085 $yE
bar m1 -0.585 0.585 $yF
via1 0 $yF
m poly 0.145 [expr {$yF - 0.91}] 0.295 [expr {$yF - 0.63}]
r poly -0.295 [expr {$yF - 0.91}] 0.295 [expr {$yF - 0.64}]
pcon 0 [expr {$yF - 0.775}] h
mcon 0 [expr {$yF - 0.775}]
r m2 -0.13 $yF 0.13 0

# AND
# n side, then p side; B and C under DB and DBB
set y1 -14.30 ; set y2 -16.30 ; set y3 -18.35 ; set ytp -19.85
set y4 -22.40 ; set y5 -25.35
fet nfet_01v8 $and_y_n 0.4 $y1
fet nfet_01v8 $and_bc_n -0.75 $y2
fet nfet_01v8 $and_bc_n 0.75 $y2
fet nfet_01v8 $and_a_n 1.08 $y3
fet pfet_01v8_lvt $and_bc_p -0.64 $y4 0 2
fet pfet_01v8_lvt $and_bc_p 0.64 $y4 0 2
fet pfet_01v8 $and_a_p -1.08 $y5
fet pfet_01v8_hvt $and_y_p 1.08 $y5
fet pfet_01v8_hvt $en_p 0 $y5
# TAIL down the right-hand track
r m1 0 [expr {$yF - 0.89}] 1.43 [expr {$yF - 0.66}]
via1 1.3 [expr {$yF - 0.775}]
r m2 1.17 [expr {$y5 + 0.5}] 1.43 [expr {$yF - 0.775}]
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
# A pull-up, output pull-up, enable inverter p side
r li -0.945 $y5 -0.775 [expr {$y4 - 1.275}]
set y [expr {$y5 + 1.355}]
r poly 1.005 [expr {$y5 + 1.1}] 1.155 $y
pcon 1.08 $y
r li 0.995 $y 1.165 [expr {$y4 - 1.275}]
mcon 0.86 [expr {$y5 + 0.5}]
r m1 0.715 [expr {$y5 + 0.385}] 1.43 [expr {$y5 + 0.615}]
via1 1.3 [expr {$y5 + 0.5}]
foreach x {-1.3 0.22 1.3 -0.22} { mcon $x $y5 }
vdd $y5 -1.155 0.075
set yse [expr {$y5 - 0.74}]
foreach x {-1.08 0} {
    col poly $x $yse [expr {$y5 - 0.2}]
    pcon $x $yse h
}
bar li -1.165 0.085 $yse
mcon -1.08 $yse
bar m1 -1.43 -0.935 $yse
via1 -1.3 $yse
set ynt -26.75
tap n $ynt -0.7 -0.05
r nwell -$E [expr {$ynt - 0.305}] $E -20.20
# enable inverter n side
set yE0 -27.65
fet nfet_01v8 $en_n 0 $yE0
set y [expr {$yE0 + 0.485}]
r poly -0.075 [expr {$yE0 + 0.2}] 0.075 $y
pcon 0 $y h
bar li -1.385 0.165 $y
mcon -1.3 $y
via1 -1.3 $y
r m2 -1.43 $y -1.17 $yse
mcon -0.22 $y5
mcon -0.22 $yE0
r li 0.135 [expr {$yE0 - 0.535}] 0.305 $yE0
mcon 0.22 [expr {$yE0 - 0.45}]
r m1 -0.13 [expr {$yE0 - 0.565}] 0.365 [expr {$yE0 - 0.335}]
via1 0 [expr {$yE0 - 0.45}]

# OUTPUT LATCH
# detectors: DB left, DBB right, heads below them
set yn2 -28.63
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
# ENB down the left of the axis
r m1 -0.445 $ye -0.305 [expr {$y5 + 0.115}]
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

# LINES THROUGH THE PERIPHERY
m m2 0.62 [expr {$yR4 - 0.485}] 0.88 $yE
r m2 -0.13 $ypb 0.13 $yF
m m2 [expr {$E - 0.14}] $ypb [expr {$E + 0.14}] -0.30
# VDD over the array on metal 4, SE across
set yv -3.30
foreach x [list -$E $E] {
    foreach y [list $yv $yt] { via2 $x $y ; via3 $x $y }
    col m4 $x $yv $yt 0.15
}
set yse3 -20.80
via2 -1.3 $yse3
rail m3 [expr {$yse3 - 0.15}] [expr {$yse3 + 0.15}]

# TOP CELLS
# the AND's data inputs on DB and DBB (column) or VDD (column_ref)
proc and_inputs {net} {
    global yand
    foreach y $yand {
        if {$net eq "DB"} { foreach x {-0.75 0.75} { via1 $x $y } } else { vdd $y -0.605 0.605 }
    }
}
proc ports {} {
    global E rows yw ym yd yse3 yQp yNq
    foreach {i ywr yrd} $rows {
        pin WR$i m1 -1.4 $ywr
        pin RD$i m1 -1.4 $yrd
    }
    foreach {name layer x y} [list WBL m2 -1.3 2.6 RBL m2 -0.65 2.6 VSS m2 0 2.6 \
            RBLB m2 0.65 2.6 WBLB m2 1.3 2.6 VDDA m2 -$E 2.6 VDD m2 -$E -5.0 \
            PCH_B m3 -1.4 $yw WD m1 -1.4 [expr {$ym - 0.695}] SE m3 -1.4 $yse3 \
            D_B m3 -1.2 [expr {$yd - 0.695}] D m3 1.2 [expr {$yd - 0.695}] \
            Q m1 0 [expr {($yQp + $yNq) / 2}]] {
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
