source [file join [file dirname [file normalize [info script]]] procs.tcl]

begin_cell SI_TAP 1
draw_rails
draw_wells tap

# substrate tie
set x [rule pin_x_offset]
set half [expr {[rule contact_size] / 2.0}]
set enclosure [rule implant_diff_enclosure]
set margin [expr {[rule implant_end_margin] + $enclosure}]
set edge [expr {[rule tap_implant_edge] - $enclosure}]
paint_rect psubdiff [expr {$x - $half}] $margin [expr {$x + $half}] $edge
set span [contact_column psc $x $margin $edge [rule tap_contact_end_enclosure]]
wire locali [expr {$x - $half}] 0 [expr {$x + $half}] [lindex $span 1]

# well tie
set top [rule row_height]
set bottom [expr {[rule nwell_bottom] + [rule nwell_tap_enclosure]}]
set upper [expr {$top - $margin}]
paint_rect nsubdiff [expr {$x - $half}] $bottom [expr {$x + $half}] $upper
set span [contact_column nsc $x $bottom $upper [rule tap_contact_end_enclosure]]
wire locali [expr {$x - $half}] [lindex $span 0] [expr {$x + $half}] $top

rail_labels
finish_cell "CORE WELLTAP"
