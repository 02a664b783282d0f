package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases clock_phases]

# tt.txt is the log of the tt_025C_1v80 run that make clock-phases ran on
# the extracted SI_SYNC2R_X1.
source [file join $root benches clock_phases.tcl]

proc picoseconds {seconds} {
    return [format %.6f [expr {$seconds * 1e12}]]
}

proc figure_text {figures} {
    return [lmap name {clkn clkp gap} {picoseconds [dict get $figures $name]}]
}

proc log_text {} {
    return [netlist::read_text [file join $::cases tt.txt]]
}

# figures from crossing times

test clock-phases-figures-1 {clkp after clkn on the falling edge gives a positive gap} -body {
    set times {clkn {low 2.00e-9 middle 2.05e-9 high 2.11e-9} clkp {high 2.08e-9 middle 2.12e-9 low 2.17e-9}}
    figure_text [clock_phases::figures $times fall "corner tt_025C_1v80, falling CLK edge"]
} -result {110.000000 90.000000 70.000000}

test clock-phases-figures-2 {clkp before clkn on the rising edge gives a negative gap} -body {
    set times {clkn {high 1.00e-9 middle 1.05e-9 low 1.12e-9} clkp {low 0.98e-9 middle 1.01e-9 high 1.04e-9}}
    figure_text [clock_phases::figures $times rise "corner tt_025C_1v80, rising CLK edge"]
} -result {120.000000 60.000000 -40.000000}

test clock-phases-figures-3 {a net that passes its levels the wrong way round is refused} -body {
    set times {clkn {high 1.12e-9 middle 1.05e-9 low 1.00e-9} clkp {low 0.98e-9 middle 1.01e-9 high 1.04e-9}}
    clock_phases::figures $times rise "corner tt_025C_1v80, rising CLK edge"
} -returnCodes error -result {clock_phases: corner tt_025C_1v80, rising CLK edge: clkn crosses 10 and 90 % of VDD out of order}

# reading a run

# By hand from the log's rising edge: clkn 4.383271151674652 less
# 4.264434517031864 ns, clkp 4.366763550988346 less 4.300399732872510 ns,
# and the gap 4.326236486585539 less 4.309670109586285 ns.
test clock-phases-read-1 {the rising edge of the log agrees with the hand calculation} -body {
    set results [clock_phases::read_run [log_text] 0 tt_025C_1v80]
    figure_text [dict get $results rise]
} -result {118.836635 66.363818 16.566377}

test clock-phases-read-2 {a missing crossing names the corner and the edge} -body {
    set text [regsub -line {^clkp_middle_fall.*$} [log_text] ""]
    clock_phases::read_run $text 0 tt_025C_1v80
} -returnCodes error -result {clock_phases: corner tt_025C_1v80, falling CLK edge: no value for clkp_middle_fall}

test clock-phases-read-3 {a garbled crossing names the corner and the edge} -body {
    set text [string map {4.300399732872510e-09 4.3003997328725l0e-09} [log_text]]
    clock_phases::read_run $text 0 tt_025C_1v80
} -returnCodes error -result {clock_phases: corner tt_025C_1v80, rising CLK edge: cannot read '4.3003997328725l0e-09' for clkp_low_rise}

test clock-phases-read-4 {a crossing printed with seven digits is refused} -body {
    set text [string map {4.264434517031864e-09 4.264435e-09} [log_text]]
    clock_phases::read_run $text 0 tt_025C_1v80
} -returnCodes error -result {clock_phases: corner tt_025C_1v80, rising CLK edge: cannot read '4.264435e-09' for clkn_high_rise}

test clock-phases-read-5 {a crossing that never comes names the corner and the edge} -body {
    set failed "Error: measure  clkn_low_fall  when(WHEN) : out of interval\n .meas tran clkn_low_fall when v(xcell.clkn)=0.18 rise=1 td=5.2000000000000002e-09 failed!"
    set text [regsub -line {^clkn_low_fall.*$} [log_text] $failed]
    clock_phases::read_run $text 0 tt_025C_1v80
} -returnCodes error -result {clock_phases: corner tt_025C_1v80, falling CLK edge: clkn does not cross its low level}

test clock-phases-read-6 {an ngspice that printed nothing} -body {
    clock_phases::read_run "\n" 0 ss_125C_1v60
} -returnCodes error -result {clock_phases: corner ss_125C_1v60: ngspice printed nothing}

cleanupTests
