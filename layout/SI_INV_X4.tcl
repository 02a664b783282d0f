source [file join [file dirname [file normalize [info script]]] procs.tcl]

begin_cell SI_INV_X4
draw_inverter_cell 4
rail_labels
body_labels
finish_cell
