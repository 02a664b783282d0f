set here [file dirname [file normalize [info script]]]
source [file join $here char.tcl]
source [file join $here growth.tcl]
source [file join $here meta.tcl]

namespace eval bench {
    variable kit sky130_fd_sc_hd__dfrtp_1
    variable config signoff/sitesync.toml
}

proc bench::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "meta: $name is not set; signoff runs this bench"
    }
    return $::env($name)
}

# The specification's rows judge the capturing side of the rising data
# edge, on the cell as signoff extracted it and on the kit flop extracted
# beside it, each in its own worker.
proc bench::main {arguments} {
    variable kit
    variable config
    if {[llength $arguments] != 1} {
        error "usage: tclsh char/meta_bench.tcl CELL"
    }
    set name [lindex $arguments 0]
    set corner [setting SIGNOFF_CORNER]
    set header [setting SIGNOFF_HEADER]
    set folder [file normalize [setting SIGNOFF_DIR]]
    set vdd [dict get [meta::corner $corner] vdd]
    if {abs([setting SIGNOFF_VDD] - $vdd) > 1e-9} {
        error "meta: corner $corner is at [setting SIGNOFF_VDD] V in signoff and $vdd V here"
    }

    # netlists
    set kit_folder [file join $folder kit]
    if {[catch {exec signoff extract $config $kit --to $kit_folder --out [file join $folder extract] 2>@1} message]} {
        error "meta: signoff extract of $kit failed: $message"
    }
    set netlists [dict create $name [setting SIGNOFF_NETLIST] $kit [file join $kit_folder $kit.spice]]

    # runs
    set lists {}
    dict for {cell netlist} $netlists {
        if {![file readable $netlist]} {
            error "meta: no netlist of $cell at $netlist"
        }
        set ports [netlist::ports meta [split [netlist::read_text $netlist] \n] $cell]
        lappend lists [list [dict create corner $corner cell $cell netlist $netlist ports $ports \
            models [list ".include $header"] run meta_side deck edge edge rise side early moves data \
            deltas [meta::sweep] cost 1 key $cell]]
    }
    lassign [char::run_workers $lists [file join $folder runs]] results runs

    # fit
    set figures [dict create]
    foreach cell [dict keys $netlists] {
        set result [dict get $results $cell]
        set path [file join $folder ${cell}_rise.txt]
        netlist::write_lines $path [meta::sweep_lines $cell $corner rise [dict create early $result]]
        set fit [meta::fit [list $path] early]
        meta::growth_check $fit rise early $result "cell $cell, corner $corner, rise edge, early side"
        dict set figures $cell $fit
    }
    puts [join [figure_lines $name $figures] \n]
    puts "meta: $runs transients"
}

# Each figure of the cell and the kit flop in ps, and the cell's over the
# kit flop's as a ratio.
proc bench::figure_lines {name figures} {
    variable kit
    set lines {}
    foreach figure {tau window} {
        set value [dict get $figures $name $figure]
        set reference [dict get $figures $kit $figure]
        lappend lines [format "%s = %.6g" $figure [expr {$value * 1e12}]] \
            [format "%s_kit = %.6g" $figure [expr {$reference * 1e12}]] \
            [format "%s_ratio = %.6g" $figure [expr {$value / $reference}]]
    }
    return $lines
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {bench::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
