package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set scratch [file join $root build tests holding]
file delete -force $scratch
file mkdir $scratch
configure -tmpdir $scratch

# These tests simulate the netlist of SI_SYNC2R_X1 that make extract
# writes, so they run after the layout has been drawn.
set argv0 [info script]
source [file join $root char char.tcl]
source [file join $root char worker.tcl]
set netlist [file join $root build extracted SI_SYNC2R_X1.spice]
set limit_fraction 0.10
set clock_slew [lindex $char::slews 0]

# A high phase of CLK is one slot and a low phase two, so that D moves in
# the second slot of a low phase. RN is released first, D = 1 walks through
# both stages, and D = 0 follows.
proc walk_slots {} {
    return {
        rn {0 {0 1}}
        clk {0 {2 1} {3 0} {5 1} {6 0} {8 1} {9 0} {11 1} {12 0} {14 1} {15 0} {17 1} {18 0}}
        d {0 {1 1} {10 0}}
        last 19
    }
}

# a pin's level in each slot, from its first level and its steps
proc slot_levels {description last} {
    set levels {}
    set level [lindex $description 0]
    set steps [lrange $description 1 end]
    for {set slot 0} {$slot < $last} {incr slot} {
        foreach step $steps {
            if {[lindex $step 0] == $slot} {
                set level [lindex $step 1]
            }
        }
        lappend levels $level
    }
    return $levels
}

# The logic of the cell slot by slot: masters follow their inputs while
# CLK is low and hold while it is high, slaves the other way round.
proc latch_levels {slots} {
    set last [dict get $slots last]
    set clock [slot_levels [dict get $slots clk] $last]
    set data [slot_levels [dict get $slots d] $last]
    lassign {0 0 0 0} m1 q1 m2 q2
    set levels [dict create]
    foreach high $clock d $data {
        if {$high} {
            set q1 $m1
            set q2 $m2
        } else {
            set m1 $d
            set m2 $q1
        }
        foreach node {m1 q1 m2 q2} {
            dict lappend levels $node [set $node]
        }
    }
    return [list $clock $levels]
}

# A latch holds a rail from the slot after the one in which it takes it up
# to the slot in which it leaves it, and every such window must span a
# rising and a falling clock edge. The rails held since the reset are not
# judged, since no neighbour stands at the other rail then.
proc walk_windows {slots} {
    lassign [latch_levels $slots] clock levels
    set last [dict get $slots last]
    set windows [dict create]
    dict for {node values} $levels {
        for {set slot 1} {$slot < $last} {incr slot} {
            set level [lindex $values $slot]
            if {$level == [lindex $values $slot-1]} {
                continue
            }
            set end [expr {$slot + 1}]
            while {$end < $last && [lindex $values $end] == $level} {
                incr end
            }
            set edges {}
            for {set edge [expr {$slot + 1}]} {$edge < $end} {incr edge} {
                if {[lindex $clock $edge] != [lindex $clock $edge-1]} {
                    lappend edges [expr {[lindex $clock $edge] ? "rise" : "fall"}]
                }
            }
            if {"rise" ni $edges || "fall" ni $edges} {
                error "holding: $node holds $level over slots [expr {$slot + 1}] to $end, which do not span both clock edges"
            }
            dict set windows $node $level [list [expr {$slot + 1}] $end]
        }
    }
    return $windows
}

proc measurement_name {node level} {
    return ${node}_[expr {$level ? "one" : "zero"}]
}

# The lowest value of a node that holds a one, or its highest while it
# holds a zero, may stand at most the limit from its rail.
proc holding_judge {lines node level vdd where} {
    set name [measurement_name $node $level]
    set value [session::value $lines [session::printed $lines] $name $where]
    set departure [expr {$level ? $vdd - $value : $value}]
    # a value printed at the limit may differ from the product by a rounding
    set passed [expr {$departure <= $::limit_fraction * $vdd + 1e-9}]
    return [list $passed [format %.3f $value] [format %.1f [expr {100.0 * $departure / $vdd}]]]
}

# One transient per corner walks the cell and measures every window.
proc walk_run {corner} {
    set slots [walk_slots]
    set vdd [dict get [char::corner $corner] vdd]
    set ramp [char::ramp $::clock_slew]
    set slot [expr {$ramp + [char::settle $corner $char::capacitance_load]}]
    set stop [expr {0.1 + [dict get $slots last] * $slot}]
    set commands [list [char::alter_load Q $char::capacitance_load]]
    foreach pin {RN CLK D} key {rn clk d} {
        set description [dict get $slots $key]
        lappend commands [char::alter_source $pin [expr {[lindex $description 0] * $vdd}] \
                              [char::slot_ramps $description $slot $ramp $vdd]]
    }
    lappend commands {*}[char::timing_options $stop]
    dict for {node windows} [walk_windows $slots] {
        dict for {level window} $windows {
            lassign $window first end
            set extreme [expr {$level ? "min" : "max"}]
            lappend commands {*}[char::measure [measurement_name $node $level] \
                [format "%s v(xdut.%s) from=%s to=%s" $extreme $node [char::seconds [expr {0.1 + $first * $slot}]] \
                     [char::seconds [expr {0.1 + $end * $slot}]]]]
        }
    }
    return $commands
}

proc walk {corner} {
    global walks
    if {![info exists walks($corner)]} {
        set status [catch {
            set folder [file join [temporaryDirectory] $corner]
            set ports [netlist::ports char [split [netlist::read_text $::netlist] \n] SI_SYNC2R_X1]
            set library [sizing::model_library $::env(PDK_ROOT) sky130A [dict get [char::corner $corner] section]]
            worker::start $folder
            try {
                worker::load [dict create corner $corner cell SI_SYNC2R_X1 library $library netlist $::netlist \
                                  ports $ports]
                worker::simulate [walk_run $corner] "cell SI_SYNC2R_X1, corner $corner, holding walk"
            } finally {
                session::close $worker::channel
            }
        } result]
        set walks($corner) [list $status $result]
    }
    lassign $walks($corner) status result
    if {$status} {
        error $result
    }
    return $result
}

proc holding {corner node level} {
    set vdd [dict get [char::corner $corner] vdd]
    return [holding_judge [walk $corner] $node $level $vdd "cell SI_SYNC2R_X1, corner $corner"]
}

# judging

proc printed {name text} {
    return [list "ngspice 12 -> print $name" "$name = $text"]
}

test holding-judge-1 {a lowest value 0.1 % of VDD past the limit fails} -body {
    holding_judge [printed q1_one 1.618200000000000e+00] q1 1 1.8 test
} -result {0 1.618 10.1}

test holding-judge-2 {a lowest value exactly at the limit passes} -body {
    list [holding_judge [printed q1_one 1.620000000000000e+00] q1 1 1.8 test] \
        [holding_judge [printed m2_zero 1.600000000000000e-01] m2 0 1.6 test]
} -result {{1 1.620 10.0} {1 0.160 10.0}}

test holding-judge-3 {a missing value fails} -body {
    holding_judge [list "ngspice 12 -> print q1_one"] q1 1 1.8 test
} -returnCodes error -result {char: test: no value for q1_one}

test holding-judge-4 {a garbled value fails} -body {
    holding_judge [printed q1_one 1.62x] q1 1 1.8 test
} -returnCodes error -result {char: test: cannot read '1.62x' for q1_one}

test holding-walk-1 {every latch holds each rail over a window that spans both clock edges} -body {
    walk_windows [walk_slots]
} -result {m1 {1 {2 10} 0 {11 19}} q1 {1 {3 11} 0 {12 19}} m2 {1 {4 12} 0 {13 19}} q2 {1 {6 14} 0 {15 19}}}

test holding-walk-2 {a window without a falling clock edge fails} -body {
    walk_windows {rn {0 {0 1}} clk {0 {2 1} {3 0} {5 1}} d {0 {1 1}} last 6}
} -returnCodes error -result {holding: m2 holds 1 over slots 4 to 6, which do not span both clock edges}

# the latches of the walk

set cases {
    1 tt_025C_1v80 q1 1 "the first stage's slave keeps its one at tt"
    2 ss_125C_1v60 q1 1 "the first stage's slave keeps its one at ss 125 C"
    3 tt_025C_1v80 q1 0 "the first stage's slave keeps its zero at tt"
    4 ss_125C_1v60 q1 0 "the first stage's slave keeps its zero at ss 125 C"
    5 tt_025C_1v80 m1 1 "the first stage's master keeps its one at tt"
    6 ss_125C_1v60 m1 1 "the first stage's master keeps its one at ss 125 C"
    7 tt_025C_1v80 m1 0 "the first stage's master keeps its zero at tt"
    8 ss_125C_1v60 m1 0 "the first stage's master keeps its zero at ss 125 C"
    9 tt_025C_1v80 m2 1 "the second stage's master keeps its one at tt"
    10 ss_125C_1v60 m2 1 "the second stage's master keeps its one at ss 125 C"
    11 tt_025C_1v80 m2 0 "the second stage's master keeps its zero at tt"
    12 ss_125C_1v60 m2 0 "the second stage's master keeps its zero at ss 125 C"
    13 tt_025C_1v80 q2 1 "the second stage's slave keeps its one at tt"
    14 ss_125C_1v60 q2 1 "the second stage's slave keeps its one at ss 125 C"
    15 tt_025C_1v80 q2 0 "the second stage's slave keeps its zero at tt"
    16 ss_125C_1v60 q2 0 "the second stage's slave keeps its zero at ss 125 C"
}
foreach {number corner node level text} $cases {
    test holding-$number "$text within 10 % of VDD through both clock edges" -body {
        holding $corner $node $level
    } -match glob -result {1 *}
}

file delete -force $scratch
cleanupTests
