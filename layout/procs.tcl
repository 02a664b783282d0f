namespace eval ::sitesync {
    variable cell ""
    variable width 0
    variable layout_dir [file dirname [file normalize [info script]]]
}

proc layout_error {message} {
    error "$::sitesync::cell: $message"
}

# geometry in 5 nm database units
proc units {um} {
    set value [expr {$um / [rule manufacturing_grid]}]
    set rounded [expr {round($value)}]
    if {abs($value - $rounded) > 1e-6} {
        layout_error "$um um is off the [rule manufacturing_grid] um grid"
    }
    return $rounded
}

proc snap_grid {um} {
    set steps [expr {round(1.0 / [rule manufacturing_grid])}]
    return [expr {round($um * $steps) / double($steps)}]
}

proc on_grid {value origin pitch} {
    set steps [expr {($value - $origin) / $pitch}]
    return [expr {abs($steps - round($steps)) < 1e-6}]
}

proc load_rules {path} {
    if {![file readable $path]} {
        layout_error "rule table $path is missing"
    }
    uplevel #0 [list source $path]
    check_island_margins
}

# An lvtn island or hvtp opening must stay far enough from every cell edge
# that no abutment or flip leaves a sliver or gap under the layers' minimum.
proc check_island_margins {} {
    set spacing [rule lvtn_spacing]
    set width [rule hvtp_width]
    set side [rule island_side_margin]
    set end [rule island_end_margin]
    if {2 * $side < $spacing - 1e-9} {
        layout_error "island_side_margin $side um puts islands of neighbours under $spacing um apart"
    }
    if {2 * $end < $spacing - 1e-9} {
        layout_error "island_end_margin $end um puts islands of flipped rows under $spacing um apart"
    }
    if {$side < $width - 1e-9} {
        layout_error "island_side_margin $side um leaves hvtp beside an opening under $width um"
    }
    if {$end + [rule hvtp_overhang] < $width - 1e-9} {
        layout_error "island_end_margin $end um leaves hvtp above an opening under $width um"
    }
}

# pin grid
proc check_pin_place {name x y} {
    if {![on_grid $x [rule pin_x_offset] [rule site_width]]} {
        layout_error "pin $name at x = $x um is off the site grid ([rule pin_x_offset] + [rule site_width] k)"
    }
    if {![on_grid $y [rule track_offset] [rule track_pitch]]} {
        layout_error "pin $name at y = $y um is off the met1 track grid ([rule track_offset] + [rule track_pitch] j)"
    }
    set reach [expr {([rule rail_width] + [rule pin_height]) / 2.0}]
    if {$y < $reach || $y > [rule row_height] - $reach} {
        layout_error "pin $name at y = $y um lies on a rail track"
    }
    if {$x < 0 || $x > $::sitesync::width} {
        layout_error "pin $name at x = $x um lies outside the cell"
    }
}

# the first site-grid x at or right of x
proc next_pin_x {x} {
    set site [rule site_width]
    return [snap_grid [expr {[rule pin_x_offset] + $site * ceil(($x - [rule pin_x_offset]) / $site - 1e-9)}]]
}

# the last site-grid x at or left of x
proc previous_pin_x {x} {
    set site [rule site_width]
    return [snap_grid [expr {[rule pin_x_offset] + $site * floor(($x - [rule pin_x_offset]) / $site + 1e-9)}]]
}

# A cell whose width follows from the rules gives its sites later, by
# cell_sites, before anything is drawn.
proc begin_cell {name {sites ""} {rules ""}} {
    set ::sitesync::cell $name
    if {$rules eq ""} {
        set rules [file join [file dirname $::sitesync::layout_dir] tech rules.tcl]
    }
    load_rules $rules
    if {$sites ne ""} {
        cell_sites $sites
    }
    set ::sitesync::hints [dict create]
    set ::sitesync::openings {}
    set ::sitesync::islands {}
    tech unlock *
    cellname rename (UNNAMED) $name
    snap internal
}

proc cell_sites {sites} {
    if {![string is integer -strict $sites] || $sites < 1} {
        layout_error "width of $sites sites is not a whole number"
    }
    set ::sitesync::width [expr {$sites * [rule site_width]}]
}

proc box_um {x1 y1 x2 y2} {
    box values [units $x1] [units $y1] [units $x2] [units $y2]
}

proc paint_rect {layer x1 y1 x2 y2} {
    if {$x2 <= $x1 || $y2 <= $y1} {
        layout_error "empty $layer rectangle $x1 $y1 $x2 $y2"
    }
    box_um $x1 $y1 $x2 $y2
    paint $layer
}

proc add_hint {layer x1 y1 x2 y2} {
    foreach value [list $x1 $y1 $x2 $y2] {
        dict lappend ::sitesync::hints $layer [units $value]
    }
}

# rails with li1 strip and mcon
proc draw_rails {} {
    set w $::sitesync::width
    set top [rule row_height]
    set half_rail [expr {[rule rail_width] / 2.0}]
    set half_li [expr {[rule rail_li_width] / 2.0}]
    set half_contact [expr {[rule contact_size] / 2.0}]
    foreach y [list 0 $top] {
        paint_rect metal1 0 [expr {$y - $half_rail}] $w [expr {$y + $half_rail}]
        paint_rect locali 0 [expr {$y - $half_li}] $w [expr {$y + $half_li}]
        for {set x [rule pin_x_offset]} {$x < $w} {set x [expr {$x + [rule site_width]}]} {
            paint_rect mcon [expr {$x - $half_contact}] [expr {$y - $half_contact}] \
                [expr {$x + $half_contact}] [expr {$y + $half_contact}]
        }
    }
}

# nwell, implants and the boundary marker
proc draw_wells {{kind logic}} {
    set w $::sitesync::width
    set top [rule row_height]
    set over [rule nwell_overhang]
    paint_rect nwell [expr {-$over}] [rule nwell_bottom] [expr {$w + $over}] [expr {$top + $over}]
    set margin [rule implant_end_margin]
    # Select implants stop short of the rails, and a tap's implant edge sits
    # 0.38 um below the others', so that no two implants of neighbouring
    # cells meet corner to corner in any row or flip.
    if {$kind eq "tap"} {
        add_hint PSDM 0 $margin $w [rule tap_implant_edge]
        add_hint NSDM 0 [rule tap_implant_edge] $w [expr {$top - $margin}]
    } else {
        add_hint NSDM 0 $margin $w [rule implant_edge]
        add_hint PSDM 0 [rule implant_edge] $w [expr {$top - $margin}]
    }
    set ::sitesync::hvtp_band [list 0 [rule hvtp_bottom] $w [expr {$top + [rule hvtp_overhang]}]]
    add_hint STDCELL 0 0 $w $top
}

proc body_labels {} {
    set x [rule pin_x_offset]
    set half [expr {[rule contact_size] / 2.0}]
    set top [rule row_height]
    set inset 0.30
    set low [list [expr {$x - $half}] $inset [expr {$x + $half}] [expr {$inset + 2 * $half}]]
    set high [list [expr {$x - $half}] [expr {$top - $inset - 2 * $half}] [expr {$x + $half}] [expr {$top - $inset}]]
    paint_rect pwell {*}$low
    box_um {*}$low
    label VNB FreeSans 0.1um 0 0 0 c pwell
    port make
    port VNB class bidirectional
    port VNB use ground
    box_um {*}$high
    label VPB FreeSans 0.1um 0 0 0 c nwell
    port make
    port VPB class bidirectional
    port VPB use power
}

proc rail_labels {} {
    set w $::sitesync::width
    set half_rail [expr {[rule rail_width] / 2.0}]
    set top [rule row_height]
    foreach {name y use} [list VGND 0 ground VPWR $top power] {
        box_um 0 [expr {$y - $half_rail}] $w [expr {$y + $half_rail}]
        label $name FreeSans 0.1um 0 0 0 c metal1
        port make
        port $name class bidirectional
        port $name use $use
        port $name shape abutment
    }
}

# diffusion contacts
proc contact_count {span end_enclosure} {
    set size [rule contact_size]
    set pitch [expr {$size + [rule contact_spacing]}]
    set usable [expr {$span - 2 * $end_enclosure}]
    if {$usable < $size - 1e-9} {
        layout_error "a span of $span um holds no contact"
    }
    return [expr {int(floor(($usable - $size) / $pitch + 1e-9)) + 1}]
}

proc contact_column {type x y1 y2 {end_enclosure ""}} {
    if {$end_enclosure eq ""} {
        set end_enclosure [rule diff_contact_end_enclosure]
    }
    set size [rule contact_size]
    set half [expr {$size / 2.0}]
    set pitch [expr {$size + [rule contact_spacing]}]
    set count [contact_count [expr {$y2 - $y1}] $end_enclosure]
    set stack [expr {$count * $size + ($count - 1) * [rule contact_spacing]}]
    set grid [rule manufacturing_grid]
    set start [expr {floor(($y1 + $y2 - $stack) / 2.0 / $grid + 1e-6) * $grid}]
    for {set i 0} {$i < $count} {incr i} {
        set y [expr {$start + $i * $pitch}]
        paint_rect $type [expr {$x - $half}] $y [expr {$x + $half}] [expr {$y + $size}]
    }
    set reach [rule li_contact_enclosure]
    paint_rect locali [expr {$x - $half}] [expr {$start - $reach}] \
        [expr {$x + $half}] [expr {$start + $stack + $reach}]
    return [list [expr {$start - $reach}] [expr {$start + $stack + $reach}]]
}

# standard-cell device over a drawn gate
proc stdcell_device {device x1 y1 x2 y2} {
    switch -- $device {
        nfet    {set plain nfet;    set cell_type scnfet}
        pfet    {set plain pfet;    set cell_type scpfet}
        pfethvt {set plain pfet;    set cell_type scpfethvt}
        nfetlvt {set plain nfet;    set cell_type nfetlvt}
        default {layout_error "unknown device kind $device"}
    }
    box_um $x1 $y1 $x2 $y2
    erase $plain
    paint $cell_type
}

# A strip of equal gates between contact columns on the contacted pitch.
# Returns the x of each contact column, the x of each gate and the y span
# of the li1 straps.
proc device_strip {device x0 gates width} {
    set pitch [expr {[rule contact_size] + 2 * [rule contact_gate_spacing] + [rule gate_length]}]
    set row [expr {$device in {nfet nfetlvt} ? "n" : "p"}]
    set columns {}
    for {set i 0} {$i <= $gates} {incr i} {
        lappend columns [expr {$x0 + $i * $pitch}]
    }
    set centres [lmap x [lrange $columns 0 end-1] {expr {$x + $pitch / 2.0}}]
    set spans [draw_strip $row [lmap x $columns {list $x contact}] \
        [lmap x $centres {list $x $device $width}]]
    return [list $columns $centres [dict get $spans [lindex $columns end]]]
}

# poly contact on a gate with its li1 pad
proc gate_contact {x y} {
    set half [expr {[rule contact_size] / 2.0}]
    set side [rule poly_contact_enclosure]
    set end [rule poly_contact_end_enclosure]
    paint_rect poly [expr {$x - $half - $side}] [expr {$y - $half - $end}] \
        [expr {$x + $half + $side}] [expr {$y + $half + $end}]
    paint_rect pc [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    set reach [rule li_contact_enclosure]
    paint_rect locali [expr {$x - $half}] [expr {$y - $half - $reach}] \
        [expr {$x + $half}] [expr {$y + $half + $reach}]
}

# An inverter of one or more fingers on shared contacts, the first a
# source, whose sources are strapped to the rails. One finger's drains meet
# in an li1 column at strap_x, and its pad sits on the gate. With more, each
# drain is strapped from its nFET to its pFET contact, strap_x must be one
# of the drains, and an li1 line under the pFET contacts joins them; the
# gates meet in a poly bar as tall as the pad at pad_x. Returns the x of
# the pad.
proc draw_inverter {x0 wn wp strap_x input_track {fingers 1} {pad_x ""}} {
    set half [expr {[rule contact_size] / 2.0}]
    set half_gate [expr {[rule gate_length] / 2.0}]
    set nbottom [rule ndiff_bottom]
    set ptop [rule pdiff_top_max]
    lassign [device_strip nfet $x0 $fingers $wn] ncolumns ngates nspan
    lassign [device_strip pfethvt $x0 $fingers $wp] pcolumns pgates pspan
    foreach gate $ngates {
        wire poly [expr {$gate - $half_gate}] [expr {$nbottom + $wn}] \
            [expr {$gate + $half_gate}] [expr {$ptop - $wp}]
    }

    # sources to rails
    set sources [lmap {column next} $ncolumns {snap_grid $column}]
    set drains [lmap {column next} [lrange $ncolumns 1 end] {snap_grid $column}]
    foreach source $sources {
        wire locali [expr {$source - $half}] 0 [expr {$source + $half}] [lindex $nspan 1]
        wire locali [expr {$source - $half}] [lindex $pspan 0] [expr {$source + $half}] [rule row_height]
    }

    if {$fingers == 1} {
        # drains to the strap
        set gate [lindex $ngates 0]
        set drain [lindex $drains 0]
        wire locali [expr {$drain - $half}] [lindex $nspan 0] [expr {$strap_x + $half}] [lindex $nspan 1]
        wire locali [expr {$drain - $half}] [lindex $pspan 0] [expr {$strap_x + $half}] [lindex $pspan 1]
        wire locali [expr {$strap_x - $half}] [lindex $nspan 0] [expr {$strap_x + $half}] [lindex $pspan 1]

        gate_contact $gate $input_track
        return $gate
    }

    # drains joined under the pFET contacts
    if {$pad_x eq ""} {
        layout_error "an inverter of $fingers fingers needs the x of its pad"
    }
    if {[units $strap_x] ni [lmap drain $drains {units $drain}]} {
        layout_error "strap at x = $strap_x um is none of the drains at [join $drains {, }] um"
    }
    set spacing [snap_grid [expr {[rule li_pitch] - [rule contact_size]}]]
    set join_y [snap_grid [expr {[lindex $pspan 0] - $spacing - $half}]]
    set pad_top [expr {$input_track + $half + [rule li_contact_enclosure]}]
    if {$join_y - $half < $pad_top + $spacing - 1e-9} {
        layout_error "the drains' li1 line at y = $join_y um comes within $spacing um of the pad"
    }
    foreach drain $drains {
        if {abs($drain - $pad_x) < [rule li_pitch] - 1e-9} {
            layout_error "pad at x = $pad_x um comes within $spacing um of the drain at x = $drain um"
        }
        drain_strap $drain $nspan $pspan
    }
    li_line [lindex $drains 0] $join_y [lindex $drains end] $join_y

    # gates on a bar as tall as the pad
    set side [expr {$half + [rule poly_contact_enclosure]}]
    set reach [expr {$half + [rule poly_contact_end_enclosure]}]
    wire poly [expr {min([lindex $ngates 0] - $half_gate, $pad_x - $side)}] [expr {$input_track - $reach}] \
        [expr {max([lindex $ngates end] + $half_gate, $pad_x + $side)}] [expr {$input_track + $reach}]
    gate_contact $pad_x $input_track
    return $pad_x
}

# An inverter cell of whole fingers of the data X1 pair, sources at both
# ends of the strip. The strip starts at the diffusion's edge margin, so
# that the cell takes the fewest sites, which puts the first drain on the
# site grid under Y. The pad stands one li1 pitch right of the first drain,
# as near as its li1 may come. Over the next source it would bring its
# nitride cut within npc spacing of a flipped neighbour's.
proc draw_inverter_cell {fingers} {
    set wn [rule data_nfet_width]
    set wp [pfet_width [rule data_ratio] $wn]
    set pitch [expr {[rule contact_size] + 2 * [rule contact_gate_spacing] + [rule gate_length]}]
    set diff_end [expr {[rule contact_size] / 2.0 + [rule diff_contact_enclosure]}]
    set margin [rule diff_edge_margin]
    set first_column [snap_grid [expr {$margin + $diff_end}]]
    cell_sites [expr {int(ceil(($first_column + $fingers * $pitch + $diff_end + $margin) / [rule site_width] - 1e-9))}]
    draw_rails
    draw_wells

    # strip and pins
    set input_track 1.53
    set output_track 1.87
    set output_x [snap_grid [expr {$first_column + $pitch}]]
    set pad [draw_inverter $first_column $wn $wp $output_x $input_track $fingers \
        [snap_grid [expr {$output_x + [rule li_pitch]}]]]
    pin A [next_pin_x $pad] $input_track input
    pin Y $output_x $output_track output
}

proc wire {layer x1 y1 x2 y2} {
    paint_rect $layer [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
}

# li1 pin on the site and track grid
proc pin {name x y direction {use signal}} {
    check_pin_place $name $x $y
    set half_width [expr {[rule pin_width] / 2.0}]
    set half_height [expr {[rule pin_height] / 2.0}]
    paint_rect locali [expr {$x - $half_width}] [expr {$y - $half_height}] \
        [expr {$x + $half_width}] [expr {$y + $half_height}]
    box_um [expr {$x - $half_width}] [expr {$y - $half_height}] \
        [expr {$x + $half_width}] [expr {$y + $half_height}]
    label $name FreeSans 0.1um 0 0 0 c locali
    port make
    port $name class $direction
    port $name use $use
}

proc inner_label {name x y layer} {
    box_um $x $y $x $y
    label $name FreeSans 0.1um 0 0 0 c $layer
}

proc finish_cell {{class CORE}} {
    set name $::sitesync::cell
    set w $::sitesync::width
    property FIXED_BBOX "0um 0um ${w}um [rule row_height]um"
    threshold_hints
    foreach layer [dict keys $::sitesync::hints] {
        property MASKHINTS_$layer [dict get $::sitesync::hints $layer]
    }
    property LEFclass $class
    property LEFsite [rule site_name]
    property LEFsymmetry "X Y"
    set build $::env(SITESYNC_BUILD)
    foreach folder {gds lef mag} {
        file mkdir [file join $build $folder]
    }
    select top cell
    drc check
    drc catchup
    set count [drc list count total]
    if {$count > 0} {
        layout_error "Magic DRC reports $count errors: [drc listall why]"
    }
    set here [pwd]
    cd [file join $build mag]
    save $name
    cd $here
    gds write [file join $build gds $name.gds]
    set lef [file join $build lef $name.lef]
    lef write $lef
    set channel [open $lef]
    set text [read $channel]
    close $channel
    set channel [open $lef w]
    puts -nonewline $channel "# Written by Magic's lef write from layout/$name.tcl. Do not edit.\n$text"
    close $channel
}

# pFET width for an nFET width at a ratio of the sizing study
proc pfet_width {ratio nfet_width} {
    set grid [rule manufacturing_grid]
    return [expr {round($ratio * $nfet_width / $grid) * $grid}]
}

# The fewest equal fingers that hold a device of the given width inside
# its row's diffusion band, as the finger count and the finger width.
proc fingers {row width} {
    if {$row eq "n"} {
        set band [expr {[rule ndiff_top_max] - [rule ndiff_bottom]}]
    } else {
        set band [expr {[rule pdiff_top_max] - [rule pdiff_bottom]}]
    }
    set count [expr {int(ceil($width / $band - 1e-9))}]
    return [list $count [snap_grid [expr {$width / $count}]]]
}

# A shape in another threshold layer keeps the rule table's margins from
# every cell edge, so that no abutment or flip makes a sliver or a gap.
proc check_threshold_shape {kind x1 y1 x2 y2} {
    set side [rule island_side_margin]
    set end [rule island_end_margin]
    if {$x1 < $side - 1e-9 || $x2 > $::sitesync::width - $side + 1e-9} {
        layout_error "$kind from x = $x1 to $x2 um comes within $side um of a side edge"
    }
    if {$y1 < $end - 1e-9 || $y2 > [rule row_height] - $end + 1e-9} {
        layout_error "$kind from y = $y1 to $y2 um comes within $end um of the top or bottom edge"
    }
}

# Islands and openings are checked against the cell edges when the cell
# is finished, since a cell may set its width after drawing its devices.
proc lvtn_island {x1 y1 x2 y2} {
    lappend ::sitesync::islands [list $x1 $y1 $x2 $y2]
}

# An opening cuts the hvtp band from its lower edge up to the end margin.
proc hvtp_opening {x1 x2} {
    lappend ::sitesync::openings [list $x1 $x2]
}

proc threshold_hints {} {
    foreach island $::sitesync::islands {
        check_threshold_shape "lvtn island" {*}$island
        add_hint LVTN {*}$island
    }
    set roof [expr {[rule row_height] - [rule island_end_margin]}]
    foreach opening $::sitesync::openings {
        lassign $opening x1 x2
        check_threshold_shape "hvtp opening" $x1 [rule hvtp_bottom] $x2 $roof
    }
    if {![info exists ::sitesync::hvtp_band]} {
        return
    }
    lassign $::sitesync::hvtp_band left bottom right top
    set width [rule hvtp_width]
    set x $left
    foreach opening [lsort -real -index 0 $::sitesync::openings] {
        lassign $opening x1 x2
        if {$x1 - $x < $width - 1e-9 && $x1 > $left + 1e-9} {
            layout_error "hvtp between openings at x = $x and $x1 um is under $width um wide"
        }
        if {$x2 - $x1 < $width - 1e-9} {
            layout_error "hvtp opening from x = $x1 to $x2 um is under $width um wide"
        }
        if {$x1 > $x + 1e-9} {
            add_hint HVTP $x $bottom $x1 $top
        }
        add_hint HVTP $x1 $roof $x2 $top
        set x $x2
    }
    if {$right > $x + 1e-9} {
        add_hint HVTP $x $bottom $right $top
    }
}

# A diffusion strip in the nFET or pFET row. Nodes alternate with gates:
# a node is {x contact} or {x open}, a gate {x device width}. Gates between
# two contacts share one width. Returns a dict from each contacted x to the
# y span of its li1.
proc draw_strip {row nodes gates} {
    if {[llength $nodes] != [llength $gates] + 1} {
        layout_error "a strip of [llength $gates] gates needs [expr {[llength $gates] + 1}] nodes"
    }
    if {[lindex $nodes 0 1] ne "contact" || [lindex $nodes end 1] ne "contact"} {
        layout_error "a strip must end in contacts at both sides"
    }
    set half [expr {[rule contact_size] / 2.0}]
    set reach [expr {$half + [rule diff_contact_enclosure]}]
    set half_gate [expr {[rule gate_length] / 2.0}]
    set clearance [expr {$half + [rule contact_gate_spacing] + $half_gate}]
    set diff [expr {$row eq "n" ? "ndiff" : "pdiff"}]
    set contact [expr {$row eq "n" ? "ndc" : "pdc"}]
    set minimum [rule [expr {$row eq "n" ? "nfet_min_width" : "pfet_min_width"}]]

    # device spans
    set spans {}
    foreach gate $gates {
        lassign $gate x device width
        if {$width < $minimum - 1e-9} {
            layout_error "$device width $width um is below $minimum um"
        }
        if {$row eq "n"} {
            set y1 [rule ndiff_bottom]
            set y2 [expr {$y1 + $width}]
        } else {
            set y2 [rule pdiff_top_max]
            set y1 [expr {$y2 - $width}]
        }
        lappend spans [list $y1 $y2]
    }

    # diffusion, one rectangle between each pair of contacts
    set start 0
    for {set i 1} {$i < [llength $nodes]} {incr i} {
        if {[lindex $nodes $i 1] ne "contact"} {
            continue
        }
        set run [lrange $spans $start [expr {$i - 1}]]
        if {[llength [lsort -unique $run]] != 1} {
            layout_error "gates between contacts at x = [lindex $nodes $start 0] and [lindex $nodes $i 0] um differ in width"
        }
        lassign [lindex $run 0] y1 y2
        paint_rect $diff [expr {[lindex $nodes $start 0] - $reach}] $y1 \
            [expr {[lindex $nodes $i 0] + $reach}] $y2
        set start $i
    }

    # gates
    set index 0
    foreach gate $gates span $spans {
        lassign $gate x device width
        lassign $span y1 y2
        set left [lindex $nodes $index 0]
        set right [lindex $nodes [expr {$index + 1}] 0]
        foreach {node distance} [list [lindex $nodes $index] [expr {$x - $left}] \
                                      [lindex $nodes [expr {$index + 1}]] [expr {$right - $x}]] {
            set limit [expr {[lindex $node 1] eq "contact" ? $clearance \
                                 : $half_gate + [rule poly_spacing] / 2.0}]
            if {$distance < $limit - 1e-9} {
                layout_error "gate at x = $x um is [format %.3f $distance] um from the node at x = [lindex $node 0] um"
            }
        }
        paint_rect poly [expr {$x - $half_gate}] [expr {$y1 - [rule poly_endcap]}] \
            [expr {$x + $half_gate}] [expr {$y2 + [rule poly_endcap]}]
        stdcell_device $device [expr {$x - $half_gate}] $y1 [expr {$x + $half_gate}] $y2
        incr index
    }

    # contacts, within the narrower of the two devices beside each
    set result [dict create]
    for {set i 0} {$i < [llength $nodes]} {incr i} {
        lassign [lindex $nodes $i] x kind
        if {$kind ne "contact"} {
            continue
        }
        set beside {}
        if {$i > 0} {
            lappend beside [lindex $spans [expr {$i - 1}]]
        }
        if {$i < [llength $spans]} {
            lappend beside [lindex $spans $i]
        }
        set y1 [tcl::mathfunc::max {*}[lmap span $beside {lindex $span 0}]]
        set y2 [tcl::mathfunc::min {*}[lmap span $beside {lindex $span 1}]]
        dict set result $x [contact_column $contact $x $y1 $y2]
    }
    return $result
}

# li1 to met1 contact with its met1 pad, long along x
proc mcon_at {x y} {
    set half [expr {[rule contact_size] / 2.0}]
    set side [rule mcon_metal_enclosure]
    set end [rule mcon_metal_end_enclosure]
    paint_rect locali [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    paint_rect metal1 [expr {$x - $half - $end}] [expr {$y - $half - $side}] \
        [expr {$x + $half + $end}] [expr {$y + $half + $side}]
    paint_rect mcon [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# met1 along a track between two x
proc metal_track {x1 x2 y} {
    set half [expr {[rule metal_width] / 2.0}]
    wire metal1 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# li1 of contact width between two points on one axis
proc li_line {x1 y1 x2 y2} {
    set half [expr {[rule contact_size] / 2.0}]
    wire locali [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

proc gate_line {x y1 y2} {
    set half [expr {[rule gate_length] / 2.0}]
    wire poly [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Gates in other threshold layers keep the kit's distances, which Magic's
# rules state between gates: lvt to any other gate (lvtn.3a), along a
# shared diffusion (lvtn.3b), lvt to hvt (lvtn.9) and plain pFET to hvt
# pFET (hvtp.4). Each gate is {x row device y1 y2}.
proc check_threshold_spacing {gates} {
    set half [expr {[rule gate_length] / 2.0}]
    set count [llength $gates]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $gates $i] x1 row1 device1 bottom1 top1
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $gates $j] x2 row2 device2 bottom2 top2
            set dx [expr {max(0.0, abs($x2 - $x1) - 2 * $half)}]
            set dy [expr {max(0.0, max($bottom1, $bottom2) - min($top1, $top2))}]
            set distance [expr {hypot($dx, $dy)}]
            set pair [lsort [list $device1 $device2]]
            set limit 0
            if {[llength [lsearch -all $pair nfetlvt]] == 1} {
                set other [lindex [lsearch -inline -all -not $pair nfetlvt] 0]
                set limit [rule [expr {$other eq "pfethvt" ? "lvtn_hvtp_spacing" \
                    : ($row1 eq $row2 && $dy == 0 ? "lvtn_fet_spacing_sd" : "lvtn_fet_spacing")}]]
            } elseif {$pair eq {pfet pfethvt}} {
                set limit [rule hvtp_pfet_spacing]
            }
            if {$distance < $limit - 1e-9} {
                lassign [lsort -real -index 0 [list [list $x1 $device1] [list $x2 $device2]]] left right
                layout_error "[lindex $left 1] gate at x = [lindex $left 0] um and [lindex $right 1] gate at x = [lindex $right 0] um are [format %.3f $distance] um apart, under $limit um"
            }
        }
    }
}

# The region of one threshold layer around a set of gates, grown by the
# kit's enclosure.
proc threshold_region {gates} {
    set grow [expr {[rule gate_length] / 2.0 + [rule threshold_enclosure]}]
    set xs [lmap gate $gates {lindex $gate 0}]
    set y1 [tcl::mathfunc::min {*}[lmap gate $gates {lindex $gate 3}]]
    set y2 [tcl::mathfunc::max {*}[lmap gate $gates {lindex $gate 4}]]
    set edge [rule threshold_enclosure]
    return [lmap value [list [expr {[tcl::mathfunc::min {*}$xs] - $grow}] [expr {$y1 - $edge}] \
        [expr {[tcl::mathfunc::max {*}$xs] + $grow}] [expr {$y2 + $edge}]] {snap_grid $value}]
}

# gate pad with li1 to a clock track and its mcon
proc clock_pad {x pad_y track_y} {
    gate_contact $x $pad_y
    li_line $x $pad_y $x $track_y
    mcon_at $x $track_y
}

proc rail_strap {x span rail_y} {
    set half [expr {[rule contact_size] / 2.0}]
    lassign $span y1 y2
    wire locali [expr {$x - $half}] [expr {min($y1, $rail_y)}] [expr {$x + $half}] [expr {max($y2, $rail_y)}]
}

# li1 from an nFET contact to the pFET contact above it
proc drain_strap {x nspan pspan} {
    set half [expr {[rule contact_size] / 2.0}]
    wire locali [expr {$x - $half}] [lindex $nspan 0] [expr {$x + $half}] [lindex $pspan 1]
}

# Device kinds of a synchroniser stage. The loop stage holds its storage
# loops in the loop pair, the last stage in the default pair.
proc stage_devices {flavour} {
    switch -- $flavour {
        loop {
            return [dict create nfet nfetlvt pfet pfet \
                nwidth [rule loop_nfet_width] pwidth [rule loop_pfet_width] islands 1 \
                write_n [rule write_nfet_width] write_p [rule write_pfet_width]]
        }
        last {
            return [dict create nfet nfet pfet pfethvt \
                nwidth [rule last_nfet_width] pwidth [rule last_pfet_width] islands 0 \
                write_n [rule nfet_min_width] write_p [rule pfet_min_width]]
        }
        default {
            layout_error "unknown stage kind $flavour"
        }
    }
}

# Gates reach their pads above the nFETs and below the pFETs, so no
# diffusion may come within a pad's reach of those tracks.
proc check_pad_clearance {nwidths pwidths lower upper} {
    set reach [expr {[rule contact_size] / 2.0 + [rule poly_contact_end_enclosure] + [rule poly_diff_spacing]}]
    foreach width $nwidths {
        if {[rule ndiff_bottom] + $width > $lower - $reach + 1e-9} {
            layout_error "nFET of $width um reaches the pad track at $lower um"
        }
    }
    foreach width $pwidths {
        if {[rule pdiff_top_max] - $width < $upper + $reach - 1e-9} {
            layout_error "pFET of $width um reaches the pad track at $upper um"
        }
    }
}

# One stage of a synchroniser: a clocked inverter that writes the master
# from its input, the master latch drawn mirrored with its holding gate, a
# clocked inverter from mb that writes the slave, and the slave latch with
# its holding gate. With reset, each latch is a NAND2 of its storage node
# and RN and an inverter; without, the NAND2 loses its reset pair and
# becomes a second inverter. Each latch is closed by a transmission gate. A
# first stage has an input inverter in front, which shares the writing
# gate's rail column, so that m follows D. x0 is the leftmost contact,
# names gives the nets m, mb, q and qb.
# Returns a dict of the input gate, the q strap, the slave's qb wire, the
# next free diffusion x, the slave's holding gate and, with reset, the
# slave's reset gate.
proc draw_sync_stage {x0 flavour names {input_inverter 0} {with_reset 1}} {
    set kind [stage_devices $flavour]
    lassign $names m_name mb_name q_name qb_name
    set half [expr {[rule contact_size] / 2.0}]
    set reach [expr {$half + [rule diff_contact_enclosure]}]
    set near [expr {$half + [rule contact_gate_spacing] + [rule gate_length] / 2.0}]
    set wide [rule li_pitch]
    set gap [expr {2 * $reach + [rule diff_spacing]}]
    set pad_pitch [expr {[rule contact_size] + 2 * [rule poly_contact_enclosure] + [rule poly_spacing]}]
    set nwidth [dict get $kind nwidth]
    set pwidth [dict get $kind pwidth]
    set small_n [rule nfet_min_width]
    set small_p [rule pfet_min_width]
    set input_n [rule slave_input_nfet_width]
    set input_p [rule slave_input_pfet_width]
    set write_n [dict get $kind write_n]
    set write_p [dict get $kind write_p]
    set entry_n [rule input_nfet_width]
    set entry_p [rule input_pfet_width]
    set nbottom [rule ndiff_bottom]
    set ptop [rule pdiff_top_max]
    set low [rule storage_track]
    set high [rule upper_pad_track]
    check_pad_clearance [list $nwidth $input_n $write_n $entry_n] [list $pwidth $input_p $write_p] $low $high

    # columns of one latch, counted from its F contact outwards
    set nand [expr {$wide + 2 * $near}]
    if {$with_reset} {
        set reset [expr {$nand + [rule gate_length] + [rule hvtp_pfet_spacing]}]
        set earliest [expr {$nand + $near}]
        set latest [expr {$reset - [rule gate_length] / 2.0 - [rule poly_diff_spacing] - $reach}]
        set offsets [dict create inverter $wide rail [expr {$wide + $near}] nand $nand \
            middle [expr {($nand + $reset) / 2.0}] reset $reset \
            upper [snap_grid [expr {($earliest + $latest) / 2.0}]] lower [expr {$reset + $wide}] \
            reset_rail [expr {$reset + $near}]]
    } else {
        # The output strap keeps li1 spacing from the gate's pad on the
        # storage track, so it stands a pitch from the gate, not a contact's
        # reach.
        set offsets [dict create inverter $wide rail [expr {$wide + $near}] nand $nand \
            upper [expr {$nand + $wide}] lower [expr {$nand + $wide}]]
    }

    # stage columns; the input gate's pad sits on the lower pad track, clear
    # of the inverted input's wire to the data gate on the upper one
    set write_rail $x0
    if {$input_inverter} {
        set inverted $x0
        set input [expr {$inverted + $wide}]
        set write_rail [expr {$input + $reach + [rule poly_diff_spacing] + [rule gate_length] / 2.0}]
    }
    set data [expr {$write_rail + $near}]
    set write_stack [expr {$data + $pad_pitch / 2.0}]
    set write [expr {$data + $pad_pitch}]
    set written [expr {$write + $wide}]
    if {!$input_inverter} {
        set input $data
    }
    set master [expr {$written + $gap + [dict get $offsets lower]}]
    set hold_master [expr {$master + $wide}]
    set m [expr {$master + 2 * $wide}]
    set input_rail [expr {$m + $gap}]
    set input_gate [expr {$input_rail + $near}]
    # Both gates of the clocked inverter have a pad on the upper pad track.
    set input_clock [expr {$input_gate + $pad_pitch}]
    set input_stack [expr {($input_gate + $input_clock) / 2.0}]
    set q [expr {$input_clock + $wide}]
    set hold_slave [expr {$q + $wide}]
    set slave [expr {$q + 2 * $wide}]

    # columns of both latches, the master's mirrored
    set latches [dict create]
    foreach {name f direction} [list master $master -1 slave $slave 1] {
        dict set latches $name f $f
        dict for {column offset} $offsets {
            dict set latches $name $column [expr {$f + $direction * $offset}]
        }
    }

    # writing gate, behind the input inverter where there is one
    set nodes [list [list $write_rail contact] [list $write_stack open] [list $written contact]]
    set write_gates [list [list $data $write_n $write_p] [list $write $write_n $write_p]]
    if {$input_inverter} {
        set nodes [linsert $nodes 0 [list $inverted contact]]
        set write_gates [linsert $write_gates 0 [list $input $entry_n $entry_p]]
    }
    set n_spans [draw_strip n $nodes [lmap gate $write_gates {list [lindex $gate 0] nfet [lindex $gate 1]}]]
    set p_spans [draw_strip p $nodes [lmap gate $write_gates {list [lindex $gate 0] pfethvt [lindex $gate 2]}]]
    drain_strap $written [dict get $n_spans $written] [dict get $p_spans $written]
    rail_strap $write_rail [dict get $n_spans $write_rail] 0
    rail_strap $write_rail [dict get $p_spans $write_rail] [rule row_height]
    gate_line $data [expr {$nbottom + $write_n}] [expr {$ptop - $write_p}]
    gate_contact $data $high
    if {$input_inverter} {
        drain_strap $inverted [dict get $n_spans $inverted] [dict get $p_spans $inverted]
        gate_line $input [expr {$nbottom + $entry_n}] [expr {$ptop - $entry_p}]
        gate_contact $input $low
        li_line $inverted $high $data $high
    }

    # each latch and its holding gate in one strip a row, the slave's from
    # its input rail
    set nnodes [dict create master [list [list $master contact] [list $m contact]] \
        slave [list [list $input_rail contact] [list $input_stack open] [list $q contact] [list $slave contact]]]
    set pnodes $nnodes
    set ngates [dict create master [list [list $hold_master [dict get $kind nfet] $small_n]] \
        slave [list [list $input_gate nfet $input_n] [list $input_clock nfet $input_n] \
                   [list $hold_slave [dict get $kind nfet] $small_n]]]
    set pgates [dict create master [list [list $hold_master [dict get $kind pfet] $small_p]] \
        slave [list [list $input_gate pfethvt $input_p] [list $input_clock pfethvt $input_p] \
                   [list $hold_slave [dict get $kind pfet] $small_p]]]
    dict for {name at} $latches {
        dict with at {
            dict lappend ngates $name [list $inverter [dict get $kind nfet] $nwidth] \
                [list $nand [dict get $kind nfet] $nwidth]
            dict lappend pgates $name [list $inverter [dict get $kind pfet] $pwidth] \
                [list $nand [dict get $kind pfet] $pwidth]
            if {$with_reset} {
                dict lappend nnodes $name [list $rail contact] [list $middle open] [list $lower contact]
                dict lappend ngates $name [list $reset [dict get $kind nfet] $nwidth]
                dict lappend pnodes $name [list $rail contact] [list $upper contact] [list $reset_rail contact]
                dict lappend pgates $name [list $reset pfethvt $small_p]
            } else {
                dict lappend nnodes $name [list $rail contact] [list $lower contact]
                dict lappend pnodes $name [list $rail contact] [list $upper contact]
            }
        }
    }
    foreach name [dict keys $latches] {
        foreach row {n p} {
            set nodes [lsort -real -index 0 [dict get [set ${row}nodes] $name]]
            set gates [lsort -real -index 0 [dict get [set ${row}gates] $name]]
            set ${row}_spans [dict merge [set ${row}_spans] [draw_strip $row $nodes $gates]]
        }
    }

    # threshold layers
    set checked {}
    foreach gate [concat {*}[dict values $ngates]] {
        lassign $gate x device width
        lappend checked [list $x n $device $nbottom [expr {$nbottom + $width}]]
    }
    foreach gate [concat {*}[dict values $pgates]] {
        lassign $gate x device width
        lappend checked [list $x p $device [expr {$ptop - $width}] $ptop]
    }
    foreach gate $write_gates {
        lassign $gate x wn wp
        lappend checked [list $x n nfet $nbottom [expr {$nbottom + $wn}]] \
            [list $x p pfethvt [expr {$ptop - $wp}] $ptop]
    }

    # Whatever follows the stage starts with a contact at the next free x,
    # so its first gate stands at least one contact-to-gate step past it.
    # A default pair as tall as the rows stands in for that gate, since
    # without reset the slave's outer gates are loop devices.
    set next [expr {[dict get $latches slave lower] + $gap}]
    set beyond [expr {$next + $near}]
    check_threshold_spacing [concat $checked [list \
        [list $beyond n nfet $nbottom [rule ndiff_top_max]] \
        [list $beyond p pfethvt [rule pdiff_bottom] $ptop]]]

    # one lvtn island and one hvtp opening a latch
    if {[dict get $kind islands]} {
        foreach side [list [list [dict get $latches master lower] $hold_master] \
                           [list $hold_slave [dict get $latches slave lower]]] {
            lassign $side left right
            set inside {}
            foreach gate $checked {
                lassign $gate x row device
                if {$x >= $left - 1e-9 && $x <= $right + 1e-9 && $device in {nfetlvt pfet}} {
                    lappend inside $gate
                }
            }
            lvtn_island {*}[threshold_region [lsearch -all -inline -index 2 $inside nfetlvt]]
            lassign [threshold_region [lsearch -all -inline -index 2 $inside pfet]] x1 y1 x2 y2
            hvtp_opening $x1 $x2
        }
    }

    # gates through the band, with their pads
    dict for {name at} $latches {
        dict with at {
            foreach x [list $inverter $nand] {
                gate_line $x [expr {$nbottom + $nwidth}] [expr {$ptop - $pwidth}]
            }
            gate_contact $inverter $high
            gate_contact $nand $low
            mcon_at $nand $low
            set power_rails [list $rail]
            if {$with_reset} {
                gate_line $reset [expr {$nbottom + $nwidth}] [expr {$ptop - $small_p}]
                gate_contact $reset $low
                li_line $reset $low $reset [rule reset_track]
                mcon_at $reset [rule reset_track]
                lappend power_rails $reset_rail
            }

            # rails
            rail_strap $rail [dict get $n_spans $rail] 0
            foreach x $power_rails {
                rail_strap $x [dict get $p_spans $x] [rule row_height]
            }

            # F, and the NAND's output to the inverter's gate
            drain_strap $f [dict get $n_spans $f] [dict get $p_spans $f]
            li_line $inverter $high $lower $high
            li_line $upper $high $upper [lindex [dict get $p_spans $upper] 0]
            li_line $lower [lindex [dict get $n_spans $lower] 1] $lower $high
        }
    }

    # slave's input gate, mb on met1 from the master's inverter
    set mb_pad [dict get $latches master inverter]
    gate_line $input_gate [expr {$nbottom + $input_n}] [expr {$ptop - $input_p}]
    gate_contact $input_gate $high
    foreach x [list $mb_pad $input_gate] {
        mcon_at $x $high
    }
    metal_track $mb_pad $input_gate $high
    rail_strap $input_rail [dict get $n_spans $input_rail] 0
    rail_strap $input_rail [dict get $p_spans $input_rail] [rule row_height]

    # clocked gates: master writes on a low clock, slave on a high one
    set clocks [list \
        $write       clkn_lower_track clkp_upper_track $write_n $write_p \
        $hold_master clkp_lower_track clkn_upper_track $small_n $small_p \
        $input_clock clkp_lower_track clkn_upper_track $input_n $input_p \
        $hold_slave  clkn_lower_track clkp_upper_track $small_n $small_p]
    foreach {x ntrack ptrack wn wp} $clocks {
        gate_line $x [expr {$nbottom + $wn}] $low
        gate_line $x $high [expr {$ptop - $wp}]
        clock_pad $x $low [rule $ntrack]
        clock_pad $x $high [rule $ptrack]
    }

    # storage nodes
    foreach x [list $m $q] {
        drain_strap $x [dict get $n_spans $x] [dict get $p_spans $x]
        mcon_at $x $low
    }
    mcon_at $written $low
    metal_track $written $m $low
    metal_track $q [dict get $latches slave nand] $low

    # labels
    inner_label $m_name $m $high locali
    inner_label $mb_name [dict get $latches master upper] $high locali
    inner_label $q_name $q $high locali
    inner_label $qb_name [dict get $latches slave upper] $high locali

    set result [dict create input $input q $q qb [dict get $latches slave lower] next $next \
        hold $hold_slave]
    if {$with_reset} {
        dict set result reset [dict get $latches slave reset]
    }
    return $result
}

# The clock buffer of a sequential cell. CLK reaches clkn through one
# inverter, and clkp through a feed inverter onto clkq and a driver, each
# sized for its own load so that the two phases switch together rather than
# one after the other. The three stand in one pFET strip, left to right, and
# share their rail columns; each nFET keeps to the columns next to its
# drain. The gates of the clkn inverter and the feed share one poly bar on
# the pad track, fed from CLK on the leftmost rail column. clkq reaches the
# driver's outer gate, which stands in the pFET row alone, over a short
# met1 just above the bar. x0 is the leftmost contact.
# Returns the CLK pad, the leftmost clkn and clkp contacts and the right
# contact.
proc draw_clock_buffer {x0} {
    set half [expr {[rule contact_size] / 2.0}]
    set near [expr {$half + [rule contact_gate_spacing] + [rule gate_length] / 2.0}]
    set nbottom [rule ndiff_bottom]
    set ptop [rule pdiff_top_max]
    set pad_track [rule storage_track]
    # the feed pad sits on the driver's outer gate just above its bar
    set feed_track [expr {$pad_track + 2 * $half + [rule poly_contact_end_enclosure]}]
    set pad_reach [expr {$half + [rule poly_contact_end_enclosure] + [rule poly_diff_spacing]}]
    set nband [expr {$pad_track - $pad_reach - $nbottom}]

    # fingers; nFETs stay clear of the bars, and every pFET finger has the
    # same width, since a narrower gate beside a shared contact comes within
    # poly-to-diffusion spacing of the wider diffusion
    set finger [lindex [fingers p [rule clkq_pfet_width]] 1]
    check_pad_clearance {} [list $finger] $pad_track $feed_track
    set counts [dict create]
    foreach net {clkn clkq clkp} {
        set wn [rule ${net}_nfet_width]
        set wp [rule ${net}_pfet_width]
        set nf [expr {int(ceil($wn / $nband - 1e-9))}]
        set pf [expr {int(round($wp / $finger))}]
        if {abs($pf * $finger - $wp) > [rule manufacturing_grid] * $pf + 1e-9} {
            layout_error "$net pFET of $wp um is no whole number of $finger um fingers"
        }
        if {$nf != 1 || ($net ne "clkp" && $pf != 2) || ($net eq "clkp" && $pf < 3)} {
            layout_error "$net driver of $nf nFET and $pf pFET fingers does not fit the buffer's columns"
        }
        dict set counts $net [dict create pf $pf n [snap_grid $wn] p $finger]
    }

    # gates: each side's nFET stands next to its first drain, the feed's on
    # the rail that it shares with the driver
    set sides {}
    set n_gates {}
    foreach net {clkn clkq clkp} {
        set first [llength $sides]
        for {set i 0} {$i < [dict get $counts $net pf]} {incr i} {
            lappend sides $net
        }
        lappend n_gates [expr {$net eq "clkq" ? $first + 1 : $first}]
    }
    set count [llength $sides]
    set columns {}
    for {set i 0} {$i <= $count} {incr i} {
        lappend columns [expr {$x0 + 2 * $i * $near}]
    }
    set gates [lmap x [lrange $columns 0 end-1] {expr {$x + $near}}]

    # strips
    set p_spans [draw_strip p [lmap x $columns {list $x contact}] \
        [lmap x $gates side $sides {list $x pfethvt [dict get $counts $side p]}]]
    set n_spans [dict create]
    foreach run [list [lrange $n_gates 0 0] [lrange $n_gates 1 2]] {
        set nodes [lmap i [concat $run [expr {[lindex $run end] + 1}]] {list [lindex $columns $i] contact}]
        set strip [lmap i $run {list [lindex $gates $i] nfet [dict get $counts [lindex $sides $i] n]}]
        set n_spans [dict merge $n_spans [draw_strip n $nodes $strip]]
    }

    # rails and drains
    set leftmost [dict create]
    for {set i 0} {$i <= $count} {incr i} {
        set x [lindex $columns $i]
        set in_n [dict exists $n_spans $x]
        if {$i % 2 == 0} {
            if {$in_n} {
                rail_strap $x [dict get $n_spans $x] 0
            }
            rail_strap $x [dict get $p_spans $x] [rule row_height]
            continue
        }
        set net [lindex $sides [expr {$i - 1}]]
        if {![dict exists $leftmost $net]} {
            dict set leftmost $net $x
        }
        if {$in_n} {
            drain_strap $x [dict get $n_spans $x] [dict get $p_spans $x]
        }
        if {$net eq "clkq"} {
            mcon_at $x $feed_track
            continue
        }
        if {$in_n} {
            mcon_at $x [rule ${net}_lower_track]
        }
        mcon_at $x [rule ${net}_upper_track]
    }

    # gates, those alone in the pFET row from the bar
    for {set i 0} {$i < $count} {incr i} {
        set side [lindex $sides $i]
        set bottom [expr {$i in $n_gates ? $nbottom + [dict get $counts $side n] : $pad_track - $half}]
        gate_line [lindex $gates $i] $bottom [expr {$ptop - [dict get $counts $side p]}]
    }

    # poly bars and pads; the CLK pad stands on the leftmost rail column
    set driver [lsearch $sides clkp]
    set reach [expr {$half + [rule poly_contact_end_enclosure]}]
    wire poly $x0 [expr {$pad_track - $half}] [lindex $gates [expr {$driver - 1}]] [expr {$pad_track + $half}]
    wire poly [lindex $gates $driver] [expr {$pad_track - $half}] [lindex $gates end] [expr {$pad_track + $half}]
    gate_contact $x0 $pad_track
    wire poly $x0 [expr {$pad_track - $reach}] [lindex $gates 0] [expr {$pad_track + $reach}]
    set feed [lindex $gates end]
    gate_contact $feed $feed_track
    mcon_at $feed $feed_track
    metal_track [dict get $leftmost clkq] $feed $feed_track

    # labels on the drains, whose straps reach through both rows
    foreach net {clkn clkq clkp} {
        inner_label $net [dict get $leftmost $net] [rule upper_pad_track] locali
    }
    return [dict create pad $pad_track clkn [dict get $leftmost clkn] \
        clkp [dict get $leftmost clkp] right [lindex $columns end]]
}

# An output inverter whose gate is fed at the upper pad track from the left.
# x0 is its rail contact. Returns the gate and the output strap.
proc draw_output_inverter {x0} {
    set near [expr {[rule contact_size] / 2.0 + [rule contact_gate_spacing] + [rule gate_length] / 2.0}]
    set wn [rule output_nfet_width]
    set output [expr {$x0 + $near + [rule li_pitch]}]
    set pad_track [expr {[rule storage_track] + [rule track_pitch]}]
    set gate [draw_inverter $x0 $wn [pfet_width [rule data_ratio] $wn] $output $pad_track]
    li_line $gate $pad_track $gate [rule upper_pad_track]
    return [dict create gate $gate output $output]
}
