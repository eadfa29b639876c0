# Sense amplifier: coupling gates, precharge and equalizer, cross-coupled
# pairs and tail. Origin on the top edge, below the write driver; the block
# reaches down to -10.65. Pairs mirror about the centre line, tail on it.

# SIZES
# W L in um from the leaf netlist, per finger where folded
set sa_cn {1.0 0.15} ; set sa_cp {1.0 0.15} ; set sa_pr {0.42 0.15}
set sa_eq {0.84 0.15} ; set sa_pair {1.0 0.5} ; set sa_tail {1.0 0.15} ;# tail 2.0 in 2

# SENSE AMPLIFIER
# coupling gates, precharge and equalizer, pairs, tail on the axis
set ya -1.0 ; set ytap -2.15 ; set yb -3.045 ; set yc -4.58 ; set yp -5.23
set yD -6.155 ; set yE -8.17 ; set yF -9.64
cellname create sense_amp
load sense_amp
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
set y -3.89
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
foot $yF 0.91
# TAIL out to the right-hand track
r m1 0 [expr {$yF - 0.89}] 1.43 [expr {$yF - 0.66}]
via1 1.3 [expr {$yF - 0.775}]
# edges for the assembly's lines: RBL and RBLB up on metal 2 at 0.75 from
# the axis, DB and DBB down on the same tracks, VSS on the axis, PCH_B up on
# metal 3 on the axis, TAIL on metal 2 at 1.3, and the place kept for VDD's
# via stack from metal 4 at the edges
set edge(sense_amp,RBL) $ya
set edge(sense_amp,DB) $yE
set edge(sense_amp,VSS) $yF
set edge(sense_amp,PCH_B) $yp
set edge(sense_amp,TAIL) [expr {$yF - 0.775}]
set edge(sense_amp,VDD) -0.45
