source [file join [file dirname [file normalize [info script]]] procs.tcl]

begin_cell SI_TIEHL 4
draw_rails
draw_wells

# LO is pulled down by an nFET gated by HI, and HI pulled up by a pFET gated
# by LO, so neither output is a gate or a diffusion tied straight to a rail.
set wn [rule nfet_min_width]
set wp [rule pfet_min_width]
set ptop [rule pdiff_top_max]
set nbottom [rule ndiff_bottom]
lassign [device_strip nfet 0.475 1 $wn] ncolumns ngates nspan
lassign [device_strip pfethvt 0.935 1 $wp] pcolumns pgates pspan
set half [expr {[rule contact_size] / 2.0}]
set half_gate [expr {[rule gate_length] / 2.0}]
set low_track 1.19
set high_track 1.87

# sources to rails
set nsource [lindex $ncolumns 1]
set psource [lindex $pcolumns 0]
wire locali [expr {$nsource - $half}] 0 [expr {$nsource + $half}] [lindex $nspan 1]
wire locali [expr {$psource - $half}] [lindex $pspan 0] [expr {$psource + $half}] [rule row_height]

# gates into the middle
set ngate [lindex $ngates 0]
set pgate [lindex $pgates 0]
wire poly [expr {$ngate - $half_gate}] [expr {$nbottom + $wn}] [expr {$ngate + $half_gate}] $high_track
wire poly [expr {$pgate - $half_gate}] $low_track [expr {$pgate + $half_gate}] [expr {$ptop - $wp}]
gate_contact $ngate $high_track
gate_contact $pgate $low_track

# LO from the nFET drain to the pFET gate
set ndrain [lindex $ncolumns 0]
wire locali [expr {$ndrain - $half}] [lindex $nspan 0] [expr {$ndrain + $half}] [expr {$low_track + $half}]
wire locali [expr {$ndrain - $half}] [expr {$low_track - $half}] [expr {$pgate + $half}] [expr {$low_track + $half}]

# HI from the pFET drain to the nFET gate
set pdrain [lindex $pcolumns 1]
wire locali [expr {$pdrain - $half}] [expr {$high_track - $half}] [expr {$pdrain + $half}] [lindex $pspan 1]
wire locali [expr {$ngate - $half}] [expr {$high_track - $half}] [expr {$pdrain + $half}] [expr {$high_track + $half}]

pin HI 1.15 $high_track output
pin LO 0.69 $low_track output

rail_labels
body_labels
finish_cell
