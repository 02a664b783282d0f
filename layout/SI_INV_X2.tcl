source [file join [file dirname [file normalize [info script]]] procs.tcl]

begin_cell SI_INV_X2
draw_inverter_cell 2
rail_labels
body_labels
finish_cell
