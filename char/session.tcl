namespace eval session {
    variable marker char_batch_done
}

# One ngspice in pipe mode serves as one session. It repeats every command
# it reads, so the batch ends at the line that is exactly the marker.
proc session::open {folder} {
    file mkdir $folder
    netlist::spiceinit $folder
    set previous [pwd]
    cd $folder
    set channel [::open |[list ngspice -p 2>@1] r+]
    cd $previous
    fconfigure $channel -buffering line
    return $channel
}

proc session::send {channel commands where} {
    variable marker
    foreach command $commands {
        puts $channel $command
    }
    puts $channel "echo $marker"
    set lines {}
    while {[gets $channel line] >= 0} {
        if {$line eq $marker} {
            return $lines
        }
        lappend lines $line
    }
    set tail [join [lrange $lines end-4 end] " | "]
    error "char: $where: ngspice stopped before the end of the batch: $tail"
}

proc session::close {channel} {
    catch {puts $channel quit}
    catch {::close $channel}
}

# Only lines printed by a print command count, so that a measurement's own
# seven-digit line is never read as its value.
proc session::printed {lines} {
    set values [dict create]
    set inside 0
    foreach line $lines {
        if {[regexp {^ngspice \d+ -> (.*)$} $line -> command]} {
            set inside [string match "print *" $command]
            continue
        }
        if {$inside && [regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict lappend values [string tolower $name] $value
        }
    }
    return $values
}

# A measurement that finds no crossing leaves no vector, and ngspice says
# why on an error line that names it.
proc session::value {lines values name where} {
    if {![dict exists $values $name]} {
        foreach line $lines {
            if {[regexp -nocase "^\\s*Error: measure\\s+$name\\s" $line]} {
                error "char: $where: $name failed: [string trim $line]"
            }
        }
        error "char: $where: no value for $name"
    }
    return [sizing::value $values $name $where char]
}

# the value or "failed" where ngspice reported the measurement failed
proc session::outcome {lines values name where} {
    if {![dict exists $values $name]} {
        foreach line $lines {
            if {[regexp -nocase "^\\s*Error: measure\\s+$name\\s" $line]} {
                return failed
            }
        }
    }
    return [value $lines $values $name $where]
}

# a setting that signoff gives a command bench
proc session::signoff_setting {bench name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$bench: $name is not set; signoff runs this bench"
    }
    return $::env($name)
}

# The corner that signoff runs a command bench at, whose supply must be the
# one the characteriser gives it.
proc session::signoff_corner {bench} {
    set corner [signoff_setting $bench SIGNOFF_CORNER]
    set vdd [dict get [char::corner $corner] vdd]
    set given [signoff_setting $bench SIGNOFF_VDD]
    if {![string is double -strict $given] || abs($given - $vdd) > 1e-9} {
        error "$bench: corner $corner is at $given V in signoff and $vdd V here"
    }
    return $corner
}
