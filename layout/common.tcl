# Drawing procedures that the column's block scripts share. Each block is
# drawn in a Magic cell of its own about its own origin: x from the column's
# centre line, y from the block's edge that column.tcl places.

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
# foot of two fingers on the axis, sources to VSS on metal 1 at y, gates
# joined and contacted on poly drop um below y
proc foot {y drop} {
    bar m1 -0.585 0.585 $y
    via1 0 $y
    m poly 0.145 [expr {$y - $drop}] 0.295 [expr {$y - $drop + 0.28}]
    r poly -0.295 [expr {$y - $drop}] 0.295 [expr {$y - $drop + 0.27}]
    pcon 0 [expr {$y - $drop + 0.135}] h
    mcon 0 [expr {$y - $drop + 0.135}]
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
# block cell, placed with its origin at height y of the parent
proc place {cell y {orient 0}} {
    box values 0 0 0 0
    if {$orient eq "v"} {
        getcell $cell v child 0 0 parent 0 ${y}um
    } else {
        getcell $cell child 0 0 parent 0 ${y}um
    }
}
