package require tcltest
namespace import ::tcltest::*

namespace eval kit_compare_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable script [file join $root char kit_compare.tcl]
    close [file tempfile probe]
    file delete $probe
    variable scratch [::tcltest::makeDirectory lode_kit_compare_[pid] [file dirname $probe]]
}

source $kit_compare_test::script
source [file join $kit_compare_test::root tests exec.tcl]
package require csv

proc kit_compare_test::write {name text} {
    variable scratch
    set path [file join $scratch $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc kit_compare_test::fails {script} {
    list [catch {uplevel 1 $script} message] $message
}

# made-up netlist: two diodes, one continued over two lines, in a pad and
# a holder cell, among devices that merely resemble them
proc kit_compare_test::netlist {} {
    return [join {
        "* made-up pads"
        ".subckt holder anode cathode"
        "XDGATE anode cathode dantenna l=0.64um w=0.48um"
        ".ends holder"
        ""
        ".subckt padcell vss iovss iovdd pad"
        "Xdiode iovss"
        "+ pad DANTENNA l=1u w=2u"
        "Xpdiode pad iovdd dpantenna l=1u w=2u"
        "Xlike pad iovss dantenna2 l=1u w=2u"
        "Xnode dantenna gate iovss iovss sg13_hv_nmos l=0.6u w=4u"
        "Xgate iovss gate holder"
        ".ends padcell"
    } \n]
}

# ngspice output of one transient deck, with the named values replaced; a
# value of - leaves its line out
proc kit_compare_test::tran {args} {
    set values [dict create sim_points 10020 sim_end 5E-08 tpd_rise 2.363893e-09 tpd_fall 2.354189e-09 \
        edge_rise 7.97358e-10 edge_fall 7.90047e-10 pad_high 3.29998 pad_low 1.3e-07 iovdd_max 1.851619e-05 iovdd_min -9.123e-02 \
        iovss_max 8.9e-02 iovss_min -1.549702e-04]
    foreach {name value} $args {
        dict set values $name $value
    }
    set lines {"Circuit: lode_pad_bidir c2p to pad at tt" "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000"}
    dict for {name value} $values {
        if {$value eq "-"} continue
        if {$name in {sim_points sim_end}} {
            lappend lines "$name = $value"
        } else {
            lappend lines [format "%-20s=  %s targ=  1e-09 trig=  0" $name $value]
        }
    }
    return [join $lines \n]
}

proc kit_compare_test::dc {args} {
    set values [dict create iol_ma 38.78 ioh_ma 33.74 leak_low_ua 0.000135 leak_high_ua 0.0001 \
        pull_up_ua 63.49 pull_down_ua 63.94]
    foreach {name value} $args {
        dict set values $name $value
    }
    set lines {}
    dict for {name value} $values {
        if {$value ne "-"} {
            lappend lines "$name = $value"
        }
    }
    return [join $lines \n]
}

proc kit_compare_test::bench {} {
    variable root
    return [kit_compare::tran_bench [file join $root benches out_tran.sp]]
}

proc kit_compare_test::tran_figures {text} {
    return [kit_compare::tran_figures [kit_compare::measures $text [kit_compare::tran_wanted]] [bench]]
}

proc kit_compare_test::ours {} {
    return {pad c2p c2p_en pu_en pd_en p2c iovdd iovss vdd vss}
}

proc kit_compare_test::kit {} {
    return {vss vdd iovss iovdd c2p pad}
}

proc kit_compare_test::inout {} {
    return {vss vdd iovss iovdd p2c c2p c2p_en pad}
}

proc kit_compare_test::dc_figures {text ports} {
    return [kit_compare::dc_figures [kit_compare::measures $text [kit_compare::dc_wanted $ports]] pad $ports]
}

test kit_compare-1.1 {dropping the dantenna instances leaves every other line as it was} -body {
    lassign [kit_compare::drop_dantenna [kit_compare_test::netlist]] copy
    set expected [lreplace [lreplace [split [kit_compare_test::netlist] \n] 6 7] 2 2]
    expr {$copy eq [join $expected \n]}
} -result 1

test kit_compare-1.2 {each dropped instance is listed with its line, cell and whole text} -body {
    lassign [kit_compare::drop_dantenna [kit_compare_test::netlist]] copy dropped
    lmap item $dropped {list [dict get $item line] [dict get $item cell] [dict get $item text]}
} -result {{3 holder {XDGATE anode cathode dantenna l=0.64um w=0.48um}} {7 padcell {Xdiode iovss pad DANTENNA l=1u w=2u}}}

test kit_compare-1.3 {dpantenna, dantenna2 and a node named dantenna are kept} -body {
    lassign [kit_compare::drop_dantenna [kit_compare_test::netlist]] copy
    list [regexp {\nXpdiode } $copy] [regexp {\nXlike } $copy] [regexp {\nXnode } $copy]
} -result {1 1 1}

test kit_compare-1.4 {a netlist without a dantenna instance fails} -body {
    kit_compare_test::fails {kit_compare::drop_dantenna ".subckt padcell pad iovss\nXpdiode pad iovss dpantenna l=1u w=1u\n.ends"}
} -result {1 {the kit's netlist holds no dantenna instance, so the workaround for its diodes does not apply to it}}

test kit_compare-1.5 {the diodes of a pad are named by path, with their nets at the pad's ports} -body {
    kit_compare::diodes [kit_compare::cells [kit_compare_test::netlist]] padcell
} -result {{Xdiode padcell iovss pad} {Xgate.XDGATE holder iovss gate}}

test kit_compare-2.1 {a whole transient output gives every figure} -body {
    set figures [kit_compare_test::tran_figures [kit_compare_test::tran]]
    dict map {name figure} $figures {dict get $figure state}
} -result {tpd_rise_ns measured tpd_fall_ns measured mismatch_ns measured edge_ns measured swing_v measured ipeak_ma measured}

test kit_compare-2.2 {a failed measure is not measured, with ngspice's error} -body {
    set text [kit_compare_test::tran edge_fall -]
    append text "\nError: measure  edge_fall  trig(TRIG) : out of interval"
    append text "\n meas tran edge_fall trig v(pad) val=2.97 fall=1 targ v(pad) val=0.33 fall=1 failed!"
    set figures [kit_compare_test::tran_figures $text]
    list [dict get $figures edge_ns] [dict get $figures tpd_fall_ns state]
} -result {{state {not measured} note {Error: measure edge_fall trig(TRIG) : out of interval}} measured}

test kit_compare-2.3 {a time step too small keeps the edges measured before it and loses the rest} -body {
    set text [kit_compare_test::tran sim_points 2365 sim_end 1.17575E-08 tpd_fall - edge_fall -]
    append text "\n Reference value :  1.11575e-08\rdoAnalyses: TRAN:  Timestep too small; time = 1.17575e-08,"
    append text " timestep = 6.25e-24: trouble with node \"d.xdut.xnclamp.xdgate.d1#internal\""
    append text "\nError: measure  tpd_fall  trig(TRIG) : out of interval"
    set figures [kit_compare_test::tran_figures $text]
    set ending {run ended at 11.76 ns of 50 ns: doAnalyses: TRAN: Timestep too small; time = 1.17575e-08, timestep = 6.25e-24: trouble with node "d.xdut.xnclamp.xdgate.d1#internal"}
    list [expr {[dict get $figures tpd_rise_ns note] eq "measured before the $ending"}] \
        [expr {[dict get $figures tpd_fall_ns note] eq "$ending; Error: measure tpd_fall trig(TRIG) : out of interval"}] \
        [dict get $figures tpd_fall_ns state] [dict get $figures mismatch_ns state] \
        [dict get $figures edge_ns state] [dict get $figures ipeak_ma state]
} -result {1 1 {not measured} {not measured} {not measured} {not measured}}

test kit_compare-2.4 {a run stopped at its budget of time points says so} -body {
    set text "[kit_compare_test::tran sim_points 15000 sim_end 5.61E-09 tpd_fall - edge_fall -]\n1 : condition met: stop  after 15000"
    dict get [kit_compare_test::tran_figures $text] ipeak_ma note
} -result {the peak needs the whole run, and the run ended at 5.61 ns of 50 ns, at its budget of 15000 time points}

test kit_compare-2.5 {a run that ends at the stop time is whole, and one 1 ps short is not} -body {
    list [dict get [kit_compare_test::tran_figures [kit_compare_test::tran sim_end 5e-08]] ipeak_ma state] \
        [dict get [kit_compare_test::tran_figures [kit_compare_test::tran sim_end 4.9999e-08]] ipeak_ma state]
} -result {measured {not measured}}

test kit_compare-2.6 {no transient data loses every transient figure} -body {
    set text "[kit_compare_test::tran sim_points - sim_end -]\ndoAnalyses: TRAN:  Timestep too small; time = 0, timestep = 1e-23"
    dict get [kit_compare_test::tran_figures $text] ipeak_ma note
} -result {the peak needs the whole run, and the run gave no transient data: doAnalyses: TRAN: Timestep too small; time = 0, timestep = 1e-23}

test kit_compare-2.7 {a delay just inside 0 to the half period counts, one at either end does not} -body {
    lmap delay {1e-15 1.9999e-08 0 2e-08} {
        dict get [kit_compare_test::tran_figures [kit_compare_test::tran tpd_rise $delay]] tpd_rise_ns state
    }
} -result {measured measured {not measured} {not measured}}

test kit_compare-2.8 {an edge just above zero counts, one of zero does not} -body {
    lmap edge {1e-15 0} {
        dict get [kit_compare_test::tran_figures [kit_compare_test::tran edge_fall $edge]] edge_ns state
    }
} -result {measured {not measured}}

test kit_compare-2.9 {a garbled or repeated value is not measured, named} -body {
    set garbled [kit_compare_test::tran_figures [kit_compare_test::tran edge_rise 7.9e-1x0]]
    set twice [kit_compare_test::tran_figures "[kit_compare_test::tran]\ntpd_rise = 2e-09"]
    list [dict get $garbled edge_ns note] [dict get $twice tpd_rise_ns note]
} -result {{edge_rise: unreadable value '7.9e-1x0'} {tpd_rise: measured twice}}

test kit_compare-2.10 {an empty output measures nothing} -body {
    set figures [kit_compare_test::tran_figures ""]
    lsort -unique [dict values [dict map {name figure} $figures {dict get $figure state}]]
} -result {{not measured}}

test kit_compare-2.11 {a run that exits nonzero keeps its figures and names the exit} -body {
    set figures [kit_compare::failed [kit_compare_test::dc_figures [kit_compare_test::dc] [kit_compare_test::kit]] \
        "ngspice exited 1 (see run.log)"]
    list [dict get $figures iol_ma] [dict get $figures leak_ua state]
} -result {{state measured value 38.78 note {ngspice exited 1 (see run.log)}} {not applicable}}

test kit_compare-3.1 {unequal delays give their difference in either order} -body {
    list [format %.4f [dict get [kit_compare_test::tran_figures [kit_compare_test::tran tpd_rise 2.4e-09 tpd_fall 2.1e-09]] mismatch_ns value]] \
        [format %.4f [dict get [kit_compare_test::tran_figures [kit_compare_test::tran tpd_rise 2.1e-09 tpd_fall 2.4e-09]] mismatch_ns value]]
} -result {0.3000 0.3000}

test kit_compare-3.2 {the edge is the slower one in either order} -body {
    list [dict get [kit_compare_test::tran_figures [kit_compare_test::tran edge_rise 8e-10 edge_fall 9e-10]] edge_ns value] \
        [dict get [kit_compare_test::tran_figures [kit_compare_test::tran edge_rise 9e-10 edge_fall 8e-10]] edge_ns value]
} -result {0.9 0.9}

test kit_compare-3.3 {the peak current is the greatest magnitude on either supply} -body {
    set peaks {}
    foreach name {iovdd_max iovdd_min iovss_max iovss_min} {
        set values [dict create iovdd_max 1e-05 iovdd_min -1e-05 iovss_max 1e-05 iovss_min -1e-05]
        dict set values $name [expr {[string match *min $name] ? -0.05 : 0.05}]
        lappend peaks [dict get [kit_compare_test::tran_figures [kit_compare_test::tran {*}$values]] ipeak_ma value]
    }
    set peaks
} -result {50.0 50.0 50.0 50.0}

test kit_compare-3.4 {leakage is the greater of the two rails, in either order} -body {
    list [dict get [kit_compare_test::dc_figures [kit_compare_test::dc leak_low_ua 0.2 leak_high_ua 0.3] [kit_compare_test::ours]] leak_ua value] \
        [dict get [kit_compare_test::dc_figures [kit_compare_test::dc leak_low_ua 0.3 leak_high_ua 0.2] [kit_compare_test::ours]] leak_ua value]
} -result {0.3 0.3}

test kit_compare-3.5 {a pad without enable and pulls has them as not applicable, with the reason} -body {
    set figures [kit_compare_test::dc_figures [kit_compare_test::dc] [kit_compare_test::kit]]
    list [dict get $figures iol_ma value] [dict get $figures leak_ua] [dict get $figures pull_down_ua state]
} -result {38.78 {state {not applicable} note {pad has no c2p_en, pu_en or pd_en port (its ports are vss vdd iovss iovdd c2p pad)}} {not applicable}}

test kit_compare-3.6 {an operating point that fails loses its figure, with ngspice's error} -body {
    set text "[kit_compare_test::dc ioh_ma {}]\nError: &ioh_ma: no such variable."
    dict get [kit_compare_test::dc_figures $text [kit_compare_test::ours]] ioh_ma
} -result {state {not measured} note {Error: &ioh_ma: no such variable.}}

test kit_compare-3.7 {the swing is the high level less the low one, in either order of size} -body {
    set one [kit_compare_test::tran_figures [kit_compare_test::tran pad_high 3.2 pad_low 0.1]]
    set two [kit_compare_test::tran_figures [kit_compare_test::tran pad_high 0.1 pad_low 3.2]]
    list [format %.3f [dict get $one swing_v value]] [format %.3f [dict get $two swing_v value]]
} -result {3.100 -3.100}

test kit_compare-3.8 {a swing without a level, or from a run that ended early, is not measured} -body {
    set lost [kit_compare_test::tran_figures [kit_compare_test::tran pad_low -]]
    set short [kit_compare_test::tran_figures "[kit_compare_test::tran sim_end 1.17575E-08]\ndoAnalyses: TRAN:  Timestep too small; time = 1.17575e-08, timestep = 6.25e-24"]
    list [dict get $lost swing_v state] [dict get $short swing_v state]
} -result {{not measured} {not measured}}

test kit_compare-3.9 {the bench's rate search gives the rate, and none, zero or a garbled value is not measured} -body {
    lmap text {"max_rate_mhz = 177.4" "" "max_rate_mhz = 0" "max_rate_mhz = fast"} {
        set figure [dict get [kit_compare::rate_figures [kit_compare::measures $text [kit_compare::rate_wanted]]] max_rate_mhz]
        expr {[dict get $figure state] eq "measured" ? [dict get $figure value] : [dict get $figure state]}
    }
} -result {177.4 {not measured} {not measured} {not measured}}

test kit_compare-4.1 {the benches give the load, thresholds and drive points} -body {
    list [kit_compare_test::bench] [kit_compare::dc_bench [file join $kit_compare_test::root benches out_dc.sp]]
} -result {{cpad 3p lbond 0.5n cload 15p c2p_v 0.6 pad_v 1.65 half 20n source {vdata c2p 0 pulse(0 {vdd} 10n 0.1n 0.1n {half-0.1n} {2*half})} lead_ns 10 half_ns 20 step_ps 5 stop_ns 50 high_ns 29 low_ns 49} {vol_v 0.4 voh_drop_v 0.4}}

test kit_compare-4.2 {a bench without its delay measure, or with a garbled load, fails} -body {
    set bench [kit_compare::contents [file join $kit_compare_test::root benches out_tran.sp]]
    set measure [kit_compare_test::write no_measure.sp [regsub -line {^meas tran tpd_rise .*$} $bench {}]]
    set load [kit_compare_test::write garbled_load.sp [string map {cload=15p cload=15p+} $bench]]
    list [kit_compare_test::fails {kit_compare::tran_bench $measure}] [kit_compare_test::fails {kit_compare::tran_bench $load}]
} -match glob -result {{1 {*no_measure.sp: no tpd_rise measure from a c2p level to a pad level}} {1 {*garbled_load.sp: no .param cload with a value}}}

test kit_compare-4.4 {a bench whose data cycle cannot be read, or whose first run ends before the cycle does, fails} -body {
    set bench [kit_compare::contents [file join $kit_compare_test::root benches out_tran.sp]]
    set cases [list \
        no_half [regsub -line {^\.param half=.*$} $bench {}] \
        fixed_width [string map {{half-0.1n} 19.9n} $bench] \
        garbled_delay [string map {{ 10n 0.1n} { 10x 0.1n}} $bench] \
        short_run [string map {{tran 5p 50n} {tran 5p 49.9n}} $bench] \
        garbled_step [string map {{tran 5p 50n} {tran 5q 50n}} $bench] \
        late_low [string map {pad_low\ find\ v(pad)\ at=49n pad_low\ find\ v(pad)\ at=50.1n} $bench] \
        no_high [regsub -line {^meas tran pad_high .*$} $bench {}]]
    set results {}
    foreach {name text} $cases {
        set path [kit_compare_test::write $name.sp $text]
        lappend results [regsub {^.*/} [lindex [kit_compare_test::fails {kit_compare::tran_bench $path}] 1] {}]
    }
    set results
} -result {{no_half.sp: no .param half with a value} {fixed_width.sp: no vdata pulse on c2p with its delay and a half period of half} {garbled_delay.sp: no vdata pulse on c2p with its delay and a half period of half} {short_run.sp: no first tran with a step and a stop time at the end of one data cycle or later} {garbled_step.sp: no first tran with a step and a stop time at the end of one data cycle or later} {late_low.sp: no pad_low measure of the pad at a time within the run} {no_high.sp: no pad_high measure of the pad at a time within the run}}

test kit_compare-4.5 {a time takes the suffixes f to m, and a garbled one fails} -body {
    list [kit_compare::seconds 10n] [kit_compare::seconds 5p] [kit_compare::seconds 2e-9] \
        [kit_compare_test::fails {kit_compare::seconds 10x}] [kit_compare_test::fails {kit_compare::seconds 1.2.3n}]
} -result {1e-8 5e-12 2e-9 {1 {'10x' is not a time}} {1 {'1.2.3n' is not a time}}}

test kit_compare-4.3 {a dc bench without its vpad level fails} -body {
    set bench [kit_compare::contents [file join $kit_compare_test::root benches out_dc.sp]]
    set path [kit_compare_test::write no_vpad.sp [regsub -line {^vpad pad 0 .*$} $bench {vpad pad 0 low}]]
    kit_compare_test::fails {kit_compare::dc_bench $path}
} -match glob -result {1 {*no_vpad.sp: no vpad with the pad level for iol}}

test kit_compare-5.1 {the transient deck has its title first, gear, and a count bound before the run} -body {
    set deck [kit_compare::tran_deck [char::corner ss] lode_pad_bidir [kit_compare_test::ours] /netlist.spice [kit_compare_test::bench]]
    set lines [split $deck \n]
    list [lindex $lines 0] [regexp {\n\.option method=gear\n} $deck] \
        [regexp "\nset num_threads=1\nstop after [kit_compare::budget [kit_compare_test::bench]]\ntran 5p 50n\n" $deck] \
        [regexp {\n\.param half=20n\n.*\nvdata c2p 0 pulse\(0 \{vdd\} 10n 0.1n 0.1n \{half-0.1n\} \{2\*half\}\)\n} $deck] \
        [regexp {\nmeas tran pad_high find v\(pad\) at=29n\nmeas tran pad_low find v\(pad\) at=49n\n} $deck] [regexp {val=2.7 } $deck]
} -result {{lode_pad_bidir c2p to pad at ss, the first data cycle of benches/out_tran.sp} 1 1 1 1 1}

test kit_compare-5.2 {the budget is half as many time points again as 50 ns in 5 ps steps} -body {
    kit_compare::budget [kit_compare_test::bench]
} -result 15000

test kit_compare-5.3 {a kit pad gets no enable or pull sources and its own port order} -body {
    set deck [kit_compare::tran_deck [char::corner tt] sg13g2_IOPadOut16mA [kit_compare_test::kit] /kit.spi [kit_compare_test::bench]]
    list [regexp {\nv(en|pu|pd) } $deck] [regexp {\nxdut vss vdd iovss iovdd c2p pad sg13g2_IOPadOut16mA\n} $deck]
} -result {0 1}

test kit_compare-5.4 {the dc deck of a kit pad has the two drive points only} -body {
    set deck [kit_compare::dc_deck [char::corner tt] sg13g2_IOPadOut16mA [kit_compare_test::kit] /kit.spi \
        [kit_compare::dc_bench [file join $kit_compare_test::root benches out_dc.sp]]]
    list [regexp -all {\nop\n} $deck] [regexp {\nalter vpad dc = 2.9\n} $deck] [regexp {leak_|pull_} $deck]
} -result {2 1 0}

# command line runs of char/kit_compare.tcl from the project root
proc kit_compare_test::run {args} {
    variable root
    variable script
    return [test_exec $root [info nameofexecutable] $script {*}$args]
}

# a made-up kit netlist with every kit pad, each holding one diode, and the
# bidirectional pads with the kit's port order
proc kit_compare_test::kit_netlist {{name kit.spi} {master dantenna} {ports {}} {substrate 1}} {
    set lines [list ".subckt holder anode cathode" "Xd anode cathode $master l=1u w=1u"]
    if {$substrate} {
        lappend lines "Rb anode cathode sub! rppd w=1u l=1u"
    }
    lappend lines ".ends holder"
    foreach pad $kit_compare::kit_pads {
        if {[dict exists $ports $pad]} {
            set list [dict get $ports $pad]
        } elseif {[string match *InOut* $pad]} {
            set list [inout]
        } else {
            set list [kit]
        }
        lappend lines ".subckt $pad [join $list]" "Xh iovss pad holder" ".ends $pad"
    }
    return [write $name "[join $lines \n]\n"]
}

test kit_compare-6.1 {bad arguments exit 2 before anything runs} -body {
    set out [file join $kit_compare_test::scratch bad]
    set codes {}
    foreach arguments {{--bogus 1} {--jobs} {--jobs 0} {--jobs two} {--corners nokit} {--corners {}}} {
        lappend codes [lindex [kit_compare_test::run {*}$arguments --out $out] 0]
    }
    list $codes [file exists $out]
} -result {{2 2 2 2 2 2} 0}

test kit_compare-6.2 {one job and one corner are accepted} -body {
    set options [kit_compare::options {--jobs 1 --corners ss}]
    list [dict get $options --jobs] [dict get $options --corners]
} -result {1 ss}

test kit_compare-6.3 {a missing schematic fails, named, before anything runs} -body {
    set out [file join $kit_compare_test::scratch missing]
    lassign [kit_compare_test::run --cdl [file join $kit_compare_test::scratch missing.cdl] --out $out] status output
    list $status $output [file exists $out]
} -match glob -result {1 {kit_compare: no schematic */missing.cdl} 0}

test kit_compare-6.4 {a missing kit netlist, one without the pad, one without dantenna and one without sub! each fail} -body {
    set out [file join $kit_compare_test::scratch missing]
    set nopad [kit_compare_test::write nopad.spi ".subckt other pad\nXd pad 0 dantenna\n.ends\n"]
    set nodiode [kit_compare_test::kit_netlist nodiode.spi dpantenna]
    set nosubstrate [kit_compare_test::kit_netlist nosubstrate.spi dantenna {} 0]
    set results {}
    foreach kit [list [file join $kit_compare_test::scratch missing.spi] $nopad $nodiode $nosubstrate] {
        lappend results {*}[kit_compare_test::run --kit $kit --out $out]
    }
    lappend results [file exists $out]
} -match glob -result {1 {kit_compare: no kit netlist */missing.spi} 1 {kit_compare: */nopad.spi has no subcircuit sg13g2_IOPadOut16mA} 1 {kit_compare: the kit's netlist holds no dantenna instance, *} 1 {kit_compare: the kit's netlist has no device on sub!, *} 0}

# an ngspice on the PATH that prints PAD.tran or PAD.dc from the canned
# folder for a deck of PAD, and exits with PAD.tran.rc or PAD.dc.rc if given
proc kit_compare_test::fake {canned} {
    variable scratch
    set bin [file join $scratch bin]
    file mkdir $bin
    set path [write bin/ngspice [join [list "#![info nameofexecutable]" \
        "set channel \[open \[lindex \$argv end\]\]" "set deck \[read \$channel\]" "close \$channel" \
        "set kind \[expr {\[string match *max_rate_mhz* \$deck\] ? {rate} : \[regexp -line {^tran } \$deck\] ? {tran} : {dc}}\]" \
        "set base \[file join [list $canned] \[lindex \[split \$deck\] 0\].\$kind\]" \
        "set channel \[open \$base\]" "puts \[read \$channel\]" "close \$channel" \
        "exit \[expr {\[file exists \$base.rc\] ? \[string trim \[read \[open \$base.rc\]\]\] : 0}\]"] \n]]
    file attributes $path -permissions 0755
    return $bin
}

# the lines that benches/out_tran.sp prints of our pad, by default the delays
# of the canned transient output
proc kit_compare_test::bench_run {args} {
    set values [dict create tpd_rise_ns 2.363893 tpd_fall_ns 2.354189 mismatch_ns 0.009704 max_rate_mhz 177.4]
    foreach {name value} $args {
        dict set values $name $value
    }
    set lines {}
    dict for {name value} $values {
        if {$value ne "-"} {
            lappend lines "$name = $value"
        }
    }
    return [join $lines \n]
}

# a run at tt on the made-up kit netlist with canned outputs; ours, kit and
# own are lists of name value pairs that replace figures of the canned
# outputs, own those of the bench's own run
proc kit_compare_test::canned {name ours {rc {}} {kit {}} {own {}}} {
    variable root
    variable scratch
    set canned [file join $scratch $name canned]
    write $name/canned/lode_pad_bidir.tran [tran {*}$ours]
    write $name/canned/lode_pad_bidir.dc [dc]
    write $name/canned/lode_pad_bidir.rate [bench_run {*}$own]
    if {$rc ne ""} {
        write $name/canned/lode_pad_bidir.dc.rc $rc
    }
    foreach pad $kit_compare::kit_pads {
        set text [tran sim_points 2365 sim_end 1.17575E-08 tpd_fall - edge_fall -]
        append text "\ndoAnalyses: TRAN:  Timestep too small; time = 1.17575e-08, timestep = 6.25e-24"
        write $name/canned/$pad.tran $text
        write $name/canned/$pad.dc [dc pull_up_ua - pull_down_ua -]
    }
    set bin [fake $canned]
    set report [file join $scratch $name report.csv]
    lassign [test_exec $root env PATH=$bin:$::env(PATH) [info nameofexecutable] char/kit_compare.tcl --corners tt --jobs 2 \
        --kit [expr {$kit eq "" ? [kit_netlist] : $kit}] --out [file join $scratch $name out] --report $report] status output
    set rows {}
    if {[file exists $report]} {
        foreach line [lrange [split [string trim [contents $report]] \n] 1 end] {
            lassign [csv::split $line] corner figure pad value unit note
            dict set rows $pad/$figure [list $value $unit $note]
        }
    }
    return [list $status $output $rows]
}

proc kit_compare_test::contents {path} {
    return [kit_compare::contents $path]
}

test kit_compare-7.1 {a run with every figure of ours exits 0, and the kit's gaps are noted} -body {
    lassign [kit_compare_test::canned whole {}] status output rows
    list $status [regexp {kit_compare: every figure of lode_pad_bidir was measured, and its delays are those of the bench's own run$} $output] \
        [regexp {\nIn sg13g2_IOPadOut16mA, the diodes left out are \(anode to cathode\):\n  Xh.Xd in holder, iovss to pad\n} $output] \
        [dict size $rows] [dict get $rows lode_pad_bidir/tpd_rise_ns] \
        [lrange [dict get $rows sg13g2_IOPadOut16mA/tpd_fall_ns] 0 1] [lindex [dict get $rows sg13g2_IOPadOut30mA/leak_ua] 0] \
        [lindex [dict get $rows lode_pad_bidir/leak_ua] 2] [dict get $rows sg13g2_IOPadInOut30mA/leak_ua] \
        [lindex [dict get $rows sg13g2_IOPadInOut16mA/pull_down_ua] 0]
} -result {0 1 1 60 {2.364 ns {}} {{not measured} ns} {not applicable} {greater of the pad at 0 and at vddio} {0.000135 uA {greater of the pad at 0 and at vddio, without the reverse current of the dantenna diodes that the copy of the kit's netlist leaves out}} {not applicable}}

test kit_compare-7.2 {a figure of ours that is missing exits 1, named} -body {
    lassign [kit_compare_test::canned missing {tpd_fall -}] status output rows
    list $status [regexp -line {^kit_compare: FAIL, lode_pad_bidir has no value for tt/tpd_fall_ns, tt/mismatch_ns$} $output] \
        [dict get $rows lode_pad_bidir/tpd_fall_ns]
} -result {1 1 {{not measured} ns {ngspice printed no tpd_fall}}}

test kit_compare-7.3 {a run of ours that exits nonzero exits 1, though its figures were printed} -body {
    lassign [kit_compare_test::canned broken {} 1] status output rows
    list $status [regexp {kit_compare: FAIL, a run of lode_pad_bidir failed, tt/lode_pad_bidir/dc: ngspice exited 1$} $output] \
        [lindex [dict get $rows lode_pad_bidir/iol_ma] 0]
} -result {1 1 38.78}

test kit_compare-7.4 {the copy in a run folder is the kit's netlist less its dantenna lines with sub! tied to ground, and the kit's file is kept} -body {
    lassign [kit_compare_test::canned copy {}] status
    set kit [kit_compare_test::contents [file join $kit_compare_test::scratch kit.spi]]
    set copy [kit_compare_test::contents [file join $kit_compare_test::scratch copy out tt sg13g2_IOPadOut16mA kit.spi]]
    set expected "[join [lreplace [split $kit \n] 1 1] \n]\n.global sub!\nvkit_substrate sub! 0 0\n"
    list $status [expr {$copy eq $expected}] [regexp {\nXd anode cathode dantenna } $kit]
} -result {0 1 1}

# the kit's figures of the committed comparison, which signoff's rebuilt check
# holds equal to a fresh run, against the kit's Liberty and a hand calculation
source [file join $kit_compare_test::root tests figures.tcl]

proc kit_compare_test::committed {corner figure pad} {
    variable root
    set channel [open [file join $root reports kit_compare.csv] r]
    set rows [lrange [split [string trim [read $channel]] \n] 1 end]
    close $channel
    foreach line $rows {
        lassign [csv::split $line] row_corner row_figure row_pad value
        if {$row_corner eq $corner && $row_figure eq $figure && $row_pad eq $pad} {
            return $value
        }
    }
    error "reports/kit_compare.csv has no $figure of $pad at $corner"
}

# a table of the kit's typical Liberty for c2p to pad of a cell
proc kit_compare_test::kit_table {cell name} {
    set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_io lib sg13g2_io_typ_1p2V_3p3V_25C.lib]
    set cells [liberty::find [lindex [liberty::read $path] 0 3] group cell]
    set pins [liberty::find [lindex [lsearch -inline -index 2 $cells $cell] 3] group pin]
    return [char::timing_table [lsearch -inline -index 2 $pins pad] $cell $name]
}

test kit_compare-7.5 {the kit's pads have no rate, with the reason} -body {
    lassign [kit_compare_test::canned rate_kit {}] status output rows
    lrange [dict get $rows sg13g2_IOPadOut16mA/max_rate_mhz] 0 1
} -result {{not applicable} MHz}

test kit_compare-8.1 {the kit's delays at tt are its Liberty's at 0.1 ns and 15 pF within 10 %, and swapped edges are not} -body {
    set pad sg13g2_IOPadOut16mA
    set rise [kit_compare_test::committed tt tpd_rise_ns $pad]
    set fall [kit_compare_test::committed tt tpd_fall_ns $pad]
    set table_rise [char::interpolate {*}[kit_compare_test::kit_table $pad cell_rise] 0.1 15]
    set table_fall [char::interpolate {*}[kit_compare_test::kit_table $pad cell_fall] 0.1 15]
    list [figure_within $rise $table_rise 0.1] [figure_within $fall $table_fall 0.1] \
        [expr {[figure_within $rise $table_fall 0.1] && [figure_within $fall $table_rise 0.1]}]
} -result {1 1 0}

test kit_compare-8.2 {the kit's rising edge at tt is its Liberty's rise_transition, taken on to 18 pF, within 10 %} -body {
    set pad sg13g2_IOPadOut16mA
    lassign [kit_compare_test::kit_table $pad rise_transition] slews loads values
    set at12 [char::interpolate $slews $loads $values 0.1 12]
    set at15 [char::interpolate $slews $loads $values 0.1 15]
    set at18 [expr {$at15 + ($at15 - $at12)}]
    figure_within [kit_compare_test::committed tt edge_ns $pad] $at18 0.1
} -result 1

# the mean current that moves 18 pF over 80 % of VDDIO in edge_ns; a peak is
# at least that, and a peak of twice that or more is not one edge's charge
test kit_compare-8.3 {every pad's peak supply current at tt lies between one and two times its edge's mean charging current} -body {
    lmap pad [list lode_pad_bidir {*}$kit_compare::kit_pads] {
        set mean [expr {18.0 * 0.8 * 3.3 / [kit_compare_test::committed tt edge_ns $pad]}]
        set ratio [expr {[kit_compare_test::committed tt ipeak_ma $pad] / $mean}]
        expr {$ratio >= 1.0 && $ratio < 2.0}
    }
} -result {1 1 1 1 1}

# figures of "Design review of the first plan", findings at the first landing,
# L3: 6.7 mA for the 16 mA pad at tt, 4.1 mA for it at ss and 7.6 mA for the
# 30 mA pad at ss, all at 0.4 V
test kit_compare-8.4 {the kit's sink current at 0.4 V is the design review's within 5 %} -body {
    list [figure_within [kit_compare_test::committed tt iol_ma sg13g2_IOPadOut16mA] 6.7 0.05] \
        [figure_within [kit_compare_test::committed ss iol_ma sg13g2_IOPadOut16mA] 4.1 0.05] \
        [figure_within [kit_compare_test::committed ss iol_ma sg13g2_IOPadOut30mA] 7.6 0.05]
} -result {1 1 1}

test kit_compare-8.5 {a figure the comparison lacks fails, named} -body {
    kit_compare_test::fails {kit_compare_test::committed tt tpd_rise_ns nokit_pad}
} -result {1 {reports/kit_compare.csv has no tpd_rise_ns of nokit_pad at tt}}

# a bidirectional pad holds the clamps of the output pad of its drive, and at
# the drive points its clamp gates sit at the rails as that pad's do
test kit_compare-8.6 {each bidirectional pad drives the output pad's iol and ioh within 1 %, at tt and ss} -body {
    set results {}
    foreach corner {tt ss} {
        foreach drive {16mA 30mA} {
            foreach figure {iol_ma ioh_ma} {
                lappend results [figure_within [kit_compare_test::committed $corner $figure sg13g2_IOPadInOut$drive] \
                    [kit_compare_test::committed $corner $figure sg13g2_IOPadOut$drive] 0.01]
            }
        }
    }
    set results
} -result {1 1 1 1 1 1 1 1}

test kit_compare-9.1 {a bidirectional pad's decks take the port order of the kit's netlist and drive c2p_en high} -body {
    set order {pad c2p_en c2p p2c iovdd iovss vdd vss}
    set kit [kit_compare_test::kit_netlist shuffled.spi dantenna [list sg13g2_IOPadInOut16mA $order]]
    lassign [kit_compare_test::canned shuffled {} {} $kit] status
    set folder [file join $kit_compare_test::scratch shuffled out tt]
    set results [list $status]
    foreach pad {sg13g2_IOPadInOut16mA sg13g2_IOPadInOut30mA} ports [list $order [kit_compare_test::inout]] {
        foreach deck {tran dc} {
            set text [kit_compare_test::contents [file join $folder $pad $deck deck.sp]]
            lappend results [regexp "\nxdut [join $ports] $pad\n" $text] [regexp {\nven c2p_en 0 1.2\n} $text] \
                [regexp {\nv(pu|pd) } $text]
        }
    }
    set results
} -result {0 1 1 0 1 1 0 1 1 0 1 1 0}

test kit_compare-9.2 {the dc deck of a pad with c2p_en turns the enable off for the leakage at 0 and at vddio, and has no pull point} -body {
    set deck [kit_compare::dc_deck [char::corner tt] sg13g2_IOPadInOut16mA [kit_compare_test::inout] /kit.spi \
        [kit_compare::dc_bench [file join $kit_compare_test::root benches out_dc.sp]]]
    list [regexp -all {\nop\n} $deck] [regexp {\nalter ven dc = 0\nalter vpad dc = 0\ndestroy all\nop\nlet leak_low_ua } $deck] \
        [regexp {\nalter vpad dc = 3.3\ndestroy all\nop\nlet leak_high_ua } $deck] [regexp {pull_|vpu|vpd} $deck]
} -result {4 1 1 0}

test kit_compare-9.3 {a pad with an enable and no pulls has its leakage, and its pulls as not applicable, with the reason} -body {
    set figures [kit_compare_test::dc_figures [kit_compare_test::dc pull_up_ua - pull_down_ua -] [kit_compare_test::inout]]
    list [dict get $figures leak_ua] [dict get $figures pull_up_ua] [dict get $figures pull_down_ua state]
} -result {{state measured value 0.000135 note {greater of the pad at 0 and at vddio}} {state {not applicable} note {pad has no pu_en or pd_en port (its ports are vss vdd iovss iovdd p2c c2p c2p_en pad)}} {not applicable}}

test kit_compare-9.4 {a bidirectional pad's leakage is the greater of the two rails, in either order} -body {
    lmap {low high} {0.2 0.3 0.3 0.2} {
        dict get [kit_compare_test::dc_figures [kit_compare_test::dc leak_low_ua $low leak_high_ua $high] [kit_compare_test::inout]] leak_ua value
    }
} -result {0.3 0.3}

test kit_compare-9.5 {a bidirectional pad's leakage with a point missing or garbled is not measured, named} -body {
    set missing [kit_compare_test::dc_figures [kit_compare_test::dc leak_high_ua -] [kit_compare_test::inout]]
    set garbled [kit_compare_test::dc_figures [kit_compare_test::dc leak_low_ua 1.2x] [kit_compare_test::inout]]
    list [dict get $missing leak_ua] [dict get $garbled leak_ua]
} -result {{state {not measured} note {ngspice printed no leak_high_ua}} {state {not measured} note {leak_low_ua: unreadable value '1.2x'}}}

test kit_compare-9.6 {a kit netlist without a bidirectional pad, or with one that lacks c2p, fails, named, before anything runs} -body {
    set out [file join $kit_compare_test::scratch lacking]
    set absent [kit_compare_test::write absent.spi [regsub {\.subckt sg13g2_IOPadInOut16mA .*?\.ends sg13g2_IOPadInOut16mA\n} \
        [kit_compare_test::contents [kit_compare_test::kit_netlist]] {}]]
    set lacking [kit_compare_test::kit_netlist lacking.spi dantenna {sg13g2_IOPadInOut30mA {vss vdd iovss iovdd p2c c2p_en pad}}]
    set results {}
    foreach kit [list $absent $lacking] {
        lappend results {*}[kit_compare_test::run --kit $kit --out $out]
    }
    lappend results [file exists $out]
} -match glob -result {1 {kit_compare: */absent.spi has no subcircuit sg13g2_IOPadInOut16mA} 1 {kit_compare: sg13g2_IOPadInOut30mA lacks the ports c2p} 0}

# the one-cycle figures of ours against the bench's own run
proc kit_compare_test::agreement {ours own} {
    set figures [kit_compare_test::tran_figures [kit_compare_test::tran {*}$ours]]
    lindex [kit_compare::agreement tt $figures [kit_compare::measures [kit_compare_test::bench_run {*}$own] [kit_compare::rate_wanted]]] 1
}

test kit_compare-10.1 {equal delays agree, each figure with its line} -body {
    set figures [kit_compare_test::tran_figures [kit_compare_test::tran]]
    kit_compare::agreement tt $figures [kit_compare::measures [kit_compare_test::bench_run] [kit_compare::rate_wanted]]
} -result {{{tt/tpd_rise_ns: 2.3639 ns, benches/out_tran.sp 2.3639 ns, 0.00 ps apart} {tt/tpd_fall_ns: 2.3542 ns, benches/out_tran.sp 2.3542 ns, 0.00 ps apart} {tt/mismatch_ns: 0.0097 ns, benches/out_tran.sp 0.0097 ns, 0.00 ps apart}} {}}

test kit_compare-10.2 {a delay 1.99 ps from the bench's agrees, and one 2.01 ps away on either side does not} -body {
    list [kit_compare_test::agreement {} {tpd_fall_ns 2.356179 mismatch_ns 0.011694}] \
        [kit_compare_test::agreement {} {tpd_fall_ns 2.356199 mismatch_ns 0.011714}] \
        [kit_compare_test::agreement {} {tpd_rise_ns 2.361883 mismatch_ns 0.007694}]
} -result {{} {{tt/tpd_fall_ns: 2.3542 ns, benches/out_tran.sp 2.3562 ns, 2.01 ps apart, more than 2 ps} {tt/mismatch_ns: 0.0097 ns, benches/out_tran.sp 0.0117 ns, 2.01 ps apart, more than 2 ps}} {{tt/tpd_rise_ns: 2.3639 ns, benches/out_tran.sp 2.3619 ns, 2.01 ps apart, more than 2 ps} {tt/mismatch_ns: 0.0097 ns, benches/out_tran.sp 0.0077 ns, 2.01 ps apart, more than 2 ps}}}

test kit_compare-10.3 {a mismatch alone 2.01 ps from the bench's does not agree, in either order} -body {
    list [kit_compare_test::agreement {} {mismatch_ns 0.011714}] [kit_compare_test::agreement {} {mismatch_ns 0.007694}]
} -result {{{tt/mismatch_ns: 0.0097 ns, benches/out_tran.sp 0.0117 ns, 2.01 ps apart, more than 2 ps}} {{tt/mismatch_ns: 0.0097 ns, benches/out_tran.sp 0.0077 ns, 2.01 ps apart, more than 2 ps}}}

test kit_compare-10.4 {a bench figure missing or garbled, or one of ours not measured, does not agree} -body {
    list [kit_compare_test::agreement {} {tpd_rise_ns -}] [kit_compare_test::agreement {} {tpd_fall_ns 2.35x}] \
        [llength [kit_compare_test::agreement {tpd_fall -} {}]]
} -result {{{tt/tpd_rise_ns: benches/out_tran.sp gave no value (ngspice printed no tpd_rise_ns)}} {{tt/tpd_fall_ns: benches/out_tran.sp gave no value (tpd_fall_ns: unreadable value '2.35x')}} 2}

test kit_compare-10.5 {a run whose one-cycle fall is 50 ps early against the bench's own exits 1, named} -body {
    lassign [kit_compare_test::canned early_fall {} {} {} {tpd_fall_ns 2.404189 mismatch_ns 0.040296}] status output rows
    list $status [regexp -line {^kit_compare: FAIL, tt/tpd_fall_ns: 2.3542 ns, benches/out_tran.sp 2.4042 ns, 50.00 ps apart, more than 2 ps$} $output] \
        [regexp {every figure of lode_pad_bidir was measured} $output] [lindex [dict get $rows lode_pad_bidir/tpd_fall_ns] 0]
} -result {1 1 0 2.354}

cleanupTests
