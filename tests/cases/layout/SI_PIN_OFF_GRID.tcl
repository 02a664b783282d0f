source [file join $::env(SITESYNC_LAYOUT) procs.tcl]

begin_cell SI_PIN_OFF_GRID 2
draw_rails
pin A 0.695 1.53 input
finish_cell
