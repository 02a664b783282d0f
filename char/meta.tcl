namespace eval meta {
    variable fit_script [file join [file dirname [file normalize [info script]]] fit_tau.py]
    variable corners {
        tt_025C_1v80 {phase_ns 0.6 low_ns 1.0 step_ps 1 window_ns 2}
        ss_125C_1v60 {phase_ns 0.9 low_ns 1.5 step_ps 1 window_ns 3}
        ss_n40C_1v60 {phase_ns 3.0 low_ns 5.0 step_ps 2 window_ns 20}
        ff_n40C_1v95 {phase_ns 0.5 low_ns 0.8 step_ps 1 window_ns 1.5}
        ff_125C_1v95 {phase_ns 0.5 low_ns 0.8 step_ps 1 window_ns 1.5}
    }

    variable slew_ns 0.05
    variable load_pf 0.0025
    variable start_ns 0.1
    variable bracket 100e-12
    variable resolution 1e-17
    variable normal 1e-9
    variable sweep_decades {-15 -13}
    variable sweep_per_decade 3
    variable doublings 6
    variable margin_taus 8
    variable bracket_shifts 4
    variable kept 8

    # A held latch starts from a clean operating point and resolves over
    # tens of its tau, so its runs take twice the edge runs' step.
    variable hold_step_factor 2
    variable growth_reach 1e-13
    variable split_resolution 1e-7
    variable splits {1e-5 1e-4 1e-3}
    variable settled_fraction 0.1
    variable growth_limit_percent 15
    variable direction_limit_percent 25
    variable rough_growth {plateau_taus 1 limit_percent 50}
    variable checked_growth {plateau_taus 1 limit_percent 15}
    variable window_factor 1.5
    variable window_check_corner tt_025C_1v80
    variable window_check_deltas {1e-14 1e-13}

    # On the deck that moves the clock, D's ramp starts this long after the
    # earliest measured clock edge, which leaves the clock edge room to lead
    # D by the late side's normal offset of about 1.1 ns.
    variable clock_moved_lead 1.5e-9
    variable options "method=trap reltol=1e-4 abstol=1e-12 vntol=1e-6 gmin=1e-12"

    # The first net of each pair follows D. A latch measured in its holding
    # phase is started by .ic, and so is every other latch that holds in that
    # phase (held, as fractions of VDD); the transparent ones follow their
    # inputs from the operating point. The offset's first bracket is centred
    # near where the cell balances at the CI corners.
    variable cells {
        SI_SYNC2_X1 {
            clock CLK data D output Q probe q1 centre 150e-12
            master {m1 m1b}
            latches {
                slave {pair {q1 q1b} clock 0 held {q2 0 q2b 1}}
                stage2 {pair {m2 m2b} clock 1 held {m1 0 m1b 1}}
                stage2_slave {pair {q2 q2b} clock 0 held {q1 0 q1b 1}}
            }
            slope stage2
        }
        SI_SYNC2R_X1 {
            clock CLK data D reset RN output Q probe q1 centre 150e-12
            master {m1 m1b}
            latches {
                slave {pair {q1 q1b} clock 0 held {q2 0 q2b 1}}
                stage2 {pair {m2 m2b} clock 1 held {m1 0 m1b 1}}
                stage2_slave {pair {q2 q2b} clock 0 held {q1 0 q1b 1}}
            }
            slope stage2
        }
        sky130_fd_sc_hd__dfrtp_1 {
            clock CLK data D reset RESET_B output Q probe Q centre 50e-12
            master {a_761_289 a_543_47}
            latches {
                slave {pair {a_1108_47 a_1283_21} clock 0 held {}}
            }
            slope ""
        }
    }
}

proc meta::cell {name} {
    variable cells
    if {![dict exists $cells $name]} {
        error "meta: no metastability description of $name"
    }
    return [dict get $cells $name]
}

proc meta::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        error "meta: no corner $name"
    }
    return [dict merge [char::corner $name] [dict get $corners $name]]
}

proc meta::where {name corner what {run ""}} {
    set text "cell $name, corner $corner, $what"
    if {$run ne ""} {
        append text ", run $run"
    }
    return $text
}

# offsets and times are written with 17 digits, which an ngspice number
# keeps and an ngspice variable does not
proc meta::seconds {value} {
    if {![string is double -strict $value]} {
        error "meta: '$value' is not a time"
    }
    return [format %.17g $value]
}

proc meta::sweep {} {
    variable sweep_decades
    variable sweep_per_decade
    lassign $sweep_decades first last
    set deltas {}
    for {set index 0} {$index <= ($last - $first) * $sweep_per_decade} {incr index} {
        lappend deltas [expr {10.0 ** ($first + double($index) / $sweep_per_decade)}]
    }
    return $deltas
}

# decks

proc meta::net {name port} {
    set cell [cell $name]
    switch -- $port {
        VPWR - VPB { return vpwr }
        VGND - VNB { return 0 }
    }
    foreach {key net} {clock clk data d reset rn output q} {
        if {[dict exists $cell $key] && $port eq [dict get $cell $key]} {
            return $net
        }
    }
    error "meta: $name has a port $port that the bench does not drive"
}

proc meta::deck_head {title corner models netlist name ports} {
    variable load_pf
    set vdd [dict get [corner $corner] vdd]
    set nets [dict create]
    foreach port $ports {
        dict set nets $port [net $name $port]
    }
    return [list "* $title" {*}$models ".include $netlist" ".option klu" "Vvpwr vpwr 0 $vdd" \
                [netlist::instance_line meta $name $ports $nets Xcell] \
                "Cload q 0 [format %g [expr {$load_pf * 1e-12}]]"]
}

proc meta::reset_source {name vdd} {
    if {![dict exists [cell $name] reset]} {
        return {}
    }
    return [list "Vrn rn 0 $vdd"]
}

# Data and clock are rewritten by alter in every run; reset stays high.
proc meta::edge_deck {name corner models netlist ports} {
    set vdd [dict get [corner $corner] vdd]
    set lines [deck_head "metastability $name $corner" $corner $models $netlist $name $ports]
    lappend lines "Vclk clk 0 pwl(0 0 1 0)" "Vd d 0 pwl(0 0 1 0)" {*}[reset_source $name $vdd] ".end"
    return $lines
}

# The split s starts the pair at VDD/2 + s/2 and VDD/2 - s/2.
proc meta::hold_deck {name corner latch models netlist ports} {
    set vdd [dict get [corner $corner] vdd]
    set description [dict get [cell $name] latches $latch]
    lassign [dict get $description pair] follower other
    set lines [deck_head "metastability $name $corner $latch" $corner $models $netlist $name $ports]
    lappend lines "Vclk clk 0 [expr {[dict get $description clock] * $vdd}]" "Vd d 0 0" \
        {*}[reset_source $name $vdd] ".param split=0"
    set ic [format ".ic v(xcell.%s)={%s/2+split/2} v(xcell.%s)={%s/2-split/2}" $follower $vdd $other $vdd]
    dict for {node fraction} [dict get $description held] {
        append ic [format " v(xcell.%s)=%.6g" $node [expr {$fraction * $vdd}]]
    }
    lappend lines $ic ".end"
    return $lines
}

# timeline

# A priming edge at start and CLK low again after one phase.
proc meta::timeline {corner} {
    variable slew_ns
    variable start_ns
    set settings [corner $corner]
    set prime [expr {$start_ns * 1e-9}]
    return [dict create ramp [expr {$slew_ns / 0.6 * 1e-9}] prime $prime \
                fall [expr {$prime + [dict get $settings phase_ns] * 1e-9}] low [expr {[dict get $settings low_ns] * 1e-9}] \
                vdd [dict get $settings vdd] step_ps [dict get $settings step_ps]]
}

# The measured clock edge stands at least one low phase after CLK falls,
# and D's ramp after its own return on the late side. D's ramp leads the
# clock's by the offset. With moves data the clock stays at its earliest
# where the offset allows and D moves. With moves clock D starts at one time
# for every offset and the clock edge moves. Returns the starts of the clock
# and data ramps.
proc meta::edges {timeline offset moves where} {
    variable clock_moved_lead
    dict with timeline {}
    set clock_earliest [expr {$fall + $ramp + $low}]
    set data_earliest [expr {$fall + 2.0 * $ramp}]
    if {$moves eq "clock"} {
        set data [expr {$clock_earliest + $clock_moved_lead}]
        set clock [expr {$data + $offset}]
        if {$clock < $clock_earliest} {
            error [format "meta: %s: an offset of %s s starts the clock edge at %s s, before its earliest %s s" \
                       $where [seconds $offset] [seconds $clock] [seconds $clock_earliest]]
        }
        return [list $clock $data]
    }
    set clock [expr {max($clock_earliest, $data_earliest + $offset)}]
    return [list $clock [expr {$clock - $offset}]]
}

proc meta::pwl {first ramps where} {
    set points [list 0 $first]
    set level $first
    set last 0.0
    foreach ramp $ramps {
        lassign $ramp start length target
        if {$start < $last || $start <= 0.0 || $length <= 0.0} {
            error "meta: $where: ramps overlap or run backwards at [seconds $start] s"
        }
        if {$start > $last} {
            lappend points [seconds $start] $level
        }
        set last [expr {$start + $length}]
        lappend points [seconds $last] $target
        set level $target
    }
    return "\[ [join $points] \]"
}

# The offset is the time by which D's 50 % point leads CLK's on the measured
# edge. A side is primed to the opposite of what it captures: the early side
# holds the old level through the priming edge, the late side the new one,
# which it leaves when CLK falls.
proc meta::sources {timeline edge side offset moves where} {
    lassign [edges $timeline $offset $moves $where] clock_start data_start
    dict with timeline {}
    set new [expr {$edge eq "rise" ? $vdd : 0.0}]
    set old [expr {$edge eq "rise" ? 0.0 : $vdd}]
    set clock [pwl 0 [list [list $prime $ramp $vdd] [list $fall $ramp 0] [list $clock_start $ramp $vdd]] $where]
    if {$side eq "early"} {
        set data [pwl $old [list [list $data_start $ramp $new]] $where]
    } else {
        set data [pwl $new [list [list $fall $ramp $old] [list $data_start $ramp $new]] $where]
    }
    return [list "alter @vclk\[pwl\] = $clock" "alter @vd\[pwl\] = $data"]
}

# ngspice output

proc meta::read_columns {path count where} {
    if {![file readable $path]} {
        error "meta: $where: ngspice wrote no waveform $path"
    }
    set number {[-+]?[0-9]\.[0-9]{11,}[eE][-+][0-9]+}
    set pattern "^\\s*${number}(\\s+${number}){[expr {$count - 1}]}\\s*\$"
    set columns [lrepeat $count {}]
    set line_number 0
    foreach line [split [netlist::read_text $path] \n] {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp $pattern $line]} {
            error "meta: $where: cannot read line $line_number '[string trim $line]' of [file tail $path]"
        }
        set index 0
        foreach value [regexp -all -inline {\S+} $line] {
            lset columns $index end+1 [expr {double($value)}]
            incr index
        }
        set times [lindex $columns 0]
        if {[llength $times] > 1 && [lindex $times end] <= [lindex $times end-1]} {
            error "meta: $where: [file tail $path] goes back in time at line $line_number"
        }
    }
    if {[llength [lindex $columns 0]] < 3} {
        error "meta: $where: [file tail $path] holds [llength [lindex $columns 0]] points"
    }
    return $columns
}

proc meta::check_lines {lines where} {
    foreach line $lines {
        if {[regexp -nocase {^\s*Error|aborted|timestep too small|could not find a valid modelname} $line]} {
            error "meta: $where: ngspice failed: [string trim $line]"
        }
    }
}

# the last time the values cross level after start
proc meta::last_crossing {times values level start where} {
    set first [tau::first_index $times $start]
    for {set index [expr {[llength $values] - 1}]} {$index > $first} {incr index -1} {
        set before [expr {[lindex $values $index-1] - $level}]
        set after [expr {[lindex $values $index] - $level}]
        if {($before < 0.0) != ($after < 0.0)} {
            set sign [expr {$after > $before ? 1.0 : -1.0}]
            return [tau::crossing_time $times $values $index $sign [expr {$sign * $level}] 0.0]
        }
    }
    error [format "meta: %s: the output does not cross %.4g V after %.6g s" $where $level $start]
}

proc meta::level_at {times values time} {
    set index [tau::first_index $times $time]
    return [lindex $values $index]
}

# runs

proc meta::models {job} {
    if {[dict exists $job models]} {
        return [dict get $job models]
    }
    set settings [char::corner [dict get $job corner]]
    return [list ".lib [dict get $job library] [dict get $settings section]" \
                ".temp [dict get $settings temperature]"]
}

# The transient runs a little past the stop, and the waveform is written
# after it: the pair difference first, then the output watched.
proc meta::simulate {commands stop step_ps file columns where} {
    variable options
    file delete [file join $worker::folder $file]
    lappend commands "destroy all" "option $options" \
        [format "tran 1p %s 0 %gp" [seconds [expr {$stop + 1e-11}]] $step_ps] \
        "set wr_singlescale" "wrdata $file [join $columns]"
    check_lines [worker::simulate $commands $where] $where
    return [read_columns [file join $worker::folder $file] [expr {[llength $columns] + 1}] $where]
}

proc meta::probe_net {name} {
    set cell [cell $name]
    set probe [dict get $cell probe]
    return [expr {$probe eq [dict get $cell output] ? "q" : "xcell.$probe"}]
}

proc meta::pair_text {pair} {
    lassign $pair follower other
    return "v(xcell.$follower)-v(xcell.$other)"
}

# The outcome is read from the pair at the end of the window, never from
# an output that has not moved.
proc meta::outcome {times pair start stop vdd where} {
    set end [tau::first_index $times $stop]
    set result [dict create outcome [tau::outcome [lindex $pair $end] $vdd] end $end \
                    difference [lindex $pair $end]]
    if {[dict get $result outcome] ne "unresolved"} {
        set judged [tau::judge [lrange $times 0 $end] [lrange $pair 0 $end] $start $vdd $where]
        dict set result resolution [expr {[dict get $judged resolution] - $start}]
    }
    return $result
}

proc meta::edge_run {job timeline offset window label} {
    set name [dict get $job cell]
    set corner [dict get $job corner]
    set where [where $name $corner "[dict get $job edge] edge, [dict get $job side] side" $label]
    lassign [edges $timeline $offset [dict get $job moves] $where] start data_start
    set stop [expr {$start + $window}]
    if {$data_start + [dict get $timeline ramp] > $stop} {
        error [format "meta: %s: D's ramp ends at %s s, after the run stops at %s s" $where \
                   [seconds [expr {$data_start + [dict get $timeline ramp]}]] [seconds $stop]]
    }
    set commands [sources $timeline [dict get $job edge] [dict get $job side] $offset [dict get $job moves] $where]
    lassign [simulate $commands $stop [dict get $timeline step_ps] $label.txt \
                 [list [pair_text [dict get [cell $name] master]] "v([probe_net $name])"] $where] \
        times pair output
    set result [outcome $times $pair $start $stop [dict get $timeline vdd] $where]
    return [dict merge $result [dict create offset $offset label $label start $start stop $stop \
                                    middle [expr {$start + [dict get $timeline ramp] / 2.0}] \
                                    times $times pair $pair output $output window $window]]
}

# the window from a run's growth, or unchanged where none can be read
proc meta::widen {window run vdd steps_left where} {
    variable margin_taus
    if {[catch {pair_growth $run $vdd rough $where} growth options]} {
        if {[dict get $options -errorcode] ne {TAU GROWTH}} {
            return -options $options $growth
        }
        return [list $window ""]
    }
    return [list [tau::window $window [dict get $run resolution] $growth $steps_left $margin_taus] $growth]
}

# The pair's growth from its balance difference. A run near balance first
# settles from the clock edge's disturbance while its difference already
# grows, so it rests on the plateau for about two tau only; the window
# takes a rougher reading still.
proc meta::pair_growth {run vdd kind where} {
    variable ${kind}_growth
    set settings [set ${kind}_growth]
    return [dict get [tau::growth [dict get $run times] [dict get $run pair] [dict get $run start] $vdd \
                          $tau::levels [dict get $settings plateau_taus] [dict get $settings limit_percent] \
                          "$where, run [dict get $run label]"] tau]
}

# A bisection over one argument of run, whose outcome above the balance is
# upper. Until a run shows a growth, an unresolved run doubles the window
# and is run again; after that it ends the bisection at its own point. The
# bracket moves by its width while its ends resolve alike.
# ngspice's time step can collapse at one exact offset and not at its
# neighbours (seen at ss -40 C on a D ramp that starts 325 ps before the
# clock edge). A bisection may take any point inside its bracket, so such a
# run is taken once more a thousandth of the bracket further inside.
proc meta::bisection_run {run state point window label} {
    if {![catch {{*}$run $point $window $label} result options]} {
        return [list $point $result]
    }
    if {![string match "*Timestep too small*" $result]} {
        return -options $options $result
    }
    set step [expr {1e-3 * ([dict get $state high] - [dict get $state low])}]
    set point [expr {$label eq "high" ? $point - $step : $point + $step}]
    return [list $point [{*}$run $point $window $label]]
}

# An unresolved run ends an edge's bisection at its point, which is then
# the balance. A held latch needs its balance to the bisection's
# resolution, so there an unresolved run doubles the window and is run
# again, as every run is before a growth has been read.
proc meta::bisect {run low high upper resolution window vdd where {held 0}} {
    variable doublings
    variable bracket_shifts
    variable kept
    set steps [tau::bisection_steps [expr {$high - $low}] $resolution]
    set state [tau::bisection_start $low $high $steps]
    set rough ""
    set doubled 0
    set shifts 0
    set latest {}
    set runs {}
    while {![tau::bisection_finished $state]} {
        set expected [tau::bisection_point $state]
        set label [tau::bisection_label $state]
        lassign [bisection_run $run $state $expected $window $label] point result
        set outcome [dict get $result outcome]
        if {$outcome eq "unresolved"} {
            if {$rough eq "" || $held} {
                if {[incr doubled] > $doublings} {
                    error "meta: $where: still unresolved after $doublings doublings of the window"
                }
                set window [expr {2.0 * $window}]
                continue
            }
            lappend runs [dict create label $label point $point outcome unresolved]
            set state [tau::bisection_stop $state $expected]
            dict set state balance $point
            break
        }
        lappend runs [dict create label $label point $point outcome $outcome \
                          resolution [dict get $result resolution]]
        set steps_left [expr {$steps - [dict get $state done]}]
        lassign [widen $window $result $vdd $steps_left $where] window found
        if {$found ne ""} {
            set rough $found
        }
        lappend latest [dict set result point $point]
        set latest [lrange $latest end-[expr {$kept - 1}] end]

        # bracket ends
        if {$label eq "high" && $outcome == [dict get $state low_outcome]} {
            if {[incr shifts] > $bracket_shifts} {
                error "meta: $where: the balance lies outside $bracket_shifts shifts of the bracket"
            }
            set width [expr {$high - $low}]
            set direction [expr {$outcome == $upper ? -1.0 : 1.0}]
            set low [expr {$low + $direction * $width}]
            set high [expr {$high + $direction * $width}]
            set state [tau::bisection_start $low $high $steps]
            continue
        }
        set state [tau::bisection_record $state $expected $outcome]
        foreach end {low high} {
            if {[dict get $state $end] == $expected} {
                dict set state $end $point
            }
        }
    }
    return [dict create balance [tau::bisection_balance $state] state $state window $window rough $rough \
                latest $latest runs $runs]
}

# The growth is read from the run nearest the balance whose departure
# from its plateau is exponential: the nearest lingers longest while the
# disturbance of the clock edge settles, and may show that instead.
proc meta::near_growth {runs balance vdd where} {
    variable growth_reach
    set near [lsearch -all -inline -not -exact [lmap run $runs {
        expr {abs([dict get $run point] - $balance) <= $growth_reach ? $run : ""}}] ""]
    set reasons {}
    foreach run [lsort -decreasing -real -command {apply {{a b} {
            expr {[dict get $a resolution] < [dict get $b resolution] ? -1 : [dict get $a resolution] > [dict get $b resolution]}}}} \
                     $near] {
        if {![catch {pair_growth $run $vdd checked $where} growth options]} {
            return [list $growth [dict get $run label]]
        }
        if {[dict get $options -errorcode] ne {TAU GROWTH}} {
            return -options $options $growth
        }
        lappend reasons $growth
    }
    error "meta: $where: no run within [seconds $growth_reach] s of the balance grows exponentially\n[join $reasons \n]"
}

# clock-to-output delay of a resolved sweep run, from CLK's 50 % point to
# the probe's last 50 % crossing, the probe leaving its primed level
proc meta::delay {run expected vdd where} {
    variable settled_fraction
    if {[dict get $run outcome] ne $expected} {
        error "meta: $where: the master resolves to [dict get $run outcome], not $expected"
    }
    set times [dict get $run times]
    set output [dict get $run output]
    set before [level_at $times $output [dict get $run start]]
    set after [level_at $times $output [dict get $run stop]]
    set primed [expr {$expected ? 0.0 : $vdd}]
    set captured [expr {$expected ? $vdd : 0.0}]
    foreach {level target what} [list $before $primed "before the edge" $after $captured "at the end"] {
        if {abs($level - $target) > $settled_fraction * $vdd} {
            error [format "meta: %s: the output is at %.4g V %s, not at %.4g V" $where $level $what $target]
        }
    }
    set crossing [last_crossing $times $output [expr {$vdd / 2.0}] [dict get $run start] $where]
    return [expr {$crossing - [dict get $run middle]}]
}

proc meta::side_where {job} {
    return [where [dict get $job cell] [dict get $job corner] \
                "[dict get $job edge] edge, [dict get $job side] side, [dict get $job moves] moved"]
}

# One side of one data edge: the balance by bisection under the side's own
# priming, then the delay at each offset of the sweep and at the normal one.
proc meta::side {job} {
    variable bracket
    variable resolution
    variable normal
    set corner [dict get $job corner]
    set timeline [timeline $corner]
    set vdd [dict get $timeline vdd]
    set where [side_where $job]
    set new [expr {[dict get $job edge] eq "rise" ? 1 : 0}]
    set expected [expr {[dict get $job side] eq "early" ? $new : 1 - $new}]
    set sign [expr {[dict get $job side] eq "early" ? 1.0 : -1.0}]
    set window [expr {[dict get [corner $corner] window_ns] * 1e-9}]
    set run [list meta::edge_run $job $timeline]
    set centre [dict get [cell [dict get $job cell]] centre]
    set search [bisect $run [expr {$centre - $bracket / 2.0}] [expr {$centre + $bracket / 2.0}] $new \
                    $resolution $window $vdd $where]
    set balance [dict get $search balance]
    set window [dict get $search window]
    if {[dict get $search rough] eq ""} {
        error "meta: $where: no run of the bisection shows a growth to set the window from"
    }

    # sweep
    set points {}
    set index 0
    foreach delta [concat [dict get $job deltas] [list $normal]] {
        set label [format "sweep%02d" [incr index]]
        set result [edge_run $job $timeline [expr {$balance + $sign * $delta}] $window $label]
        lappend points $delta [delay $result $expected $vdd "$where, run $label"]
    }

    # growth near balance
    lassign [near_growth [dict get $search latest] $balance $vdd $where] growth growth_run
    return [dict create balance $balance window $window points $points growth $growth growth_run $growth_run \
                rough [dict get $search rough] \
                runs [expr {[llength [dict get $search runs]] + [llength $points] / 2}]]
}

# latches in their holding phase

proc meta::hold_run {job split window label} {
    variable hold_step_factor
    set name [dict get $job cell]
    set corner [dict get $job corner]
    set latch [dict get $job latch]
    set settings [corner $corner]
    set where [where $name $corner "$latch held" $label]
    set commands [list [format "alterparam split=%.17g" $split] reset]
    lassign [simulate $commands $window [expr {$hold_step_factor * [dict get $settings step_ps]}] $label.txt \
                 [list [pair_text [dict get [cell $name] latches $latch pair]] "v(q)"] $where] \
        times pair output
    set result [outcome $times $pair 0.0 $window [dict get $settings vdd] $where]
    return [dict merge $result [dict create split $split label $label start 0.0 stop $window \
                                    times $times pair $pair output $output]]
}

# A loop with a reset gate balances away from equal voltages, so the split
# is bisected until its two ends resolve to opposite states. The latch is
# then started a decade apart on each side of that balance, and the delay
# of its pair to VDD/2 against -ln of the distance is its growth: slow
# modes that a held latch still settles in shift each start alike and drop
# out, where a reading at two levels of one run takes them in.
proc meta::latch {job {low ""} {high ""}} {
    variable split_resolution
    variable splits
    variable direction_limit_percent
    variable growth_limit_percent
    set name [dict get $job cell]
    set corner [dict get $job corner]
    set latch [dict get $job latch]
    set settings [corner $corner]
    set vdd [dict get $settings vdd]
    set where [where $name $corner "$latch held"]
    # A noiseless pair started exactly at its balance never resolves, so
    # the bracket's midpoints stay clear of equal voltages.
    if {$low eq ""} {
        lassign [list [expr {-0.5 * $vdd}] [expr {0.4 * $vdd}]] low high
    }
    set window [expr {[dict get $settings window_ns] * 1e-9 / 2.0}]
    set search [bisect [list meta::hold_run $job] $low $high 1 $split_resolution $window $vdd $where 1]
    set state [dict get $search state]
    set window [dict get $search window]
    if {[dict exists $state balance]} {
        error "meta: $where: the split [dict get $state balance] V stays unresolved, so the window is short"
    }
    set balance [tau::bisection_balance $state]

    # starts around the balance
    set check [expr {[dict exists $job slope] && [dict get $job slope]}]
    set taus [dict create]
    set slopes [dict create]
    foreach sign {1 -1} {
        set side [expr {$sign > 0 ? "above" : "below"}]
        set times {}
        set delays {}
        foreach split [lsort -real $splits] {
            set label [format "%s_%g" $side $split]
            set result [hold_run $job [expr {$balance + $sign * $split}] $window $label]
            set expected [expr {$sign > 0 ? 1 : 0}]
            if {[dict get $result outcome] ne $expected} {
                error "meta: $where, run $label: the latch resolves to [dict get $result outcome], not $expected"
            }
            lappend times [dict get $result resolution]
            if {$check} {
                lappend delays [output_delay $result $vdd "$where, run $label"]
            }
        }
        dict set taus $side [decade_slope $times "the pair's growth $side the balance" $where]
        if {$check && "" ni $delays} {
            dict set slopes $side [decade_slope $delays "the output's slope $side the balance" $where]
        }
    }
    sizing::agreement "the growth below the balance" [dict get $taus below] [dict get $taus above] \
        $direction_limit_percent $where "above it" meta
    set result [dict merge [dict create tau [tcl::mathfunc::max {*}[dict values $taus]]] $taus \
                    [dict create balance $balance window $window runs [expr {[llength [dict get $search runs]] + 6}]]]

    # output cross-check
    if {$check} {
        if {![dict size $slopes]} {
            error "meta: $where: the output moves from neither side of the balance"
        }
        dict for {side value} $slopes {
            sizing::agreement "the output's slope $side the balance" $value [dict get $taus $side] \
                $growth_limit_percent $where "for the pair's growth" meta
        }
        dict set result slopes $slopes
    }
    return $result
}

# The output rests on one rail while the latch is balanced, so only a run
# that takes it to the other rail has a delay; the others give none.
proc meta::output_delay {run vdd where} {
    set output [dict get $run output]
    set moved [expr {abs([level_at [dict get $run times] $output [dict get $run stop]] - [lindex $output 0])}]
    if {$moved < $vdd / 2.0} {
        return ""
    }
    return [last_crossing [dict get $run times] $output [expr {$vdd / 2.0}] 0.0 $where]
}

# tau from delays at starts a decade apart, over the outer two and checked
# over the inner two
proc meta::decade_slope {delays what where} {
    variable splits
    variable growth_limit_percent
    if {[llength $delays] != 3} {
        error "meta: $where: $what needs three delays, not '$delays'"
    }
    lassign [lsort -real $splits] small medium large
    lassign $delays near middle far
    set whole [expr {($near - $far) / log($large / $small)}]
    set inner [expr {($near - $middle) / log($medium / $small)}]
    sizing::agreement "$what over the inner starts" $inner $whole $growth_limit_percent $where \
        "over the outer ones" meta
    return $whole
}

# jobs

# Each side of each data edge is a bisection and a sweep, each latch a
# bisection of its split. Without sides, only the latches.
proc meta::plan {corner name {sides 1}} {
    set base [dict create corner $corner cell $name]
    set jobs {}
    foreach edge [expr {$sides ? {rise fall} : {}}] {
        foreach side {early late} {
            lappend jobs [side_job $base $edge $side data [sweep] 12]
        }
    }
    set cell [cell $name]
    foreach latch [dict keys [dict get $cell latches]] {
        set slope [expr {$latch eq [dict get $cell slope]}]
        lappend jobs [dict merge $base [dict create run meta_latch deck hold latch $latch slope $slope \
                                            cost [expr {$slope ? 6 : 4}] key [list $corner $name latch $latch]]]
    }
    return $jobs
}

proc meta::side_job {base edge side moves deltas cost} {
    return [dict merge $base [dict create run meta_side deck edge edge $edge side $side moves $moves deltas $deltas \
                                  cost $cost key [list [dict get $base corner] [dict get $base cell] meta $edge $side $moves]]]
}

# The second deck of the window check, on the edge that the fit has chosen
# for Liberty. It runs as a second round of jobs after the fit.
proc meta::window_jobs {corner name edge} {
    variable window_check_deltas
    if {$edge ni {rise fall}} {
        error "meta: cell $name, corner $corner: no data edge '$edge'"
    }
    set base [dict create corner $corner cell $name]
    return [lmap side {early late} {side_job $base $edge $side clock $window_check_deltas 9}]
}

# Liberty carries the larger window of the two data edges, so that edge is
# the one the second deck checks. A tie goes to the rising edge, as in the fit.
proc meta::window_edge {figures where} {
    foreach name {window_rise window_fall window} {
        if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
            error "meta: $where: the fit gave no $name"
        }
    }
    set edge [expr {[dict get $figures window_fall] > [dict get $figures window_rise] ? "fall" : "rise"}]
    if {[dict get $figures window_$edge] != [dict get $figures window]} {
        error [format "meta: %s: Liberty's window %.6g s is not the %s edge's %.6g s" $where \
                   [dict get $figures window] $edge [dict get $figures window_$edge]]
    }
    return $edge
}

# results

proc meta::sweep_lines {name corner edge sides} {
    set lines [list "# cell $name corner $corner edge $edge"]
    dict for {side result} $sides {
        foreach {delta delay} [dict get $result points] {
            lappend lines "$side [seconds $delta] [seconds $delay]"
        }
    }
    return $lines
}

proc meta::python {} {
    if {[info exists ::env(PYTHON)] && $::env(PYTHON) ne ""} {
        return $::env(PYTHON)
    }
    return /usr/bin/python3
}

# numpy fits each side's line; its figures come back as name = value.
# With listed, a limit that fails comes back as a miss instead of an error.
proc meta::fit {files side {listed 0}} {
    variable fit_script
    set options [expr {$listed ? "--list-misses" : ""}]
    if {[catch {exec [python] $fit_script --side $side {*}$options {*}$files 2>@1} output]} {
        error "meta: the tau fit failed: [string trim $output]"
    }
    set figures [dict create misses {}]
    foreach line [split [string trim $output] \n] {
        if {[regexp {^miss = (.+)$} $line -> miss]} {
            dict lappend figures misses $miss
        } elseif {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        } else {
            error "meta: cannot read the tau fit's line '$line'"
        }
    }
    foreach name {tau window} {
        if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
            error "meta: the tau fit gave no $name"
        }
    }
    return $figures
}

# Two points near balance and the normal one give a side's window with no
# fit: tau from the two, then Tw_side = delta exp((tCQ - d) / tau), referred
# to the delay d, or to the side's own normal delay where none is given.
proc meta::two_point_window {points {delay ""}} {
    if {[llength $points] != 6} {
        error "meta: a two-point window needs two offsets and the normal one, not '$points'"
    }
    lassign [lsort -stride 2 -real -index 0 $points] small small_delay large large_delay normal normal_delay
    set tau [expr {($small_delay - $large_delay) / log($large / $small)}]
    if {$tau <= 0.0} {
        error "meta: the two offsets give a tau of $tau s"
    }
    if {$delay eq ""} {
        set delay $normal_delay
    } elseif {![string is double -strict $delay] || $delay <= 0.0} {
        error "meta: a two-point window is referred to '$delay', not a delay in s"
    }
    return [expr {$large * exp(($large_delay - $delay) / $tau)}]
}

# The fitted window and the second deck's sides are referred to one delay.
proc meta::window_check {fitted delay sides where} {
    variable window_factor
    set estimate 0.0
    dict for {side result} $sides {
        set estimate [expr {$estimate + [two_point_window [dict get $result points] $delay]}]
    }
    set ratio [expr {$fitted / $estimate}]
    if {$ratio > $window_factor || $ratio < 1.0 / $window_factor} {
        error [format "meta: %s: the fitted window %.4g s is %.3g times the second deck's %.4g s, beyond a factor of %g" \
                   $where $fitted $ratio $estimate $window_factor]
    }
    return $estimate
}

# the first master's growth near balance against the fitted tau of its side
proc meta::growth_check {figures edge side result where} {
    variable growth_limit_percent
    return [sizing::agreement "the master pair's growth near balance" [dict get $result growth] \
                [dict get $figures tau_${edge}_$side] $growth_limit_percent "$where, run [dict get $result growth_run]" \
                "for the fitted tau" meta]
}

# The fit of both data edges and the growth check of every side. Each
# edge's sweep file is kept beside the figures. With listed, limits that
# fail stand in the figures' misses, for a report.
proc meta::edge_figures {results corner name folder {listed 0}} {
    set where "cell $name, corner $corner"
    set files {}
    set edges [dict create]
    foreach edge {rise fall} {
        set sides [dict create]
        foreach side {early late} {
            dict set sides $side [dict get $results [list $corner $name meta $edge $side data]]
        }
        set path [file join $folder ${name}_${corner}_$edge.txt]
        netlist::write_lines $path [sweep_lines $name $corner $edge $sides]
        lappend files $path
        dict set edges $edge $sides
    }
    set figures [fit $files both $listed]

    # balance leads
    dict for {edge sides} $edges {
        dict for {side result} $sides {
            dict set figures lead_${edge}_$side [dict get $result balance]
        }
    }
    dict for {edge sides} $edges {
        dict for {side result} $sides {
            if {[catch {growth_check $figures $edge $side $result "$where, $edge edge, $side side"} message]} {
                if {!$listed} {
                    error $message
                }
                dict lappend figures misses $message
            }
        }
    }
    return $figures
}
