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
    add_hint HVTP 0 [rule hvtp_bottom] $w [expr {$top + [rule hvtp_overhang]}]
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
        nfetlvt {set plain nfetlvt; set cell_type nfetlvt}
        default {layout_error "unknown device kind $device"}
    }
    box_um $x1 $y1 $x2 $y2
    erase $plain
    paint $cell_type
}

# A strip of diffusion with gates between contact columns. Returns the x of
# each contact column, the x of each gate and the y span of the li1 straps.
proc device_strip {device x0 gates y1 width} {
    set size [rule contact_size]
    set gap [rule contact_gate_spacing]
    set length [rule gate_length]
    set pitch [expr {$size + 2 * $gap + $length}]
    set diff [expr {$device eq "nfet" || $device eq "nfetlvt" ? "ndiff" : "pdiff"}]
    set contact [expr {$diff eq "ndiff" ? "ndc" : "pdc"}]
    set minimum [rule [expr {$diff eq "ndiff" ? "nfet_min_width" : "pfet_min_width"}]]
    if {$width < $minimum - 1e-9} {
        layout_error "$device width $width um is below $minimum um"
    }
    set y2 [expr {$y1 + $width}]
    set half [expr {$size / 2.0}]
    set enclosure [rule diff_contact_enclosure]
    set columns {}
    for {set i 0} {$i <= $gates} {incr i} {
        lappend columns [expr {$x0 + $i * $pitch}]
    }
    set left [expr {[lindex $columns 0] - $half - $enclosure}]
    set right [expr {[lindex $columns end] + $half + $enclosure}]
    paint_rect $diff $left $y1 $right $y2
    set centres {}
    set endcap [rule poly_endcap]
    for {set i 0} {$i < $gates} {incr i} {
        set g1 [expr {[lindex $columns $i] + $half + $gap}]
        set g2 [expr {$g1 + $length}]
        lappend centres [expr {($g1 + $g2) / 2.0}]
        paint_rect poly $g1 [expr {$y1 - $endcap}] $g2 [expr {$y2 + $endcap}]
        stdcell_device $device $g1 $y1 $g2 $y2
    }
    foreach x $columns {
        set span [contact_column $contact $x $y1 $y2]
    }
    return [list $columns $centres $span]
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

# A one-gate inverter whose sources are strapped to the rails and whose
# drains meet in an li1 column at strap_x. Returns the x of its gate.
proc draw_inverter {x0 wn wp strap_x input_track} {
    set half [expr {[rule contact_size] / 2.0}]
    set half_gate [expr {[rule gate_length] / 2.0}]
    set nbottom [rule ndiff_bottom]
    set ptop [rule pdiff_top_max]
    lassign [device_strip nfet $x0 1 $nbottom $wn] ncolumns ngates nspan
    lassign [device_strip pfethvt $x0 1 [expr {$ptop - $wp}] $wp] pcolumns pgates pspan
    set gate [lindex $ngates 0]
    wire poly [expr {$gate - $half_gate}] [expr {$nbottom + $wn}] \
        [expr {$gate + $half_gate}] [expr {$ptop - $wp}]

    # sources to rails
    set source [lindex $ncolumns 0]
    wire locali [expr {$source - $half}] 0 [expr {$source + $half}] [lindex $nspan 1]
    wire locali [expr {$source - $half}] [lindex $pspan 0] [expr {$source + $half}] [rule row_height]

    # drains to the strap
    set drain [lindex $ncolumns 1]
    wire locali [expr {$drain - $half}] [lindex $nspan 0] [expr {$strap_x + $half}] [lindex $nspan 1]
    wire locali [expr {$drain - $half}] [lindex $pspan 0] [expr {$strap_x + $half}] [lindex $pspan 1]
    wire locali [expr {$strap_x - $half}] [lindex $nspan 0] [expr {$strap_x + $half}] [lindex $pspan 1]

    gate_contact $gate $input_track
    return $gate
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
