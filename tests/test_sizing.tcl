package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases sizing]
source [file join $root benches sizing_pick.tcl]

proc read_case {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# points on a sweep of ratios, from a formula in r
proc sweep {first last formula} {
    set points {}
    for {set step $first} {$step <= $last} {incr step} {
        set r [expr {$step / 10.0}]
        lappend points [list $r [expr $formula]]
    }
    return $points
}

proc describe_both {picker points format} {
    return [list [sizing::describe [$picker $points] $format] \
                 [sizing::describe [$picker [lreverse $points]] $format]]
}

# {ratio tpHL tpLH} from a mean delay and tpLH less tpHL, both formulas in r
proc delay_sweep {first last mean skew} {
    set points {}
    foreach point [sweep $first $last $mean] skew_point [sweep $first $last $skew] {
        lassign $point r delay
        set difference [lindex $skew_point 1]
        lappend points [list $r [expr {$delay - $difference / 2.0}] [expr {$delay + $difference / 2.0}]]
    }
    return $points
}

proc clock_both {points} {
    set found {}
    foreach order [list $points [lreverse $points]] {
        set clock [sizing::clock_ratio $order 1.10]
        set text [sizing::describe $clock %.2f]
        if {[dict exists $clock by]} {
            append text " by [dict get $clock by], step [dict get $clock step]"
        }
        lappend found $text
    }
    return $found
}

proc chain_lines {step values} {
    set tag [sizing::tag $step]
    set lines {}
    foreach name {n1fall n2rise n1rise n2fall} value $values {
        lappend lines [format "%-20s=   %s" ${name}_$tag $value]
    }
    return $lines
}

set good_chain {1.595573835091723e-10 2.576789074877083e-10 2.182311645903349e-09 2.245264552347116e-09}
set edges {100e-12 2.1e-9}

# sweep

test sizing-steps-1 {111 ratios from 1.0 to 12, counted in tenths} -body {
    set steps [sizing::steps]
    list [llength $steps] [sizing::ratio [lindex $steps 0]] [sizing::ratio [lindex $steps end]] \
        [expr {[sizing::ratio 23] == 2.3}] [sizing::tag 45]
} -result {111 1.0 12.0 1 r045}

test sizing-steps-2 {pFET widths are whole nanometres, 42 nm per step at Wn = 0.42 um} -body {
    list [sizing::pfet_width 10] [sizing::pfet_width 19] [sizing::pfet_width 79] [sizing::pfet_width 120] \
        [sizing::pfet_width 19 840] [sizing::micrometres [sizing::pfet_width 79]]
} -result {420 798 3318 5040 1596 3.318}

test sizing-steps-3 {a ratio rounds to the nearest step} -body {
    list [sizing::nearest_step 3.44] [sizing::nearest_step 3.46] [sizing::nearest_step 12.0]
} -result {34 35 120}

# fingers

test sizing-fingers-1 {the pFET band of the rule table in nanometres} -body {
    list [sizing::nanometres [expr {3.68 - 2.10}]] [sizing::nanometres 0.005]
} -result {1580 5}

test sizing-fingers-2 {a width off the nanometre is refused} -body {
    sizing::nanometres 0.0005
} -returnCodes error -result {sizing: 0.0005 um is not a whole number of nanometres}

test sizing-fingers-3 {one finger up to the band, two just past it} -body {
    list [sizing::fingers 1580 1580 5] [sizing::fingers 1581 1580 5] [sizing::fingers 420 1160 5]
} -result {{1 1580} {2 790} {1 420}}

test sizing-fingers-4 {fingers round to the nearest grid point} -body {
    list [sizing::fingers 798 1580 5] [sizing::fingers 1585 1580 5] [sizing::fingers 4746 1580 5] \
        [sizing::describe_fingers [sizing::fingers 3192 1580 5]]
} -result {{1 800} {2 795} {4 1185} {3 x 1.065}}

test sizing-fingers-5 {a missing width fails} -body {
    sizing::fingers "" 1580 5
} -returnCodes error -result {sizing: cannot split '' nm into fingers of '1580' nm on a '5' nm grid}

test sizing-fingers-6 {a garbled width fails} -body {
    sizing::fingers 15O0 1580 5
} -returnCodes error -result {sizing: cannot split '15O0' nm into fingers of '1580' nm on a '5' nm grid}

test sizing-fingers-7 {a band off the grid fails} -body {
    sizing::fingers 1600 1582 5
} -returnCodes error -result {sizing: a band of 1582 nm is off the 5 nm grid}

# minimum

test sizing-minimum-1 {minimum inside the sweep, in either order} -body {
    describe_both sizing::minimum [sweep 10 40 {($r - 2.2) ** 2 + 1.0}] %.1f
} -result {2.2 2.2}

test sizing-minimum-2 {a tie keeps the lower ratio in either order} -body {
    describe_both sizing::minimum {{1.0 5.0} {1.1 3.0} {1.2 3.0} {1.3 4.0}} %.1f
} -result {1.1 1.1}

test sizing-minimum-3 {a minimum at the top end is not reached} -body {
    describe_both sizing::minimum [sweep 10 120 {10.0 - $r}] %.1f
} -result {{not reached up to 12} {not reached up to 12}}

test sizing-minimum-4 {a minimum at the bottom end is not reached} -body {
    describe_both sizing::minimum [sweep 10 120 {$r}] %.1f
} -result {{not reached down to 1.0} {not reached down to 1.0}}

test sizing-minimum-5 {the minimum carries its value} -body {
    dict get [sizing::minimum [lreverse [sweep 10 40 {($r - 3.0) ** 2 + 7.0}]]] value
} -result 7.0

# crossings

test sizing-crossing-1 {rising crossing interpolated, in either order} -body {
    describe_both sizing::crossing {{1.9 -5.0} {2.0 -3.0} {2.1 1.0} {2.2 4.0}} %.3f
} -result {2.075 2.075}

test sizing-crossing-2 {falling crossing interpolated, in either order} -body {
    describe_both sizing::crossing {{1.9 5.0} {2.0 3.0} {2.1 -1.0} {2.2 -4.0}} %.3f
} -result {2.075 2.075}

test sizing-crossing-3 {a crossing just past the top is not reached} -body {
    describe_both sizing::crossing [sweep 10 120 {0.9 * ($r - 12.01) / 11.01}] %.2f
} -result {{not reached up to 12} {not reached up to 12}}

test sizing-crossing-4 {the same curve falling is not reached either} -body {
    describe_both sizing::crossing [sweep 10 120 {0.9 * (12.01 - $r) / 11.01}] %.2f
} -result {{not reached up to 12} {not reached up to 12}}

test sizing-crossing-5 {a crossing just below the bottom is not reached} -body {
    describe_both sizing::crossing [sweep 10 120 {$r - 0.99}] %.2f
} -result {{not reached down to 1.0} {not reached down to 1.0}}

test sizing-crossing-6 {a crossing on the last point is reached} -body {
    describe_both sizing::crossing [sweep 10 120 {$r * 10.0 - 120.0}] %.2f
} -result {12.00 12.00}

test sizing-crossing-7 {a curve that turns away from zero inside the sweep} -body {
    describe_both sizing::crossing [sweep 10 120 {-1.0 - ($r - 6.0) ** 2}] %.2f
} -result {{not reached from 1.0 to 12} {not reached from 1.0 to 12}}

test sizing-crossing-8 {two crossings are refused} -body {
    sizing::crossing [sweep 10 40 {($r - 2.0) * ($r - 3.0)}]
} -returnCodes error -match glob -result {sizing: 2 crossings*}

test sizing-figures-1 {equal delay, minimum and symmetric VTC from one sweep} -body {
    set steps [sizing::steps]
    set chains [dict create]
    set thresholds [dict create]
    foreach step $steps {
        set r [sizing::ratio $step]
        dict set chains $step [list [expr {(40.0 + 5.0 * $r) * 1e-12}] [expr {(40.0 + 60.0 / $r) * 1e-12}]]
        dict set thresholds $step [expr {0.80 + 0.02 * ($r - 5.0)}]
    }
    set figures [sizing::figures $steps $chains $thresholds 1.8]
    list [sizing::describe [dict get $figures minimum] %.1f] \
        [sizing::describe [dict get $figures equal] %.2f] \
        [sizing::describe [dict get $figures symmetric] %.2f]
} -result {3.5 3.46 10.00}

# clock ratio

test sizing-clock-1 {the delay limit comes before equal delay, in either order} -body {
    clock_both [delay_sweep 10 120 {100.0 + 10.0 * (($r - 2.0) / 1.46) ** 2} {30.0 - 5.0 * $r}]
} -result {{3.46 by delay, step 35} {3.46 by delay, step 35}}

test sizing-clock-2 {equal delay comes before the delay limit, in either order} -body {
    clock_both [delay_sweep 10 120 {100.0 + 10.0 * (($r - 2.0) / 1.46) ** 2} {14.9 - 5.0 * $r}]
} -result {{2.98 by equal, step 30} {2.98 by equal, step 30}}

test sizing-clock-3 {a delay limit just past the top end is not reached} -body {
    clock_both [delay_sweep 10 120 {100.0 + 10.0 * (($r - 2.0) / 10.01) ** 2} {20.0}]
} -result {{not reached up to 12} {not reached up to 12}}

test sizing-clock-4 {a delay limit just inside the top end is reached} -body {
    clock_both [delay_sweep 10 120 {100.0 + 10.0 * (($r - 2.0) / 9.99) ** 2} {20.0}]
} -result {{11.99 by delay, step 120} {11.99 by delay, step 120}}

test sizing-clock-5 {equal delay below the minimum turns the pick downwards} -body {
    clock_both [delay_sweep 10 120 \
        {$r < 6.0 ? 100.0 + 10.0 * (($r - 6.0) / 2.03) ** 2 : 100.0 + 10.0 * ($r - 6.0) ** 2} \
        {5.0 * (2.0 - $r)}]
} -result {{3.97 by delay, step 40} {3.97 by delay, step 40}}

test sizing-clock-6 {tpHL above tpLH without equal delay also turns it downwards} -body {
    clock_both [delay_sweep 10 120 \
        {$r < 6.0 ? 100.0 + 10.0 * (($r - 6.0) / 2.03) ** 2 : 100.0 + 10.0 * ($r - 6.0) ** 2} \
        {-5.0 - $r}]
} -result {{3.97 by delay, step 40} {3.97 by delay, step 40}}

test sizing-clock-7 {a delay limit just past the bottom end is not reached} -body {
    clock_both [delay_sweep 10 120 \
        {$r < 6.0 ? 100.0 + 10.0 * (($r - 6.0) / 5.01) ** 2 : 100.0 + 10.0 * ($r - 6.0) ** 2} \
        {-5.0 - $r}]
} -result {{not reached down to 1.0} {not reached down to 1.0}}

test sizing-clock-8 {a delay limit just inside the bottom end is reached} -body {
    clock_both [delay_sweep 10 120 \
        {$r < 6.0 ? 100.0 + 10.0 * (($r - 6.0) / 4.99) ** 2 : 100.0 + 10.0 * ($r - 6.0) ** 2} \
        {-5.0 - $r}]
} -result {{1.01 by delay, step 10} {1.01 by delay, step 10}}

test sizing-clock-9 {equal delay before the end is taken where the delay limit is not reached} -body {
    clock_both [delay_sweep 10 120 {100.0 + 10.0 * (($r - 2.0) / 10.01) ** 2} {55.0 - 5.0 * $r}]
} -result {{11.00 by equal, step 110} {11.00 by equal, step 110}}

test sizing-clock-10 {no minimum-delay ratio inside the sweep} -body {
    sizing::clock_ratio [delay_sweep 10 120 {200.0 - $r} {20.0}] 1.10
} -returnCodes error -result {sizing: no minimum-delay ratio inside the sweep to start the clock ratio from}

test sizing-clock-11 {a point with a missing delay fails} -body {
    sizing::clock_ratio {{1.0 120e-12 150e-12} {1.1 118e-12} {1.2 119e-12 140e-12}} 1.10
} -returnCodes error -result {sizing: cannot read clock point '1.1 118e-12'}

test sizing-clock-12 {a point with a garbled delay fails} -body {
    sizing::clock_ratio {{1.0 120e-12 150e-12} {1.1 118e-12 1.4O-10} {1.2 119e-12 140e-12}} 1.10
} -returnCodes error -result {sizing: cannot read clock point '1.1 118e-12 1.4O-10'}

test sizing-clock-13 {a factor not above 1 fails} -body {
    sizing::clock_ratio [delay_sweep 10 40 {100.0 + ($r - 2.0) ** 2} {20.0}] 1.0
} -returnCodes error -result {sizing: clock delay factor '1.0' is not a number above 1}

test sizing-clock-14 {two points are too few} -body {
    sizing::clock_ratio {{1.0 120e-12 150e-12} {1.1 118e-12 140e-12}} 1.10
} -returnCodes error -result {sizing: the clock ratio needs three points or more}

# checks against the sweep

test sizing-agreement-1 {differences inside the limit, either way} -body {
    list [format %+.1f [sizing::agreement "hand ratio" 4.396 4.0 10 "pair loop, corner tt_025C_1v80"]] \
        [format %+.1f [sizing::agreement "hand ratio" 3.604 4.0 10 "pair loop, corner tt_025C_1v80"]]
} -result {+9.9 -9.9}

test sizing-agreement-2 {a difference just past the limit above} -body {
    sizing::agreement "hand ratio" 4.4004 4.0 10 "pair default, corner ss_125C_1v60"
} -returnCodes error -result {sizing: pair default, corner ss_125C_1v60: hand ratio is 4.4004 against 4 from the sweep, +10.0 %, more than 10 % apart}

test sizing-agreement-3 {a difference just past the limit below} -body {
    sizing::agreement "hand ratio" 3.5996 4.0 10 "pair default, corner ss_125C_1v60"
} -returnCodes error -result {sizing: pair default, corner ss_125C_1v60: hand ratio is 3.5996 against 4 from the sweep, -10.0 %, more than 10 % apart}

test sizing-agreement-4 {a swapped edge fails the two percent of the second simulation} -body {
    sizing::agreement "tpHL of the second simulation" 86.36e-12 63.16e-12 2 \
        "pair default, corner tt_025C_1v80, ratio 1.9"
} -returnCodes error -match glob -result {sizing: pair default, corner tt_025C_1v80, ratio 1.9: tpHL of the second simulation is 8.636e-11 against 6.316e-11 from the sweep, +36.7 %, more*}

test sizing-agreement-5 {a missing value fails} -body {
    sizing::agreement "hand ratio" "" 4.0 10 "pair loop, corner tt_025C_1v80"
} -returnCodes error -result {sizing: pair loop, corner tt_025C_1v80: cannot compare '' with '4.0' for hand ratio}

test sizing-agreement-6 {a garbled value fails} -body {
    sizing::agreement "hand ratio" 4.O 4.0 10 "pair loop, corner tt_025C_1v80"
} -returnCodes error -result {sizing: pair loop, corner tt_025C_1v80: cannot compare '4.O' with '4.0' for hand ratio}

test sizing-hand-1 {the hand ratio from drain currents of a tiny ngspice output} -body {
    lassign [sizing::read_currents [read_case hand_ss.txt] default ss_125C_1v60 37] nfet pfet drawn
    list [format %.2f [expr {$nfet / $pfet}]] [format %.3f [sizing::hand_ratio $nfet $drawn 1555 420]]
} -result {6.15 3.921}

test sizing-hand-2 {a missing drawn pFET current names the ratio} -body {
    sizing::read_currents [read_case hand_tt.txt] default tt_025C_1v80 37
} -returnCodes error -result {sizing: pair default, corner tt_025C_1v80, ratio 3.7, drain currents: no value for i(vdrawn)}

test sizing-hand-3 {a garbled drawn pFET current fails} -body {
    set text [string map {3.093740497496673e-06 3.09374049749667e-O6} [read_case hand_ss.txt]]
    sizing::read_currents $text default ss_125C_1v60 37
} -returnCodes error -result {sizing: pair default, corner ss_125C_1v60, ratio 3.7, drain currents: cannot read '3.09374049749667e-O6' for i(vdrawn)}

# ngspice output

test sizing-read-1 {a tiny ngspice output is parsed} -body {
    set text [read_case chains_tt.txt]
    set chains [sizing::read_chains $text default tt_025C_1v80 {19 20} $edges]
    set delays {}
    foreach step {19 20} {
        foreach delay [dict get $chains $step] {
            lappend delays [format %.4f [expr {$delay * 1e12}]]
        }
    }
    set delays
} -result {63.1603 86.3639 63.3914 86.1662}

test sizing-read-2 {thresholds and drain currents from tiny ngspice outputs} -body {
    set thresholds [sizing::read_thresholds [read_case thresholds_tt.txt] default tt_025C_1v80 {19 20} 1.8]
    lassign [sizing::read_currents [read_case hand_tt.txt] default tt_025C_1v80] nfet pfet
    list [format %.6f [dict get $thresholds 19]] [format %.6f [dict get $thresholds 20]] \
        [format %.2f [expr {$nfet / $pfet}]]
} -result {0.813895 0.815306 12.55}

test sizing-read-3 {a missing value names the corner, the pair and the ratio} -body {
    set lines [chain_lines 10 $good_chain]
    lappend lines {*}[lrange [chain_lines 11 $good_chain] 0 2]
    sizing::read_chains [join $lines \n] loop ss_125C_1v60 {10 11} $edges
} -returnCodes error -result {sizing: pair loop, corner ss_125C_1v60, ratio 1.1: no value for n2fall_r011}

test sizing-read-4 {a garbled value names the corner, the pair and the ratio} -body {
    set values [lreplace $good_chain 1 1 2.57678907487708e-1O]
    sizing::read_chains [join [chain_lines 45 $values] \n] default ff_n40C_1v95 {45} $edges
} -returnCodes error -match glob -result {sizing: pair default, corner ff_n40C_1v95, ratio 4.5: cannot read*}

test sizing-read-5 {a value with seven digits is refused} -body {
    set values [lreplace $good_chain 0 0 1.595574e-10]
    sizing::read_chains [join [chain_lines 12 $values] \n] default tt_025C_1v80 {12} $edges
} -returnCodes error -match glob -result {sizing: pair default, corner tt_025C_1v80, ratio 1.2: cannot read*}

test sizing-read-6 {a value printed twice is refused} -body {
    set lines [concat [chain_lines 30 $good_chain] [chain_lines 30 $good_chain]]
    sizing::read_chains [join $lines \n] default tt_025C_1v80 {30} $edges
} -returnCodes error -result {sizing: pair default, corner tt_025C_1v80, ratio 3.0: n1fall_r030 printed 2 times}

test sizing-read-7 {an ngspice that printed nothing} -body {
    sizing::read_chains "\n" loop tt_025C_1v80 {10 11} $edges
} -returnCodes error -result {sizing: pair loop, corner tt_025C_1v80, ratio 1.0: ngspice printed nothing}

test sizing-read-8 {a width without a model bin names its ratio} -body {
    sizing::read_thresholds [read_case modelname.txt] loop tt_025C_1v80 [sizing::steps] 1.8
} -returnCodes error -result {sizing: pair loop, corner tt_025C_1v80, ratio 4.5: no model bin for a device width}

test sizing-read-9 {an ngspice that failed names the ratio of its error line} -body {
    sizing::check_log "\nCircuit: * sizing chains\nError: unknown subckt: xstage1p_r037 n1_r037 in vdd vdd\n    in line no. 7 from file deck.cir\n" \
        1 default tt_025C_1v80 [sizing::steps]
} -returnCodes error -result {sizing: pair default, corner tt_025C_1v80, ratio 3.7: ngspice failed: Error: unknown subckt: xstage1p_r037 n1_r037 in vdd vdd}

test sizing-read-10 {an ngspice that failed without an error line} -body {
    sizing::check_log "\nCircuit: * sizing chains\n" 134 loop ff_n40C_1v95 [sizing::steps]
} -returnCodes error -result {sizing: pair loop, corner ff_n40C_1v95, ratio 1.0: ngspice exited with status 134}

test sizing-read-11 {edges out of order} -body {
    set values [lreplace $good_chain 1 1 2.300000000000000e-09]
    sizing::read_chains [join [chain_lines 50 $values] \n] default tt_025C_1v80 {50} $edges
} -returnCodes error -result {sizing: pair default, corner tt_025C_1v80, ratio 5.0: chain edges out of order}

test sizing-read-12 {drain currents of the wrong sign} -body {
    sizing::read_currents "i(vndrain) = 1.28668563234881e-05\ni(vpdrain) = 1.024942528987877e-06" \
        default tt_025C_1v80
} -returnCodes error -result {sizing: pair default, corner tt_025C_1v80, drain currents: drain currents of the wrong sign}

# second simulation

test sizing-second-1 {delays of the second deck from a tiny ngspice output} -body {
    set delays {}
    foreach delay [sizing::read_second [read_case second_tt.txt] default tt_025C_1v80 19] {
        lappend delays [format %.6f [expr {$delay * 1e12}]]
    }
    set delays
} -result {63.160087 86.363887}

test sizing-second-2 {a missing delay names the corner, the pair and the ratio} -body {
    set text [regsub -line {^tplh_value .*$} [read_case second_tt.txt] ""]
    sizing::read_second $text default tt_025C_1v80 19
} -returnCodes error -result {sizing: pair default, corner tt_025C_1v80, ratio 1.9: no value for tplh_value}

test sizing-second-3 {a garbled delay names the corner, the pair and the ratio} -body {
    set text [string map {6.316008732659714e-11 6.31600873265971e-1l} [read_case second_tt.txt]]
    sizing::read_second $text default tt_025C_1v80 19
} -returnCodes error -result {sizing: pair default, corner tt_025C_1v80, ratio 1.9: cannot read '6.31600873265971e-1l' for tphl_value}

test sizing-second-4 {a failed trig and targ measurement} -body {
    set text [regsub -line {^tphl_value .*$} [read_case second_tt.txt] "tphl_value          =   failed"]
    sizing::read_second $text default tt_025C_1v80 19
} -returnCodes error -result {sizing: pair default, corner tt_025C_1v80, ratio 1.9: cannot read 'failed' for tphl_value}

test sizing-second-5 {the seven-digit trig and targ lines are not taken for the delays} -body {
    set text [regsub -all -line {^t(ph|pl)._value .*$} [read_case second_tt.txt] ""]
    sizing::read_second $text default tt_025C_1v80 19
} -returnCodes error -result {sizing: pair default, corner tt_025C_1v80, ratio 1.9: no value for tphl_value}

# kit and corner

test sizing-kit-1 {the stand-in kit has the three corners} -body {
    foreach section {tt ss ff} {
        sizing::model_library [file join $cases pdk] sky130A $section
    }
    file tail [sizing::model_library [file join $cases pdk] sky130A tt]
} -result sky130.lib.spice

test sizing-kit-2 {an unknown kit fails} -body {
    sizing::model_library [file join $cases pdk] nokit tt
} -returnCodes error -result {sizing: kit nokit has no combined model library under PDK_ROOT}

test sizing-kit-3 {an unknown corner fails} -body {
    sizing::model_library [file join $cases pdk] sky130A fast
} -returnCodes error -result {sizing: kit sky130A has no corner 'fast'}

test sizing-kit-4 {the bench stops on an unknown kit before any simulation} -body {
    set folder [file join [temporaryDirectory] sizing_nokit]
    set status [catch {exec env PDK_ROOT=[file join $cases pdk] [info nameofexecutable] \
                           [file join $root benches sizing.tcl] $folder nokit} message]
    list $status [file exists $folder] $message
} -result {1 0 {sizing: kit nokit has no combined model library under PDK_ROOT}}

# table

test sizing-table-1 {simple table columns take their widest cell} -body {
    join [sizing::simple_table {Pair Ratio} {{default 1.9} {loop {not reached up to 12}}}] \n
} -result {======= ====================
Pair    Ratio
======= ====================
default 1.9
loop    not reached up to 12
======= ====================}

cleanupTests
