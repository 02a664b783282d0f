source [file join $::env(SITESYNC_LAYOUT) procs.tcl]

begin_cell SI_UNKNOWN_RULE 2
paint_rect poly 0.2 0.5 [expr {0.2 + [rule gate_lenght]}] 1.0
finish_cell
