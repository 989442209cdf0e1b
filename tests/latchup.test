package require tcltest
namespace import ::tcltest::*

namespace eval latchup_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable script [file join $root tests latchup.rb]
    variable writer [file join $root tests cases latchup_cases.rb]
    # the rule values that the kit's run_drc.py reads first
    variable rules [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout python sg13g2_pycell_lib sg13g2_tech_mod.json]
    close [file tempfile probe]
    file delete $probe
    variable scratch [::tcltest::makeDirectory lode_latchup_[pid] [file dirname $probe]]
}

source [file join $latchup_test::root tests exec.tcl]

# the case layouts, written once, a garbled file and a rule file without
# LU_b beside them
proc latchup_test::cases {} {
    variable root
    variable writer
    variable scratch
    variable written
    if {![info exists written]} {
        set folder [file join $scratch cases]
        set written [list {*}[test_exec $root klayout -b -r $writer -rd out=$folder] $folder]
        set channel [open [file join $folder garbled.gds] wb]
        puts -nonewline $channel [binary format H* 8f03a15c0017e2410d]
        close $channel
        set channel [open [file join $folder no_lu_b.json] w]
        puts $channel {{"drc_rules": {"LU_a": 20.0}}}
        close $channel
    }
    lassign $written status output folder
    if {$status != 0} {
        error "latchup_cases.rb exited $status: $output"
    }
    return $folder
}

# the rule, and for each cell its pieces farther than LU.b and its farthest
# part, from one run on a list of layouts; a run that fails or prints a line
# it should not is an error
proc latchup_test::measure {files {rules ""}} {
    variable root
    variable script
    if {$rules eq ""} {
        set rules $latchup_test::rules
    }
    lassign [test_exec $root klayout -b -r $script -rd gds=[join $files " "] -rd rules=$rules] status output
    if {$status != 0 || ![string match "*latchup done*" $output]} {
        error "latchup.rb: [string trim $output]"
    }
    set found [dict create]
    set cell ""
    foreach line [split [string trim $output] \n] {
        if {[regexp {^rule (\S+)$} $line -> value]} {
            dict set found rule $value
        } elseif {[regexp {^cell (\S+)$} $line -> cell]} {
            dict set found cells $cell far {}
        } elseif {$cell ne "" && [regexp {^far (\S+)$} $line -> box]} {
            dict with found cells $cell {lappend far $box}
        } elseif {$cell ne "" && [regexp {^farthest (\S+)$} $line -> value]} {
            dict set found cells $cell farthest $value
        } elseif {$line ne "latchup done"} {
            error "latchup.rb: unparsed line '$line'"
        }
    }
    return $found
}

# the cases of tests/cases/latchup_cases.rb, from one run
proc latchup_test::case {name} {
    variable measured
    if {![info exists measured]} {
        set folder [cases]
        set measured [measure [lmap each {within past far_left far_right nwell no_ptap no_nactiv} {
            file join $folder $each.gds
        }]]
    }
    return [dict get $measured cells $name]
}

proc latchup_test::fails {script} {
    list [catch {uplevel 1 $script} message] $message
}

test latchup-1.1 {every part of each library cell's N+ Activ in PWell lies within the kit's LU.b of a ptap} -body {
    set names [lmap folder [lsort [glob -directory [file join $latchup_test::root cells] -type d *]] {file tail $folder}]
    set found [latchup_test::measure [lmap cell $names {file join $latchup_test::root build gds $cell.gds}]]
    set over {}
    foreach cell $names {
        set farthest [dict get $found cells $cell farthest]
        puts "latchup: $cell farthest $farthest um of LU.b [dict get $found rule] um"
        if {[llength [dict get $found cells $cell far]] || $farthest eq "no_ptap"} {
            lappend over $cell [dict get $found cells $cell far]
        }
    }
    list [expr {[dict size [dict get $found cells]] == [llength $names]}] $over
} -result {1 {}}

test latchup-2.1 {N+ Activ 19.95 um from a ptap passes, and 20.05 um fails at its far end} -body {
    set within [latchup_test::case within]
    set past [latchup_test::case past]
    list [dict get $within far] [dict get $within farthest] [dict get $past far] [dict get $past farthest] \
        [dict get $latchup_test::measured rule]
} -result {{} 19.95 {{(21,0;21.05,10)}} 20.05 20.00}

test latchup-2.2 {the farthest part is found on either side of the ptap} -body {
    lmap name {far_left far_right} {
        set found [latchup_test::case $name]
        list [dict get $found far] [dict get $found farthest]
    }
} -result {{{{(5,0;10,10)}} 25.00} {{{(51,0;56,10)}} 25.00}}

test latchup-2.3 {N+ Activ in NWell is not held to the rule} -body {
    set found [latchup_test::case nwell]
    list [dict get $found far] [dict get $found farthest]
} -result {{} 15.00}

test latchup-2.4 {N+ Activ with no ptap is all far, and a cell without N+ Activ has no farthest part} -body {
    set bare [latchup_test::case no_ptap]
    set tap [latchup_test::case no_nactiv]
    list [dict get $bare far] [dict get $bare farthest] [dict get $tap far] [dict get $tap farthest]
} -result {{{(0,0;5,10)}} no_ptap {} none}

test latchup-3.1 {a missing GDS fails} -body {
    latchup_test::fails {latchup_test::measure [list [file join [latchup_test::cases] within.gds] [file join $latchup_test::scratch none.gds]]}
} -match glob -result {1 {latchup.rb: *none.gds does not exist*}}

test latchup-3.2 {a garbled GDS fails} -body {
    lindex [latchup_test::fails {latchup_test::measure [list [file join [latchup_test::cases] garbled.gds]]}] 0
} -result 1

test latchup-3.3 {rule values without LU_b fail, and a missing rule file fails} -body {
    set gds [file join [latchup_test::cases] within.gds]
    list [latchup_test::fails {latchup_test::measure [list $gds] [file join [latchup_test::cases] no_lu_b.json]}] \
        [latchup_test::fails {latchup_test::measure [list $gds] [file join $latchup_test::scratch none.json]}]
} -match glob -result {{1 {*has no LU_b above 0 under drc_rules*}} {1 {*none.json does not exist*}}}

cleanupTests
