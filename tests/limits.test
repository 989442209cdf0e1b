package require tcltest
namespace import ::tcltest::*

namespace eval limits_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable locked [file join $root signoff padlib.limits.toml]
    source [file join $root spec limits.tcl]
}

source [file join $limits_test::root tests toml.tcl]

proc limits_test::row {name} {
    variable locked
    toml_table $locked spec $name
}

# locked bound in the unit of spec/limits.tcl
proc limits_test::bound {name side unit} {
    set table [row $name]
    set scale [dict get {V/V 1 ns/ns 1 mA/mA 1 uA/uA 1 mA/uA 1000} "[dict get $table unit]/$unit"]
    return [expr {[dict get $table $side] * $scale}]
}

test limits-1.1 {spec rows of the lock equal spec/limits.tcl} -body {
    set differ {}
    foreach {row side unit key} {
        in_vt_rise max V in_vt_rise_max_v
        in_vt_fall min V in_vt_fall_min_v
        in_hysteresis min V in_hysteresis_min_v
        out_iol min mA out_iol_min_ma
        out_ioh min mA out_ioh_min_ma
        out_leak max uA out_leak_max_ua
        out_mismatch max ns out_mismatch_max_ns
        out_mismatch_stretch max ns out_mismatch_stretch_ns
        bus_spread max ns bus_spread_max_ns
    } {
        if {[limits_test::bound $row $side $unit] != [dict get $limits_test::limits $key]} {
            lappend differ $row
        }
    }
    lappend differ {*}[expr {[dict get [limits_test::row bus_spread] samples] == [dict get $limits_test::limits bus_spread_samples] ? {} : {bus_spread.samples}}]
} -result {}

test limits-1.2 {power_seq bound of the lock equals spec/limits.tcl} -body {
    expr {[limits_test::bound power_seq max mA] == [dict get $limits_test::limits power_seq_max_ma]}
} -result 1

test limits-1.3 {corners of the lock equal spec/limits.tcl} -body {
    set differ {}
    foreach table [toml_tables $limits_test::locked corner] {
        set name [dict get $table name]
        set ours [dict get $limits_test::limits corners $name]
        regexp {vddio\s*=\s*([0-9.]+)} [dict get $table params] -> vddio
        foreach {key value} [list vdd [dict get $table vdd] temp [dict get $table temp] vddio $vddio] {
            if {[dict get $ours $key] != $value} {
                lappend differ $name.$key
            }
        }
    }
    set differ
} -result {}

test limits-2.1 {a unit pair with no scale fails} -body {
    limits_test::bound in_vt_rise max mA
} -returnCodes error -match glob -result {key "V/mA" not known*}

test limits-2.2 {an unknown row fails naming it} -body {
    limits_test::row in_vt_middle
} -returnCodes error -match glob -result {no spec row in_vt_middle in *}

cleanupTests
