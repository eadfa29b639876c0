source [file join $::root benches offset_spread.tcl]

# A run folder as signoff sim leaves it: each sample's command.log and the
# rows of values.csv, from a dict of corner to the offsets of samples 1, 2,
# and so on. The sigma rows are given as {corner count sigma}.
proc run_folder {name corners rows} {
    set run [makeDirectory $name]
    foreach {corner values} $corners {
        set number 0
        foreach value $values {
            set folder [file join $run spec offset ${corner}_sample_[incr number]]
            file mkdir $folder
            set fh [open [file join $folder command.log] w]
            puts $fh "offset_mv = $value\nq_at_high_split = 0"
            close $fh
        }
    }
    set lines [list row,where,value,unit,netlist]
    foreach row $rows {
        lassign $row corner count sigma
        lappend lines "sense_offset,\"$corner, sigma of $count samples\",$sigma,mV,extracted"
        lappend lines "sense_offset_mean,\"$corner, mean of $count samples\",0.5,mV,extracted"
    }
    set fh [open [file join $run spec values.csv] w]
    puts $fh [join $lines \n]
    close $fh
    return $run
}

proc spread_post {run} {
    set failed [catch {exec [info nameofexecutable] [file join $::root benches offset_spread.tcl] $run 2>@1} output options]
    if {!$failed} {
        return [list 0 $output]
    }
    regsub {\nchild process exited abnormally$} $output {} output
    return [list [lindex [dict get $options -errorcode] 2] $output]
}

# Fifteen samples at 0 mV and one at 16: mean 1, sigma 4, the outlier
# 3.75 sigmas out.
set flat [lrepeat 15 0]

# FIGURES
test spread-outlier-last "one sample of 16 at 16 mV, last, lies 3.75 sigmas out" -body {
    set samples [dict create]
    for {set n 1} {$n <= 15} {incr n} {
        dict set samples $n 0
    }
    dict set samples 16 16
    set figures [spread::figures $samples]
    dict with figures {
        list $samples [format %.3f $mean_mv] [format %.3f $sigma_mv] [format %.3f $largest_sigmas] $farthest $beyond
    }
} -result {16 1.000 4.000 3.750 16 16}

test spread-outlier-first "the same sample first, and negative, is found first" -body {
    set samples [dict create 1 -16]
    for {set n 2} {$n <= 16} {incr n} {
        dict set samples $n 0
    }
    set figures [spread::figures $samples]
    dict with figures {
        list [format %.3f $mean_mv] [format %.3f $sigma_mv] [format %.3f $largest_sigmas] $farthest $beyond
    }
} -result {-1.000 4.000 3.750 1 1}

test spread-none-beyond "1, 2, 3, 4 and 6 mV: sample 5 farthest at 1.456 sigmas, none beyond 3" -body {
    set figures [spread::figures {1 1 2 2 3 3 4 4 5 6}]
    dict with figures {
        list [format %.3f $mean_mv] [format %.4f $sigma_mv] [format %.3f $largest_sigmas] $farthest $beyond
    }
} -result {3.200 1.9235 1.456 5 {}}

test spread-too-few "two samples give no sigma" -body {
    spread::figures {1 1 2 2}
} -returnCodes error -match glob -result "2 samples are too few*"

test spread-no-spread "equal samples give no sigma" -body {
    spread::figures {1 3 2 3 3 3}
} -returnCodes error -match glob -result "*no sigma*"

# SCRIPT
test spread-run "each corner of a run, its figures and its outlier" -body {
    spread_post [run_folder spread_run [list fs [concat $flat 16] sf {1 2 3 4 6}] {{fs 16 4.0} {sf 5 1.9235384061671346}}]
} -cleanup {
    removeDirectory spread_run
} -result {0 {fs_samples = 16
fs_mean_mv = 1.000
fs_sigma_mv = 4.000
fs_largest_sigmas = 3.750
fs_farthest_sample = 16
fs_beyond_3sigma = 16
sf_samples = 5
sf_mean_mv = 3.200
sf_sigma_mv = 1.924
sf_largest_sigmas = 1.456
sf_farthest_sample = 5
sf_beyond_3sigma = none}}

test spread-missing-run "a folder without offset runs fails" -body {
    spread_post [makeDirectory spread_empty]
} -cleanup {
    removeDirectory spread_empty
} -match glob -result {1 {offset_spread: no offset runs in *spread_empty/spec/offset}}

test spread-failed-sample "a sample whose search printed no offset fails" -body {
    set run [run_folder spread_failed [list fs {1 2 3 4 6}] {{fs 5 1.9235384061671346}}]
    set fh [open [file join $run spec offset fs_sample_3 command.log] w]
    puts $fh "offset: Q ends at 0.95 V, neither high nor low"
    close $fh
    spread_post $run
} -cleanup {
    removeDirectory spread_failed
} -match glob -result {1 {offset_spread: *fs_sample_3/command.log holds 0 lines of offset_mv}}

test spread-garbled-sample "a garbled offset fails" -body {
    spread_post [run_folder spread_garbled [list fs {1 2 3.1.4 4 6}] {{fs 5 1.9235384061671346}}]
} -cleanup {
    removeDirectory spread_garbled
} -match glob -result {1 {offset_spread: *fs_sample_3/command.log: offset_mv '3.1.4' is not a number}}

test spread-no-values "a run without values.csv fails" -body {
    set run [run_folder spread_no_values [list fs {1 2 3 4 6}] {{fs 5 1.9235384061671346}}]
    file delete [file join $run spec values.csv]
    spread_post $run
} -cleanup {
    removeDirectory spread_no_values
} -match glob -result {1 {offset_spread: no file *values.csv}}

test spread-garbled-values "a garbled line of values.csv fails" -body {
    set run [run_folder spread_garbled_values [list fs {1 2 3 4 6}] {{fs 5 1.9235384061671346}}]
    set fh [open [file join $run spec values.csv] a]
    puts $fh "sense_offset,fs sigma"
    close $fh
    spread_post $run
} -cleanup {
    removeDirectory spread_garbled_values
} -match glob -result {1 {offset_spread: *values.csv: cannot read 'sense_offset,fs sigma'}}

test spread-count-apart "a sample that signoff did not count fails" -body {
    spread_post [run_folder spread_count [list fs {1 2 3 4 6}] {{fs 4 1.9235384061671346}}]
} -cleanup {
    removeDirectory spread_count
} -result {1 {offset_spread: values.csv counts 4 samples at fs where the run holds 5}}

test spread-sigma-apart "a sigma that differs from signoff's fails" -body {
    spread_post [run_folder spread_sigma [list fs {1 2 3 4 6}] {{fs 5 3.847}}]
} -cleanup {
    removeDirectory spread_sigma
} -result {1 {offset_spread: values.csv gives a sigma of 3.847 mV at fs where the samples give 1.9235384061671346}}

test spread-no-row "samples at a corner without a sigma row fail" -body {
    spread_post [run_folder spread_no_row [list sf {1 2 3 4 6}] {{fs 5 1.9235384061671346}}]
} -cleanup {
    removeDirectory spread_no_row
} -result {1 {offset_spread: values.csv holds no sigma row at sf}}

rename run_folder {}
rename spread_post {}
unset flat
