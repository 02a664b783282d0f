set cell $::env(SITESYNC_CELL)
if {[info exists ::env(SITESYNC_SCRIPT)]} {
    set script $::env(SITESYNC_SCRIPT)
} else {
    set script [file join [file dirname [file normalize [info script]]] $cell.tcl]
}
if {[catch {source $script} message]} {
    puts stderr "error: $message"
    exit 1
}
exit 0
