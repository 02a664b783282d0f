package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set scratch [file join $root build tests budget]
file delete -force $scratch
file mkdir $scratch
configure -tmpdir $scratch

set argv0 [info script]
source [file join $root char budget.tcl]

# a build folder with each stage's cost records
proc build_folder {name characterisation metastability specification} {
    set folder [file join [temporaryDirectory] $name]
    file delete -force $folder
    file mkdir [file join $folder lib] [file join $folder metastability] [file join $folder bench_costs]
    netlist::write_lines [file join $folder lib costs.tcl] [list $characterisation]
    netlist::write_lines [file join $folder metastability costs.tcl] [list $metastability]
    set index 0
    foreach records $specification {
        netlist::write_lines [file join $folder bench_costs spec[incr index].tcl] [list $records]
    }
    return $folder
}

proc measured_costs {} {
    set characterisation {
        {SI_INV_X1 table 25 2500} {SI_INV_X2 table 25 2600} {SI_INV_X4 table 25 2700} {SI_BUF_X2 table 25 3000}
        {SI_TIEHL leakage 1 100} {SI_SYNC2_X1 sequence 50 60000} {SI_SYNC2R_X1 sequence 50 60000}
        {SI_SYNC2R_X1 width 30 30000} {SI_STAGE constraint 300 240000} {SI_STAGE_R constraint 400 320000}
    }
    set metastability {
        {SI_STAGE meta_side 120 240000} {SI_STAGE_R meta_side 120 260000}
        {SI_SYNC2_X1 meta_latch 60 60000} {SI_SYNC2R_X1 meta_latch 60 66000}
    }
    set specification {
        {{SI_SYNC2_X1 spec 30 60000} {sky130_fd_sc_hd__dfrtp_1 spec 30 90000}}
        {{SI_SYNC2R_X1 spec 30 62000} {sky130_fd_sc_hd__dfrtp_1 spec 0 10}}
    }
    return [budget::read_costs [build_folder measured $characterisation $metastability $specification]]
}

test budget-read-1 {each cell's transients and seconds add up over its records and files} -body {
    set costs [measured_costs]
    list [dict get $costs SI_SYNC2R_X1] [dict get $costs sky130_fd_sc_hd__dfrtp_1]
} -result {{characterisation_runs 80 characterisation_seconds 90.0 metastability_runs 60 metastability_seconds 66.0 specification_runs 30 specification_seconds 62.0} {specification_runs 30 specification_seconds 90.01}}

test budget-hand-1 {SI_SYNC3R_X1 takes SI_SYNC2R_X1's 218 s times 1.67 times 1.5, 546.09 s, by hand} -body {
    set row [dict get [budget::project [measured_costs] SI_SYNC3R_X1] SI_SYNC3R_X1]
    format %.2f [budget::sum [dict create SI_SYNC3R_X1 $row] seconds]
} -result 546.09

test budget-list-1 {one cell more adds exactly that cell's transients and seconds} -body {
    set costs [measured_costs]
    set cells {SI_INV_X1 SI_SYNC2R_X1 SI_STAGE_R sky130_fd_sc_hd__dfrtp_1}
    set before [budget::project $costs $cells]
    set after [budget::project $costs [linsert $cells 1 SI_DFFHR_X1]]
    set alone [budget::project $costs SI_DFFHR_X1]
    list [format %.3f [expr {[budget::sum $after runs] - [budget::sum $before runs]}]] \
        [format %.3f [budget::sum $alone runs]] \
        [format %.3f [expr {[budget::sum $after seconds] - [budget::sum $before seconds]}]] \
        [format %.3f [budget::sum $alone seconds]]
} -result {113.900 113.900 87.636 87.636}

test budget-list-2 {one cell less takes away exactly that cell's transients} -body {
    set costs [measured_costs]
    set cells [dict keys $budget::plan]
    set less [lsearch -all -inline -not -exact $cells SI_SYNC2_X1]
    list [format %.1f [expr {[budget::sum [budget::project $costs $cells] runs] - [budget::sum [budget::project $costs $less] runs]}]] \
        [format %.1f [budget::sum [budget::project $costs SI_SYNC2_X1] runs]]
} -result {140.0 140.0}

test budget-list-3 {the tap and the filler cost nothing} -body {
    budget::sum [budget::project [measured_costs] {SI_TAP SI_FILL1}] seconds
} -result 0.0

test budget-report-1 {6000 s less the 1558.91 s counted plus the 2282.64 s projected is 112.1 core-minutes by hand} -body {
    lindex [budget::report [measured_costs] 6000] end
} -result {budget: this run took 100.0 core-minutes; with the twelve cells it would take 112.1, against the plan's 80}

test budget-report-2 {a run total below its own counted stages fails} -body {
    budget::report [measured_costs] 100
} -returnCodes error -result {budget: a run of '100' core seconds cannot hold the 1558.91 counted}

test budget-plan-1 {a cell without a plan fails} -body {
    budget::project [measured_costs] SI_NOCELL_X1
} -returnCodes error -result {budget: no plan for the cell SI_NOCELL_X1}

test budget-plan-2 {a cell projected from one this run did not measure fails} -body {
    set costs [measured_costs]
    dict unset costs SI_SYNC2R_X1
    budget::project $costs SI_SYNC3R_X1
} -returnCodes error -result {budget: the cell SI_SYNC3R_X1 is projected from SI_SYNC2R_X1, which this run did not measure}

test budget-read-2 {a garbled record fails} -body {
    budget::read_costs [build_folder garbled {{SI_INV_X1 table 2x5 2500}} {{SI_STAGE meta_side 1 1}} {{{SI_SYNC2_X1 spec 1 1}}}]
} -returnCodes error -result {budget: costs.tcl: cannot read the cost record 'SI_INV_X1 table 2x5 2500'}

test budget-read-3 {a missing stage fails} -body {
    set folder [build_folder missing {{SI_INV_X1 table 25 2500}} {{SI_STAGE meta_side 1 1}} {{{SI_SYNC2_X1 spec 1 1}}}]
    file delete [file join $folder metastability costs.tcl]
    budget::read_costs $folder
} -returnCodes error -match glob -result {budget: no metastability costs at */missing/metastability/costs.tcl}

test budget-read-4 {no specification bench costs fail} -body {
    budget::read_costs [build_folder nobench {{SI_INV_X1 table 25 2500}} {{SI_STAGE meta_side 1 1}} {}]
} -returnCodes error -match glob -result {budget: no specification costs in */nobench/bench_costs}

test budget-read-5 {an empty cost file fails} -body {
    budget::read_costs [build_folder empty {} {{SI_STAGE meta_side 1 1}} {{{SI_SYNC2_X1 spec 1 1}}}]
} -returnCodes error -match glob -result {budget: */empty/lib/costs.tcl holds no cost record}

file delete -force $scratch
cleanupTests
