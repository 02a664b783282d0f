set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches sizing_pick.tcl]
source [file join $root benches netlist.tcl]
source [file join $here session.tcl]
source [file join $here cells.tcl]
source [file join $here runs.tcl]
source [file join $here liberty.tcl]
source [file join $here pool.tcl]

# jobs

proc char::constraint_points {} {
    variable constraint_slews
    set points {}
    set reverse 0
    foreach clock_slew $constraint_slews {
        set row [lmap data_slew $constraint_slews {list $data_slew $clock_slew}]
        lappend points {*}[expr {$reverse ? [lreverse $row] : $row}]
        set reverse [expr {!$reverse}]
    }
    return $points
}

# A job's cost is roughly its run time in units of 5 s on this machine, so
# that the longest jobs are handed out first.
proc char::plan {corner name} {
    variable slews
    variable loads
    variable constraint_slews
    set cell [cell $name]
    set jobs {}
    set base [dict create corner $corner cell $name]
    switch -- [dict get $cell kind] {
        combinational {
            set points {}
            foreach slew $slews {
                foreach load $loads {
                    lappend points [list $slew $load]
                }
            }
            lappend jobs [dict merge $base [dict create run table points $points cost 1 \
                                                key [list $corner $name table]]]
        }
        synchroniser {
            lappend jobs [dict merge $base [dict create run insertion points $constraint_slews cost 0.5 \
                                                key [list $corner $name insertion]]]
            if {[dict exists $stage::variants $name]} {
                set constraints {setup_rise setup_fall hold_rise hold_fall}
                if {[has_reset $name]} {
                    lappend constraints recovery removal
                }
                foreach kind $constraints {
                    lappend jobs [dict merge $base [dict create run constraint kind $kind \
                        points [constraint_points] cost 10 key [list $corner $name constraint $kind]]]
                }
                return $jobs
            }
            foreach slew $slews {
                set points [lmap load $loads {list $slew $load}]
                lappend jobs [dict merge $base [dict create run sequence points $points cost 4 \
                                                    key [list $corner $name sequence $slew]]]
            }
            set widths {clock_high clock_low}
            if {[has_reset $name]} {
                lappend widths reset_low
            }
            foreach kind $widths {
                lappend jobs [dict merge $base [dict create run width kind $kind points $constraint_slews \
                                                    cost 1.5 key [list $corner $name width $kind]]]
            }
        }
    }
    if {[dict get $cell kind] in {combinational tie synchroniser}} {
        set states [leakage_states $name]
        lappend jobs [dict merge $base [dict create run leakage points $states \
                                            cost [expr {[llength $states] / 5.0}] key [list $corner $name leakage]]]
    }
    return $jobs
}

# Longest job first to the least loaded worker; each worker then runs its
# jobs by corner and cell, so that it loads each circuit once.
proc char::assign {jobs workers} {
    set loads [lrepeat $workers 0.0]
    set lists [lrepeat $workers {}]
    foreach job [lsort -decreasing -command {apply {{a b} {
            expr {[dict get $a cost] < [dict get $b cost] ? -1 : [dict get $a cost] > [dict get $b cost] ? 1 : 0}}}} \
                     $jobs] {
        set least 0
        for {set index 1} {$index < $workers} {incr index} {
            if {[lindex $loads $index] < [lindex $loads $least]} {
                set least $index
            }
        }
        lset loads $least [expr {[lindex $loads $least] + [dict get $job cost]}]
        lset lists $least [concat [lindex $lists $least] [list $job]]
    }
    set sorted {}
    foreach list $lists {
        if {[llength $list]} {
            lappend sorted [lsort -command {apply {{a b} {
                string compare "[dict get $a corner] [dict get $a cell] [char::deck_name $a]" \
                    "[dict get $b corner] [dict get $b cell] [char::deck_name $b]"}}} $list]
        }
    }
    return $sorted
}

proc char::run_workers {lists folder} {
    global here
    set tasks [dict create]
    set index 0
    foreach list $lists {
        set worker_folder [file join $folder worker$index]
        file mkdir $worker_folder
        set jobs_file [file join $worker_folder jobs.tcl]
        set results_file [file join $worker_folder results.tcl]
        file delete -force $results_file
        netlist::write_lines $jobs_file [list $list]
        dict set tasks worker$index [dict create folder $worker_folder command \
            [list [info nameofexecutable] [file join $here worker.tcl] $worker_folder $jobs_file $results_file]]
        incr index
    }

    # A worker that fails prints why, and where it printed nothing the
    # pool's own message names it.
    set check {{folder worker output status} {
        set text [string trim $output]
        if {$status != 0 && $text ne ""} {
            error $text
        }
        if {$status == 0 && ![file readable [file join $folder $worker results.tcl]]} {
            set reason "char: $worker ended without its results"
            if {$text ne ""} {
                append reason ": $text"
            }
            error $reason
        }
    }}
    pool::run $tasks [expr {max(1, [dict size $tasks])}] [list apply $check $folder]

    # results in worker order
    set results [dict create]
    set runs 0
    set times [dict create]
    set costs {}
    foreach worker [dict keys $tasks] {
        set written [netlist::read_text [file join $folder $worker results.tcl]]
        incr runs [dict get $written runs]
        foreach pair [dict get $written results] {
            dict set results {*}$pair
        }
        foreach pair [dict get $written times] {
            dict incr times {*}$pair
        }
        lappend costs {*}[dict get $written costs]
    }
    return [list $results $runs $times $costs]
}

# cell groups

proc char::leakage_current {results corner name} {
    set currents [dict get $results [list $corner $name leakage]]
    return [list [worst_leakage $currents] [mean [dict values $currents]]]
}

proc char::combinational_lines {results corner name ports area} {
    variable loads
    variable capacitance_slew
    variable capacitance_load
    set cell [cell $name]
    set vdd [dict get [corner $corner] vdd]
    set table [dict get $results [list $corner $name table]]
    lassign [leakage_current $results $corner $name] worst leakage
    set input [dict get $cell input]
    set output [dict get $cell output]
    set lines [list "    cell ($name) \{" "        area : [number $area];"]
    lappend lines {*}[leakage_lines $worst $vdd] {*}[power_pins $ports]

    # input pin
    set point [dict get $table [list $capacitance_slew $capacitance_load]]
    set rise_input {}
    set fall_input {}
    foreach edge {rise fall} {
        if {[dict get $point $edge input_edge] eq "rise"} {
            set rise_input [expr {-[dict get $point $edge input] / $vdd * 1e12}]
        } else {
            set fall_input [expr {[dict get $point $edge input] / $vdd * 1e12}]
        }
    }
    lappend lines {*}[signal_pin_head $input input] {*}[capacitance_lines $rise_input $fall_input] "        \}"

    # output pin
    lappend lines {*}[signal_pin_head $output output] \
        "            function : \"[dict get $cell function]\";" \
        "            max_capacitance : [number [lindex $loads end]];" \
        "            timing () \{" \
        "                related_pin : \"$input\";" \
        "                timing_sense : [dict get $cell sense];" \
        "                timing_type : combinational;"
    foreach {group edge figure} {cell_rise rise delay rise_transition rise slew cell_fall fall delay fall_transition fall slew} {
        set rows [grid [list apply {{table edge figure slew load} {
            expr {[dict get $table [list $slew $load] $edge $figure] * 1e9}}} $table $edge $figure]]
        lappend lines {*}[table 16 $group delay_template [grid_indices] $rows]
    }
    lappend lines "            \}" "            internal_power () \{" "                related_pin : \"$input\";"
    foreach {group edge} {rise_power rise fall_power fall} {
        set rows [grid [list apply {{table edge leakage vdd slew load} {
            set figures [dict get $table [list $slew $load] $edge]
            set load_charge [expr {$edge eq "rise" ? $load * 1e-12 * $vdd : 0.0}]
            expr {[char::internal_energy [dict get $figures supply] $load_charge $leakage \
                       [expr {[dict get $figures window] * 1e-9}] $vdd] * 1e12}}} $table $edge $leakage $vdd]]
        lappend lines {*}[table 16 $group energy_template [grid_indices] $rows]
    }
    lappend lines "            \}" "        \}" "    \}"
    return $lines
}

proc char::tie_lines {results corner name ports area} {
    set cell [cell $name]
    set vdd [dict get [corner $corner] vdd]
    lassign [leakage_current $results $corner $name] worst leakage
    set lines [list "    cell ($name) \{" "        area : [number $area];"]
    lappend lines {*}[leakage_lines $worst $vdd] {*}[power_pins $ports]
    dict for {pin level} [dict get $cell outputs] {
        lappend lines {*}[signal_pin_head $pin output] "            function : \"$level\";" "        \}"
    }
    lappend lines "    \}"
    return $lines
}

proc char::physical_lines {name ports area} {
    set lines [list "    cell ($name) \{" "        area : [number $area];" "        dont_touch : true;" \
                   "        dont_use : true;" "        cell_leakage_power : 0;"]
    lappend lines {*}[power_pins $ports] "    \}"
    return $lines
}

# An arc without when stands for its worst side state: the largest of the
# figures measured in each state, in units of scale.
proc char::largest {figures measurements scale} {
    set values [lmap measurement $measurements {dict get $figures $measurement}]
    return [expr {[tcl::mathfunc::max {*}$values] * $scale}]
}

# figures in seconds, written in the library's time unit of 1 ns
proc char::metastability_lines {metastability} {
    set lines {}
    dict for {attribute seconds} $metastability {
        lappend lines "        $attribute : [number [expr {$seconds * 1e9}]];"
    }
    return $lines
}

# The variant's table of one constraint kind in ns, rows by clock slew,
# each entry moved by the cell's clock insertion less the variant's at that
# clock slew (both in seconds).
proc char::shifted_constraints {results corner name kind} {
    variable constraint_slews
    set variant [dict get [cell $name] variant]
    set table [dict get $results [list $corner $variant constraint $kind]]
    set own [dict get $results [list $corner $name insertion]]
    set shared [dict get $results [list $corner $variant insertion]]
    set rows {}
    foreach clock_slew $constraint_slews {
        set delta [expr {([dict get $own $clock_slew] - [dict get $shared $clock_slew]) * 1e9}]
        set row {}
        foreach data_slew $constraint_slews {
            lappend row [shift $kind [dict get $table [list $data_slew $clock_slew] limit] $delta]
        }
        lappend rows $row
    }
    return $rows
}

# What each synchroniser's constraint tables were shifted from, for the
# shift check of make test: the variant's limits and both insertions.
proc char::shared_record {results chosen} {
    variable cells
    set record [dict create]
    foreach corner $chosen {
        dict for {name cell} $cells {
            if {[dict get $cell kind] ne "synchroniser"} {
                continue
            }
            set variant [dict get $cell variant]
            set tables [dict create]
            foreach key [dict keys $results [list $corner $variant constraint *]] {
                dict set tables [lindex $key 3] [dict map {point result} [dict get $results $key] {
                    dict get $result limit}]
            }
            dict set record $corner $name [dict create variant $variant tables $tables \
                own [dict get $results [list $corner $name insertion]] \
                shared [dict get $results [list $corner $variant insertion]]]
        }
    }
    return $record
}

proc char::synchroniser_lines {results corner name ports area metastability} {
    variable slews
    variable loads
    variable constraint_slews
    variable capacitance_slew
    variable capacitance_load
    set cell [cell $name]
    set vdd [dict get [corner $corner] vdd]
    lassign [leakage_current $results $corner $name] worst leakage
    set sequence [dict create]
    foreach slew $slews {
        set sequence [dict merge $sequence [dict get $results [list $corner $name sequence $slew]]]
    }
    set clock [dict get $cell clock]
    set data [dict get $cell data]
    set reset [dict get $cell reset]
    set output [dict get $cell output]
    set lines [list "    cell ($name) \{" "        area : [number $area];"]
    lappend lines {*}[metastability_lines $metastability] {*}[leakage_lines $worst $vdd] {*}[power_pins $ports]
    set previous $data
    for {set stage 1} {$stage <= [dict get $cell stages]} {incr stage} {
        lappend lines "        ff (IQ$stage, IQN$stage) \{" "            clocked_on : \"$clock\";" \
            "            next_state : \"$previous\";"
        if {$reset ne ""} {
            lappend lines "            clear : \"!$reset\";"
        }
        lappend lines "        \}"
        set previous IQ$stage
    }
    set capacitance_point [dict get $sequence [list $capacitance_slew $capacitance_load]]
    set pin_energy [list apply {{sequence loads leakage vdd measurement slew} {
        set figures [dict get $sequence [list $slew [lindex $loads 0]]]
        expr {[char::internal_energy [dict get $figures $measurement] 0.0 $leakage \
                   [expr {[dict get $figures slot] * 1e-9}] $vdd] * 1e12}}} $sequence $loads $leakage $vdd]
    set constraints [list char::shifted_constraints $results $corner $name]
    set widths [list apply {{results key} {
        list [lmap slew $char::constraint_slews {dict get $results $key $slew}]}} $results]

    # inputs
    foreach pin [list $clock $data $reset] tag {clock data reset} {
        if {$pin eq ""} {
            continue
        }
        lappend lines {*}[signal_pin_head $pin input]
        if {$pin eq $clock} {
            lappend lines "            clock : true;"
        }
        lappend lines {*}[capacitance_lines \
            [expr {-[dict get $capacitance_point ${tag}_charge_rise] / $vdd * 1e12}] \
            [expr {[dict get $capacitance_point ${tag}_charge_fall] / $vdd * 1e12}]] \
            "            internal_power () \{"
        foreach edge {rise fall} {
            lappend lines {*}[table 16 ${edge}_power pin_energy_template [list $slews] \
                                  [list [lmap slew $slews {{*}$pin_energy ${tag}_pin_$edge $slew}]]]
        }
        lappend lines "            \}"
        switch -- $tag {
            clock {
                lappend lines "            timing () \{" "                related_pin : \"$clock\";" \
                    "                timing_type : min_pulse_width;" \
                    {*}[table 16 rise_constraint width_template [list $constraint_slews] \
                            [{*}$widths [list $corner $name width clock_high]]] \
                    {*}[table 16 fall_constraint width_template [list $constraint_slews] \
                            [{*}$widths [list $corner $name width clock_low]]] \
                    "            \}"
            }
            data {
                foreach {type rise fall} {setup_rising setup_rise setup_fall hold_rising hold_rise hold_fall} {
                    lappend lines "            timing () \{" "                related_pin : \"$clock\";" \
                        "                timing_type : $type;" \
                        {*}[table 16 rise_constraint constraint_template [list $constraint_slews $constraint_slews] \
                                [{*}$constraints $rise]] \
                        {*}[table 16 fall_constraint constraint_template [list $constraint_slews $constraint_slews] \
                                [{*}$constraints $fall]] \
                        "            \}"
                }
            }
            reset {
                foreach {type kind} {recovery_rising recovery removal_rising removal} {
                    lappend lines "            timing () \{" "                related_pin : \"$clock\";" \
                        "                timing_type : $type;" \
                        {*}[table 16 rise_constraint constraint_template [list $constraint_slews $constraint_slews] \
                                [{*}$constraints $kind]] \
                        "            \}"
                }
                lappend lines "            timing () \{" "                related_pin : \"$reset\";" \
                    "                timing_type : min_pulse_width;" \
                    {*}[table 16 fall_constraint width_template [list $constraint_slews] \
                            [{*}$widths [list $corner $name width reset_low]]] \
                    "            \}"
            }
        }
        lappend lines "        \}"
    }

    # output
    set figure [list apply {{sequence measurements slew load} {
        char::largest [dict get $sequence [list $slew $load]] $measurements 1e9}} $sequence]
    set energy [list apply {{sequence leakage vdd measurements charged slew load} {
        set figures [dict get $sequence [list $slew $load]]
        set load_charge [expr {$charged ? $load * 1e-12 * $vdd : 0.0}]
        foreach measurement $measurements {
            dict set figures $measurement [char::internal_energy [dict get $figures $measurement] $load_charge \
                                               $leakage [expr {[dict get $figures slot] * 1e-9}] $vdd]
        }
        char::largest $figures $measurements 1e12}} $sequence $leakage $vdd]
    lappend lines {*}[signal_pin_head $output output] \
        "            function : \"IQ[dict get $cell stages]\";" \
        "            max_capacitance : [number [lindex $loads end]];" \
        "            timing () \{" "                related_pin : \"$clock\";" \
        "                timing_type : rising_edge;" "                timing_sense : non_unate;"
    foreach {group measurement} {cell_rise clock_rise rise_transition clock_rise_slew
                                 cell_fall clock_fall fall_transition clock_fall_slew} {
        lappend lines {*}[table 16 $group delay_template [grid_indices] [grid [concat $figure [list $measurement]]]]
    }
    lappend lines "            \}"
    if {$reset ne ""} {
        lappend lines "            timing () \{" "                related_pin : \"$reset\";" \
            "                timing_type : clear;" "                timing_sense : positive_unate;"
        foreach {group measurements} {cell_fall {clear_low clear_high} fall_transition {clear_low_slew clear_high_slew}} {
            lappend lines {*}[table 16 $group delay_template [grid_indices] [grid [concat $figure [list $measurements]]]]
        }
        lappend lines "            \}"
    }
    lappend lines "            internal_power () \{" "                related_pin : \"$clock\";" \
        {*}[table 16 rise_power energy_template [grid_indices] [grid [concat $energy clock_rise_supply 1]]] \
        {*}[table 16 fall_power energy_template [grid_indices] [grid [concat $energy clock_fall_supply 0]]] \
        "            \}"
    if {$reset ne ""} {
        lappend lines "            internal_power () \{" "                related_pin : \"$reset\";" \
            {*}[table 16 fall_power energy_template [grid_indices] \
                    [grid [concat $energy [list {clear_low_supply clear_high_supply}] 0]]] \
            "            \}"
    }
    lappend lines "        \}" "    \}"
    return $lines
}

proc char::area {lef_folder name} {
    set path [file join $lef_folder $name.lef]
    if {![file readable $path]} {
        error "char: cell $name: no LEF view at $path"
    }
    if {![regexp {\n\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} [netlist::read_text $path] -> width height]} {
        error "char: cell $name: no SIZE in $path"
    }
    return [expr {$width * $height}]
}

proc char::main {arguments} {
    variable cells
    variable ci_corners
    variable workers
    if {[llength $arguments] < 4} {
        error "usage: tclsh char/char.tcl NETLISTS LEF METASTABILITY OUTDIR ?CORNER ...?"
    }
    set arguments [lassign $arguments netlist_folder lef_folder metastability_file folder]
    if {![file readable $metastability_file]} {
        error "char: no metastability figures at $metastability_file"
    }
    set metastability [netlist::read_text $metastability_file]
    set chosen [expr {[llength $arguments] ? $arguments : $ci_corners}]
    if {![info exists ::env(PDK_ROOT)]} {
        error "char: PDK_ROOT is not set"
    }
    set netlist_folder [file normalize $netlist_folder]
    set folder [file normalize $folder]
    file mkdir $folder

    # netlists and areas
    set ports [dict create]
    set netlists [dict create]
    set areas [dict create]
    foreach name [dict keys $cells] {
        dict set areas $name [area $lef_folder $name]
        if {[dict get $cells $name kind] eq "physical"} {
            set schematic [file join $::root cells $name.cdl]
            if {![file readable $schematic]} {
                error "char: cell $name: no schematic at $schematic"
            }
            dict set ports $name [netlist::ports char [split [netlist::read_text $schematic] \n] $name]
            continue
        }
        set path [file join $netlist_folder $name.spice]
        if {![file readable $path]} {
            error "char: cell $name: no extracted netlist at $path"
        }
        dict set netlists $name $path
        dict set ports $name [netlist::ports char [split [netlist::read_text $path] \n] $name]
    }

    # first-stage variants
    foreach name [dict keys $netlists] {
        if {[dict get $cells $name kind] ne "synchroniser"} {
            continue
        }
        set variant [dict get $cells $name variant]
        if {![dict exists $netlists $variant]} {
            set path [stage::write $variant $netlist_folder [file join $folder stages] [dict get $cells $name output]]
            dict set netlists $variant $path
            dict set ports $variant [netlist::ports char [split [netlist::read_text $path] \n] $variant]
        }
    }

    # jobs
    set jobs {}
    foreach corner $chosen {
        set library [sizing::model_library $::env(PDK_ROOT) sky130A [dict get [corner $corner] section]]
        foreach name [dict keys $netlists] {
            foreach job [plan $corner $name] {
                lappend jobs [dict merge $job [dict create library $library \
                    netlist [dict get $netlists $name] ports [dict get $ports $name]]]
            }
        }
    }
    lassign [run_workers [assign $jobs $workers] [file join $folder runs]] results runs times costs
    netlist::write_lines [file join $folder costs.tcl] [list $costs]

    # liberty
    foreach corner $chosen {
        set library_name sitesync__$corner
        set lines [header $corner $library_name]
        dict for {name cell} $cells {
            set area [dict get $areas $name]
            set cell_ports [dict get $ports $name]
            switch -- [dict get $cell kind] {
                combinational { lappend lines {*}[combinational_lines $results $corner $name $cell_ports $area] }
                synchroniser {
                    if {![dict exists $metastability $corner $name]} {
                        error "char: cell $name, corner $corner: no metastability figures in $metastability_file"
                    }
                    lappend lines {*}[synchroniser_lines $results $corner $name $cell_ports $area \
                                          [dict get $metastability $corner $name]]
                }
                tie { lappend lines {*}[tie_lines $results $corner $name $cell_ports $area] }
                physical { lappend lines {*}[physical_lines $name $cell_ports $area] }
            }
        }
        lappend lines "\}"
        netlist::write_lines [file join $folder $library_name.lib] $lines
        puts "liberty $corner: [file join $folder $library_name.lib]"
    }
    netlist::write_lines [file join $folder shared_constraints.tcl] [list [shared_record $results $chosen]]
    puts "char: $runs transients in [llength $jobs] jobs"
    dict for {kind milliseconds} $times {
        puts [format "char: %-10s jobs took %6.1f s in all, loading the circuits included" $kind \
                  [expr {$milliseconds / 1000.0}]]
    }
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {char::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
