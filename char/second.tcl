set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches sizing_pick.tcl]
source [file join $root benches netlist.tcl]
source [file join $here session.tcl]
source [file join $here cells.tcl]
source [file join $here runs.tcl]
source [file join $here worker.tcl]
source [file join $here liberty_read.tcl]

namespace eval second {
    variable cells {SI_SYNC2_X1 SI_SYNC2R_X1}
    variable short_fraction 0.3
    variable kinds {
        setup_rise {setup_rising rise_constraint D}
        setup_fall {setup_rising fall_constraint D}
        hold_rise {hold_rising rise_constraint D}
        hold_fall {hold_rising fall_constraint D}
        recovery {recovery_rising rise_constraint RN}
        removal {removal_rising rise_constraint RN}
    }
}

# tables

proc second::table_of {cell_group kind where} {
    variable kinds
    lassign [dict get $kinds $kind] type group pin
    set pin_group [libread::group [dict get $cell_group body] pin $pin $where]
    foreach timing [libread::groups [dict get $pin_group body] timing] {
        if {[libread::attribute [dict get $timing body] timing_type "$where, pin $pin"] eq $type} {
            set tables [libread::groups [dict get $timing body] $group]
            if {[llength $tables] != 1} {
                error "second: $where, $type has [llength $tables] tables $group, not one"
            }
            return [libread::values [lindex $tables 0] "$where, $type $group"]
        }
    }
    error "second: $where has no $type timing on pin $pin"
}

# The point of each table with the largest magnitude is checked, so that
# 30 % of it lies well above the search's resolution. Rows run over the
# clock slew and columns over the data slew.
proc second::pick {rows slews} {
    set best ""
    set row_index 0
    foreach row $rows {
        set column_index 0
        foreach value $row {
            if {$best eq "" || abs($value) > abs([lindex $best 2])} {
                set best [list [lindex $slews $row_index] [lindex $slews $column_index] $value]
            }
            incr column_index
        }
        incr row_index
    }
    if {$best eq "" || [llength $rows] != [llength $slews]} {
        error "second: a constraint table of [llength $rows] rows against [llength $slews] slews"
    }
    return $best
}

proc second::short {limit} {
    variable short_fraction
    return [expr {$limit - $short_fraction * abs($limit)}]
}

# runs

# A run captures when the first stage makes its transition within the
# push-out limit and Q shows the captured value after the second edge.
proc second::captures {lines run reference vdd where} {
    variable ::char::judged_fraction
    set first [char::judge_constraint $lines $run $reference $vdd $where]
    set values [session::printed $lines]
    set output [session::value $lines $values output_end $where]
    set expected [expr {[dict get $run expected] eq "rise" ? $vdd : 0.0}]
    set shown [expr {abs($output - $expected) <= $judged_fraction * $vdd}]
    set delay ""
    if {[dict get $run expected] ne "none"} {
        set delay [session::outcome $lines $values clock_to_first $where]
    }
    return [dict create captures [expr {$first == 1 && $shown}] delay $delay output $output]
}

proc second::check {cell corner kind clock_slew data_slew limit} {
    set vdd [dict get [char::corner $corner] vdd]
    set where [format "cell %s, corner %s, %s, data slew %g ns, clock slew %g ns" \
                   $cell $corner $kind $data_slew $clock_slew]
    set far [expr {[char::constraint_slot $corner $data_slew $clock_slew] / 2.0}]
    set reference ""
    if {$kind ne "removal"} {
        set run [char::constraint_run $cell $corner $kind $data_slew $clock_slew $far 1]
        set reference [char::judge_constraint [worker::simulate [dict get $run commands] "$where, reference"] \
                           $run "" $vdd "$where, reference"]
        if {$reference == 0} {
            error "second: $where: no capture with the constrained edge $far ns away"
        }
    }
    set result [dict create reference $reference]
    foreach {name tau} [list limit $limit short [short $limit]] {
        set run [char::constraint_run $cell $corner $kind $data_slew $clock_slew $tau 1]
        set lines [worker::simulate [dict get $run commands] "$where, tau $tau ns"]
        dict set result $name [captures $lines $run $reference $vdd "$where, tau $tau ns"]
        dict set result $name tau $tau
    }
    return $result
}

# report

proc second::push_out {delay reference} {
    if {$delay eq "" || $reference eq ""} {
        return "no transition expected"
    }
    if {$delay eq "failed"} {
        return "no transition"
    }
    return [format "%+.1f %%" [expr {($delay - $reference) / $reference * 100.0}]]
}

proc second::verdict {result} {
    set limit [dict get $result limit captures]
    set short [dict get $result short captures]
    return [expr {$limit && !$short ? "pass" : "fail"}]
}

proc second::table_lines {command results} {
    set rows {}
    dict for {key result} $results {
        lassign $key cell corner kind clock_slew data_slew
        set reference [dict get $result reference]
        set row [list $cell $corner $kind $clock_slew $data_slew \
                     [format %.1f [expr {[dict get $result limit tau] * 1e3}]]]
        foreach name {limit short} {
            set output [dict get $result $name output]
            lappend row [push_out [dict get $result $name delay] $reference] \
                [format %.2f [expr {abs($output) < 0.005 ? 0.0 : $output}]]
        }
        lappend row [verdict $result]
        lappend rows $row
    }
    set header {Cell Corner Kind "Clock slew (ns)" "Data slew (ns)" "Limit (ps)" "Push-out at the limit" \
                    "Q at the limit (V)" "Push-out 30 % short" "Q 30 % short (V)" Result}
    set lines [list ".. Generated by make constraints from char/second.tcl. Do not edit." "" \
                   ".. table:: Second simulation of the synchronisers' constraints" ""]
    foreach line [sizing::simple_table $header $rows] {
        lappend lines "   $line"
    }
    lappend lines "" "Made by ``$command``."
    return $lines
}

proc second::main {arguments} {
    variable cells
    variable kinds
    if {[llength $arguments] != 3} {
        error "usage: tclsh char/second.tcl NETLISTS LIBERTY OUTDIR"
    }
    lassign $arguments netlist_folder liberty_folder folder
    if {![info exists ::env(PDK_ROOT)]} {
        error "second: PDK_ROOT is not set"
    }
    set netlists [dict create]
    set ports [dict create]
    foreach cell $cells {
        set netlist [file normalize [file join $netlist_folder $cell.spice]]
        if {![file readable $netlist]} {
            error "second: cell $cell: no extracted netlist at $netlist"
        }
        dict set netlists $cell $netlist
        dict set ports $cell [netlist::ports second [split [netlist::read_text $netlist] \n] $cell]
    }
    set cell_groups [dict create]
    foreach corner $char::ci_corners {
        set path [file join $liberty_folder sitesync__$corner.lib]
        if {![file readable $path]} {
            error "second: no Liberty file $path"
        }
        set library [libread::parse [netlist::read_text $path]]
        foreach cell $cells {
            dict set cell_groups $corner $cell [libread::group [dict get [lindex $library 0] body] cell $cell $path]
        }
    }
    set folder [file normalize $folder]
    file mkdir $folder
    worker::start $folder
    set results [dict create]
    set failures {}
    foreach cell $cells {
        foreach corner $char::ci_corners {
            set path [file join $liberty_folder sitesync__$corner.lib]
            set cell_group [dict get $cell_groups $corner $cell]
            set models [sizing::model_library $::env(PDK_ROOT) sky130A [dict get [char::corner $corner] section]]
            worker::load [dict create corner $corner cell $cell library $models netlist [dict get $netlists $cell] \
                              ports [dict get $ports $cell]]
            foreach kind [dict keys $kinds] {
                if {$kind in {recovery removal} && ![char::has_reset $cell]} {
                    continue
                }
                lassign [pick [table_of $cell_group $kind "$path, cell $cell"] $char::constraint_slews] \
                    clock_slew data_slew limit
                set result [check $cell $corner $kind $clock_slew $data_slew $limit]
                dict set results [list $cell $corner $kind $clock_slew $data_slew] $result
                if {[verdict $result] ne "pass"} {
                    lappend failures "$cell $corner $kind"
                }
            }
        }
    }
    session::close $worker::channel
    netlist::write_lines [file join $folder constraint_table.rst] [table_lines "make constraints" $results]
    dict for {key result} $results {
        puts [format "%-13s %-13s %-10s limit %8.1f ps  %s" [lindex $key 0] [lindex $key 1] [lindex $key 2] \
                  [expr {[dict get $result limit tau] * 1e3}] [verdict $result]]
    }
    if {[llength $failures]} {
        error "second: the cell does not capture at the limit, or is not disturbed 30 % short of it: [join $failures {, }]"
    }
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {second::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
