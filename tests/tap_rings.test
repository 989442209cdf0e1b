package require tcltest
package require fileutil
namespace import ::tcltest::*

namespace eval tap_rings_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable deck [file join $root decks tap_rings.lvs]
    close [file tempfile probe]
    file delete $probe
    variable scratch [::tcltest::makeDirectory lode_tap_rings_[pid] [file dirname $probe]]
    variable cases [file join $scratch cases]
    variable values {pad_pins pad grounds iovss,vss powers iovdd,vdd driver_width 4}
    variable rules {tap_rings.inputs tap_rings.nmos tap_rings.pmos}
    variable runs [dict create]
}

source [file join $tap_rings_test::root tests decks.tcl]

# every deck run: name, layout, schematic and the -rd values besides them
proc tap_rings_test::inputs {} {
    variable root
    variable scratch
    variable cases
    variable values
    set kit_cdl [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_io cdl sg13g2_io.cdl]
    set list {}
    foreach name {ring_closed ring_gap ring_gap_pmos ring_floating ring_floating_pmos ring_wrong_rail device_outside
                  nested_outer_tied nested_inner_tied ring_pull ring_other_subckt} {
        lappend list $name [file join $cases $name.gds] [file join $cases $name.cdl] $values
    }
    set case [file join $cases ring_closed]
    foreach cell {lode_pad_bidir lode_pad_in} {
        lappend list $cell [file join $root build gds $cell.gds] [file join $root cells $cell $cell.cdl] $values
    }
    foreach cell {sg13g2_IOPadTriOut4mA sg13g2_IOPadOut4mA} {
        lappend list $cell [file join $cases $cell.gds] $kit_cdl $values
    }
    lappend list missing_gds [file join $scratch none.gds] $case.cdl $values
    lappend list garbled_gds [file join $scratch garbled.gds] $case.cdl $values
    lappend list garbled_cdl $case.gds [file join $scratch garbled.cdl] $values
    lappend list width_garbled $case.gds $case.cdl [dict replace $values driver_width -4]
    lappend list no_width_value $case.gds $case.cdl [dict remove $values driver_width]
    return $list
}

proc tap_rings_test::run {name} {
    variable root
    variable deck
    variable scratch
    variable cases
    variable runs
    if {![dict size $runs]} {
        file mkdir $cases
        exec klayout -b -r [file join $root tests cases driver_cases.rb] -rd out=$cases 2>@1
        deck_runs::garble [file join $scratch garbled.gds]
        deck_runs::garble [file join $scratch garbled.cdl]
        set runs [deck_runs::run $deck [file join $scratch runs] [inputs]]
    }
    return [dict get $runs $name]
}

proc tap_rings_test::outcome {name} {
    return [deck_runs::outcome [run $name]]
}

proc tap_rings_test::details {name rule verdict} {
    return [deck_runs::details [run $name] $rule $verdict]
}

set tap_rings_test::clean {tap_rings.inputs 0 tap_rings.nmos 0 tap_rings.pmos 0}

# the ring cases

test tap_rings-1.1 {an NMOS in a closed ptap ring on iovss and a PMOS in a closed ntap ring on iovdd: clean} -body {
    tap_rings_test::outcome ring_closed
} -result [list 0 $tap_rings_test::clean {}]

test tap_rings-1.2 {a ptap ring with a gap of one database unit is open} -body {
    list [tap_rings_test::outcome ring_gap] [lindex [tap_rings_test::details ring_gap tap_rings.nmos error] 0]
} -result {{0 {tap_rings.inputs 0 tap_rings.nmos 1 tap_rings.pmos 0} {{tap_rings.nmos error}}} {output NMOS M$1 (sg13_hv_nmos, 6.000 um, gate on net gn): no closed ptap ring holds 1 of 1 gate shape}}

test tap_rings-1.3 {an ntap ring with a gap of one database unit is open} -body {
    list [tap_rings_test::outcome ring_gap_pmos] \
        [string match {*no closed ntap ring holds 1 of 1 gate shape} [lindex [tap_rings_test::details ring_gap_pmos tap_rings.pmos error] 0]]
} -result {{0 {tap_rings.inputs 0 tap_rings.nmos 0 tap_rings.pmos 1} {{tap_rings.pmos error}}} 1}

test tap_rings-1.4 {a closed ptap ring whose taps sit on a floating net is not seen} -body {
    list [tap_rings_test::outcome ring_floating] [lindex [tap_rings_test::details ring_floating tap_rings.nmos error] 0]
} -match glob -result {{0 {tap_rings.inputs 0 tap_rings.nmos 1 tap_rings.pmos 0} {{tap_rings.nmos error}}} {*the closed ptap ring around 1 of 1 gate shape is on net $*, not on net iovss}}

test tap_rings-1.5 {a closed ntap ring whose taps sit on a floating net is not seen} -body {
    list [tap_rings_test::outcome ring_floating_pmos] [lindex [tap_rings_test::details ring_floating_pmos tap_rings.pmos error] 0]
} -match glob -result {{0 {tap_rings.inputs 0 tap_rings.nmos 0 tap_rings.pmos 1} {{tap_rings.pmos error}}} {*the closed ntap ring around 1 of 1 gate shape is on net $*, not on net iovdd}}

test tap_rings-1.6 {a ptap ring on vss around an NMOS whose source is on iovss is on the wrong rail} -body {
    lindex [tap_rings_test::details ring_wrong_rail tap_rings.nmos error] 0
} -match glob -result {*the closed ptap ring around 1 of 1 gate shape is on net vss, not on net iovss}

test tap_rings-1.7 {an NMOS just outside a closed ring on iovss is in no ring} -body {
    list [tap_rings_test::outcome device_outside] \
        [string match {*no closed ptap ring holds 1 of 1 gate shape} [lindex [tap_rings_test::details device_outside tap_rings.nmos error] 0]]
} -result {{0 {tap_rings.inputs 0 tap_rings.nmos 1 tap_rings.pmos 0} {{tap_rings.nmos error}}} 1}

test tap_rings-1.8 {a floating ring inside one on iovss: clean} -body {
    tap_rings_test::outcome nested_outer_tied
} -result [list 0 $tap_rings_test::clean {}]

test tap_rings-1.9 {a ring on iovss inside a floating one: clean} -body {
    tap_rings_test::outcome nested_inner_tied
} -result [list 0 $tap_rings_test::clean {}]

test tap_rings-1.10 {an NMOS exactly at the driver width is no output device, so the NMOS rule does not apply} -body {
    tap_rings_test::outcome ring_pull
} -result {0 {tap_rings.inputs 0 tap_rings.nmos 1 tap_rings.pmos 0} {{tap_rings.nmos info}}}

# the cells

test tap_rings-2.1 {lode_pad_bidir: each output device lies in a ring on its own supply} -body {
    tap_rings_test::outcome lode_pad_bidir
} -result [list 0 $tap_rings_test::clean {}]

test tap_rings-2.2 {lode_pad_in has no output device: both rules say so} -body {
    tap_rings_test::outcome lode_pad_in
} -result {0 {tap_rings.inputs 0 tap_rings.nmos 1 tap_rings.pmos 1} {{tap_rings.nmos info} {tap_rings.pmos info}}}

test tap_rings-2.3 {the kit's pads, whose rings are tap devices under sub! texts: clean} -body {
    list [tap_rings_test::outcome sg13g2_IOPadTriOut4mA] [tap_rings_test::outcome sg13g2_IOPadOut4mA]
} -result [list [list 0 $tap_rings_test::clean {}] [list 0 $tap_rings_test::clean {}]]

# inputs

test tap_rings-3.1 {a missing layout is a not_run line, and no other rule runs} -body {
    list [tap_rings_test::outcome missing_gds] [tap_rings_test::details missing_gds tap_rings.inputs not_run]
} -match glob -result {{0 {tap_rings.inputs 1} {{tap_rings.inputs not_run}}} {{GDS */none.gds cannot be read: no such file}}}

test tap_rings-3.2 {a garbled layout is a not_run line} -body {
    tap_rings_test::outcome garbled_gds
} -result {0 {tap_rings.inputs 1} {{tap_rings.inputs not_run}}}

test tap_rings-3.3 {a CDL without the cell's .SUBCKT pin table is a not_run line} -body {
    tap_rings_test::details ring_other_subckt tap_rings.inputs not_run
} -match glob -result {{CDL */ring_other_subckt.cdl holds no .SUBCKT ring_other_subckt}}

test tap_rings-3.4 {a garbled CDL is a not_run line} -body {
    tap_rings_test::details garbled_cdl tap_rings.inputs not_run
} -match glob -result {{CDL */garbled.cdl holds no .SUBCKT ring_closed}}

test tap_rings-3.5 {a driver width below 0 is a not_run line} -body {
    tap_rings_test::details width_garbled tap_rings.inputs not_run
} -result {{driver width '-4' is not a number of um above 0}}

test tap_rings-3.6 {a missing -rd value stops the deck with a nonzero exit and no report} -body {
    set run [tap_rings_test::run no_width_value]
    list [expr {[dict get $run status] != 0}] [file exists [dict get $run report]] \
        [string match {*no -rd driver_width given*} [fileutil::cat [dict get $run output]]]
} -result {1 0 1}

test tap_rings-4.1 {every report is in the report form, with one ran line per rule after its findings} -body {
    set problems {}
    foreach {name - - -} [tap_rings_test::inputs] {
        set report [dict get [tap_rings_test::run $name] report]
        if {[file exists $report]} {
            lappend problems {*}[deck_runs::problems $name $report $tap_rings_test::rules]
        }
    }
    set problems
} -result {}

test tap_rings-4.2 {an error's box is the open gate's: GatPoly over Activ of the NMOS drawn 8.6 um along the row} -body {
    lrange [lindex [lsearch -all -inline -index 3 [deck_runs::lines [dict get [tap_rings_test::run device_outside] report]] error] 0] 1 2
} -result {device_outside {9.600 0.000 10.600 6.000}}

cleanupTests
