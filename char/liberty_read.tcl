namespace eval libread {}

# Words, quoted strings and the punctuation of Liberty, with comments and
# line continuations dropped.
proc libread::tokens {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text
    set tokens {}
    set index 0
    set length [string length $text]
    while {$index < $length} {
        set character [string index $text $index]
        if {[string is space $character]} {
            incr index
        } elseif {$character in {( ) \{ \} : ; ,}} {
            lappend tokens [list punctuation $character]
            incr index
        } elseif {$character eq "\""} {
            set end [string first "\"" $text [expr {$index + 1}]]
            if {$end < 0} {
                error "liberty: a string that never ends at character $index"
            }
            lappend tokens [list string [string range $text [expr {$index + 1}] [expr {$end - 1}]]]
            set index [expr {$end + 1}]
        } elseif {[regexp -start $index {\A[^\s(){}:;,"]+} $text word]} {
            lappend tokens [list word $word]
            incr index [string length $word]
        } else {
            error "liberty: cannot read '$character' at character $index"
        }
    }
    return $tokens
}

proc libread::parse {text} {
    set tokens [tokens $text]
    set position 0
    set statements [statements $tokens position]
    if {$position != [llength $tokens]} {
        error "liberty: a closing brace with no group at token $position"
    }
    return $statements
}

proc libread::expect {tokens positionName kind {value ""}} {
    upvar 1 $positionName position
    set token [lindex $tokens $position]
    if {![llength $token]} {
        error "liberty: the text ends where $kind '$value' was expected"
    }
    lassign $token token_kind token_value
    if {$token_kind ne $kind || ($value ne "" && $token_value ne $value)} {
        error "liberty: '$token_value' at token $position where $kind '$value' was expected"
    }
    incr position
    return $token_value
}

proc libread::statements {tokens positionName} {
    upvar 1 $positionName position
    set statements {}
    while {$position < [llength $tokens]} {
        lassign [lindex $tokens $position] kind value
        if {$kind eq "punctuation" && $value eq "\}"} {
            break
        }
        set name [expect $tokens position word]
        lassign [lindex $tokens $position] kind value
        if {$kind eq "punctuation" && $value eq ":"} {
            incr position
            lassign [lindex $tokens $position] value_kind attribute
            if {$value_kind ni {word string}} {
                error "liberty: attribute $name has no value at token $position"
            }
            incr position
            expect $tokens position punctuation ";"
            lappend statements [dict create kind attribute name $name value $attribute]
            continue
        }
        expect $tokens position punctuation "("
        set arguments {}
        while {1} {
            lassign [lindex $tokens $position] kind value
            if {$kind eq "punctuation" && $value eq ")"} {
                incr position
                break
            }
            if {$kind ni {word string}} {
                error "liberty: '$value' in the arguments of $name at token $position"
            }
            lappend arguments $value
            incr position
            lassign [lindex $tokens $position] kind value
            if {$kind eq "punctuation" && $value eq ","} {
                incr position
            }
        }
        lassign [lindex $tokens $position] kind value
        if {$kind eq "punctuation" && $value eq "\{"} {
            incr position
            set body [statements $tokens position]
            expect $tokens position punctuation "\}"
            lappend statements [dict create kind group name $name arguments $arguments body $body]
        } else {
            expect $tokens position punctuation ";"
            lappend statements [dict create kind complex name $name arguments $arguments]
        }
    }
    return $statements
}

# queries

proc libread::groups {statements name {argument ""}} {
    set found {}
    foreach statement $statements {
        if {[dict get $statement kind] eq "group" && [dict get $statement name] eq $name
                && ($argument eq "" || [lindex [dict get $statement arguments] 0] eq $argument)} {
            lappend found $statement
        }
    }
    return $found
}

proc libread::group {statements name argument where} {
    set found [groups $statements $name $argument]
    if {[llength $found] != 1} {
        error "liberty: $where has [llength $found] groups $name ($argument), not one"
    }
    return [lindex $found 0]
}

proc libread::attribute {statements name where} {
    set found {}
    foreach statement $statements {
        if {[dict get $statement kind] eq "attribute" && [dict get $statement name] eq $name} {
            lappend found [dict get $statement value]
        }
    }
    if {[llength $found] != 1} {
        error "liberty: $where has [llength $found] attributes $name, not one"
    }
    return [lindex $found 0]
}

# the arguments of a complex attribute, or none
proc libread::complex {statements name} {
    foreach statement $statements {
        if {[dict get $statement kind] eq "complex" && [dict get $statement name] eq $name} {
            return [dict get $statement arguments]
        }
    }
    return ""
}

# one quoted list of numbers, such as an index or a row of values
proc libread::numbers {text what where} {
    set numbers [split [string map {" " "" "\t" ""} $text] ,]
    foreach number $numbers {
        if {![string is double -strict $number]} {
            error "liberty: $where holds '$number' in its $what"
        }
    }
    return $numbers
}

# the values of a table as rows of numbers
proc libread::values {table where} {
    set arguments [complex [dict get $table body] values]
    if {![llength $arguments]} {
        error "liberty: $where has no values"
    }
    return [lmap row $arguments {numbers $row values $where}]
}
