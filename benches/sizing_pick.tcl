namespace eval sizing {
    variable first_step 10
    variable last_step 120
    variable nfet_width 420
}

# Ratios are counted in tenths and divided once, so that no ratio carries
# a rounding error summed over the sweep.
proc sizing::steps {} {
    variable first_step
    variable last_step
    set steps {}
    for {set step $first_step} {$step <= $last_step} {incr step} {
        lappend steps $step
    }
    return $steps
}

proc sizing::ratio {step} {
    return [expr {$step / 10.0}]
}

proc sizing::nearest_step {ratio} {
    return [expr {int(round($ratio * 10.0))}]
}

proc sizing::tag {step} {
    return [format r%03d $step]
}

# widths

# Widths are kept in whole nanometres, so that fingers land on the grid
# without a rounding error.
proc sizing::nanometres {micrometres} {
    set nanometres [expr {round($micrometres * 1000.0)}]
    if {abs($micrometres * 1000.0 - $nanometres) > 1e-6} {
        error "sizing: $micrometres um is not a whole number of nanometres"
    }
    return $nanometres
}

proc sizing::micrometres {nanometres} {
    return [format %d.%03d [expr {$nanometres / 1000}] [expr {$nanometres % 1000}]]
}

proc sizing::pfet_width {step {nfet_width ""}} {
    if {$nfet_width eq ""} {
        set nfet_width $sizing::nfet_width
    }
    if {($nfet_width * $step) % 10} {
        error [format "sizing: ratio %.1f of Wn %s um is not a whole number of nanometres" \
                   [ratio $step] [micrometres $nfet_width]]
    }
    return [expr {$nfet_width * $step / 10}]
}

proc sizing::fingers {width band grid} {
    foreach value [list $width $band $grid] {
        if {![string is entier -strict $value] || $value <= 0} {
            error "sizing: cannot split '$width' nm into fingers of '$band' nm on a '$grid' nm grid"
        }
    }
    if {$band % $grid} {
        error "sizing: a band of $band nm is off the $grid nm grid"
    }
    set count [expr {($width + $band - 1) / $band}]
    set finger [expr {(2 * $width + $count * $grid) / (2 * $count * $grid) * $grid}]
    return [list $count $finger]
}

proc sizing::describe_fingers {fingers} {
    lassign $fingers count finger
    return "$count x [micrometres $finger]"
}

proc sizing::model_library {pdk_root kit section} {
    set path [file join $pdk_root $kit libs.tech combined sky130.lib.spice]
    if {![file readable $path]} {
        error "sizing: kit $kit has no combined model library under PDK_ROOT"
    }
    if {![regexp {^[a-z_]+$} $section]} {
        error "sizing: kit $kit has no corner '$section'"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -line "^\\.lib\\s+$section\\s*\$" $text]} {
        error "sizing: kit $kit has no corner '$section'"
    }
    return $path
}

# values and checks

proc sizing::where {pair corner step} {
    return [format "pair %s, corner %s, ratio %.1f" $pair $corner [ratio $step]]
}

proc sizing::parse_values {text} {
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict lappend values [string tolower $name] $value
        }
    }
    return $values
}

proc sizing::value {values name where {bench sizing}} {
    if {![dict exists $values $name]} {
        error "$bench: $where: no value for $name"
    }
    set found [dict get $values $name]
    if {[llength $found] != 1} {
        error "$bench: $where: $name printed [llength $found] times"
    }
    set text [lindex $found 0]
    # below 12 significant digits ngspice has rounded the value for printing
    if {![regexp {^[-+]?[0-9]\.([0-9]+)[eE][-+][0-9]+$} $text -> decimals]
            || [string length $decimals] < 11
            || ![string is double -strict $text]} {
        error "$bench: $where: cannot read '$text' for $name"
    }
    return [expr {double($text)}]
}

proc sizing::check_log {text status pair corner steps} {
    set step [lindex $steps 0]
    if {[string trim $text] eq ""} {
        error "sizing: [where $pair $corner $step]: ngspice printed nothing"
    }
    set lines [split $text \n]
    set modelname [lsearch -glob $lines "*could not find a valid modelname*"]
    if {$modelname < 0 && $status == 0} {
        return
    }

    # ngspice names the device or node on the error line or just before it
    set first [expr {$modelname >= 0 ? $modelname : [lsearch -regexp $lines {^\s*Error}]}]
    if {$first >= 0} {
        foreach line [lrange $lines [expr {max(0, $first - 2)}] [expr {$first + 2}]] {
            if {[regexp {_r([0-9]{3})\M} $line -> digits]} {
                scan $digits %d step
                break
            }
        }
    }
    set where [where $pair $corner $step]
    if {$modelname >= 0} {
        error "sizing: $where: no model bin for a device width"
    }
    if {$first >= 0} {
        error "sizing: $where: ngspice failed: [string trim [lindex $lines $first]]"
    }
    error "sizing: $where: ngspice exited with status $status"
}

proc sizing::read_chains {text pair corner steps edges} {
    check_log $text 0 $pair $corner $steps
    lassign $edges first_edge second_edge
    set values [parse_values $text]
    set chains [dict create]
    foreach step $steps {
        set where [where $pair $corner $step]
        set tag [tag $step]
        foreach name {n1fall n2rise n1rise n2fall} {
            set time($name) [value $values ${name}_$tag $where]
        }
        if {!($first_edge < $time(n1fall) && $time(n1fall) < $time(n2rise)
              && $time(n2rise) < $second_edge && $second_edge < $time(n1rise)
              && $time(n1rise) < $time(n2fall))} {
            error "sizing: $where: chain edges out of order"
        }
        dict set chains $step [list \
            [expr {$time(n2fall) - $time(n1rise)}] \
            [expr {$time(n2rise) - $time(n1fall)}]]
    }
    return $chains
}

proc sizing::read_thresholds {text pair corner steps vdd} {
    check_log $text 0 $pair $corner $steps
    set values [parse_values $text]
    set thresholds [dict create]
    foreach step $steps {
        set where [where $pair $corner $step]
        set threshold [value $values threshold_[tag $step] $where]
        if {$threshold <= 0.0 || $threshold >= $vdd} {
            error "sizing: $where: switching threshold $threshold V outside the supply"
        }
        dict set thresholds $step $threshold
    }
    return $thresholds
}

# ngspice gives a source's current as flowing in at its positive terminal.
# The nFET draws its current from Vndrain, which reads negative, and each
# pFET drives its current into its own drain source, which reads positive.
proc sizing::read_currents {text pair corner {step ""}} {
    set where "pair $pair, corner $corner, drain currents"
    if {$step ne ""} {
        set where "[where $pair $corner $step], drain currents"
    }
    if {[string trim $text] eq ""} {
        error "sizing: $where: ngspice printed nothing"
    }
    set values [parse_values $text]
    set currents [list [expr {-[value $values i(vndrain) $where]}] [value $values i(vpdrain) $where]]
    if {$step ne ""} {
        lappend currents [value $values i(vdrawn) $where]
    }
    foreach current $currents {
        if {$current <= 0.0} {
            error "sizing: $where: drain currents of the wrong sign"
        }
    }
    return $currents
}

# The trig and targ line keeps seven digits whatever the precision, so the
# deck prints each delay again through a param measurement.
proc sizing::read_second {text pair corner step} {
    check_log $text 0 $pair $corner [list $step]
    set where [where $pair $corner $step]
    set values [parse_values $text]
    set delays {}
    foreach name {tphl_value tplh_value} {
        set delay [value $values $name $where]
        if {$delay <= 0.0} {
            error "sizing: $where: second simulation gives $name of $delay s"
        }
        lappend delays $delay
    }
    return $delays
}

# figures

proc sizing::ascending {points} {
    return [lsort -real -index 0 $points]
}

proc sizing::minimum {points} {
    set points [ascending $points]
    set best 0
    for {set index 1} {$index < [llength $points]} {incr index} {
        if {[lindex $points $index 1] < [lindex $points $best 1]} {
            set best $index
        }
    }
    if {$best == 0} {
        return [list status low ratio [lindex $points 0 0]]
    }
    if {$best == [llength $points] - 1} {
        return [list status high ratio [lindex $points end 0]]
    }
    return [list status reached ratio [lindex $points $best 0] value [lindex $points $best 1]]
}

proc sizing::crossing {points} {
    if {[llength $points] < 2} {
        error "sizing: a crossing needs two points or more"
    }
    set points [ascending $points]
    set found {}
    for {set index 0} {$index < [llength $points] - 1} {incr index} {
        lassign [lindex $points $index] ratio difference
        lassign [lindex $points $index+1] next_ratio next_difference
        if {$difference == 0.0} {
            lappend found $ratio
        } elseif {$difference * $next_difference < 0.0} {
            lappend found [expr {$ratio + ($next_ratio - $ratio)
                                 * $difference / ($difference - $next_difference)}]
        }
    }
    if {[lindex $points end 1] == 0.0} {
        lappend found [lindex $points end 0]
    }
    if {[llength $found] > 1} {
        error "sizing: [llength $found] crossings, at [join $found {, }]"
    }
    if {[llength $found] == 1} {
        return [list status reached ratio [lindex $found 0]]
    }

    # Which end the curve heads for is judged over ten points, so that one
    # model bin edge near an end does not decide it.
    set span [expr {min(10, [llength $points] - 1)}]
    lassign [lindex $points 0] low_ratio low
    lassign [lindex $points end] high_ratio high
    set towards_low [expr {abs($low) < abs([lindex $points $span 1])}]
    set towards_high [expr {abs($high) < abs([lindex $points end-$span 1])}]
    if {$towards_high && !($towards_low && abs($low) < abs($high))} {
        return [list status high ratio $high_ratio]
    }
    if {$towards_low} {
        return [list status low ratio $low_ratio]
    }
    return [list status none ratio [list $low_ratio $high_ratio]]
}

proc sizing::figures {steps chains thresholds vdd} {
    set mean {}
    set skew {}
    set offset {}
    foreach step $steps {
        lassign [dict get $chains $step] fall rise
        set ratio [ratio $step]
        lappend mean [list $ratio [expr {($fall + $rise) / 2.0}]]
        lappend skew [list $ratio [expr {$fall - $rise}]]
        lappend offset [list $ratio [expr {[dict get $thresholds $step] - $vdd / 2.0}]]
    }
    return [list minimum [minimum $mean] equal [crossing $skew] symmetric [crossing $offset]]
}

proc sizing::reached {figure} {
    return [expr {[dict get $figure status] eq "reached"}]
}

proc sizing::describe {figure format} {
    switch -- [dict get $figure status] {
        reached {
            return [format $format [dict get $figure ratio]]
        }
        high {
            return [format "not reached up to %g" [dict get $figure ratio]]
        }
        low {
            return [format "not reached down to %.1f" [dict get $figure ratio]]
        }
        none {
            return [format "not reached from %.1f to %g" {*}[dict get $figure ratio]]
        }
    }
    error "sizing: unknown figure status [dict get $figure status]"
}

# clock ratio

# Each point is {ratio tpHL tpLH}.
proc sizing::clock_ratio {points factor} {
    if {![string is double -strict $factor] || $factor <= 1.0} {
        error "sizing: clock delay factor '$factor' is not a number above 1"
    }
    if {[llength $points] < 3} {
        error "sizing: the clock ratio needs three points or more"
    }
    foreach point $points {
        if {[llength $point] != 3} {
            error "sizing: cannot read clock point '$point'"
        }
        foreach value $point {
            if {![string is double -strict $value]} {
                error "sizing: cannot read clock point '$point'"
            }
        }
    }

    # mean and skew
    set points [ascending $points]
    set means {}
    set skews {}
    foreach point $points {
        lassign $point ratio fall rise
        lappend means [list $ratio [expr {($fall + $rise) / 2.0}]]
        lappend skews [list $ratio [expr {$fall - $rise}]]
    }
    set minimum [minimum $means]
    if {![reached $minimum]} {
        error "sizing: no minimum-delay ratio inside the sweep to start the clock ratio from"
    }
    set from [dict get $minimum ratio]
    set start [lsearch -exact -real -index 0 $means $from]
    set limit [expr {$factor * [dict get $minimum value]}]
    set equal [crossing $skews]

    # direction
    if {[reached $equal]} {
        set direction [expr {[dict get $equal ratio] >= $from ? 1 : -1}]
    } else {
        # where the rising output is the slower one, a wider pFET helps
        lassign [lindex $points $start] ratio fall rise
        set direction [expr {$rise > $fall ? 1 : -1}]
    }

    # delay limit
    set found ""
    for {set index [expr {$start + $direction}]} {$index >= 0 && $index < [llength $means]} \
            {incr index $direction} {
        lassign [lindex $means $index] ratio mean
        if {$mean >= $limit} {
            lassign [lindex $means [expr {$index - $direction}]] previous_ratio previous_mean
            set found [expr {$previous_ratio + ($ratio - $previous_ratio)
                             * ($limit - $previous_mean) / ($mean - $previous_mean)}]
            break
        }
    }

    # first of the two
    if {[reached $equal]} {
        set ratio [dict get $equal ratio]
        if {$found eq "" || abs($ratio - $from) <= abs($found - $from)} {
            return [list status reached ratio $ratio step [nearest_step $ratio] by equal]
        }
    }
    if {$found eq ""} {
        if {$direction > 0} {
            return [list status high ratio [lindex $points end 0]]
        }
        return [list status low ratio [lindex $points 0 0]]
    }
    return [list status reached ratio $found step [nearest_step $found] by delay]
}

# checks

proc sizing::hand_ratio {nfet_current pfet_current pfet_width nfet_width} {
    return [expr {$nfet_current / ($pfet_current / $pfet_width) / $nfet_width}]
}

# The tau estimate uses this check too, with its own bench name and
# reference.
proc sizing::agreement {what value reference limit where {source "from the sweep"} {bench sizing}} {
    foreach number [list $value $reference $limit] {
        if {![string is double -strict $number]} {
            error "$bench: $where: cannot compare '$value' with '$reference' for $what"
        }
    }
    if {$reference <= 0.0 || $value <= 0.0} {
        error "$bench: $where: cannot compare '$value' with '$reference' for $what"
    }
    set difference [expr {($value - $reference) / $reference * 100.0}]
    if {abs($difference) > $limit} {
        error [format "%s: %s: %s is %.6g against %.6g %s, %+.1f %%, more than %g %% apart" \
                   $bench $where $what $value $reference $source $difference $limit]
    }
    return $difference
}

# output

# an RST table with its title, and a blank line after it
proc sizing::table_block {title header rows} {
    set lines [list ".. table:: $title" ""]
    foreach line [simple_table $header $rows] {
        lappend lines "   $line"
    }
    lappend lines ""
    return $lines
}

proc sizing::simple_table {header rows} {
    set widths {}
    foreach cell $header {
        lappend widths [string length $cell]
    }
    foreach row $rows {
        set index 0
        foreach cell $row {
            if {[string length $cell] > [lindex $widths $index]} {
                lset widths $index [string length $cell]
            }
            incr index
        }
    }
    set rule {}
    foreach width $widths {
        lappend rule [string repeat = $width]
    }
    set lines [list [join $rule " "]]
    foreach row [concat [list $header] [list {}] $rows] {
        if {$row eq {}} {
            lappend lines [join $rule " "]
            continue
        }
        set cells {}
        foreach cell $row width $widths {
            lappend cells [format %-*s $width $cell]
        }
        lappend lines [string trimright [join $cells " "]]
    }
    lappend lines [join $rule " "]
    return $lines
}
