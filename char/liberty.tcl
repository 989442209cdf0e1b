# liberty::read and liberty::parse return the top-level statements, each a
# list {kind name value body}. A simple attribute (name : value ;) has kind
# simple and its value as one string, a complex attribute (name (a, b) ;) has
# kind complex and its arguments as value, and a group (name (a) { ... }) has
# kind group, its arguments as value and its statements as body. Quotes are
# removed, so "0.1, 0.2" is one argument.

namespace eval liberty {
    variable tokens {}
    variable position 0
}

proc liberty::read {path} {
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    if {[catch {parse $text} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "LIBERTY"} {
            return -code error -errorcode $code "$path:[lindex $code 1]: [lindex $code 2]"
        }
        return -options $options $message
    }
    return $message
}

proc liberty::parse {text} {
    variable tokens
    variable position
    set tokens [scan $text]
    set position 0
    return [statements {}]
}

# statements of the given kind and name, in order
proc liberty::find {statements kind name} {
    set found {}
    foreach statement $statements {
        if {[lindex $statement 0] eq $kind && [lindex $statement 1] eq $name} {
            lappend found $statement
        }
    }
    return $found
}

# the one group of a kind (cell, pin) with the given name among statements;
# where begins each error message
proc liberty::group {statements kind name where} {
    set found [lsearch -all -inline -exact -index 2 [find $statements group $kind] $name]
    if {![llength $found]} {
        error "$where has no $kind $name"
    }
    if {[llength $found] > 1} {
        error "$where has [llength $found] ${kind}s $name"
    }
    return [lindex $found 0]
}

# index_1, index_2 and the rows of values of a table group's body, as
# numbers; where begins each error message
proc liberty::table {body where} {
    set sizes {}
    set indexes {}
    foreach index {index_1 index_2} {
        set lists [find $body complex $index]
        if {[llength $lists] != 1} {
            error "$where has no $index of its own"
        }
        if {[catch {numbers [join [lindex $lists 0 2] ,]} values]} {
            error "$where $index: $values"
        }
        lappend indexes $values
    }
    lassign [lmap values $indexes {llength $values}] rows columns

    set found [find $body complex values]
    if {[llength $found] != 1} {
        error "$where has no values"
    }
    set grid {}
    foreach row [lindex $found 0 2] {
        if {[catch {numbers $row} values]} {
            error "$where values: $values"
        }
        lappend grid $values
    }
    if {[llength $grid] != $rows || [llength [lsort -unique [lmap row $grid {llength $row}]]] != 1
            || [llength [lindex $grid 0]] != $columns} {
        error "$where values are not $rows x $columns as its indexes are"
    }
    return [list {*}$indexes $grid]
}

proc liberty::numbers {text} {
    set numbers {}
    foreach item [split $text ,] {
        set item [string trim $item]
        if {![string is double -strict $item]} {
            error "\"$item\" is not a number"
        }
        lappend numbers $item
    }
    return $numbers
}

proc liberty::fail {line detail} {
    return -code error -errorcode [list LIBERTY $line $detail] "line $line: $detail"
}

# tokens as {type text line}, type being word, string or the punctuation itself
proc liberty::scan {text} {
    set tokens {}
    set line 1
    set index 0
    set length [string length $text]
    while {$index < $length} {
        set char [string index $text $index]
        switch -- $char {
            "\n" {
                incr line
                incr index
            }
            " " - "\t" - "\r" - "\f" {
                incr index
            }
            "(" - ")" - "\{" - "\}" - ":" - ";" - "," {
                lappend tokens [list $char $char $line]
                incr index
            }
            "\"" {
                if {![regexp -start [expr {$index + 1}] -indices {\A(?:[^"\\\n]|\\[ \t]*\r?\n|\\[^\n])*"} $text span]} {
                    fail $line "unterminated string"
                }
                set end [lindex $span 1]
                set raw [string range $text [expr {$index + 1}] [expr {$end - 1}]]
                lappend tokens [list string [regsub -all {\\[ \t]*\r?\n} $raw {}] $line]
                incr line [regexp -all {\n} $raw]
                set index [expr {$end + 1}]
            }
            "\\" {
                if {![regexp -start $index {\A\\[ \t]*\r?\n} $text]} {
                    fail $line "a backslash must end its line"
                }
                incr line
                set index [expr {[string first "\n" $text $index] + 1}]
            }
            default {
                if {[string range $text $index [expr {$index + 1}]] eq "/*"} {
                    set end [string first "*/" $text [expr {$index + 2}]]
                    if {$end < 0} {
                        fail $line "unterminated comment"
                    }
                    incr line [regexp -all {\n} [string range $text $index $end]]
                    set index [expr {$end + 2}]
                    continue
                }
                regexp -start $index -indices {\A(?:[^\s(){}:;,"\\/]|/(?!\*))+} $text span
                set end [lindex $span 1]
                lappend tokens [list word [string range $text $index $end] $line]
                set index [expr {$end + 1}]
            }
        }
    }
    return $tokens
}

proc liberty::next {} {
    variable tokens
    variable position
    set token [lindex $tokens $position]
    incr position
    return $token
}

# statements up to the closing brace of opening, a {name line} pair, or to
# the end of the text at the top level
proc liberty::statements {opening} {
    set statements {}
    while 1 {
        set token [next]
        lassign $token type text line
        if {$token eq ""} {
            if {$opening ne ""} {
                lassign $opening group start
                fail $start "group $group is not closed"
            }
            return $statements
        }
        if {$type eq "\}"} {
            if {$opening eq ""} {
                fail $line "\} closes no group"
            }
            return $statements
        }
        if {$type ne "word"} {
            fail $line "expected a name, found $text"
        }
        set name $text

        lassign [next] type text
        if {$type eq ":"} {
            lassign [next] type value
            if {$type ni {word string}} {
                fail $line "$name has no value"
            }
            if {[lindex [next] 0] ne ";"} {
                fail $line "$name lacks its ;"
            }
            lappend statements [list simple $name $value {}]
        } elseif {$type eq "("} {
            set arguments [arguments $name $line]
            lassign [next] type
            if {$type eq ";"} {
                lappend statements [list complex $name $arguments {}]
            } elseif {$type eq "\{"} {
                set body [statements [list "$name ([join $arguments {, }])" $line]]
                lappend statements [list group $name $arguments $body]
            } else {
                fail $line "$name (...) lacks its ; or \{"
            }
        } else {
            fail $line "$name needs : or ("
        }
    }
}

# comma-separated words or strings up to the closing parenthesis
proc liberty::arguments {name line} {
    set arguments {}
    lassign [next] type text
    if {$type eq ")"} {
        return $arguments
    }
    while 1 {
        if {$type ni {word string}} {
            fail $line "$name has a bad argument list"
        }
        lappend arguments $text
        lassign [next] type text
        if {$type eq ")"} {
            return $arguments
        }
        if {$type ne ","} {
            fail $line "$name has a bad argument list"
        }
        lassign [next] type text
    }
}
