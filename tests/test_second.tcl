package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases char]

set argv0 [info script]
source [file join $root char second.tcl]

set where "cell SI_SYNC2R_X1, corner tt_025C_1v80, setup_rise"

proc flop_cell {} {
    set library [libread::parse [netlist::read_text [file join $::cases specify.lib]]]
    return [lindex [libread::groups [dict get [lindex $library 0] body] cell SI_TEST_FLOP] 0]
}

proc printed {args} {
    set lines {}
    set index 1
    foreach {name value} $args {
        lappend lines "ngspice $index -> print $name" "$name = $value"
        incr index
    }
    return $lines
}

# picking the point

test second-pick-1 {the largest magnitude wins, first in the table} -body {
    second::pick {{-0.5 0.1 0.2} {0.3 0.1 0.0} {0.1 0.2 0.4}} {0.01 0.12 1.0}
} -result {0.01 0.01 -0.5}

test second-pick-2 {the largest magnitude wins, last in the table} -body {
    second::pick {{0.1 0.1 0.2} {0.3 0.1 0.0} {0.1 0.2 -0.5}} {0.01 0.12 1.0}
} -result {1.0 1.0 -0.5}

test second-pick-3 {rows run over the clock slew and columns over the data slew} -body {
    second::pick {{0.1 0.9 0.2} {0.3 0.1 0.0} {0.1 0.2 0.4}} {0.01 0.12 1.0}
} -result {0.01 0.12 0.9}

test second-pick-4 {a table that does not match its slews fails} -body {
    second::pick {{0.1 0.2} {0.3 0.4}} {0.01 0.12 1.0}
} -returnCodes error -result {second: a constraint table of 2 rows against 3 slews}

test second-short-1 {30 % short of a positive limit} -body {
    format %.4f [second::short 0.4]
} -result 0.2800

test second-short-2 {30 % short of a negative limit leaves less margin, not more} -body {
    format %.4f [second::short -0.4]
} -result -0.5200

# tables

test second-table-1 {the fall constraint of a setup comes from its own table} -body {
    second::table_of [flop_cell] setup_fall "specify.lib, cell SI_TEST_FLOP"
} -result {{0.05 0.02} {0.01 0.04}}

test second-table-2 {a cell without the timing type fails} -body {
    set library [libread::parse [netlist::read_text [file join $::cases specify.lib]]]
    set cell [lindex [libread::groups [dict get [lindex $library 0] body] cell SI_TEST_SETUP] 0]
    second::table_of $cell hold_rise "specify.lib, cell SI_TEST_SETUP"
} -returnCodes error -result {second: specify.lib, cell SI_TEST_SETUP has no hold_rising timing on pin D}

test second-table-3 {a cell without the pin fails} -body {
    set library [libread::parse [netlist::read_text [file join $::cases specify.lib]]]
    set cell [lindex [libread::groups [dict get [lindex $library 0] body] cell SI_TEST_SETUP] 0]
    second::table_of $cell recovery "specify.lib, cell SI_TEST_SETUP"
} -returnCodes error -result {liberty: specify.lib, cell SI_TEST_SETUP has 0 groups pin (RN), not one}

# judging

test second-captures-1 {a capture within the push-out that reaches Q} -body {
    set run [char::constraint_run SI_SYNC2R_X1 tt_025C_1v80 setup_rise 0.12 0.12 0.5 1]
    set lines [printed first_end 1.790000000000000e+00 clock_to_first 4.100000000000000e-10 \
                   output_end 1.799000000000000e+00]
    dict get [second::captures $lines $run 4.0e-10 1.8 $where] captures
} -result 1

test second-captures-2 {a capture that Q does not show is no capture} -body {
    set run [char::constraint_run SI_SYNC2R_X1 tt_025C_1v80 setup_rise 0.12 0.12 0.5 1]
    set lines [printed first_end 1.790000000000000e+00 clock_to_first 4.100000000000000e-10 \
                   output_end 1.000000000000000e-03]
    dict get [second::captures $lines $run 4.0e-10 1.8 $where] captures
} -result 0

test second-captures-3 {a push-out just past 10 % is no capture though Q is right} -body {
    set run [char::constraint_run SI_SYNC2R_X1 tt_025C_1v80 setup_rise 0.12 0.12 0.5 1]
    set lines [printed first_end 1.790000000000000e+00 clock_to_first 4.400400000000000e-10 \
                   output_end 1.799000000000000e+00]
    dict get [second::captures $lines $run 4.0e-10 1.8 $where] captures
} -result 0

test second-captures-4 {a missing Q level fails} -body {
    set run [char::constraint_run SI_SYNC2R_X1 tt_025C_1v80 setup_rise 0.12 0.12 0.5 1]
    second::captures [printed first_end 1.790000000000000e+00 clock_to_first 4.100000000000000e-10] \
        $run 4.0e-10 1.8 $where
} -returnCodes error -result "char: $where: no value for output_end"

test second-verdict-1 {capture at the limit and none short of it passes} -body {
    list [second::verdict {limit {captures 1} short {captures 0}}] \
         [second::verdict {limit {captures 1} short {captures 1}}] \
         [second::verdict {limit {captures 0} short {captures 0}}]
} -result {pass fail fail}

test second-push-1 {push-out against the reference run} -body {
    list [second::push_out 4.4e-10 4.0e-10] [second::push_out failed 4.0e-10] [second::push_out "" ""]
} -result {{+10.0 %} {no transition} {no transition expected}}

test second-run-1 {a follow-up edge carries the first stage to Q} -body {
    set run [char::constraint_run SI_SYNC2R_X1 tt_025C_1v80 setup_rise 0.12 0.12 0.5 1]
    list [lindex [dict get $run commands] 3] [lsearch -inline -glob [dict get $run commands] "meas tran output_end *"]
} -result {{alter @vclk[pwl] = [ 0 0 2.01e-09 0 2.21e-09 1.80 3.92e-09 1.80 4.12e-09 0 5.83e-09 0 6.03e-09 1.80 7.74e-09 1.80 7.94e-09 0 9.65e-09 0 9.85e-09 1.80 ]} {meas tran output_end find v(q) at=1.156e-08}}

test second-main-1 {a missing netlist names the cell} -body {
    second::main [list [file join $cases none] [file join $root lib] [file join [temporaryDirectory] second]]
} -returnCodes error -result "second: cell SI_SYNC2_X1: no extracted netlist at [file join $cases none SI_SYNC2_X1.spice]"

test second-main-3 {a missing Liberty file fails before any run} -body {
    second::main [list [file join $root build extracted] [file join $cases none] [file join [temporaryDirectory] second]]
} -returnCodes error -result "second: no Liberty file [file join $cases none sitesync__tt_025C_1v80.lib]"

test second-main-2 {the check wants its netlists, Liberty folder and output folder} -body {
    second::main {}
} -returnCodes error -result {usage: tclsh char/second.tcl NETLISTS LIBERTY OUTDIR}

cleanupTests
