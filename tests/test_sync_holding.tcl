package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# These tests simulate the netlist of SI_SYNC2R_X1 that make extract
# writes, so they run after the layout has been drawn.
set argv0 [info script]
source [file join $root char char.tcl]
source [file join $root char worker.tcl]
set netlist [file join $root build extracted SI_SYNC2R_X1.spice]

# The first stage's output while it holds a one and CLK falls, at the
# fastest clock slew of the tables.
proc holding_low {corner} {
    set folder [file join [temporaryDirectory] holding_$corner]
    set ports [netlist::ports char [split [netlist::read_text $::netlist] \n] SI_SYNC2R_X1]
    set library [sizing::model_library $::env(PDK_ROOT) sky130A [dict get [char::corner $corner] section]]
    worker::start $folder
    worker::load [dict create corner $corner cell SI_SYNC2R_X1 library $library netlist $::netlist \
                      ports $ports]
    set run [char::sequence_run SI_SYNC2R_X1 $corner 0.01 0.0005]
    set slot [dict get $run slot]
    set commands [lsearch -all -inline -not -glob [dict get $run commands] "meas *"]
    set commands [lsearch -all -inline -not -glob $commands "print *"]
    lappend commands "meas tran lowest min v(xdut.q1) from=[char::seconds [expr {0.1 + 2 * $slot}]] to=[char::seconds [expr {0.1 + 3 * $slot}]]" \
        "print lowest"
    set lines [worker::simulate $commands "cell SI_SYNC2R_X1, corner $corner, holding"]
    session::close $worker::channel
    return [session::value $lines [session::printed $lines] lowest "cell SI_SYNC2R_X1, corner $corner"]
}

test holding-1 {the first stage keeps its one within a quarter of VDD as CLK falls at tt} -body {
    set vdd [dict get [char::corner tt_025C_1v80] vdd]
    set lowest [holding_low tt_025C_1v80]
    list [expr {$lowest >= 0.75 * $vdd}] [format %.2f $lowest]
} -match glob -result {1 *}

test holding-2 {the first stage keeps its one within a quarter of VDD as CLK falls at ss 125 C} -body {
    set vdd [dict get [char::corner ss_125C_1v60] vdd]
    set lowest [holding_low ss_125C_1v60]
    list [expr {$lowest >= 0.75 * $vdd}] [format %.2f $lowest]
} -match glob -result {1 *}

removeDirectory holding_tt_025C_1v80
removeDirectory holding_ss_125C_1v60
cleanupTests
