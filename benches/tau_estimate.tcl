set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here sizing_pick.tcl]
source [file join $here netlist.tcl]

namespace eval tau {
    variable levels {0.010 0.100}
    variable plateau_taus 3.0
    variable valley_factor 2.0
    variable exponential_limit_percent 15.0
}

set corners {
    tt_025C_1v80 {section tt temperature 25 vdd 1.80 step_ps 1}
    ss_125C_1v60 {section ss temperature 125 vdd 1.60 step_ps 1}
    ss_n40C_1v60 {section ss temperature -40 vdd 1.60 step_ps 2}
}

# The first net of each pair follows D. Nodes that hold a state while CLK is
# low or high are primed to the fraction of VDD given, unless the run sets
# them itself.
set cells {
    SI_SYNC2R_X1 {
        netlist schematic
        nets {CLK clk D d RN rn Q q VGND 0 VPWR vdd VNB 0 VPB vdd}
        master {m1 m1b}
        slave {q1 q1b}
        low {q1 0 q1b 1 q2 0 q2b 1}
        high {m1 0 m1b 1 m2 0 m2b 1}
    }
    sky130_fd_sc_hd__dfrtp_1 {
        netlist extracted
        nets {CLK clk D d RESET_B rn VGND 0 VNB 0 VPB vdd VPWR vdd Q q}
        master {a_761_289 a_543_47}
        slave {a_1108_47 a_1283_21}
        low {a_1108_47 0 a_1283_21 1}
        high {a_761_289 0 a_543_47 1}
    }
}
set kit_cell sky130_fd_sc_hd__dfrtp_1

set clock_edge_ps 1500
set ramp_ps 50
set offset_bracket_ps {-500 1000}
set bisection_steps 40
set first_window_ps 2000
set window_doublings 6
set window_margin_taus 8
set workers 4
set check_corner tt_025C_1v80
set check_limit_percent 10
set clock_period_ps 5000
set setup_allowance_ps 200
set mtbf_years 1e9
set data_rate_hz 16.4e3
set metastability_window_ps 10

# netlists

proc tau::where {cell corner {run ""}} {
    set text "cell $cell, corner $corner"
    if {$run ne ""} {
        append text ", run $run"
    }
    return $text
}

# ngspice takes the kit's devices as subcircuits, so each M instance of the
# CDL becomes an X instance of the same name with an X in front.
proc tau::spice_from_cdl {path {seen {}}} {
    if {![file readable $path]} {
        error "tau: cannot read the netlist $path"
    }
    set path [file normalize $path]
    if {$path in $seen} {
        error "tau: $path includes itself"
    }
    lappend seen $path
    set lines {}
    foreach line [split [netlist::read_text $path] \n] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> name]} {
            lappend lines {*}[spice_from_cdl [file join [file dirname $path] $name] $seen]
        } elseif {[regexp -nocase {^\s*\.include} $line]} {
            error "tau: cannot read the include line '$line' of $path"
        } elseif {[regexp -nocase {^\s*m} $line]} {
            lappend lines "X[string trimleft $line]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# deck text

proc tau::seconds {value} {
    return [format %.17g $value]
}

# Times of the ramps are written out in full, since an ngspice variable keeps
# about seven digits and the bisection goes far below that.
proc tau::ramp_source {name node start ramp vdd} {
    return [format "%s %s 0 pwl(0 0 %s 0 %s %s)" $name $node [seconds $start] \
                [seconds [expr {$start + $ramp}]] $vdd]
}

proc tau::ic_line {levels} {
    set line ".ic"
    dict for {node level} $levels {
        append line [format " v(xcell.%s)=%.17g" $node $level]
    }
    return $line
}

# The split s starts the pair at VDD/2 + s/2 and VDD/2 - s/2.
proc tau::split_levels {pair split vdd} {
    lassign $pair follower other
    return [dict create $follower [expr {$vdd / 2.0 + $split / 2.0}] \
                        $other [expr {$vdd / 2.0 - $split / 2.0}]]
}

proc tau::primed_levels {primes skip vdd} {
    set levels [dict create]
    dict for {node fraction} $primes {
        if {$node ni $skip} {
            dict set levels $node [expr {$fraction * $vdd}]
        }
    }
    return $levels
}

# ngspice output

# wrdata writes one time and one difference a line
proc tau::read_waveform {text where} {
    set number {[-+]?[0-9]\.[0-9]{11,}[eE][-+][0-9]+}
    set times {}
    set values {}
    set count 0
    foreach line [split $text \n] {
        incr count
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp "^\\s*($number)\\s+($number)\\s*\$" $line -> time value]
                || ![string is double -strict $time] || ![string is double -strict $value]} {
            error "tau: $where: cannot read line $count '[string trim $line]' of the pair waveform"
        }
        if {[llength $times] && $time <= [lindex $times end]} {
            error "tau: $where: the pair waveform goes back in time at line $count"
        }
        lappend times [expr {double($time)}]
        lappend values [expr {double($value)}]
    }
    if {[llength $times] < 3} {
        error "tau: $where: the pair waveform holds [llength $times] points"
    }
    return [list $times $values]
}

proc tau::check_end {times stop where} {
    set end [lindex $times end]
    if {abs($end - $stop) > 1e-6 * $stop} {
        error [format "tau: %s: the pair waveform ends at %.6g s, not at the end of the window, %.6g s" \
                   $where $end $stop]
    }
}

# outcome and growth

proc tau::outcome {difference vdd} {
    if {![string is double -strict $difference] || ![string is double -strict $vdd] || $vdd <= 0.0} {
        error "tau: cannot classify a pair difference of '$difference' V at VDD '$vdd' V"
    }
    if {$difference >= $vdd / 2.0} {
        return 1
    }
    if {$difference <= -$vdd / 2.0} {
        return 0
    }
    return unresolved
}

# The resolution time is the last time the pair difference reaches VDD/2
# towards its outcome, the start if it was there from the start.
proc tau::judge {times values start vdd where} {
    set last_value [lindex $values end]
    set outcome [outcome $last_value $vdd]
    if {$outcome eq "unresolved"} {
        return -code error -errorcode {TAU UNRESOLVED} [format \
            "tau: %s: unresolved, the pair is %.4g V apart at the end of the window, less than VDD/2" \
            $where $last_value]
    }
    set sign [expr {$outcome ? 1.0 : -1.0}]
    set half [expr {$vdd / 2.0}]
    set first [first_index $times $start]
    set resolution $start
    for {set index [expr {[llength $values] - 1}]} {$index > $first} {incr index -1} {
        set previous [expr {$sign * [lindex $values $index-1]}]
        if {$previous < $half} {
            set resolution [crossing_time $times $values $index $sign $half 0.0]
            break
        }
    }
    return [dict create outcome $outcome resolution $resolution sign $sign first $first]
}

proc tau::first_index {times start} {
    set index [lsearch -sorted -real -bisect $times $start]
    if {$index < 0} {
        return 0
    }
    if {[lindex $times $index] < $start && $index < [llength $times] - 1} {
        incr index
    }
    return $index
}

# time where sign * (value - base) reaches level between index - 1 and index
proc tau::crossing_time {times values index sign level base} {
    set before [expr {$sign * ([lindex $values $index-1] - $base)}]
    set after [expr {$sign * ([lindex $values $index] - $base)}]
    set time_before [lindex $times $index-1]
    set time_after [lindex $times $index]
    if {$after == $before} {
        return $time_after
    }
    return [expr {$time_before + ($time_after - $time_before) * ($level - $before) / ($after - $before)}]
}

proc tau::two_point {time_low level_low time_high level_high} {
    foreach value [list $time_low $level_low $time_high $level_high] {
        if {![string is double -strict $value]} {
            error "tau: cannot take a growth rate from '$time_low $level_low $time_high $level_high'"
        }
    }
    if {$level_low <= 0.0 || $level_high <= $level_low || $time_high <= $time_low} {
        error [format "tau: no growth from %.6g V at %.6g s to %.6g V at %.6g s" \
                   $level_low $time_low $level_high $time_high]
    }
    return [expr {($time_high - $time_low) / log($level_high / $level_low)}]
}

proc tau::growth_error {where text} {
    return -code error -errorcode {TAU GROWTH} "tau: $where: $text"
}

# The plateau is the pair difference at the last valley of its slope before
# the resolution. Walking back from the departure, the valley ends where the
# slope has risen valley_factor times above the least seen, so that neither
# an earlier settling extremum nor a pair still resting at its old state is
# taken for the plateau. The growth is read at two levels of the departure
# from that plateau, and a level between them checks that both halves grow
# at one rate.
proc tau::growth {times values start vdd levels plateau_taus exponential_limit where} {
    variable valley_factor
    set judged [judge $times $values $start $vdd $where]
    dict with judged {}
    set half [expr {$vdd / 2.0}]
    set last -1
    for {set index [expr {[llength $values] - 1}]} {$index >= $first} {incr index -1} {
        if {$sign * [lindex $values $index] < $half} {
            set last $index
            break
        }
    }
    set begin $last
    while {$begin > $first && abs([lindex $values $begin-1]) < $half} {
        incr begin -1
    }
    if {$last <= $begin} {
        growth_error $where "the pair is resolved from the start, with no plateau"
    }

    # plateau
    set flat [expr {$last - 1}]
    set least Inf
    for {set index $flat} {$index >= $begin} {incr index -1} {
        set slope [expr {abs(([lindex $values $index+1] - [lindex $values $index])
                             / ([lindex $times $index+1] - [lindex $times $index]))}]
        if {$slope < $least} {
            set least $slope
            set flat $index
        } elseif {$slope > $valley_factor * $least} {
            break
        }
    }
    set plateau [lindex $values $flat]

    # levels
    lassign $levels low high
    if {![string is double -strict $low] || ![string is double -strict $high] || $low <= 0.0 || $high <= $low} {
        error "tau: $where: growth levels '$levels' are not two rising positive voltages"
    }
    set middle [expr {sqrt($low * $high)}]
    set crossings {}
    set index [expr {$flat + 1}]
    foreach level [list $low $middle $high] {
        set found ""
        for {} {$index < [llength $values]} {incr index} {
            set departure [expr {[lindex $values $index] - $plateau}]
            if {abs($departure) >= $level} {
                if {$sign * $departure < 0.0} {
                    growth_error $where [format "the pair departs %.4g V from its plateau away from its outcome %d" \
                                             $departure $outcome]
                }
                set found [crossing_time $times $values $index $sign $level $plateau]
                break
            }
        }
        if {$found eq ""} {
            growth_error $where [format "the pair departs less than %.4g V from its plateau" $level]
        }
        lappend crossings $found
    }
    lassign $crossings time_low time_middle time_high
    set estimate [two_point $time_low $low $time_high $high]
    set lower [two_point $time_low $low $time_middle $middle]
    set upper [two_point $time_middle $middle $time_high $high]

    # checks
    set flat_time [lindex $times $flat]
    set stay [expr {($time_low - $flat_time) / $estimate}]
    if {$stay < $plateau_taus} {
        growth_error $where [format "the pair stays on its plateau for %.3g tau, less than %g" \
                                 $stay $plateau_taus]
    }
    set spread [expr {abs($lower - $upper) / $estimate * 100.0}]
    if {$spread > $exponential_limit} {
        growth_error $where [format "the growth is not exponential, %.4g s below and %.4g s above %.4g V, %.1f %% apart" \
                                 $lower $upper $middle $spread]
    }
    return [dict create tau $estimate outcome $outcome resolution $resolution plateau $plateau \
                plateau_time $flat_time times $crossings lower $lower upper $upper]
}

proc tau::deepest {runs} {
    if {![llength $runs]} {
        error "tau: no resolved run to take the estimate from"
    }
    set best ""
    set index 0
    foreach run $runs {
        if {![dict exists $run resolution] || ![string is double -strict [dict get $run resolution]]} {
            error "tau: cannot read the resolution time of run '$run'"
        }
        if {$best eq "" || [dict get $run resolution] > [dict get [lindex $runs $best] resolution]} {
            set best $index
        }
        incr index
    }
    return $best
}

# Each later step halves the bracket and so delays the resolution by about
# ln 2 tau, and the margin covers a rough tau that is low.
proc tau::window {current resolution rough_tau steps_left margin} {
    foreach value [list $current $resolution $rough_tau $steps_left $margin] {
        if {![string is double -strict $value] || $value < 0.0} {
            error "tau: cannot set a window from '$current $resolution $rough_tau $steps_left $margin'"
        }
    }
    return [expr {max($current, $resolution + $rough_tau * ($steps_left * log(2.0) + $margin))}]
}

# bisection

proc tau::bisection_start {low high steps} {
    if {![string is double -strict $low] || ![string is double -strict $high] || $low >= $high} {
        error "tau: cannot bisect between '$low' and '$high'"
    }
    if {![string is entier -strict $steps] || $steps < 1} {
        error "tau: cannot bisect in '$steps' steps"
    }
    return [dict create low $low high $high steps $steps done 0 low_outcome "" high_outcome ""]
}

proc tau::bisection_point {state} {
    dict with state {}
    if {$low_outcome eq ""} {
        return $low
    }
    if {$high_outcome eq ""} {
        return $high
    }
    if {$done >= $steps} {
        error "tau: the bisection has taken all its $steps steps"
    }
    return [expr {($low + $high) / 2.0}]
}

proc tau::bisection_label {state} {
    dict with state {}
    if {$low_outcome eq ""} {
        return low
    }
    if {$high_outcome eq ""} {
        return high
    }
    return [format %02d [expr {$done + 1}]]
}

proc tau::bisection_record {state point outcome} {
    if {$outcome ni {0 1}} {
        error "tau: the bisection cannot take the outcome '$outcome'"
    }
    if {$point != [bisection_point $state]} {
        error "tau: the bisection expected [bisection_point $state], not $point"
    }
    if {[dict get $state low_outcome] eq ""} {
        dict set state low_outcome $outcome
    } elseif {[dict get $state high_outcome] eq ""} {
        if {$outcome == [dict get $state low_outcome]} {
            error "tau: both ends of the bracket resolve to $outcome, so it does not hold the balance"
        }
        dict set state high_outcome $outcome
    } else {
        if {$outcome == [dict get $state low_outcome]} {
            dict set state low $point
        } else {
            dict set state high $point
        }
        dict incr state done
    }
    return $state
}

proc tau::bisection_finished {state} {
    return [expr {[dict get $state high_outcome] ne "" && [dict get $state done] >= [dict get $state steps]}]
}

# checks and figures

proc tau::agreement {value reference limit where} {
    return [sizing::agreement "the held loop's tau" $value $reference $limit $where "near balance" tau]
}

proc tau::required_exponent {years clock_rate data_rate window} {
    foreach value [list $years $clock_rate $data_rate $window] {
        if {![string is double -strict $value] || $value <= 0.0} {
            error "tau: cannot take an exponent from '$years $clock_rate $data_rate $window'"
        }
    }
    return [expr {log($years * 365.25 * 86400.0 * $window * $clock_rate * $data_rate)}]
}

# t_high is the high phase less the slave's setup and t_low the low phase
# less the next master's setup, each the same allowance here.
proc tau::exponent {period allowance master slave} {
    foreach value [list $period $allowance $master $slave] {
        if {![string is double -strict $value]} {
            error "tau: cannot take an exponent from '$period $allowance $master $slave'"
        }
    }
    if {$period <= 0.0 || $allowance < 0.0 || $master <= 0.0 || $slave <= 0.0} {
        error "tau: cannot take an exponent from '$period $allowance $master $slave'"
    }
    set phase [expr {$period / 2.0 - $allowance}]
    if {$phase <= 0.0} {
        error "tau: a setup allowance of $allowance s leaves nothing of a $period s period"
    }
    return [dict create phase $phase \
                exponent [expr {$phase / $master + $phase / $slave}]]
}

# table

proc tau::table_block {title header rows} {
    set lines [list ".. table:: $title" ""]
    foreach line [sizing::simple_table $header $rows] {
        lappend lines "   $line"
    }
    lappend lines ""
    return $lines
}

proc tau::picoseconds {seconds} {
    return [format %.1f [expr {$seconds * 1e12}]]
}

proc tau::table_lines {command estimates checks exponents settings} {
    dict with settings {}
    set master_rows {}
    set slave_rows {}
    dict for {key estimate} $estimates {
        lassign $key cell corner kind
        dict with estimate {}
        set common [list $cell $netlist $corner [picoseconds $tau] \
                        [format %.2f [expr {$plateau * 1e3}]]]
        set tail [list [format %.3f [expr {$resolution * 1e9}]] [format %.3f [expr {$window * 1e9}]] $run]
        if {$kind eq "master"} {
            lappend master_rows [concat $common [list [format %.3f [expr {$balance * 1e12}]]] $tail]
        } elseif {$kind eq "slave"} {
            lappend slave_rows [concat $common [list [format %.3f [expr {$balance * 1e3}]]] $tail]
        }
    }
    set check_rows {}
    dict for {cell check} $checks {
        dict with check {}
        lappend check_rows [list $cell [picoseconds $near] [picoseconds $held] [format %+.1f $difference]]
    }
    set exponent_rows {}
    dict for {key figure} $exponents {
        lassign $key cell corner
        dict with figure {}
        lappend exponent_rows [list $cell $corner [picoseconds $master] [picoseconds $slave] \
            [format %.2f [expr {$phase * 1e9}]] [format %.1f $exponent] [format %+.1f [expr {$exponent - $required}]] \
            [format %.1f $unallowed]]
    }
    return [concat \
        [list ".. Generated by $command. Do not edit." ""] \
        [table_block "Master tau from one near-balance run" \
             {Cell Netlist Corner "tau (ps)" "Plateau (mV)" "Balance offset (ps)" \
                  "Resolution (ns)" "Window (ns)" "Run"} $master_rows] \
        [table_block "Slave tau from the held loop" \
             {Cell Netlist Corner "tau (ps)" "Plateau (mV)" "Balance split (mV)" \
                  "Resolution (ns)" "Window (ns)" "Run"} $slave_rows] \
        [table_block [format "Master tau near balance against the held master loop, %s, limit %g %%" \
                          $check_corner $check_limit] \
             {Cell "Near balance (ps)" "Held loop (ps)" "Difference (%)"} $check_rows] \
        [lrange [table_block [format "Two-stage exponent at %g MHz against %.2f nepers for 1e9 years" \
                                  $clock_mhz $required] \
             {Cell Corner "Master tau (ps)" "Slave tau (ps)" "t_high = t_low (ns)" "Exponent" \
                  "Margin (nepers)" "Exponent without allowance"} $exponent_rows] 0 end-1] \
        [list "" [format "Netlist copies in the run folders: %s." [join $inputs {, }]]]]
}

# session pool

proc chain_where {key {label ""}} {
    lassign $key cell corner kind
    set run ""
    if {$label ne ""} {
        set run "$kind $label"
    }
    return [tau::where $cell $corner $run]
}

proc deck_lines {key point stop label} {
    global chains corners cells clock_edge_ps ramp_ps
    lassign $key cell corner kind
    set chain [dict get $chains $key]
    set settings [dict get $corners $corner]
    set circuit [dict get $cells $cell]
    set vdd [dict get $settings vdd]
    set lines [list \
        "* tau estimate $cell $corner $kind $label" \
        ".lib [dict get $chain library] [dict get $settings section]" \
        ".include [dict get $chain netlist_file]" \
        ".temp [dict get $settings temperature]" \
        ".option klu reltol=1e-4" \
        "Vvdd vdd 0 $vdd" \
        "Vrn rn 0 $vdd"]
    set pair [dict get $circuit [expr {$kind eq "slave" ? "slave" : "master"}]]
    switch -- $kind {
        master {
            set edge [expr {$clock_edge_ps * 1e-12}]
            set ramp [expr {$ramp_ps * 1e-12}]
            lappend lines \
                [tau::ramp_source Vclk clk $edge $ramp $vdd] \
                [tau::ramp_source Vd d [expr {$edge - $point}] $ramp $vdd]
            set levels [tau::primed_levels [dict get $circuit low] {} $vdd]
        }
        held_master {
            lappend lines "Vclk clk 0 $vdd" "Vd d 0 0"
            set levels [dict merge [tau::primed_levels [dict get $circuit high] $pair $vdd] \
                            [tau::split_levels $pair $point $vdd]]
        }
        slave {
            lappend lines "Vclk clk 0 0" "Vd d 0 0"
            set levels [dict merge [tau::primed_levels [dict get $circuit low] $pair $vdd] \
                            [tau::split_levels $pair $point $vdd]]
        }
    }
    lassign $pair follower other
    lappend lines \
        [dict get $chain instance] \
        [tau::ic_line $levels] \
        ".save v(xcell.$follower) v(xcell.$other)" \
        ".control" \
        [format "tran 1p %s 0 %dp" [tau::seconds $stop] [dict get $settings step_ps]] \
        "let pair = v(xcell.$follower) - v(xcell.$other)" \
        "wrdata $label.txt pair" \
        "quit" \
        ".endc" \
        ".end"
    return $lines
}

proc start_run {key} {
    global chains outputs
    set chain [dict get $chains $key]
    set state [dict get $chain bisection]
    set point [tau::bisection_point $state]
    set label [tau::bisection_label $state]
    set stop [expr {[dict get $chain start] + [dict get $chain window]}]
    set folder [dict get $chain folder]
    netlist::write_lines [file join $folder $label.cir] [deck_lines $key $point $stop $label]
    set outputs($key) ""
    set previous [pwd]
    cd $folder
    set channel [open |[list ngspice -b $label.cir 2>@1] r]
    cd $previous
    fconfigure $channel -blocking 0
    fileevent $channel readable [list read_run $key $channel $point $label $stop]
    dict set chains $key channel $channel
}

proc read_run {key channel point label stop} {
    global chains outputs failure running
    append outputs($key) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    dict unset chains $key channel
    netlist::write_lines [file join [dict get $chains $key folder] $label.log] [list $outputs($key)]
    if {[catch {
        finish_run $key $point $label $stop $status
        if {[tau::bisection_finished [dict get $chains $key bisection]]} {
            finish_chain $key
            incr running -1
        } else {
            start_run $key
        }
    } message]} {
        if {$failure eq ""} {
            set failure [expr {[string match "tau: *" $message] ? $message
                               : "tau: [chain_where $key $label]: $message"}]
        }
        set running 0
    }
}

proc finish_run {key point label stop status} {
    global chains outputs corners window_doublings window_margin_taus bisection_steps
    lassign $key cell corner kind
    set where [chain_where $key $label]
    set chain [dict get $chains $key]
    set vdd [dict get $corners $corner vdd]
    set folder [dict get $chain folder]
    netlist::check_log tau $outputs($key) $status $where
    set waveform [file join $folder $label.txt]
    if {![file readable $waveform]} {
        error "tau: $where: ngspice wrote no pair waveform"
    }
    lassign [tau::read_waveform [netlist::read_text $waveform] $where] times values
    tau::check_end $times $stop $where
    set start [dict get $chain start]

    # outcome
    if {[catch {tau::judge $times $values $start $vdd $where} judged options]} {
        if {[dict get $options -errorcode] ne {TAU UNRESOLVED}
                || [dict get $chain window_tau] ne ""
                || [dict get $chain doublings] >= $window_doublings} {
            return -options $options $judged
        }
        file delete $waveform
        dict set chains $key window [expr {2.0 * [dict get $chain window]}]
        dict set chains $key doublings [expr {[dict get $chain doublings] + 1}]
        return
    }
    set resolution [expr {[dict get $judged resolution] - $start}]
    set runs [dict get $chain runs]
    lappend runs [dict create label $label point $point outcome [dict get $judged outcome] \
                      resolution $resolution window [dict get $chain window]]
    dict set chains $key runs $runs

    # window from the latest measurable growth
    if {![catch {tau::growth $times $values $start $vdd $tau::levels $tau::plateau_taus \
                     $tau::exponential_limit_percent $where} growth options]} {
        set steps_left [expr {$bisection_steps - [dict get $chain bisection done]}]
        dict set chains $key window_tau [dict get $growth tau]
        dict set chains $key window_run $label
        dict set chains $key window [tau::window [dict get $chain window] $resolution \
            [dict get $growth tau] $steps_left $window_margin_taus]
    } elseif {[dict get $options -errorcode] ne {TAU GROWTH}} {
        return -options $options $growth
    }

    # deepest run kept
    set deepest [dict get $chain deepest]
    if {$deepest eq "" || $resolution > [dict get $deepest resolution]} {
        if {$deepest ne ""} {
            file delete [file join $folder [dict get $deepest label].txt]
        }
        dict set chains $key deepest [dict create label $label point $point resolution $resolution \
            window [dict get $chain window] times $times values $values]
    } else {
        file delete $waveform
    }
    dict set chains $key bisection [tau::bisection_record [dict get $chain bisection] $point \
                                        [dict get $judged outcome]]
}

proc finish_chain {key} {
    global chains corners estimates cells
    lassign $key cell corner kind
    set chain [dict get $chains $key]
    set deepest [dict get $chain deepest]
    set label [dict get $deepest label]
    set where [chain_where $key $label]
    if {[dict get $chain window_tau] eq ""} {
        error "tau: [chain_where $key]: no run of the bisection shows a measurable growth"
    }
    set growth [tau::growth [dict get $deepest times] [dict get $deepest values] [dict get $chain start] \
                    [dict get $corners $corner vdd] $tau::levels $tau::plateau_taus \
                    $tau::exponential_limit_percent $where]
    dict set estimates $key [dict create \
        netlist [dict get $cells $cell netlist] \
        tau [dict get $growth tau] \
        plateau [dict get $growth plateau] \
        balance [dict get $deepest point] \
        resolution [dict get $deepest resolution] \
        window [dict get $deepest window] \
        run "$kind $label" \
        window_tau [dict get $chain window_tau] \
        window_run [dict get $chain window_run] \
        lower [dict get $growth lower] \
        upper [dict get $growth upper] \
        steps [dict get $chain bisection done] \
        runs [llength [dict get $chain runs]]]
}

proc run_chains {order} {
    global running workers failure chains
    set running 0
    set waiting $order
    while {([llength $waiting] || $running) && $failure eq ""} {
        while {$running < $workers && [llength $waiting] && $failure eq ""} {
            set waiting [lassign $waiting key]
            incr running
            if {[catch {start_run $key} message]} {
                set failure "tau: [chain_where $key]: $message"
            }
        }
        if {$failure eq ""} {
            vwait running
        }
    }
    if {$failure ne ""} {
        dict for {key chain} $chains {
            if {[dict exists $chain channel]} {
                set channel [dict get $chain channel]
                catch {exec kill {*}[pid $channel]}
                catch {close $channel}
            }
        }
        error $failure
    }
}

# files

proc csv_lines {estimates} {
    set lines [list "cell,netlist,corner,kind,tau_ps,lower_half_ps,upper_half_ps,plateau_mv,balance_offset_s,balance_split_v,resolution_ns,window_ns,run,window_tau_ps,window_run,bisection_steps,runs"]
    dict for {key estimate} $estimates {
        lassign $key cell corner kind
        dict with estimate {}
        set offset ""
        set split ""
        if {$kind eq "master"} {
            set offset [format %.17g $balance]
        } else {
            set split [format %.17g $balance]
        }
        lappend lines [format "%s,%s,%s,%s,%.4f,%.4f,%.4f,%.4f,%s,%s,%.6f,%.6f,%s,%.4f,%s,%d,%d" \
            $cell $netlist $corner $kind [expr {$tau * 1e12}] [expr {$lower * 1e12}] [expr {$upper * 1e12}] \
            [expr {$plateau * 1e3}] $offset $split [expr {$resolution * 1e9}] [expr {$window * 1e9}] \
            $run [expr {$window_tau * 1e12}] $window_run $steps $runs]
    }
    return $lines
}

proc run_lines {} {
    global chains
    set lines [list "cell,corner,kind,run,point,outcome,resolution_ns,window_ns"]
    dict for {key chain} $chains {
        lassign $key cell corner kind
        foreach run [dict get $chain runs] {
            dict with run {}
            lappend lines [format "%s,%s,%s,%s,%.17g,%d,%.6f,%.6f" $cell $corner $kind $label $point \
                               $outcome [expr {$resolution * 1e9}] [expr {$window * 1e9}]]
        }
    }
    return $lines
}

proc main {arguments} {
    global root corners cells kit_cell chains estimates failure clock_edge_ps ramp_ps offset_bracket_ps \
        bisection_steps first_window_ps check_corner check_limit_percent \
        clock_period_ps setup_allowance_ps mtbf_years data_rate_hz metastability_window_ps

    if {[llength $arguments] != 1} {
        error "usage: tclsh benches/tau_estimate.tcl OUTDIR"
    }
    set folder [file normalize [lindex $arguments 0]]
    if {![info exists ::env(PDK_ROOT)]} {
        error "tau: PDK_ROOT is not set"
    }
    set libraries [dict create]
    dict for {corner settings} $corners {
        if {[catch {sizing::model_library $::env(PDK_ROOT) sky130A [dict get $settings section]} library]} {
            error [regsub {^sizing: } $library "tau: "]
        }
        dict set libraries $corner $library
    }
    foreach name {runs extracted tau_estimate.csv runs.csv tau_estimate_table.rst} {
        file delete -force [file join $folder $name]
    }
    file mkdir $folder

    # netlists
    set extracted [file join $folder extracted]
    set previous [pwd]
    cd $root
    set status [catch {exec signoff extract signoff/sitesync.toml $kit_cell --to $extracted 2>@1} message]
    cd $previous
    if {$status} {
        error "tau: cell $kit_cell: signoff extract failed: $message"
    }
    set netlists [dict create]
    set inputs {}
    package require sha256
    dict for {cell circuit} $cells {
        if {[dict get $circuit netlist] eq "schematic"} {
            set path [file join $root cells $cell.cdl]
            set lines [tau::spice_from_cdl $path]
        } else {
            set path [file join $extracted $cell.spice]
            if {![file readable $path]} {
                error "tau: cell $cell: signoff extract wrote no $path"
            }
            set lines [split [netlist::read_text $path] \n]
        }
        dict set netlists $cell $lines
        lappend inputs [format "%s.spice (%s, SHA-256 %s)" $cell [dict get $circuit netlist] \
                            [string range [::sha2::sha256 -hex [join $lines \n]\n] 0 11]]
    }

    # chains
    set chains [dict create]
    set order {}
    foreach corner [lreverse [dict keys $corners]] {
        set vdd [dict get $corners $corner vdd]
        dict for {cell circuit} $cells {
            set kinds {master slave}
            if {$corner eq $check_corner} {
                lappend kinds held_master
            }
            foreach kind $kinds {
                set key [list $cell $corner $kind]
                set chain_folder [file join $folder runs ${cell}_${corner}_$kind]
                file mkdir $chain_folder
                netlist::write_lines [file join $chain_folder $cell.spice] [dict get $netlists $cell]
                netlist::spiceinit $chain_folder
                if {$kind eq "master"} {
                    lassign $offset_bracket_ps low high
                    set bisection [tau::bisection_start [expr {$low * 1e-12}] [expr {$high * 1e-12}] \
                                       $bisection_steps]
                    set start [expr {$clock_edge_ps * 1e-12}]
                } else {
                    set bisection [tau::bisection_start [expr {-$vdd}] $vdd $bisection_steps]
                    set start 0.0
                }
                dict set chains $key [dict create folder $chain_folder \
                    library [dict get $libraries $corner] netlist_file $cell.spice \
                    instance [netlist::instance_line tau $cell [netlist::ports tau [dict get $netlists $cell] $cell] \
                                  [dict get $circuit nets]] \
                    bisection $bisection start $start window [expr {$first_window_ps * 1e-12}] \
                    doublings 0 window_tau "" window_run "" runs {} deepest ""]
                lappend order $key
            }
        }
    }

    # runs
    set estimates [dict create]
    set failure ""
    run_chains $order

    # held check
    set checks [dict create]
    dict for {cell circuit} $cells {
        set near [dict get $estimates [list $cell $check_corner master] tau]
        set held [dict get $estimates [list $cell $check_corner held_master] tau]
        set difference [tau::agreement $held $near $check_limit_percent \
                            "[tau::where $cell $check_corner], held master loop"]
        dict set checks $cell [dict create near $near held $held difference $difference]
    }

    # exponent
    set required [tau::required_exponent $mtbf_years [expr {1e12 / $clock_period_ps}] $data_rate_hz \
                      [expr {$metastability_window_ps * 1e-12}]]
    set exponents [dict create]
    dict for {cell circuit} $cells {
        foreach corner [dict keys $corners] {
            set master [dict get $estimates [list $cell $corner master] tau]
            set slave [dict get $estimates [list $cell $corner slave] tau]
            set figure [tau::exponent [expr {$clock_period_ps * 1e-12}] [expr {$setup_allowance_ps * 1e-12}] \
                            $master $slave]
            set unallowed [dict get [tau::exponent [expr {$clock_period_ps * 1e-12}] 0.0 $master $slave] exponent]
            dict set exponents [list $cell $corner] [dict merge $figure \
                [dict create master $master slave $slave required $required unallowed $unallowed]]
        }
    }

    # files
    set ordered [dict create]
    foreach kind {master slave held_master} {
        foreach cell [dict keys $cells] {
            foreach corner [dict keys $corners] {
                set key [list $cell $corner $kind]
                if {[dict exists $estimates $key]} {
                    dict set ordered $key [dict get $estimates $key]
                }
            }
        }
    }
    netlist::write_lines [file join $folder tau_estimate.csv] [csv_lines $ordered]
    netlist::write_lines [file join $folder runs.csv] [run_lines]
    set settings [dict create check_corner $check_corner check_limit $check_limit_percent \
                      clock_mhz [expr {1e6 / $clock_period_ps}] required $required inputs $inputs]
    set table [tau::table_lines "tclsh benches/tau_estimate.tcl build/tau_estimate" $ordered $checks \
                   $exponents $settings]
    netlist::write_lines [file join $folder tau_estimate_table.rst] $table

    dict for {key estimate} $ordered {
        puts [format "%-26s %-13s %-12s tau %10.3f ps  from run %s" {*}$key \
                  [expr {[dict get $estimate tau] * 1e12}] [dict get $estimate run]]
    }
    dict for {cell check} $checks {
        puts [format "%-26s %-13s held master loop %.3f ps, near balance %.3f ps, %+.2f %%" $cell $check_corner \
                  [expr {[dict get $check held] * 1e12}] [expr {[dict get $check near] * 1e12}] \
                  [dict get $check difference]]
    }
    dict for {key figure} $exponents {
        puts [format "%-26s %-13s exponent %.2f against %.2f nepers" {*}$key [dict get $figure exponent] $required]
    }
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
