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
wire locali [expr {$source - $half}] 0 [expr {$source + $half}] [expr {[rule ndiff_bottom] + 0.3}]
wire locali [expr {$source - $half}] [expr {$ptop - 0.3}] [expr {$source + $half}] [rule row_height]

# output
set drain [lindex $ncolumns 1]
set out_x 1.15
wire locali [expr {$drain - $half}] [lindex $nspan 0] [expr {$out_x + $half}] [lindex $nspan 1]
wire locali [expr {$drain - $half}] [lindex $pspan 0] [expr {$out_x + $half}] [lindex $pspan 1]
wire locali [expr {$out_x - $half}] [lindex $nspan 0] [expr {$out_x + $half}] [lindex $pspan 1]

# input
gate_contact $gate 1.53
pin A $gate 1.53 input
pin Y $out_x 1.87 output

rail_labels
body_labels
finish_cell
