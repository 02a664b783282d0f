set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches sizing_pick.tcl]
source [file join $root benches netlist.tcl]
source [file join $here session.tcl]
source [file join $here cells.tcl]
source [file join $here runs.tcl]
source [file join $here growth.tcl]
source [file join $here meta.tcl]

namespace eval worker {
    variable channel ""
    variable loaded ""
    variable runs 0
    variable folder ""
}

# One circuit is loaded at a time. Jobs come sorted by corner, cell and
# deck, so each is loaded once per worker.
proc worker::deck {job} {
    set name [dict get $job cell]
    set corner [dict get $job corner]
    set kind [expr {[dict exists $job deck] ? [dict get $job deck] : "char"}]
    switch -- $kind {
        char {
            return [char::deck_lines $name $corner [meta::models $job] [dict get $job netlist] \
                        [dict get $job ports]]
        }
        edge {
            return [meta::edge_deck $name $corner [meta::models $job] [dict get $job netlist] [dict get $job ports]]
        }
        hold {
            return [meta::hold_deck $name $corner [dict get $job latch] [meta::models $job] \
                        [dict get $job netlist] [dict get $job ports]]
        }
    }
    error "char: no deck $kind"
}

proc worker::load {job} {
    variable channel
    variable loaded
    variable folder
    set key [list [dict get $job corner] [dict get $job cell] [char::deck_name $job]]
    if {$key eq $loaded} {
        return
    }
    lassign $key corner name kind
    set deck [file join $folder ${name}_${corner}_$kind.cir]
    netlist::write_lines $deck [deck $job]
    set commands [list "source [file tail $deck]"]
    if {$loaded ne ""} {
        set commands [linsert $commands 0 remcirc]
    }
    set lines [session::send $channel $commands "cell $name, corner $corner, loading the $kind circuit"]
    foreach line $lines {
        if {[regexp {^\s*Error|could not find a valid modelname} $line]} {
            error "char: cell $name, corner $corner: ngspice cannot load the $kind circuit: [string trim $line]"
        }
    }
    set loaded $key
}

proc worker::start {run_folder} {
    variable channel
    variable loaded
    variable folder
    set folder $run_folder
    set channel [session::open $folder]
    set loaded ""
    session::send $channel {"set num_threads=1" "set numdgt=15"} "starting ngspice"
}

proc worker::simulate {commands where} {
    variable channel
    variable runs
    incr runs
    return [session::send $channel $commands $where]
}

proc worker::vdd {job} {
    return [dict get [char::corner [dict get $job corner]] vdd]
}

proc worker::table {job} {
    set results [dict create]
    foreach point [dict get $job points] {
        lassign $point slew load
        set name [dict get $job cell]
        set corner [dict get $job corner]
        set run [char::combinational_run $name $corner $slew $load]
        set where [format "cell %s, corner %s, slew %g ns, load %g pF" $name $corner $slew $load]
        set lines [simulate [dict get $run commands] $where]
        dict set results $point [char::read_combinational $lines $run $name $corner $slew $load]
    }
    return $results
}

proc worker::sequence {job} {
    set results [dict create]
    foreach point [dict get $job points] {
        lassign $point slew load
        set name [dict get $job cell]
        set corner [dict get $job corner]
        set run [char::sequence_run $name $corner $slew $load]
        set where [format "cell %s, corner %s, sequence, slew %g ns, load %g pF" $name $corner $slew $load]
        set lines [simulate [dict get $run commands] $where]
        dict set results $point [char::read_sequence $lines $run $name $corner $slew $load]
    }
    return $results
}

proc worker::constraint_probe {job data_slew clock_slew reference where tau} {
    set run [char::constraint_run [dict get $job cell] [dict get $job corner] [dict get $job kind] \
                 $data_slew $clock_slew $tau]
    set lines [simulate [dict get $run commands] "$where, tau $tau ns"]
    return [char::judge_constraint $lines $run $reference [vdd $job] "$where, tau $tau ns"]
}

# Each point starts from its neighbour's result, and the push-out is taken
# against a run with the constrained edge half a slot away.
proc worker::constraint {job} {
    variable ::char::resolution_ns
    variable ::char::expansions
    set name [dict get $job cell]
    set corner [dict get $job corner]
    set kind [dict get $job kind]
    set results [dict create]
    set previous 0.0
    set previous_point [lindex [dict get $job points] 0]
    foreach point [dict get $job points] {
        lassign $point data_slew clock_slew
        set where [format "cell %s, corner %s, %s, data slew %g ns, clock slew %g ns" \
                       $name $corner $kind $data_slew $clock_slew]
        set slot [char::constraint_slot $corner $data_slew $clock_slew]
        set far [expr {$slot / 2.0}]
        set reference ""
        if {$kind ne "removal"} {
            set reference [constraint_probe $job $data_slew $clock_slew "" "$where, reference" $far]
            if {$reference == 0} {
                error "char: $where: no capture with the constrained edge $far ns away"
            }
        }
        set probe [list worker::constraint_probe $job $data_slew $clock_slew $reference $where]
        set limit [char::search $probe $previous [char::first_step $previous_point $point] $resolution_ns \
                       [expr {-$far}] $far $expansions $where]
        dict set results $point [dict create limit $limit reference $reference]
        set previous $limit
        set previous_point $point
    }
    return $results
}

proc worker::insertion {job} {
    set name [dict get $job cell]
    set corner [dict get $job corner]
    set results [dict create]
    foreach slew [dict get $job points] {
        set where [format "cell %s, corner %s, clock insertion, slew %g ns" $name $corner $slew]
        set run [char::insertion_run $name $corner $slew]
        dict set results $slew [char::read_insertion [simulate [dict get $run commands] $where] $where]
    }
    return $results
}

proc worker::width_probe {job slew where width} {
    set run [char::width_run [dict get $job cell] [dict get $job corner] [dict get $job kind] $slew $width]
    set lines [simulate [dict get $run commands] "$where, width $width ns"]
    return [char::judge_width $lines $run [vdd $job] "$where, width $width ns"]
}

proc worker::width {job} {
    variable ::char::first_step_ns
    variable ::char::resolution_ns
    variable ::char::expansions
    set name [dict get $job cell]
    set corner [dict get $job corner]
    set results [dict create]
    set previous 0.0
    foreach slew [dict get $job points] {
        set where [format "cell %s, corner %s, %s pulse, slew %g ns" $name $corner [dict get $job kind] $slew]
        set ramp [char::ramp $slew]
        set probe [list worker::width_probe $job $slew $where]
        set limit [char::search $probe [expr {max($previous, $ramp)}] $first_step_ns $resolution_ns \
                       $ramp [expr {$ramp + 20.0}] $expansions $where 1]
        dict set results $slew $limit
        set previous $limit
    }
    return $results
}

proc worker::leakage {job} {
    set name [dict get $job cell]
    set corner [dict get $job corner]
    set results [dict create]
    foreach state [dict get $job points] {
        set where "cell $name, corner $corner, leakage state [char::state_text $state]"
        set run [char::leakage_run $name $corner $state]
        set lines [simulate [dict get $run commands] $where]
        dict set results $state [char::read_leakage $lines $run [vdd $job] $where]
    }
    return $results
}

proc worker::meta_side {job} {
    return [meta::side $job]
}

proc worker::meta_latch {job} {
    return [meta::latch $job]
}

proc worker::main {arguments} {
    variable channel
    variable runs
    if {[llength $arguments] != 3} {
        error "usage: tclsh char/worker.tcl FOLDER JOBS RESULTS"
    }
    lassign $arguments folder jobs_file results_file
    set jobs [netlist::read_text $jobs_file]
    start $folder
    set results {}
    set times {}
    set costs {}
    foreach job $jobs {
        set start [clock milliseconds]
        set before $runs
        load $job
        set kind [dict get $job run]
        lappend results [list [dict get $job key] [$kind $job]]
        set milliseconds [expr {[clock milliseconds] - $start}]
        lappend times [list $kind $milliseconds]
        lappend costs [list [dict get $job cell] $kind [expr {$runs - $before}] $milliseconds]
    }
    session::close $channel
    netlist::write_lines $results_file [list [list runs $runs results $results times $times costs $costs]]
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {worker::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
