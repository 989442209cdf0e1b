set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char characterise.tcl]
source [file join $root char netlist.tcl]

namespace eval power_on {
    variable root $::root

    # shifter name in the schematic and its input pin
    variable shifters {c2p c2p oe c2p_en pu pu_en pd pd_en}

    # the sweep and the slow ramp must give the same vdd within this
    variable tolerance_v 0.02

    # sweep variable t from 0 to 2 in this step: vdd falls to 0 with the
    # wrong pattern, then rises with the right one
    variable sweep_step 0.001

    variable cases {ramp1us ramp10us vddslow vddfirst}
}

# one shifter set wrong by a sweep of vdd down to 0 with its input high, then
# swept up with its input low; every other input stays low. A single sweep
# keeps the latch on its branch, which two dc commands would not.
proc power_on::sweep_deck {corner shifter netlist} {
    variable shifters
    variable sweep_step
    set lines [list [char::header $corner "lode_pad_bidir $shifter shifter flip, dc sweep at [dict get $corner name]" $netlist]]
    lappend lines ".csparam vio={vddio}" ""
    lappend lines "vt t 0 0" "bvdd vdd 0 v={vdd}*abs(1-v(t))" "vss vss 0 0" "vddio iovdd 0 {vddio}" "vssio iovss 0 0" "vpad pad 0 0"
    foreach {name pin} $shifters {
        set wrong [expr {$name eq $shifter ? "v(vdd)*(v(t)<1)" : 0}]
        lappend lines "b$pin $pin 0 v=$wrong"
    }
    lappend lines "" "xdut pad c2p c2p_en pu_en pd_en p2c iovdd iovss vdd vss lode_pad_bidir" ""
    lappend lines ".control" "dc vt 0 2 $sweep_step"
    lappend lines "meas dc wrong_v find v(xdut.${shifter}_a) when v(t)=1"
    lappend lines "meas dc flip_v find v(vdd) when v(xdut.${shifter}_a)=\$&vio/2 fall=1"
    lappend lines "meas dc release_v find v(vdd) when v(xdut.por)=\$&vio/2 rise=1"
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

proc power_on::transient_figures {} {
    variable shifters
    variable cases
    set names {release_v}
    foreach {name pin} $shifters {
        lappend names flip_${name}_v
    }
    foreach case $cases {
        lappend names ipeak_low_${case}_ma ipeak_high_${case}_ma
    }
    lappend names ipeak_low_vddfall_ma ipeak_high_vddfall_ma
    return $names
}

# rows of corner, figure, sweep, ramp and difference; a difference above the
# tolerance, or a shifter that the sweep never set wrong, fails the run
proc power_on::compare {corner sweeps transient vddio} {
    variable shifters
    variable tolerance_v
    set rows {}
    set problems {}
    set pairs {}
    foreach {name pin} $shifters {
        set sweep [dict get $sweeps $name]
        if {[dict get $sweep wrong_v] <= $vddio / 2.0} {
            lappend problems "$corner $name: the sweep left node a at [dict get $sweep wrong_v] V, so the shifter was never wrong"
        }
        lappend pairs flip_${name}_v [dict get $sweep flip_v] [dict get $transient flip_${name}_v]
    }
    set releases [lsort -unique -real [lmap {name pin} $shifters {dict get $sweeps $name release_v}]]
    if {[llength $releases] != 1 && [lindex $releases end] - [lindex $releases 0] > $tolerance_v} {
        lappend problems "$corner: the sweeps disagree on the release: $releases"
    }
    lappend pairs release_v [lindex $releases end] [dict get $transient release_v]

    foreach {figure sweep ramp} $pairs {
        set difference [expr {$ramp - $sweep}]
        lappend rows [list $corner $figure $sweep $ramp $difference]
        if {abs($difference) > $tolerance_v} {
            lappend problems "$corner $figure: the sweep gives $sweep V and the ramp $ramp V, [format %.4f $difference] V apart (tolerance $tolerance_v V)"
        }
    }
    return [list $rows $problems]
}

# greatest flip of a corner's ramp, and the release's margins above it and
# below the slow corner's vdd
proc power_on::margins {transient vdd_min} {
    variable shifters
    set flips [lmap {name pin} $shifters {dict get $transient flip_${name}_v}]
    set flip [lindex [lsort -real $flips] end]
    set release [dict get $transient release_v]
    return [dict create flip_v $flip above_v [expr {$release - $flip}] below_v [expr {$vdd_min - $release}]]
}

proc power_on::run {corners cdl bench out limit} {
    variable shifters
    file mkdir $out
    set netlist [file join $out lode_pad_bidir.spice]
    files::replace $netlist "[netlist::from_cdl $cdl]\n"

    set jobs {}
    foreach name $corners {
        set corner [char::corner $name]
        file delete -force [file join $out $name]
        foreach {shifter pin} $shifters {
            lappend jobs [char::job $out $name sweep_$shifter [sweep_deck $corner $shifter $netlist] {wrong_v flip_v release_v}]
        }
        lappend jobs [char::job $out $name power_seq [char::bench_deck $corner $bench $netlist] [transient_figures]]
    }
    set raw [char::simulate $jobs $limit]

    set results [dict create]
    foreach name $corners {
        set sweeps [dict create]
        foreach {shifter pin} $shifters {
            dict set sweeps $shifter [dict get $raw $name/sweep_$shifter]
        }
        dict set results $name sweeps $sweeps
        dict set results $name transient [dict get $raw $name/power_seq]
    }
    return $results
}

proc power_on::report {results vdd_min} {
    variable cases
    set lines [list [csv::join {corner figure sweep_v ramp_v {difference_v (generated by char/power_on.tcl in build/power_on)}}]]
    set text [list [format "%-6s %-13s %9s %9s %13s" corner figure sweep_v ramp_v difference_v]]
    set problems {}
    set currents {}
    dict for {name result} $results {
        set transient [dict get $result transient]
        set corner [char::corner $name]
        lassign [compare $name [dict get $result sweeps] $transient [dict get $corner vddio]] rows failed
        lappend problems {*}$failed
        foreach row $rows {
            lassign $row corner_name figure sweep ramp difference
            lappend lines [csv::join [list $corner_name $figure [format %.4f $sweep] [format %.4f $ramp] [format %.4f $difference]]]
            lappend text [format "%-6s %-13s %9.4f %9.4f %13.4f" $corner_name $figure $sweep $ramp $difference]
        }
        set margin [margins $transient $vdd_min]
        lappend text [format "%-6s release %.4f V, %.4f V above the greatest flip and %.4f V below %g V" \
            $name [dict get $transient release_v] [dict get $margin above_v] [dict get $margin below_v] $vdd_min]
        foreach case [list {*}$cases vddfall] {
            foreach pad {low high} {
                lappend currents [format "%-6s %-9s pad %-4s %12.4g mA" $name $case $pad [dict get $transient ipeak_${pad}_${case}_ma]]
            }
        }
    }
    return [list [join $lines \n] [join [list {*}$text "" {*}$currents] \n] $problems]
}

proc power_on::usage {} {
    return "power_on: usage: tclsh char/power_on.tcl \[--cdl FILE\] \[--bench FILE\] \[--out DIR\] \[--report FILE\] \[--corners LIST\] \[--jobs N\]"
}

proc power_on::main {arguments} {
    variable root
    set options [dict create \
        --cdl [file join $root cells lode_pad_bidir lode_pad_bidir.cdl] \
        --bench [file join $root benches power_seq.sp] \
        --out [file join $root build power_on] \
        --report [file join $root build reports power_on.csv] \
        --corners [dict keys [dict get $char::limits corners]] \
        --jobs [exec nproc]]
    if {[catch {
        set options [char::options $options $arguments]
        foreach name [dict get $options --corners] {
            char::corner $name
        }
    } message]} {
        puts stderr "power_on: $message"
        puts stderr [usage]
        return 2
    }

    set vdd_min [tcl::mathfunc::min {*}[lmap name [dict keys [dict get $char::limits corners]] {dict get [char::corner $name] vdd}]]
    if {[catch {
        run [dict get $options --corners] [dict get $options --cdl] [dict get $options --bench] \
            [dict get $options --out] [dict get $options --jobs]
    } results]} {
        puts stderr "power_on: a run failed:\n$results"
        return 1
    }
    lassign [report $results $vdd_min] table text problems
    file mkdir [file dirname [dict get $options --report]]
    files::replace [dict get $options --report] "$table\n"
    puts "power_on: shifter flips and release, dc sweep against the slow ramp of [file tail [dict get $options --bench]]"
    puts $text
    if {[llength $problems]} {
        puts stderr "power_on: [join $problems "\npower_on: "]"
        return 1
    }
    puts "power_on: sweep and ramp agree within $power_on::tolerance_v V"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [power_on::main $argv]
}
