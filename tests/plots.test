source [file join $::root doc plots.tcl]


proc plots_case {name} {
    return [file join $::root tests cases $name]
}

# A run folder of one bench, as signoff sim leaves it: the corner's deck
# with its supply and temperature, and a netlist of each cell.
proc plots_run {name bench corners cells} {
    set run [makeDirectory $name]
    foreach corner $corners {
        file mkdir [file join $run spec $bench $corner]
        makeFile ".temp -20\n.param vdd=1.8\n" [file join $run spec $bench $corner run.sp]
    }
    file mkdir [file join $run netlists]
    dict for {cell form} $cells {
        if {$form eq "extracted"} {
            makeFile "* $cell, extracted by Magic" [file join $run netlists $cell.spice]
        } else {
            makeFile "* $cell" [file join $run netlists $cell.schematic.spice]
        }
    }
    return $run
}

# Ideal inverters of snm.test: qb against q, stepping at threshold.
proc plots_step {threshold} {
    return [list [list 0 $threshold $threshold 1.8] {1.8 1.8 0 0}]
}

proc plots_mirror {curve} {
    return [list [lindex $curve 1] [lindex $curve 0]]
}

# RUN FOLDERS
test plots-corner-folder "the one nominal corner of a run, its samples left aside" -body {
    set run [plots_run plots_one slice {ss ss_sample_1 ss_sample_2} {column extracted}]
    lindex [plots::corner_folder $run slice] 1
} -result ss

test plots-corner-folder-two "a run of two nominal corners is refused" -body {
    plots::corner_folder [plots_run plots_two slice {tt ss} {column extracted}] slice
} -returnCodes error -match glob -result "* holds 2 nominal corners of slice, where one is wanted"

test plots-conditions "supply and temperature from the deck" -body {
    set run [plots_run plots_deck slice tt {column extracted}]
    plots::condition_text [plots::conditions [file join $run spec slice tt run.sp]]
} -result "1.80 V, -20 C"

test plots-form "extracted and schematic cells told apart" -body {
    set run [plots_run plots_form slice tt {column extracted bitcell schematic}]
    list [plots::form $run column] [plots::form $run bitcell]
} -result {extracted schematic}

test plots-form-missing "a cell that the run did not simulate is refused" -body {
    plots::form [plots_run plots_none slice tt {column extracted}] column_ref
} -returnCodes error -match glob -result "* simulated no column_ref"

# SIGN-OFF REPORT
test plots-values "read_access at the plain corners, in file order" -body {
    plots::values [file join [plots_case plots_report] spec values.csv] read_access
} -result {{tt 1.74207} {ss 2.69142} {ff 1.38642} {sf 2.43548} {fs 2.16695}}

test plots-report-figure "a figure of report.json by its key" -body {
    plots::report_figure [file join [plots_case plots_report] report.json] spec.read_access
} -result 2.69142

test plots-report-sources "a report's corners, with their conditions where the deck is kept" -body {
    lassign [plots::access_sources [list [file join [plots_case plots_report] report.json]]] corners
    lrange $corners 0 1
} -result {{tt 1.74207 {1.80 V, 25 C}} {ss 2.69142 {}}}

test plots-report-disagrees "a values file that disagrees with its report is refused" -body {
    set run [plots_run plots_disagree slice tt {column extracted}]
    makeFile "{\"figures\": {\"spec.read_access\": 2.5}}" [file join $run report.json]
    makeFile "row,where,value,unit,netlist\nread_access,tt,1.7,ns,schematic\nread_access,ss,2.6,ns,schematic" \
        [file join $run spec values.csv]
    plots::access_sources [list [file join $run report.json]]
} -returnCodes error -match glob -result "* gives read_access 2.5, but its values file 2.6"

test plots-schematic-source "a run on the column's schematic is refused" -body {
    set run [plots_run plots_schematic slice tt {column schematic}]
    makeFile "row,where,value,unit,netlist\nread_access,tt,1.7,ns,schematic" [file join $run spec values.csv]
    plots::access_sources [list $run]
} -returnCodes error -match glob -result "* simulated the column's schematic"

test plots-shorten "runs named alike are written once" -body {
    list [plots::shorten {build/plots/slice_tt build/plots/slice_ss}] [plots::shorten {a/report.json}] \
        [plots::shorten {build/a_tt build/b_ss}]
} -result [list "build/plots/slice_{tt,ss}" a/report.json "build/a_tt, build/b_ss"]

# CROSSINGS NOTE
test plots-crossings "each crossing's condition and figure, and the note's commit" -body {
    plots::crossings [file join [plots_case plots_note] crossings.md] read_access
} -result {0123abc {{ss-temp_85 {ss, 1.62 V, 85 C} 2.618} {tt-vdd_1p98 {tt, 1.98 V, 25 C} 1.481}}}

test plots-crossings-not-run "a figure that was not run is refused, not drawn as zero" -body {
    plots::crossings [file join [plots_case plots_note] crossings.md] "function (bits wrong)"
} -returnCodes error -match glob -result "*function (bits wrong) of tt-vdd_1p98 is 'not run'"

test plots-crossings-no-column "a figure the note does not hold is refused" -body {
    plots::crossings [file join [plots_case plots_note] crossings.md] read_energy
} -returnCodes error -match glob -result "* has no table with a read_energy column"

# CUMULATIVE ENERGY
# 2 uA drawn for 100 ns at 1.8 V is 360 fJ; the window starts and ends
# between samples.
test plots-cumulative "a steady current gives a straight line to 360 fJ" -body {
    set times {0 10e-9 60e-9 110e-9 120e-9}
    set currents {-1e-3 -2e-6 -2e-6 -2e-6 -1e-3}
    set result [plots::cumulative $times $currents 1.8 10e-9 110e-9]
    lmap point $result {lmap value $point {format %.1f $value}}
} -result {{10.0 0.0} {60.0 180.0} {110.0 360.0}}

# SQUARE OF THE SMALLER LOBE
test plots-square-side "the square has the side that snm::hold_margin gives" -body {
    lindex [plots::square [plots_step 0.6] [plots_mirror [plots_step 0.9]]] 2
} -result 0.6

test plots-square-inside "the square lies in the smaller lobe, between the curves" -body {
    lassign [plots::square [plots_step 0.6] [plots_mirror [plots_step 0.9]]] q qb side
    expr {$q > -1e-9 && $q + $side < 0.6 + 1e-9 && $qb > 0.9 - 1e-9 && $qb + $side < 1.8 + 1e-9}
} -result 1

test plots-square-swapped "the other lobe when it is the smaller" -body {
    lassign [plots::square [plots_step 0.9] [plots_mirror [plots_step 0.6]]] q qb side
    list $side [expr {$q > 0.9 - 1e-9 && $q + $side < 1.8 + 1e-9 && $qb > -1e-9 && $qb + $side < 0.6 + 1e-9}]
} -result {0.6 1}

# GNUPLOT
test plots-quote "quotes and line breaks reach gnuplot escaped" -body {
    plots::quote "a \"b\"\nc"
} -result {"a \"b\"\nc"}

test plots-butterfly-draws "a butterfly run gives a PNG" -body {
    set run [plots_run plots_snm snm tt {bitcell schematic}]
    foreach name {snm_q.dat snm_qb.dat} {
        file copy [file join [plots_case snm_step] $name] [file join $run spec snm tt $name]
    }
    makeFile "hold_mv = 900.0" [file join $run spec snm tt post.log]
    set out [file join $run butterfly.png]
    plots::butterfly_plot $out $run
    set fh [open $out rb]
    set magic [read $fh 4]
    close $fh
    string range $magic 1 3
} -result PNG

test plots-butterfly-disagrees "a square that disagrees with the printed margin is refused" -body {
    set run [plots_run plots_snm_wrong snm tt {bitcell schematic}]
    foreach name {snm_q.dat snm_qb.dat} {
        file copy [file join [plots_case snm_step] $name] [file join $run spec snm tt $name]
    }
    makeFile "hold_mv = 600.0" [file join $run spec snm tt post.log]
    plots::butterfly_plot [file join $run butterfly.png] $run
} -returnCodes error -match glob -result "the square's side is 900.0 mV, where the bench printed 600.0"
