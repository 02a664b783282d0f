source [file join [file dirname [file normalize [info script]]] procs.tcl]

begin_cell SI_FILL1 1
draw_rails
draw_wells
rail_labels
body_labels
finish_cell "CORE SPACER"
