package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set scratch [file join $root build tests shift]
file delete -force $scratch
file mkdir $scratch
configure -tmpdir $scratch

set argv0 [info script]
source [file join $root char shift_check.tcl]
source [file join $root char char.tcl]

# A variant whose limits are all 0.3 ns, and a cell whose clock reaches
# clkp 20, 30 and 100 ps later than the variant's at the three clock slews.
# Every shifted limit also carries the 3 ps margin.
set own {0.01 1.2e-10 0.12 1.3e-10 1.0 2.0e-10}
set shared {0.01 1.0e-10 0.12 1.0e-10 1.0 1.0e-10}

proc variant_limits {} {
    set limits [dict create]
    foreach clock_slew $char::constraint_slews {
        foreach data_slew $char::constraint_slews {
            dict set limits [list $data_slew $clock_slew] 0.3
        }
    }
    return $limits
}

proc record {} {
    set entry [dict create variant SI_STAGE own $::own shared $::shared \
                   tables [dict create setup_rise [variant_limits] hold_rise [variant_limits]]]
    return [dict create tt_025C_1v80 [dict create SI_SYNC2_X1 $entry]]
}

# SI_SYNC2_X1's setup and hold tables with each row's shift scaled
proc cell_group {setup_scale hold_scale {hold_offset 0.0}} {
    set rows [dict create setup_rising {} hold_rising {}]
    foreach clock_slew $char::constraint_slews {
        set delta [expr {([dict get $::own $clock_slew] - [dict get $::shared $clock_slew]) * 1e9}]
        set margin $char::shared_margin_ns
        dict lappend rows setup_rising "\"[join [lrepeat 3 [format %.6g [expr {0.3 - $setup_scale * $delta + $margin}]]] {, }]\""
        dict lappend rows hold_rising "\"[join [lrepeat 3 [format %.6g [expr {0.3 + $hold_scale * $delta + $margin + $hold_offset}]]] {, }]\""
    }
    set timings {}
    dict for {type values} $rows {
        append timings "timing () { related_pin : \"CLK\"; timing_type : $type;
            rise_constraint (constraint_template) { values ([join $values {, }]); } }\n"
    }
    set text "library (shift) { cell (SI_SYNC2_X1) { pin (D) { direction : input; $timings } } }"
    set library [libread::parse $text]
    return [libread::group [dict get [lindex $library 0] body] cell SI_SYNC2_X1 shift]
}

test shift-hand-1 {a cell 12.5 ps later than its variant, with the 3 ps margin: setup 0.458 ns becomes 0.4485 ns, hold 0.1 ns becomes 0.1155 ns} -body {
    lmap value [list [char::shift setup_rise 0.458 0.0125] [char::shift hold_fall 0.1 0.0125] \
                    [char::shift recovery -0.043 0.0125] [char::shift removal 0.274 0.0125]] {format %.4f $value}
} -result {0.4485 0.1155 -0.0525 0.2895}

test shift-hand-2 {the Liberty rows take each clock slew's own shift} -body {
    set results [dict create {tt_025C_1v80 SI_STAGE insertion} $own {tt_025C_1v80 SI_SYNC2_X1 insertion} $own]
    dict set results {tt_025C_1v80 SI_STAGE insertion} $shared
    dict set results {tt_025C_1v80 SI_STAGE constraint setup_rise} \
        [dict map {point limit} [variant_limits] {dict create limit $limit}]
    lmap row [char::shifted_constraints $results tt_025C_1v80 SI_SYNC2_X1 setup_rise] {
        lmap value $row {format %.4f $value}}
} -result {{0.2830 0.2830 0.2830} {0.2730 0.2730 0.2730} {0.2030 0.2030 0.2030}}

test shift-kind-1 {a kind without a shift fails} -body {
    char::shift width 0.3 0.01
} -returnCodes error -result {char: no constraint kind width to shift}

test shift-check-1 {tables shifted as the record says pass} -body {
    shiftcheck::compare [record] tt_025C_1v80 SI_SYNC2_X1 [cell_group 1 1] shift
} -result {}

test shift-check-2 {a setup shift of the wrong sign fails at every clock slew} -body {
    llength [shiftcheck::compare [record] tt_025C_1v80 SI_SYNC2_X1 [cell_group -1 1] shift]
} -result 9

test shift-check-3 {a hold shift of twice its size fails} -body {
    lindex [shiftcheck::compare [record] tt_025C_1v80 SI_SYNC2_X1 [cell_group 1 2] shift] 0
} -result {SI_SYNC2_X1 hold_rise at data slew 0.01 ns, clock slew 0.01 ns: 0.343 ns written, 0.323 ns from SI_STAGE shifted by +0.02 ns}

test shift-check-6 {a table shifted without its margin fails} -setup {
    set saved $char::shared_margin_ns
} -body {
    set group [cell_group 1 1]
    set char::shared_margin_ns 0.0
    set group [cell_group 1 1]
    set char::shared_margin_ns $saved
    llength [shiftcheck::compare [record] tt_025C_1v80 SI_SYNC2_X1 $group shift]
} -cleanup {
    set char::shared_margin_ns $saved
} -result 18

test shift-check-7 {an entry 0.11 ps from its shifted value fails and one 0.09 ps from it passes} -body {
    list [llength [shiftcheck::compare [record] tt_025C_1v80 SI_SYNC2_X1 [cell_group 1 1 0.00011] shift]] \
        [llength [shiftcheck::compare [record] tt_025C_1v80 SI_SYNC2_X1 [cell_group 1 1 -0.00009] shift]]
} -result {9 0}

test shift-check-4 {a table left unshifted fails} -body {
    llength [shiftcheck::compare [record] tt_025C_1v80 SI_SYNC2_X1 [cell_group 0 1] shift]
} -result 9

test shift-check-5 {a garbled Liberty entry fails} -body {
    set group [cell_group 1 1]
    set text "library (shift) { cell (SI_SYNC2_X1) { pin (D) { direction : input;
        timing () { related_pin : \"CLK\"; timing_type : setup_rising;
        rise_constraint (constraint_template) { values (\"0.28, 0.2x, 0.28\", \"0.27, 0.27, 0.27\", \"0.2, 0.2, 0.2\"); } } } } }"
    set library [libread::parse $text]
    set record [record]
    dict unset record tt_025C_1v80 SI_SYNC2_X1 tables hold_rise
    shiftcheck::compare $record tt_025C_1v80 SI_SYNC2_X1 \
        [libread::group [dict get [lindex $library 0] body] cell SI_SYNC2_X1 shift] shift
} -returnCodes error -result {liberty: shift, setup_rising rise_constraint holds '0.2x' in its values}

test shift-main-1 {a missing record fails} -body {
    shiftcheck::main [list [file join [temporaryDirectory] none.tcl] [file join $root lib]]
} -returnCodes error -match glob -result {shift-check: no record of the shared constraints at */none.tcl}

test shift-main-2 {a record without the corner fails} -body {
    set path [makeFile {ss_125C_1v60 {}} record.tcl]
    shiftcheck::main [list $path [file join $root lib]]
} -returnCodes error -result {shift-check: the record holds no corner tt_025C_1v80}

test shift-main-3 {the check wants its record and Liberty folder} -body {
    shiftcheck::main {}
} -returnCodes error -result {usage: tclsh char/shift_check.tcl SHARED_RECORD LIBERTY_FOLDER}

file delete -force $scratch
cleanupTests
