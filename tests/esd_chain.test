package require tcltest
package require fileutil
namespace import ::tcltest::*

namespace eval esd_chain_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable deck [file join $root decks esd_chain.lvs]
    close [file tempfile probe]
    file delete $probe
    variable scratch [::tcltest::makeDirectory lode_esd_chain_[pid] [file dirname $probe]]
    variable cases [file join $scratch cases]
    variable values {pad_pins pad grounds iovss,vss powers iovdd,vdd}
    variable runs [dict create]
}

source [file join $esd_chain_test::root tests decks.tcl]

# every deck run the tests read: name, layout, schematic and the -rd values besides them
proc esd_chain_test::inputs {} {
    variable root
    variable scratch
    variable cases
    variable values
    set list {}
    foreach path [lsort [glob -directory $cases *.cdl]] {
        set name [file rootname [file tail $path]]
        lappend list $name [file join $cases $name.gds] $path $values
    }
    set chain [file join $cases chain_complete]
    lappend list lode_pad_in [file join $root build gds lode_pad_in.gds] \
        [file join $root cells lode_pad_in lode_pad_in.cdl] $values
    lappend list sg13g2_IOPadIn [file join $cases sg13g2_IOPadIn.gds] \
        [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_io cdl sg13g2_io.cdl] $values
    lappend list garbled_gds [file join $scratch garbled.gds] $chain.cdl $values
    lappend list missing_cdl $chain.gds [file join $scratch none.cdl] $values
    lappend list no_powers $chain.gds $chain.cdl [dict remove $values powers]
    return $list
}

# the cases and one deck run per input
proc esd_chain_test::run_all {} {
    variable root
    variable deck
    variable scratch
    variable cases
    variable runs
    if {[dict size $runs]} {
        return
    }
    file mkdir $cases
    exec klayout -b -r [file join $root tests cases esd_chain_cases.rb] -rd out=$cases 2>@1
    deck_runs::garble [file join $scratch garbled.gds]
    set runs [deck_runs::run $deck [file join $scratch runs] [inputs]]
}

proc esd_chain_test::run {name} {
    variable runs
    run_all
    return [dict get $runs $name]
}

# every run that wrote a report
proc esd_chain_test::reports {} {
    variable runs
    run_all
    return [lsort [lmap name [dict keys $runs] {
        if {![file exists [dict get $runs $name report]]} continue
        set name
    }]]
}

proc esd_chain_test::lines {name} {
    return [deck_runs::lines [dict get [run $name] report]]
}

# exit status, ran counts, gate errors as {class net missing} and other findings as
# {verdict detail}, and not_run details; a net without a label reads as unnamed
proc esd_chain_test::outcome {name} {
    set ran [dict create]
    set errors {}
    set not_run {}
    foreach fields [lines $name] {
        lassign $fields rule cell box verdict detail
        switch -- $verdict {
            ran {
                dict set ran $rule [lindex $detail 0]
            }
            error {
                if {[regexp {^gate of M\$\d+ \((\S+)\) on net (\S+): (.+)$} $detail -> class net missing]} {
                    regsub {^\$\d+$} $net unnamed net
                    lappend errors [list $class $net $missing]
                } else {
                    lappend errors [list unparsed $detail]
                }
            }
            not_run {
                lappend not_run $detail
            }
            default {
                lappend errors [list $verdict $detail]
            }
        }
    }
    return [list [dict get [run $name] status] $ran [lsort $errors] $not_run]
}

test esd_chain-1.1 {complete chain: clean, and both rules ran} -body {
    esd_chain_test::outcome chain_complete
} -result {0 {esd_chain.inputs 0 esd_chain.order 0} {} {}}

test esd_chain-1.2 {complete chain that ends in thin-oxide gates: clean} -body {
    esd_chain_test::outcome chain_lv_gate
} -result {0 {esd_chain.inputs 0 esd_chain.order 0} {} {}}

test esd_chain-1.3 {a primary whose body is tied to iovss through a ptap1 tap counts as grounded: clean} -body {
    esd_chain_test::outcome primary_body_ptap1
} -result {0 {esd_chain.inputs 0 esd_chain.order 0} {} {}}

test esd_chain-1.4 {rsil pulls from the pad to iovss and iovdd: clean, as the walk stops at a supply} -body {
    esd_chain_test::outcome chain_pad_pulls
} -result {0 {esd_chain.inputs 0 esd_chain.order 0} {} {}}

test esd_chain-1.5 {a pass NMOS from the pad to an unclamped inverter: clean, as the walk crosses no channel} -body {
    esd_chain_test::outcome chain_channel_from_pad
} -result {0 {esd_chain.inputs 0 esd_chain.order 0} {} {}}

test esd_chain-2.1 {no primary: each inverter gate on pad_int is an error for the missing primary} -body {
    esd_chain_test::outcome no_primary
} -result {0 {esd_chain.inputs 0 esd_chain.order 2} {{sg13_hv_nmos unnamed {no primary GGNMOS before the rppd}} {sg13_hv_pmos unnamed {no primary GGNMOS before the rppd}}} {}}

test esd_chain-2.2 {no rppd, inverter on the pad net: each gate is an error for the missing rppd} -body {
    esd_chain_test::outcome no_rppd
} -result {0 {esd_chain.inputs 0 esd_chain.order 2} {{sg13_hv_nmos pad {no rppd}} {sg13_hv_pmos pad {no rppd}}} {}}

test esd_chain-2.3 {no secondary clamp: each thin-oxide inverter gate is an error for the missing secondary} -body {
    esd_chain_test::outcome no_secondary
} -result {0 {esd_chain.inputs 0 esd_chain.order 2} {{sg13_lv_nmos unnamed {no secondary clamp after the rppd}} {sg13_lv_pmos unnamed {no secondary clamp after the rppd}}} {}}

test esd_chain-2.4 {wrong order, a PMOS clamp on the pad and the GGNMOS after the rppd: no primary} -body {
    esd_chain_test::outcome wrong_order
} -result {0 {esd_chain.inputs 0 esd_chain.order 2} {{sg13_hv_nmos unnamed {no primary GGNMOS before the rppd}} {sg13_hv_pmos unnamed {no primary GGNMOS before the rppd}}} {}}

test esd_chain-3.1 {a pad NMOS whose gate is on a signal is no primary} -body {
    esd_chain_test::outcome primary_gate_on_signal
} -result {0 {esd_chain.inputs 0 esd_chain.order 2} {{sg13_hv_nmos unnamed {no primary GGNMOS before the rppd}} {sg13_hv_pmos unnamed {no primary GGNMOS before the rppd}}} {}}

test esd_chain-3.2 {a pad NMOS whose body has no substrate tap is no primary} -body {
    esd_chain_test::outcome primary_body_floating
} -result {0 {esd_chain.inputs 0 esd_chain.order 2} {{sg13_hv_nmos unnamed {no primary GGNMOS before the rppd}} {sg13_hv_pmos unnamed {no primary GGNMOS before the rppd}}} {}}

# two paths from the pad to pad_int, one through the rppd and one without
set esd_chain_test::number 0
foreach {name text} {
    two_paths_rsil_after {an rsil drawn after the rppd}
    two_paths_rsil_before {an rsil drawn before the rppd}
    two_paths_rhigh {an rhigh, which the kit extracts after the rppd}
} {
    test esd_chain-4.[incr esd_chain_test::number] "second path through $text: no rppd" -body {
        esd_chain_test::outcome $name
    } -result {0 {esd_chain.inputs 0 esd_chain.order 2} {{sg13_hv_nmos unnamed {no rppd}} {sg13_hv_pmos unnamed {no rppd}}} {}}
}
foreach {name text} {
    two_paths_metal_after {drawn after the rppd}
    two_paths_metal_before {drawn before the rppd}
} {
    test esd_chain-4.[incr esd_chain_test::number] "second path through metal $text shorts the rppd: no rppd on the pad net" -body {
        esd_chain_test::outcome $name
    } -result {0 {esd_chain.inputs 0 esd_chain.order 2} {{sg13_hv_nmos pad {no rppd}} {sg13_hv_pmos pad {no rppd}}} {}}
}

test esd_chain-5.1 {lode_pad_in: clean, and both rules ran} -body {
    esd_chain_test::outcome lode_pad_in
} -result {0 {esd_chain.inputs 0 esd_chain.order 0} {} {}}

test esd_chain-5.2 {sg13g2_IOPadIn: inputs pass, and order reports only gate errors} -body {
    lassign [esd_chain_test::outcome sg13g2_IOPadIn] status ran errors not_run
    list $status [dict get $ran esd_chain.inputs] [expr {[dict get $ran esd_chain.order] == [llength $errors] && [llength $errors] > 0}] \
        [lsort -unique [lmap error $errors {lindex $error 0}]] $not_run
} -result {0 0 1 {sg13_hv_nmos sg13_hv_pmos} {}}

test esd_chain-5.3 {a cell without a pad pin: both rules ran with no findings} -body {
    esd_chain_test::outcome no_pad_pin
} -result {0 {esd_chain.inputs 0 esd_chain.order 0} {} {}}

test esd_chain-5.4 {a pad net that is also a supply net is an info line, and no walk starts from it} -body {
    esd_chain_test::outcome supply_pad
} -result {0 {esd_chain.inputs 0 esd_chain.order 1} {{info {pad net iovdd,pad is a supply net, so no walk starts from it}}} {}}

test esd_chain-6.1 {a garbled GDS is a not_run line, and order does not run} -body {
    lassign [esd_chain_test::outcome garbled_gds] status ran errors not_run
    list $status $ran $errors [llength $not_run] [string match "GDS */garbled.gds cannot be read: *" [lindex $not_run 0]]
} -result {0 {esd_chain.inputs 1} {} 1 1}

test esd_chain-6.2 {a missing CDL is a not_run line, and order does not run} -body {
    esd_chain_test::outcome missing_cdl
} -match glob -result {0 {esd_chain.inputs 1} {} {{CDL */none.cdl does not exist}}}

test esd_chain-6.3 {a CDL without the top cell's subckt is a not_run line} -body {
    esd_chain_test::outcome cdl_other_subckt
} -match glob -result {0 {esd_chain.inputs 1} {} {{CDL */cdl_other_subckt.cdl holds no .SUBCKT cdl_other_subckt}}}

test esd_chain-6.4 {a pad pin of the CDL without a label in the layout is a not_run line} -body {
    esd_chain_test::outcome pad_unlabelled
} -result {0 {esd_chain.inputs 1} {} {{pad pin pad of the CDL is no net of the layout}}}

test esd_chain-6.5 {a pad label beside its metal is a not_run line at the label} -body {
    lassign [esd_chain_test::outcome pad_label_off_metal] status ran errors not_run
    set at [lsearch -inline -index 2 [esd_chain_test::lines pad_label_off_metal] {-1.700 6.850 -1.700 6.850}]
    list $status $ran $errors [lsort $not_run] [lindex $at 4]
} -result {0 {esd_chain.inputs 2} {} {{label pad on 10/25 at -1.700, 6.850 is on no net} {pad pin pad of the CDL is no net of the layout}} {label pad on 10/25 at -1.700, 6.850 is on no net}}

test esd_chain-6.6 {a pad net with no device extracted is a not_run line} -body {
    esd_chain_test::outcome pad_no_devices
} -result {0 {esd_chain.inputs 1} {} {{no device was extracted, though the cell has pad pin pad}}}

test esd_chain-6.7 {a missing -rd value stops the deck with a nonzero exit and no report} -body {
    set run [esd_chain_test::run no_powers]
    list [expr {[dict get $run status] != 0}] [file exists [dict get $run report]] \
        [string match {*no -rd powers given*} [fileutil::cat [dict get $run output]]]
} -result {1 0 1}

test esd_chain-7.1 {every report line has five fields, a known rule and verdict, three-decimal coordinates and a detail, and each rule has at most one ran line, after its findings, whose count equals them} -body {
    set problems {}
    foreach name [esd_chain_test::reports] {
        lappend problems {*}[deck_runs::problems $name [dict get [esd_chain_test::run $name] report] {esd_chain.inputs esd_chain.order}]
    }
    set problems
} -result {}

test esd_chain-7.2 {inputs always runs; order runs exactly when inputs found nothing} -body {
    set problems {}
    foreach name [esd_chain_test::reports] {
        set ran [lindex [esd_chain_test::outcome $name] 1]
        set inputs [expr {[dict exists $ran esd_chain.inputs] ? [dict get $ran esd_chain.inputs] : "none"}]
        if {$inputs eq "none" || ($inputs == 0) != [dict exists $ran esd_chain.order]} {
            lappend problems "$name: $ran"
        }
    }
    set problems
} -result {}

test esd_chain-7.3 {the ran lines give the top cell and its box; a finding in a child cell names the child} -body {
    list [lrange [lindex [esd_chain_test::lines lode_pad_in] end] 0 3] \
        [lsort -unique [lmap fields [esd_chain_test::lines sg13g2_IOPadIn] {
            if {[lindex $fields 3] ne "error"} continue
            lindex $fields 1
        }]]
} -result {{esd_chain.order lode_pad_in {0.000 0.000 80.000 180.000} ran} sg13g2_LevelDown}

cleanupTests
