# The Makefile's bench target must build what every bench reads: each
# block's netlist and the drawn column's layout.
namespace eval makefile {}

# make's database of a Makefile, asked for an empty goal of its own so that
# no prerequisite is looked for and no recipe runs; -q ends with 1 when a
# goal is out of date, and 2 on an error
proc makefile::database {path} {
    if {![file exists $path]} {
        error "no Makefile $path"
    }
    set goal [list --eval {.PHONY: database-only} --eval database-only: database-only]
    if {[catch {exec make -pRrq --no-print-directory -C [file dirname $path] -f [file tail $path] {*}$goal 2>@1} \
            text options]} {
        set code [lindex [dict get $options -errorcode] 0]
        set status [expr {$code eq "CHILDSTATUS" ? [lindex [dict get $options -errorcode] 2] : -1}]
        if {$status != 1} {
            error "make could not read $path: [lindex [split $text \n] end]"
        }
    }
    return $text
}

# Rules of the database as a dict, target to prerequisites, order-only
# ones included; variable lines and target-specific variables are skipped
proc makefile::rules {text} {
    set rules [dict create]
    foreach line [split $text \n] {
        if {$line eq "" || [string index $line 0] in {# "\t"}} {
            continue
        }
        if {![regexp {^([^\s:=#][^:=]*?)\s*::?\s*(.*)$} $line -> targets prerequisites]} {
            continue
        }
        if {[string first = $prerequisites] >= 0} {
            continue
        }
        foreach target $targets {
            dict lappend rules $target {*}[lsearch -all -inline -not -exact $prerequisites |]
        }
    }
    return $rules
}

# Every file and target that a target depends on, through any depth
proc makefile::closure {rules target} {
    set seen [dict create]
    set queue [list $target]
    while {[llength $queue] > 0} {
        set queue [lassign $queue name]
        if {![dict exists $rules $name]} {
            continue
        }
        foreach prerequisite [dict get $rules $name] {
            if {![dict exists $seen $prerequisite]} {
                dict set seen $prerequisite 1
                lappend queue $prerequisite
            }
        }
    }
    return [dict keys $seen]
}

# What the bench target lacks of each block's netlist and the layout
proc makefile::bench_missing {path} {
    set text [makefile::database $path]
    if {![regexp -line {^BLOCKS :?= *(.*)$} $text -> blocks] || [llength $blocks] == 0} {
        error "$path lists no BLOCKS"
    }
    set rules [makefile::rules $text]
    if {![dict exists $rules bench]} {
        error "$path has no bench rule"
    }
    set needed [lmap block $blocks {string cat build/netlist/ $block .spice}]
    lappend needed build/layout/column.gds
    set reached [makefile::closure $rules bench]
    return [lmap file $needed {expr {$file in $reached ? [continue] : $file}}]
}

proc makefile_case {name} {
    makefile::bench_missing [file join $::root tests cases makefile $name.mk]
}

test makefile-bench "the project's bench target builds every netlist and the layout" -body {
    makefile::bench_missing [file join $::root Makefile]
} -result {}

test makefile-complete "netlists through a target and the layout named directly" -body {
    makefile_case complete
} -result {}

test makefile-no-layout "a bench target on the netlists alone lacks the layout" -body {
    makefile_case netlists_only
} -result build/layout/column.gds

test makefile-no-netlists "a bench target on the layout alone lacks every netlist" -body {
    makefile_case layout_only
} -result {build/netlist/bitcell.spice build/netlist/clock_gen.spice}

test makefile-one-netlist "one netlist of two is still a miss" -body {
    makefile_case one_netlist
} -result build/netlist/bitcell.spice

test makefile-no-bench "a Makefile without a bench target fails" -body {
    makefile_case no_bench
} -returnCodes error -match glob -result "*no_bench.mk has no bench rule"

test makefile-no-blocks "a Makefile without BLOCKS fails" -body {
    makefile_case no_blocks
} -returnCodes error -match glob -result "*no_blocks.mk lists no BLOCKS"

test makefile-garbled "a Makefile that make rejects fails" -body {
    makefile_case garbled
} -returnCodes error -match glob -result "make could not read *garbled.mk*"

test makefile-missing "a missing Makefile fails" -body {
    makefile_case none
} -returnCodes error -match glob -result "no Makefile *none.mk"
