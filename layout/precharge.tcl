# Bitline precharge and equalizers, above the array. Origin on the bottom
# edge, where the array's last cell ends; the n-well and its tap on VDD.

# SIZES
# W L in um from the leaf netlist
set pch_pu {0.84 0.15} ; set pch_eq {0.42 0.15}

# PRECHARGE
# read pair, then write pair, each with its equalizer
set yq 0.79 ; set yr [expr {$yq + 0.845}]
set yq2 [expr {$yr + 0.845}] ; set yw [expr {$yq2 + 0.845}] ; set yt [expr {$yw + 0.76}]
cellname create precharge
load precharge
fet pfet_01v8_hvt $pch_eq 0 $yq
fet pfet_01v8_hvt $pch_eq 0 $yq2
foreach s {-1 1} {
    fet pfet_01v8_hvt $pch_pu [expr {$s * 0.9}] $yr 90
    fet pfet_01v8_hvt $pch_pu [expr {$s * 1.065}] $yw 90
}
r nwell -$E 0.40 $E [expr {$yt + 0.31}]
tap n $yt
m m2 0.62 0 0.88 [expr {$yr - 0.22}]
m m2 1.17 0 1.43 [expr {$yw - 0.22}]
m m2 [expr {$E - 0.14}] 0.30 [expr {$E + 0.14}] [expr {$yt + 0.16}]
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
# edges: PCH_B on metal 3 and VDD at the tap, for the assembly's lines
set edge(precharge,PCH_B) $yw
set edge(precharge,VDD) $yt
