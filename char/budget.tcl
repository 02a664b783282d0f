set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] benches netlist.tcl]

namespace eval budget {
    variable plan_minutes 80

    # Where each stage's worker costs are written, relative to the build
    # folder. The specification benches write one file per cell and corner.
    variable sources {
        characterisation lib/costs.tcl
        metastability metastability/costs.tcl
        specification bench_costs
    }

    # The library's twelve cells, each projected from a cell measured in
    # this run: its transient count as measured, and its cost per transient
    # scaled by the named factor. The two first-stage variants and the kit
    # flop are measured once for all cells and stand as their own rows.
    variable plan {
        SI_INV_X1 {as SI_INV_X1 count 1 cost 1}
        SI_INV_X2 {as SI_INV_X2 count 1 cost 1}
        SI_INV_X4 {as SI_INV_X4 count 1 cost 1}
        SI_BUF_X2 {as SI_BUF_X2 count 1 cost 1}
        SI_TIEHL {as SI_TIEHL count 1 cost 1}
        SI_TAP {as "" count 0 cost 0}
        SI_FILL1 {as "" count 0 cost 0}
        SI_SYNC2_X1 {as SI_SYNC2_X1 count 1 cost 1}
        SI_SYNC2R_X1 {as SI_SYNC2R_X1 count 1 cost 1}
        SI_SYNC3R_X1 {as SI_SYNC2R_X1 count 1.67 cost 1.5}
        SI_DFFHR_X1 {as SI_SYNC2R_X1 count 0.67 cost 0.6}
        SI_ICG_X1 {as SI_SYNC2_X1 count 1 cost 0.5}
        SI_STAGE {as SI_STAGE count 1 cost 1}
        SI_STAGE_R {as SI_STAGE_R count 1 cost 1}
        sky130_fd_sc_hd__dfrtp_1 {as sky130_fd_sc_hd__dfrtp_1 count 1 cost 1}
    }
}

# Each record is a cell, the kind of job, its transients and its time in
# ms; a worker is one ngspice process of one thread, so its time is core
# time.
proc budget::check_record {record where} {
    if {[llength $record] != 4} {
        error "budget: $where: cannot read the cost record '$record'"
    }
    lassign $record cell kind runs milliseconds
    if {![string is integer -strict $runs] || $runs < 0 || ![string is double -strict $milliseconds]
            || $milliseconds < 0} {
        error "budget: $where: cannot read the cost record '$record'"
    }
}

proc budget::read_costs {build} {
    variable sources
    set costs [dict create]
    dict for {stage source} $sources {
        set path [file join $build $source]
        set files [expr {[file isdirectory $path] ? [lsort [glob -nocomplain -directory $path *.tcl]] : [list $path]}]
        if {![llength $files]} {
            error "budget: no $stage costs in $path"
        }
        foreach file $files {
            if {![file readable $file]} {
                error "budget: no $stage costs at $file"
            }
            set records [netlist::read_text $file]
            if {![llength $records]} {
                error "budget: $file holds no cost record"
            }
            foreach record $records {
                check_record $record [file tail $file]
                lassign $record cell kind runs milliseconds
                dict update costs $cell entry {
                    dict incr entry ${stage}_runs $runs
                    if {![dict exists $entry ${stage}_seconds]} {
                        dict set entry ${stage}_seconds 0.0
                    }
                    dict set entry ${stage}_seconds [expr {[dict get $entry ${stage}_seconds] + $milliseconds / 1000.0}]
                }
            }
        }
    }
    return $costs
}

# The projected transients and core seconds of each planned cell, by stage.
proc budget::project {costs cells} {
    variable plan
    variable sources
    set projected [dict create]
    foreach cell $cells {
        if {![dict exists $plan $cell]} {
            error "budget: no plan for the cell $cell"
        }
        set entry [dict get $plan $cell]
        set as [dict get $entry as]
        set row [dict create]
        foreach stage [dict keys $sources] {
            set runs 0
            set seconds 0.0
            if {$as ne "" && [dict exists $costs $as ${stage}_runs]} {
                set runs [dict get $costs $as ${stage}_runs]
                set seconds [dict get $costs $as ${stage}_seconds]
            }
            dict set row ${stage}_runs [expr {$runs * [dict get $entry count]}]
            dict set row ${stage}_seconds [expr {$seconds * [dict get $entry count] * [dict get $entry cost]}]
        }
        if {$as ne "" && ![dict exists $costs $as]} {
            error "budget: the cell $cell is projected from $as, which this run did not measure"
        }
        dict set projected $cell $row
    }
    return $projected
}

proc budget::sum {projected key} {
    set total 0.0
    dict for {cell row} $projected {
        foreach name [dict keys $row *_$key] {
            set total [expr {$total + [dict get $row $name]}]
        }
    }
    return $total
}

proc budget::measured_seconds {costs} {
    set total 0.0
    dict for {cell entry} $costs {
        foreach name [dict keys $entry *_seconds] {
            set total [expr {$total + [dict get $entry $name]}]
        }
    }
    return $total
}

proc budget::report {costs run_seconds} {
    variable plan
    variable plan_minutes
    set projected [project $costs [dict keys $plan]]
    set lines {}
    dict for {cell row} $projected {
        lappend lines [format "budget %-26s transients %7.0f  core-minutes %6.1f" $cell [sum [dict create $cell $row] runs] \
                           [expr {[sum [dict create $cell $row] seconds] / 60.0}]]
    }
    set counted [measured_seconds $costs]
    set twelve [sum $projected seconds]
    lappend lines [format "budget: characterisation, metastability and specification benches took %.1f core-minutes in this run and project to %.1f for the twelve cells" \
                       [expr {$counted / 60.0}] [expr {$twelve / 60.0}]]
    if {$run_seconds ne ""} {
        if {![string is double -strict $run_seconds] || $run_seconds < $counted} {
            error "budget: a run of '$run_seconds' core seconds cannot hold the $counted counted"
        }
        lappend lines [format "budget: this run took %.1f core-minutes; with the twelve cells it would take %.1f, against the plan's %d" \
                           [expr {$run_seconds / 60.0}] [expr {($run_seconds - $counted + $twelve) / 60.0}] $plan_minutes]
    }
    return $lines
}

proc budget::main {arguments} {
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        error "usage: tclsh char/budget.tcl BUILD ?RUN_CORE_SECONDS?"
    }
    lassign $arguments build run_seconds
    puts [join [report [read_costs $build] $run_seconds] \n]
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {budget::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
