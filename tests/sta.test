package require tcltest
namespace import ::tcltest::*

namespace eval sta_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable top [file join $root tests cases sta top.v]
    close [file tempfile probe]
    file delete $probe
    variable scratch [::tcltest::makeDirectory lode_sta_[pid] [file dirname $probe]]
}

source [file join $sta_test::root char characterise.tcl]
source [file join $sta_test::root tests exec.tcl]

# OpenSTA on a script in the scratch folder; its whole output
proc sta_test::run {name lines} {
    variable scratch
    set path [file join $scratch $name.tcl]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return [test_exec $scratch sta -no_splash -no_init -exit $path]
}

proc sta_test::library {corner} {
    variable root
    return [file join $root lib [dict get [char::corner $corner] library].lib]
}

# the pad pin of lode_pad_bidir in a committed Liberty
proc sta_test::pad_pin {corner} {
    set path [library $corner]
    set cell [liberty::group [lindex [liberty::read $path] 0 3] cell lode_pad_bidir $path]
    return [liberty::group [lindex $cell 3] pin pad "$path: lode_pad_bidir"]
}

# the delay through the pad of the path from an edge of en to an edge of
# the pad, with 15 pF on the pad and 0.1 ns on the inputs
proc sta_test::path {corner from to} {
    variable top
    lassign [run path_${from}_$to [list \
        "read_liberty [library $corner]" \
        "read_verilog $top" \
        "link_design top" \
        "create_clock -name clk -period 50" \
        "set_input_delay 0 -clock clk \[get_ports {en d}\]" \
        "set_input_transition 0.1 \[get_ports {en d}\]" \
        "set_output_delay 0 -clock clk \[get_ports pad\]" \
        "set_load 15 \[get_ports pad\]" \
        "report_checks -${from}_from \[get_ports en\] -through \[get_pins u/pad\] -${to}_to \[get_ports pad\] -digits 4"]] status output
    if {$status} {
        error "sta exited $status: $output"
    }
    if {![regexp {\n\s*([0-9.]+)\s+[0-9.]+ ([\^v]) u/pad \(lode_pad_bidir\)} $output -> delay sense]} {
        error "no arc through u/pad in: $output"
    }
    return [list $delay $sense]
}

# a table of the pad's timing group from c2p_en of the given type at 0.1 ns
# and 15 pF, with the pad pin's own capacitance on the load as OpenSTA adds it
proc sta_test::entry {corner type table} {
    set pin [pad_pin $corner]
    set capacitance [lindex [liberty::find [lindex $pin 3] simple capacitance] 0 2]
    lassign [char::timing_table $pin lode_pad_bidir $table c2p_en $type] index_1 index_2 values
    return [char::interpolate $index_1 $index_2 $values 0.1 [expr {15 + $capacitance}]]
}

test sta-1.1 {OpenSTA reads both Liberty files without a warning} -body {
    set complaints {}
    foreach corner {tt ss} {
        lassign [sta_test::run read_$corner [list "read_liberty [sta_test::library $corner]"]] status output
        if {$status || [string trim $output] ne ""} {
            lappend complaints "$corner: $status $output"
        }
    }
    set complaints
} -result {}

# the enable's rise and fall, and the disable from low (cell_rise) and
# from high (cell_fall), each as OpenSTA times it and as the table gives it
test sta-1.2 {each edge of c2p_en reaches the pad through the table of its own arc and edge} -body {
    set differ {}
    foreach corner {tt ss} {
        foreach {from to type table} {
            rise rise three_state_enable cell_rise
            rise fall three_state_enable cell_fall
            fall rise three_state_disable cell_rise
            fall fall three_state_disable cell_fall
        } {
            lassign [sta_test::path $corner $from $to] delay sense
            set expected [sta_test::entry $corner $type $table]
            if {$sense ne [dict get {rise ^ fall v} $to] || abs($delay - $expected) > 1e-3} {
                lappend differ "$corner en $from pad $to: $sense $delay against $expected"
            }
        }
    }
    set differ
} -result {}

test sta-1.3 {a Liberty without lode_pad_bidir fails to link, named} -body {
    set lines [list "read_liberty [file join $sta_test::root tests cases write_verilog base.lib]" \
        "read_verilog $sta_test::top" "link_design top"]
    lassign [sta_test::run unlinked $lines] status output
    regexp {lode_pad_bidir} $output
} -result 1

cleanupTests
