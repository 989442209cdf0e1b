# runs of one QA deck on the deck cases and the real cells, for the deck tests

source [file join [file dirname [file dirname [file normalize [info script]]]] padcheck jobs.tcl]

namespace eval deck_runs {
    variable verdicts {error warning info not_run ran}
}

# one klayout per run, each in its own folder under folder, as many at a time
# as there are cores; runs is a list of name, layout, schematic and the -rd
# values besides them; returns for each name its report, output and status
proc deck_runs::run {deck folder runs} {
    set list {}
    foreach {name gds cdl values} $runs {
        set arguments [list -rd input=$gds -rd cdl=$cdl -rd report=[file join $folder $name.rpt]]
        dict for {key value} $values {
            lappend arguments -rd $key=$value
        }
        lappend list [dict create name $name folder [file join $folder $name] output [file join $folder $name.out] \
            command [list timeout -k 10 600 klayout -b -r $deck {*}$arguments]]
    }
    set status [jobs::run $list [exec nproc]]
    set result [dict create]
    foreach {name - - -} $runs {
        dict set result $name [dict create report [file join $folder $name.rpt] \
            output [file join $folder $name.out] status [dict get $status $name]]
    }
    return $result
}

# 4 KiB of random bytes from a fixed seed
proc deck_runs::garble {path} {
    expr {srand(1)}
    set bytes {}
    for {set count 0} {$count < 4096} {incr count} {
        lappend bytes [expr {int(rand() * 256)}]
    }
    set channel [open $path wb]
    puts -nonewline $channel [binary format c* $bytes]
    close $channel
}

# report lines, each split into its fields
proc deck_runs::lines {path} {
    if {![file exists $path]} {
        return -code error "no report $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[string index $text end] ne "\n"} {
        return -code error "$path does not end in a newline"
    }
    return [lmap line [split [string range $text 0 end-1] \n] {split $line \t}]
}

# what is wrong with the form of a report: fields, rules, coordinates,
# verdicts, details, and ran lines that come once, after their findings,
# with a count equal to them
proc deck_runs::problems {name path rules} {
    variable verdicts
    set coordinate {-?[0-9]+\.[0-9]{3}}
    set problems {}
    set counts [dict create]
    set ran [dict create]
    set number 0
    foreach fields [lines $path] {
        incr number
        lassign $fields rule cell box verdict detail
        if {[llength $fields] != 5
                || $rule ni $rules
                || ![regexp {^\S+$} $cell]
                || ![regexp "^($coordinate) ($coordinate) ($coordinate) ($coordinate)\$" $box -> x0 y0 x1 y1]
                || $x0 > $x1 || $y0 > $y1
                || $verdict ni $verdicts
                || [string trim $detail] eq ""} {
            lappend problems "$name:$number: $fields"
            continue
        }
        if {$verdict ne "ran"} {
            dict incr counts $rule
            if {[dict exists $ran $rule]} {
                lappend problems "$name: $rule finding after its ran line"
            }
        } elseif {[dict exists $ran $rule] || ![regexp {^([0-9]+) findings$} $detail -> count]} {
            lappend problems "$name: $rule ran line '$detail'"
        } else {
            dict set ran $rule $count
        }
    }
    dict for {rule count} $ran {
        set found [expr {[dict exists $counts $rule] ? [dict get $counts $rule] : 0}]
        if {$count != $found} {
            lappend problems "$name: $rule ran with $count findings, the report holds $found"
        }
    }
    return $problems
}

# ran counts, and the other lines as {rule verdict detail}
proc deck_runs::findings {path} {
    set ran [dict create]
    set found {}
    foreach fields [lines $path] {
        lassign $fields rule - - verdict detail
        if {$verdict eq "ran"} {
            dict set ran $rule [lindex $detail 0]
        } else {
            lappend found [list $rule $verdict $detail]
        }
    }
    return [list $ran $found]
}

# exit status, ran counts, and the rule and verdict of each other line, sorted
proc deck_runs::outcome {run} {
    lassign [findings [dict get $run report]] ran found
    return [list [dict get $run status] $ran [lsort [lmap line $found {lrange $line 0 1}]]]
}

# details of the lines of one rule and verdict
proc deck_runs::details {run rule verdict} {
    lassign [findings [dict get $run report]] - found
    return [lmap line $found {
        if {[lindex $line 0] ne $rule || [lindex $line 1] ne $verdict} continue
        lindex $line 2
    }]
}
