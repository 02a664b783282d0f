namespace eval tau {
    variable levels {0.010 0.100}
    variable plateau_taus 3.0
    variable valley_factor 2.0
    variable exponential_limit_percent 15.0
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
    if {[dict exists $state balance]} {
        return 1
    }
    return [expr {[dict get $state high_outcome] ne "" && [dict get $state done] >= [dict get $state steps]}]
}

# An unresolved run is never taken for a capture: it ends the bisection at
# its own point, which is then the balance.
proc tau::bisection_stop {state point} {
    if {[dict get $state high_outcome] eq ""} {
        error "tau: an end of the bracket is unresolved, so the bracket is too narrow for the window"
    }
    if {$point != [bisection_point $state]} {
        error "tau: the bisection expected [bisection_point $state], not $point"
    }
    dict set state balance $point
    return $state
}

proc tau::bisection_balance {state} {
    if {![bisection_finished $state]} {
        error "tau: the bisection has not finished"
    }
    if {[dict exists $state balance]} {
        return [dict get $state balance]
    }
    return [expr {([dict get $state low] + [dict get $state high]) / 2.0}]
}

# steps that bring a bracket below a resolution
proc tau::bisection_steps {width resolution} {
    if {![string is double -strict $width] || ![string is double -strict $resolution]
            || $width <= 0.0 || $resolution <= 0.0} {
        error "tau: cannot bisect a bracket of '$width' to '$resolution'"
    }
    return [expr {max(1, int(floor(log($width / $resolution) / log(2.0))) + 1)}]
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
