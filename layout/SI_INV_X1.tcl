source [file join [file dirname [file normalize [info script]]] procs.tcl]

begin_cell SI_INV_X1 3
draw_rails
draw_wells

set wn [rule data_nfet_width]
set wp [pfet_width [rule data_ratio] $wn]
set input_track 1.53
set output_track 1.87
set output_x 1.15
set gate [draw_inverter 0.475 $wn $wp $output_x $input_track]
pin A $gate $input_track input
pin Y $output_x $output_track output

rail_labels
body_labels
finish_cell
