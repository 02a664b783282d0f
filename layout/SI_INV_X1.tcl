source [file join [file dirname [file normalize [info script]]] procs.tcl]

begin_cell SI_INV_X1 3
draw_rails
draw_wells

# devices
set wn [rule nfet_min_width]
set wp [pfet_width [rule data_ratio] $wn]
set ptop [rule pdiff_top_max]
lassign [device_strip nfet 0.475 1 [rule ndiff_bottom] $wn] ncolumns ngates nspan
lassign [device_strip pfethvt 0.475 1 [expr {$ptop - $wp}] $wp] pcolumns pgates pspan
set gate [lindex $ngates 0]
set half_gate [expr {[rule gate_length] / 2.0}]
wire poly [expr {$gate - $half_gate}] [expr {[rule ndiff_bottom] + $wn}] \
    [expr {$gate + $half_gate}] [expr {$ptop - $wp}]

# sources to rails
set half [expr {[rule contact_size] / 2.0}]
set source [lindex $ncolumns 0]
wire locali [expr {$source - $half}] 0 [expr {$source + $half}] [lindex $nspan 1]
wire locali [expr {$source - $half}] [lindex $pspan 0] [expr {$source + $half}] [rule row_height]

# output
set drain [lindex $ncolumns 1]
set output_x 1.15
wire locali [expr {$drain - $half}] [lindex $nspan 0] [expr {$output_x + $half}] [lindex $nspan 1]
wire locali [expr {$drain - $half}] [lindex $pspan 0] [expr {$output_x + $half}] [lindex $pspan 1]
wire locali [expr {$output_x - $half}] [lindex $nspan 0] [expr {$output_x + $half}] [lindex $pspan 1]

# pins
set input_track 1.53
set output_track 1.87
gate_contact $gate $input_track
pin A $gate $input_track input
pin Y $output_x $output_track output

rail_labels
body_labels
finish_cell
