package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases drive]
set scratch [file join $root build tests drive]
file delete -force $scratch
file mkdir $scratch
configure -tmpdir $scratch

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
proc energy_results {fraction {cell SI_INV_X1} {small 5} {large 20}} {
    set step [expr {($large - $small) * 1e-15 * 1.8 * 1.8 * $fraction}]
    return [dict create $cell [dict create $small {energy 20e-15} $large [list energy [expr {20e-15 + $step}]]]]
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

# Figures of every cell and load of the comparison. Each kit cell is 2 ps
# slower than ours on the falling output and 20 ps on the rising one, so
# that ours comes closest at its greatest load's falling output. Every
# energy step is C VDD^2 plus 1 %.
proc pair_results {} {
    set results [dict create reference 2e-15]
    foreach cell [drive::cells] {
        set kit [expr {![string match SI_* $cell]}]
        foreach load [drive::loads $cell] {
            dict set results $cell $load [dict create \
                fall [expr {(20 + $load + 2 * $kit) * 1e-12}] rise [expr {(30 + 2 * $load + 20 * $kit) * 1e-12}] \
                energy [expr {(10 + $load * 1.8 * 1.8 * 1.01) * 1e-15}] input [expr {(3 + $load * 0.001) * 1e-15}]]
        }
    }
    return $results
}

proc pair_areas {} {
    set areas [dict create]
    foreach cell [drive::cells] {
        dict set areas $cell [expr {[string match SI_* $cell] ? 5.6304 : 3.7536}]
    }
    return $areas
}

# runs a script with the comparison's pairs set to others, and puts them back
proc with_pairs {pairs script} {
    set saved $drive::pairs
    set drive::pairs $pairs
    catch {uplevel 1 $script} result options
    set drive::pairs $saved
    return -options $options $result
}

# a netlist of the bench's ports for each named cell, in a fresh folder
proc netlist_folder {name cells} {
    set folder [file join [temporaryDirectory] $name]
    file delete -force $folder
    file mkdir $folder
    foreach cell $cells {
        netlist::write_lines [file join $folder $cell.spice] \
            [list ".subckt $cell A Y VGND VPWR VNB VPB" ".ends $cell"]
    }
    return $folder
}

set two_macros {
    "MACRO sky130_fd_sc_hd__inv_1" "  SIZE 1.380 BY 2.720 ;" "END sky130_fd_sc_hd__inv_1"
    "MACRO sky130_fd_sc_hd__inv_4" "  SIZE 2.300 BY 2.720 ;" "END sky130_fd_sc_hd__inv_4"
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

test drive-read-8 {a delay printed twice is refused} -body {
    set text [netlist::read_text [file join $cases main_tt.txt]]
    append text "\nfall_c2_20_value    =  8.736000000000000e-11\n"
    drive::read_main $text 0 $points 1.80
} -returnCodes error -result {drive: cell sky130_fd_sc_hd__inv_1, load 20 fF, falling output: fall_c2_20_value printed 2 times}

test drive-read-9 {an ngspice that exits with an error status fails} -body {
    drive::read_main [netlist::read_text [file join $cases main_tt.txt]] 1 $points 1.80
} -returnCodes error -result {drive: drive comparison: ngspice exited with status 1}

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
    drive::main [list [file join $cases none] [file join $root lef] [file join [temporaryDirectory] drive]]
} -returnCodes error -result "drive: cell SI_INV_X1: no extracted netlist at [file join $cases none SI_INV_X1.spice]"

test drive-bench-2 {the bench wants its netlists, LEF views and output folder} -body {
    catch {exec [info nameofexecutable] [file join $root benches drive.tcl]} message
    set message
} -result {usage: tclsh benches/drive.tcl NETLISTS LEF OUTDIR}

test drive-bench-3 {a missing netlist of a new pair names its kit cell} -body {
    set folder [netlist_folder drive_netlists {SI_INV_X1 sky130_fd_sc_hd__inv_1 SI_INV_X2 sky130_fd_sc_hd__inv_2 SI_INV_X4}]
    drive::main [list $folder [file join $root lef] [file join [temporaryDirectory] drive]]
} -returnCodes error -result "drive: cell sky130_fd_sc_hd__inv_4: no extracted netlist at [file join [temporaryDirectory] drive_netlists sky130_fd_sc_hd__inv_4.spice]"

test drive-bench-4 {a missing LEF view of a new cell fails before any simulation} -body {
    set folder [netlist_folder drive_netlists [drive::cells]]
    set lef [file join [temporaryDirectory] drive_lef]
    file delete -force $lef
    file mkdir $lef
    file copy [file join $root lef SI_INV_X1.lef] [file join $root lef SI_INV_X2.lef] $lef
    drive::main [list $folder $lef [file join [temporaryDirectory] drive]]
} -returnCodes error -result "drive: cell SI_INV_X4: no LEF view at [file join [temporaryDirectory] drive_lef SI_INV_X4.lef]"

test drive-table-1 {a slower point reads no in the table} -body {
    set results [pair_results]
    dict set results SI_INV_X1 20 rise 200e-12
    set lines [drive::table_lines "make drive" $results [pair_areas] {}]
    lsearch -inline -all -regexp [lrange $lines 0 [lsearch $lines "*SI_INV_X2 and inv_2*"]] {^\s+20\s}
} -result {{   20        falling 40.0           42.0       -4.8           yes} {   20        rising  200.0          90.0       +122.2         no}}

test drive-table-2 {every pair has its delay table, its verdict and its area} -body {
    set lines [drive::table_lines "make drive" [pair_results] [pair_areas] {}]
    list [lsearch -inline -all -glob $lines ".. table:: Delays of *"] \
         [lsearch -inline -all -glob $lines "*is no slower than*"] \
         [lsearch -inline -all -regexp $lines {^\s+inv_4\s}]
} -result {{{.. table:: Delays of SI_INV_X1 and inv_1 at tt_025C_1v80, input ramp 62.5 ps from 0 to VDD} {.. table:: Delays of SI_INV_X2 and inv_2 at tt_025C_1v80, input ramp 62.5 ps from 0 to VDD} {.. table:: Delays of SI_INV_X4 and inv_4 at tt_025C_1v80, input ramp 62.5 ps from 0 to VDD}} {{SI_INV_X1 is no slower than inv_1 at any point. It comes closest at 20 fF, falling output, 4.76 % (2.00 ps) ahead.} {SI_INV_X2 is no slower than inv_2 at any point. It comes closest at 50 fF, falling output, 2.78 % (2.00 ps) ahead.} {SI_INV_X4 is no slower than inv_4 at any point. It comes closest at 100 fF, falling output, 1.64 % (2.00 ps) ahead.}} {{   inv_4     3.01                   3.75       42.7                 10.3                          140.9                11.3                          337.2                 13.2}}}

test drive-table-3 {the input capacitance is read at the least load, given in either order} -body {
    set pairs {SI_INV_X4 {kit sky130_fd_sc_hd__inv_4 loads_ff {100 10 40} second_ff 40}}
    with_pairs $pairs {
        set results [pair_results]
        dict set results SI_INV_X4 100 input 9e-15
        set lines [drive::table_lines "make drive" $results [pair_areas] {}]
    }
    lsearch -inline -all -regexp $lines {^\s+(SI_INV_X4|inv_4)\s}
} -result {{   SI_INV_X4 3.01                   5.63       42.7                 10.3                          140.9                11.3                          337.2                 13.2} {   inv_4     3.01                   3.75       42.7                 10.3                          140.9                11.3                          337.2                 13.2}}

# pairs and loads

test drive-pairs-1 {each of our cells comes before its kit cell} -body {
    drive::cells
} -result {SI_INV_X1 sky130_fd_sc_hd__inv_1 SI_INV_X2 sky130_fd_sc_hd__inv_2 SI_INV_X4 sky130_fd_sc_hd__inv_4}

test drive-pairs-2 {the new pairs' loads, the same for the kit cell} -body {
    lmap cell {SI_INV_X2 sky130_fd_sc_hd__inv_2 SI_INV_X4 sky130_fd_sc_hd__inv_4} {drive::loads $cell}
} -result {{5 20 50} {5 20 50} {10 40 100} {10 40 100}}

test drive-pairs-3 {the new points have tags of their own} -body {
    list [drive::tag SI_INV_X2 50] [drive::tag sky130_fd_sc_hd__inv_2 5] \
         [drive::tag SI_INV_X4 100] [drive::tag sky130_fd_sc_hd__inv_4 10]
} -result {c3_50 c4_5 c5_100 c6_10}

test drive-pairs-4 {each pair's second simulation} -body {
    lmap ours {SI_INV_X1 SI_INV_X2 SI_INV_X4} {drive::second_load $ours}
} -result {20 20 40}

test drive-pairs-5 {loads given greatest first come back least first} -body {
    with_pairs {SI_INV_X2 {kit sky130_fd_sc_hd__inv_2 loads_ff {50 5 20} second_ff 20}} {
        drive::loads sky130_fd_sc_hd__inv_2
    }
} -result {5 20 50}

test drive-pairs-6 {a garbled load fails} -body {
    with_pairs {SI_INV_X2 {kit sky130_fd_sc_hd__inv_2 loads_ff {5 2O 50} second_ff 5}} {
        drive::loads SI_INV_X2
    }
} -returnCodes error -result {drive: cell SI_INV_X2: a load of '2O' fF is no whole number of femtofarads}

test drive-pairs-7 {a pair with one load has no energy step} -body {
    with_pairs {SI_INV_X4 {kit sky130_fd_sc_hd__inv_4 loads_ff {40 40} second_ff 40}} {
        drive::loads sky130_fd_sc_hd__inv_4
    }
} -returnCodes error -result {drive: cell sky130_fd_sc_hd__inv_4: the energy step needs two different loads, not '40 40'}

test drive-pairs-8 {a second simulation off the pair's loads fails} -body {
    with_pairs {SI_INV_X4 {kit sky130_fd_sc_hd__inv_4 loads_ff {10 40 100} second_ff 20}} {
        drive::second_load SI_INV_X4
    }
} -returnCodes error -result {drive: cell SI_INV_X4: the second simulation's load '20' fF is none of its loads}

test drive-pairs-9 {a kit cell has no kit cell of its own} -body {
    drive::kit_of sky130_fd_sc_hd__inv_2
} -returnCodes error -result {drive: sky130_fd_sc_hd__inv_2 is none of our cells in the comparison}

# decks of the new pairs

test drive-deck-1 {the comparison deck loads every point of every pair} -body {
    set netlists [dict create]
    set ports [dict create]
    foreach cell [drive::cells] {
        dict set netlists $cell $cell.spice
        dict set ports $cell {A Y VGND VPWR VNB VPB}
    }
    set deck [drive::main_deck tt.lib $netlists $ports]
    list [lmap line [lsearch -all -inline -glob $deck "Cload_*"] {lindex $line 0}] \
         [lsearch -inline -glob $deck "Xc6_100 *"] [llength [lsearch -all -glob $deck ".include *"]]
} -result {{Cload_c1_5 Cload_c1_20 Cload_c2_5 Cload_c2_20 Cload_c3_5 Cload_c3_20 Cload_c3_50 Cload_c4_5 Cload_c4_20 Cload_c4_50 Cload_c5_10 Cload_c5_40 Cload_c5_100 Cload_c6_10 Cload_c6_40 Cload_c6_100} {Xc6_100 in_c6_100 out_c6_100 0 supply_c6_100 0 supply_c6_100 sky130_fd_sc_hd__inv_4} 6}

test drive-deck-2 {the second deck of SI_INV_X4 holds its point alone} -body {
    set deck [drive::second_deck tt.lib {SI_INV_X4 SI_INV_X4.spice} {SI_INV_X4 {A Y VGND VPWR VNB VPB}} SI_INV_X4 40]
    list [lsearch -inline -all -glob $deck "C*"] [lsearch -inline -glob $deck "wrdata *"]
} -result {{{Cload_c5_40 out_c5_40 0 40f}} {wrdata second.txt v(in_c5_40) v(out_c5_40)}}

# closest point and verdict

test drive-closest-1 {the point least ahead of the kit, in either order} -body {
    set results [pair_results]
    dict set results SI_INV_X2 5 fall 26.9e-12
    dict set results SI_INV_X2 50 fall 71.5e-12
    set first [lrange [drive::closest $results SI_INV_X2] 0 1]
    dict set results SI_INV_X2 5 fall 26.5e-12
    dict set results SI_INV_X2 50 fall 71.9e-12
    list $first [lrange [drive::closest $results SI_INV_X2] 0 1]
} -result {{5 fall} {50 fall}}

test drive-closest-2 {the slower of two slower points, in either order and on either edge} -body {
    set results [pair_results]
    dict set results SI_INV_X4 10 rise 70.5e-12
    dict set results SI_INV_X4 100 fall 123e-12
    set first [lrange [drive::closest $results SI_INV_X4] 0 1]
    dict set results SI_INV_X4 10 rise 71e-12
    dict set results SI_INV_X4 100 fall 122.5e-12
    list $first [lrange [drive::closest $results SI_INV_X4] 0 1]
} -result {{100 fall} {10 rise}}

test drive-closest-3 {a garbled delay of a kit cell fails} -body {
    set results [pair_results]
    dict set results sky130_fd_sc_hd__inv_4 40 rise failed
    drive::closest $results SI_INV_X4
} -returnCodes error -result {drive: cannot compare the delays '1.1e-10' and 'failed'}

test drive-verdict-1 {a cell a hair slower than its kit cell at one point is slower} -body {
    set results [pair_results]
    dict set results SI_INV_X2 50 rise 150.01e-12
    drive::verdict $results SI_INV_X2
} -result {SI_INV_X2 is slower than inv_2 at 1 of 6 points, by up to 0.01 % (0.01 ps) at 50 fF, rising output.}

test drive-verdict-2 {an equal delay is no slower} -body {
    set results [pair_results]
    dict set results SI_INV_X4 100 fall 122e-12
    drive::verdict $results SI_INV_X4
} -result {SI_INV_X4 is no slower than inv_4 at any point. It comes closest at 100 fF, falling output, 0.00 % (0.00 ps) ahead.}

test drive-verdict-3 {slower points are counted and the worst is named} -body {
    set results [pair_results]
    dict set results SI_INV_X4 10 fall 33.2e-12
    dict set results SI_INV_X4 40 rise 131e-12
    drive::verdict $results SI_INV_X4
} -result {SI_INV_X4 is slower than inv_4 at 2 of 6 points, by up to 3.75 % (1.20 ps) at 10 fF, falling output.}

# energy and second simulation of the new pairs

test drive-energy-5 {an energy step of inv_4 just past the limit fails} -body {
    drive::energy_check [energy_results 1.0301 sky130_fd_sc_hd__inv_4 10 100] sky130_fd_sc_hd__inv_4 1.8
} -returnCodes error -result {drive: cell sky130_fd_sc_hd__inv_4: the supply energy from 10 to 100 fF is 3.00377e-13 against 2.916e-13 by hand, (C2 - C1) VDD^2, +3.0 %, more than 3 % apart}

test drive-energy-6 {the step runs from the least to the greatest load, in either order} -body {
    set results [pair_results]
    dict set results SI_INV_X2 20 energy 1e-15
    set steps {}
    foreach loads {{5 20 50} {50 20 5}} {
        with_pairs [list SI_INV_X2 [list kit sky130_fd_sc_hd__inv_2 loads_ff $loads second_ff 20]] {
            lappend steps [format %.2f [drive::energy_check $results SI_INV_X2 1.8]]
        }
    }
    set steps
} -result {1.00 1.00}

test drive-second-6 {a delay of SI_INV_X4 just past the limit fails} -body {
    set results [dict create SI_INV_X4 [dict create 40 {fall 50e-12 rise 85.86e-12}]]
    drive::second_check $results [dict create fall 50e-12 rise 85e-12] SI_INV_X4 40
} -returnCodes error -match glob -result {drive: cell SI_INV_X4, load 40 fF, rising output: the delay *, +1.0 %, more than 1 % apart}

# areas

test drive-lef-1 {each macro's size in a library of several, in either order} -body {
    set forward [join $two_macros \n]
    set backward [join [concat [lrange $two_macros 3 5] [lrange $two_macros 0 2]] \n]
    lmap text [list $forward $backward] {
        lmap cell {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__inv_4} {format %.4f [drive::lef_area $text $cell kit.lef]}
    }
} -result {{3.7536 6.2560} {3.7536 6.2560}}

test drive-lef-2 {a macro missing from the library fails} -body {
    drive::lef_area [join $two_macros \n] sky130_fd_sc_hd__inv_2 kit.lef
} -returnCodes error -result {drive: cell sky130_fd_sc_hd__inv_2: kit.lef gives 0 sizes, not one}

test drive-lef-3 {a garbled size fails} -body {
    drive::lef_area [string map {2.300 2.3OO} [join $two_macros \n]] sky130_fd_sc_hd__inv_4 kit.lef
} -returnCodes error -result {drive: cell sky130_fd_sc_hd__inv_4: cannot read the size '2.3OO BY 2.720 ;' in kit.lef}

test drive-lef-4 {a macro with two sizes fails} -body {
    drive::lef_area [join [linsert $two_macros 2 "  SIZE 1.840 BY 2.720 ;"] \n] sky130_fd_sc_hd__inv_1 kit.lef
} -returnCodes error -result {drive: cell sky130_fd_sc_hd__inv_1: kit.lef gives 2 sizes, not one}

test drive-lef-5 {the committed views and the kit's library give every area} -body {
    set areas [drive::areas [file join $root lef] [file join $::env(PDK_ROOT) {*}$drive::kit_lef]]
    dict map {cell area} $areas {format %.4f $area}
} -result {SI_INV_X1 5.6304 sky130_fd_sc_hd__inv_1 3.7536 SI_INV_X2 5.6304 sky130_fd_sc_hd__inv_2 3.7536 SI_INV_X4 9.3840 sky130_fd_sc_hd__inv_4 6.2560}

test drive-lef-6 {a missing kit library fails} -body {
    drive::areas [file join $root lef] [file join [temporaryDirectory] nokit.lef]
} -returnCodes error -result "drive: the kit has no LEF library at [file join [temporaryDirectory] nokit.lef]"

file delete -force $scratch
cleanupTests
