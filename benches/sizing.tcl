set here [file dirname [file normalize [info script]]]
source [file join $here sizing_pick.tcl]
source [file join $here netlist.tcl]
source [file join [file dirname $here] tech rules.tcl]
source [file join [file dirname $here] char pool.tcl]

set corners {
    tt_025C_1v80 {section tt temperature 25 vdd 1.80}
    ss_125C_1v60 {section ss temperature 125 vdd 1.60}
    ff_n40C_1v95 {section ff temperature -40 vdd 1.95}
}
set pairs {
    default {pfet sky130_fd_pr__pfet_01v8_hvt nfet sky130_fd_pr__nfet_01v8}
    loop {pfet sky130_fd_pr__pfet_01v8 nfet sky130_fd_pr__nfet_01v8_lvt}
}

# Copies on one node that drive equal loads switch together, so each row of
# copies is one device pair with the kit's multiplier m. Stage 2 is measured,
# and each of its four copies drives four copies of stage 3.
set chain {
    stage1 in n1 1
    stage2 n1 n2 4
    stage3 n2 n3 16
    load3  n3 n4 64
}
set edges_ps {100 2100}
set ramp_ps 50
set stop_ps 3000
set workers 6
set data_corner tt_025C_1v80
set clock_corner ss_125C_1v60
set clock_delay_factor 1.10
set hand_limit_percent 10
set second_limit_percent 2

# devices as drawn
set grid [sizing::nanometres [rule manufacturing_grid]]
set pfet_band [sizing::nanometres [expr {[rule pdiff_top_max] - [rule pdiff_bottom]}]]
set nfet_band [sizing::nanometres [expr {[rule ndiff_top_max] - [rule ndiff_bottom]}]]

proc drawn {step {nfet_width ""}} {
    global grid pfet_band nfet_band
    if {$nfet_width eq ""} {
        set nfet_width $sizing::nfet_width
    }
    return [list [sizing::fingers [sizing::pfet_width $step $nfet_width] $pfet_band $grid] \
                 [sizing::fingers $nfet_width $nfet_band $grid]]
}

proc device_lines {name step pair input output copies} {
    set tag [sizing::tag $step]
    set lines {}
    foreach side {p n} fingers [drawn $step] rail {vdd 0} {
        lassign $fingers count finger
        lappend lines [format "X%s%s_%s %s %s %s %s %s w=%s l=0.15 m=%d" $name $side $tag \
            $output $input $rail $rail [dict get $pair ${side}fet] [sizing::micrometres $finger] \
            [expr {$copies * $count}]]
    }
    return $lines
}

# one instance per finger and copy, for the second simulation
proc instance_lines {name step pair input output} {
    set lines {}
    foreach side {p n} fingers [drawn $step] rail {vdd 0} {
        lassign $fingers count finger
        for {set index 1} {$index <= $count} {incr index} {
            lappend lines [format "X%s%s%d %s %s %s %s %s w=%s l=0.15" $name $side $index \
                $output $input $rail $rail [dict get $pair ${side}fet] [sizing::micrometres $finger]]
        }
    }
    return $lines
}

proc deck_head {title library corner} {
    dict with corner {
        return [list \
            "* $title" \
            ".lib $library $section" \
            ".temp $temperature" \
            "Vdd vdd 0 $vdd"]
    }
}

proc input_source {vdd} {
    global edges_ps ramp_ps
    lassign $edges_ps rise fall
    return [format "Vin in 0 pwl(0 0 %dp 0 %dp %s %dp %s %dp 0)" $rise [expr {$rise + $ramp_ps}] \
                $vdd $fall $vdd [expr {$fall + $ramp_ps}]]
}

proc half_supply {corner} {
    return [format %.4f [expr {[dict get $corner vdd] / 2.0}]]
}

proc chain_deck {library corner pair} {
    global chain stop_ps
    set half [half_supply $corner]
    set lines [deck_head "sizing chains" $library $corner]
    lappend lines ".option klu reltol=1e-4" [input_source [dict get $corner vdd]]
    foreach step [sizing::steps] {
        set tag [sizing::tag $step]
        foreach {name input output copies} $chain {
            if {$input ne "in"} {
                set input ${input}_$tag
            }
            lappend lines {*}[device_lines $name $step $pair $input ${output}_$tag $copies]
        }
        lappend lines \
            ".save v(n1_$tag) v(n2_$tag)" \
            ".meas tran n1fall_$tag when v(n1_$tag)=$half fall=1" \
            ".meas tran n2rise_$tag when v(n2_$tag)=$half rise=1" \
            ".meas tran n1rise_$tag when v(n1_$tag)=$half rise=1" \
            ".meas tran n2fall_$tag when v(n2_$tag)=$half fall=1"
    }
    # without quit, batch mode prints every .meas result a second time at exit
    lappend lines ".control" "tran 1p ${stop_ps}p 0 2p" "quit" ".endc" ".end"
    return $lines
}

proc threshold_deck {library corner pair} {
    set vdd [dict get $corner vdd]
    set lines [deck_head "sizing thresholds" $library $corner]
    lappend lines "Vsweep vin 0 0"
    foreach step [sizing::steps] {
        set tag [sizing::tag $step]
        lappend lines {*}[device_lines lone $step $pair vin out_$tag 1] \
            ".meas dc threshold_$tag when v(out_$tag)=v(vin) cross=1"
    }
    lappend lines ".control" "dc Vsweep 0 $vdd 0.001" "quit" ".endc" ".end"
    return $lines
}

# The drawn pFET is left out where the sweep reaches no symmetric VTC.
proc hand_deck {library corner pair step} {
    set half [half_supply $corner]
    set width [sizing::micrometres $sizing::nfet_width]
    set lines [deck_head "sizing hand calculation" $library $corner]
    lappend lines \
        "Vgate gate 0 $half" \
        "Vndrain ndrain 0 $half" \
        "Vpdrain pdrain 0 $half" \
        "Xhandn_r010 ndrain gate 0 0 [dict get $pair nfet] w=$width l=0.15" \
        "Xhandp_r010 pdrain gate vdd vdd [dict get $pair pfet] w=$width l=0.15"
    set currents {i(vndrain) i(vpdrain)}
    if {$step ne ""} {
        lassign [lindex [drawn $step] 0] count finger
        lappend lines \
            "Vdrawn drawn 0 $half" \
            [format "Xdrawnp_%s drawn gate vdd vdd %s w=%s l=0.15 m=%d" [sizing::tag $step] \
                 [dict get $pair pfet] [sizing::micrometres $finger] $count]
        lappend currents i(vdrawn)
    }
    lappend lines ".control" "op" "print $currents" "quit" ".endc" ".end"
    return $lines
}

proc second_deck {library corner pair step} {
    global stop_ps
    set half [half_supply $corner]
    set lines [deck_head "sizing second simulation" $library $corner]
    lappend lines ".option klu reltol=1e-4" [input_source [dict get $corner vdd]]
    lappend lines {*}[instance_lines stage1 $step $pair in n1]
    foreach second {1 2 3 4} {
        lappend lines {*}[instance_lines stage2_$second $step $pair n1 n2_$second]
        foreach third {1 2 3 4} {
            set node ${second}_$third
            lappend lines {*}[instance_lines stage3_$node $step $pair n2_$second n3_$node]
            foreach load {1 2 3 4} {
                lappend lines {*}[instance_lines load_${node}_$load $step $pair n3_$node n4_${node}_$load]
            }
        }
    }
    lappend lines \
        ".save v(n1) v(n2_1)" \
        ".meas tran tphl trig v(n1) val=$half rise=1 targ v(n2_1) val=$half fall=1" \
        ".meas tran tplh trig v(n1) val=$half fall=1 targ v(n2_1) val=$half rise=1" \
        ".meas tran tphl_value param='tphl'" \
        ".meas tran tplh_value param='tplh'" \
        ".control" "tran 1p ${stop_ps}p 0 2p" "quit" ".endc" ".end"
    return $lines
}

# runs

proc add_run {run folder deck steps} {
    global runs
    lassign $run pair corner kind
    dict set runs $run [dict create \
        folder [file join $folder runs ${pair}_${corner}_$kind] deck $deck steps $steps]
}

proc finish_run {run output status} {
    global runs
    lassign $run pair corner
    netlist::write_lines [file join [dict get $runs $run folder] ngspice.log] [list $output]
    sizing::check_log $output $status $pair $corner [dict get $runs $run steps]
}

proc simulate {order} {
    global runs outputs workers
    set tasks [netlist::batch_tasks $runs $order]
    dict for {run result} [pool::run $tasks $workers finish_run] {
        set outputs($run) [dict get $result output]
    }
}

# figures and files

proc picoseconds {seconds} {
    return [expr {$seconds * 1e12}]
}

proc csv_lines {results} {
    set lines [list "pair,corner,ratio,wp_um,pfet_fingers,finger_um,tphl_ps,tplh_ps,mean_ps,threshold_v"]
    dict for {key result} $results {
        lassign $key pair corner
        foreach step [sizing::steps] {
            lassign [dict get $result chains $step] fall rise
            lassign [lindex [drawn $step] 0] count finger
            lappend lines [format "%s,%s,%.1f,%s,%d,%s,%.4f,%.4f,%.4f,%.6f" $pair $corner \
                [sizing::ratio $step] [sizing::micrometres [sizing::pfet_width $step]] \
                $count [sizing::micrometres $finger] \
                [picoseconds $fall] [picoseconds $rise] [picoseconds [expr {($fall + $rise) / 2.0}]] \
                [dict get $result thresholds $step]]
        }
    }
    return $lines
}

proc pfet_text {step nfet_width} {
    return [sizing::describe_fingers [lindex [drawn $step $nfet_width] 0]]
}

proc table_lines {results data_step clock second} {
    global clock_corner data_corner
    set clock_step [dict get $clock step]
    set figure_rows {}
    set hand_rows {}
    set chosen_rows {}
    set default_rows {}
    dict for {key result} $results {
        lassign $key pair corner
        set figures [dict get $result figures]
        set minimum [dict get $figures minimum]
        set symmetric [dict get $figures symmetric]
        set delay ""
        if {[sizing::reached $minimum]} {
            set delay [format %.1f [picoseconds [dict get $minimum value]]]
        }
        lappend figure_rows [list $pair $corner [sizing::describe $minimum %.1f] $delay \
            [sizing::describe [dict get $figures equal] %.2f] [sizing::describe $symmetric %.2f]]

        set hand [dict get $result hand]
        set row [list $pair $corner [sizing::describe $symmetric %.2f] \
                     [format %.2f [dict get $hand textbook]]]
        if {[dict exists $hand step]} {
            lappend row [pfet_text [dict get $hand step] $sizing::nfet_width] \
                [format %.2f [dict get $hand ratio]] [format %+.1f [dict get $hand difference]]
        } else {
            lappend row "" "" "not compared"
        }
        lappend hand_rows $row

        if {$pair eq "default"} {
            set chains [dict get $result chains]
            lassign [dict get $chains $data_step] data_fall data_rise
            lassign [dict get $chains $clock_step] clock_fall clock_rise
            lappend default_rows [list $corner \
                [format %+.1f [picoseconds [expr {$data_rise - $data_fall}]]] \
                [format %+.1f [picoseconds [expr {$clock_rise - $clock_fall}]]] \
                [format %+.1f [expr {(($clock_fall + $clock_rise) / ($data_fall + $data_rise) - 1.0) * 100.0}]]]
        }
    }

    set clock_reason [expr {[dict get $clock by] eq "equal" ? "equal delay" : "delay limit towards equal delay"}]
    foreach {cells step reason corner} [list \
            "Data cells" $data_step "minimum delay" $data_corner \
            "Clock cells" $clock_step $clock_reason $clock_corner] {
        lappend chosen_rows [list $cells [format %.1f [sizing::ratio $step]] [pfet_text $step $sizing::nfet_width] \
            [pfet_text $step [expr {2 * $sizing::nfet_width}]] "$reason, default pair, $corner"]
    }

    set second_rows {}
    foreach edge {tpHL tpLH} sweep [dict get $second sweep] value [dict get $second delays] \
            difference [dict get $second differences] {
        lappend second_rows [list $edge [format %.2f [picoseconds $sweep]] \
            [format %.2f [picoseconds $value]] [format %+.2f $difference]]
    }

    return [concat \
        [list ".. Generated by make sizing from benches/sizing.tcl. Do not edit." ""] \
        [sizing::table_block "Ratios found by the sweep" \
             {Pair Corner "Minimum-delay ratio" "Mean delay at minimum (ps)" \
                  "Equal-delay ratio" "Symmetric-VTC ratio"} $figure_rows] \
        [sizing::table_block "Symmetric-VTC ratio against the hand calculations at VDD/2" \
             {Pair Corner "Symmetric-VTC ratio" "In/Ip at 0.42 um" "Drawn pFET (fingers x um)" \
                  "Hand ratio" "Difference (%)"} $hand_rows] \
        [sizing::table_block "Chosen ratios" \
             {Cells Wp/Wn "pFET at Wn = 0.42 um (fingers x um)" "pFET at Wn = 0.84 um (fingers x um)" \
                  "Set by"} $chosen_rows] \
        [sizing::table_block [format "Second simulation, default pair, %s, ratio %.1f" $data_corner \
                          [sizing::ratio $data_step]] \
             {Delay "Sweep (ps)" "Second deck (ps)" "Difference (%)"} $second_rows] \
        [lrange [sizing::table_block "Default pair at the chosen ratios" \
             {Corner "tpLH less tpHL, data cells (ps)" "tpLH less tpHL, clock cells (ps)" \
                  "Mean delay, clock over data cells (%)"} $default_rows] 0 end-1]]
}

proc main {arguments} {
    global corners pairs edges_ps runs outputs data_corner clock_corner \
        clock_delay_factor hand_limit_percent second_limit_percent

    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        error "usage: tclsh benches/sizing.tcl OUTDIR ?KIT?"
    }
    set folder [lindex $arguments 0]
    set kit [expr {[llength $arguments] == 2 ? [lindex $arguments 1] : "sky130A"}]
    if {![info exists ::env(PDK_ROOT)]} {
        error "sizing: PDK_ROOT is not set"
    }
    set libraries [dict create]
    dict for {corner_name corner} $corners {
        dict set libraries $corner_name \
            [sizing::model_library $::env(PDK_ROOT) $kit [dict get $corner section]]
    }
    file delete [file join $folder sizing_table.rst]

    # sweep decks
    set runs [dict create]
    set order {}
    foreach kind {chains thresholds} {
        dict for {pair_name pair} $pairs {
            dict for {corner_name corner} $corners {
                set library [dict get $libraries $corner_name]
                set run [list $pair_name $corner_name $kind]
                set deck [expr {$kind eq "chains"
                                ? [chain_deck $library $corner $pair]
                                : [threshold_deck $library $corner $pair]}]
                add_run $run $folder $deck [sizing::steps]
                lappend order $run
            }
        }
    }

    # sweep
    # .meas cards print WHEN and param results with this many decimals. A meas
    # command in a control block keeps only seven significant digits.
    set ::env(NGSPICE_MEAS_PRECISION) 15
    array unset outputs
    simulate $order

    # read back
    set edges {}
    foreach edge $edges_ps {
        lappend edges [expr {$edge * 1e-12}]
    }
    set results [dict create]
    dict for {pair_name pair} $pairs {
        dict for {corner_name corner} $corners {
            set vdd [dict get $corner vdd]
            set chains [sizing::read_chains $outputs([list $pair_name $corner_name chains]) \
                            $pair_name $corner_name [sizing::steps] $edges]
            set thresholds [sizing::read_thresholds $outputs([list $pair_name $corner_name thresholds]) \
                                $pair_name $corner_name [sizing::steps] $vdd]
            dict set results [list $pair_name $corner_name] [dict create \
                chains $chains thresholds $thresholds \
                figures [sizing::figures [sizing::steps] $chains $thresholds $vdd]]
        }
    }
    netlist::write_lines [file join $folder sizing.csv] [csv_lines $results]

    # chosen ratios
    set data_figure [dict get $results [list default $data_corner] figures minimum]
    if {![sizing::reached $data_figure]} {
        error "sizing: pair default, corner $data_corner: data ratio [sizing::describe $data_figure %.1f]"
    }
    set data_step [sizing::nearest_step [dict get $data_figure ratio]]
    set points {}
    dict for {step delays} [dict get $results [list default $clock_corner] chains] {
        lappend points [list [sizing::ratio $step] {*}$delays]
    }
    set clock [sizing::clock_ratio $points $clock_delay_factor]
    if {![sizing::reached $clock]} {
        error "sizing: pair default, corner $clock_corner: clock ratio [sizing::describe $clock %.1f]"
    }

    # check decks
    set order {}
    dict for {pair_name pair} $pairs {
        dict for {corner_name corner} $corners {
            set symmetric [dict get $results [list $pair_name $corner_name] figures symmetric]
            set step ""
            set steps {10}
            if {[sizing::reached $symmetric]} {
                set step [sizing::nearest_step [dict get $symmetric ratio]]
                lappend steps $step
            }
            set run [list $pair_name $corner_name hand]
            add_run $run $folder [hand_deck [dict get $libraries $corner_name] $corner $pair $step] $steps
            lappend order $run
        }
    }
    set run [list default $data_corner second]
    add_run $run $folder [second_deck [dict get $libraries $data_corner] \
        [dict get $corners $data_corner] [dict get $pairs default] $data_step] [list $data_step]
    lappend order $run
    simulate $order

    # hand calculations
    dict for {key result} $results {
        lassign $key pair_name corner_name
        set symmetric [dict get $result figures symmetric]
        set text $outputs([list $pair_name $corner_name hand])
        if {![sizing::reached $symmetric]} {
            lassign [sizing::read_currents $text $pair_name $corner_name] nfet pfet
            dict set results $key hand [dict create textbook [expr {$nfet / $pfet}]]
            continue
        }
        set step [sizing::nearest_step [dict get $symmetric ratio]]
        lassign [sizing::read_currents $text $pair_name $corner_name $step] nfet pfet drawn_pfet
        lassign [lindex [drawn $step] 0] count finger
        set ratio [sizing::hand_ratio $nfet $drawn_pfet [expr {$count * $finger}] $sizing::nfet_width]
        set difference [sizing::agreement "hand ratio" $ratio [dict get $symmetric ratio] \
                            $hand_limit_percent "pair $pair_name, corner $corner_name"]
        dict set results $key hand [dict create textbook [expr {$nfet / $pfet}] \
            step $step ratio $ratio difference $difference]
    }

    # second simulation
    set where [sizing::where default $data_corner $data_step]
    set delays [sizing::read_second $outputs($run) default $data_corner $data_step]
    set sweep [dict get $results [list default $data_corner] chains $data_step]
    set differences {}
    foreach edge {tpHL tpLH} value $delays reference $sweep {
        lappend differences [sizing::agreement "$edge of the second simulation" $value $reference \
                                 $second_limit_percent $where]
    }
    set second [dict create sweep $sweep delays $delays differences $differences]

    # table
    netlist::write_lines [file join $folder sizing_table.rst] [table_lines $results $data_step $clock $second]

    dict for {key result} $results {
        set figures [dict get $result figures]
        puts [format "%-8s %-13s minimum %-4s equal %-26s symmetric %s" {*}$key \
                  [sizing::describe [dict get $figures minimum] %.1f] \
                  [sizing::describe [dict get $figures equal] %.2f] \
                  [sizing::describe [dict get $figures symmetric] %.2f]]
    }
    foreach cells {"data cells" "clock cells"} step [list $data_step [dict get $clock step]] {
        puts [format "%-11s Wp/Wn %.1f, pFET %s um at Wn 0.42 um, %s um at Wn 0.84 um" $cells \
                  [sizing::ratio $step] [pfet_text $step $sizing::nfet_width] \
                  [pfet_text $step [expr {2 * $sizing::nfet_width}]]]
    }
    dict for {key result} $results {
        set hand [dict get $result hand]
        if {[dict exists $hand ratio]} {
            puts [format "hand ratio %-8s %-13s %.3f, sweep %.3f, %+.2f %%" {*}$key [dict get $hand ratio] \
                      [dict get $result figures symmetric ratio] [dict get $hand difference]]
        }
    }
    foreach edge {tpHL tpLH} value $delays reference $sweep difference $differences {
        puts [format "second simulation %s %.3f ps, sweep %.3f ps, %+.3f %%" $edge \
                  [picoseconds $value] [picoseconds $reference] $difference]
    }
}

if {[catch {main $argv} message]} {
    puts stderr $message
    exit 1
}
