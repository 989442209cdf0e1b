package require tcltest
package require fileutil
namespace import ::tcltest::*

namespace eval driver_gates_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable deck [file join $root decks driver_gates.lvs]
    close [file tempfile probe]
    file delete $probe
    variable scratch [::tcltest::makeDirectory lode_driver_gates_[pid] [file dirname $probe]]
    variable cases [file join $scratch cases]
    variable values {pad_pins pad grounds iovss,vss powers iovdd,vdd oe c2p_en driver_width 4}
    variable rules {driver_gates.inputs driver_gates.pmos driver_gates.nmos driver_gates.separate driver_gates.pull}
    variable runs [dict create]
}

source [file join $driver_gates_test::root tests decks.tcl]

# every deck run: name, layout, schematic and the -rd values besides them
proc driver_gates_test::inputs {} {
    variable root
    variable scratch
    variable cases
    variable values
    set kit_cdl [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_io cdl sg13g2_io.cdl]
    set enables {open_drain c2p output_only {}}
    set list {}
    foreach name {three_state tied_inverter gates_joined no_oe pull_at_width pull_past_width open_drain
                  output_only driver_other_subckt} {
        set oe [expr {[dict exists $enables $name] ? [dict get $enables $name] : "c2p_en"}]
        lappend list $name [file join $cases $name.gds] [file join $cases $name.cdl] [dict replace $values oe $oe]
    }
    set case [file join $cases three_state]
    lappend list lode_pad_bidir [file join $root build gds lode_pad_bidir.gds] \
        [file join $root cells lode_pad_bidir lode_pad_bidir.cdl] $values
    lappend list lode_pad_in [file join $root build gds lode_pad_in.gds] \
        [file join $root cells lode_pad_in lode_pad_in.cdl] [dict replace $values oe {}]
    lappend list sg13g2_IOPadTriOut4mA [file join $cases sg13g2_IOPadTriOut4mA.gds] $kit_cdl $values
    lappend list sg13g2_IOPadOut4mA [file join $cases sg13g2_IOPadOut4mA.gds] $kit_cdl [dict replace $values oe {}]
    lappend list missing_gds [file join $scratch none.gds] $case.cdl $values
    lappend list garbled_gds [file join $scratch garbled.gds] $case.cdl $values
    lappend list garbled_cdl $case.gds [file join $scratch garbled.cdl] $values
    lappend list oe_not_port $case.gds $case.cdl [dict replace $values oe nokit_en]
    lappend list width_garbled $case.gds $case.cdl [dict replace $values driver_width wide]
    lappend list no_oe_value $case.gds $case.cdl [dict remove $values oe]
    return $list
}

proc driver_gates_test::run {name} {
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

proc driver_gates_test::outcome {name} {
    return [deck_runs::outcome [run $name]]
}

proc driver_gates_test::details {name rule verdict} {
    return [deck_runs::details [run $name] $rule $verdict]
}

# the driver cases

test driver_gates-1.1 {a three-state driver from a NAND and a NOR with the enable: clean, every rule ran} -body {
    driver_gates_test::outcome three_state
} -result {0 {driver_gates.inputs 0 driver_gates.pmos 0 driver_gates.nmos 0 driver_gates.separate 0 driver_gates.pull 0} {}}

test driver_gates-1.2 {NMOS gate driven from the PMOS gate through one inverter: only the pair fails} -body {
    list [driver_gates_test::outcome tied_inverter] \
        [string match {*gates on nets * are both driven from net * through single-input stages*} \
            [lindex [driver_gates_test::details tied_inverter driver_gates.separate error] 0]]
} -result {{0 {driver_gates.inputs 0 driver_gates.pmos 0 driver_gates.nmos 0 driver_gates.separate 1 driver_gates.pull 0} {{driver_gates.separate error}}} 1}

test driver_gates-1.3 {both gates on one net: the pair fails} -body {
    list [driver_gates_test::outcome gates_joined] \
        [string match {*both gates are on net *, so the driver cannot go high-Z} \
            [lindex [driver_gates_test::details gates_joined driver_gates.separate error] 0]]
} -result {{0 {driver_gates.inputs 0 driver_gates.pmos 0 driver_gates.nmos 0 driver_gates.separate 1 driver_gates.pull 0} {{driver_gates.separate error}}} 1}

test driver_gates-1.4 {gates driven from c2p with no enable in their cone: both gates and the pair fail} -body {
    list [driver_gates_test::outcome no_oe] \
        [string match {*to net c2p, which no stage drives, and neither c2p_en nor its complement*} \
            [lindex [driver_gates_test::details no_oe driver_gates.pmos error] 0]]
} -result {{0 {driver_gates.inputs 0 driver_gates.pmos 1 driver_gates.nmos 1 driver_gates.separate 1 driver_gates.pull 0} {{driver_gates.nmos error} {driver_gates.pmos error} {driver_gates.separate error}}} 1}

test driver_gates-1.5 {a pull device exactly at the driver width is an info line} -body {
    list [driver_gates_test::outcome pull_at_width] \
        [string match {pull M* (sg13_hv_pmos, 4.000 um) on pad net pad, *} \
            [lindex [driver_gates_test::details pull_at_width driver_gates.pull info] 0]]
} -result {{0 {driver_gates.inputs 0 driver_gates.pmos 0 driver_gates.nmos 0 driver_gates.separate 0 driver_gates.pull 1} {{driver_gates.pull info}}} 1}

test driver_gates-1.6 {the same device one database unit wider is judged as a driver, and its gate has no enable} -body {
    list [driver_gates_test::outcome pull_past_width] \
        [string match {output PMOS M* (sg13_hv_pmos, 4.001 um): *to net pu_en, which no stage drives*} \
            [lindex [driver_gates_test::details pull_past_width driver_gates.pmos error] 0]]
} -result {{0 {driver_gates.inputs 0 driver_gates.pmos 1 driver_gates.nmos 0 driver_gates.separate 0 driver_gates.pull 0} {{driver_gates.pmos error}}} 1}

test driver_gates-1.7 {an open-drain stage enabled by c2p: the PMOS rule and the pair do not apply, the NMOS gate passes} -body {
    driver_gates_test::outcome open_drain
} -result {0 {driver_gates.inputs 0 driver_gates.pmos 1 driver_gates.nmos 0 driver_gates.separate 1 driver_gates.pull 0} {{driver_gates.pmos info} {driver_gates.separate info}}}

test driver_gates-1.8 {a cell without an output enable: each gate and the pair are info lines} -body {
    driver_gates_test::outcome output_only
} -result {0 {driver_gates.inputs 0 driver_gates.pmos 1 driver_gates.nmos 1 driver_gates.separate 1 driver_gates.pull 0} {{driver_gates.nmos info} {driver_gates.pmos info} {driver_gates.separate info}}}

# the cells

test driver_gates-2.1 {lode_pad_bidir: clean, with its two pulls as info lines} -body {
    list [driver_gates_test::outcome lode_pad_bidir] \
        [lsort [lmap detail [driver_gates_test::details lode_pad_bidir driver_gates.pull info] {lindex $detail 2}]]
} -result {{0 {driver_gates.inputs 0 driver_gates.pmos 0 driver_gates.nmos 0 driver_gates.separate 0 driver_gates.pull 2} {{driver_gates.pull info} {driver_gates.pull info}}} {(sg13_hv_nmos, (sg13_hv_pmos,}}

test driver_gates-2.2 {lode_pad_in has no output device: each rule that judges one says so} -body {
    driver_gates_test::outcome lode_pad_in
} -result {0 {driver_gates.inputs 0 driver_gates.pmos 1 driver_gates.nmos 1 driver_gates.separate 1 driver_gates.pull 0} {{driver_gates.nmos info} {driver_gates.pmos info} {driver_gates.separate info}}}

test driver_gates-2.3 {the kit's three-state pad: its gates pass through level shifters to a NAND and a NOR with c2p_en} -body {
    driver_gates_test::outcome sg13g2_IOPadTriOut4mA
} -result {0 {driver_gates.inputs 0 driver_gates.pmos 0 driver_gates.nmos 0 driver_gates.separate 0 driver_gates.pull 0} {}}

test driver_gates-2.4 {the kit's output-only pad has no enable: both gates and the pair are info lines} -body {
    list [driver_gates_test::outcome sg13g2_IOPadOut4mA] \
        [string match {*both gates are driven from net c2p*} [lindex [driver_gates_test::details sg13g2_IOPadOut4mA driver_gates.separate info] 0]]
} -result {{0 {driver_gates.inputs 0 driver_gates.pmos 1 driver_gates.nmos 1 driver_gates.separate 1 driver_gates.pull 0} {{driver_gates.nmos info} {driver_gates.pmos info} {driver_gates.separate info}}} 1}

# inputs

test driver_gates-3.1 {a missing layout is a not_run line, and no other rule runs} -body {
    list [driver_gates_test::outcome missing_gds] [driver_gates_test::details missing_gds driver_gates.inputs not_run]
} -match glob -result {{0 {driver_gates.inputs 1} {{driver_gates.inputs not_run}}} {{GDS */none.gds cannot be read: no such file}}}

test driver_gates-3.2 {a garbled layout is a not_run line} -body {
    list [driver_gates_test::outcome garbled_gds] [driver_gates_test::details garbled_gds driver_gates.inputs not_run]
} -match glob -result {{0 {driver_gates.inputs 1} {{driver_gates.inputs not_run}}} {{GDS */garbled.gds cannot be read: *}}}

test driver_gates-3.3 {a CDL without the cell's .SUBCKT pin table is a not_run line} -body {
    driver_gates_test::details driver_other_subckt driver_gates.inputs not_run
} -match glob -result {{CDL */driver_other_subckt.cdl holds no .SUBCKT driver_other_subckt}}

test driver_gates-3.4 {a garbled CDL is a not_run line} -body {
    list [driver_gates_test::outcome garbled_cdl] [driver_gates_test::details garbled_cdl driver_gates.inputs not_run]
} -match glob -result {{0 {driver_gates.inputs 1} {{driver_gates.inputs not_run}}} {{CDL */garbled.cdl holds no .SUBCKT three_state}}}

test driver_gates-3.5 {an output enable that is no port of the CDL is a not_run line} -body {
    driver_gates_test::details oe_not_port driver_gates.inputs not_run
} -result {{output enable nokit_en is no port of the CDL's .SUBCKT three_state}}

test driver_gates-3.6 {a driver width that is not a number is a not_run line} -body {
    driver_gates_test::details width_garbled driver_gates.inputs not_run
} -result {{driver width 'wide' is not a number of um above 0}}

test driver_gates-3.7 {a missing -rd value stops the deck with a nonzero exit and no report} -body {
    set run [driver_gates_test::run no_oe_value]
    list [expr {[dict get $run status] != 0}] [file exists [dict get $run report]] \
        [string match {*no -rd oe given*} [fileutil::cat [dict get $run output]]]
} -result {1 0 1}

test driver_gates-4.1 {every report is in the report form, with one ran line per rule after its findings} -body {
    set problems {}
    foreach {name - - -} [driver_gates_test::inputs] {
        set report [dict get [driver_gates_test::run $name] report]
        if {[file exists $report]} {
            lappend problems {*}[deck_runs::problems $name $report $driver_gates_test::rules]
        }
    }
    set problems
} -result {}

test driver_gates-4.2 {a finding's box is its gate's, inside the cell, and names the cell} -body {
    lassign [lindex [lsearch -all -inline -index 3 [deck_runs::lines [dict get [driver_gates_test::run gates_joined] report]] error] 0] \
        rule cell box
    lassign $box x0 y0 x1 y1
    list $rule $cell [expr {$x1 - $x0 > 0 && $y1 - $y0 > 0}]
} -result {driver_gates.separate gates_joined 1}

cleanupTests
