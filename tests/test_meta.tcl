package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases meta]
set scratch [file join $root build tests meta]
file delete -force $scratch
file mkdir $scratch
configure -tmpdir $scratch

set argv0 [info script]
source [file join $root char char.tcl]
source [file join $root char worker.tcl]
source [file join $root char metastability.tcl]

set vdd 1.8
set where "cell TEST, corner tt_025C_1v80"

# A stand-in run: a pair that leaves a flat start exponentially with the
# given tau, resolving in the direction of the point against the balance,
# and unresolved closer than near to it.
proc stand_in {balance tau near point window label} {
    if {abs($point - $balance) < $near} {
        return [dict create outcome unresolved label $label point $point]
    }
    set sign [expr {$point > $balance ? 1.0 : -1.0}]
    set start [expr {1e7 * abs($point - $balance)}]
    set times {}
    set pair {}
    for {set step 0} {$step <= 1000} {incr step} {
        set time [expr {$step * 1e-12}]
        lappend times $time
        lappend pair [expr {$sign * min($::vdd, $start * exp($time / $tau))}]
    }
    set run [dict create outcome [expr {$sign > 0 ? 1 : 0}] label $label point $point start 0.0 \
                 times $times pair $pair]
    set judged [tau::judge $times $pair 0.0 $::vdd $label]
    return [dict set run resolution [dict get $judged resolution]]
}

proc linear_pair {name ioff} {
    set text [netlist::read_text [file join $::cases linear_pair.spice]]
    set path [file join [temporaryDirectory] $name.spice]
    netlist::write_lines $path [list [string map [list "ioff=0 " "ioff=$ioff "] $text]]
    return $path
}

proc pair_job {path clock} {
    dict set meta::cells LINEAR_PAIR [dict create clock CLK data D reset RN output Q probe Q master {a b} \
        latches [dict create held [dict create pair {a b} clock $clock held {}]] slope ""]
    set ports [netlist::ports test [split [netlist::read_text $path] \n] LINEAR_PAIR]
    return [dict create corner tt_025C_1v80 cell LINEAR_PAIR netlist $path ports $ports models {} \
                deck hold latch held slope 0]
}

proc held_tau {name ioff clock args} {
    set job [pair_job [linear_pair $name $ioff] $clock]
    worker::start [file join [temporaryDirectory] $name]
    try {
        worker::load $job
        return [meta::latch $job {*}$args]
    } finally {
        session::close $worker::channel
    }
}

# offsets

test meta-seconds-1 {an offset keeps all its digits in the deck} -body {
    set time [expr {1.6833333333333333e-9 - 7.4561595916748035e-11 + 1e-16}]
    expr {[meta::seconds $time] == $time}
} -result 1

test meta-seconds-2 {a garbled time fails} -body {
    meta::seconds 1.2.3
} -returnCodes error -result {meta: '1.2.3' is not a time}

test meta-sources-1 {an offset of 1e-16 s moves D's 50 % point by 1e-16 s in ngspice, earlier for a larger offset} -body {
    set folder [file join [temporaryDirectory] round_trip]
    set channel [session::open $folder]
    netlist::write_lines [file join $folder deck.cir] [list "* round trip" "Vclk clk 0 pwl(0 0 1 0)" \
        "Vd d 0 pwl(0 0 1 0)" "Rclk clk 0 1k" "Rd d 0 1k" ".end"]
    set timeline [meta::timeline tt_025C_1v80]
    set crossings {}
    foreach offset {-7.4561595916748035e-11 -7.4561495916748035e-11} label {first second} {
        session::send $channel [concat [list "source deck.cir"] \
            [meta::sources $timeline rise early $offset data round] \
            [list "tran 1p 3n 0 1p" "set wr_singlescale" "wrdata $label.txt v(d)"]] round
        lassign [meta::read_columns [file join $folder $label.txt] 2 round] times values
        lappend crossings [meta::last_crossing $times $values 0.9 0.0 round]
    }
    session::close $channel
    lassign $crossings first second
    expr {abs(($first - $second) - 1e-16) < 1e-18}
} -result 1

test meta-sources-2 {the late side is primed to the new level and leaves it when CLK falls} -body {
    set timeline [meta::timeline tt_025C_1v80]
    lindex [meta::sources $timeline rise late 0.0 data $where] 1
} -result {alter @vd[pwl] = [ 0 1.8 7.0000000000000006e-10 1.8 7.8333333333333342e-10 0.0 1.7833333333333336e-09 0.0 1.8666666666666668e-09 1.8 ]}

# At tt CLK falls at 0.7 ns and its ramp of 83.3 ps ends at 0.783 ns, so
# the measured clock edge starts one low phase of 1 ns later at the
# earliest, at 1.783 ns. The clock-moved deck starts D 1.5 ns after that,
# at 3.283 ns, and ends its ramp at 3.367 ns.
test meta-sources-3 {moving the clock holds D at 3.283 ns and starts CLK the offset of 10 ps after it} -body {
    set timeline [meta::timeline tt_025C_1v80]
    lassign [meta::sources $timeline fall early 1e-11 clock $where] clock data
    list [lindex $clock end-4] $data
} -result {3.293333333333334e-09 {alter @vd[pwl] = [ 0 1.8 3.2833333333333338e-09 1.8 3.366666666666667e-09 0.0 ]}}

test meta-sources-4 {on the late side an offset of -1.1 ns starts CLK at 2.183 ns, after its earliest 1.783 ns, with D still at 3.283 ns} -body {
    set timeline [meta::timeline tt_025C_1v80]
    lassign [meta::sources $timeline rise late -1.1e-9 clock $where] clock data
    list [expr {abs([lindex $clock end-4] - 2.1833333333333333e-9) < 1e-21}] \
        [expr {abs([lindex $data end-4] - 3.2833333333333333e-9) < 1e-21}] [lrange $data 4 9]
} -result {1 1 {0 1.8 7.0000000000000006e-10 1.8 7.8333333333333342e-10 0.0}}

test meta-sources-5 {ramps that overlap fail with the run named} -body {
    meta::pwl 0 {{1e-9 1e-10 1.8} {1.05e-9 1e-10 0.0}} $where
} -returnCodes error -result {meta: cell TEST, corner tt_025C_1v80: ramps overlap or run backwards at 1.0500000000000001e-09 s}

test meta-sources-6 {the clock-moved deck starts D at one time for every offset and the data-moved deck at a time for each} -body {
    set timeline [meta::timeline tt_025C_1v80]
    set offsets {-1.1e-9 -1e-10 0.0 1e-11 1.05e-9}
    set counts {}
    foreach moves {clock data} {
        set starts [lmap offset $offsets {lindex [meta::edges $timeline $offset $moves $where] 1}]
        lappend counts [llength [lsort -unique -real $starts]]
    }
    set leads [lmap offset $offsets {
        lassign [meta::edges $timeline $offset clock $where] clock data
        expr {abs($clock - $data - $offset) < 1e-21}
    }]
    list $counts $leads
} -result {{1 5} {1 1 1 1 1}}

test meta-sources-7 {an offset that would take the clock-moved edge before its earliest time fails} -body {
    meta::edges [meta::timeline tt_025C_1v80] -1.6e-9 clock $where
} -returnCodes error -result {meta: cell TEST, corner tt_025C_1v80: an offset of -1.6000000000000001e-09 s starts the clock edge at 1.6833333333333337e-09 s, before its earliest 1.7833333333333336e-09 s}

test meta-sources-8 {a run whose D ramp would end after its window fails before it is simulated} -body {
    set job {cell sky130_fd_sc_hd__dfrtp_1 corner tt_025C_1v80 edge rise side late moves clock}
    meta::edge_run $job [meta::timeline tt_025C_1v80] -1.05e-9 1e-9 sweep08
} -returnCodes error -result {meta: cell sky130_fd_sc_hd__dfrtp_1, corner tt_025C_1v80, rise edge, late side, run sweep08: D's ramp ends at 3.366666666666667e-09 s, after the run stops at 3.2333333333333333e-09 s}

# bisection

test meta-bisect-1 {an unresolved run ends the bisection at its point and is never read as a capture} -body {
    set search [meta::bisect [list stand_in 3.3e-12 20e-12 1e-14] -50e-12 50e-12 1 1e-16 1e-9 $vdd $where]
    set last [lindex [dict get $search runs] end]
    set state [dict get $search state]
    list [dict get $last outcome] [expr {[dict get $search balance] == [dict get $last point]}] \
        [expr {[dict get $state low] != [dict get $last point] && [dict get $state high] != [dict get $last point]}] \
        [expr {abs([dict get $search balance] - 3.3e-12) < 1e-14}]
} -result {unresolved 1 1 1}

test meta-bisect-2 {with no growth read yet, an unresolved run doubles the window} -body {
    set calls {}
    proc never {point window label} {
        lappend ::calls $window
        return [dict create outcome unresolved label $label]
    }
    catch {meta::bisect never -50e-12 50e-12 1 1e-16 1e-9 $vdd $where} message
    list [lrange $calls 0 2] $message
} -result {{1e-9 2e-9 4e-9} {meta: cell TEST, corner tt_025C_1v80: still unresolved after 6 doublings of the window}}

# A scripted run: the third run is unresolved in its first window, and
# every other run is the stand-in pair's.
proc scripted {point window label} {
    lappend ::calls [list $point $window]
    if {[llength $::calls] == 3} {
        return [dict create outcome unresolved label $label point $point]
    }
    return [stand_in 3.3e-12 20e-12 0.0 $point $window $label]
}

test meta-bisect-6 {after a growth has been read, a held latch's unresolved run doubles the window and runs again} -body {
    set calls {}
    set search [meta::bisect scripted -50e-12 50e-12 1 1e-16 1e-9 $vdd $where 1]
    lassign [lindex $calls 2] point window
    lassign [lindex $calls 3] again wider
    list [expr {$again == $point}] [expr {$wider == 2 * $window}] \
        [expr {abs([dict get $search balance] - 3.3e-12) < 1e-15}] [dict exists [dict get $search state] balance]
} -result {1 1 1 0}

test meta-bisect-7 {after a growth has been read, an edge's unresolved run ends the bisection} -body {
    set calls {}
    set search [meta::bisect scripted -50e-12 50e-12 1 1e-16 1e-9 $vdd $where]
    list [llength $calls] [expr {[dict get $search balance] == [lindex $calls 2 0]}]
} -result {3 1}

# A run whose time step collapses at one point, as ngspice's did.
proc collapsing {bad point window label} {
    lappend ::calls $point
    if {$point == $bad} {
        error "meta: $::where, run $label: ngspice failed: doAnalyses: TRAN:  Timestep too small; time = 7.85833e-09"
    }
    return [stand_in 3.3e-12 20e-12 0.0 $point $window $label]
}

test meta-bisect-8 {a run whose time step collapses is taken once more a thousandth of the bracket inside it} -body {
    set calls {}
    set search [meta::bisect [list collapsing 0.0] -50e-12 50e-12 1 1e-16 1e-9 $vdd $where]
    list [lrange $calls 2 3] [expr {abs([dict get $search balance] - 3.3e-12) < 1e-15}]
} -result {{0.0 1e-13} 1}

test meta-bisect-9 {the bracket's high end moves inside it, downwards} -body {
    set calls {}
    meta::bisect [list collapsing 50e-12] -50e-12 50e-12 1 1e-16 1e-9 $vdd $where
    list [lindex $calls 1] [expr {abs([lindex $calls 2] - 49.9e-12) < 1e-24}]
} -result {50e-12 1}

test meta-bisect-10 {any other failure of a run stops the bisection} -body {
    proc failing {point window label} {
        error "meta: $::where, run $label: ngspice failed: singular matrix"
    }
    meta::bisect failing -50e-12 50e-12 1 1e-16 1e-9 $vdd $where
} -returnCodes error -result {meta: cell TEST, corner tt_025C_1v80, run low: ngspice failed: singular matrix}

test meta-bisect-11 {a second collapse at the moved point stops the bisection} -body {
    proc collapsing_twice {point window label} {
        error "meta: $::where, run $label: ngspice failed: doAnalyses: TRAN:  Timestep too small"
    }
    meta::bisect collapsing_twice -50e-12 50e-12 1 1e-16 1e-9 $vdd $where
} -returnCodes error -result {meta: cell TEST, corner tt_025C_1v80, run low: ngspice failed: doAnalyses: TRAN:  Timestep too small}

test meta-bisect-3 {a bracket that misses the balance moves towards it} -body {
    set search [meta::bisect [list stand_in -120e-12 20e-12 0.0] -50e-12 50e-12 1 1e-16 1e-9 $vdd $where]
    expr {abs([dict get $search balance] + 120e-12) < 1e-15}
} -result 1

test meta-bisect-4 {a balance beyond four moves of the bracket fails} -body {
    meta::bisect [list stand_in 1e-9 20e-12 0.0] -50e-12 50e-12 1 1e-16 1e-9 $vdd $where
} -returnCodes error -result {meta: cell TEST, corner tt_025C_1v80: the balance lies outside 4 shifts of the bracket}

test meta-bisect-5 {the bisection reaches below its resolution} -body {
    set search [meta::bisect [list stand_in 3.3e-12 20e-12 0.0] -50e-12 50e-12 1 1e-16 1e-9 $vdd $where]
    set state [dict get $search state]
    expr {[dict get $state high] - [dict get $state low] < 1e-16}
} -result 1

# near-balance growth

proc near_run {label tau start resolution} {
    set run [stand_in 0.0 $tau 0.0 [expr {$start / 1e7}] 1e-9 $label]
    return [dict merge $run [dict create point [expr {$start / 1e7}] resolution $resolution]]
}

test meta-near-1 {the deeper of two exponential runs gives the growth, in either order} -body {
    set deep [near_run deep 30e-12 1e-9 5e-10]
    set shallow [near_run shallow 20e-12 1e-6 3e-10]
    list [lindex [meta::near_growth [list $deep $shallow] 0.0 $vdd $where] 1] \
        [lindex [meta::near_growth [list $shallow $deep] 0.0 $vdd $where] 1]
} -result {deep deep}

test meta-near-2 {a deeper run that does not grow exponentially gives way to the next} -body {
    set flat [dict merge [near_run flat 30e-12 1e-9 6e-10] [dict create pair [lrepeat 1001 1.8]]]
    set clean [near_run clean 20e-12 1e-6 3e-10]
    list [lindex [meta::near_growth [list $flat $clean] 0.0 $vdd $where] 1] \
        [lindex [meta::near_growth [list $clean $flat] 0.0 $vdd $where] 1]
} -result {clean clean}

test meta-near-3 {no run within 1e-13 s of the balance fails} -body {
    meta::near_growth [list [near_run far 20e-12 1e-6 3e-10]] 1e-12 $vdd $where
} -returnCodes error -match glob -result {meta: cell TEST, corner tt_025C_1v80: no run within 1e-13 s of the balance grows exponentially*}

# delays

proc sweep_run {output outcome} {
    set times {0.0 1e-9 2e-9 3e-9}
    return [dict create outcome $outcome times $times output $output start 1e-9 stop 3e-9 middle 1.04e-9]
}

test meta-delay-1 {the delay runs from CLK's 50 % point to the probe's last 50 % crossing} -body {
    format %.6g [meta::delay [sweep_run {0.0 0.0 1.8 1.8} 1] 1 $vdd $where]
} -result 4.6e-10

test meta-delay-2 {a run that resolves the other way fails} -body {
    meta::delay [sweep_run {0.0 0.0 1.8 1.8} 0] 1 $vdd $where
} -returnCodes error -result {meta: cell TEST, corner tt_025C_1v80: the master resolves to 0, not 1}

test meta-delay-3 {an output that was not primed opposite fails} -body {
    meta::delay [sweep_run {1.8 1.8 1.8 1.8} 1] 1 $vdd $where
} -returnCodes error -result {meta: cell TEST, corner tt_025C_1v80: the output is at 1.8 V before the edge, not at 0 V}

test meta-delay-4 {an output that has not moved is never read as a capture} -body {
    meta::delay [sweep_run {0.0 0.0 0.0 0.0} 1] 1 $vdd $where
} -returnCodes error -result {meta: cell TEST, corner tt_025C_1v80: the output is at 0 V at the end, not at 1.8 V}

# waveforms

test meta-columns-1 {a garbled line fails} -body {
    set path [file join [temporaryDirectory] garbled.txt]
    netlist::write_lines $path [list " 0.000000000000000e+00  1.000000000000000e+00" " 1.0e-12 x"]
    meta::read_columns $path 2 $where
} -returnCodes error -result {meta: cell TEST, corner tt_025C_1v80: cannot read line 2 '1.0e-12 x' of garbled.txt}

test meta-columns-2 {a missing waveform fails} -body {
    meta::read_columns [file join [temporaryDirectory] missing.txt] 2 $where
} -returnCodes error -match glob -result {meta: cell TEST, corner tt_025C_1v80: ngspice wrote no waveform *missing.txt}

test meta-crossing-1 {an output that never crosses fails} -body {
    meta::last_crossing {0 1 2} {0.1 0.2 0.3} 0.9 0.0 $where
} -returnCodes error -result {meta: cell TEST, corner tt_025C_1v80: the output does not cross 0.9 V after 0 s}

test meta-crossing-2 {a falling output crosses where it falls through the level} -body {
    meta::last_crossing {0.0 1.0 2.0 3.0} {1.8 1.8 0.0 0.0} 0.9 0.0 $where
} -result 1.5

test meta-crossing-3 {a rising output crosses where it rises through the level, the last time} -body {
    meta::last_crossing {0.0 1.0 2.0 3.0 4.0} {0.0 1.8 0.0 0.0 0.6} 0.3 0.0 $where
} -result 3.5

# fit

proc bent_sweep {} {
    set lines [split [string trim [netlist::read_text [file join $::root tests cases fit rise_tt.txt]]] \n]
    set index [lsearch -glob $lines "early 1e-14 *"]
    lassign [lindex $lines $index] side delta delay
    lset lines $index "$side $delta [format %.17g [expr {$delay + 2e-12}]]"
    set path [file join [temporaryDirectory] bent_rise.txt]
    netlist::write_lines $path $lines
    return $path
}

test meta-fit-1 {the fit's figures come back by name} -body {
    set figures [meta::fit [list [file join $root tests cases fit rise_tt.txt]] both]
    list [format %.4g [dict get $figures tau_rise_early]] [dict get $figures misses]
} -result {2.5e-11 {}}

test meta-fit-2 {a residual past its limit fails the fit} -body {
    meta::fit [list [bent_sweep]] both
} -returnCodes error -match glob -result {meta: the tau fit failed: fit_tau: *worst residual*}

test meta-fit-3 {listed, the same residual comes back as a miss with the figures} -body {
    set figures [meta::fit [list [bent_sweep]] both 1]
    list [llength [dict get $figures misses]] [string is double -strict [dict get $figures tau]]
} -result {1 1}

# cross-checks

test meta-window-1 {two points and the normal one give a side's window by hand} -body {
    set tau 25e-12
    set window 8e-12
    set points {}
    foreach delta {1e-14 1e-13 1e-9} {
        set delay [expr {$delta < 1e-10 ? 0.45e-9 + $tau * log($window / $delta) : 0.45e-9}]
        lappend points $delta $delay
    }
    format %.6g [meta::two_point_window $points]
} -result 8e-12

proc side_points {window {normal 0.45e-9}} {
    set points {}
    foreach delta {1e-14 1e-13 1e-9} {
        lappend points $delta [expr {$delta < 1e-10 ? $normal + 25e-12 * log($window / $delta) : $normal}]
    }
    return [dict create points $points]
}

test meta-window-2 {a fitted window 1.51 times the second deck's fails, and 1.49 times passes} -body {
    set sides [dict create early [side_points 4e-12] late [side_points 6e-12]]
    list [catch {meta::window_check 15.1e-12 0.45e-9 $sides $where}] \
        [format %.6g [meta::window_check 14.9e-12 0.45e-9 $sides $where]]
} -result {1 1e-11}

test meta-window-3 {a fitted window 1.51 times smaller fails, and 1.49 times smaller passes} -body {
    set sides [dict create early [side_points 4e-12] late [side_points 6e-12]]
    list [catch {meta::window_check [expr {10e-12 / 1.51}] 0.45e-9 $sides $where}] \
        [catch {meta::window_check [expr {10e-12 / 1.49}] 0.45e-9 $sides $where}]
} -result {1 0}

test meta-window-4 {a side referred 40 ps past its normal delay at a tau of 25 ps shrinks by exp(-1.6)} -body {
    format %.5g [meta::two_point_window [dict get [side_points 8e-12] points] 0.49e-9]
} -result 1.6152e-12

test meta-window-5 {sides of unequal normal delays are summed at the later one, in both orders} -body {
    set one [dict create early [side_points 4e-12 0.45e-9] late [side_points 6e-12 0.49e-9]]
    set other [dict create early [side_points 6e-12 0.49e-9] late [side_points 4e-12 0.45e-9]]
    lmap sides [list $one $other] {format %.5g [meta::window_check 6.8e-12 0.49e-9 $sides $where]}
} -result {6.8076e-12 6.8076e-12}

test meta-window-6 {a garbled delay fails the second deck's check} -body {
    meta::window_check 10e-12 0.45e-9s [dict create early [side_points 4e-12]] $where
} -returnCodes error -result {meta: a two-point window is referred to '0.45e-9s', not a delay in s}

# the edge of the second deck

test meta-edge-1 {a rising edge with the larger window takes the second deck} -body {
    meta::window_edge {window_rise 102e-12 window_fall 21e-12 window 102e-12} $where
} -result rise

test meta-edge-2 {a falling edge with the larger window takes the second deck} -body {
    meta::window_edge {window_rise 21e-12 window_fall 102e-12 window 102e-12} $where
} -result fall

test meta-edge-3 {a Liberty window that is not the larger edge's fails} -body {
    meta::window_edge {window_rise 21e-12 window_fall 102e-12 window 21e-12} $where
} -returnCodes error -result {meta: cell TEST, corner tt_025C_1v80: Liberty's window 2.1e-11 s is not the fall edge's 1.02e-10 s}

test meta-edge-4 {a fit that gives no window of the falling edge fails} -body {
    meta::window_edge {window_rise 21e-12 window 21e-12} $where
} -returnCodes error -result {meta: cell TEST, corner tt_025C_1v80: the fit gave no window_fall}

test meta-plan-1 {the first round moves D only, and the second deck moves the clock on the edge asked for} -body {
    set first [lmap job [meta::plan tt_025C_1v80 SI_SYNC2R_X1] {
        expr {[dict get $job run] eq "meta_side" ? [lrange [dict get $job key] 3 end] : [continue]}}]
    set second [lmap job [meta::window_jobs tt_025C_1v80 SI_SYNC2R_X1 fall] {
        list [lrange [dict get $job key] 3 end] [dict get $job deltas]}]
    list $first $second
} -result {{{rise early data} {rise late data} {fall early data} {fall late data}} {{{fall early clock} {1e-14 1e-13}} {{fall late clock} {1e-14 1e-13}}}}

# Stand-in results of one cell at the window check's corner, with the
# second deck run on the edge given.
proc checked_results {deck_edge} {
    set results [dict create]
    set figures [dict create tau 30e-12 window 10e-12 delay 0.45e-9]
    foreach edge {rise fall} {
        foreach side {early late} {
            dict set results [list tt_025C_1v80 SI_SYNC2R_X1 meta $edge $side data] growth 30e-12
            dict set figures tau_${edge}_$side 30e-12
            dict set figures residual_${edge}_${side}_percent 0.5
        }
    }
    dict set results [list tt_025C_1v80 SI_SYNC2R_X1 meta $deck_edge early clock] [side_points 4e-12]
    dict set results [list tt_025C_1v80 SI_SYNC2R_X1 meta $deck_edge late clock] [side_points 6e-12]
    foreach latch {slave stage2 stage2_slave} {
        dict set results [list tt_025C_1v80 SI_SYNC2R_X1 latch $latch] tau 70e-12
    }
    dict set results [list tt_025C_1v80 SI_SYNC2R_X1 latch stage2] \
        [dict create tau 70e-12 above 70e-12 below 68e-12 slopes {above 69e-12}]
    return [list $results $figures]
}

proc quiet_metastability {results figures} {
    proc ::char::puts {args} {}
    try {
        char::variant_report $results $figures tt_025C_1v80 SI_STAGE_R SI_SYNC2R_X1
        return [char::metastability $results [dict create tt_025C_1v80 [dict create SI_STAGE_R $figures]] \
                    tt_025C_1v80 SI_SYNC2R_X1]
    } finally {
        rename ::char::puts {}
    }
}

test meta-edge-5 {the cell's window check reads the second deck of the falling edge where that edge sets the window} -body {
    lassign [checked_results fall] results figures
    dict set figures window_rise 3e-12
    dict set figures window_fall 10e-12
    format %.4g [dict get [quiet_metastability $results $figures] metastability_window]
} -result 1e-11

test meta-edge-6 {a second deck run on the other edge fails} -body {
    lassign [checked_results rise] results figures
    dict set figures window_rise 3e-12
    dict set figures window_fall 10e-12
    quiet_metastability $results $figures
} -returnCodes error -result {char: variant SI_STAGE_R, corner tt_025C_1v80: no second deck of the fall edge's early side}

test meta-edge-7 {the falling edge's window 1.51 times the second deck's fails the check} -body {
    lassign [checked_results fall] results figures
    dict set figures window_rise 3e-12
    dict set figures window_fall 15.1e-12
    dict set figures window 15.1e-12
    quiet_metastability $results $figures
} -returnCodes error -match glob -result {meta: variant SI_STAGE_R, corner tt_025C_1v80, fall edge: the fitted window 1.51e-11 s is 1.51 times*}

test meta-liberty-delay-1 {the fit's delay goes into Liberty beside the window} -body {
    lassign [checked_results rise] results figures
    set figures [dict merge $figures {window_rise 10e-12 window_fall 3e-12}]
    set attributes [quiet_metastability $results $figures]
    list [dict get $attributes metastability_window] [dict get $attributes metastability_window_delay]
} -result {10e-12 0.45e-9}

test meta-liberty-delay-2 {a cell other than its variant's reference gets no window delay} -setup {
    set saved $stage::variants
    dict set stage::variants SI_STAGE_R reference SI_SYNC3R_X1
} -body {
    lassign [checked_results rise] results figures
    char::metastability $results [dict create tt_025C_1v80 [dict create SI_STAGE_R $figures]] tt_025C_1v80 SI_SYNC2R_X1
} -cleanup {
    set stage::variants $saved
} -returnCodes error -result {char: cell SI_SYNC2R_X1: the window delay of SI_STAGE_R is measured on SI_SYNC3R_X1 and not yet moved by SI_SYNC2R_X1's clock insertion}

# Four sides on the sweep's grid with normal delays 40 ps apart and
# balances of their own.
proc grid_results {} {
    set results [dict create]
    set normals {rise {early 0.30e-9 late 0.34e-9} fall {early 0.31e-9 late 0.32e-9}}
    set leads {rise {early 120e-12 late 125e-12} fall {early 90e-12 late 95e-12}}
    foreach edge {rise fall} {
        foreach side {early late} {
            set normal [dict get $normals $edge $side]
            set points {}
            foreach delta [meta::sweep] {
                lappend points $delta [expr {$normal + 36.5e-12 * log(10e-12 / $delta)}]
            }
            lappend points 1e-9 $normal
            dict set results [list tt_025C_1v80 SI_SYNC2R_X1 meta $edge $side data] \
                [dict create points $points balance [dict get $leads $edge $side] growth 36.5e-12 growth_run 3]
        }
    }
    return $results
}

test meta-lead-1 {each side's balance lead and the largest normal delay come back with the fit} -body {
    set figures [meta::edge_figures [grid_results] tt_025C_1v80 SI_SYNC2R_X1 $scratch]
    lmap name {lead_rise_early lead_rise_late lead_fall_early lead_fall_late delay} {
        format %.6g [dict get $figures $name]
    }
} -cleanup {
    file delete {*}[glob -nocomplain -directory $scratch SI_SYNC2R_X1_*.txt]
} -result {1.2e-10 1.25e-10 9e-11 9.5e-11 3.4e-10}

test meta-costs-1 {side jobs count under their variant, latch jobs under their cell} -body {
    char::variant_costs {{SI_SYNC2R_X1 meta_side 36 200000} {SI_SYNC2R_X1 meta_latch 20 30000} {SI_SYNC2_X1 meta_side 30 100}} \
        {SI_STAGE_R SI_SYNC2R_X1 SI_STAGE SI_SYNC2_X1}
} -result {{SI_STAGE_R meta_side 36 200000} {SI_SYNC2R_X1 meta_latch 20 30000} {SI_STAGE meta_side 30 100}}

test meta-growth-1 {a growth 16 % from the fitted tau fails, and 14 % passes} -body {
    set figures {tau_rise_early 30e-12}
    list [catch {meta::growth_check $figures rise early {growth 34.8e-12 growth_run 19} $where}] \
        [catch {meta::growth_check $figures rise early {growth 25.8e-12 growth_run 19} $where}]
} -result {1 0}

test meta-slope-1 {delays a decade apart give tau by hand} -body {
    set tau 20e-12
    format %.6g [meta::decade_slope [lmap split {1e-5 1e-4 1e-3} {expr {$tau * log(1.0 / $split)}}] growth $where]
} -result 2e-11

test meta-slope-2 {a bend of more than 15 % between the inner and outer starts fails} -body {
    meta::decade_slope [list [expr {20e-12 * log(1e5)}] [expr {20e-12 * log(1e4) + 8e-12}] [expr {20e-12 * log(1e3)}]] \
        growth $where
} -returnCodes error -match glob -result {meta: cell TEST, corner tt_025C_1v80: growth over the inner starts is * more than 15 % apart}

# A stand-in held latch: a run started split from the balance resolves
# after tau ln(1 V / distance), with the slower tau on the side given.
proc held_stand_in {balance slow_side fast job split window label} {
    set side [expr {$split > $balance ? "above" : "below"}]
    set tau [expr {$side eq $slow_side ? 40e-12 : $fast}]
    set run [stand_in $balance $tau 0.0 $split $window $label]
    set resolution [expr {$tau * log(1.0 / abs($split - $balance))}]
    return [dict merge $run [dict create resolution $resolution split $split stop $window \
                                 output [lrepeat [llength [dict get $run times]] 0.0]]]
}

proc stand_in_latch {slow {fast 34e-12}} {
    rename meta::hold_run real_hold_run
    proc meta::hold_run {job split window label} \
        "held_stand_in 0.013 $slow $fast \$job \$split \$window \$label"
    try {
        return [meta::latch {cell SI_SYNC2R_X1 corner tt_025C_1v80 latch slave slope 0}]
    } finally {
        rename meta::hold_run ""
        rename real_hold_run meta::hold_run
    }
}

test meta-latch-slower-1 {the latch is given the slower direction, here above} -body {
    set result [stand_in_latch above]
    list [format %.4g [dict get $result tau]] [format %.4g [dict get $result above]]
} -result {4e-11 4e-11}

test meta-latch-slower-2 {the latch is given the slower direction, here below} -body {
    set result [stand_in_latch below]
    list [format %.4g [dict get $result tau]] [format %.4g [dict get $result below]]
} -result {4e-11 4e-11}

test meta-latch-slower-3 {directions 25.4 % apart fail, and 24.8 % apart pass} -body {
    list [catch {stand_in_latch below 31.9e-12}] [catch {stand_in_latch below 32.05e-12}]
} -result {1 0}

# latches held by .ic

test meta-latch-1 {a pair balanced at equal voltages gives tau = C / (gm - g0)} -body {
    set result [held_tau equal 0 0]
    list [expr {abs([dict get $result tau] / 20e-12 - 1.0) < 0.02}] [expr {abs([dict get $result balance]) < 1e-6}]
} -result {1 1}

test meta-latch-2 {a pair with a balance off equal voltages gives the same tau at its balance} -body {
    set result [held_tau offset 20u 0]
    list [expr {abs([dict get $result tau] / 20e-12 - 1.0) < 0.02}] [format %.4f [dict get $result balance]]
} -result {1 -0.0200}

test meta-latch-3 {a start around equal voltages is refused where the balance lies off them} -body {
    held_tau refused 20u 0 -1e-6 1e-6
} -returnCodes error -match glob -result {meta: cell LINEAR_PAIR, corner tt_025C_1v80, held held: the balance lies outside 4 shifts of the bracket}

test meta-latch-4 {a pair held in the wrong clock phase does not regenerate and fails} -body {
    held_tau swapped 0 1
} -returnCodes error -match glob -result {meta: cell LINEAR_PAIR, corner tt_025C_1v80, held held: still unresolved after 6 doublings of the window}

file delete -force $scratch
cleanupTests
