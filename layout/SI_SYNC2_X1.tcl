source [file join [file dirname [file normalize [info script]]] procs.tcl]

begin_cell SI_SYNC2_X1
set half [expr {[rule contact_size] / 2.0}]
set reach [expr {$half + [rule diff_contact_enclosure]}]
set gap [expr {2 * $reach + [rule diff_spacing]}]
set site [rule site_width]

# devices, left to right
# The CLK pad stands on the leftmost contact column, so its nitride cut
# keeps half the cut spacing from the edge that a flipped neighbour mirrors.
set left [expr {max([rule diff_edge_margin] + $reach, [rule npc_spacing] / 2.0 + [rule npc_contact_enclosure] + $half)}]
set buffer [draw_clock_buffer $left]
set first [draw_sync_stage [expr {[dict get $buffer right] + $gap}] loop {m1 m1b q1 q1b} 1 0]
set second [draw_sync_stage [dict get $first next] last {m2 m2b q2 q2b} 0 0]
set output [draw_output_inverter [dict get $second next]]
set output_x [dict get $output output]
cell_sites [expr {int(ceil(($output_x + $reach + [rule diff_edge_margin]) / $site - 1e-9))}]
draw_rails
draw_wells

# q1b on to the second stage, q2b on to the output inverter
li_line [dict get $first qb] [rule upper_pad_track] [dict get $second input] [rule upper_pad_track]
li_line [dict get $second qb] [rule upper_pad_track] [dict get $output gate] [rule upper_pad_track]

# clocks along the cell
set clock_end [dict get $second hold]
foreach {name start} [list clkn [dict get $buffer clkn] clkp [dict get $buffer clkp]] {
    metal_track $start $clock_end [rule ${name}_lower_track]
    metal_track $start $clock_end [rule ${name}_upper_track]
}

# pins
set clock_pin [previous_pin_x $left]
li_line $clock_pin [dict get $buffer pad] $left [dict get $buffer pad]
pin CLK $clock_pin [dict get $buffer pad] input
set pin_track [expr {[rule storage_track] + [rule track_pitch]}]
# D's pin stands on the site grid right of the input gate's pad; on the
# pad itself it would push both stages onto the grid and cost a site.
set input_x [dict get $first input]
set d_pin [next_pin_x $input_x]
li_line $input_x [rule storage_track] $d_pin [rule storage_track]
pin D $d_pin [rule storage_track] input
set q_pin [next_pin_x $output_x]
li_line $q_pin $pin_track $output_x $pin_track
pin Q $q_pin $pin_track output

rail_labels
body_labels
finish_cell
