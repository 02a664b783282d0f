set here [file dirname [file normalize [info script]]]
source [file join $here sizing_pick.tcl]
source [file join $here netlist.tcl]
source [file join [file dirname $here] char pool.tcl]

# ngspice puts gmin across every junction, and its default of 1e-12 S adds
# 1.6 pA to each reverse-biased one, as much as a device's leakage here. At
# the default vntol an on device that holds a node with no other DC path,
# as in the tie cell, passes tens of fA of solver noise. Trapezoidal steps
# of a microsecond ring on the held nodes, hence gear. KLU stalls on the
# low output of SI_INV_X2 and SI_INV_X4, at some fifty iterations a step
# and steps of about 100 ps, so the decks keep ngspice's default sparse
# solver.
namespace eval leakage {
    variable cells {SI_INV_X1 SI_INV_X2 SI_INV_X4 SI_BUF_X2 SI_TIEHL SI_SYNC2_X1 SI_SYNC2R_X1}
    variable corner {name ss_125C_1v60 section ss temperature 125 vdd 1.60}
    variable rails {VPWR VGND}
    variable options "abstol=1e-15 vntol=1e-12 gmin=1e-15 reltol=1e-3 method=gear"
    variable ramp_ps 100
    variable stop_us 100
    variable window_us 20
    variable workers 4
    variable level_limit_percent 10
    variable limit_percent 0.1
    variable floor 1e-14
    variable hand_limit_percent 1
    variable off_widths {
        sky130_fd_pr__nfet_01v8 0.70
        sky130_fd_pr__nfet_01v8_lvt 0.84
        sky130_fd_pr__pfet_01v8 1.00
        sky130_fd_pr__pfet_01v8_hvt 1.33
    }
    variable hand_points {
        {SI_INV_X1 A=0 VGND sky130_fd_pr__nfet_01v8}
        {SI_INV_X1 A=1 VPWR sky130_fd_pr__pfet_01v8_hvt}
        {SI_INV_X2 A=0 VGND sky130_fd_pr__nfet_01v8}
        {SI_INV_X2 A=1 VPWR sky130_fd_pr__pfet_01v8_hvt}
        {SI_INV_X4 A=0 VGND sky130_fd_pr__nfet_01v8}
        {SI_INV_X4 A=1 VPWR sky130_fd_pr__pfet_01v8_hvt}
    }
}

proc leakage::where {cell {state ""} {detail ""}} {
    set text "cell $cell"
    if {$state ne ""} {
        append text ", state $state"
    }
    if {$detail ne ""} {
        append text ", $detail"
    }
    return $text
}

proc leakage::short_type {model} {
    return [regsub {^sky130_fd_pr__} $model ""]
}

# states

proc leakage::label {levels} {
    set words {}
    dict for {name level} $levels {
        lappend words $name=$level
    }
    return [join $words " "]
}

proc leakage::level_names {cell} {
    switch -- $cell {
        SI_INV_X1 - SI_INV_X2 - SI_INV_X4 - SI_BUF_X2 {
            return {A}
        }
        SI_TIEHL {
            return {HI LO}
        }
        SI_SYNC2_X1 {
            return {CLK D q1 Q}
        }
        SI_SYNC2R_X1 {
            return {CLK D RN q1 Q}
        }
    }
    error "leakage: cell $cell: no states are known for it"
}

proc leakage::combinations {names} {
    set states [list [dict create]]
    foreach name $names {
        set longer {}
        foreach levels $states {
            foreach level {0 1} {
                lappend longer [dict merge $levels [dict create $name $level]]
            }
        }
        set states $longer
    }
    return $states
}

proc leakage::states {cell} {
    set names [level_names $cell]
    switch -- $cell {
        SI_TIEHL {
            return [list [dict create HI 1 LO 0]]
        }
        SI_SYNC2R_X1 {
            # reset clears both stages
            return [lmap levels [combinations $names] {
                if {![dict get $levels RN] && ([dict get $levels q1] || [dict get $levels Q])} {
                    continue
                }
                set levels
            }]
        }
    }
    return [combinations $names]
}

proc leakage::check_state_levels {cell levels} {
    if {[catch {dict size $levels}]} {
        error "leakage: [where $cell]: cannot read the state '$levels'"
    }
    set state [label $levels]
    set names [level_names $cell]
    foreach name [dict keys $levels] {
        if {$name ni $names} {
            error "leakage: [where $cell $state]: the cell has no pin or node $name"
        }
    }
    foreach name $names {
        if {![dict exists $levels $name]} {
            error "leakage: [where $cell $state]: no level is given for $name"
        }
        if {[dict get $levels $name] ni {0 1}} {
            error "leakage: [where $cell $state]: $name is '[dict get $levels $name]', not 0 or 1"
        }
    }
}

# Each input is a list of {time_ns level} steps, the first at time 0. Both
# synchronisers are clocked twice, the first edge taking Q's value and the
# second q1's, and so leave whatever state the operating point at time 0
# found, mid-rail latches included. SI_SYNC2R_X1 is reset and released
# first. Its RN falls last where the state holds it low, so that the reset
# clears stages that hold ones. The tie cell has no input, and its supply
# rises instead.
proc leakage::stimulus {cell levels} {
    check_state_levels $cell $levels
    set inputs [dict create]
    set expect [dict create]
    set supply_ramp 0
    switch -- $cell {
        SI_INV_X1 - SI_INV_X2 - SI_INV_X4 - SI_BUF_X2 {
            set a [dict get $levels A]
            dict set inputs A [list [list 0 [expr {!$a}]] [list 5 $a]]
            if {$cell eq "SI_BUF_X2"} {
                set expect [dict create X $a]
            } else {
                set expect [dict create Y [expr {!$a}]]
            }
        }
        SI_TIEHL {
            if {[dict get $levels HI] != 1 || [dict get $levels LO] != 0} {
                error "leakage: [where $cell [label $levels]]: the tie cell holds HI=1 LO=0 only"
            }
            set supply_ramp 1
            set expect [dict create HI 1 LO 0]
        }
        SI_SYNC2_X1 - SI_SYNC2R_X1 {
            dict with levels {}
            set cleared [expr {[dict exists $levels RN] && !$RN}]
            set captured [expr {$cleared ? 1 : $Q}]
            set second [expr {$cleared ? 1 : $q1}]
            if {[dict exists $levels RN]} {
                set reset {{0 0} {2 1}}
                if {$cleared} {
                    lappend reset {30 0}
                }
                dict set inputs RN $reset
            }
            set clock {{0 0} {5 1} {10 0} {15 1}}
            if {!$CLK} {
                lappend clock {20 0}
            }
            dict set inputs CLK $clock
            dict set inputs D [list [list 0 $captured] [list 12 $second] [list 25 $D]]
            set expect [dict create q1 $q1 Q $Q]
        }
        default {
            error "leakage: cell $cell: no stimulus is known for it"
        }
    }
    return [dict create inputs $inputs expect $expect supply_ramp $supply_ramp]
}

proc leakage::pwl {steps vdd} {
    variable ramp_ps
    set points [list 0 [expr {[lindex $steps 0 1] * $vdd}]]
    set level [lindex $steps 0 1]
    foreach step [lrange $steps 1 end] {
        lassign $step time next
        set start [expr {$time * 1000}]
        lappend points ${start}p [expr {$level * $vdd}] [expr {$start + $ramp_ps}]p [expr {$next * $vdd}]
        set level $next
    }
    return "pwl([join $points " "])"
}

# netlist copy

proc leakage::is_rail {net} {
    variable rails
    return [expr {[lsearch -exact -nocase $rails $net] >= 0}]
}

# Each drain or source on a rail is moved onto a net of its own, joined to
# the rail by a 0 V source that reads positive for current flowing from VPWR
# into the device or from the device into VGND.
proc leakage::rail_netlist {lines cell} {
    set number 0
    set inside 0
    set copy {}
    set devices {}
    set terminals {}
    foreach line $lines {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string match {\**} $text]} {
            lappend copy $line
            continue
        }
        if {[regexp -nocase {^\.subckt\s+(\S+)} $text -> name]} {
            set inside [expr {$name eq $cell}]
            lappend copy $line
            continue
        }
        if {[regexp -nocase {^\.ends\M} $text]} {
            set inside 0
            lappend copy $line
            continue
        }
        if {$inside && [regexp -nocase {^C\S*\s+\S+\s+\S+\s+\S+$} $text]} {
            lappend copy $line
            continue
        }
        if {!$inside || ![regexp {^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__\S*fet\S*)((?:\s+\S+=\S+)*)$} \
                              $text -> device drain gate source body model parameters]
                || ![regexp {\sw=([0-9.]+)\M} $parameters -> width]} {
            error "leakage: [where $cell]: cannot read netlist line $number '$text'"
        }

        # rail terminals
        lappend devices [dict create device $device model $model width $width]
        set sources {}
        foreach terminal {drain source} key {d s} {
            set net [set $terminal]
            if {![is_rail $net]} {
                continue
            }
            set name rail_[string tolower $device]_$key
            set $terminal $name
            if {[string equal -nocase $net VPWR]} {
                lappend sources "V$name $net $name 0"
            } else {
                lappend sources "V$name $name $net 0"
            }
            lappend terminals [dict create name $name rail [string toupper $net] model $model \
                                   width $width device $device]
        }
        lappend copy "$device $drain $gate $source $body $model[string trimright $parameters]" {*}$sources
    }
    if {![llength $terminals]} {
        error "leakage: [where $cell]: no device has a drain or source on a rail"
    }
    return [dict create lines $copy devices $devices terminals $terminals]
}

# decks

proc leakage::node {name ports} {
    if {$name in $ports} {
        return "v([string tolower $name])"
    }
    return "v(xcell.[string tolower $name])"
}

proc leakage::state_deck {library netlist ports cell levels terminals} {
    variable corner
    variable options
    variable stop_us
    variable window_us
    set vdd [dict get $corner vdd]
    set stimulus [stimulus $cell $levels]
    set lines [list "* leakage of $cell in state [label $levels]" \
                   ".lib $library [dict get $corner section]" ".include $netlist" \
                   ".temp [dict get $corner temperature]" ".option $options"]

    # supplies and inputs
    set high $vdd
    if {[dict get $stimulus supply_ramp]} {
        set high [pwl {{0 0} {1 1}} $vdd]
    }
    lappend lines "Vvpwr vpwr 0 $high" "Vvpb vpb 0 $high" "Vvgnd vgnd 0 0" "Vvnb vnb 0 0"
    set nets [dict create VPWR vpwr VPB vpb VGND vgnd VNB vnb]
    foreach port $ports {
        if {![dict exists $nets $port]} {
            dict set nets $port [string tolower $port]
        }
    }
    dict for {port steps} [dict get $stimulus inputs] {
        if {$port ni $ports} {
            error "leakage: [where $cell [label $levels]]: the netlist has no port $port"
        }
        lappend lines "Vin_[string tolower $port] [string tolower $port] 0 [pwl $steps $vdd]"
    }
    lappend lines [netlist::instance_line leakage $cell $ports $nets]

    # readings
    set stop [expr {$stop_us * 1e-6}]
    set late [expr {$stop - $window_us * 1e-6}]
    set early [expr {$late - $window_us * 1e-6}]
    set names {}
    foreach supply {vpwr vgnd} {
        lappend lines ".meas tran ${supply}_early avg i(v$supply) from=$early to=$late"
        lappend names ${supply}_early
    }
    foreach supply {vpwr vpb vgnd vnb} {
        lappend lines ".meas tran ${supply}_late avg i(v$supply) from=$late to=$stop"
        lappend names ${supply}_late
    }
    foreach port [dict keys [dict get $stimulus inputs]] {
        set name input_[string tolower $port]
        lappend lines ".meas tran $name avg i(vin_[string tolower $port]) from=$late to=$stop"
        lappend names $name
    }
    foreach terminal $terminals {
        set name [dict get $terminal name]
        lappend lines ".meas tran $name avg i(v.xcell.v$name) from=$late to=$stop"
        lappend names $name
    }
    foreach node [dict keys [dict get $stimulus expect]] {
        foreach kind {min max} {
            set name ${kind}_[string tolower $node]
            lappend lines ".meas tran $name $kind [node $node $ports] from=$late to=$stop"
            lappend names $name
        }
    }
    foreach name $names {
        lappend lines ".meas tran ${name}_value param='$name'"
    }
    lappend lines ".control" "tran 1n ${stop_us}u 0 1u" "quit" ".endc" ".end"
    return $lines
}

proc leakage::polarity {model} {
    if {[regexp {nfet} $model]} {
        return n
    }
    if {[regexp {pfet} $model]} {
        return p
    }
    error "leakage: device type $model: neither an nFET nor a pFET"
}

# The current is read at the source, the rail terminal, as in the cells.
proc leakage::off_deck {library widths} {
    variable corner
    variable options
    set vdd [dict get $corner vdd]
    set lines [list "* off current per um" ".lib $library [dict get $corner section]" \
                   ".temp [dict get $corner temperature]" ".option $options" "Vhigh high 0 $vdd"]
    set currents {}
    set index 0
    dict for {model width} $widths {
        incr index
        if {[polarity $model] eq "n"} {
            lappend lines "Xoff_$index high 0 source_$index 0 $model w=$width l=0.15" \
                "Voff_$index source_$index 0 0"
        } else {
            lappend lines "Xoff_$index 0 high source_$index high $model w=$width l=0.15" \
                "Voff_$index high source_$index 0"
        }
        lappend currents i(voff_$index)
    }
    lappend lines ".control" "op" "print [join $currents " "]" "quit" ".endc" ".end"
    return $lines
}

# reading

# ngspice gives a source's current as flowing in at its positive terminal,
# so the supplies of VPWR and VPB and the input sources read negative while
# they give current.
proc leakage::read_state {text status cell levels terminals} {
    set state [label $levels]
    netlist::check_log leakage $text $status [where $cell $state]
    set values [sizing::parse_values $text]

    # supplies and inputs
    set result [dict create]
    foreach {supply sign} {vpwr -1 vgnd 1} {
        set rail [string toupper $supply]
        dict set result early $rail \
            [expr {$sign * [sizing::value $values ${supply}_early_value [where $cell $state "supply $rail"] leakage]}]
    }
    foreach {supply sign} {vpwr -1 vpb -1 vgnd 1 vnb 1} {
        set rail [string toupper $supply]
        dict set result supply $rail \
            [expr {$sign * [sizing::value $values ${supply}_late_value [where $cell $state "supply $rail"] leakage]}]
    }
    set inputs 0.0
    foreach port [dict keys [dict get [stimulus $cell $levels] inputs]] {
        set inputs [expr {$inputs - [sizing::value $values input_[string tolower $port]_value \
                                         [where $cell $state "input $port"] leakage]}]
    }
    dict set result inputs $inputs

    # device types
    dict set result types [dict create VPWR {} VGND {}]
    foreach terminal $terminals {
        set model [dict get $terminal model]
        set rail [dict get $terminal rail]
        set current [sizing::value $values [dict get $terminal name]_value \
                         [where $cell $state "device type $model"] leakage]
        set sum [expr {[dict exists $result types $rail $model]
                       ? [dict get $result types $rail $model] + $current : $current}]
        dict set result types $rail $model $sum
    }

    # node levels
    dict set result levels {}
    foreach node [dict keys [dict get [stimulus $cell $levels] expect]] {
        set range {}
        foreach kind {min max} {
            lappend range [sizing::value $values ${kind}_[string tolower $node]_value \
                               [where $cell $state "node $node"] leakage]
        }
        dict set result levels $node $range
    }
    return $result
}

proc leakage::read_off {text status widths} {
    netlist::check_log leakage $text $status "off currents"
    set values [sizing::parse_values $text]
    set currents [dict create]
    set index 0
    dict for {model width} $widths {
        incr index
        set current [sizing::value $values i(voff_$index) "device type $model, off current" leakage]
        if {$current <= 0.0} {
            error "leakage: device type $model, off current: $current A flows the wrong way"
        }
        dict set currents $model [dict create width $width current $current \
                                      per_um [expr {$current / $width}]]
    }
    return $currents
}

# checks

proc leakage::check_levels {result cell levels vdd} {
    variable level_limit_percent
    set state [label $levels]
    set margin [expr {$vdd * $level_limit_percent / 100.0}]
    dict for {node level} [dict get [stimulus $cell $levels] expect] {
        lassign [dict get $result levels $node] low high
        set target [expr {$level ? $vdd : 0.0}]
        if {max(abs($low - $target), abs($high - $target)) > $margin} {
            error [format "leakage: %s: %s lies between %.4g and %.4g V in the last window, not within %g %% of %s" \
                       [where $cell $state] $node $low $high $level_limit_percent \
                       [expr {$level ? "VDD" : "ground"}]]
        }
    }
}

proc leakage::rail_sum {result rail} {
    set sum 0.0
    dict for {model current} [dict get $result types $rail] {
        set sum [expr {$sum + $current}]
    }
    return $sum
}

# Below the floor ngspice does not resolve a current, so a difference
# smaller than the floor passes whatever its share. The share of the
# allowed difference that is used comes back.
proc leakage::within {what value reference where source} {
    variable limit_percent
    variable floor
    foreach number [list $value $reference] {
        if {![string is double -strict $number]} {
            error "leakage: $where: cannot compare '$value' with '$reference' for $what"
        }
    }
    set allowed [expr {max($limit_percent / 100.0 * abs($reference), $floor)}]
    set difference [expr {$value - $reference}]
    if {abs($difference) > $allowed} {
        error [format "leakage: %s: %s is %.6g A against %.6g A %s, %.3g A apart, more than %g %% or %g A" \
                   $where $what $value $reference $source $difference $limit_percent $floor]
    }
    return [expr {abs($difference) / $allowed}]
}

proc leakage::check_sums {result cell state} {
    variable rails
    set shares [dict create]
    foreach rail $rails {
        dict set shares $rail [within "the sum over device types" [rail_sum $result $rail] \
            [dict get $result supply $rail] [where $cell $state "rail $rail"] "from the supply"]
    }
    return $shares
}

proc leakage::check_settled {result cell state} {
    variable rails
    set shares [dict create]
    foreach rail $rails {
        dict set shares $rail [within "the supply current of the last window" \
            [dict get $result supply $rail] [dict get $result early $rail] \
            [where $cell $state "rail $rail"] "in the window before"]
    }
    return $shares
}

proc leakage::check_balance {result cell state} {
    set given [expr {[drawn $result] + [dict get $result inputs]}]
    set taken [expr {[dict get $result supply VGND] + [dict get $result supply VNB]}]
    return [dict create cell [within "the current into the cell" $given $taken [where $cell $state] \
                                  "out of it through VGND and VNB"]]
}

proc leakage::check_direction {result cell state} {
    variable rails
    variable floor
    foreach rail $rails {
        set current [dict get $result supply $rail]
        if {$current < -$floor} {
            error [format "leakage: %s: the supply takes %.6g A back" [where $cell $state "rail $rail"] \
                       [expr {-$current}]]
        }
    }
}

proc leakage::check_state {result cell levels vdd} {
    set state [label $levels]
    check_levels $result $cell $levels $vdd
    check_direction $result $cell $state
    return [dict create sums [check_sums $result $cell $state] settled [check_settled $result $cell $state] \
                balance [check_balance $result $cell $state]]
}

proc leakage::rail_width {terminals rail model} {
    set width 0.0
    foreach terminal $terminals {
        if {[dict get $terminal rail] eq $rail && [dict get $terminal model] eq $model} {
            set width [expr {$width + [dict get $terminal width]}]
        }
    }
    return $width
}

proc leakage::hand_check {current per_um width cell state rail model} {
    variable hand_limit_percent
    return [sizing::agreement "the current of [short_type $model] on $rail" $current \
                [expr {$per_um * $width}] $hand_limit_percent [where $cell $state "device type $model"] \
                [format "by hand, %.2f um times the off current per um" $width] leakage]
}

proc leakage::check_widths {widths devices} {
    set used [dict create]
    dict for {cell list} $devices {
        foreach device $list {
            dict lappend used [dict get $device model] [sizing::nanometres [dict get $device width]]
        }
    }
    dict for {model list} $used {
        if {![dict exists $widths $model]} {
            error "leakage: device type $model: no width is given for its off current"
        }
    }
    dict for {model width} $widths {
        if {![dict exists $used $model] || [sizing::nanometres $width] ni [dict get $used $model]} {
            error "leakage: device type $model: no device of the cells is $width um wide"
        }
    }
}

# of equal values the first is kept
proc leakage::extreme {pairs sense} {
    if {$sense ni {largest smallest}} {
        error "leakage: cannot pick the '$sense'"
    }
    if {![llength $pairs]} {
        error "leakage: nothing to pick the $sense from"
    }
    set best [lindex $pairs 0]
    foreach pair [lrange $pairs 1 end] {
        set value [lindex $pair 1]
        if {($sense eq "largest" && $value > [lindex $best 1])
                || ($sense eq "smallest" && $value < [lindex $best 1])} {
            set best $pair
        }
    }
    return $best
}

proc leakage::drawn {result} {
    return [expr {[dict get $result supply VPWR] + [dict get $result supply VPB]}]
}

proc leakage::cell_summary {results order cell} {
    set pairs {}
    foreach key $order {
        if {[lindex $key 0] eq $cell} {
            lappend pairs [list [lindex $key 1] [drawn [dict get $results $key]]]
        }
    }
    set total 0.0
    foreach pair $pairs {
        set total [expr {$total + [lindex $pair 1]}]
    }
    return [dict create states [llength $pairs] mean [expr {$total / [llength $pairs]}] \
                smallest [extreme $pairs smallest] largest [extreme $pairs largest]]
}

proc leakage::worst_checks {shares} {
    set worst {}
    set first [lindex [dict values $shares] 0]
    foreach kind [dict keys $first] {
        foreach part [dict keys [dict get $first $kind]] {
            set pairs {}
            dict for {key share} $shares {
                lappend pairs [list $key [dict get $share $kind $part]]
            }
            lappend worst [list $kind $part {*}[extreme $pairs largest]]
        }
    }
    return $worst
}

proc leakage::check_rows {results terminals off shares} {
    variable hand_points
    variable hand_limit_percent
    variable limit_percent
    variable floor
    # hand calculations
    set rows {}
    foreach point $hand_points {
        lassign $point cell state rail model
        set current [dict get $results [list $cell $state] types $rail $model]
        set width [rail_width [dict get $terminals $cell] $rail $model]
        set per_um [dict get $off $model per_um]
        set difference [hand_check $current $per_um $width $cell $state $rail $model]
        lappend rows [list "$rail [short_type $model] against its off current by hand" "$cell $state" \
                          "[picoamperes $current 4] pA" "[picoamperes [expr {$per_um * $width}] 4] pA" \
                          [percent $difference] "$hand_limit_percent %"]
    }

    # nearest each limit
    foreach worst [worst_checks $shares] {
        lassign $worst kind rail key
        set result [dict get $results $key]
        switch -- $kind {
            sums {
                set name "$rail sum over device types against its supply"
                set value [rail_sum $result $rail]
                set reference [dict get $result supply $rail]
            }
            settled {
                set name "$rail supply, last window against the one before"
                set value [dict get $result supply $rail]
                set reference [dict get $result early $rail]
            }
            balance {
                set name "Leakage and inputs against VGND and VNB"
                set value [expr {[drawn $result] + [dict get $result inputs]}]
                set reference [expr {[dict get $result supply VGND] + [dict get $result supply VNB]}]
            }
        }
        lappend rows [list $name [join $key " "] "[picoamperes $value 4] pA" "[picoamperes $reference 4] pA" \
                          "[picoamperes [expr {$value - $reference}] 4] pA" \
                          [format "%g %% or %g fA" $limit_percent [expr {$floor * 1e15}]]]
    }
    return $rows
}

# table

proc leakage::picoamperes {current {digits 2}} {
    set text [format %.${digits}f [expr {$current * 1e12}]]
    if {[regexp {^-0\.0+$} $text]} {
        set text [string range $text 1 end]
    }
    return $text
}

proc leakage::indent {lines} {
    return [lmap line $lines {expr {$line eq "" ? "" : "   $line"}}]
}

proc leakage::types_on {results rail} {
    set models {}
    dict for {key result} $results {
        foreach model [dict keys [dict get $result types $rail]] {
            if {$model ni $models} {
                lappend models $model
            }
        }
    }
    return [lsort $models]
}

proc leakage::type_cells {result rail models} {
    set cells {}
    foreach model $models {
        if {[dict exists $result types $rail $model]} {
            lappend cells [picoamperes [dict get $result types $rail $model]]
        } else {
            lappend cells -
        }
    }
    return $cells
}

proc leakage::percent {difference} {
    set text [format "%+.3f %%" $difference]
    if {[regexp {^[-+]0\.0+ %$} $text]} {
        set text "0.000 %"
    }
    return $text
}

proc leakage::table_lines {command results order off checks} {
    variable corner
    set lines [list ".. Generated by $command from benches/leakage.tcl. Do not edit." ""]

    # states
    set pfets [types_on $results VPWR]
    set nfets [types_on $results VGND]
    set header [list Cell State Leakage VPWR]
    foreach model $pfets {
        lappend header [short_type $model]
    }
    lappend header VPB VGND
    foreach model $nfets {
        lappend header [short_type $model]
    }
    lappend header VNB Inputs
    set rows {}
    foreach key $order {
        lassign $key cell state
        set result [dict get $results $key]
        set row [list $cell $state [picoamperes [drawn $result]] [picoamperes [dict get $result supply VPWR]]]
        lappend row {*}[type_cells $result VPWR $pfets]
        lappend row [picoamperes [dict get $result supply VPB]] [picoamperes [dict get $result supply VGND]]
        lappend row {*}[type_cells $result VGND $nfets]
        lappend row [picoamperes [dict get $result supply VNB]] [picoamperes [dict get $result inputs]]
        lappend rows $row
    }
    lappend lines ".. table:: Leakage by state at [dict get $corner name], in pA" "" \
        {*}[indent [sizing::simple_table $header $rows]] ""

    # cells
    set rows {}
    set cells {}
    foreach key $order {
        if {[lindex $key 0] ni $cells} {
            lappend cells [lindex $key 0]
        }
    }
    foreach cell $cells {
        set summary [cell_summary $results $order $cell]
        lassign [dict get $summary smallest] low_state low
        lassign [dict get $summary largest] high_state high
        lappend rows [list $cell [dict get $summary states] [picoamperes [dict get $summary mean]] \
                          [picoamperes $low] $low_state [picoamperes $high] $high_state]
    }
    lappend lines ".. table:: Leakage by cell at [dict get $corner name]" "" \
        {*}[indent [sizing::simple_table {Cell States "Mean (pA)" "Smallest (pA)" "In state" \
                                              "Largest (pA)" "In state"} $rows]] ""

    # off currents
    set rows {}
    dict for {model off_current} $off {
        lappend rows [list [short_type $model] [format %.2f [dict get $off_current width]] \
                          [picoamperes [dict get $off_current current]] \
                          [picoamperes [dict get $off_current per_um]]]
    }
    lappend lines ".. table:: Off current at [dict get $corner name], read at the source" "" \
        {*}[indent [sizing::simple_table {"Device type" "Width (um)" "Off current (pA)" \
                                              "Per um (pA/um)"} $rows]] ""

    # checks
    lappend lines ".. table:: Checks" "" \
        {*}[indent [sizing::simple_table {Check State Bench Reference Difference Limit} $checks]] "" \
        "Made by ``$command``."
    return $lines
}

# running

proc leakage::run_where {run} {
    return [expr {$run eq "off" ? "off currents" : [where {*}$run]}]
}

proc leakage::finish_run {run output status} {
    variable runs
    netlist::write_lines [file join [dict get $runs $run folder] ngspice.log] [list $output]
    netlist::check_log leakage $output $status [run_where $run]
}

proc leakage::run_all {order} {
    variable runs
    variable outputs
    variable workers
    set tasks [netlist::batch_tasks $runs $order]
    dict for {run result} [pool::run $tasks $workers leakage::finish_run] {
        set outputs($run) [dict get $result output]
    }
}

proc leakage::folder_name {cell state} {
    return ${cell}_[string map {= - " " _} $state]
}

proc leakage::main {arguments} {
    variable cells
    variable corner
    variable runs
    variable outputs
    variable off_widths
    if {[llength $arguments] != 2} {
        error "usage: tclsh benches/leakage.tcl NETLISTS OUTDIR"
    }
    lassign $arguments netlist_folder folder
    set netlist_folder [file normalize $netlist_folder]
    set folder [file normalize $folder]

    # netlists
    set ports [dict create]
    set copies [dict create]
    set devices [dict create]
    set terminals [dict create]
    foreach cell $cells {
        set path [file join $netlist_folder $cell.spice]
        if {![file readable $path]} {
            error "leakage: cell $cell: no extracted netlist at $path"
        }
        set lines [split [netlist::read_text $path] \n]
        dict set ports $cell [netlist::ports leakage $lines $cell]
        set copy [rail_netlist $lines $cell]
        dict set copies $cell [dict get $copy lines]
        dict set devices $cell [dict get $copy devices]
        dict set terminals $cell [dict get $copy terminals]
    }
    check_widths $off_widths $devices
    if {![info exists ::env(PDK_ROOT)]} {
        error "leakage: PDK_ROOT is not set"
    }
    if {[catch {sizing::model_library $::env(PDK_ROOT) sky130A [dict get $corner section]} library]} {
        error [regsub {^sizing: } $library "leakage: "]
    }
    foreach name {netlists runs leakage_table.rst} {
        file delete -force [file join $folder $name]
    }
    file mkdir [file join $folder netlists]
    dict for {cell lines} $copies {
        netlist::write_lines [file join $folder netlists $cell.spice] $lines
    }

    # runs
    set runs [dict create off [dict create folder [file join $folder runs off] \
                                   deck [off_deck $library $off_widths]]]
    array unset outputs
    set order {}
    foreach cell $cells {
        foreach levels [states $cell] {
            set state [label $levels]
            dict set runs [list $cell $state] [dict create levels $levels \
                folder [file join $folder runs [folder_name $cell $state]] \
                deck [state_deck $library [file join $folder netlists $cell.spice] [dict get $ports $cell] \
                          $cell $levels [dict get $terminals $cell]]]
            lappend order [list $cell $state]
        }
    }
    set ::env(NGSPICE_MEAS_PRECISION) 15
    run_all [concat [list off] $order]

    # read back
    set off [read_off $outputs(off) 0 $off_widths]
    set vdd [dict get $corner vdd]
    set results [dict create]
    set shares [dict create]
    foreach key $order {
        lassign $key cell state
        set levels [dict get $runs $key levels]
        set result [read_state $outputs($key) 0 $cell $levels [dict get $terminals $cell]]
        dict set shares $key [check_state $result $cell $levels $vdd]
        dict set results $key $result
    }

    # checks and table
    set checks [check_rows $results $terminals $off $shares]
    netlist::write_lines [file join $folder leakage_table.rst] \
        [table_lines "make leakage" $results $order $off $checks]
    foreach key $order {
        set result [dict get $results $key]
        puts [format "%-14s %-26s leakage %10.3f pA  VPWR %10.3f pA  VGND %10.3f pA" {*}$key \
                  [expr {[drawn $result] * 1e12}] [expr {[dict get $result supply VPWR] * 1e12}] \
                  [expr {[dict get $result supply VGND] * 1e12}]]
    }
    dict for {model off_current} $off {
        puts [format "%-30s off current %9.3f pA/um" $model [expr {[dict get $off_current per_um] * 1e12}]]
    }
    foreach check $checks {
        puts [join $check ", "]
    }
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {leakage::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
