# The row changes no wire, so the kit platform's layer and via figures serve as they are.
source [file join $::env(FLOW_HOME) platforms sky130hd setRC.tcl]
