package require tcltest
namespace import ::tcltest::*

namespace eval ringplan_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable script [file join $root padcheck ringplan.tcl]
    variable exact [file join $root tests cases ringplan_exact.plan]
    variable kit_lef [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_io lef sg13g2_io.lef]
    close [file tempfile probe]
    file delete $probe
    variable scratch [::tcltest::makeDirectory lode_ringplan_[pid] [file dirname $probe]]
}

source $ringplan_test::script
source [file join $ringplan_test::root spec read_kit_lef.tcl]
source [file join $ringplan_test::root tests exec.tcl]

# an order of four sides holding the given pads, dealt round the sides
proc ringplan_test::order {vddio vss outputs {inputs 0}} {
    set cells [concat [lrepeat $vddio lode_pad_vddio] [lrepeat $vss lode_pad_vss] \
        [lrepeat $outputs lode_pad_bidir] [lrepeat $inputs lode_pad_in]]
    set sides {{} {} {} {}}
    set index 0
    foreach cell $cells {
        lset sides [expr {$index % 4}] [concat [lindex $sides [expr {$index % 4}]] $cell]
        incr index
    }
    return $sides
}

# plan text with every key, changed by the pairs given
proc ringplan_test::text {args} {
    set plan [dict create order [order 2 2 16] outputs 16 peak_ma 40 switching_pct 50 edge_ns 2 wire_nh 1]
    foreach {key value} $args {
        if {$value eq "-"} {
            dict unset plan $key
        } else {
            dict set plan $key $value
        }
    }
    return $plan
}

proc ringplan_test::figures {args} {
    return [ringplan::figures [ringplan::parse [text {*}$args]]]
}

proc ringplan_test::pick {figures args} {
    set picked {}
    foreach key $args {
        set value [dict get $figures $key]
        lappend picked $key [expr {[llength $value] == 2 ? [ringplan::show $value] : $value}]
    }
    return $picked
}

# verdict of each rule
proc ringplan_test::verdicts {args} {
    set verdicts {}
    foreach finding [ringplan::report [ringplan::parse [text {*}$args]]] {
        lassign $finding rule verdict
        dict lappend verdicts $rule $verdict
    }
    return $verdicts
}

proc ringplan_test::error_of {args} {
    catch {ringplan::parse [text {*}$args]} message
    return $message
}

proc ringplan_test::write {name text} {
    variable scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# exit status and last line of the check
proc ringplan_test::run {args} {
    variable root
    variable script
    lassign [test_exec $root [info nameofexecutable] $script {*}$args] status output
    return [list $status [lindex [split $output \n] end]]
}

# worked examples of the reference documents
test ringplan-1.1 {The IO pad, worked example 2: 48 outputs at 30 % and 24 mA need 2 pads for 360 mA} -body {
    ringplan_test::pick [ringplan_test::figures order [ringplan_test::order 2 2 48] outputs 48 switching_pct 30 peak_ma 24] \
        switching peak_ma pads
} -result {switching 15 peak_ma 360 pads 2}

test ringplan-1.2 {Output driver design, worked example 2: 8 switching, 160 A/us, 320 mV and 2 pairs} -body {
    ringplan_test::pick [ringplan_test::figures order [ringplan_test::order 2 2 32] outputs 32 switching_pct 25 \
        peak_ma 20 edge_ns 1 wire_nh 2] switching didt_a_per_us noise_mv pairs
} -result {switching 8 didt_a_per_us 160 noise_mv 320 pairs 2}

test ringplan-1.3 {The IO pad, worked example 1: 2 nH with 6 pF resonates within 1 % of 1.46 GHz} -body {
    set frequency [ringplan::resonance_ghz 2.0 6.0]
    list [expr {abs($frequency - 1.46) / 1.46 < 0.01}] [format %.4f $frequency]
} -result {1 1.4529}

test ringplan-1.4 {a plan with pad_pf reports the same resonance} -body {
    format %.4f [dict get [ringplan_test::figures wire_nh 2 pad_pf 6] resonance_ghz]
} -result 1.4529

# switching outputs in whole numbers
test ringplan-2.1 {100 outputs at 7 % give 7 switching, not 8} -body {
    ringplan::switching 100 7
} -result 7

test ringplan-2.2 {a fraction of an output rounds up: 48 at 30 % give 15, 1 at 1 % gives 1} -body {
    list [ringplan::switching 48 30] [ringplan::switching 1 1] [ringplan::switching 0 30]
} -result {15 1 0}

test ringplan-2.3 {no switching output still needs one pad and one pair} -body {
    ringplan_test::pick [ringplan_test::figures outputs 0] switching pads pairs
} -result {switching 0 pads 1 pairs 1}

# the rating and the noise limit at their bounds
test ringplan-3.1 {400 mA needs 2 pads at 200 mA each, and 400.001 mA needs 3} -body {
    list [ringplan_test::pick [ringplan_test::figures outputs 10 switching_pct 100 peak_ma 40 order [ringplan_test::order 3 3 10]] pads] \
        [ringplan_test::pick [ringplan_test::figures outputs 10 switching_pct 100 peak_ma 40.0001 order [ringplan_test::order 3 3 10]] pads]
} -result {{pads 2} {pads 3}}

test ringplan-3.2 {exactly 200 mV of L di/dt needs one pair, where floating point gives 200.00000000000003} -body {
    ringplan_test::pick [ringplan_test::figures order [ringplan_test::order 1 1 4] outputs 4 switching_pct 100 peak_ma 50 \
        edge_ns 0.3 wire_nh 0.3] noise_mv pairs
} -result {noise_mv 200 pairs 1}

test ringplan-3.3 {0.301 nH on the same plan is past 200 mV and needs 2 pairs} -body {
    ringplan_test::pick [ringplan_test::figures order [ringplan_test::order 1 1 4] outputs 4 switching_pct 100 peak_ma 50 \
        edge_ns 0.3 wire_nh 0.301] noise_mv pairs
} -result {noise_mv 200.667 pairs 2}

# plans at and one pad short of the counts
test ringplan-4.1 {a plan with exactly the VDDIO and VSS pads needed passes every rule} -body {
    ringplan_test::verdicts
} -result {ringplan.inputs info ringplan.vddio info ringplan.vss info ringplan.noise info}

test ringplan-4.2 {one VDDIO pad short fails ringplan.vddio alone} -body {
    ringplan_test::verdicts order [ringplan_test::order 1 2 16]
} -result {ringplan.inputs info ringplan.vddio error ringplan.vss info ringplan.noise info}

test ringplan-4.3 {one VSS pad short fails ringplan.vss alone} -body {
    ringplan_test::verdicts order [ringplan_test::order 2 1 16]
} -result {ringplan.inputs info ringplan.vddio info ringplan.vss error ringplan.noise info}

test ringplan-4.4 {Output driver design, worked example 2, with 2 pairs passes the noise rule} -body {
    ringplan_test::verdicts order [ringplan_test::order 2 2 32] outputs 32 switching_pct 25 peak_ma 20 edge_ns 1 wire_nh 2
} -result {ringplan.inputs info ringplan.vddio info ringplan.vss info ringplan.noise info}

test ringplan-4.5 {the same plan with one VSS pad short fails the noise rule, and 160 mA still meets the rating} -body {
    ringplan_test::verdicts order [ringplan_test::order 2 1 32] outputs 32 switching_pct 25 peak_ma 20 edge_ns 1 wire_nh 2
} -result {ringplan.inputs info ringplan.vddio info ringplan.vss info ringplan.noise error}

test ringplan-4.6 {the same plan with one VDDIO pad short fails the noise rule too} -body {
    ringplan_test::verdicts order [ringplan_test::order 1 2 32] outputs 32 switching_pct 25 peak_ma 20 edge_ns 1 wire_nh 2
} -result {ringplan.inputs info ringplan.vddio info ringplan.vss info ringplan.noise error}

test ringplan-4.7 {a ring of kit cells is counted by their roles} -body {
    set order {{sg13g2_IOPadIOVdd sg13g2_IOPadInOut16mA} {sg13g2_IOPadIOVss sg13g2_IOPadOut4mA} {sg13g2_IOPadVdd} {sg13g2_IOPadVss sg13g2_Filler200}}
    ringplan_test::pick [ringplan_test::figures order $order outputs 2 switching_pct 100 peak_ma 16] vddio vss vdd corevss output filler
} -result {vddio 1 vss 1 vdd 1 corevss 1 output 2 filler 1}

# garbled plans
test ringplan-5.1 {a missing key is named} -body {
    ringplan_test::error_of wire_nh -
} -result {wire_nh: missing}

test ringplan-5.2 {a value that is not a number is named} -body {
    ringplan_test::error_of peak_ma 24mA
} -result {peak_ma: '24mA' is not a plain decimal number in mA}

test ringplan-5.3 {an unknown cell in the order is named with its side} -body {
    ringplan_test::error_of order {{lode_pad_vddio lode_pad_vss} {lode_pad_bidir lode_pad_nokit} {} {}} outputs 1
} -result {order: unknown cell 'lode_pad_nokit' on the east side}

test ringplan-5.4 {a negative inductance is named} -body {
    ringplan_test::error_of wire_nh -2
} -result {wire_nh: -2 is negative}

test ringplan-5.5 {a zero edge time is refused} -body {
    ringplan_test::error_of edge_ns 0.0
} -result {edge_ns: must be above 0 ns}

test ringplan-5.6 {a fractional switching percentage is refused} -body {
    ringplan_test::error_of switching_pct 7.5
} -result {switching_pct: '7.5' is not a whole number from 0 to 100}

test ringplan-5.7 {a switching percentage above 100 is refused} -body {
    ringplan_test::error_of switching_pct 101
} -result {switching_pct: '101' is not a whole number from 0 to 100}

test ringplan-5.8 {more outputs than output pads in the order is refused} -body {
    ringplan_test::error_of outputs 17
} -result {outputs: 17 outputs, but the order holds 16 output pads}

test ringplan-5.9 {an order of three sides is refused} -body {
    ringplan_test::error_of order {{lode_pad_vddio} {lode_pad_vss} {lode_pad_bidir}} outputs 1
} -result {order: needs 4 sides (south, east, north, west), a list of cell names each}

test ringplan-5.10 {an unknown key is refused} -body {
    ringplan_test::error_of wire_mh 2
} -result {wire_mh: not a key of a ring plan (keys: order, outputs, peak_ma, switching_pct, edge_ns, wire_nh, pad_pf)}

test ringplan-5.11 {a text that is not a dict is refused} -body {
    catch {ringplan::parse "order {} outputs"} message
    set message
} -result {the plan is not a Tcl dict of keys and values}

# the command line
test ringplan-6.1 {the case plan passes and writes its report} -body {
    set report [file join $ringplan_test::scratch exact.rpt]
    set result [ringplan_test::run --plan $ringplan_test::exact --report $report]
    lappend result [llength [split [string trim [fileutil::cat $report]] \n]]
} -result {0 {RINGPLAN PASS} 8}

test ringplan-6.2 {the case plan one VDDIO short fails in ringplan.vddio} -body {
    set text [fileutil::cat $ringplan_test::exact]
    set short [ringplan_test::write short.plan [regsub { lode_pad_vddio} $text {}]]
    ringplan_test::run --plan $short
} -result {1 {RINGPLAN FAIL: 1 error in ringplan.vddio}}

test ringplan-6.3 {a missing plan is not checked and fails} -body {
    ringplan_test::run --plan [file join $ringplan_test::scratch none.plan]
} -match glob -result {1 {RINGPLAN FAIL: plan not checked: *none.plan: missing or unreadable}}

test ringplan-6.4 {a garbled plan is a not_run line, and the check fails} -body {
    set path [ringplan_test::write garbled.plan [string map {"wire_nh 1" "wire_nh -1"} [fileutil::cat $ringplan_test::exact]]]
    ringplan_test::run --plan $path
} -match glob -result {1 {RINGPLAN FAIL: plan not checked: *garbled.plan: wire_nh: -1 is negative}}

test ringplan-6.5 {a plan without --plan is a usage error} -body {
    ringplan_test::run --report x.rpt
} -match glob -result {2 {usage: *}}

# the roles against the kit
test ringplan-7.1 {every sg13g2_io cell of the kit has a role, and every kit name in the roles is a kit cell} -body {
    set kit [dict keys [dict get [kit_lef::parse $ringplan_test::kit_lef] macros]]
    set named [lsearch -all -inline -glob [dict keys $ringplan::roles] sg13g2_*]
    list [lsort [lmap cell $kit {expr {$cell in $named ? [continue] : $cell}}]] \
        [lsort [lmap cell $named {expr {$cell in $kit ? [continue] : $cell}}]]
} -result {{} {}}

test ringplan-7.2 {every cell of the library but the bond pad has a role} -body {
    set toml [fileutil::cat [file join $ringplan_test::root signoff padlib.toml]]
    set cells [regexp -all -inline -line {^\[\[cell\]\]\nname = "(\w+)"} $toml]
    set missing {}
    foreach {- cell} $cells {
        if {![dict exists $ringplan::roles $cell]} {
            lappend missing $cell
        }
    }
    list [expr {[llength $cells] / 2}] $missing
} -result {12 lode_bondpad}

cleanupTests
