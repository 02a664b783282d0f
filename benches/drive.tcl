set here [file dirname [file normalize [info script]]]
source [file join $here sizing_pick.tcl]
source [file join $here netlist.tcl]

namespace eval drive {
    variable pairs {
        SI_INV_X1 {kit sky130_fd_sc_hd__inv_1 loads_ff {5 20} second_ff 20}
        SI_INV_X2 {kit sky130_fd_sc_hd__inv_2 loads_ff {5 20 50} second_ff 20}
        SI_INV_X4 {kit sky130_fd_sc_hd__inv_4 loads_ff {10 40 100} second_ff 40}
    }
    variable corner {name tt_025C_1v80 section tt temperature 25 vdd 1.80}
    variable kit_lef {sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef}
    variable ramp_ps 62.5
    variable edges_ps {200 1200}
    variable stop_ps 2200
    variable energy_from_ps 100
    variable reference_ff 2
    variable second_limit_percent 1
    variable energy_limit_percent 3
    variable reference_limit_percent 0.5
}

proc drive::edge_name {edge} {
    return [expr {$edge eq "fall" ? "falling" : "rising"}]
}

proc drive::where {cell load {edge ""}} {
    set text "cell $cell, load $load fF"
    if {$edge ne ""} {
        append text ", [edge_name $edge] output"
    }
    return $text
}

# pairs

# each of our cells followed by its kit cell
proc drive::cells {} {
    variable pairs
    set cells {}
    dict for {ours pair} $pairs {
        lappend cells $ours [dict get $pair kit]
    }
    return $cells
}

# our cell of the pair that a cell belongs to
proc drive::pair_of {cell} {
    variable pairs
    dict for {ours pair} $pairs {
        if {$cell in [list $ours [dict get $pair kit]]} {
            return $ours
        }
    }
    error "drive: $cell is not a cell of the comparison"
}

# the loads of a cell's pair, least first
proc drive::loads {cell} {
    variable pairs
    set loads [dict get $pairs [pair_of $cell] loads_ff]
    foreach load $loads {
        if {![string is integer -strict $load] || $load <= 0} {
            error "drive: cell $cell: a load of '$load' fF is no whole number of femtofarads"
        }
    }
    if {[llength [lsort -unique -integer $loads]] < 2} {
        error "drive: cell $cell: the energy step needs two different loads, not '$loads'"
    }
    return [lsort -integer $loads]
}

proc drive::kit_of {ours} {
    variable pairs
    if {![dict exists $pairs $ours]} {
        error "drive: $ours is none of our cells in the comparison"
    }
    return [dict get $pairs $ours kit]
}

proc drive::second_load {ours} {
    variable pairs
    set load [dict get $pairs [pair_of $ours] second_ff]
    if {$load ni [loads $ours]} {
        error "drive: cell $ours: the second simulation's load '$load' fF is none of its loads"
    }
    return $load
}

# decks

proc drive::tag {cell load} {
    set index [lsearch -exact [cells] $cell]
    if {$index < 0} {
        error "drive: $cell is not a cell of the comparison"
    }
    return "c[expr {$index + 1}]_$load"
}

proc drive::input_source {tag vdd} {
    variable ramp_ps
    variable edges_ps
    lassign $edges_ps rise fall
    return [format "Vin_%s in_%s 0 pwl(0 0 %sp 0 %sp %s %sp %s %sp 0)" $tag $tag \
                $rise [expr {$rise + $ramp_ps}] $vdd $fall $vdd [expr {$fall + $ramp_ps}]]
}

proc drive::point_lines {tag ports cell load vdd} {
    variable edges_ps
    variable stop_ps
    variable energy_from_ps
    set half [expr {$vdd / 2.0}]
    set nets [dict create A in_$tag Y out_$tag VGND 0 VNB 0 VPWR supply_$tag VPB supply_$tag]
    set lines [list \
        [input_source $tag $vdd] \
        "Vsupply_$tag supply_$tag 0 $vdd" \
        [netlist::instance_line drive $cell $ports $nets X$tag] \
        "Cload_$tag out_$tag 0 ${load}f" \
        ".meas tran fall_$tag trig v(in_$tag) val=$half rise=1 targ v(out_$tag) val=$half fall=1" \
        ".meas tran rise_$tag trig v(in_$tag) val=$half fall=1 targ v(out_$tag) val=$half rise=1" \
        ".meas tran supply_$tag integ i(vsupply_$tag) from=${energy_from_ps}p to=${stop_ps}p" \
        ".meas tran input_$tag integ i(vin_$tag) from=${energy_from_ps}p to=[lindex $edges_ps 1]p"]
    foreach name {fall rise supply input} {
        lappend lines ".meas tran ${name}_${tag}_value param='${name}_$tag'"
    }
    return $lines
}

proc drive::deck_head {title library includes} {
    variable corner
    set lines [list "* $title" ".lib $library [dict get $corner section]"]
    foreach path $includes {
        lappend lines ".include $path"
    }
    lappend lines ".temp [dict get $corner temperature]" ".option klu reltol=1e-4"
    return $lines
}

# Every cell and load has its own input and supply source, so that each
# point's input charge and supply energy are read apart. A plain capacitor
# on a source of its own checks the input-charge reading.
proc drive::main_deck {library netlists ports} {
    variable corner
    variable reference_ff
    variable edges_ps
    variable energy_from_ps
    variable stop_ps
    set vdd [dict get $corner vdd]
    set lines [deck_head "drive comparison" $library [lmap cell [cells] {dict get $netlists $cell}]]
    foreach cell [cells] {
        foreach load [loads $cell] {
            lappend lines {*}[point_lines [tag $cell $load] [dict get $ports $cell] $cell $load $vdd]
        }
    }
    lappend lines \
        [input_source reference $vdd] \
        "Creference in_reference 0 ${reference_ff}f" \
        ".meas tran input_reference integ i(vin_reference) from=${energy_from_ps}p to=[lindex $edges_ps 1]p" \
        ".meas tran input_reference_value param='input_reference'" \
        ".control" "tran 1p ${stop_ps}p 0 1p" "quit" ".endc" ".end"
    return $lines
}

# The second deck holds one point alone, and its delays are taken by the
# bench from the written waveforms rather than by .meas cards.
proc drive::second_deck {library netlists ports cell load} {
    variable corner
    variable stop_ps
    set tag [tag $cell $load]
    set vdd [dict get $corner vdd]
    set lines [deck_head "drive second simulation" $library [list [dict get $netlists $cell]]]
    lappend lines \
        [input_source $tag $vdd] \
        "Vsupply_$tag supply_$tag 0 $vdd" \
        [netlist::instance_line drive $cell [dict get $ports $cell] \
             [dict create A in_$tag Y out_$tag VGND 0 VNB 0 VPWR supply_$tag VPB supply_$tag] X$tag] \
        "Cload_$tag out_$tag 0 ${load}f" \
        ".control" "set wr_singlescale" "tran 1p ${stop_ps}p 0 1p" \
        "wrdata second.txt v(in_$tag) v(out_$tag)" "quit" ".endc" ".end"
    return $lines
}

# reading

# A .meas card whose output never crosses its level prints a failed line,
# and the param card that repeats it prints 'failed'.
proc drive::check_switching {text points} {
    foreach line [split $text \n] {
        if {[regexp {^\s*\.meas\s+tran\s+(fall|rise)_(c[0-9]+_[0-9]+)\s.*failed!\s*$} $line -> edge tag]} {
            if {![dict exists $points $tag]} {
                error "drive: a failed measurement of an unknown point $tag"
            }
            lassign [dict get $points $tag] cell load
            error "drive: [where $cell $load $edge]: the output does not cross 50 % of VDD"
        }
    }
}

proc drive::read_main {text status points vdd} {
    check_switching $text $points
    netlist::check_log drive $text $status "drive comparison"
    set values [sizing::parse_values $text]
    set results [dict create]
    dict for {tag point} $points {
        lassign $point cell load
        foreach edge {fall rise} {
            set delay [sizing::value $values ${edge}_${tag}_value [where $cell $load $edge] drive]
            if {$delay <= 0.0} {
                error "drive: [where $cell $load $edge]: a delay of $delay s"
            }
            dict set results $cell $load $edge $delay
        }
        set charge [sizing::value $values supply_${tag}_value [where $cell $load] drive]
        set input [sizing::value $values input_${tag}_value [where $cell $load] drive]
        if {$charge >= 0.0 || $input >= 0.0} {
            error "drive: [where $cell $load]: the supply or the input source takes charge back over the cycle"
        }
        dict set results $cell $load energy [expr {-$charge * $vdd}]
        dict set results $cell $load input [expr {-$input / $vdd}]
    }
    set reference [sizing::value $values input_reference_value "reference capacitor" drive]
    dict set results reference [expr {-$reference / $vdd}]
    return $results
}

# wrdata with one scale writes the time, the input and the output a line
proc drive::read_waveform {text where} {
    set number {[-+]?[0-9]\.[0-9]{11,}[eE][-+][0-9]+}
    set samples {}
    set count 0
    foreach line [split $text \n] {
        incr count
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp "^\\s*($number)\\s+($number)\\s+($number)\\s*\$" $line -> time input output]} {
            error "drive: $where: cannot read line $count '[string trim $line]' of the second waveform"
        }
        if {[llength $samples] && $time <= [lindex $samples end 0]} {
            error "drive: $where: the second waveform goes back in time at line $count"
        }
        lappend samples [list [expr {double($time)}] [expr {double($input)}] [expr {double($output)}]]
    }
    if {[llength $samples] < 3} {
        error "drive: $where: the second waveform holds [llength $samples] points"
    }
    return $samples
}

# first time after start where the column crosses level in the given sense
proc drive::crossing {samples column level sense start where} {
    set index [expr {$column eq "input" ? 1 : 2}]
    set previous ""
    foreach sample $samples {
        set time [lindex $sample 0]
        set value [lindex $sample $index]
        if {$time >= $start && $previous ne ""} {
            lassign $previous before_time before_value
            set crossed [expr {$sense eq "rise" ? $before_value < $level && $value >= $level
                                                : $before_value > $level && $value <= $level}]
            if {$crossed} {
                return [expr {$before_time + ($time - $before_time) * ($level - $before_value)
                              / ($value - $before_value)}]
            }
        }
        set previous [list $time $value]
    }
    error "drive: $where: the $column does not [expr {$sense eq "rise" ? "rise" : "fall"}] through $level V"
}

proc drive::second_delays {samples vdd cell load} {
    variable edges_ps
    set half [expr {$vdd / 2.0}]
    set delays [dict create]
    foreach edge {fall rise} start $edges_ps input_sense {rise fall} {
        set where [where $cell $load $edge]
        set start [expr {$start * 1e-12}]
        set input [crossing $samples input $half $input_sense $start $where]
        set output [crossing $samples output $half $edge $input $where]
        dict set delays $edge [expr {$output - $input}]
    }
    return $delays
}

# a macro's area from its SIZE, in a LEF file of one or many macros
proc drive::lef_area {text cell where} {
    set inside 0
    set sizes {}
    foreach line [split $text \n] {
        if {[regexp {^\s*MACRO\s+(\S+)\s*$} $line -> name]} {
            set inside [expr {$name eq $cell}]
        } elseif {$inside && [regexp {^\s*END\s+(\S+)\s*$} $line -> name] && $name eq $cell} {
            set inside 0
        } elseif {$inside && [regexp {^\s*SIZE\s+(.*)$} $line -> size]} {
            lappend sizes [string trim $size]
        }
    }
    if {[llength $sizes] != 1} {
        error "drive: cell $cell: $where gives [llength $sizes] sizes, not one"
    }
    set size [lindex $sizes 0]
    if {![regexp {^([0-9]+\.[0-9]+)\s+BY\s+([0-9]+\.[0-9]+)\s*;$} $size -> width height]
            || $width <= 0.0 || $height <= 0.0} {
        error "drive: cell $cell: cannot read the size '$size' in $where"
    }
    return [expr {$width * $height}]
}

# our cells from their own LEF views, the kit's from its library LEF
proc drive::areas {lef_folder kit_path} {
    variable pairs
    if {![file readable $kit_path]} {
        error "drive: the kit has no LEF library at $kit_path"
    }
    set kit_text [netlist::read_text $kit_path]
    set areas [dict create]
    dict for {ours pair} $pairs {
        set path [file join $lef_folder $ours.lef]
        if {![file readable $path]} {
            error "drive: cell $ours: no LEF view at $path"
        }
        dict set areas $ours [lef_area [netlist::read_text $path] $ours $path]
        set kit [dict get $pair kit]
        dict set areas $kit [lef_area $kit_text $kit $kit_path]
    }
    return $areas
}

# figures

proc drive::no_slower {ours kit} {
    foreach value [list $ours $kit] {
        if {![string is double -strict $value] || $value <= 0.0} {
            error "drive: cannot compare the delays '$ours' and '$kit'"
        }
    }
    return [expr {$ours <= $kit ? "yes" : "no"}]
}

proc drive::difference {ours kit} {
    return [expr {($ours - $kit) / $kit * 100.0}]
}

# The point where our cell is furthest behind its kit cell, or least ahead
# of it, as its load, its edge, the difference in percent and our delay
# less the kit's.
proc drive::closest {results ours} {
    set kit [kit_of $ours]
    set found {}
    foreach load [loads $ours] {
        foreach edge {fall rise} {
            set mine [dict get $results $ours $load $edge]
            set theirs [dict get $results $kit $load $edge]
            no_slower $mine $theirs
            set difference [difference $mine $theirs]
            if {![llength $found] || $difference > [lindex $found 2]} {
                set found [list $load $edge $difference [expr {$mine - $theirs}]]
            }
        }
    }
    return $found
}

# a sentence under each pair's delays
proc drive::verdict {results ours} {
    set kit [kit_of $ours]
    set slower 0
    set count 0
    foreach load [loads $ours] {
        foreach edge {fall rise} {
            incr count
            if {[no_slower [dict get $results $ours $load $edge] [dict get $results $kit $load $edge]] eq "no"} {
                incr slower
            }
        }
    }
    lassign [closest $results $ours] load edge difference delay
    set point "$load fF, [edge_name $edge] output"
    if {!$slower} {
        return [format "%s is no slower than %s at any point. It comes closest at %s, %.2f %% (%.2f ps) ahead." \
                    $ours [short_name $kit] $point [expr {abs($difference)}] [expr {abs($delay) * 1e12}]]
    }
    return [format "%s is slower than %s at %d of %d points, by up to %.2f %% (%.2f ps) at %s." \
                $ours [short_name $kit] $slower $count $difference [expr {$delay * 1e12}] $point]
}

# The load's share of the supply energy per cycle is C VDD^2, so the step
# between two loads is the hand calculation of the energy reading.
proc drive::energy_check {results cell vdd} {
    variable energy_limit_percent
    set loads [loads $cell]
    set small [lindex $loads 0]
    set large [lindex $loads end]
    set step [expr {[dict get $results $cell $large energy] - [dict get $results $cell $small energy]}]
    set hand [expr {($large - $small) * 1e-15 * $vdd * $vdd}]
    return [sizing::agreement "the supply energy from $small to $large fF" $step $hand \
                $energy_limit_percent "cell $cell" "by hand, (C2 - C1) VDD^2" drive]
}

proc drive::reference_check {results} {
    variable reference_ff
    variable reference_limit_percent
    return [sizing::agreement "the input capacitance read on a plain capacitor" \
                [dict get $results reference] [expr {$reference_ff * 1e-15}] \
                $reference_limit_percent "reference capacitor" "as drawn" drive]
}

proc drive::second_check {results delays cell load} {
    variable second_limit_percent
    set checks {}
    foreach edge {fall rise} {
        lappend checks $edge [sizing::agreement "the delay" [dict get $results $cell $load $edge] \
            [dict get $delays $edge] $second_limit_percent [where $cell $load $edge] \
            "from the second waveform" drive]
    }
    return $checks
}

# table

proc drive::short_name {cell} {
    return [regsub {^sky130_fd_sc_hd__} $cell ""]
}

proc drive::table_lines {command results areas checks} {
    variable pairs
    variable corner
    variable ramp_ps
    set vdd [dict get $corner vdd]
    set lines [list ".. Generated by make drive from benches/drive.tcl. Do not edit." ""]
    dict for {ours pair} $pairs {
        set kit [dict get $pair kit]
        set loads [loads $ours]

        # delays
        set rows {}
        foreach load $loads {
            foreach edge {fall rise} {
                set mine [dict get $results $ours $load $edge]
                set theirs [dict get $results $kit $load $edge]
                lappend rows [list $load [edge_name $edge] \
                    [format %.1f [expr {$mine * 1e12}]] [format %.1f [expr {$theirs * 1e12}]] \
                    [format %+.1f [difference $mine $theirs]] [no_slower $mine $theirs]]
            }
        }
        lappend lines ".. table:: Delays of $ours and [short_name $kit] at [dict get $corner name], input ramp $ramp_ps ps from 0 to VDD" "" \
            {*}[indent [sizing::simple_table [list "Load (fF)" "Output" "$ours (ps)" "[short_name $kit] (ps)" \
                                                  "Difference (%)" "No slower"] $rows]] "" \
            [verdict $results $ours] ""

        # input, area and energy
        set rows {}
        foreach cell [list $ours $kit] {
            set row [list [short_name $cell] [format %.2f [expr {[dict get $results $cell [lindex $loads 0] input] * 1e15}]] \
                [format %.2f [dict get $areas $cell]]]
            foreach load $loads {
                set energy [dict get $results $cell $load energy]
                lappend row [format %.1f [expr {$energy * 1e15}]] \
                    [format %.1f [expr {($energy - $load * 1e-15 * $vdd ** 2) * 1e15}]]
            }
            lappend rows $row
        }
        set header [list "Cell" "Input capacitance (fF)" "Area (um2)"]
        foreach load $loads {
            lappend header "Energy at $load fF (fJ)" "Beyond the load at $load fF (fJ)"
        }
        lappend lines ".. table:: Input capacitance at [lindex $loads 0] fF, area and supply energy per cycle of $ours and [short_name $kit]" "" \
            {*}[indent [sizing::simple_table $header $rows]] ""
    }

    # checks
    set rows {}
    foreach {name value reference difference} $checks {
        if {abs($difference) < 0.005} {
            set difference 0.0
        }
        lappend rows [list $name $value $reference [format %+.2f $difference]]
    }
    lappend lines ".. table:: Checks" "" \
        {*}[indent [sizing::simple_table {Check Bench Reference "Difference (%)"} $rows]] "" \
        "Made by ``$command``."
    return $lines
}

proc drive::indent {lines} {
    return [lmap line $lines {expr {$line eq "" ? "" : "   $line"}}]
}

# running

proc drive::start {folder deck} {
    file mkdir $folder
    netlist::write_lines [file join $folder deck.cir] $deck
    netlist::spiceinit $folder
    set previous [pwd]
    cd $folder
    set channel [open |[list ngspice -b deck.cir 2>@1] r]
    cd $previous
    return $channel
}

proc drive::finish {channel folder} {
    set text [read $channel]
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    netlist::write_lines [file join $folder ngspice.log] [list $text]
    return [list $text $status]
}

proc drive::main {arguments} {
    variable pairs
    variable corner
    variable reference_ff
    variable kit_lef
    if {[llength $arguments] != 3} {
        error "usage: tclsh benches/drive.tcl NETLISTS LEF OUTDIR"
    }
    lassign [lmap argument $arguments {file normalize $argument}] netlist_folder lef_folder folder
    set netlists [dict create]
    set ports [dict create]
    foreach cell [cells] {
        set path [file join $netlist_folder $cell.spice]
        if {![file readable $path]} {
            error "drive: cell $cell: no extracted netlist at $path"
        }
        dict set netlists $cell $path
        dict set ports $cell [netlist::ports drive [split [netlist::read_text $path] \n] $cell]
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "drive: PDK_ROOT is not set"
    }
    set library [sizing::model_library $::env(PDK_ROOT) sky130A [dict get $corner section]]
    set areas [areas $lef_folder [file join $::env(PDK_ROOT) {*}$kit_lef]]
    set points [dict create]
    foreach cell [cells] {
        foreach load [loads $cell] {
            dict set points [tag $cell $load] [list $cell $load]
        }
    }
    set seconds [dict map {ours pair} $pairs {second_load $ours}]

    # every deck at once, one thread each
    set ::env(NGSPICE_MEAS_PRECISION) 15
    set main_folder [file join $folder main]
    set main [start $main_folder [main_deck $library $netlists $ports]]
    set runs [dict create]
    dict for {ours load} $seconds {
        set second_folder [file join $folder second $ours]
        file delete [file join $second_folder second.txt]
        dict set runs $ours [list $second_folder \
            [start $second_folder [second_deck $library $netlists $ports $ours $load]]]
    }
    lassign [finish $main $main_folder] main_text main_status
    set logs [dict map {ours run} $runs {finish [lindex $run 1] [lindex $run 0]}]

    # read back
    set vdd [dict get $corner vdd]
    set results [read_main $main_text $main_status $points $vdd]
    set delays [dict create]
    dict for {ours load} $seconds {
        set where "[where $ours $load], second simulation"
        netlist::check_log drive {*}[dict get $logs $ours] $where
        set waveform [file join [lindex [dict get $runs $ours] 0] second.txt]
        if {![file readable $waveform]} {
            error "drive: $where: ngspice wrote no waveform"
        }
        dict set delays $ours [second_delays [read_waveform [netlist::read_text $waveform] $where] $vdd \
                                   $ours $load]
    }

    # checks
    set checks {}
    dict for {ours load} $seconds {
        foreach {edge difference} [second_check $results [dict get $delays $ours] $ours $load] {
            lappend checks "[short_name $ours] $load fF, [edge_name $edge] output, second simulation" \
                [format "%.2f ps" [expr {[dict get $results $ours $load $edge] * 1e12}]] \
                [format "%.2f ps" [expr {[dict get $delays $ours $edge] * 1e12}]] $difference
        }
    }
    foreach cell [cells] {
        set loads [loads $cell]
        set small [lindex $loads 0]
        set large [lindex $loads end]
        set difference [energy_check $results $cell $vdd]
        lappend checks "[short_name $cell] energy step from $small to $large fF, by hand" \
            [format "%.2f fJ" [expr {([dict get $results $cell $large energy]
                                      - [dict get $results $cell $small energy]) * 1e15}]] \
            [format "%.2f fJ" [expr {($large - $small) * $vdd * $vdd}]] $difference
    }
    lappend checks "input capacitance of a plain capacitor" \
        [format "%.3f fF" [expr {[dict get $results reference] * 1e15}]] \
        [format "%.3f fF" $reference_ff] [reference_check $results]

    file mkdir $folder
    netlist::write_lines [file join $folder drive_table.rst] \
        [table_lines "make drive" $results $areas $checks]
    foreach cell [cells] {
        foreach load [loads $cell] {
            puts [format "%-24s %3d fF  fall %7.2f ps  rise %7.2f ps  energy %6.2f fJ  input %5.3f fF" \
                      $cell $load [expr {[dict get $results $cell $load fall] * 1e12}] \
                      [expr {[dict get $results $cell $load rise] * 1e12}] \
                      [expr {[dict get $results $cell $load energy] * 1e15}] \
                      [expr {[dict get $results $cell $load input] * 1e15}]]
        }
    }
    dict for {ours pair} $pairs {
        puts [verdict $results $ours]
    }
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {drive::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
