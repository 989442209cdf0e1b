package require tcltest
namespace import ::tcltest::*

namespace eval pad_opening_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable deck [file join $root decks pad_opening.drc]
    variable writer [file join $root tests cases pad_opening_cases.rb]
    variable cdl [file join $root cells lode_pad_in lode_pad_in.cdl]
    close [file tempfile probe]
    file delete $probe
    variable scratch [::tcltest::makeDirectory lode_pad_opening_[pid] [file dirname $probe]]
    variable runs [dict create]
    variable rules {pad_opening.inputs pad_opening.activ pad_opening.gate pad_opening.tap}
    variable clean_ran {pad_opening.inputs 0 pad_opening.activ 0 pad_opening.gate 0 pad_opening.tap 0}
}

source [file join $pad_opening_test::root tests exec.tcl]

# the case layouts, written once, and a garbled file beside them
proc pad_opening_test::cases {} {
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
    }
    lassign $written status output folder
    if {$status != 0} {
        error "pad_opening_cases.rb exited $status: $output"
    }
    return $folder
}

# one deck run per key, from its own folder and with the harness's values;
# changes replaces values and omit drops them
proc pad_opening_test::run {key gds {changes {}} {omit {}}} {
    variable runs
    variable scratch
    variable deck
    variable cdl
    if {![dict exists $runs $key]} {
        set folder [file join $scratch runs $key]
        file mkdir $folder
        set report [file join $folder pad_opening.rpt]
        set values [dict merge [dict create input $gds cdl $cdl report $report pad_pins pad \
            grounds iovss,vss powers iovdd,vdd] $changes]
        set options {}
        dict for {name value} $values {
            if {$name ni $omit} {
                lappend options -rd $name=$value
            }
        }
        lassign [test_exec $folder klayout -b -r $deck {*}$options] status output
        set lines {}
        if {[file exists $report]} {
            set channel [open $report r]
            set lines [split [string trimright [read $channel] \n] \n]
            close $channel
        }
        dict set runs $key [dict create status $status output $output folder $folder \
            report [file exists $report] lines $lines]
    }
    return [dict get $runs $key]
}

proc pad_opening_test::case {name} {
    run $name [file join [cases] $name.gds]
}

# rule and verdict of every line that is not a ran line
proc pad_opening_test::verdicts {run} {
    set verdicts {}
    foreach line [dict get $run lines] {
        lassign [split $line \t] rule cell box verdict
        if {$verdict ne "ran"} {
            lappend verdicts $rule $verdict
        }
    }
    return $verdicts
}

# rule and finding count of every ran line
proc pad_opening_test::ran {run} {
    set counts {}
    foreach line [dict get $run lines] {
        lassign [split $line \t] rule cell box verdict detail
        if {$verdict eq "ran"} {
            lappend counts $rule [lindex $detail 0]
        }
    }
    return $counts
}

# field of the lines of a rule with a verdict
proc pad_opening_test::field {run rule verdict index} {
    set values {}
    foreach line [dict get $run lines] {
        set fields [split $line \t]
        if {[lindex $fields 0] eq $rule && [lindex $fields 3] eq $verdict} {
            lappend values [lindex $fields $index]
        }
    }
    return $values
}

set pad_opening_test::case_names {
    gate_inside_opening gate_outside_opening ptap_under_opening ntap_under_opening activ_under_opening
    bondpad_without_passiv pad_label_without_passiv topmetal2_square_40um topmetal2_short_1dbu
    filler_without_pad pad_in_with_bondpad pad_in_bondpad_over_clamps
}

test pad_opening-1.1 {a gate edge one database unit inside the opening is a pad_opening.gate error, and its source and drain slivers are pad_opening.activ errors} -body {
    set run [pad_opening_test::case gate_inside_opening]
    list [dict get $run status] [pad_opening_test::verdicts $run] \
        [pad_opening_test::field $run pad_opening.gate error 2]
} -result {0 {pad_opening.activ error pad_opening.activ error pad_opening.gate error} {{1.200 4.999 1.800 5.000}}}

test pad_opening-1.2 {the same gate one database unit outside the opening gives no error line} -body {
    set run [pad_opening_test::case gate_outside_opening]
    list [dict get $run status] [pad_opening_test::verdicts $run] [pad_opening_test::ran $run]
} -result [list 0 {} $pad_opening_test::clean_ran]

test pad_opening-1.3 {a ptap under the opening is a pad_opening.tap error} -body {
    set run [pad_opening_test::case ptap_under_opening]
    list [dict get $run status] [pad_opening_test::verdicts $run] [pad_opening_test::field $run pad_opening.tap error 4]
} -result {0 {pad_opening.tap error} {{ptap under Passiv}}}

test pad_opening-1.4 {an ntap under the opening is a pad_opening.tap error} -body {
    set run [pad_opening_test::case ntap_under_opening]
    list [dict get $run status] [pad_opening_test::verdicts $run] [pad_opening_test::field $run pad_opening.tap error 4]
} -result {0 {pad_opening.tap error} {{ntap under Passiv}}}

test pad_opening-1.5 {a bare Activ under the opening is a pad_opening.activ error} -body {
    set run [pad_opening_test::case activ_under_opening]
    list [dict get $run status] [pad_opening_test::verdicts $run]
} -result {0 {pad_opening.activ error}}

test pad_opening-2.1 {a bond pad without Passiv is a pad_opening.inputs not_run line on the pad, and the other rules do not run} -body {
    set run [pad_opening_test::case bondpad_without_passiv]
    list [dict get $run status] [pad_opening_test::verdicts $run] [pad_opening_test::ran $run] \
        [pad_opening_test::field $run pad_opening.inputs not_run 2]
} -result {0 {pad_opening.inputs not_run} {pad_opening.inputs 1} {{0.000 0.000 70.000 70.000}}}

test pad_opening-2.2 {a pad pin label without Passiv is a pad_opening.inputs not_run line on the label, and the other rules do not run} -body {
    set run [pad_opening_test::case pad_label_without_passiv]
    list [dict get $run status] [pad_opening_test::verdicts $run] [pad_opening_test::ran $run] \
        [pad_opening_test::field $run pad_opening.inputs not_run 2]
} -result {0 {pad_opening.inputs not_run} {pad_opening.inputs 1} {{40.000 1.500 40.000 1.500}}}

test pad_opening-2.3 {a TopMetal2 square of exactly 40 x 40 um without Passiv is a bond pad, so the rules do not run} -body {
    set run [pad_opening_test::case topmetal2_square_40um]
    list [dict get $run status] [pad_opening_test::verdicts $run] [pad_opening_test::ran $run]
} -result {0 {pad_opening.inputs not_run} {pad_opening.inputs 1}}

test pad_opening-2.4 {TopMetal2 one database unit short of 40 um is not a bond pad, so the rules run clean} -body {
    set run [pad_opening_test::case topmetal2_short_1dbu]
    list [dict get $run status] [pad_opening_test::verdicts $run] [pad_opening_test::ran $run]
} -result [list 0 {} $pad_opening_test::clean_ran]

test pad_opening-2.5 {a filler with rails and taps but no pad, pad label or Passiv runs clean} -body {
    set run [pad_opening_test::case filler_without_pad]
    list [dict get $run status] [pad_opening_test::verdicts $run] [pad_opening_test::ran $run]
} -result [list 0 {} $pad_opening_test::clean_ran]

test pad_opening-2.6 {a label that is not one of the pad_pins names does not stop the rules} -body {
    set run [pad_opening_test::run label_not_a_pad_pin [file join [pad_opening_test::cases] pad_label_without_passiv.gds] {pad_pins io}]
    list [dict get $run status] [pad_opening_test::verdicts $run] [pad_opening_test::ran $run]
} -result [list 0 {} $pad_opening_test::clean_ran]

test pad_opening-2.7 {a garbled GDS exits nonzero and leaves no report} -body {
    set run [pad_opening_test::case garbled]
    list [expr {[dict get $run status] != 0}] [dict get $run report] \
        [regexp {pad_opening: cannot read \S+garbled.gds} [dict get $run output]]
} -result {1 0 1}

test pad_opening-3.1 {lode_pad_in with lode_bondpad at (5, -70) is clean, with four ran lines over the assembly} -body {
    set run [pad_opening_test::case pad_in_with_bondpad]
    list [dict get $run status] [pad_opening_test::verdicts $run] [pad_opening_test::ran $run] \
        [lsort -unique [lmap line [dict get $run lines] {lindex [split $line \t] 2}]]
} -result [list 0 {} $pad_opening_test::clean_ran {{0.000 -70.000 80.000 180.000}}]

test pad_opening-3.2 {the bond pad moved to (5, 0) over the primary clamps gives pad_opening.gate errors in lode_pad_in} -body {
    set run [pad_opening_test::case pad_in_bondpad_over_clamps]
    set cells [pad_opening_test::field $run pad_opening.gate error 1]
    list [dict get $run status] [expr {[llength $cells] > 0}] [lsort -unique $cells]
} -result {0 1 lode_pad_in}

# lines of every case report that break the format, each with its reason
proc pad_opening_test::format_problems {check} {
    variable case_names
    variable rules
    set problems {}
    foreach name $case_names {
        set run [case $name]
        if {![dict get $run report]} {
            lappend problems "$name: no report"
            continue
        }
        set lines [dict get $run lines]
        if {[llength $lines] == 0} {
            lappend problems "$name: empty report"
        }
        switch $check {
            fields {
                foreach line $lines {
                    set fields [split $line \t]
                    lassign $fields rule cell box verdict detail
                    if {[llength $fields] != 5 || $rule ni $rules || ![regexp {^\S+$} $cell]
                            || $verdict ni {error warning info not_run ran} || [string trim $detail] eq ""} {
                        lappend problems "$name: $line"
                    }
                }
            }
            coordinates {
                set number {-?\d+\.\d{3}}
                foreach line $lines {
                    set box [lindex [split $line \t] 2]
                    if {![regexp "^($number) ($number) ($number) ($number)\$" $box -> x1 y1 x2 y2]
                            || $x1 > $x2 || $y1 > $y2} {
                        lappend problems "$name: $line"
                    }
                }
            }
            ran {
                set blocked [expr {[llength [field $run pad_opening.inputs not_run 0]] > 0}]
                foreach rule $rules {
                    set count 0
                    set ran {}
                    foreach line $lines {
                        lassign [split $line \t] this cell box verdict detail
                        if {$this ne $rule} continue
                        if {$verdict eq "ran"} {
                            lappend ran $detail
                        } elseif {[llength $ran] > 0} {
                            lappend problems "$name: $rule has a finding after its ran line"
                        } else {
                            incr count
                        }
                    }
                    set must [expr {$blocked && $rule ne "pad_opening.inputs" ? 0 : 1}]
                    if {[llength $ran] != $must} {
                        lappend problems "$name: $rule has [llength $ran] ran lines, not $must"
                    } elseif {$must && [lindex $ran 0] ne "$count findings"} {
                        lappend problems "$name: $rule ran line says '[lindex $ran 0]' after $count findings"
                    }
                }
            }
        }
    }
    return $problems
}

test pad_opening-4.1 {every line of every case report has five tab-separated fields, a known rule and verdict and a detail} -body {
    pad_opening_test::format_problems fields
} -result {}

test pad_opening-4.2 {every coordinate field is four numbers with three decimals, lower left then upper right} -body {
    pad_opening_test::format_problems coordinates
} -result {}

test pad_opening-4.3 {every rule that ran has one ran line after its findings whose count equals them, and a not_run input leaves only the inputs rule} -body {
    pad_opening_test::format_problems ran
} -result {}

test pad_opening-5.1 {a run without input, report or pad_pins exits nonzero and writes nothing} -body {
    set gds [file join [pad_opening_test::cases] gate_inside_opening.gds]
    lmap name {input report pad_pins} {
        set run [pad_opening_test::run without_$name $gds {} $name]
        list $name [expr {[dict get $run status] != 0}] [llength [glob -nocomplain -directory [dict get $run folder] *]]
    }
} -result {{input 1 0} {report 1 0} {pad_pins 1 0}}

test pad_opening-5.2 {a run without cdl, grounds and powers writes the same report} -body {
    set gds [file join [pad_opening_test::cases] gate_inside_opening.gds]
    set run [pad_opening_test::run without_unused $gds {} {cdl grounds powers}]
    list [dict get $run status] [expr {[dict get $run lines] eq [dict get [pad_opening_test::case gate_inside_opening] lines]}]
} -result {0 1}

cleanupTests
