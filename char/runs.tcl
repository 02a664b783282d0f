# decks

proc char::net {port} {
    switch -- $port {
        VPWR - VPB { return vpwr }
        VGND - VNB { return 0 }
        default { return [string tolower $port] }
    }
}

# Every input has a PWL source that each run rewrites with alter, and every
# output a load capacitor that each run sets. The models are the corner's
# section of the kit's library, or the header of a signoff bench.
proc char::deck_lines {name corner models netlist ports} {
    set settings [corner $corner]
    set lines [list "* char $name $corner" {*}$models \
                   ".include $netlist" \
                   ".option klu reltol=1e-4" \
                   "Vvpwr vpwr 0 [dict get $settings vdd]"]
    foreach pin [inputs $name] {
        lappend lines "V[string tolower $pin] [net $pin] 0 pwl(0 0 1 0)"
    }
    set nets [dict create]
    foreach port $ports {
        dict set nets $port [net $port]
    }
    lappend lines [netlist::instance_line char $name $ports $nets Xdut]
    foreach pin [outputs $name] {
        lappend lines "Cload_[string tolower $pin] [net $pin] 0 1f"
    }
    lappend lines ".end"
    return $lines
}

# A job names the deck it runs on: the characterisation deck, the edge deck
# of the metastability bench, or one latch's holding deck.
proc char::deck_name {job} {
    set kind [expr {[dict exists $job deck] ? [dict get $job deck] : "char"}]
    if {$kind eq "hold"} {
        append kind _[dict get $job latch]
    }
    return $kind
}

# waveforms

proc char::seconds {nanoseconds} {
    return [format %.15g [expr {$nanoseconds * 1e-9}]]
}

# A waveform is its first level and a list of ramps, each a start time, a
# ramp time (both ns) and the level it ends at.
proc char::pwl {first ramps} {
    set points [list 0 $first]
    set level $first
    set last 0.0
    foreach ramp $ramps {
        lassign $ramp start length target
        if {$length <= 0.0 || $start < $last - 1e-9 || $start <= 0.0} {
            error "char: ramps overlap or run backwards at $start ns"
        }
        if {$start > $last + 1e-9} {
            lappend points [seconds $start] $level
        }
        lappend points [seconds [expr {$start + $length}]] $target
        set last [expr {$start + $length}]
        set level $target
    }
    return $points
}

proc char::alter_source {pin first ramps} {
    return "alter @v[string tolower $pin]\[pwl\] = \[ [pwl $first $ramps] \]"
}

proc char::alter_load {pin load} {
    return "alter cload_[string tolower $pin] = [format %.15g [expr {$load * 1e-12}]]"
}

# The transient runs a little past the stop, where the levels are read.
proc char::timing_options {stop {step_ps ""}} {
    variable max_step_ps
    variable timing_options
    if {$step_ps eq ""} {
        set step_ps $max_step_ps
    }
    return [list "destroy all" "option $timing_options" \
                 "tran 1p [seconds [expr {$stop + 0.01}]] 0 ${step_ps}p"]
}

# A measurement that prints its own line and then the value again under
# print, where the strict reader takes it.
proc char::measure {name text} {
    return [list "meas tran $name $text" "print $name"]
}

proc char::opposite {direction} {
    return [expr {$direction eq "rise" ? "fall" : "rise"}]
}

# Crossings are counted from the start of the edge's own slot, so that a
# dip of an inner node at an earlier clock edge is never taken for the
# transition.
proc char::delay_text {from from_direction to to_direction vdd start} {
    set half [format %.6g [expr {$vdd / 2.0}]]
    set delay "td=[seconds $start]"
    return "trig v($from) val=$half $delay $from_direction=1 targ v($to) val=$half $delay $to_direction=1"
}

proc char::slew_text {node direction vdd start} {
    lassign [list [format %.6g [expr {0.2 * $vdd}]] [format %.6g [expr {0.8 * $vdd}]]] low high
    if {$direction eq "fall"} {
        lassign [list $low $high] high low
    }
    set delay "td=[seconds $start]"
    return "trig v($node) val=$low $delay $direction=1 targ v($node) val=$high $delay $direction=1"
}

proc char::window_text {quantity from to} {
    return "integ $quantity from=[seconds $from] to=[seconds $to]"
}

proc char::level_text {node at} {
    return "find v($node) at=[seconds $at]"
}

proc char::read_values {lines names where} {
    set values [session::printed $lines]
    set result [dict create]
    foreach name $names {
        dict set result $name [session::value $lines $values $name $where]
    }
    return $result
}

proc char::check_level {value expected vdd what where} {
    variable settled_fraction
    set target [expr {$expected ? $vdd : 0.0}]
    if {abs($value - $target) > $settled_fraction * $vdd} {
        error [format "char: %s: %s is at %.4g V, not settled at %s" $where $what $value \
                   [expr {$expected ? "VDD" : "0"}]]
    }
}

# combinational cells

# One run gives both output edges: the input rises at t1 and falls at t2,
# and each window lasts until the output has settled.
proc char::combinational_run {name corner slew load} {
    set cell [cell $name]
    set vdd [dict get [corner $corner] vdd]
    set input [dict get $cell input]
    set output [dict get $cell output]
    set in [net $input]
    set out [net $output]
    set ramp [ramp $slew]
    set window [expr {$ramp + [settle $corner $load]}]
    set first 0.1
    set second [expr {$first + $window}]
    set stop [expr {$second + $window}]
    set inverting [expr {[dict get $cell sense] eq "negative_unate"}]
    set commands [list [alter_source $input 0 [list [list $first $ramp $vdd] [list $second $ramp 0]]] \
                       [alter_load $output $load]]
    lappend commands {*}[timing_options $stop]
    foreach edge {rise fall} from [list $first $second] to [list $second $stop] {
        set output_edge [expr {$inverting ? [opposite $edge] : $edge}]
        lappend commands \
            {*}[measure delay_$edge [delay_text $in $edge $out $output_edge $vdd $from]] \
            {*}[measure slew_$edge [slew_text $out $output_edge $vdd $from]] \
            {*}[measure supply_$edge [window_text i(vvpwr) $from $to]] \
            {*}[measure input_$edge [window_text i(v$in) $from $to]] \
            {*}[measure level_$edge [level_text $out $to]]
    }
    return [dict create commands $commands stop $stop window $window inverting $inverting]
}

proc char::read_combinational {lines run name corner slew load} {
    set vdd [dict get [corner $corner] vdd]
    set cell [cell $name]
    set result [dict create]
    foreach edge {rise fall} {
        set output_edge [expr {[dict get $run inverting] ? [opposite $edge] : $edge}]
        set where [format "cell %s, corner %s, arc %s to %s %s, slew %g ns, load %g pF" $name $corner \
                       [dict get $cell input] [dict get $cell output] \
                       [expr {$output_edge eq "rise" ? "rising" : "falling"}] $slew $load]
        set values [read_values $lines [list delay_$edge slew_$edge supply_$edge input_$edge level_$edge] $where]
        check_level [dict get $values level_$edge] [expr {$output_edge eq "rise"}] $vdd "the output" $where
        dict set result $output_edge [dict create \
            delay [dict get $values delay_$edge] slew [dict get $values slew_$edge] \
            supply [dict get $values supply_$edge] input [dict get $values input_$edge] \
            window [dict get $run window] input_edge $edge]
    }
    return $result
}

# synchroniser sequence

# Slot k starts at 0.1 + k h. RN is released, D = 1 reaches Q at the second
# rising edge (slot 3), a rising edge with nothing to change (slot 5), D
# falls and reaches Q (slot 10), D rises and reaches Q again (slot 15), RN
# clears Q with CLK low (slot 17), and RN rises and falls with Q low (slots
# 18 and 19). RN is then released, two edges load Q again, and RN clears it
# with CLK high (slot 24). A cell without reset is cleared instead by two
# rising edges with D low, which move every slot after them four places on,
# and has no slots 17 to 24.
proc char::sequence_slots {{reset 1}} {
    if {$reset} {
        return {
            rn {0 {0 1} {17 0} {18 1} {19 0} {20 1} {24 0}}
            clk {0 {1 1} {2 0} {3 1} {4 0} {5 1} {6 0} {8 1} {9 0} {10 1} {11 0} {13 1} {14 0} {15 1} {16 0}
                 {21 1} {22 0} {23 1}}
            d {1 {7 0} {12 1}}
            last 25
            shift 0
        }
    }
    return {
        clk {0 {0 1} {1 0} {2 1} {3 0} {5 1} {6 0} {7 1} {8 0} {9 1} {10 0} {12 1} {13 0} {14 1} {15 0}
             {17 1} {18 0} {19 1} {20 0}}
        d {0 {4 1} {11 0} {16 1}}
        last 21
        shift 4
    }
}

# a pin's first level and its ramps from a slot description
proc char::slot_ramps {description slot_length ramp vdd} {
    set ramps {}
    foreach slot [lrange $description 1 end] {
        lassign $slot index level
        lappend ramps [list [expr {0.1 + $index * $slot_length}] $ramp [expr {$level * $vdd}]]
    }
    return $ramps
}

proc char::sequence_run {name corner slew load} {
    set cell [cell $name]
    set vdd [dict get [corner $corner] vdd]
    set ramp [ramp $slew]
    set slot [expr {$ramp + [settle $corner $load]}]
    set reset [has_reset $name]
    set slots [sequence_slots $reset]
    set shift [dict get $slots shift]
    set stop [expr {0.1 + [dict get $slots last] * $slot}]
    set output [dict get $cell output]
    set q [net $output]
    set first [dict get $cell first]
    set commands [list [alter_load $output $load]]
    foreach key {rn clk d} pin [list [dict get $cell reset] [dict get $cell clock] [dict get $cell data]] {
        if {![dict exists $slots $key]} {
            continue
        }
        set description [dict get $slots $key]
        lappend commands [alter_source $pin [expr {[lindex $description 0] * $vdd}] \
                              [slot_ramps $description $slot $ramp $vdd]]
    }
    lappend commands {*}[timing_options $stop]
    set clk [net [dict get $cell clock]]
    set measurements [list clock_rise $clk $q rise 3 clock_fall $clk $q fall 10]
    if {$reset} {
        set rn [net [dict get $cell reset]]
        lappend measurements clear_low $rn $q fall 17 clear_high $rn $q fall 24
    }
    foreach {measurement from to direction index} $measurements {
        set start [expr {0.1 + ($index + $shift) * $slot}]
        set from_direction [expr {[string match clear_* $measurement] ? "fall" : "rise"}]
        lappend commands \
            {*}[measure $measurement [delay_text $from $from_direction $to $direction $vdd $start]] \
            {*}[measure ${measurement}_slew [slew_text $to $direction $vdd $start]]
    }
    set windows {
        clock_rise_supply {i(vvpwr) 3}
        clock_fall_supply {i(vvpwr) 10}
        clock_pin_rise {i(vvpwr) 5} clock_pin_fall {i(vvpwr) 6}
        data_pin_fall {i(vvpwr) 7} data_pin_rise {i(vvpwr) 12}
        clock_charge_rise {CLK 5} clock_charge_fall {CLK 6}
        data_charge_fall {D 7} data_charge_rise {D 12}
    }
    set levels {
        q_before_second {3 0} first_before_second {3 1} q_after_second {5 1}
        q_after_fifth {12 0} first_after_fourth {10 0}
    }
    if {$reset} {
        lappend windows clear_low_supply {i(vvpwr) 17} reset_pin_rise {i(vvpwr) 18} \
            reset_pin_fall {i(vvpwr) 19} reset_charge_rise {RN 18} reset_charge_fall {RN 19} \
            clear_high_supply {i(vvpwr) 24}
        lappend levels q_before_clear {17 1} q_after_clear {18 0} first_after_clear {18 0} q_after_pulse {20 0} \
            q_before_clear_high {24 1} q_after_clear_high {25 0} first_after_clear_high {25 0}
    } else {
        lappend levels q_end {17 1}
    }
    dict for {measurement window} $windows {
        lassign $window quantity index
        if {![string match i(* $quantity]} {
            set quantity i(v[net $quantity])
        }
        set from [expr {0.1 + ($index + $shift) * $slot}]
        lappend commands {*}[measure $measurement [window_text $quantity $from [expr {$from + $slot}]]]
    }
    dict for {measurement level} $levels {
        lassign $level index expected
        set node [expr {[string match first_* $measurement] ? "xdut.$first" : $q}]
        lappend commands {*}[measure $measurement [level_text $node [expr {0.1 + ($index + $shift) * $slot}]]]
    }
    set measured [lmap {measurement from to direction index} $measurements {
        list $measurement ${measurement}_slew}]
    return [dict create commands $commands stop $stop slot $slot levels $levels windows [dict keys $windows] \
                measured [concat {*}$measured]]
}

proc char::read_sequence {lines run name corner slew load} {
    set vdd [dict get [corner $corner] vdd]
    set where [format "cell %s, corner %s, sequence, slew %g ns, load %g pF" $name $corner $slew $load]
    set names [list {*}[dict get $run measured] {*}[dict get $run windows] {*}[dict keys [dict get $run levels]]]
    set values [read_values $lines $names $where]
    dict for {measurement level} [dict get $run levels] {
        check_level [dict get $values $measurement] [lindex $level 1] $vdd $measurement $where
    }
    dict set values slot [dict get $run slot]
    return $values
}

# constraints

# Slots of length h: RN released at 0.1 ns, a priming edge, CLK falling,
# and the measured rising edge, whose 50 % point is Tc. The constrained edge
# has its 50 % point at Tc - tau for setup and recovery and Tc + tau for hold
# and removal, so a larger tau always leaves more margin.
proc char::constraint_slot {corner data_slew clock_slew} {
    variable capacitance_load
    return [expr {[ramp $data_slew] + [ramp $clock_slew] + [settle $corner $capacitance_load]}]
}

# With follow, a second rising edge carries the first stage's value to Q,
# which is read at the end.
proc char::constraint_run {name corner kind data_slew clock_slew tau {follow 0}} {
    variable capacitance_load
    variable search_step_ps
    set cell [cell $name]
    set vdd [dict get [corner $corner] vdd]
    set data_ramp [ramp $data_slew]
    set clock_ramp [ramp $clock_slew]
    set slot [constraint_slot $corner $data_slew $clock_slew]
    set starts {}
    foreach index {0 1 2 3 4} {
        lappend starts [expr {0.1 + $index * $slot}]
    }
    lassign $starts release prime fall measured stop
    set edge [expr {$measured + $clock_ramp / 2.0}]
    set before [expr {$edge - $tau - $data_ramp / 2.0}]
    set after [expr {$edge + $tau - $data_ramp / 2.0}]
    set reset [list [list $release $clock_ramp $vdd]]
    switch -- $kind {
        setup_rise { set data [list 0 [list [list $before $data_ramp $vdd]]] ; set expected rise }
        setup_fall { set data [list $vdd [list [list $before $data_ramp 0]]] ; set expected fall }
        hold_rise {
            set data [list $vdd [list [list $fall $clock_ramp 0] [list $after $data_ramp $vdd]]]
            set expected fall
        }
        hold_fall {
            set data [list 0 [list [list $fall $clock_ramp $vdd] [list $after $data_ramp 0]]]
            set expected rise
        }
        recovery {
            set data [list $vdd {}]
            set reset [list [list $before $data_ramp $vdd]]
            set expected rise
        }
        removal {
            set data [list $vdd {}]
            set reset [list [list $after $data_ramp $vdd]]
            set expected none
        }
        default { error "char: no constraint kind $kind" }
    }
    set clock [list [list $prime $clock_ramp $vdd] [list $fall $clock_ramp 0] [list $measured $clock_ramp $vdd]]
    set end $stop
    if {$follow} {
        lappend clock [list $stop $clock_ramp 0] [list [expr {$stop + $slot}] $clock_ramp $vdd]
        set end [expr {$stop + 2.0 * $slot}]
    }
    set commands [list [alter_load [dict get $cell output] $capacitance_load]]
    if {[has_reset $name]} {
        lappend commands [alter_source [dict get $cell reset] 0 $reset]
    } elseif {$kind in {recovery removal}} {
        error "char: cell $name has no reset for $kind"
    }
    lappend commands [alter_source [dict get $cell data] {*}$data] \
        [alter_source [dict get $cell clock] 0 $clock]
    lappend commands {*}[timing_options $end $search_step_ps]
    set first xdut.[dict get $cell first]
    set clk [net [dict get $cell clock]]
    if {$expected ne "none"} {
        lappend commands {*}[measure clock_to_first [delay_text $clk rise $first $expected $vdd $measured]]
    }
    lappend commands {*}[measure first_end [level_text $first $stop]]
    if {$follow} {
        lappend commands {*}[measure output_end [level_text [net [dict get $cell output]] $end]]
    }
    return [dict create commands $commands expected $expected stop $stop slot $slot]
}

# clock insertion

# The delay from CLK to the internal clkp at 50 % on a rising edge that
# follows a whole clock cycle, with D and any reset held still.
proc char::insertion_run {name corner slew} {
    variable capacitance_load
    variable search_step_ps
    set cell [cell $name]
    set vdd [dict get [corner $corner] vdd]
    set ramp [ramp $slew]
    set slot [expr {$ramp + [settle $corner $capacitance_load]}]
    lassign [list [expr {0.1 + $ramp}] [expr {0.1 + $ramp + $slot}] [expr {0.1 + $ramp + 2.0 * $slot}]] \
        first fall measured
    set stop [expr {$measured + $slot}]
    set commands [list [alter_load [dict get $cell output] $capacitance_load]]
    if {[has_reset $name]} {
        lappend commands [alter_source [dict get $cell reset] $vdd [list [list 0.05 $ramp $vdd]]]
    }
    lappend commands [alter_source [dict get $cell data] 0 [list [list 0.05 $ramp 0]]] \
        [alter_source [dict get $cell clock] 0 [list [list $first $ramp $vdd] [list $fall $ramp 0] \
                                                   [list $measured $ramp $vdd]]]
    lappend commands {*}[timing_options $stop $search_step_ps] \
        {*}[measure insertion [delay_text [net [dict get $cell clock]] rise xdut.clkp rise $vdd $measured]]
    return [dict create commands $commands]
}

proc char::read_insertion {lines where} {
    set delay [dict get [read_values $lines insertion $where] insertion]
    if {$delay <= 0.0} {
        error "char: $where: clkp rises [expr {-$delay}] ns before CLK"
    }
    return $delay
}

# A cell's first stage is characterised once per variant, on a netlist
# whose later stages are only their input load. A cell whose clock reaches
# clkp later than the variant's by delta lets D arrive delta later: setup
# and recovery fall by delta, hold and removal grow by it. Every limit then
# grows by the margin, since the cut stage's limits lay up to 1.2 ps on the
# optimistic side of the whole cell's, and at its limit the cell must
# capture within a push-out that 0.25 ps already moves.
proc char::shift {kind limit delta} {
    variable shared_margin_ns
    switch -- $kind {
        setup_rise - setup_fall - recovery { return [expr {$limit - $delta + $shared_margin_ns}] }
        hold_rise - hold_fall - removal { return [expr {$limit + $delta + $shared_margin_ns}] }
    }
    error "char: no constraint kind $kind to shift"
}

# A run passes when the first stage's output makes its transition within
# the push-out limit and ends at the right rail, or for removal when it
# ends at 0. While the reset holds the cell, the first stage's output still
# rises by about a quarter of VDD at a rising clock edge as the master is
# overwritten, so a peak is no measure of removal.
proc char::judge_constraint {lines run reference vdd where} {
    variable push_out
    variable judged_fraction
    set values [session::printed $lines]
    set end [session::value $lines $values first_end $where]
    set expected [dict get $run expected]
    if {$expected eq "none"} {
        return [expr {$end <= $judged_fraction * $vdd}]
    }
    set delay [session::outcome $lines $values clock_to_first $where]
    if {$delay eq "failed"} {
        return 0
    }
    set target [expr {$expected eq "rise" ? $vdd : 0.0}]
    if {abs($end - $target) > $judged_fraction * $vdd} {
        return 0
    }
    if {$reference eq ""} {
        return $delay
    }
    return [expr {$delay <= (1.0 + $push_out) * $reference}]
}

# A limit moves with its slews by a share of the change in their ramps, so
# the first step from a neighbour's limit grows with that change.
proc char::first_step {from to} {
    variable first_step_ns
    lassign $from data_from clock_from
    lassign $to data_to clock_to
    return [expr {$first_step_ns + 0.25 * (abs([ramp $data_to] - [ramp $data_from])
                                          + abs([ramp $clock_to] - [ramp $clock_from]))}]
}

# Larger values pass. From a start the search steps away, doubling, until
# the outcome changes, then halves the bracket down to the resolution and
# returns its passing end. With floor_passes, a pass at the lower bound
# is the result, as for a pulse that the ramps cannot make narrower.
proc char::search {probe start step resolution low high expansions where {floor_passes 0}} {
    set start [expr {min(max($start, $low), $high)}]
    set passing ""
    set failing ""
    if {[{*}$probe $start]} {
        set passing $start
    } else {
        set failing $start
    }
    set count 0
    while {$passing eq "" || $failing eq ""} {
        if {[incr count] > $expansions} {
            error "char: $where: no pass and fail found within $expansions steps from $start ns"
        }
        if {$passing eq ""} {
            if {$failing >= $high} {
                error "char: $where: fails up to the bound of $high ns"
            }
            set next [expr {min($failing + $step, $high)}]
            if {[{*}$probe $next]} {
                set passing $next
            } else {
                set failing $next
            }
        } else {
            if {$passing <= $low} {
                if {$floor_passes} {
                    return $low
                }
                error "char: $where: passes down to the bound of $low ns"
            }
            set next [expr {max($passing - $step, $low)}]
            if {[{*}$probe $next]} {
                set passing $next
            } else {
                set failing $next
            }
        }
        set step [expr {$step * 2.0}]
    }
    while {$passing - $failing > $resolution} {
        set middle [expr {($passing + $failing) / 2.0}]
        if {[{*}$probe $middle]} {
            set passing $middle
        } else {
            set failing $middle
        }
    }
    return $passing
}

# pulse widths

# The pulse has its 50 % points at Tp and Tp + w, and cannot be narrower
# than its own ramp. A clock pulse must move both stages: the first edge
# loads a one into the first stage and D then falls, so that the pulse
# passes a zero into the first stage and the one into the second. A reset
# pulse must clear both stages after two edges have loaded ones.
proc char::width_run {name corner kind slew width} {
    variable capacitance_load
    variable search_step_ps
    set cell [cell $name]
    set vdd [dict get [corner $corner] vdd]
    set ramp [ramp $slew]
    set slot [expr {$ramp + [settle $corner $capacitance_load]}]

    # A cell without reset is cleared first by two rising edges with D low,
    # since a Q that starts high from the operating point would pass a
    # pulse that moved nothing.
    set priming {}
    set lead 0
    if {![has_reset $name]} {
        set lead 4
        foreach index {0 1 2 3} level {1 0 1 0} {
            lappend priming [list [expr {0.1 + $index * $slot}] $ramp [expr {$level * $vdd}]]
        }
    }
    set starts {}
    foreach index {0 1 2 3 4 5} {
        lappend starts [expr {0.1 + ($index + $lead) * $slot}]
    }
    lassign $starts release first_edge first_fall second_edge second_fall pulse
    if {$kind eq "clock_high"} {
        set pulse $second_edge
    } elseif {$kind eq "clock_low"} {
        set pulse $first_fall
    }
    set pulse_end [expr {$pulse + $width}]
    set stop [expr {$pulse_end + $ramp + $slot}]
    set reset [list [list $release $ramp $vdd]]
    set data [list $vdd {}]
    set one [list $vdd {}]
    if {$lead} {
        set one [list 0 [list [list $release $ramp $vdd]]]
    }
    switch -- $kind {
        clock_high {
            set clock [list 0 [concat $priming [list [list $first_edge $ramp $vdd] [list $first_fall $ramp 0] \
                                   [list $pulse $ramp $vdd] [list $pulse_end $ramp 0]]]]
            set data [list [lindex $one 0] [concat [lindex $one 1] \
                                                [list [list [expr {$first_edge + $slot / 2.0}] $ramp 0]]]]
        }
        clock_low {
            set clock [list 0 [concat $priming [list [list $first_edge $ramp $vdd] [list $pulse $ramp 0] \
                                   [list $pulse_end $ramp $vdd]]]]
            set data [list [lindex $one 0] [concat [lindex $one 1] \
                                                [list [list [expr {$first_edge + $slot / 2.0}] $ramp 0]]]]
        }
        reset_low {
            set clock [list 0 [list [list $first_edge $ramp $vdd] [list $first_fall $ramp 0] \
                                   [list $second_edge $ramp $vdd] [list $second_fall $ramp 0]]]
            lappend reset [list $pulse $ramp 0] [list $pulse_end $ramp $vdd]
        }
        default { error "char: no pulse kind $kind" }
    }
    set checks [expr {$kind eq "reset_low" ? {first 0 output 0} : {first 0 output 1}}]
    set commands [list [alter_load [dict get $cell output] $capacitance_load]]
    if {[has_reset $name]} {
        lappend commands [alter_source [dict get $cell reset] 0 $reset]
    } elseif {$kind eq "reset_low"} {
        error "char: cell $name has no reset for $kind"
    }
    lappend commands [alter_source [dict get $cell data] {*}$data] \
        [alter_source [dict get $cell clock] {*}$clock]
    lappend commands {*}[timing_options $stop $search_step_ps]
    set nodes [dict create first xdut.[dict get $cell first] output [net [dict get $cell output]]]
    dict for {which expected} $checks {
        lappend commands {*}[measure ${which}_end [level_text [dict get $nodes $which] $stop]]
    }
    return [dict create commands $commands checks $checks]
}

proc char::judge_width {lines run vdd where} {
    variable judged_fraction
    set values [session::printed $lines]
    dict for {which expected} [dict get $run checks] {
        set level [session::value $lines $values ${which}_end $where]
        if {abs($level - ($expected ? $vdd : 0.0)) > $judged_fraction * $vdd} {
            return 0
        }
    }
    return 1
}

# leakage

proc char::state_text {state} {
    if {![dict size $state]} {
        return "the only state"
    }
    set words {}
    dict for {pin level} $state {
        lappend words "$pin=$level"
    }
    return [join $words " "]
}

# A state is set by a transient and held long enough for the nodes between
# off devices to settle, which takes tens of microseconds inside a reset
# NAND's stack. Gear integration, since the trapezoidal rule rings at the
# long steps of the hold. The tolerances are those of the leakage bench.
proc char::leakage_run {name corner state} {
    variable leakage_hold_ns
    variable leakage_options
    set cell [cell $name]
    set vdd [dict get [corner $corner] vdd]
    set ramp [ramp 0.04]
    set commands {}
    set checks {}
    switch -- [dict get $cell kind] {
        combinational {
            set level [dict get $state [dict get $cell input]]
            set ramps [expr {$level ? [list [list 1.0 $ramp $vdd]] : {}}]
            lappend commands [alter_source [dict get $cell input] 0 $ramps]
            lappend checks [net [dict get $cell output]] \
                [expr {[dict get $cell sense] eq "negative_unate" ? !$level : $level}]
        }
        tie {
            dict for {pin level} [dict get $cell outputs] {
                lappend checks [net $pin] $level
            }
        }
        synchroniser {
            set clock [dict get $cell clock]
            set data [dict get $cell data]
            set reset [dict get $cell reset]
            set output [dict get $cell output]
            set q [dict get $state $output]
            set first [dict get $state first]
            set clock_ramps [list [list 3.0 $ramp $vdd] [list 5.0 $ramp 0] [list 7.0 $ramp $vdd]]
            if {![dict get $state $clock]} {
                lappend clock_ramps [list 9.0 $ramp 0]
            }
            set data_ramps [list [list 4.5 $ramp [expr {$first * $vdd}]] \
                                [list 10.0 $ramp [expr {[dict get $state $data] * $vdd}]]]
            if {$reset ne ""} {
                set reset_ramps [list [list 1.0 $ramp $vdd]]
                if {![dict get $state $reset]} {
                    lappend reset_ramps [list 11.0 $ramp 0]
                }
                lappend commands [alter_source $reset 0 $reset_ramps]
            }
            lappend commands [alter_source $clock 0 $clock_ramps] \
                [alter_source $data [expr {$q * $vdd}] $data_ramps]
            lappend checks [net $output] $q xdut.[dict get $cell first] $first
        }
        default { error "char: $name has no leakage states" }
    }
    set stop $leakage_hold_ns
    lappend commands "destroy all" "option $leakage_options" \
        "tran 1p [seconds [expr {$stop + 1.0}]] 0 1u" \
        {*}[measure supply "find i(vvpwr) at=[seconds $stop]"]
    set index 0
    foreach {node expected} $checks {
        lappend commands {*}[measure level_$index [level_text $node $stop]]
        incr index
    }
    return [dict create commands $commands checks $checks]
}

# The tie cell draws less than the tolerance of the held state, and a
# current within it either way is read as none.
proc char::read_leakage {lines run vdd where} {
    variable leakage_floor
    set values [session::printed $lines]
    set index 0
    foreach {node expected} [dict get $run checks] {
        set level [session::value $lines $values level_$index $where]
        check_level $level $expected $vdd $node $where
        incr index
    }
    set current [expr {-[session::value $lines $values supply $where]}]
    if {$current < -$leakage_floor} {
        error [format "char: %s: the supply takes back %.4g A in a held state" $where [expr {-$current}]]
    }
    return [expr {max($current, 0.0)}]
}
