package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases drive]

# main_tt.txt is the log of the comparison deck that make drive ran on the
# extracted SI_INV_X1 and inv_1. stuck_output.txt is the same deck run with
# a 10 ohm resistor from SI_INV_X1's 20 fF output to ground.
source [file join $root benches drive.tcl]

set points {
    c1_5 {SI_INV_X1 5} c1_20 {SI_INV_X1 20}
    c2_5 {sky130_fd_sc_hd__inv_1 5} c2_20 {sky130_fd_sc_hd__inv_1 20}
}

proc picoseconds {seconds} {
    return [format %.2f [expr {$seconds * 1e12}]]
}

# results with an energy step of the given fraction of (C2 - C1) VDD^2
proc energy_results {fraction} {
    set step [expr {15e-15 * 1.8 * 1.8 * $fraction}]
    return [dict create SI_INV_X1 [dict create 5 {energy 20e-15} 20 [list energy [expr {20e-15 + $step}]]]]
}

# a waveform whose output falls 40 ps after the rising input and rises
# 60 ps after the falling one, each at VDD/2, sampled every picosecond
proc inverter_waveform {fall rise {stuck 0}} {
    set samples {}
    for {set step 0} {$step <= 2200} {incr step} {
        set time [expr {$step * 1e-12}]
        set input [expr {$step < 200 ? 0.0 : $step < 262.5 ? ($step - 200) / 62.5 * 1.8
                         : $step < 1200 ? 1.8 : $step < 1262.5 ? 1.8 - ($step - 1200) / 62.5 * 1.8 : 0.0}]
        set output 1.8
        if {!$stuck} {
            set fall_mid [expr {231.25 + $fall}]
            set rise_mid [expr {1231.25 + $rise}]
            if {$step >= 1000} {
                set output [expr {min(1.8, max(0.0, 0.9 + ($step - $rise_mid) * 0.09))}]
            } else {
                set output [expr {min(1.8, max(0.0, 0.9 - ($step - $fall_mid) * 0.09))}]
            }
        }
        lappend samples [list $time $input $output]
    }
    return $samples
}

proc waveform_text {samples} {
    return [join [lmap sample $samples {format " %.15e  %.15e  %.15e " {*}$sample}] \n]
}

# reading the comparison deck

test drive-read-1 {the figures of every point come back} -body {
    set results [drive::read_main [netlist::read_text [file join $cases main_tt.txt]] 0 $points 1.80]
    list [picoseconds [dict get $results SI_INV_X1 5 fall]] \
         [picoseconds [dict get $results sky130_fd_sc_hd__inv_1 20 rise]] \
         [format %.2f [expr {[dict get $results SI_INV_X1 5 energy] * 1e15}]] \
         [format %.3f [expr {[dict get $results sky130_fd_sc_hd__inv_1 5 input] * 1e15}]] \
         [format %.3f [expr {[dict get $results reference] * 1e15}]]
} -result {38.31 182.99 23.72 2.422 2.000}

test drive-read-2 {an output that never switches names the cell, the load and the edge} -body {
    drive::read_main [netlist::read_text [file join $cases stuck_output.txt]] 0 $points 1.80
} -returnCodes error -result {drive: cell SI_INV_X1, load 20 fF, falling output: the output does not cross 50 % of VDD}

test drive-read-3 {a garbled delay names the cell, the load and the edge} -body {
    set text [string map {"rise_c2_5_value     =  7.119451895594826e-11" "rise_c2_5_value     =  7.11945l895594826e-11"} \
                  [netlist::read_text [file join $cases main_tt.txt]]]
    drive::read_main $text 0 $points 1.80
} -returnCodes error -result {drive: cell sky130_fd_sc_hd__inv_1, load 5 fF, rising output: cannot read '7.11945l895594826e-11' for rise_c2_5_value}

test drive-read-4 {a missing supply charge names the cell and the load} -body {
    set text [regsub -line {^supply_c1_20_value.*$} [netlist::read_text [file join $cases main_tt.txt]] ""]
    drive::read_main $text 0 $points 1.80
} -returnCodes error -result {drive: cell SI_INV_X1, load 20 fF: no value for supply_c1_20_value}

test drive-read-5 {a delay printed with seven digits is refused} -body {
    set text [string map {"fall_c1_5_value     =  3.831132000932484e-11" "fall_c1_5_value     =  3.831132e-11"} \
                  [netlist::read_text [file join $cases main_tt.txt]]]
    drive::read_main $text 0 $points 1.80
} -returnCodes error -result {drive: cell SI_INV_X1, load 5 fF, falling output: cannot read '3.831132e-11' for fall_c1_5_value}

test drive-read-6 {an ngspice that printed nothing} -body {
    drive::read_main "\n" 0 $points 1.80
} -returnCodes error -result {drive: drive comparison: ngspice printed nothing}

test drive-read-7 {a supply that takes charge back is refused} -body {
    set text [string map {"supply_c1_5_value   =  -1.317888290168430e-14" "supply_c1_5_value   =  1.317888290168430e-14"} \
                  [netlist::read_text [file join $cases main_tt.txt]]]
    drive::read_main $text 0 $points 1.80
} -returnCodes error -result {drive: cell SI_INV_X1, load 5 fF: the supply or the input source takes charge back over the cycle}

# no slower

test drive-slower-1 {a faster cell is no slower} -body {
    drive::no_slower 38.31e-12 38.84e-12
} -result yes

test drive-slower-2 {a slower cell is slower, in the other order} -body {
    drive::no_slower 38.84e-12 38.31e-12
} -result no

test drive-slower-3 {an equal delay is no slower} -body {
    drive::no_slower 38.84e-12 38.84e-12
} -result yes

test drive-slower-4 {a femtosecond slower is slower} -body {
    drive::no_slower 38.841e-12 38.840e-12
} -result no

test drive-slower-5 {a garbled delay fails} -body {
    drive::no_slower 38.84e-12 failed
} -returnCodes error -result {drive: cannot compare the delays '38.84e-12' and 'failed'}

# energy hand calculation

test drive-energy-1 {an energy step just inside the limit passes} -body {
    format %.2f [drive::energy_check [energy_results 1.0299] SI_INV_X1 1.8]
} -result 2.99

test drive-energy-2 {an energy step just past the limit fails} -body {
    drive::energy_check [energy_results 1.0301] SI_INV_X1 1.8
} -returnCodes error -result {drive: cell SI_INV_X1: the supply energy from 5 to 20 fF is 5.00629e-14 against 4.86e-14 by hand, (C2 - C1) VDD^2, +3.0 %, more than 3 % apart}

test drive-energy-3 {an energy step just past the limit below fails} -body {
    drive::energy_check [energy_results 0.9699] SI_INV_X1 1.8
} -returnCodes error -result {drive: cell SI_INV_X1: the supply energy from 5 to 20 fF is 4.71371e-14 against 4.86e-14 by hand, (C2 - C1) VDD^2, -3.0 %, more than 3 % apart}

test drive-energy-4 {half the energy, as from half a cycle, fails} -body {
    drive::energy_check [energy_results 0.5] SI_INV_X1 1.8
} -returnCodes error -match glob -result {drive: cell SI_INV_X1: the supply energy from 5 to 20 fF is *-50.0 %, more than 3 % apart}

# input charge reading

test drive-reference-1 {a reference just inside the limit passes} -body {
    format %.3f [drive::reference_check [dict create reference 2.0099e-15]]
} -result 0.495

test drive-reference-2 {a reference just past the limit fails} -body {
    drive::reference_check [dict create reference 2.0101e-15]
} -returnCodes error -result {drive: reference capacitor: the input capacitance read on a plain capacitor is 2.0101e-15 against 2e-15 as drawn, +0.5 %, more than 0.5 % apart}

test drive-reference-3 {a reference just past the limit below fails} -body {
    drive::reference_check [dict create reference 1.9899e-15]
} -returnCodes error -match glob -result {drive: reference capacitor: *-0.5 %, more than 0.5 % apart}

# second simulation

test drive-second-1 {delays from the waveform, each edge on its own input edge} -body {
    set delays [drive::second_delays [inverter_waveform 40 60] 1.8 SI_INV_X1 20]
    list [picoseconds [dict get $delays fall]] [picoseconds [dict get $delays rise]]
} -result {40.00 60.00}

test drive-second-2 {an output that never falls names the edge} -body {
    drive::second_delays [inverter_waveform 40 60 1] 1.8 SI_INV_X1 20
} -returnCodes error -result {drive: cell SI_INV_X1, load 20 fF, falling output: the output does not fall through 0.9 V}

test drive-second-3 {swapped edges fail the check} -body {
    set results [dict create SI_INV_X1 [dict create 20 {fall 60e-12 rise 40e-12}]]
    drive::second_check $results [dict create fall 40e-12 rise 60e-12] SI_INV_X1 20
} -returnCodes error -match glob -result {drive: cell SI_INV_X1, load 20 fF, falling output: the delay is 6e-11 against 4e-11 from the second waveform, +50.0 %, *}

test drive-second-4 {delays within the limit pass} -body {
    set results [dict create SI_INV_X1 [dict create 20 {fall 40.3e-12 rise 59.5e-12}]]
    lmap value [drive::second_check $results [dict create fall 40e-12 rise 60e-12] SI_INV_X1 20] {
        expr {[string is double $value] ? [format %.2f $value] : $value}
    }
} -result {fall 0.75 rise -0.83}

test drive-second-5 {a delay just past the limit fails} -body {
    set results [dict create SI_INV_X1 [dict create 20 {fall 40.41e-12 rise 60e-12}]]
    drive::second_check $results [dict create fall 40e-12 rise 60e-12] SI_INV_X1 20
} -returnCodes error -match glob -result {drive: cell SI_INV_X1, load 20 fF, falling output: the delay *, +1.0 %, more than 1 % apart}

test drive-waveform-1 {the written waveform reads back} -body {
    set samples [drive::read_waveform [waveform_text [lrange [inverter_waveform 40 60] 0 5]] "second"]
    list [llength $samples] [lindex $samples 5 0]
} -result {6 5e-12}

test drive-waveform-2 {a garbled line fails with its number} -body {
    set text [waveform_text [lrange [inverter_waveform 40 60] 0 5]]
    drive::read_waveform [string map {"4.000000000000000e-12" "4.00000000000000oe-12"} $text] "second"
} -returnCodes error -match glob -result {drive: second: cannot read line 5 *}

test drive-waveform-3 {a waveform of two points is refused} -body {
    drive::read_waveform [waveform_text [lrange [inverter_waveform 40 60] 0 1]] "second"
} -returnCodes error -result {drive: second: the second waveform holds 2 points}

test drive-waveform-4 {a waveform going back in time is refused} -body {
    drive::read_waveform [waveform_text [lreverse [lrange [inverter_waveform 40 60] 0 5]]] "second"
} -returnCodes error -result {drive: second: the second waveform goes back in time at line 2}

# bench

test drive-tag-1 {a cell outside the comparison fails} -body {
    drive::tag nokit_inv_1 5
} -returnCodes error -result {drive: nokit_inv_1 is not a cell of the comparison}

test drive-bench-1 {a missing netlist names the cell} -body {
    drive::main [list [file join $cases none] [file join [temporaryDirectory] drive]]
} -returnCodes error -result "drive: cell SI_INV_X1: no extracted netlist at [file join $cases none SI_INV_X1.spice]"

test drive-bench-2 {the bench wants its netlists and output folder} -body {
    catch {exec [info nameofexecutable] [file join $root benches drive.tcl]} message
    set message
} -result {usage: tclsh benches/drive.tcl NETLISTS OUTDIR}

test drive-table-1 {a slower point reads no in the table} -body {
    set results [drive::read_main [netlist::read_text [file join $cases main_tt.txt]] 0 $points 1.80]
    dict set results SI_INV_X1 20 rise 200e-12
    set lines [drive::table_lines "make drive" $results {}]
    lsearch -inline -all -regexp $lines {^\s+20\s}
} -result {{   20        falling 83.0           87.4       -5.0           yes} {   20        rising  200.0          183.0      +9.3           no}}

cleanupTests
