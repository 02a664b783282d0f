source [file join [file dirname [file normalize [info script]]] procs.tcl]

begin_cell SI_BUF_X2

# The output stage's pFET width is split into an even number of fingers
# that fit the pFET band, and its gates are joined by a poly bar.
set ratio [rule clock_ratio]
set wn [rule nfet_min_width]
set band [expr {[rule pdiff_top_max] - [rule pdiff_bottom]}]
set wp_total [expr {$ratio * 2 * $wn}]
set fingers [expr {int(ceil($wp_total / $band - 1e-9))}]
set fingers [expr {max(2, $fingers + $fingers % 2)}]
set pitch [expr {[rule contact_size] + 2 * [rule contact_gate_spacing] + [rule gate_length]}]
set first_column 1.49
set diff_end [expr {[rule contact_size] / 2.0 + [rule diff_contact_enclosure]}]
set sites [expr {int(ceil(($first_column + $fingers * $pitch + $diff_end + [rule diff_edge_margin]) / [rule site_width]))}]

cell_sites $sites
draw_rails
draw_wells

set ptop [rule pdiff_top_max]
set nbottom [rule ndiff_bottom]
set half [expr {[rule contact_size] / 2.0}]
set half_gate [expr {[rule gate_length] / 2.0}]
set input_track 1.19
set bar_track 1.53
set output_track 1.87

# input stage
set inner_x 1.15
set gate [draw_inverter 0.475 $wn [pfet_width $ratio $wn] $inner_x $input_track]

# The bar's contact sits half a contact right of the inner node's strap, so
# that its poly keeps clear of the input contact's corner.
set bar_contact [expr {$inner_x + $half}]
gate_contact $bar_contact $bar_track

# output stage
set wp2 [pfet_width [expr {$ratio * 2 / $fingers}] $wn]
lassign [device_strip nfet $first_column 2 $wn] ncolumns2 ngates2 nspan2
lassign [device_strip pfethvt $first_column $fingers $wp2] pcolumns2 pgates2 pspan2
wire poly $bar_contact [expr {$bar_track - $half}] \
    [expr {[lindex $pgates2 end] + $half_gate}] [expr {$bar_track + $half}]
foreach x $pgates2 {
    wire poly [expr {$x - $half_gate}] $bar_track [expr {$x + $half_gate}] [expr {$ptop - $wp2}]
}
foreach x $ngates2 {
    wire poly [expr {$x - $half_gate}] [expr {$nbottom + $wn}] [expr {$x + $half_gate}] $bar_track
}

# output stage sources and drains
foreach x [list [lindex $ncolumns2 0] [lindex $ncolumns2 2]] {
    wire locali [expr {$x - $half}] 0 [expr {$x + $half}] [lindex $nspan2 1]
}
set index 0
foreach x $pcolumns2 {
    if {$index % 2 == 0} {
        wire locali [expr {$x - $half}] [lindex $pspan2 0] [expr {$x + $half}] [rule row_height]
    } else {
        wire locali [expr {$x - $half}] [expr {$output_track - $half}] [expr {$x + $half}] [lindex $pspan2 1]
    }
    incr index
}
set output [lindex $ncolumns2 1]
wire locali [expr {$output - $half}] [lindex $nspan2 0] [expr {$output + $half}] [expr {$output_track + $half}]
wire locali [expr {$output - $half}] [expr {$output_track - $half}] \
    [expr {[lindex $pcolumns2 end-1] + $half}] [expr {$output_track + $half}]

pin A $gate $input_track input
pin X 2.07 $output_track output

rail_labels
body_labels
finish_cell
