# tclsh padcheck/kit_lvs.tcl --out DIR --pending FILE [--gds DIR] [--jobs N] [--timeout S] CELL[=CDL] ...

package require fileutil

namespace eval kit_lvs {
    variable usage "usage: tclsh padcheck/kit_lvs.tcl --out DIR --pending FILE \[--gds DIR\] \[--jobs N\] \[--timeout S\] CELL\[=CDL\] ..."
    variable match_line {INFO : Congratulations! Netlists match.}
    variable mismatch_line {ERROR : Netlists don't match}
    variable prefix padcheck:kit_lvs:
}

# rows of the "Important Summary" table that run_lvs.py logs
proc kit_lvs::summary {path} {
    set lines [split [fileutil::cat $path] \n]
    set start [lsearch -regexp $lines {\| Important Summary$}]
    if {$start < 0} {
        return -code error "$path has no summary table"
    }
    set border {\| \+-+\+-+\+$}
    if {![regexp $border [lindex $lines [incr start]]]} {
        return -code error "$path:[expr {$start + 1}]: no border above the summary rows"
    }
    set rows [dict create]
    for {set index [expr {$start + 1}]} {$index < [llength $lines]} {incr index} {
        set line [lindex $lines $index]
        if {[regexp $border $line]} {
            return $rows
        }
        if {![regexp {^\S+ \S+ \| \w+ *\| \| ([^|]*?) *\| (.*?) *\|$} $line -> key value] || $key eq ""} {
            return -code error "$path:[expr {$index + 1}]: cannot read summary row: $line"
        }
        dict set rows $key $value
    }
    return -code error "$path: summary table has no closing border"
}

# match or mismatch from one run folder, or an error saying why neither
proc kit_lvs::verdict {folder cell} {
    variable match_line
    variable mismatch_line
    set logs [glob -nocomplain -directory $folder lvs_run_*.log]
    if {[llength $logs] != 1} {
        return -code error "expected one lvs_run_*.log in $folder, found [llength $logs]"
    }
    set report [lindex $logs 0]
    set rows [summary $report]
    foreach key {Status Mode {Top Cell} Errors} {
        if {![dict exists $rows $key]} {
            return -code error "$report: summary has no $key row"
        }
    }
    set status [dict get $rows Status]
    set errors [dict get $rows Errors]
    if {$status ni {PASS FAIL}} {
        return -code error "$report: unknown status $status"
    }
    if {![string is digit -strict $errors]} {
        return -code error "$report: error count $errors is not a number"
    }
    if {[dict get $rows Mode] ne "COMPARE"} {
        return -code error "$report: mode [dict get $rows Mode], not COMPARE"
    }
    if {[dict get $rows {Top Cell}] ne $cell} {
        return -code error "$report: top cell [dict get $rows {Top Cell}], not $cell"
    }

    set deck_log [file join $folder $cell.log]
    if {![file exists $deck_log]} {
        return -code error "no deck log $deck_log"
    }
    set lines [split [fileutil::cat $deck_log] \n]
    set matched [llength [lsearch -all -glob $lines "*$match_line"]]
    set mismatched [llength [lsearch -all -glob $lines "*$mismatch_line"]]

    if {$status eq "PASS" && $errors == 0 && $matched == 1 && $mismatched == 0} {
        return [list match $report]
    }
    if {$status eq "FAIL" && $matched == 0 && $mismatched == 1} {
        return [list mismatch $report]
    }
    return -code error "$report: status $status with $errors errors, and $deck_log has $matched match and $mismatched mismatch lines"
}

# cell and "FILE:LINE: reason" of every row of the pending list that skips a cell
proc kit_lvs::skipped {path cells} {
    variable prefix
    if {![file exists $path]} {
        return -code error "kit_lvs: no pending list $path"
    }
    set rows [dict create]
    set number 0
    foreach line [split [fileutil::cat $path] \n] {
        incr number
        if {[string first $prefix $line] != 0} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*?)\s*$} $line -> key reason]} {
            return -code error "kit_lvs: $path:$number: row has no reason: $line"
        }
        set cell [string range $key [string length $prefix] end]
        if {$cell ni $cells} {
            return -code error "kit_lvs: $path:$number: $key names no cell of this run"
        }
        if {[dict exists $rows $cell]} {
            return -code error "kit_lvs: $path:$number: a second row for $cell"
        }
        dict set rows $cell "$path:$number: $reason"
    }
    return $rows
}

# true when a CDL holds a device line of any kind
proc kit_lvs::has_devices {cdl} {
    regexp -line -nocase {^\s*[mrcdqxl]\S*\s} [fileutil::cat $cdl]
}

proc kit_lvs::main {argv} {
    variable usage
    set timeout 600
    set jobs ""
    set queue {}
    set results [dict create]

    set out ""
    set pending ""
    set gds_dir build/gds
    set cells {}
    while {[llength $argv]} {
        set argv [lassign $argv word]
        switch -glob -- $word {
            --out { set argv [lassign $argv out] }
            --pending { set argv [lassign $argv pending] }
            --gds { set argv [lassign $argv gds_dir] }
            --jobs { set argv [lassign $argv jobs] }
            --timeout { set argv [lassign $argv timeout] }
            -* { return -code error $usage }
            default { lappend cells $word }
        }
    }
    if {$out eq "" || $pending eq "" || ![llength $cells]} {
        return -code error $usage
    }
    if {$jobs eq ""} {
        set jobs [exec nproc]
    }
    foreach {value what} [list $jobs --jobs $timeout --timeout] {
        if {![string is digit -strict $value] || $value < 1} {
            return -code error "kit_lvs: $what must be a whole number of at least 1, not '$value'"
        }
    }

    # the tools, before any cell
    if {![info exists ::env(PDK_ROOT)] || ![info exists ::env(PYTHON_EXE)]} {
        return -code error "kit_lvs: PDK_ROOT and PYTHON_EXE must be set"
    }
    set runner [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech lvs run_lvs.py]
    foreach path [list $::env(PYTHON_EXE) $runner] {
        if {![file exists $path]} {
            return -code error "kit_lvs: $path does not exist"
        }
    }
    if {[auto_execok timeout] eq ""} {
        return -code error "kit_lvs: timeout (coreutils) is not on PATH"
    }

    set not_run [skipped $pending [lmap word $cells {lindex [split $word =] 0}]]

    set names {}
    foreach word $cells {
        set cell [lindex [split $word =] 0]
        set cdl cells/$cell/$cell.cdl
        set name $cell
        if {[string first = $word] >= 0} {
            set cdl [string range $word [string length $cell]+1 end]
            set name [file rootname [file tail $cdl]]
        }
        if {$name in $names} {
            return -code error "kit_lvs: two runs named $name"
        }
        lappend names $name
        set gds [file join $gds_dir $cell.gds]
        if {[dict exists $not_run $cell]} {
            if {![file exists $cdl]} {
                dict set results $name [list error $cdl "no schematic"]
            } elseif {[has_devices $cdl]} {
                dict set results $name [list error $cdl "listed as not run, but it holds devices"]
            } else {
                dict set results $name [list "not run" $cdl [dict get $not_run $cell]]
            }
            continue
        }
        set missing [lmap path [list $gds $cdl] {expr {[file exists $path] ? [continue] : $path}}]
        if {[llength $missing]} {
            dict set results $name [list error [lindex $missing 0] "missing [join $missing {, }]"]
            continue
        }
        # run_lvs.py starts in its run folder, so every path it gets is absolute
        set folder [file normalize [file join $out $name]]
        file delete -force $folder
        lappend queue [dict create name $name cell $cell folder $folder output [file join $folder run_lvs.out] \
            command [list timeout -k 10 $timeout $::env(PYTHON_EXE) $runner --layout=[file normalize $gds] \
                --netlist=[file normalize $cdl] --run_dir=$folder --topcell=$cell]]
    }

    set status [jobs::run $queue $jobs]
    foreach job $queue {
        dict with job {}
        set failure [jobs::failure [dict get $status $name] $timeout run_lvs.py]
        if {$failure ne ""} {
            set result [list error $output $failure]
        } elseif {[catch {verdict $folder $cell} result]} {
            set result [list error $output $result]
        }
        dict set results $name $result
    }

    set counts [dict create match 0 failed 0 "not run" 0]
    foreach name $names {
        lassign [dict get $results $name] verdict report note
        set line [format "%-20s %-9s %s" $name $verdict $report]
        if {$note ne ""} {
            append line " ($note)"
        }
        puts $line
        dict incr counts [expr {$verdict in {match {not run}} ? $verdict : "failed"}]
    }
    puts "kit-lvs: [dict get $counts match] matched, [dict get $counts failed] failed, [dict get $counts {not run}] not run"
    return [expr {[dict get $counts failed] > 0}]
}

source [file join [file dirname [file normalize [info script]]] jobs.tcl]

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {kit_lvs::main $argv} status]} {
        puts stderr $status
        exit 2
    }
    exit $status
}
