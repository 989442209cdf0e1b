# tclsh tests/all.tcl
#   runs every tests/*.test in its own tclsh; a failure listed in tests/misses
#   is reported but does not fail the run, and a listed miss that passes does

set root [file dirname [file dirname [file normalize [info script]]]]
set tclsh [info nameofexecutable]

proc read_misses {path} {
    set misses [dict create]
    set channel [open $path r]
    set number 0
    foreach line [split [read $channel] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
            close $channel
            error "$path:$number: a miss needs a test name and a reason"
        }
        dict set misses $name $reason
    }
    close $channel
    return $misses
}

set misses [read_misses [file join $root tests misses]]
set passed 0
set failed {}
set broken {}
set skipped 0

foreach file [lsort [glob -directory [file join $root tests] *.test]] {
    set name [file tail $file]
    set status [catch {exec $tclsh $file 2>@1} output]
    puts $output
    if {![regexp -line {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        lappend broken "$name did not finish (no tcltest summary)"
        continue
    }
    incr passed $pass
    incr skipped $skip
    set names [regexp -all -line -inline {^==== (\S+) FAILED$} $output]
    set found {}
    foreach {- test} $names {
        lappend found $test
        lappend failed $test
    }
    if {[llength $found] != $fail} {
        lappend broken "$name reports $fail failures but names [llength $found]"
    }
}

set unlisted {}
foreach test $failed {
    if {![dict exists $misses $test]} {
        lappend unlisted $test
    }
}
set mended {}
dict for {test reason} $misses {
    if {$test ni $failed} {
        lappend mended $test
    }
}

puts ""
foreach test $failed {
    if {[dict exists $misses $test]} {
        puts "listed miss: $test: [dict get $misses $test]"
    }
}
foreach test $unlisted {
    puts "FAILED: $test"
}
foreach test $mended {
    puts "FAILED: $test is listed in tests/misses but did not fail; take it off the list"
}
foreach problem $broken {
    puts "FAILED: $problem"
}
puts "[expr {$passed}] passed, [llength $failed] failed ([expr {[llength $failed] - [llength $unlisted]}] listed misses), $skipped skipped"
if {[llength $unlisted] || [llength $mended] || [llength $broken]} {
    exit 1
}
