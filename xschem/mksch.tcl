#!/usr/bin/env tclsh
# Types out an xschem schematic from a block description in xschem/src.
# Every device pin meets a named label, so the drawing is a labelled
# placement rather than a wired one.

set pdk $::env(PDK_ROOT)
set symbol_dir [file join $pdk sky130A libs.tech xschem sky130_fd_pr]

proc pin_offsets {model} {
    global symbol_dir
    set text [read [set fh [open [file join $symbol_dir $model.sym]]]][close $fh]
    set offsets {}
    foreach {- x1 y1 x2 y2 name} [regexp -all -inline {B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)} $text] {
        dict set offsets $name [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    }
    return $offsets
}

set ports {}
set devices {}

proc port {name direction} {
    lappend ::ports [list $name $direction]
}

# fet NAME MODEL {D G S B} W L NOTE
proc fet {name model nets width length {note ""}} {
    lappend ::devices [list $name $model $nets $width $length $note]
}

set source [lindex $argv 0]
source $source

set out [list "v {xschem version=3.4.6 file_version=1.2}" "G {}" "K {}" "V {}" "S {}" "E {}"]
lappend out "T {Typed out by xschem/mksch.tcl from xschem/src/[file tail $source]} -200 -80 0 0 0.3 0.3 {}"

# PORTS
set y 0
foreach port $ports {
    lassign $port name direction
    lappend out "C {devices/${direction}pin.sym} -200 $y 0 0 {name=p_$name lab=$name}"
    incr y 30
}

# DEVICES
set columns 4
set index 0
foreach device $devices {
    lassign $device name model nets width length note
    set x [expr {($index % $columns) * 360}]
    set y [expr {($index / $columns) * 220}]
    set offsets [pin_offsets $model]
    # junction areas of one finger with 0.29 um diffusion ends
    set area [format %.4g [expr {$width * 0.29}]]
    set perimeter [format %.4g [expr {2 * ($width + 0.29)}]]
    set squares [format %.4g [expr {0.29 / $width}]]
    lappend out "C {sky130_fd_pr/$model.sym} $x $y 0 0 {name=$name\nL=$length\nW=$width\nnf=1\nmult=1\nad=$area\npd=$perimeter\nas=$area\nps=$perimeter\nnrd=$squares nrs=$squares\nsa=0 sb=0 sd=0\nmodel=$model\nspiceprefix=X\n}"
    foreach pin {D G S B} net $nets {
        lassign [dict get $offsets $pin] px py
        lappend out "C {devices/lab_pin.sym} [expr {$x + $px}] [expr {$y + $py}] 0 [expr {$pin eq "G" ? 0 : 1}] {name=l_${name}_$pin lab=$net}"
    }
    if {$note ne ""} {
        lappend out "T {$note} [expr {$x - 20}] [expr {$y + 50}] 0 0 0.2 0.2 {}"
    }
    incr index
}

puts [join $out \n]
