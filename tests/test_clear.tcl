package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases clear]
set scratch [file join $root build tests clear]
file delete -force $scratch
file mkdir $scratch
configure -tmpdir $scratch

# tt.txt holds the measurements of one run of the bench on SI_SYNC2R_X1 at
# tt_025C_1v80, 1 ns and 0.5 fF, as the worker read them from ngspice.
# present_tt.lib holds the clear arc of SI_SYNC2R_X1 from the tt Liberty
# that measured the clear with CLK low only.
set argv0 [info script]
source [file join $root char clear_bench.tcl]

proc case_lines {name} {
    return [split [netlist::read_text [file join $::cases $name]] \n]
}

proc bench_run {} {
    return [clear::run SI_SYNC2R_X1 tt_025C_1v80 1.0 0.0005]
}

proc bench_result {} {
    return [clear::read_run [case_lines tt.txt] [bench_run] 1.8 bench]
}

proc present_tables {} {
    set arc [clear::arc [file join $::cases present_tt.lib] SI_SYNC2R_X1]
    return [dict map {figure table} $arc {clear::entry $table 1.0 0.0005 present}]
}

# a copy of the present arc with some text replaced
proc edited_library {name changes} {
    set text [netlist::read_text [file join $::cases present_tt.lib]]
    foreach {from to} $changes {
        if {[string first $from $text] < 0} {
            error "test: '$from' is not in the present arc"
        }
    }
    return [makeFile [string map $changes $text] $name]
}

proc picoseconds {value} {
    format %.2f [expr {$value * 1e12}]
}

# the pin's level at the start of a slot, from its description
proc level_at {description slot} {
    set level [lindex $description 0]
    foreach edge [lrange $description 1 end] {
        lassign $edge index value
        if {$index < $slot} {
            set level $value
        }
    }
    return $level
}

# the run

test clear-run-1 {RN falls once with CLK high and once with CLK low, each after two edges load a one} -body {
    set slots $clear::slots
    set found {}
    dict for {state slot} $clear::states {
        set edges [lmap edge [lrange [dict get $slots clk] 1 end] {
            expr {[lindex $edge 1] && [lindex $edge 0] < $slot ? [lindex $edge 0] : [continue]}}]
        set released [lindex [lmap edge [lrange [dict get $slots rn] 1 end] {
            expr {[lindex $edge 1] && [lindex $edge 0] < $slot ? [lindex $edge 0] : [continue]}}] end]
        set loading [llength [lmap edge $edges {expr {$edge > $released ? $edge : [continue]}}]]
        lappend found $state [level_at [dict get $slots clk] $slot] [level_at [dict get $slots rn] $slot] \
            [level_at [dict get $slots d] $slot] $loading
    }
    set found
} -result {high 1 1 1 2 low 0 1 1 2}

test clear-run-2 {each clear is timed from RN's fall to Q's fall in its own slot} -body {
    set commands [dict get [bench_run] commands]
    list [llength [lsearch -all -glob $commands "meas tran delay_high trig v(rn) val=0.9 td=1.2806*e-08 fall=1 targ v(q) val=0.9 *fall=1"]] \
         [llength [lsearch -all -glob $commands "meas tran transition_low trig v(q) val=1.44 td=3.5043*e-08 fall=1 targ v(q) val=0.36 *"]]
} -result {1 1}

# reading ngspice

test clear-read-1 {both states come back with their delay and transition} -body {
    set result [bench_result]
    list [picoseconds [dict get $result high delay]] [picoseconds [dict get $result high transition]] \
         [picoseconds [dict get $result low delay]] [picoseconds [dict get $result low transition]]
} -result {607.08 61.52 604.09 57.93}

test clear-read-2 {a failed measurement names the run} -body {
    set lines [lmap line [case_lines tt.txt] {
        if {[string match "transition_high = *" $line]} {
            set line "Error: measure  transition_high  targ(TARG) : out of interval"
        }
        set line
    }]
    clear::read_run $lines [bench_run] 1.8 bench
} -returnCodes error -result {char: bench: transition_high failed: Error: measure  transition_high  targ(TARG) : out of interval}

test clear-read-3 {Q left high after the clear with CLK high fails} -body {
    set lines [string map {"after_high = 4.648309000000001e-09" "after_high = 9.000000000000000e-01"} \
                   [case_lines tt.txt]]
    clear::read_run $lines [bench_run] 1.8 bench
} -returnCodes error -result {char: bench: Q after the clear, CLK high is at 0.9 V, not settled at 0}

test clear-read-4 {Q not loaded before the clear with CLK low fails} -body {
    set lines [string map {"before_low = 1.800000000000000e+00" "before_low = 1.200000000000000e+00"} \
                   [case_lines tt.txt]]
    clear::read_run $lines [bench_run] 1.8 bench
} -returnCodes error -result {char: bench: Q before the clear, CLK low is at 1.2 V, not settled at VDD}

test clear-read-5 {a garbled value fails} -body {
    set lines [string map {"delay_low = 6.040898000000001e-10" "delay_low = 6.04089800000000le-10"} \
                   [case_lines tt.txt]]
    clear::read_run $lines [bench_run] 1.8 bench
} -returnCodes error -result {char: bench: cannot read '6.04089800000000le-10' for delay_low}

# the slowest state and the tolerance

test clear-slowest-1 {the slower state wins with CLK high first} -body {
    clear::slowest {high {delay 6.1e-10 transition 6.0e-11} low {delay 6.0e-10 transition 5.8e-11}} delay
} -result 6.1e-10

test clear-slowest-2 {the slower state wins with CLK high second} -body {
    clear::slowest {low {delay 6.1e-10 transition 6.0e-11} high {delay 6.0e-10 transition 5.8e-11}} delay
} -result 6.1e-10

test clear-slowest-3 {each figure takes its own slower state} -body {
    set result {high {delay 6.1e-10 transition 5.8e-11} low {delay 6.0e-10 transition 6.0e-11}}
    list [clear::slowest $result delay] [clear::slowest $result transition]
} -result {6.1e-10 6.0e-11}

test clear-share-1 {a table 4.9 % above the simulation passes} -body {
    expr {[clear::error_share 100e-12 104.9e-12] < 1.0}
} -result 1

test clear-share-2 {a table 5.1 % above the simulation fails} -body {
    expr {[clear::error_share 100e-12 105.1e-12] > 1.0}
} -result 1

test clear-share-3 {a table 5.1 % below the simulation fails} -body {
    expr {[clear::error_share 100e-12 94.9e-12] > 1.0}
} -result 1

test clear-share-4 {below 40 ps the 2 ps floor holds, 1.9 ps passes and 2.1 ps fails} -body {
    list [format %.3f [clear::error_share 30e-12 31.9e-12]] [format %.3f [clear::error_share 30e-12 27.9e-12]]
} -result {0.950 1.050}

test clear-share-5 {a figure that is no positive number fails} -body {
    clear::error_share failed 57.93e-12
} -returnCodes error -result {clear: 'failed' is no delay or transition}

# The issue's case by hand: the CLK-high transition of 61.52 ps against the
# table's 57.93 ps is 3.59 ps off, over 3.08 ps allowed, a share of 1.17.
test clear-present-1 {the Liberty that measured CLK low only fails on the transition} -body {
    join [clear::figure_lines [bench_result] [present_tables]] ", "
} -result {delay_high = 607.078, delay_low = 604.09, delay_table = 604.09, delay_error = 0.098442, transition_high = 61.5237, transition_low = 57.9304, transition_table = 57.9304, transition_error = 1.16809}

# Liberty

test clear-liberty-1 {the entry at the last slew and first load} -body {
    lmap {figure value} [present_tables] {picoseconds $value}
} -result {604.09 57.93}

test clear-liberty-2 {a cell without the clear arc fails} -body {
    clear::arc [edited_library no_clear.lib {"timing_type : clear" "timing_type : preset"}] SI_SYNC2R_X1
} -returnCodes error -match glob -result {clear: *no_clear.lib, cell SI_SYNC2R_X1 has 0 clear arcs from RN, not one}

test clear-liberty-3 {two clear arcs fail} -body {
    clear::arc [edited_library two_clear.lib {{"CLK"} {"RN"} rising_edge clear}] SI_SYNC2R_X1
} -returnCodes error -match glob -result {clear: *two_clear.lib, cell SI_SYNC2R_X1 has 2 clear arcs from RN, not one}

test clear-liberty-4 {a slew that is no point of the table fails} -body {
    clear::entry [dict get [clear::arc [file join $cases present_tt.lib] SI_SYNC2R_X1] delay] 0.9 0.0005 present
} -returnCodes error -result {clear: present, slew 0.9 ns is not a point of the table}

test clear-liberty-5 {a garbled table value fails} -body {
    clear::arc [edited_library garbled.lib {"0.60409, " "0.6o409, "}] SI_SYNC2R_X1
} -returnCodes error -match glob -result {liberty: *garbled.lib, cell SI_SYNC2R_X1, clear arc cell_fall holds '0.6o409' in its values}

test clear-liberty-6 {a table with a row too few fails} -body {
    set path [edited_library short.lib [list "\"0.345862, 0.366918, 0.406767, 0.477342, 0.63865\", \\" ""]]
    clear::entry [dict get [clear::arc $path SI_SYNC2R_X1] delay] 1.0 0.0005 short
} -returnCodes error -result {clear: short: a table of 4 rows against 5 slews and 5 loads}

test clear-liberty-8 {a garbled index fails} -body {
    clear::arc [edited_library garbled_index.lib {"0.35, 1\");" "0.35, l\");"}] SI_SYNC2R_X1
} -returnCodes error -match glob -result {liberty: *garbled_index.lib, cell SI_SYNC2R_X1, clear arc cell_fall holds 'l' in its index_1}

test clear-liberty-9 {a table without its load index fails} -body {
    set text [netlist::read_text [file join $cases present_tt.lib]]
    set first [string first "index_2" $text]
    set end [string first "\n" $text $first]
    set path [makeFile [string replace $text $first $end ""] no_index.lib]
    clear::arc $path SI_SYNC2R_X1
} -returnCodes error -match glob -result {clear: *no_index.lib, cell SI_SYNC2R_X1, clear arc cell_fall has no single index_2}

test clear-liberty-7 {a missing Liberty file fails} -body {
    clear::arc [file join $scratch none.lib] SI_SYNC2R_X1
} -returnCodes error -match glob -result {clear: no Liberty file *none.lib}

# the bench

test clear-main-1 {the bench wants one cell} -body {
    clear::main {}
} -returnCodes error -result {usage: tclsh char/clear_bench.tcl CELL}

test clear-main-2 {a cell without reset has no clear arc} -body {
    clear::main SI_SYNC2_X1
} -returnCodes error -result {clear: SI_SYNC2_X1 has no reset}

test clear-main-3 {outside signoff the corner is missing} -setup {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
} -body {
    clear::main SI_SYNC2R_X1
} -cleanup {
    array set ::env $saved
} -returnCodes error -result {clear: SIGNOFF_CORNER is not set; signoff runs this bench}

# the corner signoff gives

proc with_corner {corner vdd} {
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_CORNER) $corner
    set ::env(SIGNOFF_VDD) $vdd
    set code [catch {session::signoff_corner clear} result]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env $saved
    return -code $code $result
}

test clear-corner-1 {a supply 0.9 nV off the corner's passes} -body {
    with_corner tt_025C_1v80 1.8000000009
} -result tt_025C_1v80

test clear-corner-2 {a supply 1.1 nV off the corner's fails} -body {
    with_corner tt_025C_1v80 1.8000000011
} -returnCodes error -result {clear: corner tt_025C_1v80 is at 1.8000000011 V in signoff and 1.80 V here}

test clear-corner-3 {a garbled supply fails} -body {
    with_corner ss_125C_1v60 1.6V
} -returnCodes error -result {clear: corner ss_125C_1v60 is at 1.6V V in signoff and 1.60 V here}

test clear-corner-4 {a corner the characteriser lacks fails} -body {
    with_corner nokit_tt 1.8
} -returnCodes error -result {char: no corner nokit_tt}

file delete -force $scratch
cleanupTests
