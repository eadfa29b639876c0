source [file join $::root benches energy.tcl]
source [file join $::root tests cases mkenergy.tcl]

# SYNTHETIC READS
# CLK crosses 0.9 V at 10, 110 and 210 ns, so the two windows span 200 ns.
# Each path draws a steady current inside them and 1 mA outside, which a
# wrong window would pick up. Vectors are breakpoint lists {ns value} over
# a common grid, and any of them can be replaced.
set grid {0 1 1.1 2 2.1 3 3.1 4 4.1 5 9.9 9.95 10.05 11 12 13 60 60.1 109.9 109.95 110.05 111 112 113 160 160.1
    209.9 209.95 210.05 211 215}

proc waveform {points time} {
    foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
        if {$time >= $t0 && $time <= $t1} {
            if {$time == $t1} {
                return $v1
            }
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / double($t1 - $t0)}]
        }
    }
    error "no breakpoint at $time ns"
}

proc synthetic {args} {
    set vectors [dict create \
        v(clk) {0 0 9.95 0 10.05 1.8 60 1.8 60.1 0 109.95 0 110.05 1.8 160 1.8 160.1 0 209.95 0
            210.05 1.8 215 1.8} \
        i(vself) {0 -1e-3 5 -1e-3 9.9 -2e-6 210.05 -2e-6 211 -1e-3 215 -1e-3} \
        i(vref) {0 -1e-3 5 -1e-3 9.9 -5e-6 210.05 -5e-6 211 -1e-3 215 -1e-3} \
        v(q_self) {0 0 11 0 12 1.8 111 1.8 112 0 215 0} \
        v(q_ref) {0 0 11 0 12 1.8 111 1.8 112 0 215 0} \
        v(rbl_self) {0 1.8 5 0.1 9.9 1.8 11 1.8 12 0.8 13 1.8 215 1.8} \
        v(rblb_self) {0 1.8 111 1.8 112 0.9 113 1.8 215 1.8} \
        v(rbl_ref) {0 1.8 11 1.8 12 0.05 13 1.8 215 1.8} \
        v(rblb_ref) {0 1.8 111 1.8 112 0.2 113 1.8 215 1.8}]
    foreach {name points} $args {
        dict set vectors $name $points
    }
    set table [dict create time [lmap time $::grid {expr {$time * 1e-9}}]]
    dict for {name points} $vectors {
        dict set table $name [lmap time $::grid {waveform $points $time}]
    }
    return $table
}

proc figures {table {vdd 1.8} {writes 0}} {
    set figures [energy::measure $table $vdd $writes]
    return [dict map {name value} $figures {
        format [expr {[string is integer $value] ? "%d" : "%.3f"}] $value
    }]
}

proc run_post {folder vdd} {
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_VDD) $vdd
    set failed [catch {exec [info nameofexecutable] [file join $::root benches energy.tcl] 2>@1} output options]
    unset ::env(SIGNOFF_DIR) ::env(SIGNOFF_VDD)
    if {!$failed} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        return -options $options $output
    }
    regsub {\nchild process exited abnormally$} $output {} output
    return [list [lindex $code 2] $output]
}

proc case {name} {
    return [file join $::root tests cases $name]
}

# ENERGY
# 2 uA and 5 uA over 200 ns at 1.8 V are 720 fJ and 1800 fJ.
test energy-known "steady currents give 720 and 1800 fJ, a 60% saving" -body {
    set figures [figures [synthetic]]
    dict with figures {
        list $energy_self_fj $energy_ref_fj $saving_pct
    }
} -result {720.000 1800.000 60.000}

test energy-swapped "self drawing more than ref gives a negative saving" -body {
    set figures [figures [synthetic i(vself) {0 -1e-3 5 -1e-3 9.9 -5e-6 210.05 -5e-6 211 -1e-3 215 -1e-3} \
        i(vref) {0 -1e-3 5 -1e-3 9.9 -2e-6 210.05 -2e-6 211 -1e-3 215 -1e-3}]]
    dict with figures {
        list $energy_self_fj $energy_ref_fj $saving_pct
    }
} -result {1800.000 720.000 -150.000}

test energy-supply "the energy scales with the supply, 648 fJ at 1.62 V" -body {
    dict get [figures [synthetic] 1.62] energy_self_fj
} -result 648.000

test energy-returned "a self path that returns charge to its source counts negative" -body {
    set figures [figures [synthetic i(vself) {0 -1e-3 5 -1e-3 9.9 1e-6 210.05 1e-6 211 -1e-3 215 -1e-3}]]
    dict with figures {
        list $energy_self_fj $saving_pct
    }
} -result {-360.000 120.000}

test energy-no-reference "a reference source that delivers nothing fails" -body {
    energy::measure [synthetic i(vref) {0 1e-6 215 1e-6}] 1.8
} -returnCodes error -match glob -result "*reference path drew no energy*"

test energy-writes "two write cycles ahead of the reads are left out of the windows" -body {
    set clock {0 0 1 0 1.1 1.8 2 1.8 2.1 0 3 0 3.1 1.8 4 1.8 4.1 0 9.95 0 10.05 1.8 60 1.8 60.1 0 109.95 0 110.05 1.8
        160 1.8 160.1 0 209.95 0 210.05 1.8 215 1.8}
    set figures [figures [synthetic v(clk) $clock] 1.8 2]
    dict with figures {
        list $energy_self_fj $energy_ref_fj $saving_pct
    }
} -result {720.000 1800.000 60.000}

test energy-writes-missing "a bench with write cycles whose clock lacks them fails" -body {
    energy::measure [synthetic] 1.8 2
} -returnCodes error -match glob -result "*CLK rises 3 times where the bench has 5 rises*"

# LOWEST READ BITLINE
test low-rbl-first "the deeper dip in the first read is the lowest, the dip before the window is not" -body {
    set figures [figures [synthetic]]
    dict with figures {
        list $low_rbl_self_v $low_rbl_ref_v
    }
} -result {0.800 0.050}

test low-rbl-second "the deeper dip in the second read is the lowest" -body {
    set figures [figures [synthetic v(rbl_self) {0 1.8 11 1.8 12 0.9 13 1.8 215 1.8} \
        v(rblb_self) {0 1.8 111 1.8 112 0.8 113 1.8 215 1.8} \
        v(rbl_ref) {0 1.8 11 1.8 12 0.2 13 1.8 215 1.8} \
        v(rblb_ref) {0 1.8 111 1.8 112 0.05 113 1.8 215 1.8}]]
    dict with figures {
        list $low_rbl_self_v $low_rbl_ref_v
    }
} -result {0.800 0.050}

# READ DATA
test read-right "Q at 1 then 0 on both paths counts no error" -body {
    dict get [figures [synthetic]] read_errors
} -result 0

test read-wrong-self "a self Q stuck at 1 is one error" -body {
    dict get [figures [synthetic v(q_self) {0 0 11 0 12 1.8 215 1.8}]] read_errors
} -result 1

test read-wrong-ref "a ref Q that never rises is one error" -body {
    dict get [figures [synthetic v(q_ref) {0 0 215 0}]] read_errors
} -result 1

test read-weak "a Q of 1.6 V, short of 90% of 1.8 V, is an error" -body {
    dict get [figures [synthetic v(q_self) {0 0 11 0 12 1.6 111 1.6 112 0 215 0}]] read_errors
} -result 1

# CLOCK
test clock-short "a clock that rises twice fails" -body {
    energy::measure [synthetic v(clk) {0 0 9.95 0 10.05 1.8 60 1.8 60.1 0 109.95 0 110.05 1.8 215 1.8}] 1.8
} -returnCodes error -match glob -result "*CLK rises 2 times*"

test clock-nan "a current holding nan fails" -body {
    set table [synthetic]
    dict set table i(vself) [lreplace [dict get $table i(vself)] 5 5 nan]
    energy::measure $table 1.8
} -returnCodes error -match glob -result "*i(vself) holds nan*"

# ENERGY BY WINDOW
# The generator's signals: self 120 + 80 fC in the read windows, 15 + 5 in
# the high phases, 60 + 40 in the precharges; ref 120 + 80, 30 + 10,
# 250 + 150, at 1.8 V.
proc generated {args} {
    set signals [mkenergy::signals]
    foreach {name points} $args {
        dict set signals $name $points
    }
    set path [makeFile [mkenergy::table $signals] energy_generated.dat]
    return [waves::read $path]
}

proc windows {table} {
    set figures [figures $table 1.8 17]
    lmap name {energy_self_read_fj energy_self_high_fj energy_self_precharge_fj energy_ref_read_fj
        energy_ref_high_fj energy_ref_precharge_fj} {dict get $figures $name}
}

test windows-known "each window's charge gives its energy: 360, 36 and 180 fJ, and 360, 72 and 720 fJ" -body {
    windows [generated]
} -result {360.000 36.000 180.000 360.000 72.000 720.000}

test windows-sum "the windows add up to the total and the saving stands" -body {
    set figures [figures [generated] 1.8 17]
    dict with figures {
        list [format %.3f [expr {$energy_self_read_fj + $energy_self_high_fj + $energy_self_precharge_fj}]] $energy_self_fj \
            [format %.3f [expr {$energy_ref_read_fj + $energy_ref_high_fj + $energy_ref_precharge_fj}]] $energy_ref_fj $saving_pct
    }
} -result {576.000 576.000 1152.000 1152.000 50.000}

test windows-second-read "the second read's precharge counts: 150 fC more there adds 270 fJ" -body {
    windows [generated i(VREF) [mkenergy::supply [mkenergy::windows {120 80} {30 10} {250 300}]]]
} -result {360.000 36.000 180.000 360.000 72.000 990.000}

test windows-first-read "so does the first read's high phase: 45 fC more adds 81 fJ" -body {
    windows [generated i(VSELF) [mkenergy::supply [mkenergy::windows {120 80} {60 5} {60 40}]]]
} -result {360.000 117.000 180.000 360.000 72.000 720.000}

test windows-read-edge "a pulse 2.2 ns after the rise lies in the high phase, not the read" -body {
    set pulses [mkenergy::windows {0 80} {15 5} {60 40}]
    lappend pulses {32.2 1.1 120}
    windows [generated i(VSELF) [mkenergy::supply $pulses]]
} -result {144.000 252.000 180.000 360.000 72.000 720.000}

test windows-fall-edge "the high phase ends at CLK's fall: a fall at 80 ns after the rise moves the first precharge pulse into it" -body {
    windows [generated v(CLK) [mkenergy::clock {110 180}]]
} -result {360.000 144.000 72.000 360.000 522.000 270.000}

test windows-early-fall "a fall within 2 ns of the rise fails" -body {
    figures [generated v(CLK) [mkenergy::clock {31.5 180}]] 1.8 17
} -returnCodes error -match glob -result "*within the read window*"

# ENERGY BY BLOCK
test supplied-known "the devices whose drain or source is the supply, by block, with type and terminal" -body {
    set devices [energy::supplied_devices [mkenergy::cells schematic]]
    list [dict get $devices self] [llength [dict get $devices ref]]
} -result {{{precharge @m.xself.xprecharge.xmp0.msky130_fd_pr__pfet_01v8_hvt p s}\
 {amplifier @m.xself.xsense.xmp0.msky130_fd_pr__pfet_01v8 p s}\
 {and @m.xself.xand.xmpa.msky130_fd_pr__pfet_01v8 p d}\
 {latch @m.xself.xout.xmnq.msky130_fd_pr__nfet_01v8 n d}} 4}

test supplied-nested "a block that holds a subcircuit of its own fails" -body {
    energy::supplied_devices [string map {"XMNQ VDD DB Q VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5" "Xinv DB Q VDD VSS inverter"} \
        [mkenergy::cells schematic]]
} -returnCodes error -match glob -result "*holds 'xinv db q vdd vss inverter'*"

test supplied-none "a block with no device on the supply fails" -body {
    energy::supplied_devices [string map {"XMPA VDD A Y VDD" "XMPA VSS A Y VDD"} [mkenergy::cells schematic]]
} -returnCodes error -match glob -result "no device of and3 draws from the supply of column"

test supplied-missing-block "a column without its AND fails" -body {
    energy::supplied_devices [string map {"Xand SE DB DB TAIL VDD VSS and3" ""} [mkenergy::cells schematic]]
} -returnCodes error -match glob -result "column holds 0 instances of and3"

# One sample each way of each type and terminal: 1 uA of channel current
test drawn-signs "a device draws forward through an NMOS drain or PMOS source, and returns backward" -body {
    set table [dict create time {0 1} @m.x\[id\] {1e-6 1e-6} @m.x\[vds\] {0.5 -0.5}]
    lmap {type terminal} {n d n s p d p s} {energy::drawn $table @m.x $type $terminal}
} -result {{1e-6 -1e-6} {-1e-6 1e-6} {-1e-6 1e-6} {1e-6 -1e-6}}

# POST SCRIPT
test post-known "the known table prints every figure and no block figure on the extracted column" -body {
    run_post [case energy_known] 1.8
} -result {0 {saving_pct = 50.00
energy_self_fj = 576.0
energy_self_read_fj = 360.0
energy_self_high_fj = 36.0
energy_self_precharge_fj = 180.0
energy_ref_fj = 1152.0
energy_ref_read_fj = 360.0
energy_ref_high_fj = 72.0
energy_ref_precharge_fj = 720.0
low_rbl_v = 0.800
low_rbl_self_v = 0.800
low_rbl_ref_v = 0.050
read_errors = 0
note: no block figures, since the extracted column's devices do not carry the schematic's names (run with --schematic)}}

test post-wrong-read "a wrong Q prints no saving and fails" -body {
    run_post [case energy_wrong_read] 1.8
} -result {1 {energy_self_fj = 576.0
energy_self_read_fj = 360.0
energy_self_high_fj = 36.0
energy_self_precharge_fj = 180.0
energy_ref_fj = 1152.0
energy_ref_read_fj = 360.0
energy_ref_high_fj = 72.0
energy_ref_precharge_fj = 720.0
low_rbl_v = 0.800
low_rbl_self_v = 0.800
low_rbl_ref_v = 0.050
read_errors = 1
note: no block figures, since the extracted column's devices do not carry the schematic's names (run with --schematic)
energy: 1 reads gave the wrong Q, so no saving is given}}

test post-blocks-known "each block's known energy on the schematic: 180, 360, 72 and -36 fJ, and 720, 360, 108 and -36 fJ" -body {
    run_post [case energy_blocks_known] 1.8
} -result {0 {saving_pct = 50.00
energy_self_fj = 576.0
energy_self_read_fj = 360.0
energy_self_high_fj = 36.0
energy_self_precharge_fj = 180.0
energy_ref_fj = 1152.0
energy_ref_read_fj = 360.0
energy_ref_high_fj = 72.0
energy_ref_precharge_fj = 720.0
low_rbl_v = 0.800
low_rbl_self_v = 0.800
low_rbl_ref_v = 0.050
read_errors = 0
block_self_precharge_fj = 180.0
block_self_amplifier_fj = 360.0
block_self_and_fj = 72.0
block_self_latch_fj = -36.0
block_self_rest_fj = 0.0
block_ref_precharge_fj = 720.0
block_ref_amplifier_fj = 360.0
block_ref_and_fj = 108.0
block_ref_latch_fj = -36.0
block_ref_rest_fj = 0.0}}

test post-blocks-apart "blocks 72 fJ off the self path's total print and fail" -body {
    run_post [case energy_blocks_apart] 1.8
} -match glob -result {1 {*block_self_latch_fj = 36.0
block_self_rest_fj = -72.0
*energy: the blocks of the self path sum to 648.0 fJ against its 576.0 fJ, outside 2%}}

test post-blocks-missing "a device's lost vectors fail with no figure" -body {
    run_post [case energy_blocks_missing] 1.8
} -result {1 {energy: no vector @m.xself.xand.xmpa.msky130_fd_pr__pfet_01v8[id] in the waveforms}}

test post-blocks-no-file "the schematic without its block currents fails with no figure" -body {
    run_post [case energy_blocks_no_file] 1.8
} -match glob -result {1 {energy: no waveform file *energy_blocks_no_file/blocks.dat}}

test post-no-cells "a run without its cells fails with no figure" -body {
    set folder [makeDirectory energy_no_cells]
    file copy -force [file join [case energy_known] energy.dat] $folder
    run_post $folder 1.8
} -cleanup {
    removeDirectory energy_no_cells
} -match glob -result {1 {energy: couldn't open *cells.spice*}}

test post-missing "a folder without the table fails with no figure" -body {
    run_post [makeDirectory energy_empty] 1.8
} -cleanup {
    removeDirectory energy_empty
} -match glob -result {1 {energy: no waveform file*energy.dat}}

test post-no-vector "a table without the reference current fails with no figure" -body {
    run_post [case energy_no_vector] 1.8
} -result {1 {energy: no vector i(vref) in the waveforms}}

test post-garbled "a garbled value fails with no figure" -body {
    run_post [case energy_garbled] 1.8
} -match glob -result {1 {energy: *not a number}}

test post-short-line "a line with a value missing fails with no figure" -body {
    run_post [case energy_short_line] 1.8
} -match glob -result {1 {energy: *9 values where the header has 10}}

test post-bad-supply "a supply that is no number fails with no figure" -body {
    run_post [case energy_known] 1.8V
} -result {1 {energy: supply '1.8V' is no voltage}}

# GENERATED CASES
test cases-current "the committed cases are what tests/cases/mkenergy.tcl types out" -body {
    set stale {}
    dict for {name files} [mkenergy::cases] {
        foreach {file text} $files {
            set path [file join [case $name] $file]
            if {![file exists $path] || [viewFile $path] ne [string trimright $text \n]} {
                lappend stale $name/$file
            }
        }
    }
    set stale
} -result {}

rename waveform {}
rename synthetic {}
rename figures {}
rename run_post {}
rename case {}
rename generated {}
rename windows {}
unset grid
