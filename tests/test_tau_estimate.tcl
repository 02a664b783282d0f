package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases tau_estimate]

# master_tt.txt is a part of the pair waveform that make tau-estimate wrote
# for SI_SYNC2R_X1's master at tt_025C_1v80.
source [file join $root benches tau_estimate.tcl]

set where "cell SI_SYNC2R_X1, corner ss_n40C_1v60, run master 40"

# A pair difference that sits at the plateau, or at the level before, until
# start and then departs with one time constant below the level bend and
# another above it. It stops at the ceiling, and settling terms, each an
# amplitude and a time constant, decay from start as well.
proc synthetic {args} {
    set options [dict merge {
        vdd 1.8 start 1.5e-9 stop 3.0e-9 step 1e-12 before "" plateau 0.003 amplitude 1e-12 sign 1
        tau 20e-12 bend Inf upper_tau "" ceiling 1.8 settle {}
    } $args]
    dict with options {}
    if {$upper_tau eq ""} {
        set upper_tau $tau
    }
    set bend_time [expr {$bend == Inf ? Inf : $tau * log($bend / $amplitude)}]
    set times {}
    set values {}
    set count [expr {int(round($stop / $step))}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index * $step}]
        set elapsed [expr {$time - $start}]
        if {$elapsed < 0.0} {
            set departure 0.0
            set elapsed 0.0
        } elseif {$elapsed <= $bend_time} {
            set departure [expr {$amplitude * exp($elapsed / $tau)}]
        } else {
            set departure [expr {$bend * exp(($elapsed - $bend_time) / $upper_tau)}]
        }
        set value [expr {$plateau + $sign * $departure}]
        foreach {size time_constant} $settle {
            set value [expr {$value + $size * exp(-$elapsed / $time_constant)}]
        }
        if {$time < $start && $before ne ""} {
            set value $before
        }
        lappend times $time
        lappend values [expr {max(-$ceiling, min($ceiling, $value))}]
    }
    return [list $times $values]
}

proc estimate {waveform {vdd 1.8} {start 1.5e-9}} {
    lassign $waveform times values
    return [tau::growth $times $values $start $vdd $tau::levels $tau::plateau_taus \
                $tau::exponential_limit_percent $::where]
}

proc picoseconds {seconds} {
    return [format %.2f [expr {$seconds * 1e12}]]
}

proc waveform_text {lines} {
    return [join $lines \n]
}

# netlists

test tau-cdl-1 {M instances become X instances and includes come in place} -body {
    set lines [tau::spice_from_cdl [file join $cases SI_TEST_TOP.cdl]]
    list [llength $lines] [lindex $lines 1] [lindex $lines 2] [lindex $lines 7] [lindex $lines 9]
} -result {12 {XMN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15} {XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15} {X1 A mid VGND VPWR VNB VPB SI_TEST_STAGE} {XMPOUT Y mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 m=2}}

test tau-cdl-2 {a missing include fails with its path} -body {
    tau::spice_from_cdl [file join $cases SI_TEST_LOST.cdl]
} -returnCodes error -result "tau: cannot read the netlist [file join $cases SI_TEST_MISSING.cdl]"

test tau-cdl-3 {a missing netlist fails} -body {
    tau::spice_from_cdl [file join $cases SI_TEST_NONE.cdl]
} -returnCodes error -result "tau: cannot read the netlist [file join $cases SI_TEST_NONE.cdl]"

test tau-cdl-4 {an include line without a file fails} -body {
    tau::spice_from_cdl [file join $cases SI_TEST_GARBLED.cdl]
} -returnCodes error -result "tau: cannot read the include line '.INCLUDE' of [file join $cases SI_TEST_GARBLED.cdl]"

test tau-ports-1 {ports of the named subcircuit in their order} -body {
    netlist::ports tau [tau::spice_from_cdl [file join $cases SI_TEST_TOP.cdl]] SI_TEST_TOP
} -result {A Y VGND VPWR VNB VPB}

test tau-ports-2 {a subcircuit the netlist does not define fails} -body {
    netlist::ports tau [tau::spice_from_cdl [file join $cases SI_TEST_TOP.cdl]] SI_SYNC2R_X1
} -returnCodes error -result {tau: the netlist defines SI_SYNC2R_X1 0 times, not once}

test tau-instance-1 {nets in port order} -body {
    netlist::instance_line tau sky130_fd_sc_hd__dfrtp_1 {CLK D RESET_B VGND VNB VPB VPWR Q} \
        [dict get $cells sky130_fd_sc_hd__dfrtp_1 nets]
} -result {Xcell clk d rn 0 0 vdd vdd q sky130_fd_sc_hd__dfrtp_1}

test tau-instance-2 {a port without a net fails} -body {
    netlist::instance_line tau SI_SYNC2R_X1 {CLK D RN Q VGND VPWR VNB VPB SE} [dict get $cells SI_SYNC2R_X1 nets]
} -returnCodes error -result {tau: no net given for port SE of SI_SYNC2R_X1}

test tau-instance-3 {a net for a port the cell lacks fails} -body {
    netlist::instance_line tau SI_SYNC2R_X1 {CLK D Q VGND VPWR VNB VPB} [dict get $cells SI_SYNC2R_X1 nets]
} -returnCodes error -result {tau: SI_SYNC2R_X1 has no port RN}

# deck text

test tau-offset-1 {an offset comes back from the deck to the last bit} -body {
    set edge 1.5e-9
    set offsets {-2.0643681575165826e-11 -2.0643681576530067e-11}
    set back {}
    foreach offset $offsets {
        set line [tau::ramp_source Vd d [expr {$edge - $offset}] 50e-12 1.80]
        regexp {pwl\(0 0 (\S+) 0 (\S+) 1.80\)} $line -> start end
        lappend back [expr {$start == $edge - $offset}] [format %.6g [expr {$end - $start}]]
    }
    set back
} -result {1 5e-11 1 5e-11}

test tau-offset-2 {offsets 1e-21 s apart give different decks} -body {
    set first [tau::ramp_source Vd d [expr {1.5e-9 + 2.0643681575e-11}] 50e-12 1.80]
    set second [tau::ramp_source Vd d [expr {1.5e-9 + 2.0643681575e-11 + 1e-21}] 50e-12 1.80]
    expr {$first ne $second}
} -result 1

test tau-ic-1 {a split lies around VDD/2 and the measured pair is not primed} -body {
    set levels [dict merge [tau::primed_levels [dict get $cells SI_SYNC2R_X1 low] {q1 q1b} 1.6] \
                    [tau::split_levels {q1 q1b} -0.009 1.6]]
    tau::ic_line $levels
} -result {.ic v(xcell.q2)=0 v(xcell.q2b)=1.6000000000000001 v(xcell.q1)=0.7955000000000001 v(xcell.q1b)=0.80449999999999999}

# ngspice output

test tau-read-1 {a waveform written by ngspice is read} -body {
    lassign [tau::read_waveform [netlist::read_text [file join $cases master_tt.txt]] $where] times values
    list [llength $times] [lindex $times 0] [lindex $values end]
} -result {812 1.5e-9 1.553591707333909}

test tau-read-2 {a value with seven digits is refused} -body {
    tau::read_waveform [waveform_text {
        " 1.500000000000000e-09 -1.799999955702017e+00 "
        " 1.500100000000000e-09 -1.799973e+00 "
        " 1.500200000000000e-09 -1.799945982164927e+00 "}] $where
} -returnCodes error -result {tau: cell SI_SYNC2R_X1, corner ss_n40C_1v60, run master 40: cannot read line 2 '1.500100000000000e-09 -1.799973e+00' of the pair waveform}

test tau-read-3 {a garbled value is refused} -body {
    tau::read_waveform [waveform_text {
        " 1.500000000000000e-09 -1.799999955702017e+00 "
        " 1.500100000000000e-09 -1.79997298216492Oe+00 "
        " 1.500200000000000e-09 -1.799945982164927e+00 "}] $where
} -returnCodes error -result {tau: cell SI_SYNC2R_X1, corner ss_n40C_1v60, run master 40: cannot read line 2 '1.500100000000000e-09 -1.79997298216492Oe+00' of the pair waveform}

test tau-read-4 {a line without its value is refused} -body {
    tau::read_waveform [waveform_text {
        " 1.500000000000000e-09 -1.799999955702017e+00 "
        " 1.500100000000000e-09 "
        " 1.500200000000000e-09 -1.799945982164927e+00 "}] $where
} -returnCodes error -result {tau: cell SI_SYNC2R_X1, corner ss_n40C_1v60, run master 40: cannot read line 2 '1.500100000000000e-09' of the pair waveform}

test tau-read-5 {a waveform that goes back in time is refused} -body {
    tau::read_waveform [waveform_text {
        " 1.500000000000000e-09 -1.799999955702017e+00 "
        " 1.500100000000000e-09 -1.799972982164927e+00 "
        " 1.500100000000000e-09 -1.799945982164927e+00 "}] $where
} -returnCodes error -result {tau: cell SI_SYNC2R_X1, corner ss_n40C_1v60, run master 40: the pair waveform goes back in time at line 3}

test tau-read-6 {an empty waveform is refused} -body {
    tau::read_waveform "\n" $where
} -returnCodes error -result {tau: cell SI_SYNC2R_X1, corner ss_n40C_1v60, run master 40: the pair waveform holds 0 points}

test tau-read-7 {a waveform that stops before the end of the window} -body {
    tau::check_end {0.0 1e-9 2.5e-9} 3.5e-9 $where
} -returnCodes error -result {tau: cell SI_SYNC2R_X1, corner ss_n40C_1v60, run master 40: the pair waveform ends at 2.5e-09 s, not at the end of the window, 3.5e-09 s}

test tau-log-1 {an ngspice error names the run} -body {
    netlist::check_log tau [netlist::read_text [file join $cases unknown_subckt_ngspice.txt]] 1 $where
} -returnCodes error -result {tau: cell SI_SYNC2R_X1, corner ss_n40C_1v60, run master 40: ngspice failed: Error: unknown subckt: xcell clk d rn q 0 vdd 0 vdd si_sync2r_x9}

test tau-log-2 {an ngspice that printed nothing} -body {
    netlist::check_log tau "\n" 0 $where
} -returnCodes error -result {tau: cell SI_SYNC2R_X1, corner ss_n40C_1v60, run master 40: ngspice printed nothing}

test tau-log-3 {an ngspice that failed without an error line} -body {
    netlist::check_log tau "\nCircuit: * tau estimate\n" 134 $where
} -returnCodes error -result {tau: cell SI_SYNC2R_X1, corner ss_n40C_1v60, run master 40: ngspice exited with status 134}

test tau-log-4 {a device width without a model bin} -body {
    netlist::check_log tau "\nCircuit: * tau estimate\nError: could not find a valid modelname\n" 1 $where
} -returnCodes error -result {tau: cell SI_SYNC2R_X1, corner ss_n40C_1v60, run master 40: no model bin for a device}

# outcome

test tau-outcome-1 {just past VDD/2 either way is resolved, just short of it is not} -body {
    list [tau::outcome 0.9001 1.8] [tau::outcome 0.8999 1.8] [tau::outcome -0.8999 1.8] \
        [tau::outcome -0.9001 1.8] [tau::outcome 0.9 1.8]
} -result {1 unresolved unresolved 0 1}

test tau-outcome-2 {a garbled difference fails} -body {
    tau::outcome 0.9OO1 1.8
} -returnCodes error -result {tau: cannot classify a pair difference of '0.9OO1' V at VDD '1.8' V}

test tau-outcome-3 {a missing difference fails} -body {
    tau::outcome "" 1.8
} -returnCodes error -result {tau: cannot classify a pair difference of '' V at VDD '1.8' V}

# growth

test tau-growth-1 {tau of an exponential departure from an offset plateau} -body {
    set growth [estimate [synthetic plateau 0.05]]
    list [picoseconds [dict get $growth tau]] [format %.4f [dict get $growth plateau]] [dict get $growth outcome]
} -result {20.00 0.0500 1}

test tau-growth-2 {the same departure towards 0} -body {
    set growth [estimate [synthetic plateau -0.05 sign -1]]
    list [picoseconds [dict get $growth tau]] [format %.4f [dict get $growth plateau]] [dict get $growth outcome]
} -result {20.00 -0.0500 0}

test tau-growth-3 {a slower settling term that has decayed leaves tau within 1 %} -body {
    set growth [estimate [synthetic settle {0.03 50e-12}]]
    expr {abs([dict get $growth tau] / 20e-12 - 1.0) < 0.01}
} -result 1

# A fast term turns the pair at 1.62 ns, before a slower drift towards the
# outcome meets the growth near 1.80 ns.
test tau-growth-4 {the plateau is the last valley of the slope, not an earlier turn} -body {
    set growth [estimate [synthetic settle {0.05 20e-12 -0.002 100e-12}]]
    list [format %.2f [expr {[dict get $growth plateau_time] * 1e9}]] \
        [expr {abs([dict get $growth tau] / 20e-12 - 1.0) < 0.05}]
} -result {1.80 1}

# From the start the pair rests for 20 ps, climbs at the hump slope for
# 20 ps and at 1 uV/ps for 60 ps, and then grows with tau = 20 ps from the
# same slope. The valley from 1.54 ns on is the plateau only where the hump
# is more than twice as steep.
proc valley_case {hump} {
    set times {}
    set values {}
    set value 0.003
    for {set index 0} {$index <= 3000} {incr index} {
        set time [expr {$index * 1e-12}]
        set elapsed [expr {round(($time - 1.5e-9) / 1e-12)}]
        if {$elapsed == 100} {
            set base $value
        }
        if {$elapsed >= 100} {
            set value [expr {$base + 20e-6 * (exp(($elapsed - 99) / 20.0) - 1.0)}]
        } elseif {$elapsed > 40} {
            set value [expr {$value + 1e-6}]
        } elseif {$elapsed > 20} {
            set value [expr {$value + $hump}]
        }
        lappend times $time
        lappend values [expr {min(1.8, $value)}]
    }
    set time [dict get [estimate [list $times $values]] plateau_time]
    return [expr {$time >= 1.54e-9 ? "valley" : "rest"}]
}

test tau-growth-5 {a hump just over twice the valley's slope ends the valley} -body {
    valley_case 2.1e-6
} -result valley

test tau-growth-6 {a hump just under twice the valley's slope does not} -body {
    valley_case 1.9e-6
} -result rest

test tau-growth-7 {a pair resting at its old state after the clock edge is no plateau} -body {
    picoseconds [dict get [estimate [synthetic before -1.8] 1.8 1.4e-9] tau]
} -result 20.00

test tau-growth-8 {a run of the bench gives its tau again} -body {
    lassign [tau::read_waveform [netlist::read_text [file join $cases master_tt.txt]] $where] times values
    set growth [tau::growth $times $values 1.5e-9 1.8 $tau::levels $tau::plateau_taus \
                    $tau::exponential_limit_percent $where]
    list [picoseconds [dict get $growth tau]] [format %.4f [expr {[dict get $growth plateau] * 1e3}]] \
        [format %.6f [expr {([dict get $growth resolution] - 1.5e-9) * 1e9}]]
} -result {21.21 2.8221 0.653375}

test tau-growth-9 {an output that never departs fails with the cell and corner} -body {
    estimate [synthetic amplitude 0.0]
} -returnCodes error -errorCode {TAU UNRESOLVED} -result {tau: cell SI_SYNC2R_X1, corner ss_n40C_1v60, run master 40: unresolved, the pair is 0.003 V apart at the end of the window, less than VDD/2}

test tau-growth-10 {a departure that stops short of VDD/2 fails in the same way} -body {
    estimate [synthetic ceiling 0.8999]
} -returnCodes error -errorCode {TAU UNRESOLVED} -result {tau: cell SI_SYNC2R_X1, corner ss_n40C_1v60, run master 40: unresolved, the pair is 0.8999 V apart at the end of the window, less than VDD/2}

test tau-growth-11 {a departure just short of the upper level fails} -body {
    estimate [synthetic plateau 0.8001 ceiling 0.9]
} -returnCodes error -errorCode {TAU GROWTH} -result {tau: cell SI_SYNC2R_X1, corner ss_n40C_1v60, run master 40: the pair departs less than 0.1 V from its plateau}

test tau-growth-12 {a departure just past the upper level is taken} -body {
    picoseconds [dict get [estimate [synthetic plateau 0.8001 ceiling 0.906]] tau]
} -result 20.00

# A departure a e^(t/tau) that jumps from the plateau at the start leaves
# the plateau it finds at the start, a above the true one. With u = 10 mV / a,
# the pair stays ln(1 + u) tau' on it, where tau' = tau ln((1 + 10 u) /
# (1 + u)) / ln 10 is the tau it gives.
proc stay_case {stay} {
    set low 1.0
    set high 1e6
    for {set step 0} {$step < 200} {incr step} {
        set u [expr {sqrt($low * $high)}]
        if {log(1.0 + $u) * log(10.0) / log((1.0 + 10.0 * $u) / (1.0 + $u)) < $stay} {
            set low $u
        } else {
            set high $u
        }
    }
    return [list [expr {0.01 / $u}] [expr {20e-12 * log((1.0 + 10.0 * $u) / (1.0 + $u)) / log(10.0)}]]
}

test tau-growth-13 {a plateau just short of three tau fails} -body {
    lassign [stay_case 2.95] amplitude
    estimate [synthetic amplitude $amplitude]
} -returnCodes error -errorCode {TAU GROWTH} -result {tau: cell SI_SYNC2R_X1, corner ss_n40C_1v60, run master 40: the pair stays on its plateau for 2.95 tau, less than 3}

test tau-growth-14 {a plateau just past three tau is taken} -body {
    lassign [stay_case 3.05] amplitude expected
    list [picoseconds [dict get [estimate [synthetic amplitude $amplitude]] tau]] [picoseconds $expected]
} -result {19.60 19.60}

test tau-growth-15 {halves 15.4 % apart fail, in either order} -body {
    set messages {}
    foreach {lower upper} {20e-12 23.4e-12 23.4e-12 20e-12} {
        catch {estimate [synthetic tau $lower bend [expr {sqrt(0.001)}] upper_tau $upper]} message
        lappend messages [regexp {not exponential, .* 15\.4 % apart$} $message]
    }
    set messages
} -result {1 1}

test tau-growth-16 {halves 14.5 and 14.7 % apart are taken, in either order} -body {
    set found {}
    foreach {lower upper} {20e-12 23.2e-12 23.2e-12 20e-12} {
        lappend found [picoseconds [dict get [estimate [synthetic tau $lower bend [expr {sqrt(0.001)}] \
                                                    upper_tau $upper]] tau]]
    }
    set found
} -result {21.60 21.60}

# The pair falls 16.5 mV in 30 ps from the start, ever faster from 0.4 mV/ps,
# then rises with tau = 20 ps from 0.8 mV/ps. Its slope is least at the
# start, so the fall is read as a departure away from the outcome.
test tau-growth-17 {a pair that first moves away from its outcome fails} -body {
    set times {}
    set values {}
    for {set index 0} {$index <= 3000} {incr index} {
        set time [expr {$index * 1e-12}]
        if {$time < 1.5e-9} {
            set value 0.003
        } elseif {$time < 1.53e-9} {
            set elapsed [expr {($time - 1.5e-9) / 1e-12}]
            set value [expr {0.003 - 0.4e-3 * $elapsed - 0.005e-3 * $elapsed ** 2}]
        } else {
            set value [expr {-0.0135 + 0.8e-3 * 20.0 * (exp(($time - 1.53e-9) / 20e-12) - 1.0)}]
        }
        lappend times $time
        lappend values [expr {min(1.8, $value)}]
    }
    tau::growth $times $values 1.5e-9 1.8 $tau::levels $tau::plateau_taus $tau::exponential_limit_percent $where
} -returnCodes error -errorCode {TAU GROWTH} -match glob -result {tau: cell SI_SYNC2R_X1, corner ss_n40C_1v60, run master 40: the pair departs -0.01* V from its plateau away from its outcome 1}

test tau-growth-18 {a pair resolved from the start has no plateau} -body {
    estimate [synthetic plateau 1.0 amplitude 0.0]
} -returnCodes error -errorCode {TAU GROWTH} -result {tau: cell SI_SYNC2R_X1, corner ss_n40C_1v60, run master 40: the pair is resolved from the start, with no plateau}

test tau-two-point-1 {tau from two levels} -body {
    picoseconds [tau::two_point 2.0e-9 0.01 2.046051701859881e-9 0.1]
} -result 20.00

test tau-two-point-2 {levels in the wrong order fail} -body {
    tau::two_point 2.0e-9 0.1 2.046e-9 0.01
} -returnCodes error -result {tau: no growth from 0.1 V at 2e-09 s to 0.01 V at 2.046e-09 s}

test tau-two-point-3 {times in the wrong order fail} -body {
    tau::two_point 2.046e-9 0.01 2.0e-9 0.1
} -returnCodes error -result {tau: no growth from 0.01 V at 2.046e-09 s to 0.1 V at 2e-09 s}

test tau-two-point-4 {a garbled time fails} -body {
    tau::two_point 2.0e-9 0.01 2.O46e-9 0.1
} -returnCodes error -result {tau: cannot take a growth rate from '2.0e-9 0.01 2.O46e-9 0.1'}

# picks

test tau-deepest-1 {the latest resolution is taken, in either order} -body {
    set runs {
        {label 37 resolution 6.53375e-10}
        {label 38 resolution 5.95104e-10}
        {label 36 resolution 5.79544e-10}
    }
    list [dict get [lindex $runs [tau::deepest $runs]] label] \
        [dict get [lindex [lreverse $runs] [tau::deepest [lreverse $runs]]] label]
} -result {37 37}

test tau-deepest-2 {no run fails} -body {
    tau::deepest {}
} -returnCodes error -result {tau: no resolved run to take the estimate from}

test tau-deepest-3 {a run without its resolution fails} -body {
    tau::deepest {{label 37 resolution 6.5e-10} {label 38}}
} -returnCodes error -result {tau: cannot read the resolution time of run 'label 38'}

test tau-deepest-4 {a garbled resolution fails} -body {
    tau::deepest {{label 37 resolution 6.5e-10} {label 38 resolution 5.9e-1O}}
} -returnCodes error -result {tau: cannot read the resolution time of run 'label 38 resolution 5.9e-1O'}

# bisection

proc bisect {low high steps balance} {
    set state [tau::bisection_start $low $high $steps]
    set labels {}
    while {![tau::bisection_finished $state]} {
        set point [tau::bisection_point $state]
        lappend labels [tau::bisection_label $state]
        set state [tau::bisection_record $state $point [expr {$point > $balance ? 1 : 0}]]
    }
    return [list $state $labels]
}

test tau-bisect-1 {the bracket narrows to the balance in the given steps} -body {
    lassign [bisect -500e-12 1000e-12 40 -20.643681575e-12] state labels
    list [llength $labels] [lrange $labels 0 3] [lindex $labels end] \
        [expr {[dict get $state low] <= -20.643681575e-12 && -20.643681575e-12 < [dict get $state high]}] \
        [expr {abs(([dict get $state high] - [dict get $state low]) * 2.0 ** 40 / 1500e-12 - 1.0) < 1e-5}]
} -result {42 {low high 01 02} 40 1 1}

test tau-bisect-2 {a step past the count is refused} -body {
    lassign [bisect -1.8 1.8 5 -0.009] state
    tau::bisection_point $state
} -returnCodes error -result {tau: the bisection has taken all its 5 steps}

test tau-bisect-3 {one step short of the count is not finished} -body {
    set state [lindex [bisect -1.8 1.8 4 -0.009] 0]
    dict set state steps 5
    list [tau::bisection_finished $state] [tau::bisection_label $state]
} -result {0 05}

test tau-bisect-4 {a bracket whose ends resolve alike fails} -body {
    set state [tau::bisection_record [tau::bisection_start -500e-12 1000e-12 40] -500e-12 1]
    tau::bisection_record $state 1000e-12 1
} -returnCodes error -result {tau: both ends of the bracket resolve to 1, so it does not hold the balance}

test tau-bisect-5 {an unresolved outcome is not bisected} -body {
    tau::bisection_record [tau::bisection_start -500e-12 1000e-12 40] -500e-12 unresolved
} -returnCodes error -result {tau: the bisection cannot take the outcome 'unresolved'}

test tau-bisect-6 {a garbled bracket fails} -body {
    tau::bisection_start -5OO 1000 40
} -returnCodes error -result {tau: cannot bisect between '-5OO' and '1000'}

# window

test tau-window-1 {the window holds the remaining steps and the margin, and never shrinks} -body {
    list [format %.4f [expr {[tau::window 2e-9 30e-9 3e-9 20 8] * 1e9}]] \
        [format %.4f [expr {[tau::window 200e-9 30e-9 3e-9 20 8] * 1e9}]]
} -result {95.5888 200.0000}

test tau-window-2 {a garbled rough tau fails} -body {
    tau::window 2e-9 30e-9 3e-9s 20 8
} -returnCodes error -result {tau: cannot set a window from '2e-9 30e-9 3e-9s 20 8'}

# second estimate

test tau-check-1 {differences just inside the limit, either way} -body {
    list [format %+.1f [tau::agreement 23.39e-12 21.27e-12 10 $where]] \
        [format %+.1f [tau::agreement 19.15e-12 21.27e-12 10 $where]]
} -result {+10.0 -10.0}

test tau-check-2 {a difference just past the limit above} -body {
    tau::agreement 23.41e-12 21.27e-12 10 $where
} -returnCodes error -result {tau: cell SI_SYNC2R_X1, corner ss_n40C_1v60, run master 40: the held loop's tau is 2.341e-11 against 2.127e-11 near balance, +10.1 %, more than 10 % apart}

test tau-check-3 {a difference just past the limit below} -body {
    tau::agreement 19.13e-12 21.27e-12 10 $where
} -returnCodes error -result {tau: cell SI_SYNC2R_X1, corner ss_n40C_1v60, run master 40: the held loop's tau is 1.913e-11 against 2.127e-11 near balance, -10.1 %, more than 10 % apart}

test tau-check-4 {a factor of 2 fails} -body {
    tau::agreement 42.54e-12 21.27e-12 10 $where
} -returnCodes error -match glob -result {*+100.0 %, more than 10 % apart}

test tau-check-5 {a swapped sign fails} -body {
    tau::agreement -21.27e-12 21.27e-12 10 $where
} -returnCodes error -result {tau: cell SI_SYNC2R_X1, corner ss_n40C_1v60, run master 40: cannot compare '-21.27e-12' with '21.27e-12' for the held loop's tau}

test tau-check-6 {a missing held tau fails} -body {
    tau::agreement "" 21.27e-12 10 $where
} -returnCodes error -result {tau: cell SI_SYNC2R_X1, corner ss_n40C_1v60, run master 40: cannot compare '' with '21.27e-12' for the held loop's tau}

# exponent

test tau-exponent-1 {1e9 years at 200 MHz, 16.4 kHz and Tw of 10 ps} -body {
    format %.2f [tau::required_exponent 1e9 200e6 16.4e3 10e-12]
} -result 41.48

test tau-exponent-2 {two stages of unequal tau against a hand calculation, in either order} -body {
    set first [tau::exponent 5e-9 200e-12 100e-12 200e-12]
    set second [tau::exponent 5e-9 200e-12 200e-12 100e-12]
    list [format %.3f [dict get $first exponent]] [format %.3f [dict get $second exponent]] \
        [format %.3f [expr {[dict get $first phase] * 1e9}]]
} -result {34.500 34.500 2.300}

test tau-exponent-3 {no allowance leaves the whole phase} -body {
    format %.3f [dict get [tau::exponent 5e-9 0.0 100e-12 200e-12] exponent]
} -result 37.500

test tau-exponent-4 {a slave tau of the wrong sign fails} -body {
    tau::exponent 5e-9 200e-12 100e-12 -200e-12
} -returnCodes error -result {tau: cannot take an exponent from '5e-9 200e-12 100e-12 -200e-12'}

test tau-exponent-5 {an allowance of the whole phase fails} -body {
    tau::exponent 5e-9 2.5e-9 100e-12 200e-12
} -returnCodes error -result {tau: a setup allowance of 2.5e-9 s leaves nothing of a 5e-9 s period}

test tau-exponent-6 {a garbled tau fails} -body {
    tau::exponent 5e-9 200e-12 1OO e-12
} -returnCodes error -result {tau: cannot take an exponent from '5e-9 200e-12 1OO e-12'}

# table

test tau-table-1 {the table says what generated it} -body {
    set estimates [dict create {SI_SYNC2R_X1 tt_025C_1v80 master} {
        netlist schematic tau 21.214e-12 plateau 2.8221e-3 balance -2.0643681575165826e-11
        resolution 0.653375e-9 window 2e-9 run {master 37}
    }]
    set lines [tau::table_lines "tclsh benches/tau_estimate.tcl build/tau_estimate" $estimates {} {} \
                   {check_corner tt_025C_1v80 check_limit 10 clock_mhz 200 required 41.48 inputs {a.cdl}}]
    list [lindex $lines 0] [lindex $lines 7]
} -result {{.. Generated by tclsh benches/tau_estimate.tcl build/tau_estimate. Do not edit.} {   SI_SYNC2R_X1 schematic tt_025C_1v80 21.2     2.82         -20.644             0.653           2.000       master 37}}

# bench

test tau-bench-1 {the bench stops on a missing kit before any simulation} -body {
    set folder [file join [temporaryDirectory] tau_nokit]
    set status [catch {exec env PDK_ROOT=[file join $cases nokit] [info nameofexecutable] \
                           [file join $root benches tau_estimate.tcl] $folder} message]
    list $status [file exists $folder] $message
} -result {1 0 {tau: kit sky130A has no combined model library under PDK_ROOT}}

test tau-bench-2 {the bench wants its output folder} -body {
    catch {exec [info nameofexecutable] [file join $root benches tau_estimate.tcl]} message
    set message
} -result {usage: tclsh benches/tau_estimate.tcl OUTDIR}

cleanupTests
