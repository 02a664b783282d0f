namespace eval pool {
    variable busy 0
    variable channels [dict create]
    variable outputs
    variable ended {}
    variable finishing {}
    variable next {}
}

# A failed status raises once finish has seen it, so that a bench's own
# message for a failed run comes first.
proc pool::run {tasks workers {finish ""}} {
    variable busy
    variable channels
    variable outputs
    variable ended
    variable finishing
    variable next
    if {![string is entier -strict $workers] || $workers < 1} {
        error "pool: cannot run with '$workers' workers"
    }
    if {$busy} {
        error "pool: a pool is already running"
    }
    set busy 1
    set channels [dict create]
    array unset outputs
    set ended {}
    set results [dict create]
    set waiting [dict keys $tasks]
    try {
        while {[llength $waiting] || [dict size $channels]} {
            while {[dict size $channels] < $workers && [llength $waiting]} {
                set waiting [lassign $waiting key]
                start $key [dict get $tasks $key folder] [dict get $tasks $key command]
            }
            vwait [namespace current]::ended
            set batch $ended
            set ended {}
            foreach end $batch {
                lassign $end key status
                set output $outputs($key)
                set next {}
                if {$finish ne ""} {
                    set finishing [list $key]
                    try {
                        {*}$finish $key $output $status
                    } on error {message options} {
                        dict append options -errorinfo "\n    (finishing pool task \"$key\")"
                        return -options $options $message
                    } finally {
                        set finishing {}
                    }
                }
                if {$status != 0} {
                    set lines [split [string trim $output] \n]
                    throw [list POOL STATUS $key $status] \
                        "pool: task $key: exited with status $status: [string trim [lindex $lines end]]"
                }
                if {[llength $next]} {
                    start $key [dict get $tasks $key folder] $next
                } else {
                    dict set results $key [dict create output $output status $status]
                }
            }
        }
    } on error {message options} {
        stop
        return -options $options $message
    } finally {
        array unset outputs
        set busy 0
    }
    return $results
}

# Only finish may give the task it was called for a next command line,
# which starts in the same folder and slot once finish returns.
proc pool::follow {key command} {
    variable finishing
    variable next
    if {$finishing ne [list $key]} {
        error "pool: task $key is not being finished, so it cannot take a next command"
    }
    set next $command
}

proc pool::start {key folder command} {
    variable channels
    variable outputs
    set outputs($key) ""
    set previous [pwd]
    try {
        cd $folder
        set channel [open |[list {*}$command 2>@1] r]
    } on error message {
        return -code error -errorcode [list POOL START $key] \
            "pool: task $key: cannot start '[lindex $command 0]' in $folder: $message"
    } finally {
        cd $previous
    }
    fconfigure $channel -blocking 0
    fileevent $channel readable [list [namespace current]::take $key $channel]
    dict set channels $key $channel
}

# A read that fails ends the task as if its child were killed, since an
# error raised here would come back at every later event.
proc pool::take {key channel} {
    variable channels
    variable outputs
    variable ended
    set failed [catch {read $channel} text]
    if {$failed} {
        append outputs($key) "\npool: $text"
    } else {
        append outputs($key) $text
        if {![eof $channel]} {
            return
        }
    }
    fconfigure $channel -blocking 1
    set status [expr {$failed ? -1 : 0}]
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    dict unset channels $key
    lappend ended [list $key $status]
}

# Only the started processes are killed. A child's own children end when
# they next read or write the pipe, so a worker's ngspice finishes its
# current run first.
proc pool::stop {} {
    variable channels
    dict for {key channel} $channels {
        fileevent $channel readable {}
        catch {exec kill {*}[pid $channel]}
        fconfigure $channel -blocking 1
        catch {close $channel}
    }
    set channels [dict create]
}
