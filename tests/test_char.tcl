package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases char]

# inverter_tt.txt is the batch of one table point of SI_INV_X1 at
# tt_025C_1v80 (slew 0.12 ns, load 0.0005 pF) as the worker read it from
# ngspice, without the initial solution's node list. setup_rise_tt.txt and
# setup_rise_late_tt.txt are setup runs of SI_SYNC2R_X1 at 0.12 ns slews
# with D 0.5 ns before and 0.3 ns after the clock edge.
set argv0 [info script]
source [file join $root char char.tcl]
source [file join $root char specify.tcl]

set where "cell SI_SYNC2R_X1, corner tt_025C_1v80, setup_rise"

proc case_lines {name} {
    return [split [netlist::read_text [file join $::cases $name]] \n]
}

proc inverter_run {} {
    return [char::combinational_run SI_INV_X1 tt_025C_1v80 0.12 0.0005]
}

proc setup_run {tau} {
    return [char::constraint_run SI_SYNC2R_X1 tt_025C_1v80 setup_rise 0.12 0.12 $tau]
}

# a probe that passes from a threshold up and counts its runs
proc threshold_probe {threshold tau} {
    incr ::probes
    return [expr {$tau >= $threshold}]
}

proc liberty_cell {name} {
    set library [libread::parse [netlist::read_text [file join $::cases specify.lib]]]
    return [lindex [libread::groups [dict get [lindex $library 0] body] cell $name] 0]
}

# reading ngspice

test char-read-1 {a table point comes back with both output edges} -body {
    set result [char::read_combinational [case_lines inverter_tt.txt] [inverter_run] SI_INV_X1 tt_025C_1v80 0.12 0.0005]
    list [format %.2f [expr {[dict get $result fall delay] * 1e12}]] \
         [format %.2f [expr {[dict get $result rise delay] * 1e12}]] \
         [dict get $result fall input_edge] [dict get $result rise input_edge]
} -result {33.42 63.62 rise fall}

test char-read-2 {an output that never switches names the cell, arc and point} -body {
    set lines [lmap line [case_lines inverter_tt.txt] {
        if {[string match "delay_fall = *" $line]} {
            set line "Error: measure  delay_fall  trig(TARG) : out of interval"
        }
        set line
    }]
    char::read_combinational $lines [inverter_run] SI_INV_X1 tt_025C_1v80 0.12 0.0005
} -returnCodes error -result {char: cell SI_INV_X1, corner tt_025C_1v80, arc A to Y rising, slew 0.12 ns, load 0.0005 pF: delay_fall failed: Error: measure  delay_fall  trig(TARG) : out of interval}

test char-read-3 {a garbled value names the cell, arc and point} -body {
    set lines [string map {"slew_rise = 2.646690000000000e-11" "slew_rise = 2.64669000000000oe-11"} \
                   [case_lines inverter_tt.txt]]
    char::read_combinational $lines [inverter_run] SI_INV_X1 tt_025C_1v80 0.12 0.0005
} -returnCodes error -result {char: cell SI_INV_X1, corner tt_025C_1v80, arc A to Y falling, slew 0.12 ns, load 0.0005 pF: cannot read '2.64669000000000oe-11' for slew_rise}

test char-read-4 {a missing value names the cell, arc and point} -body {
    set lines [lsearch -all -inline -not -glob [case_lines inverter_tt.txt] "input_fall = *"]
    char::read_combinational $lines [inverter_run] SI_INV_X1 tt_025C_1v80 0.12 0.0005
} -returnCodes error -result {char: cell SI_INV_X1, corner tt_025C_1v80, arc A to Y rising, slew 0.12 ns, load 0.0005 pF: no value for input_fall}

test char-read-5 {a measurement's own seven-digit line is not its value} -body {
    set lines [lsearch -all -inline -not -glob [case_lines inverter_tt.txt] "delay_rise = *"]
    char::read_combinational $lines [inverter_run] SI_INV_X1 tt_025C_1v80 0.12 0.0005
} -returnCodes error -result {char: cell SI_INV_X1, corner tt_025C_1v80, arc A to Y falling, slew 0.12 ns, load 0.0005 pF: no value for delay_rise}

test char-read-6 {an output left off its rail fails} -body {
    set lines [string map {"level_fall = 1.800000" "level_fall = 1.700000"} [case_lines inverter_tt.txt]]
    char::read_combinational $lines [inverter_run] SI_INV_X1 tt_025C_1v80 0.12 0.0005
} -returnCodes error -result {char: cell SI_INV_X1, corner tt_025C_1v80, arc A to Y rising, slew 0.12 ns, load 0.0005 pF: the output is at 1.7 V, not settled at VDD}

test char-read-7 {a value printed twice is refused} -body {
    set lines [concat [case_lines inverter_tt.txt] [list "ngspice 1 -> print delay_rise" "delay_rise = 3.341743999999999e-11"]]
    char::read_combinational $lines [inverter_run] SI_INV_X1 tt_025C_1v80 0.12 0.0005
} -returnCodes error -result {char: cell SI_INV_X1, corner tt_025C_1v80, arc A to Y falling, slew 0.12 ns, load 0.0005 pF: delay_rise printed 2 times}

# energy

# The supply gives 5.274628 fC while the output rises into 0.5 fF at
# 1.80 V, 0.9 fC of which charges the load. The leakage of 18 pA over the
# 1.73 ns window is 3e-20 C. By hand (5.274628 - 0.9) fC x 1.8 V is
# 7.874 fJ.
test char-energy-1 {the inverter's rising-output energy against a hand calculation} -body {
    set result [char::read_combinational [case_lines inverter_tt.txt] [inverter_run] SI_INV_X1 tt_025C_1v80 0.12 0.0005]
    set rise [dict get $result rise]
    set energy [char::internal_energy [dict get $rise supply] [expr {0.0005e-12 * 1.8}] 18e-12 \
                    [expr {[dict get $rise window] * 1e-9}] 1.8]
    set hand [expr {(5.274628e-15 - 0.9e-15) * 1.8}]
    list [format %.3f [expr {$energy * 1e15}]] [expr {abs($energy - $hand) / $hand < 1e-4}]
} -result {7.874 1}

test char-energy-2 {the energy is charge times VDD} -body {
    format %.4g [char::internal_energy -10e-15 0.0 0.0 1e-9 1.6]
} -result 1.6e-14

test char-energy-3 {leakage over the window is taken off} -body {
    format %.4g [char::internal_energy -10e-15 2e-15 1e-6 2e-9 1.0]
} -result 6e-15

test char-energy-4 {a garbled charge fails} -body {
    char::internal_energy failed 0.0 0.0 1e-9 1.8
} -returnCodes error -result {char: cannot take an energy from 'failed 0.0 0.0 1e-9 1.8'}

# constraints

test char-judge-1 {a capture within the push-out passes} -body {
    char::judge_constraint [case_lines setup_rise_tt.txt] [setup_run 0.5] 4.04e-10 1.8 $where
} -result 1

test char-judge-2 {a capture just past 10 % push-out fails} -body {
    set lines [case_lines setup_rise_tt.txt]
    set delay [char::judge_constraint $lines [setup_run 0.5] "" 1.8 $where]
    list [char::judge_constraint $lines [setup_run 0.5] [expr {$delay / 1.0999}] 1.8 $where] \
         [char::judge_constraint $lines [setup_run 0.5] [expr {$delay / 1.1001}] 1.8 $where]
} -result {1 0}

test char-judge-3 {a capture that never comes is a fail, not an error} -body {
    char::judge_constraint [case_lines setup_rise_late_tt.txt] [setup_run -0.3] 4.04e-10 1.8 $where
} -result 0

test char-judge-4 {a first stage left between the rails fails} -body {
    set lines [string map {"first_end = 1.79" "first_end = 1.59"} [case_lines setup_rise_tt.txt]]
    char::judge_constraint $lines [setup_run 0.5] 4.04e-10 1.8 $where
} -result 0

test char-judge-5 {a missing end level is an error} -body {
    set lines [lsearch -all -inline -not -glob [case_lines setup_rise_tt.txt] "first_end = *"]
    char::judge_constraint $lines [setup_run 0.5] 4.04e-10 1.8 $where
} -returnCodes error -result "char: $where: no value for first_end"

test char-judge-6 {removal passes only where the first stage ends at 0} -body {
    set run [char::constraint_run SI_SYNC2R_X1 tt_025C_1v80 removal 0.12 0.12 0.5]
    set low [list "ngspice 1 -> print first_end" "first_end = 1.000000000000000e-03"]
    set high [list "ngspice 1 -> print first_end" "first_end = 1.790000000000000e+00"]
    list [char::judge_constraint $low $run "" 1.8 $where] [char::judge_constraint $high $run "" 1.8 $where]
} -result {1 0}

test char-constraint-1 {setup moves D before the edge and hold after it} -body {
    set setup [lindex [dict get [char::constraint_run SI_SYNC2R_X1 tt_025C_1v80 setup_rise 0.12 0.12 0.1] commands] 2]
    set hold [lindex [dict get [char::constraint_run SI_SYNC2R_X1 tt_025C_1v80 hold_fall 0.12 0.12 0.1] commands] 2]
    list $setup $hold
} -result {{alter @vd[pwl] = [ 0 0 5.73e-09 0 5.93e-09 1.80 ]} {alter @vd[pwl] = [ 0 0 3.92e-09 0 4.12e-09 1.80 5.93e-09 1.80 6.13e-09 0 ]}}

test char-constraint-2 {an unknown kind fails} -body {
    char::constraint_run SI_SYNC2R_X1 tt_025C_1v80 nokind 0.12 0.12 0.1
} -returnCodes error -result {char: no constraint kind nokind}

# searches

test char-search-1 {the passing end lies within the resolution above the threshold} -body {
    set ::probes 0
    set limit [char::search {threshold_probe 0.1234} 0.0 0.005 0.001 -1.0 1.0 10 $where]
    list [expr {$limit >= 0.1234 && $limit - 0.1234 <= 0.001}] $::probes
} -result {1 13}

test char-search-2 {a start above the threshold walks down} -body {
    set limit [char::search {threshold_probe -0.0567} 0.2 0.005 0.001 -1.0 1.0 10 $where]
    expr {$limit >= -0.0567 && $limit + 0.0567 <= 0.001}
} -result 1

test char-search-3 {a threshold one step past the last expansion fails} -body {
    char::search {threshold_probe 5.2} 0.0 0.005 0.001 -10.0 10.0 10 $where
} -returnCodes error -result "char: $where: no pass and fail found within 10 steps from 0.0 ns"

test char-search-4 {a threshold at the last expansion is found} -body {
    set limit [char::search {threshold_probe 5.1} 0.0 0.005 0.001 -10.0 10.0 10 $where]
    expr {$limit >= 5.1 && $limit - 5.1 <= 0.001}
} -result 1

test char-search-5 {a probe that fails up to the bound fails} -body {
    char::search {threshold_probe 2.0} 0.0 0.5 0.001 -1.0 1.0 10 $where
} -returnCodes error -result "char: $where: fails up to the bound of 1.0 ns"

test char-search-6 {a probe that passes down to the bound fails} -body {
    char::search {threshold_probe -2.0} 0.0 0.5 0.001 -1.0 1.0 10 $where
} -returnCodes error -result "char: $where: passes down to the bound of -1.0 ns"

test char-search-8 {the first step grows with the change of the ramps} -body {
    list [format %.4f [char::first_step {0.12 0.12} {0.12 0.12}]] \
         [format %.4f [char::first_step {0.01 0.12} {1.0 0.12}]] \
         [format %.4f [char::first_step {1.0 0.12} {0.01 0.12}]]
} -result {0.0050 0.4175 0.4175}

test char-search-7 {a pulse that passes at its ramp takes the ramp} -body {
    char::search {threshold_probe 0.1} 0.3 0.005 0.001 0.2 10.0 10 $where 1
} -result 0.2

# pulse widths

test char-width-1 {a clock pulse must move both stages} -body {
    dict get [char::width_run SI_SYNC2R_X1 tt_025C_1v80 clock_high 0.12 0.4] checks
} -result {first 0 output 1}

test char-width-2 {a reset pulse must clear both stages} -body {
    dict get [char::width_run SI_SYNC2R_X1 tt_025C_1v80 reset_low 0.12 0.4] checks
} -result {first 0 output 0}

# The slot at tt with a 0.12 ns slew is 0.2 ns of ramp, 1.5 ns of settling
# and 0.01 ns for the 0.5 fF load, 1.71 ns in all. Priming edges rise at
# 0.1 and 3.52 ns, D rises at 6.94 ns (slot 4), the first edge is at
# 8.65 ns, D falls half a slot later and the pulse starts at 12.07 ns.
test char-width-4 {without reset two rising edges with D low come first, and D rises only after them} -body {
    set run [char::width_run SI_SYNC2_X1 tt_025C_1v80 clock_high 0.12 0.4]
    set commands [dict get $run commands]
    list [lsearch -inline -all $commands "alter @vrn*"] \
        [lrange [regexp -inline {@vclk\[pwl\] = \[ (.*) \]} [lsearch -inline $commands "alter @vclk*"]] 1 1] \
        [lrange [regexp -inline {@vd\[pwl\] = \[ (.*) \]} [lsearch -inline $commands "alter @vd*"]] 1 1]
} -result {{} {{0 0 1e-10 0 3e-10 1.8 1.81e-09 1.8 2.01e-09 0.0 3.52e-09 0.0 3.72e-09 1.8 5.23e-09 1.8 5.43e-09 0.0 8.65e-09 0.0 8.85e-09 1.80 1.036e-08 1.80 1.056e-08 0 1.207e-08 0 1.227e-08 1.80 1.247e-08 1.80 1.267e-08 0}} {{0 0 6.94e-09 0 7.14e-09 1.80 9.505e-09 1.80 9.705e-09 0}}}

test char-width-5 {a reset pulse on a cell without reset fails} -body {
    char::width_run SI_SYNC2_X1 tt_025C_1v80 reset_low 0.12 0.4
} -returnCodes error -result {char: cell SI_SYNC2_X1 has no reset for reset_low}

test char-width-3 {a stage left on the wrong rail fails the pulse} -body {
    set run [char::width_run SI_SYNC2R_X1 tt_025C_1v80 clock_low 0.12 0.4]
    set good [list "ngspice 1 -> print first_end" "first_end = 1.000000000000000e-03" \
                  "ngspice 2 -> print output_end" "output_end = 1.799000000000000e+00"]
    set bad [list "ngspice 1 -> print first_end" "first_end = 1.000000000000000e-03" \
                 "ngspice 2 -> print output_end" "output_end = 1.000000000000000e-03"]
    list [char::judge_width $good $run 1.8 $where] [char::judge_width $bad $run 1.8 $where]
} -result {1 0}

# waveforms

test char-pwl-1 {ramps become PWL points in seconds} -body {
    char::pwl 0 {{0.1 0.2 1.8} {1.0 0.2 0}}
} -result {0 0 1e-10 0 3e-10 1.8 1e-09 1.8 1.2e-09 0}

test char-pwl-2 {a ramp that starts where the last ends joins it} -body {
    char::pwl 0 {{0.1 0.2 1.8} {0.3 0.2 0}}
} -result {0 0 1e-10 0 3e-10 1.8 5e-10 0}

test char-pwl-3 {overlapping ramps fail} -body {
    char::pwl 0 {{0.1 0.2 1.8} {0.2 0.2 0}}
} -returnCodes error -result {char: ramps overlap or run backwards at 0.2 ns}

test char-ramp-1 {a 20 to 80 % slew is six tenths of the ramp} -body {
    format %.4f [char::ramp 0.12]
} -result 0.2000

# leakage

test char-leakage-1 {each pin state takes its largest hidden state} -body {
    set low [dict create CLK 0 D 1 RN 1 Q 0 first 0]
    set high [dict create CLK 0 D 1 RN 1 Q 0 first 1]
    list [char::worst_leakage [dict create $low 2e-10 $high 3e-10]] \
         [char::worst_leakage [dict create $low 3e-10 $high 2e-10]]
} -result {{!CLK&D&RN&!Q 3e-10} {!CLK&D&RN&!Q 3e-10}}

test char-leakage-2 {a negative current fails} -body {
    char::worst_leakage [dict create [dict create A 1] -1e-12]
} -returnCodes error -result {char: a leakage current of '-1e-12' A in state A=1}

test char-leakage-3 {a supply that gives back more than the floor fails} -body {
    set run [char::leakage_run SI_INV_X1 tt_025C_1v80 {A 1}]
    char::read_leakage [list "ngspice 1 -> print supply" "supply = 2.000000000000000e-15" \
                            "ngspice 2 -> print level_0" "level_0 = 1.000000000000000e-06"] $run 1.8 "cell SI_INV_X1"
} -returnCodes error -result {char: cell SI_INV_X1: the supply takes back 2e-15 A in a held state}

test char-leakage-4 {a current within the floor is none} -body {
    set run [char::leakage_run SI_TIEHL tt_025C_1v80 {}]
    char::read_leakage [list "ngspice 1 -> print supply" "supply = 6.939000000000000e-18" \
                            "ngspice 2 -> print level_0" "level_0 = 1.800000000000000e+00" \
                            "ngspice 3 -> print level_1" "level_1 = 1.000000000000000e-09"] $run 1.8 "cell SI_TIEHL"
} -result 0.0

test char-leakage-5 {a state that was not reached fails} -body {
    set run [char::leakage_run SI_INV_X1 tt_025C_1v80 {A 1}]
    char::read_leakage [list "ngspice 1 -> print supply" "supply = -2.000000000000000e-11" \
                            "ngspice 2 -> print level_0" "level_0 = 1.700000000000000e+00"] $run 1.8 "cell SI_INV_X1"
} -returnCodes error -result {char: cell SI_INV_X1: y is at 1.7 V, not settled at 0}

test char-leakage-6 {every pin state of the synchroniser has a when} -body {
    set states [char::leakage_states SI_SYNC2R_X1]
    list [llength $states] [llength [lsort -unique [lmap state $states {char::when $state}]]]
} -result {20 12}

# Liberty text

test char-liberty-1 {the mean leakage over the pin states goes to the cell} -body {
    string map {"    " ""} [join [char::leakage_lines [dict create A 1e-10 !A 3e-10] 1.0] " "]
} -result {cell_leakage_power : 0.2; leakage_power () { when : "A"; value : 0.1; } leakage_power () { when : "!A"; value : 0.3; }}

test char-liberty-2 {a table reads back as it was written} -body {
    set text [join [char::table 0 cell_rise delay_template {{0.01 0.1} {0.001 0.01}} {{1 2} {3 4}}] \n]
    set table [lindex [libread::parse $text] 0]
    libread::values $table "cell_rise"
} -result {{1 2} {3 4}}

test char-liberty-3 {the pin order of a constraint table is clock by data} -body {
    set results [dict create key [dict create {0.01 0.01} {limit 1} {0.12 0.01} {limit 2} {1.0 0.01} {limit 3} \
        {0.01 0.12} {limit 4} {0.12 0.12} {limit 5} {1.0 0.12} {limit 6} \
        {0.01 1.0} {limit 7} {0.12 1.0} {limit 8} {1.0 1.0} {limit 9}]]
    set rows {}
    foreach clock_slew $char::constraint_slews {
        lappend rows [lmap data_slew $char::constraint_slews {dict get $results key [list $data_slew $clock_slew] limit}]
    }
    set rows
} -result {{1 2 3} {4 5 6} {7 8 9}}

test char-area-1 {a LEF view without SIZE fails} -body {
    set folder [file join [temporaryDirectory] char_lef]
    file mkdir $folder
    netlist::write_lines [file join $folder SI_TEST.lef] {"MACRO SI_TEST" "END SI_TEST"}
    char::area $folder SI_TEST
} -returnCodes error -result "char: cell SI_TEST: no SIZE in [file join [temporaryDirectory] char_lef SI_TEST.lef]"

# the clear arc

# Made-up results of SI_SYNC2R_X1 at one corner, every figure 1e-10 but the
# clears: with CLK high the clear is slower at the smaller slews and
# faster at the larger ones.
proc clear_results {corner} {
    set name SI_SYNC2R_X1
    set variant SI_STAGE_R
    set results [dict create]
    dict set results [list $corner $name leakage] \
        [dict create {*}[concat {*}[lmap state [char::leakage_states $name] {list $state 1e-12}]]]
    foreach slew $char::slews {
        set points [dict create]
        foreach load $char::loads {
            set run [char::sequence_run $name $corner $slew $load]
            set values [dict create slot 1.0]
            foreach figure [concat [dict get $run measured] [dict get $run windows]] {
                dict set values $figure 1e-10
            }
            set faster [expr {$slew < 0.3 ? "low" : "high"}]
            dict set values clear_$faster 6.0e-10
            dict set values clear_[expr {$faster eq "low" ? "high" : "low"}] 6.1e-10
            dict set values clear_${faster}_slew 5.8e-11
            dict set values clear_[expr {$faster eq "low" ? "high" : "low"}]_slew 6.2e-11
            dict set points [list $slew $load] $values
        }
        dict set results [list $corner $name sequence $slew] $points
    }
    foreach kind {setup_rise setup_fall hold_rise hold_fall recovery removal} {
        foreach point [char::constraint_points] {
            dict set results [list $corner $variant constraint $kind] $point {limit 0.1}
        }
    }
    foreach cell [list $name $variant] {
        dict set results [list $corner $cell insertion] \
            [dict create {*}[concat {*}[lmap slew $char::constraint_slews {list $slew 1e-10}]]]
    }
    foreach kind {clock_high clock_low reset_low} {
        dict set results [list $corner $name width $kind] \
            [dict create {*}[concat {*}[lmap slew $char::constraint_slews {list $slew 0.2}]]]
    }
    return $results
}

proc clear_table {group} {
    set corner tt_025C_1v80
    set lines [char::synchroniser_lines [clear_results $corner] $corner SI_SYNC2R_X1 \
                   {CLK D RN VGND VNB VPB VPWR Q} 75.0 {metastability_tau 3e-11}]
    set cell [lindex [libread::parse [join $lines \n]] 0]
    set pin [libread::group [dict get $cell body] pin Q "cell"]
    foreach timing [libread::groups [dict get $pin body] timing] {
        if {[libread::attribute [dict get $timing body] timing_type "pin Q"] eq "clear"} {
            return [libread::values [libread::group [dict get $timing body] $group "" "clear"] "clear $group"]
        }
    }
    error "test: no clear arc"
}

test char-clear-1 {the clear sequence clears Q with CLK low and then with CLK high} -body {
    set slots [char::sequence_slots]
    set clocks {}
    foreach slot {17 24} {
        set clock 0
        foreach edge [lrange [dict get $slots clk] 1 end] {
            if {[lindex $edge 0] < $slot} {
                set clock [lindex $edge 1]
            }
        }
        lappend clocks $clock
    }
    set levels [dict get [char::sequence_run SI_SYNC2R_X1 tt_025C_1v80 1.0 0.0005] levels]
    list $clocks [dict get $levels q_before_clear_high] [dict get $levels q_after_clear_high]
} -result {{0 1} {24 1} {25 0}}

test char-clear-2 {the clear's delay takes the slower state, CLK high at small slews and CLK low at large ones} -body {
    lmap row [clear_table cell_fall] {lsort -unique $row}
} -result {0.61 0.61 0.61 0.61 0.61}

test char-clear-3 {the clear's transition takes the slower state in either order} -body {
    lmap row [clear_table fall_transition] {lsort -unique $row}
} -result {0.062 0.062 0.062 0.062 0.062}

test char-largest-1 {the larger of two states, first} -body {
    char::largest {clear_low 6.1e-10 clear_high 6.0e-10} {clear_low clear_high} 1e9
} -result 0.61

test char-largest-2 {the larger of two states, second} -body {
    char::largest {clear_low 6.0e-10 clear_high 6.1e-10} {clear_low clear_high} 1e9
} -result 0.61

test char-largest-3 {one state gives its own figure} -body {
    char::largest {clock_rise 6.6e-10 clear_high 7e-10} {clock_rise} 1e9
} -result 0.66

# jobs

test char-plan-1 {constraint points run in a snake so that each starts next to the last} -body {
    char::constraint_points
} -result {{0.01 0.01} {0.12 0.01} {1.0 0.01} {1.0 0.12} {0.12 0.12} {0.01 0.12} {0.01 1.0} {0.12 1.0} {1.0 1.0}}

test char-plan-2 {every job goes to one worker, longest first} -body {
    set jobs [list {corner b cell X key 1 cost 1} {corner a cell Y key 2 cost 9} {corner a cell X key 3 cost 5} \
                  {corner a cell X key 4 cost 4}]
    lmap list [char::assign $jobs 2] {lmap job $list {dict get $job key}}
} -result {{2 1} {3 4}}

test char-plan-3 {a cell the library lacks fails} -body {
    char::cell nokit_inv_1
} -returnCodes error -result {char: nokit_inv_1 is not a cell of the library}

test char-metastability-1 {tau and window go into Liberty in ns} -body {
    char::metastability_lines {metastability_tau 3.3102e-11 metastability_window 6.9376e-11}
} -result {{        metastability_tau : 0.033102;} {        metastability_window : 0.069376;}}

test char-main-1 {a missing netlist names the cell} -body {
    set folder [file join [temporaryDirectory] char_netlists]
    file mkdir $folder
    set figures [makeFile {tt_025C_1v80 {}} char_metastability.tcl]
    char::main [list $folder [file join $root lef] $figures [file join [temporaryDirectory] char_out] tt_025C_1v80]
} -returnCodes error -result "char: cell SI_INV_X1: no extracted netlist at [file join [temporaryDirectory] char_netlists SI_INV_X1.spice]"

test char-main-2 {missing metastability figures fail} -body {
    char::main [list [file join [temporaryDirectory] char_netlists] [file join $root lef] \
                    [file join [temporaryDirectory] none.tcl] [file join [temporaryDirectory] char_out] tt_025C_1v80]
} -returnCodes error -result "char: no metastability figures at [file join [temporaryDirectory] none.tcl]"

# sessions

test char-session-1 {an ngspice that stops before the marker fails} -body {
    set script [makeFile "puts {ngspice 1 -> tran}; puts {Error: aborted}" stopping.tcl]
    set channel [open |[list [info nameofexecutable] $script] r+]
    session::send $channel {"tran 1p 1n"} "cell SI_INV_X1, corner tt_025C_1v80"
} -returnCodes error -result {char: cell SI_INV_X1, corner tt_025C_1v80: ngspice stopped before the end of the batch: ngspice 1 -> tran | Error: aborted}

test char-session-2 {only a line that is exactly the marker ends a batch} -body {
    set script [makeFile "gets stdin; gets stdin; puts {ngspice 2 -> echo char_batch_done}; puts {x = 1}; puts char_batch_done; gets stdin" marker.tcl]
    set channel [open |[list [info nameofexecutable] $script] r+]
    fconfigure $channel -buffering line
    set lines [session::send $channel {"print x"} "test"]
    session::close $channel
    set lines
} -result {{ngspice 2 -> echo char_batch_done} {x = 1}}

# specify

test specify-1 {a delay is the middle entry and a limit the largest} -body {
    specify::lines [liberty_cell SI_TEST_FLOP]
} -result {{(CLK => Q) = (0.500, 0.400);} {(RN => Q) = 0.300;} {$setuphold(posedge CLK, D, 0.090, 0.080);} {$recrem(posedge RN, posedge CLK, 0.070, 0.060);} {$width(posedge CLK, 0.250);} {$width(negedge CLK, 0.260);}}

test specify-2 {the largest is found in either order} -body {
    list [specify::largest {{1 3} {2 0}}] [specify::largest {{0 2} {3 1}}]
} -result {3 3}

test specify-3 {a setup without its hold fails} -body {
    specify::lines [liberty_cell SI_TEST_SETUP]
} -returnCodes error -result {specify: cell SI_TEST_SETUP has setup or hold without the other}

test specify-4 {the block replaces one written before} -body {
    set model "module SI_TEST (A, Y);\n    not (Y, A);\nendmodule\n"
    set once [specify::rewrite $model {"(A => Y) = (0.100, 0.200);"}]
    set twice [specify::rewrite $once {"(A => Y) = (0.300, 0.200);"}]
    list [regexp -all {\n    specify\n} $twice] [string match "*0.300*" $twice] [string match "*0.100*" $twice]
} -result {1 1 0}

test specify-5 {a model without endmodule fails} -body {
    specify::rewrite "module SI_TEST (A, Y);\n" {"(A => Y) = (0.100, 0.200);"}
} -returnCodes error -result {specify: the model has 0 endmodule lines, not one}

test specify-7 {a limit of -0.0001 ns is written as 0.000, one of -0.0006 ns as -0.001} -body {
    list [specify::time -0.0001] [specify::time -0.0006] [specify::time 0.0004]
} -result {0.000 -0.001 0.000}

test specify-6 {an unknown timing type fails} -body {
    specify::lines [liberty_cell SI_TEST_SKEW]
} -returnCodes error -result {specify: cell SI_TEST_SKEW, pin Q, skew_rising from CLK: no Verilog form for timing type skew_rising}

test libread-1 {a garbled group fails} -body {
    libread::parse "library (x) \{ cell (y) \{ area : ; \} \}"
} -returnCodes error -result {liberty: attribute area has no value at token 12}

test libread-2 {a group that never closes fails} -body {
    libread::parse "library (x) \{ cell (y) \{ area : 1; \}"
} -returnCodes error -result "liberty: the text ends where punctuation '\}' was expected"

test libread-3 {a table with a word among its values fails} -body {
    libread::values [lindex [libread::parse "cell_rise (t) \{ values (\"1, x\"); \}"] 0] "cell_rise"
} -returnCodes error -result {liberty: cell_rise holds 'x' in its values}

removeDirectory char_netlists
removeDirectory char_out
removeDirectory char_lef
cleanupTests
