set here [file dirname [file normalize [info script]]]
source [file join $here second.tcl]

namespace eval shiftcheck {
    variable tolerance_ns 1e-4
}

# Liberty's table of one kind, rows by clock slew, against the variant's
# limits moved by the cell's insertion less the variant's.
proc shiftcheck::compare {record corner name cell_group where} {
    variable tolerance_ns
    set entry [dict get $record $corner $name]
    set misses {}
    dict for {kind limits} [dict get $entry tables] {
        set rows [second::table_of $cell_group $kind $where]
        set row_index 0
        foreach clock_slew $char::constraint_slews {
            set own [dict get $entry own $clock_slew]
            set shared [dict get $entry shared $clock_slew]
            set delta [expr {($own - $shared) * 1e9}]
            set column_index 0
            foreach data_slew $char::constraint_slews {
                set expected [char::shift $kind [dict get $limits [list $data_slew $clock_slew]] $delta]
                set written [lindex $rows $row_index $column_index]
                if {![string is double -strict $written]} {
                    error "shift-check: $where, $kind: entry '$written' at data slew $data_slew ns, clock slew $clock_slew ns is no number"
                }
                if {abs($written - $expected) > $tolerance_ns} {
                    lappend misses [format "%s %s at data slew %g ns, clock slew %g ns: %.6g ns written, %.6g ns from %s shifted by %+.4g ns" \
                                        $name $kind $data_slew $clock_slew $written $expected \
                                        [dict get $entry variant] $delta]
                }
                incr column_index
            }
            incr row_index
        }
    }
    return $misses
}

proc shiftcheck::main {arguments} {
    if {[llength $arguments] != 2} {
        error "usage: tclsh char/shift_check.tcl SHARED_RECORD LIBERTY_FOLDER"
    }
    lassign $arguments record_path folder
    if {![file readable $record_path]} {
        error "shift-check: no record of the shared constraints at $record_path"
    }
    set record [netlist::read_text $record_path]
    set misses {}
    set checked 0
    foreach corner $char::ci_corners {
        if {![dict exists $record $corner]} {
            error "shift-check: the record holds no corner $corner"
        }
        set path [file join $folder sitesync__$corner.lib]
        if {![file readable $path]} {
            error "shift-check: no Liberty file $path"
        }
        set library [libread::parse [netlist::read_text $path]]
        dict for {name entry} [dict get $record $corner] {
            set where "[file tail $path], cell $name"
            set cell_group [libread::group [dict get [lindex $library 0] body] cell $name $path]
            lappend misses {*}[compare $record $corner $name $cell_group $where]
            incr checked [dict size [dict get $entry tables]]
        }
    }
    if {!$checked} {
        error "shift-check: the record names no constraint table"
    }
    if {[llength $misses]} {
        error "shift-check: tables that are not their variant's shifted by the cell's clock insertion:\n[join $misses \n]"
    }
    puts "shift-check: $checked constraint tables are their variants' shifted by each cell's clock insertion"
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {shiftcheck::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
