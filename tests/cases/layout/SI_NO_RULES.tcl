source [file join $::env(SITESYNC_LAYOUT) procs.tcl]

begin_cell SI_NO_RULES 2 [file join [file dirname [info script]] missing_rules.tcl]
draw_rails
finish_cell
