set plots_benches [file join [file dirname [file dirname [file normalize [info script]]]] benches]
source [file join $plots_benches sequence.tcl]
source [file join $plots_benches energy.tcl]
source [file join $plots_benches snm.tcl]

namespace eval plots {
    variable sequence_file [file join $::plots_benches slice_sequence.txt]
    variable font "DejaVu Sans,9"
    variable colours {#1f4e9c #c0392b #27864a #d08a00 #7b3fa0 #444444}
}

# RUN FOLDERS
# The one corner folder of a bench in a run: {folder corner}.
proc plots::corner_folder {run bench} {
    set found {}
    foreach folder [glob -nocomplain -types d -directory [file join $run spec $bench] *] {
        if {![string match *_sample_* [file tail $folder]]} {
            lappend found $folder
        }
    }
    if {[llength $found] != 1} {
        error "$run holds [llength $found] nominal corners of $bench, where one is wanted"
    }
    set folder [lindex $found 0]
    return [list $folder [file tail $folder]]
}

# Supply and temperature that signoff wrote into the deck: {vdd temp}.
proc plots::conditions {deck} {
    set fh [open $deck]
    set text [read $fh]
    close $fh
    if {![regexp -line {^\.param vdd=([-+0-9.eE]+)\s*$} $text -> vdd]
            || ![regexp -line {^\.temp ([-+0-9.eE]+)\s*$} $text -> temp]} {
        error "$deck names no supply or no temperature"
    }
    return [list $vdd $temp]
}

proc plots::condition_text {conditions} {
    lassign $conditions vdd temp
    return [format "%.2f V, %g C" $vdd $temp]
}

# signoff writes a drawn cell's extraction as CELL.spice, and a cell taken
# from its schematic as CELL.schematic.spice.
proc plots::form {run cell} {
    set extracted [file join $run netlists $cell.spice]
    if {[file exists $extracted]} {
        set fh [open $extracted]
        set first [gets $fh]
        close $fh
        if {[string match "* extracted by *" $first]} {
            return extracted
        }
        error "$extracted is neither an extraction nor named as a schematic"
    }
    if {[file exists [file join $run netlists $cell.schematic.spice]]} {
        return schematic
    }
    error "$run simulated no $cell"
}

# Figures that a bench's measure printed, as a dict.
proc plots::printed {folder} {
    set path [file join $folder post.log]
    if {![file readable $path]} {
        error "no post.log in $folder"
    }
    set fh [open $path]
    set figures [dict create]
    while {[gets $fh line] >= 0} {
        if {[regexp {^(\w+) = ([-+0-9.eE]+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    close $fh
    return $figures
}

proc plots::figure {figures name folder} {
    if {![dict exists $figures $name]} {
        error "$folder: the bench printed no $name"
    }
    return [dict get $figures $name]
}

# VALUES OF A SIGN-OFF
# {corner value} of one row over the plain corners of a values.csv.
proc plots::values {path row} {
    if {![file readable $path]} {
        error "no values file $path"
    }
    set fh [open $path]
    set header [gets $fh]
    if {$header ne "row,where,value,unit,netlist"} {
        close $fh
        error "$path: unknown header '$header'"
    }
    set found {}
    while {[gets $fh line] >= 0} {
        set fields [split $line ,]
        if {[lindex $fields 0] ne $row || ![regexp {^[a-z]+$} [lindex $fields 1]]} {
            continue
        }
        if {![string is double -strict [lindex $fields 2]]} {
            close $fh
            error "$path: $row at [lindex $fields 1] is '[lindex $fields 2]'"
        }
        lappend found [list [lindex $fields 1] [lindex $fields 2]]
    }
    close $fh
    return $found
}

# One figure of report.json, found by its key alone, since the plain Tcl
# that CI installs has no JSON reader.
proc plots::report_figure {path name} {
    set fh [open $path]
    set text [read $fh]
    close $fh
    set pattern "\"[string map {. \\.} $name]\":\\s*(\[-+0-9.eE\]+)"
    if {![regexp $pattern $text -> value]} {
        error "$path holds no figure $name"
    }
    return $value
}

# read_access over the sources: a list of {corner value conditions}, and a
# text naming where each came from. A source is the --out folder of signoff
# sim, or the report.json of a whole sign-off, whose figures at each corner
# stand in spec/values.csv beside it.
proc plots::access_sources {sources} {
    set corners {}
    set seen {}
    set names {}
    foreach source $sources {
        if {[file isfile $source]} {
            set run [file dirname $source]
            set values [plots::values [file join $run spec values.csv] read_access]
            set worst [plots::report_figure $source spec.read_access]
            set greatest [tcl::mathfunc::max {*}[lmap pair $values {lindex $pair 1}]]
            if {abs($greatest - $worst) > 1e-6 * abs($worst)} {
                error "$source gives read_access $worst, but its values file $greatest"
            }
        } else {
            set run $source
            set values [plots::values [file join $run spec values.csv] read_access]
        }
        if {![llength $values]} {
            error "$source holds no read_access"
        }
        if {[plots::form $run column] ne "extracted"} {
            error "$source simulated the column's schematic"
        }
        foreach pair $values {
            lassign $pair corner value
            if {$corner in $seen} {
                error "read_access at $corner is given twice"
            }
            lappend seen $corner
            set deck [file join $run spec slice $corner run.sp]
            set conditions [expr {[file exists $deck] ? [plots::condition_text [plots::conditions $deck]] : ""}]
            lappend corners [list $corner $value $conditions]
        }
        lappend names $source
    }
    return [list $corners [plots::shorten $names]]
}

# Runs named alike, as build/plots/slice_tt and build/plots/slice_ss, are
# written once: build/plots/slice_{tt,ss}.
proc plots::shorten {paths} {
    set stems [lsort -unique [lmap path $paths {regsub {_[a-z]+$} $path ""}]]
    if {[llength $paths] < 2 || [llength $stems] != 1 || [lindex $stems 0] in $paths} {
        return [join $paths ", "]
    }
    set stem [lindex $stems 0]
    set tails [lmap path $paths {string range $path [string length $stem]+1 end}]
    return "${stem}_\{[join $tails ,]\}"
}

# CROSSINGS NOTE
# From the note's tables: {commit rows}, each row {crossing condition value}.
proc plots::crossings {path column} {
    set fh [open $path]
    set lines [split [read $fh] \n]
    close $fh
    regexp {from the circuit of commit ([0-9a-f]+)} [join $lines " "] -> commit
    if {![info exists commit]} {
        error "$path names no commit for its run"
    }
    if {![regexp {with the drawn column extracted} [join $lines " "]]} {
        error "$path does not say that its runs simulated the extracted column"
    }
    set conditions [dict create]
    set rows {}
    set header {}
    foreach line $lines {
        if {![string match "|*|" [string trim $line]]} {
            set header {}
            continue
        }
        set cells [lmap cell [lrange [split [string trim $line] |] 1 end-1] {string trim $cell}]
        if {![llength $header]} {
            set header $cells
            continue
        }
        if {[string match "---*" [lindex $cells 0]]} {
            continue
        }
        if {[lindex $header 1] eq "Condition"} {
            dict set conditions [lindex $cells 0] [lindex $cells 1]
        }
        set index [lsearch -exact $header $column]
        if {[lindex $header 0] eq "Crossing" && $index >= 0} {
            set value [lindex $cells $index]
            if {![string is double -strict $value]} {
                error "$path: $column of [lindex $cells 0] is '$value'"
            }
            lappend rows [list [lindex $cells 0] $value]
        }
    }
    if {![llength $rows]} {
        error "$path has no table with a $column column"
    }
    set result {}
    foreach row $rows {
        lassign $row crossing value
        if {![dict exists $conditions $crossing]} {
            error "$path gives no condition for $crossing"
        }
        lappend result [list $crossing [dict get $conditions $crossing] $value]
    }
    return [list $commit $result]
}

# MEASURES OF THE PLOTS
# Energy drawn from a source since from, in fJ, at every sample up to to: a
# list of {ns fJ}, by the trapezoid rule on the current into the + terminal.
proc plots::cumulative {times currents vdd from to} {
    set result [list [list [expr {$from * 1e9}] 0.0]]
    set energy 0.0
    set previous_time $from
    set previous [waves::value_at $times $currents $from]
    foreach time $times current $currents {
        if {$time <= $from} {
            continue
        }
        if {$time >= $to} {
            set current [waves::value_at $times $currents $to]
            set time $to
        }
        set energy [expr {$energy - $vdd * ($time - $previous_time) * ($current + $previous) / 2.0 * 1e15}]
        lappend result [list [expr {$time * 1e9}] $energy]
        set previous_time $time
        set previous $current
        if {$time >= $to} {
            break
        }
    }
    return $result
}

# Largest square of the smaller lobe, as {q qb side}: its corner on the first
# curve, and its side, which snm::hold_margin gives. The square's diagonal
# lies on the 45 degree line where the lobe is widest; the separation is
# linear between the offsets that snm::separations lists, so that line is one
# of them. The lobes are told apart by the sign of the separation, as
# snm::hold_margin does.
proc plots::square {first second} {
    set side [snm::hold_margin $first $second]
    if {$side <= 0} {
        error "the butterfly has no second lobe"
    }
    set widest {}
    set previous ""
    foreach point [snm::separations $first $second] {
        set separation [lindex $point 1]
        set sign [expr {abs($separation) <= $snm::touch ? 0 : ($separation > 0 ? 1 : -1)}]
        if {$sign != $previous} {
            lappend widest [list $sign $point]
        } elseif {abs($separation) > abs([lindex $widest end 1 1])} {
            lset widest end 1 $point
        }
        set previous $sign
    }
    set best ""
    foreach lobe [lrange $widest 1 end-1] {
        lassign $lobe sign point
        if {$sign != 0 && ($best eq "" || abs(abs([lindex $point 1]) - $side) < abs(abs([lindex $best 1]) - $side))} {
            set best $point
        }
    }
    lassign $best offset separation
    if {$best eq "" || abs(abs($separation) - $side) > 1e-9} {
        error "no lobe of the butterfly is $side V wide"
    }
    set q [snm::meet [snm::rotate $first] $offset]
    if {$separation < 0} {
        set q [expr {$q + $separation}]
    }
    return [list $q [expr {$q + $offset}] $side]
}

# GNUPLOT
proc plots::quote {text} {
    return "\"[string map {\\ \\\\ \" \\\" \n \\n} $text]\""
}

proc plots::datablock {name rows} {
    set text "\$$name << EOD\n"
    foreach row $rows {
        append text [join $row " "] \n
    }
    append text "EOD\n"
    return $text
}

proc plots::terminal {out width height} {
    variable font
    return [join [list \
        "set terminal pngcairo size $width,$height font [plots::quote $font] noenhanced" \
        "set output [plots::quote $out]" \
        "set encoding utf8" \
        "set grid lc rgb '#dddddd'" \
        ""] \n]
}

proc plots::footer {text} {
    return "set label 99 [plots::quote $text] at screen 0.01, screen 0.02 font ',7' tc rgb '#555555'\n"
}

proc plots::draw {script out} {
    if {[catch {exec gnuplot << $script 2>@1} output]} {
        error "gnuplot failed on $out: $output"
    }
    if {[string trim $output] ne ""} {
        puts stderr $output
    }
    if {![file exists $out] || [file size $out] == 0} {
        error "gnuplot wrote no $out"
    }
}

# READ AT ONE CORNER
# The first read that changes Q, from its CLK edge to the next one.
proc plots::read_plot {out run} {
    variable sequence_file
    variable colours
    lassign [plots::corner_folder $run slice] folder corner
    set conditions [plots::conditions [file join $folder run.sp]]
    set vdd [lindex $conditions 0]
    set table [waves::read [file join $folder slice.dat]]
    set times [waves::column $table time]

    set rows [waves::sequence $sequence_file]
    set q 1
    set chosen ""
    foreach row $rows next [lrange $rows 1 end] {
        lassign $row op line data rise
        if {$op eq "R" && $data != $q && $next ne ""} {
            set chosen [list $line $data $rise [lindex $next 3]]
            break
        }
        if {$op eq "R"} {
            set q $data
        }
    }
    if {$chosen eq ""} {
        error "$sequence_file has no read that changes Q"
    }
    lassign $chosen line data rise next_rise
    set edge [sequence::clock_edge $times [waves::column $table v(clk)] $vdd $rise]
    set next_edge [sequence::clock_edge $times [waves::column $table v(clk)] $vdd $next_rise]
    set from [expr {$edge - 0.5}]
    set to [expr {$next_edge + 0.2}]

    set names [list v(clk) v(rd$line) v(se) v(xcolumn.tail) v(rbl) v(rblb) v(xcolumn.db) v(xcolumn.dbb) v(q)]
    set columns [lmap name $names {waves::column $table $name}]
    set data_rows {}
    set index 0
    foreach time $times {
        set ns [expr {$time * 1e9}]
        if {$ns >= $from && $ns <= $to} {
            lappend data_rows [list [format %.4f [expr {$ns - $edge}]] {*}[lmap column $columns {format %.4f [lindex $column $index]}]]
        }
        incr index
    }

    # the low read line, held once the tail opens, as CLK falls
    set low_line [expr {$data ? "rblb" : "rbl"}]
    set clock_fall [waves::crossings $times [waves::column $table v(clk)] [expr {$vdd / 2}] fall [expr {$edge * 1e-9}] [expr {$next_edge * 1e-9}]]
    if {[llength $clock_fall] != 1} {
        error "CLK falls [llength $clock_fall] times in the read at $rise ns"
    }
    set held [waves::value_at $times [waves::column $table v($low_line)] [lindex $clock_fall 0]]
    set form [plots::form $run column]

    set title [format "Read of %d from row %d: slice bench at %s (%s), column %s" \
        $data $line $corner [plots::condition_text $conditions] $form]
    set script [plots::terminal $out 800 540]
    append script [plots::datablock wave $data_rows]
    append script [plots::footer "signoff sim signoff/sram9t.toml slice --corner $corner --samples 0 --out $run; drawn by doc/plots.tcl"]
    lassign $colours blue red green amber violet grey
    set xmax [expr {$to - $edge}]
    append script "
set multiplot title [plots::quote $title]
set lmargin at screen 0.09
set rmargin at screen 0.84
set xrange \[-0.5:$xmax\]
set key outside right top Left reverse samplen 2
set format x ''
set ylabel 'V'
set yrange \[-0.15:[expr {$vdd + 0.25}]\]
set tmargin at screen 0.91
set bmargin at screen 0.64
plot \$wave u 1:2 w l lw 2 lc rgb '$grey' t 'CLK', \
     '' u 1:3 w l lw 2 lc rgb '$amber' t 'RD$line', \
     '' u 1:4 w l lw 2 lc rgb '$green' t 'SE', \
     '' u 1:5 w l lw 2 lc rgb '$violet' t 'TAIL'
unset label 99
set yrange \[*:*\]
set tmargin at screen 0.61
set bmargin at screen 0.34
set label 1 [plots::quote [format "[string toupper $low_line] held at %.2f V once TAIL falls" $held]] at graph 0.3, first [expr {$held + 0.3}] tc rgb '$grey'
plot \$wave u 1:6 w l lw 2 lc rgb '$blue' t 'RBL', \
     '' u 1:7 w l lw 2 lc rgb '$red' t 'RBLB', \
     '' u 1:8 w l lw 1.5 dt 2 lc rgb '$blue' t 'DB', \
     '' u 1:9 w l lw 1.5 dt 2 lc rgb '$red' t 'DB#'
unset label 1
set format x '%g'
set xlabel 'time from the CLK edge (ns)'
set yrange \[-0.15:[expr {$vdd + 0.25}]\]
set tmargin at screen 0.31
set bmargin at screen 0.12
plot \$wave u 1:10 w l lw 2 lc rgb '$grey' t 'Q'
unset multiplot
"
    plots::draw $script $out
}

# READ ENERGY
# Energy of each path's supply over the energy bench's own window, with the
# saving that the bench printed.
proc plots::energy_plot {out run} {
    variable colours
    lassign [plots::corner_folder $run energy] folder corner
    set conditions [plots::conditions [file join $folder run.sp]]
    set vdd [lindex $conditions 0]
    set table [waves::read [file join $folder energy.dat]]
    set times [waves::column $table time]
    set printed [plots::printed $folder]
    set saving [plots::figure $printed saving_pct $folder]

    set windows [energy::windows $times [waves::column $table v(clk)] $vdd $energy::writes]
    set from [lindex $windows 0 0]
    set to [lindex $windows end 1]
    set self [plots::cumulative $times [waves::column $table i(vself)] $vdd $from $to]
    set ref [plots::cumulative $times [waves::column $table i(vref)] $vdd $from $to]
    set self_fj [lindex $self end 1]
    set ref_fj [lindex $ref end 1]
    foreach {name value} [list energy_self_fj $self_fj energy_ref_fj $ref_fj] {
        set bench [plots::figure $printed $name $folder]
        if {abs($value - $bench) > 0.5} {
            error "$name sums to $value fJ here, where the bench printed $bench"
        }
    }
    set origin [lindex $self 0 0]
    set data_rows {}
    foreach a $self b $ref {
        lappend data_rows [list [format %.4f [expr {[lindex $a 0] - $origin}]] [format %.3f [lindex $a 1]] [format %.3f [lindex $b 1]]]
    }

    foreach cell {column column_ref} {
        if {[plots::form $run $cell] ne "extracted"} {
            error "$run simulated the schematic of $cell"
        }
    }
    set title [format "Read energy: energy bench at %s (%s), column and column_ref extracted" \
        $corner [plots::condition_text $conditions]]
    lassign $colours blue red green amber violet grey
    set script [plots::terminal $out 800 460]
    append script [plots::datablock energy $data_rows]
    append script [plots::footer "signoff sim signoff/sram9t.toml energy --corner $corner --samples 0 --out $run; drawn by doc/plots.tcl"]
    append script "set title [plots::quote $title]\n"
    set index 0
    foreach window $windows bit $energy::expected {
        lassign $window start stop
        set start [expr {($start - $from) * 1e9}]
        set stop [expr {($stop - $from) * 1e9}]
        if {$index > 0} {
            append script "set arrow [expr {$index + 1}] from $start, graph 0 to $start, graph 1 nohead dt 3 lc rgb '$grey'\n"
        }
        append script "set label [expr {$index + 1}] [plots::quote "read of $bit"] at [expr {($start + $stop) / 2}], graph 0.95 center\n"
        incr index
    }
    set xmax [expr {($to - $from) * 1e9}]
    append script "
set xrange \[0:[expr {$xmax * 1.2}]\]
set xtics 0, 20, $xmax
set yrange \[0:[expr {100 * ceil(max($self_fj, $ref_fj) * 1.15 / 100)}]\]
set xlabel [plots::quote "time from the first read's CLK edge (ns)"]
set ylabel [plots::quote "energy from the path's supply (fJ)"]
set bmargin 5
set key left top Left reverse at graph 0.02, graph 0.88
set label 10 [plots::quote [format "%.0f fJ" $ref_fj]] at $xmax, $ref_fj offset 1, 0 tc rgb '$red'
set label 11 [plots::quote [format "%.0f fJ" $self_fj]] at $xmax, $self_fj offset 1, 0 tc rgb '$blue'
set label 12 [plots::quote [format "saving %.2f %%" $saving]] at $xmax, [expr {($self_fj + $ref_fj) / 2}] offset 1, 0
set arrow 10 from $xmax, $self_fj to $xmax, $ref_fj heads size screen 0.008, 90 lw 1.5
plot \$energy u 1:3 w l lw 2 lc rgb '$red' t 'reference amplifier (tail on SE)', \
     '' u 1:2 w l lw 2 lc rgb '$blue' t 'self-shutting amplifier'
"
    plots::draw $script $out
}

# HOLD BUTTERFLY
proc plots::butterfly_plot {out run} {
    variable colours
    lassign [plots::corner_folder $run snm] folder corner
    set conditions [plots::conditions [file join $folder run.sp]]
    set vdd [lindex $conditions 0]
    lassign [snm::load $folder $vdd] first second
    lassign [plots::square $first $second] q qb side
    set printed [plots::figure [plots::printed $folder] hold_mv $folder]
    if {abs($side * 1000.0 - $printed) > 0.1} {
        error "the square's side is [expr {$side * 1000.0}] mV, where the bench printed $printed"
    }

    set blocks ""
    foreach name {first second} {
        lassign [set $name] qs qbs
        append blocks [plots::datablock $name [lmap a $qs b $qbs {list [format %.5f $a] [format %.5f $b]}]]
    }
    set form [plots::form $run bitcell]
    set title [format "Hold butterfly: snm bench at %s (%s), bit cell %s alone, no mismatch" \
        $corner [plots::condition_text $conditions] $form]
    lassign $colours blue red green amber violet grey
    set script [plots::terminal $out 600 560]
    append script $blocks
    append script [plots::footer "signoff sim signoff/sram9t.toml snm --corner $corner --samples 0 --out $run; drawn by doc/plots.tcl"]
    set top [expr {$vdd + 0.05}]
    set x1 [expr {$q + $side}]
    set y1 [expr {$qb + $side}]
    append script "
set title [plots::quote $title] font ',8'
set size ratio -1
set xrange \[-0.05:$top\]
set yrange \[-0.05:$top\]
set xlabel 'Q (V)'
set ylabel 'QB (V)'
set key right top
set object 1 rect from $q, $qb to $x1, $y1 fs empty border lc rgb '$green' lw 2
set bmargin 5
set label 1 [plots::quote [format "largest square %.0f mV" [expr {$side * 1000.0}]]] at [expr {($q + $x1) / 2}], $y1 center offset 0, 0.8 tc rgb '$green'
plot \$first u 1:2 w l lw 2 lc rgb '$blue' t 'QB with Q forced', \
     \$second u 1:2 w l lw 2 lc rgb '$red' t 'Q with QB forced'
"
    plots::draw $script $out
}

# ACCESS OVER CORNERS AND CROSSINGS
proc plots::access_plot {out note args} {
    variable colours
    if {![llength $args]} {
        error "access needs a report.json or slice runs"
    }
    lassign [plots::access_sources $args] corners sources
    lassign [plots::crossings $note read_access] commit crossings
    set limit 6
    set stretch 4

    set bars {}
    set tics {}
    set position 0
    foreach corner {tt ss ff sf fs} {
        set index [lsearch -exact -index 0 $corners $corner]
        if {$index < 0} {
            error "no read_access at $corner in $sources"
        }
        lassign [lindex $corners $index] - value conditions
        lappend bars [list $position $value 0]
        lappend tics "[plots::quote "$corner\n[string map {", " "\n"} $conditions]"] $position"
        incr position
    }
    incr position
    set split [expr {$position - 1}]
    foreach crossing $crossings {
        lassign $crossing - condition value
        lappend bars [list $position $value 1]
        set parts [split $condition ,]
        lappend tics "[plots::quote [join [lmap part $parts {string trim $part}] \n]] $position"
        incr position
    }

    lassign $colours blue red green amber violet grey
    set script [plots::terminal $out 800 460]
    append script [plots::datablock bars $bars]
    set kind [expr {[string match *.json $sources] ? "sign-off report" : "signoff sim runs"}]
    append script [plots::footer "drawn by doc/plots.tcl"]
    append script "
set title 'Read access, CLK to valid Q: slice bench, column extracted' offset 0, 0.6
set label 98 [plots::quote "corners from the $kind $sources; crossings from $note, run of commit $commit"] at screen 0.5, screen 0.925 center font ',8'
set bmargin 6
set xrange \[-0.7:[expr {$position - 0.3}]\]
set yrange \[0:7\]
set ytics 0, 1, 7
set ylabel 'access time (ns)'
set xtics ([join $tics ", "]) scale 0 font ',8'
set grid noxtics ytics
set style fill solid 0.7 border -1
set boxwidth 0.6
set arrow 1 from graph 0, first $limit to graph 1, first $limit nohead lw 2 lc rgb '$red'
set label 1 'limit $limit ns' at graph 0.99, first $limit right offset 0, 0.6 tc rgb '$red'
set arrow 2 from graph 0, first $stretch to graph 1, first $stretch nohead lw 1.5 dt 2 lc rgb '$amber'
set label 2 'stretch $stretch ns' at graph 0.99, first $stretch right offset 0, 0.6 tc rgb '$amber'
set arrow 3 from $split, graph 0 to $split, graph 0.8 nohead dt 3 lc rgb '$grey'
set label 3 'sign-off corners' at [expr {($split - 1) / 2.0}], first 5.2 center
set label 4 'crossings outside CI' at [expr {($split + $position - 1) / 2.0}], first 5.2 center
unset key
plot \$bars u 1:(\$3 == 0 ? \$2 : 1/0) w boxes lc rgb '$blue', \
     \$bars u 1:(\$3 == 1 ? \$2 : 1/0) w boxes lc rgb '$green', \
     \$bars u 1:2:(sprintf('%.2f', \$2)) w labels offset 0, 0.7 font ',8'
"
    plots::draw $script $out
}

proc plots::main {argv} {
    set usage "usage: tclsh doc/plots.tcl read|energy|butterfly OUT.png RUN, or access OUT.png CROSSINGS_NOTE SOURCE..."
    lassign $argv kind out
    set rest [lrange $argv 2 end]
    switch -- $kind {
        read - energy - butterfly {
            if {[llength $rest] != 1} {
                error $usage
            }
            plots::${kind}_plot $out [lindex $rest 0]
        }
        access {
            if {[llength $rest] < 2} {
                error $usage
            }
            plots::access_plot $out {*}$rest
        }
        default {
            error $usage
        }
    }
    puts "$out: [file size $out] bytes"
}

if {[info exists argv0] && [file tail $argv0] eq "plots.tcl"} {
    if {[catch {plots::main $argv} message]} {
        puts stderr "plots: $message"
        exit 1
    }
}
