set here [file dirname [file normalize [info script]]]
source [file join $here kit_window.tcl]
source [file join $here liberty_read.tcl]

namespace eval windowcheck {
    variable cells {SI_SYNC2_X1 SI_SYNC2R_X1}
    variable limit 2.0
}

# the cell's metastability_window in ps, from a Liberty file in ns
proc windowcheck::liberty_window {path cell} {
    if {![file readable $path]} {
        error "window-check: no Liberty file at $path"
    }
    set where [file tail $path]
    set library [libread::group [libread::parse [netlist::read_text $path]] library "" $where]
    set body [dict get $library body]
    set unit [libread::attribute $body time_unit $where]
    if {$unit ne "1ns"} {
        error "window-check: $where has the time unit '$unit', not 1ns"
    }
    set group [libread::group $body cell $cell $where]
    set window [libread::attribute [dict get $group body] metastability_window "$where, cell $cell"]
    if {![string is double -strict $window] || $window <= 0.0} {
        error "window-check: $where, cell $cell: metastability_window is '$window', not a time in ns"
    }
    return [expr {$window * 1e3}]
}

# one row for each CI corner, with over set where the ratio passes the limit
proc windowcheck::compare {table folder cell} {
    variable limit
    set kit [kitwindow::read_table $table]
    set rows {}
    foreach corner $char::ci_corners {
        if {![dict exists $kit $corner]} {
            error "window-check: [file tail $table] has no row for corner $corner"
        }
        set window [liberty_window [file join $folder sitesync__$corner.lib] $cell]
        set reference [dict get $kit $corner window]
        set ratio [expr {$window / $reference}]
        lappend rows [dict create cell $cell corner $corner window $window kit $reference ratio $ratio \
                          over [expr {$ratio > $limit}]]
    }
    return $rows
}

proc windowcheck::main {arguments} {
    variable cells
    variable limit
    if {[llength $arguments] < 2} {
        error "usage: tclsh char/window_check.tcl KIT_TABLE LIBERTY_FOLDER ?CELL ...?"
    }
    set chosen [lassign $arguments table folder]
    if {![llength $chosen]} {
        set chosen $cells
    }
    set failed {}
    foreach cell $chosen {
        foreach row [compare $table $folder $cell] {
            dict with row {}
            puts [format "window-check %s: %s %.2f ps, %s %.2f ps, ratio %.3f, limit %g" $corner $cell $window \
                      $kitwindow::kit $kit $ratio $limit]
            if {$over} {
                lappend failed "$cell at $corner"
            }
        }
    }
    if {[llength $failed]} {
        error "window-check: the window is more than $limit times the kit flop's for [join $failed {, }]"
    }
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {windowcheck::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
