package require tcltest
namespace import ::tcltest::*

namespace eval clamp_compare_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable script [file join $root char clamp_compare.tcl]
    variable ports {iovdd iovss vdd vss}
    variable kit_ports {vss vdd iovss iovdd}
    close [file tempfile probe]
    file delete $probe
    variable scratch [::tcltest::makeDirectory lode_clamp_compare_[pid] [file dirname $probe]]
}

source $clamp_compare_test::script
source [file join $clamp_compare_test::root tests exec.tcl]
package require csv

proc clamp_compare_test::fails {script} {
    list [catch {uplevel 1 $script} message] $message
}

# made-up deck: two instances of our pad, a probe of each inner net, one in
# upper case, and a comment that names a probe
proc clamp_compare_test::deck {args} {
    set lines {
        "made-up clamp deck"
        "vtop top 0 1"
        "xa top 0 0 0 lode_pad_vddio"
        "xb top bottom core ground lode_pad_vddio"
        "* v(xa.rc) is left as it is in a comment"
        ".control"
        "meas tran gate find v(xa.ngate) at=1n"
        "meas tran timer find v(XB.rc) at=1n"
        "let spread = v(xb.rc) - v(xa.rc)"
        ".endc"
        ".end"
    }
    foreach {from to} $args {
        set lines [lmap line $lines {string map [list $from $to] $line}]
    }
    return [join $lines \n]
}

proc clamp_compare_test::rewrite {text {instances {xa xb}} {probes {xa.ngate xb.rc}}} {
    variable ports
    variable kit_ports
    clamp_compare::kit_bench made_up.sp $text $instances $probes $ports $kit_ports
}

test clamp_compare-1.1 {instances of our pad take the kit's pad and port order, and rc becomes res_cap outside comments} -body {
    lassign [clamp_compare_test::rewrite [clamp_compare_test::deck]] text changes
    list [lmap item $changes {lindex $item 0}] [lrange [split $text \n] 2 8]
} -result {{3 4 8 9} {{xa 0 0 0 top sg13g2_IOPadIOVdd} {xb ground core bottom top sg13g2_IOPadIOVdd} {* v(xa.rc) is left as it is in a comment} .control {meas tran gate find v(xa.ngate) at=1n} {meas tran timer find v(XB.res_cap) at=1n} {let spread = v(xb.res_cap) - v(xa.res_cap)}}}

test clamp_compare-1.2 {a change keeps the bench's line with its text before and after} -body {
    lindex [clamp_compare_test::rewrite [clamp_compare_test::deck]] 1 0
} -result {3 {xa top 0 0 0 lode_pad_vddio} {xa 0 0 0 top sg13g2_IOPadIOVdd}}

test clamp_compare-1.3 {a deck without an instance line fails, naming it} -body {
    clamp_compare_test::fails {clamp_compare_test::rewrite [clamp_compare_test::deck "xb top bottom core ground lode_pad_vddio" ""]}
} -result {1 {made_up.sp has no instance line xb of lode_pad_vddio}}

test clamp_compare-1.4 {a deck without a probe fails, naming it} -body {
    clamp_compare_test::fails {clamp_compare_test::rewrite [clamp_compare_test::deck v(xa.ngate) v(top)]}
} -result {1 {made_up.sp has no probe of xa.ngate}}

test clamp_compare-1.5 {a probe of a net the kit's pad lacks, or an instance with too few nodes, fails} -body {
    list [clamp_compare_test::fails {clamp_compare_test::rewrite [clamp_compare_test::deck v(xa.ngate) v(xa.n1)] {xa xb} {}}] \
        [clamp_compare_test::fails {clamp_compare_test::rewrite [clamp_compare_test::deck "core ground" core]}]
} -result {{1 {made_up.sp line 7: xa.n1 probes n1, which has no counterpart in sg13g2_IOPadIOVdd}} {1 {made_up.sp line 4: xb has 3 nodes, and lode_pad_vddio has the ports iovdd iovss vdd vss}}}

test clamp_compare-1.6 {the project's benches change in their instance lines and the timer probe only} -body {
    lmap bench {clamp_dc clamp_pulse} {
        set expected [dict get $clamp_compare::benches $bench]
        lassign [clamp_compare::kit_bench $bench.sp [kit_compare::contents [clamp_compare::bench_path $bench]] \
            [dict get $expected instances] [dict get $expected probes] $clamp_compare_test::ports $clamp_compare_test::kit_ports] text changes
        set body [join [lrange [split $text \n] 1 end] \n]
        list [llength $changes] [regexp {lode_pad_vddio|\.rc\M} $body] [regexp -all {\mxstep\.res_cap\M} $body]
    }
} -result {{1 0 0} {3 0 1}}

# ngspice output of a bench run, with the named values replaced; a value of
# - leaves its line out
proc clamp_compare_test::output {bench args} {
    set values [dict get {
        clamp_dc {leak_ua 7.07382E-05 ramp_ma 0.00566933}
        clamp_pulse {clamp_v 3.65365 plateau_v 3.6124 gate_v 3.61239 on_time_us 0.356994 trip_v 1.82269}
    } $bench]
    foreach {name value} $args {
        dict set values $name $value
    }
    set lines [list "Circuit: lode_pad_vddio $bench.sp at tt" "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000"]
    dict for {name value} $values {
        if {$value ne "-"} {
            lappend lines "$name = $value"
        }
    }
    return [join $lines \n]
}

proc clamp_compare_test::states {figures} {
    dict map {name figure} $figures {
        if {[dict get $figure state] eq "measured"} {
            dict get $figure value
        } else {
            dict get $figure state
        }
    }
}

# the lines of a run whose operating point ngspice did not reach
variable clamp_compare_test::unconverged [join {
    "Warning: singular matrix:  check node xdut.xrcres.sub!"
    "Note: Starting dynamic gmin stepping"
    "Warning: Dynamic gmin stepping failed"
    "Warning: source stepping failed"
    "Note: Transient op started"
    "Note: Transient op finished successfully"
} \n]

test clamp_compare-2.1 {a clean run gives every figure of its bench} -body {
    list [clamp_compare_test::states [clamp_compare::run_figures clamp_dc [clamp_compare_test::output clamp_dc]]] \
        [clamp_compare_test::states [clamp_compare::run_figures clamp_pulse [clamp_compare_test::output clamp_pulse]]]
} -result {{leak_ua 7.07382E-05 ramp_ma 0.00566933} {clamp_v 3.65365 plateau_v 3.6124 gate_v 3.61239 on_time_us 0.356994 trip_v 1.82269}}

test clamp_compare-2.2 {a figure that a failed measure left empty is not measured, with the run's error lines} -body {
    set text [clamp_compare_test::output clamp_pulse trip_v {}]
    append text "\nError: no such vector as v(xstep.rc).\nError: &trip: no such variable.\n meas tran trip find v(xstep.rc) at=3.665830e-07 failed!"
    set trip [dict get [clamp_compare::run_figures clamp_pulse $text] trip_v]
    list [dict get $trip state] [dict get $trip note]
} -result {{not measured} {ngspice printed no trip_v, and the run printed: Error: no such vector as v(xstep.rc).; Error: &trip: no such variable.; meas tran trip find v(xstep.rc) at=3.665830e-07 failed!}}

test clamp_compare-2.3 {a figure that is printed garbled is not measured, with the parse failure} -body {
    set figure [dict get [clamp_compare::run_figures clamp_dc [clamp_compare_test::output clamp_dc ramp_ma nan]] ramp_ma]
    list [dict get $figure state] [dict get $figure note]
} -result {{not measured} {ramp_ma: unreadable value 'nan'}}

test clamp_compare-2.4 {without a converged operating point the leakage is not measured and the ramp carries the warnings} -body {
    set figures [clamp_compare::run_figures clamp_dc "[clamp_compare_test::output clamp_dc leak_ua -0]\n$clamp_compare_test::unconverged"]
    list [clamp_compare_test::states $figures] [dict get $figures leak_ua note] [dict get $figures ramp_ma note]
} -result {{leak_ua {not measured} ramp_ma 0.00566933} {the operating point did not converge (Warning: singular matrix: check node xdut.xrcres.sub!; Warning: Dynamic gmin stepping failed; Warning: source stepping failed), and the -0 that ngspice printed after its fallback is not taken} {measured in a run whose operating point did not converge (Warning: singular matrix: check node xdut.xrcres.sub!; Warning: Dynamic gmin stepping failed; Warning: source stepping failed)}}

# made-up results at tt: every figure measured but the kit's trip_v
proc clamp_compare_test::results {} {
    set results [dict create]
    foreach pad $clamp_compare::pads {
        foreach bench {clamp_dc clamp_pulse} {
            dict for {name figure} [clamp_compare::run_figures $bench [output $bench]] {
                dict set results tt $pad $name $figure
            }
        }
    }
    dict set results tt sg13g2_IOPadIOVdd trip_v [kit_compare::unmeasured "ngspice printed no trip_v"]
    return $results
}

test clamp_compare-3.1 {the table has a row per figure with a column per pad, and a missing figure is not measured with a note} -body {
    set records [clamp_compare::table [clamp_compare_test::results] tt {"kit bench" "made-up change"}]
    list [llength $records] [lindex $records 0] [lindex $records 1] [lindex $records 7] [lrange $records end-1 end]
} -result {10 {corner figure unit lode_pad_vddio sg13g2_IOPadIOVdd} {tt leak_ua uA 7.074e-5 7.074e-5} {tt trip_v V 1.823 {not measured [1]}} {{note {kit bench} {made-up change}} {note 1 {ngspice printed no trip_v}}}}

test clamp_compare-3.2 {the report is those records as CSV, with a cell for every pad} -body {
    set text [clamp_compare::report [clamp_compare::table [clamp_compare_test::results] tt {}]]
    set lines [split [string trimright $text \n] \n]
    list [lindex $lines 0] [lindex $lines 5] [lindex $lines 7] [lindex $lines 8] [lsort -unique [lmap line [lrange $lines 0 7] {llength [csv::split $line]}]]
} -result {corner,figure,unit,lode_pad_vddio,sg13g2_IOPadIOVdd tt,gate_v,V,3.612,3.612 {tt,trip_v,V,1.823,not measured [1]} {note,1,ngspice printed no trip_v} 5}

test clamp_compare-3.3 {a figure of ours that is not measured is named, and only ours} -body {
    set results [clamp_compare_test::results]
    dict set results tt lode_pad_vddio ramp_ma [kit_compare::unmeasured "ngspice printed no ramp_ma"]
    clamp_compare::lacking $results tt
} -result tt/ramp_ma

# command line runs of char/clamp_compare.tcl from the project root
proc clamp_compare_test::run {args} {
    variable root
    variable script
    return [test_exec $root [info nameofexecutable] $script {*}$args]
}

# made-up netlists of our pad and of the kit with its pad, each with the
# nets that the benches probe
proc clamp_compare_test::ours {{name ours.spice} {ports {iovdd iovss vdd vss}} {timer rc}} {
    variable scratch
    makeFile [join [list ".subckt lode_pad_vddio $ports" "Xclamp iovdd ngate iovss iovss sg13_hv_nmos w=57u l=0.6u" \
        "Xtimer iovdd $timer iovss rhigh w=0.5u l=12.5u" ".ends"] \n] $name $scratch
}

proc clamp_compare_test::kit {{name kit.spi}} {
    variable scratch
    makeFile [join {
        ".subckt holder anode cathode"
        "Xd anode cathode dantenna l=0.64um w=0.48um"
        ".ends holder"
        ".subckt sg13g2_IOPadIOVdd vss vdd iovss iovdd"
        "Xclamp iovss ngate holder"
        "Xtimer iovdd res_cap holder"
        "Xres iovdd res_cap sub! rppd l=20.0um w=1.0um"
        ".ends sg13g2_IOPadIOVdd"
    } \n] $name $scratch
}

test clamp_compare-4.1 {bad arguments exit 2 before anything runs} -body {
    set out [file join $clamp_compare_test::scratch bad]
    set results {}
    foreach arguments {{--bogus 1} {--jobs} {--jobs 0} {--corners nokit} {--corners {}}} {
        lappend results [lindex [clamp_compare_test::run {*}$arguments --out $out] 0]
    }
    lassign [clamp_compare_test::run --corners nokit --out $out] status output
    list $results [lindex [split $output \n] 0] [file exists $out]
} -result {{2 2 2 2 2} {clamp_compare: no corner nokit in spec/limits.tcl} 0}

test clamp_compare-4.2 {an unknown option fails with the usage} -body {
    clamp_compare_test::run --netlists x
} -match glob -result {2 {clamp_compare: unknown option --netlists
clamp_compare: usage: *}}

test clamp_compare-4.3 {a missing netlist fails, named, before anything runs} -body {
    set out [file join $clamp_compare_test::scratch missing]
    lassign [clamp_compare_test::run --netlist [file join $clamp_compare_test::scratch missing.spice] --out $out] status output
    list $status $output [file exists $out]
} -match glob -result {1 {clamp_compare: no netlist */missing.spice; run signoff extract first*} 0}

test clamp_compare-4.4 {a garbled netlist, one with other ports and one without the timer net each fail, named} -body {
    set out [file join $clamp_compare_test::scratch garbled]
    set garbled [makeFile "\x01\x02 lode_pad_vddio iovdd\n+ .ends" garbled.spice $clamp_compare_test::scratch]
    set results {}
    foreach netlist [list $garbled [clamp_compare_test::ours swapped.spice {iovss iovdd vdd vss}] \
            [clamp_compare_test::ours untimed.spice {iovdd iovss vdd vss} timer]] {
        lappend results {*}[clamp_compare_test::run --netlist $netlist --kit [clamp_compare_test::kit] --out $out]
    }
    lappend results [file exists $out]
} -match glob -result {1 {clamp_compare: */garbled.spice has no subcircuit lode_pad_vddio} 1 {clamp_compare: */swapped.spice: lode_pad_vddio has the ports iovss iovdd vdd vss, and the benches connect iovdd iovss vdd vss in that order} 1 {clamp_compare: */untimed.spice: lode_pad_vddio has no net rc, which the benches probe} 0}

test clamp_compare-4.5 {a missing kit netlist, and one without the kit's timer net, fail} -body {
    set out [file join $clamp_compare_test::scratch nokit]
    set renamed [makeFile [string map {res_cap timer} [kit_compare::contents [clamp_compare_test::kit]]] renamed.spi $clamp_compare_test::scratch]
    set results {}
    foreach kit [list [file join $clamp_compare_test::scratch missing.spi] $renamed] {
        lappend results {*}[clamp_compare_test::run --netlist [clamp_compare_test::ours] --kit $kit --out $out]
    }
    lappend results [file exists $out]
} -match glob -result {1 {clamp_compare: no kit netlist */missing.spi} 1 {clamp_compare: */renamed.spi: sg13g2_IOPadIOVdd has no net res_cap, which the benches probe} 0}

# an ngspice on the PATH that prints PAD.BENCH from the folder CANNED for a
# deck titled PAD BENCH.sp, and exits with PAD.BENCH.rc if that is given
proc clamp_compare_test::fake {} {
    variable scratch
    file mkdir [file join $scratch bin]
    set path [makeFile [join [list "#![info nameofexecutable]" {
        set channel [open [lindex $argv end]]
        set title [gets $channel]
        close $channel
        set base [file join $env(CANNED) [lindex $title 0].[file rootname [lindex $title 1]]]
        set channel [open $base]
        puts [read $channel]
        close $channel
        if {[file exists $base.rc]} {
            exit [string trim [read [open $base.rc]]]
        }
    }] \n] ngspice [file join $scratch bin]]
    file attributes $path -permissions 0755
    return [file dirname $path]
}

# a run at tt on the made-up netlists with canned outputs; changes are
# lists of name value pairs for each pad and bench, rc the exit statuses
proc clamp_compare_test::canned {name {changes {}} {rc {}}} {
    variable root
    variable scratch
    set canned [file join $scratch $name canned]
    file mkdir $canned
    foreach pad $clamp_compare::pads {
        foreach bench {clamp_dc clamp_pulse} {
            set values [expr {[dict exists $changes $pad/$bench] ? [dict get $changes $pad/$bench] : {}}]
            makeFile [output $bench {*}$values] $pad.$bench $canned
            if {[dict exists $rc $pad/$bench]} {
                makeFile [dict get $rc $pad/$bench] $pad.$bench.rc $canned
            }
        }
    }
    set report [file join $scratch $name report.csv]
    lassign [test_exec $root env PATH=[fake]:$::env(PATH) CANNED=$canned [info nameofexecutable] char/clamp_compare.tcl \
        --corners tt --jobs 2 --netlist [ours] --kit [kit] --out [file join $scratch $name out] --report $report] status output
    set rows [dict create]
    if {[file exists $report]} {
        foreach line [lrange [split [string trim [kit_compare::contents $report]] \n] 1 end] {
            set fields [csv::split $line]
            if {[lindex $fields 0] eq "tt"} {
                dict set rows [lindex $fields 1] [lrange $fields 3 4]
            } else {
                dict lappend rows [lrange $fields 0 1] [lindex $fields 2]
            }
        }
    }
    return [list $status $output $rows]
}

test clamp_compare-4.6 {the substrate tie adds its two lines, and a netlist with no device on sub! fails} -body {
    list [clamp_compare::tie_substrate "Xres a b sub! rppd w=1u l=2u"] \
        [clamp_compare_test::fails {clamp_compare::tie_substrate "Xres a b sub rppd w=1u l=2u\n* sub! in a comment"}]
} -result [list "Xres a b sub! rppd w=1u l=2u\n.global sub!\nvkit_substrate sub! 0 0\n" \
    {1 {the kit's netlist has no device on sub!, so the tie of its substrate node does not apply to it}}]

test clamp_compare-5.1 {a run with every figure of ours exits 0, and the report says what the kit's netlist and benches lost} -body {
    lassign [clamp_compare_test::canned whole] status output rows
    list $status [regexp {clamp_compare: every figure of lode_pad_vddio was measured$} $output] \
        [dict get $rows on_time_us] [dict get $rows {note {kit netlist}}] [lrange [dict get $rows {note {kit bench}}] 1 end]
} -match glob -result {0 1 {0.357 0.357} {{sg13g2_IOPadIOVdd runs on a copy of */kit.spi without its dantenna instances, *} {dropped line 2 in holder: Xd anode cathode dantenna l=0.64um w=0.48um} {the copy ends with .global sub! and vkit_substrate sub! 0 0, *} {in sg13g2_IOPadIOVdd this leaves out Xclamp.Xd in holder, iovss to ngate} {in sg13g2_IOPadIOVdd this leaves out Xtimer.Xd in holder, iovdd to res_cap}} {{clamp_dc.sp line 11: xdut iovdd iovss vdd vss lode_pad_vddio became xdut vss vdd iovss iovdd sg13g2_IOPadIOVdd} {clamp_pulse.sp line 7: xzap zap 0 0 0 lode_pad_vddio became xzap 0 0 0 zap sg13g2_IOPadIOVdd} {clamp_pulse.sp line 11: xstep step 0 0 0 lode_pad_vddio became xstep 0 0 0 step sg13g2_IOPadIOVdd} {clamp_pulse.sp line 31: meas tran trip find v(xstep.rc) at=off became meas tran trip find v(xstep.res_cap) at=off}}}

test clamp_compare-5.2 {the kit's run folder holds its netlist less the dantenna line and its rewritten bench} -body {
    clamp_compare_test::canned folder
    set folder [file join $clamp_compare_test::scratch folder out tt sg13g2_IOPadIOVdd]
    set kit [kit_compare::contents [clamp_compare_test::kit]]
    list [expr {[kit_compare::contents [file join $folder kit.spi]] eq "[join [lreplace [split $kit \n] 1 1] \n]\n.global sub!\nvkit_substrate sub! 0 0\n"}] \
        [regexp {\nmeas tran trip find v\(xstep.res_cap\) at=off\n} [kit_compare::contents [file join $folder clamp_pulse.sp]]] \
        [lindex [split [kit_compare::contents [file join $folder clamp_pulse deck.sp]] \n] 0]
} -result {1 1 {sg13g2_IOPadIOVdd clamp_pulse.sp at tt}}

test clamp_compare-5.3 {a failed kit run is reported in its cells, and the run exits 0} -body {
    lassign [clamp_compare_test::canned kit_failed {sg13g2_IOPadIOVdd/clamp_pulse {trip_v -}} {sg13g2_IOPadIOVdd/clamp_pulse 1}] status output rows
    set number [lindex [regexp -inline {\[(\d+)\]} [lindex [dict get $rows trip_v] 1]] 1]
    list $status [dict get $rows trip_v] [dict get $rows [list note $number]]
} -result {0 {1.823 {not measured [2]}} {{ngspice exited 1 (see tt/sg13g2_IOPadIOVdd/clamp_pulse/run.log in the run folder); ngspice printed no trip_v}}}

test clamp_compare-5.4 {a failed run of ours, or a figure of ours missing, exits 1, named} -body {
    lassign [clamp_compare_test::canned ours_failed {} {lode_pad_vddio/clamp_dc 1}] failed_status failed_output
    lassign [clamp_compare_test::canned ours_missing {lode_pad_vddio/clamp_pulse {gate_v -}}] missing_status missing_output rows
    list $failed_status [lindex [split $failed_output \n] end] $missing_status [lindex [split $missing_output \n] end] \
        [dict get $rows gate_v]
} -result {1 {clamp_compare: FAIL, a run of lode_pad_vddio failed, tt/lode_pad_vddio/clamp_dc: ngspice exited 1} 1 {clamp_compare: FAIL, lode_pad_vddio has no value for tt/gate_v} {{not measured [1]} 3.612}}

cleanupTests
