package require tcltest
namespace import ::tcltest::*

namespace eval char_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable locked [file join $root signoff padlib.limits.toml]
    close [file tempfile probe]
    file delete $probe
    variable scratch [::tcltest::makeDirectory lode_char_[pid] [file dirname $probe]]
}

source [file join $char_test::root char characterise.tcl]
source [file join $char_test::root tests exec.tcl]
source [file join $char_test::root tests toml.tcl]
package require csv

# ngspice output of one timing deck, with the named values replaced
proc char_test::output {args} {
    set values [dict create delay_rise 9.4e-10 slew_rise 1.9e-10 delay_fall 1.56e-09 slew_fall 2.5e-10 \
        out_high 1.2 out_low 1e-07 input_charge_rise -2.2e-12 input_charge_fall 2.2e-12 \
        iovdd_charge_rise 4e-13 iovdd_charge_fall -8e-13 vdd_charge_rise -6e-14 vdd_charge_fall -4e-14]
    foreach {name value} $args {
        dict set values $name $value
    }
    set lines {"Circuit: lode_pad_in pad to p2c" "  Measurements for Transient Analysis"}
    dict for {name value} $values {
        if {$value ne "-"} {
            lappend lines [format "%-20s=  %s targ=  1e-09 trig=  0" $name $value]
        }
    }
    return [join $lines \n]
}

# supply currents with the pad low and high
proc char_test::static {} {
    return [dict create iovdd_low -2.8e-11 iovdd_high -3.7e-13 vdd_low -1.0e-10 vdd_high -5.2e-11]
}

proc char_test::point {args} {
    set corner [char::corner tt]
    set values [char::parse [output {*}$args] [char::timing_figures]]
    return [char::timing_point $corner lode_pad_in pad_p2c 0.5 0.02 $values [static]]
}

proc char_test::fails {script} {
    list [catch {uplevel 1 $script} message] $message
}

# lib = [...] of each [[corner]] of the locked limits
proc char_test::locked_libs {} {
    variable locked
    set libs [dict create]
    foreach table [toml_tables $locked corner] {
        if {[regexp {^\["lib/([^"]+)\.lib"\]$} [dict get $table lib] -> lib]} {
            dict set libs [dict get $table name] $lib
        }
    }
    return $libs
}

test char-1.1 {a whole timing output parses} -body {
    dict get [char::parse [char_test::output] [char::timing_figures]] delay_fall
} -result 1.56e-09

test char-1.2 {a missing measurement fails, named} -body {
    char_test::fails {char::parse [char_test::output slew_fall -] [char::timing_figures]}
} -result {1 {slew_fall: not measured}}

test char-1.3 {a garbled value fails, named} -body {
    char_test::fails {char::parse [char_test::output delay_rise 9.4e-1x0] [char::timing_figures]}
} -result {1 {delay_rise: unreadable value '9.4e-1x0'}}

test char-1.4 {a value of nan fails} -body {
    char_test::fails {char::parse [char_test::output out_low nan] [char::timing_figures]}
} -result {1 {out_low: unreadable value 'nan'}}

test char-1.5 {a failed measure fails on ngspice's error line} -body {
    set text [char_test::output]
    append text "\nError: measure  delay_fall  trig(TRIG) : out of interval"
    char_test::fails {char::parse $text [char::timing_figures]}
} -result {1 {ngspice: Error: measure  delay_fall  trig(TRIG) : out of interval}}

test char-1.6 {a time step too small fails} -body {
    set text "doAnalyses: TRAN:  Timestep too small; time = 3.8e-09, timestep = 1.25e-22: trouble with node \"xdut.x1.dt\"\n[char_test::output]"
    lindex [char_test::fails {char::parse $text [char::timing_figures]}] 0
} -result 1

test char-1.7 {a value measured twice fails} -body {
    set text "[char_test::output]\ndelay_rise = 1e-09"
    char_test::fails {char::parse $text [char::timing_figures]}
} -result {1 {delay_rise: measured twice}}

test char-1.8 {an empty output fails on the first figure} -body {
    char_test::fails {char::parse "" [char::timing_figures]}
} -result {1 {delay_rise: not measured}}

test char-2.1 {a delay just above zero passes and one just below fails} -body {
    list [format %g [dict get [char_test::point delay_rise 1e-15] delay_rise]] \
        [lindex [char_test::fails {char_test::point delay_rise -1e-15}] 0]
} -result {1e-06 1}

test char-2.2 {a delay just short of the hold passes and one at the hold fails} -body {
    set hold [expr {$char::hold_ns * 1e-9}]
    list [expr {[dict get [char_test::point delay_fall [expr {$hold - 1e-12}]] delay_fall] < $char::hold_ns}] \
        [lindex [char_test::fails {char_test::point delay_fall $hold}] 0]
} -result {1 1}

test char-2.3 {a zero slew fails} -body {
    lindex [char_test::fails {char_test::point slew_rise 0}] 0
} -result 1

test char-2.4 {p2c high just inside 1 % of vdd passes, just outside fails} -body {
    list [dict exists [char_test::point out_high 1.1881] delay_rise] \
        [lindex [char_test::fails {char_test::point out_high 1.1879}] 0]
} -result {1 1}

test char-2.5 {p2c low just inside 1 % of vdd passes, just outside fails} -body {
    list [dict exists [char_test::point out_low 0.0119] delay_rise] \
        [lindex [char_test::fails {char_test::point out_low 0.0121}] 0]
} -result {1 1}

test char-2.6 {a pad charge of the wrong sign fails} -body {
    lindex [char_test::fails {char_test::point input_charge_rise 2.2e-12}] 0
} -result 1

test char-2.7 {capacitance is charge over the iovdd swing} -body {
    format %.4f [dict get [char_test::point input_charge_rise -3.3e-12] capacitance_rise]
} -result 1.0000

test char-2.8 {vdd energy on the rise loses the load's CV2 and the leakage} -body {
    # 1.2 V * 60 fC = 72 fJ, less 20 fF * 1.2 V ^ 2 = 28.8 fJ, less 62.4 pW over the window
    lassign [char::edges 0.5] ramp rise fall stop
    set window [expr {($fall - $rise) * 1e-9}]
    set expected [expr {(72e-15 - 28.8e-15 - 1.2 * 5.2e-11 * $window) * 1e12}]
    expr {abs([dict get [char_test::point] energy_vdd_rise] - $expected) < 1e-9}
} -result 1

test char-2.9 {iovdd energy on the fall is the charge it delivers, at vddio} -body {
    lassign [char::edges 0.5] ramp rise fall stop
    set window [expr {($stop - $fall) * 1e-9}]
    set expected [expr {(3.3 * 8e-13 - 3.3 * 2.8e-11 * $window) * 1e12}]
    expr {abs([dict get [char_test::point] energy_iovdd_fall] - $expected) < 1e-9}
} -result 1

test char-3.1 {greatest takes the larger value and its place, in either order} -body {
    list [char::greatest {0.68 0.69}] [char::greatest {0.69 0.68}]
} -result {{0.69 1} {0.69 0}}

test char-3.2 {greatest of nothing fails} -body {
    char_test::fails {char::greatest {}}
} -result {1 {no value to choose from}}

test char-3.3 {the pad capacitance in Liberty is the greater of rise and fall, in either order} -body {
    set lines {}
    foreach {rise fall} {0.70 0.71 0.71 0.70} {
        set result [dict create corner [char::corner tt] cell lode_pad_in]
        foreach slew {0.1 0.5 2.0} {
            foreach load {0.005 0.02 0.08} {
                dict set result points pad_p2c [char::point_name $slew $load] [dict create capacitance_rise $rise \
                    capacitance_fall $fall delay_rise 1 delay_fall 1 slew_rise 1 slew_fall 1 energy_iovdd_rise 1 \
                    energy_iovdd_fall 1 energy_vdd_rise 1 energy_vdd_fall 1]
            }
        }
        foreach net {iovdd vdd} {
            foreach state {low high} {
                dict set result static leakage_${net}_$state 1
            }
        }
        regexp {\n\s*capacitance : ([0-9.]+);} [char::liberty [dict create lode_pad_in $result]] -> capacitance
        lappend lines $capacitance
    }
    set lines
} -result {0.71 0.71}

test char-4.1 {Liberty names of the corners are the locked ones} -body {
    set names {}
    foreach corner {tt ss} {
        lappend names [expr {[dict get [char::corner $corner] library] eq [dict get [char_test::locked_libs] $corner]}]
    }
    list [dict size [char_test::locked_libs]] {*}$names
} -result {2 1 1}

test char-4.2 {a corner that spec/limits.tcl lacks fails} -body {
    char_test::fails {char::corner nokit}
} -result {1 {no corner nokit in spec/limits.tcl}}

test char-4.3 {the pad ramp covers the whole swing in slew / 0.8} -body {
    set deck [char::timing_deck [char::corner tt] lode_pad_in pad_p2c 0.5 0.02 netlist.spice]
    regexp {vpad pad 0 pwl\(0 0 ([0-9.]+)n 0 ([0-9.]+)n 3.3 } $deck -> start end
    format %.4f [expr {$end - $start}]
} -result 0.6250

test char-4.4 {the ss deck takes the kit's ss, wcs and 125 C sections} -body {
    set deck [char::timing_deck [char::corner ss] lode_pad_in pad_p2c 0.5 0.02 netlist.spice]
    list [regexp {cornerMOShv.lib mos_ss\n} $deck] [regexp {cornerRES.lib res_wcs\n} $deck] \
        [regexp {cornerCAP.lib cap_wcs\n} $deck] [regexp {\n.temp 125\n} $deck] [regexp {viovdd iovdd 0 3.0\n} $deck]
} -result {1 1 1 1 1}

test char-5.1 {a missing netlist fails the run, named} -body {
    test_exec $char_test::root [info nameofexecutable] char/characterise.tcl --cells lode_pad_in \
        --extracted [file join $char_test::scratch missing] --out [file join $char_test::scratch run] \
        --lib [file join $char_test::scratch lib] --reports [file join $char_test::scratch reports]
} -match glob -result "1 {char: characterisation failed:\nno netlist */missing/lode_pad_in.spice; run signoff extract first}"

test char-5.2 {an unknown option fails with the usage} -body {
    lindex [test_exec $char_test::root [info nameofexecutable] char/characterise.tcl --corner tt] 0
} -result 1

test char-5.3 {a run that ngspice cannot read fails with its point named} -body {
    set extracted [file join $char_test::scratch garbled]
    file mkdir $extracted
    set channel [open [file join $extracted lode_pad_in.spice] w]
    puts $channel ".subckt lode_pad_in pad p2c iovdd iovss vdd vss\nM1 p2c pad vss vss nokit_nmos w=1u l=0.13u\n.ends"
    close $channel
    lassign [test_exec $char_test::root [info nameofexecutable] char/characterise.tcl --cells lode_pad_in --corners tt \
        --jobs 4 --extracted $extracted --out [file join $char_test::scratch garbled_run] \
        --lib [file join $char_test::scratch lib] --reports [file join $char_test::scratch reports]] status output
    list $status [regexp {tt/lode_pad_in/pad_p2c/slew0.5_load20: } $output] [file exists [file join $char_test::scratch lib]]
} -result {1 1 0}

# thresholds of the dc sweep against a slow transient ramp, at tt; the
# hysteresis of about 0.5 V makes a swapped rise and fall miss by far more
test char-6.1 {dc thresholds agree with a 100 us transient ramp within 10 mV} -body {
    set corner [char::corner tt]
    set netlist [file join $char_test::root build extracted lode_pad_in.spice]
    set jobs [list \
        [char::job $char_test::scratch ramp in_dc [char::bench_deck $corner [file join $char_test::root benches in_dc.sp] $netlist] {vt_rise_v vt_fall_v}] \
        [char::job $char_test::scratch ramp in_ramp [char::bench_deck $corner [file join $char_test::root tests cases in_ramp.sp] $netlist] {vt_rise_v vt_fall_v}]]
    set results [char::simulate $jobs 2]
    set differ {}
    foreach figure {vt_rise_v vt_fall_v} {
        set dc [dict get $results ramp/in_dc $figure]
        set ramp [dict get $results ramp/in_ramp $figure]
        if {abs($dc - $ramp) > 0.01} {
            lappend differ "$figure dc $dc ramp $ramp"
        }
    }
    set differ
} -result {}

# committed datasheet rows of a corner as figure/condition to value
proc char_test::sheet {corner} {
    variable root
    set channel [open [file join $root reports datasheet_$corner.csv] r]
    set lines [lrange [split [string trim [read $channel]] \n] 1 end]
    close $channel
    set rows [dict create]
    foreach line $lines {
        lassign [csv::split $line] figure condition value
        dict set rows $figure/$condition $value
    }
    return $rows
}

# a table of the committed typical Liberty at its grid point
proc char_test::entry {name slew load} {
    variable root
    set path [file join $root lib lode_pads_typ_1p2V_3p3V_25C.lib]
    set cell [lindex [liberty::group [lindex [liberty::read $path] 0 3] cell lode_pad_in $path] 3]
    set pin [liberty::group $cell pin p2c "$path: lode_pad_in"]
    lassign [char::timing_table $pin lode_pad_in $name] index_1 index_2 values
    return [lindex $values [lsearch -real $index_1 $slew] [lsearch -real $index_2 $load]]
}

test char-7.1 {the maximum input rate lies within two thirds of the pulse-width bound and the bound} -body {
    set rise [char_test::entry cell_rise 0.1 0.02]
    set fall [char_test::entry cell_fall 0.1 0.02]
    set slew [expr {([char_test::entry rise_transition 0.1 0.02] + [char_test::entry fall_transition 0.1 0.02]) / 2.0}]
    set bound [expr {1e3 / (2.0 * (abs($fall - $rise) + $slew))}]
    set rate [dict get [char_test::sheet tt] {max_rate_mhz/slew 0.1 ns, load 20 fF}]
    list [expr {$rate <= $bound}] [expr {$rate >= $bound * 2.0 / 3.0}]
} -result {1 1}

test char-7.2 {datasheet supply currents at vddio equal the Liberty leakage of the same state} -body {
    variable root
    set path [file join $char_test::root lib lode_pads_typ_1p2V_3p3V_25C.lib]
    set cell [lindex [liberty::group [lindex [liberty::read $path] 0 3] cell lode_pad_in $path] 3]
    set sheet [char_test::sheet tt]
    set differ {}
    foreach group [liberty::find $cell group leakage_power] {
        set body [lindex $group 3]
        set when [lindex [liberty::find $body simple when] 0 2]
        if {$when eq ""} continue
        set net [lindex [liberty::find $body simple related_pg_pin] 0 2]
        set state [dict get {!pad low pad high} $when]
        set supply [dict get {iovdd 3.3 vdd 1.2} $net]
        set current [dict get $sheet "${net}_current_na/pad $state"]
        set leakage [lindex [liberty::find $body simple value] 0 2]
        if {abs($current * $supply * 1000.0 - $leakage) > 0.01 * abs($leakage) + 1e-3} {
            lappend differ "$net pad $state: $current nA against $leakage pW"
        }
    }
    set differ
} -result {}

test char-8.1 {interpolation picks the pair around the point} -body {
    # x squared: a wrong pair gives 1.5 in place of 2.5
    char::interpolate {0 1 2} {0 1} {{0 0} {1 1} {4 4}} 1.5 0.5
} -result 2.5

test char-8.2 {interpolation runs on past either end along the outer pair} -body {
    list [char::interpolate {0 1 2} {0 1} {{0 0} {1 1} {4 4}} -1 0] \
        [char::interpolate {0 1 2} {0 1} {{0 0} {1 1} {4 4}} 3 0] \
        [char::interpolate {0 1} {0 1 2} {{0 1 4} {0 1 4}} 0 1.5]
} -result {-1.0 7.0 2.5}

test char-8.3 {a table index of one entry fails} -body {
    char_test::fails {char::interpolate {0} {0 1} {{1 2}} 0 0}
} -result {1 {a table index needs two entries, not 1}}

test char-8.4 {the kit's typical rise delay at 0.5 ns and 20 fF matches a reading by hand} -body {
    # rows 0.48 and 0.6 ns, columns 24 and 48 fF of the kit's table, 20 fF
    # lying below the first: 0.0829293 - (0.101697 - 0.0829293) / 6 at 0.48 ns
    set rows [char::kit_in_figures [char::corner tt]]
    set rise [lindex [lsearch -inline -index 0 $rows kit_delay_rise_ns] 2]
    expr {abs($rise - (0.0829293 - (0.101697 - 0.0829293) / 6.0)) < 2e-6}
} -result 1

# output pad comparison rows for the datasheet
proc char_test::compare_file {name lines} {
    variable scratch
    set path [file join $scratch $name.csv]
    set channel [open $path w]
    puts $channel [join [list "corner,figure,pad,value,unit,note (generated by char/kit_compare.tcl in build/kit_compare)" {*}$lines] \n]
    close $channel
    return $path
}

test char-9.1 {comparison rows of one corner carry the pad, the bench and the run, and a reason stands for a value} -body {
    set path [char_test::compare_file rows {
        {tt,iol_ma,lode_pad_bidir,38.78,mA,}
        {ss,iol_ma,lode_pad_bidir,23.67,mA,}
        {tt,max_rate_mhz,sg13g2_IOPadOut16mA,not applicable,MHz,no rate}
        {tt,tpd_rise_ns,sg13g2_IOPadOut16mA,3.281,ns,}
    }]
    char::compare_rows $path tt
} -result {{lode_pad_bidir/iol_ma benches/out_dc.sp 38.78 mA {kit_compare tt/lode_pad_bidir/dc}} {sg13g2_IOPadOut16mA/max_rate_mhz {benches/out_tran.sp, its rate search, no rate} {not applicable} MHz {not run}} {sg13g2_IOPadOut16mA/tpd_rise_ns {benches/out_tran.sp, its first data cycle} 3.281 ns {kit_compare tt/sg13g2_IOPadOut16mA/tran}}}

test char-9.2 {a missing comparison, or one without its header, fails} -body {
    list [catch {char::compare_rows [file join $char_test::scratch absent.csv] tt} one] $one \
        [catch {char::compare_rows [char_test::write_headless] tt} two] [string match "*no header corner,figure,pad,value,unit" $two]
} -setup {
    proc char_test::write_headless {} {
        set path [file join $char_test::scratch headless.csv]
        set channel [open $path w]
        puts $channel "tt,iol_ma,lode_pad_bidir,38.78,mA,"
        close $channel
        return $path
    }
} -match glob -result {1 {no comparison */absent.csv; run make kit-compare first} 1 1}

test char-9.3 {an unknown figure, a garbled value, a short line and a corner without rows each fail} -body {
    set results {}
    foreach {name line corner} {
        figure {tt,speed_ns,lode_pad_bidir,1,ns,} tt
        value {tt,iol_ma,lode_pad_bidir,fast,mA,} tt
        short {tt,iol_ma,lode_pad_bidir,38.78} tt
        corner {tt,iol_ma,lode_pad_bidir,38.78,mA,} ss
    } {
        catch {char::compare_rows [char_test::compare_file $name [list $line]] $corner} message
        lappend results [regsub {^.*/} $message {}]
    }
    set results
} -result {{figure.csv:2: unknown figure speed_ns} {value.csv:2: value fast is neither a number nor a reason} {short.csv:2: 4 fields, not 6} {corner.csv has no row at ss}}

test char-10.1 {a singular matrix that dynamic gmin stepping clears passes, and one that it does not clear fails} -body {
    set cleared "Warning: singular matrix:  check node n.x\n\nNote: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\nv_a = 1.5"
    set stuck "Warning: singular matrix:  check node n.x\n\nNote: Starting dynamic gmin stepping\nv_a = 1.5"
    list [char::parse $cleared v_a] [char_test::fails {char::parse $stuck v_a}]
} -result {{v_a 1.5} {1 {ngspice: Warning: singular matrix:  check node n.x}}}

test char-10.2 {lode_pad_bidir has a state for each of its 16 input vectors, and the pad arc's states beside them} -body {
    set states [char::states lode_pad_bidir]
    set all [char::all_states lode_pad_bidir]
    list [dict size $states] [char::when lode_pad_bidir [dict get $states s1010]] \
        [lrange [dict keys $all] 16 end] [dict get $all pad_p2c_high]
} -result {16 c2p&!c2p_en&pu_en&!pd_en {pad_p2c_low pad_p2c_high} {c2p 0 c2p_en 0 pu_en 0 pd_en 0 pad 1}}

test char-10.3 {a state is found by its levels in any order, and levels of no state find nothing} -body {
    set states [char::states lode_pad_bidir]
    list [char::state_named $states {pd_en 0 pu_en 1 c2p_en 1 c2p 0}] [char::state_named $states {c2p 0 c2p_en 1}]
} -result {s0110 {}}

test char-10.4 {an unknown cell or arc fails, named} -body {
    list [char_test::fails {char::cell nokit}] [char_test::fails {char::arc lode_pad_bidir nokit}]
} -result {{1 {no characterised cell nokit}} {1 {lode_pad_bidir has no arc nokit}}}

# parsed figures of the two decks of one three-state point
proc char_test::enable_values {args} {
    set values [dict create \
        high {enable_delay 3.3e-09 enable_slew 6.6e-10 disable_delay 3.5e-09 disable_slew 3.7e-08 out_on 3.26 input_charge_rise -1.1e-14 input_charge_fall 1.9e-14} \
        low {enable_delay 4.4e-09 enable_slew 6.3e-10 disable_delay 3.6e-09 disable_slew 3.8e-08 out_on 0.03 input_charge_rise -2.7e-14 input_charge_fall 1.8e-14}]
    foreach {key value} $args {
        dict set values {*}[split $key .] $value
    }
    return [char::enable_point [char::corner tt] lode_pad_bidir c2p_en_pad 0.1 15 [dict get $values high] [dict get $values low]]
}

test char-10.5 {the deck with c2p high gives the enable rise and the disable from high, the other the enable fall and the disable from low} -body {
    set point [char_test::enable_values]
    lmap field {enable_rise enable_fall enable_slew_rise enable_slew_fall disable_rise disable_fall disable_slew_rise disable_slew_fall} {
        format %.2f [dict get $point $field]
    }
} -result {3.30 4.40 0.66 0.63 3.60 3.50 38.00 37.00}

test char-10.6 {an enabled pad just inside 5 % of its rail passes and one just outside fails, at either rail} -body {
    list [dict exists [char_test::enable_values high.out_on 3.136] enable_rise] \
        [lindex [char_test::fails {char_test::enable_values high.out_on 3.134}] 0] \
        [dict exists [char_test::enable_values low.out_on 0.164] enable_fall] \
        [lindex [char_test::fails {char_test::enable_values low.out_on 0.166}] 0]
} -result {1 1 1 1}

test char-10.7 {the c2p_en capacitance is the greater of its two decks, in either order} -body {
    list [format %.2f [expr {[dict get [char_test::enable_values high.input_charge_rise -2.4e-14 low.input_charge_rise -1.2e-14] capacitance_rise] * 1000}]] \
        [format %.2f [expr {[dict get [char_test::enable_values high.input_charge_rise -1.2e-14 low.input_charge_rise -2.4e-14] capacitance_rise] * 1000}]]
} -result {20.00 20.00}

test char-10.8 {a disable past the hold, or a released pad slower than three time constants, fails, and a missing disable is named} -body {
    # at 15 pF the release lasts 12 ns + 3 * 1 kohm * 17 pF = 63 ns
    list [lindex [char_test::fails {char_test::enable_values high.disable_delay 12e-9}] 0] \
        [dict exists [char_test::enable_values low.disable_slew 62.9e-9] disable_slew_rise] \
        [lindex [char_test::fails {char_test::enable_values low.disable_slew 63.01e-9}] 0] \
        [char_test::fails {char::parse "enable_delay = 1e-9" [char::enable_figures]}]
} -result {1 1 1 {1 {enable_slew: not measured}}}

test char-10.9 {a c2p to pad point loses the pad load's CV2 from iovdd and the p2c load's from vdd, on the rise only} -body {
    set corner [char::corner tt]
    set static [dict create]
    foreach state [dict keys [char::all_states lode_pad_bidir]] {
        dict set static iovdd_$state 0.0
        dict set static vdd_$state 0.0
    }
    set values [dict create delay_rise 3.7e-9 slew_rise 6e-10 delay_fall 3.7e-9 slew_fall 6e-10 out_high 3.3 out_low 0 \
        input_charge_rise -1.8e-14 input_charge_fall 1.8e-14 iovdd_charge_rise -2e-10 iovdd_charge_fall -1e-11 \
        vdd_charge_rise -1e-13 vdd_charge_fall -1e-13]
    set point [char::timing_point $corner lode_pad_bidir c2p_pad 0.1 15 $values $static]
    # iovdd: 3.3 * 200 pC less 15 pF * 3.3 ^ 2; vdd: 1.2 * 0.1 pC less 5 fF * 1.2 ^ 2
    list [format %.4f [dict get $point energy_iovdd_rise]] [format %.4f [dict get $point energy_iovdd_fall]] \
        [format %.4f [dict get $point energy_vdd_rise]] [format %.4f [dict get $point energy_vdd_fall]]
} -result {496.6500 33.0000 0.1128 0.1200}

# the disable of the own bench against a hand calculation, at tt and 0.1 ns:
# once the driver is off, the pad relaxes towards the far rail through
# test_ohm with a time constant of test_ohm times the load and the pad, so
# 10 % of the swing away from the level it was driven to takes
# tau * ln(swing from the far rail / 90 % of the swing). Between loads of
# 5 and 30 pF the turn-off time and the pad's own capacitance cancel, and
# the disable grows by test_ohm * 25 pF times that logarithm, and the
# released pad's 10 to 90 % time by test_ohm * 25 pF * ln 9
test char-10.10 {the disable delay and slew grow with the load as the test resistor and the load give by hand} -body {
    set corner [char::corner tt]
    set netlist [file join $char_test::root build extracted lode_pad_bidir.spice]
    set vddio [dict get $corner vddio]
    set jobs {}
    foreach load {5 30} {
        foreach level {1 0} {
            lappend jobs [char::job $char_test::scratch disable load${load}_c2p$level \
                [char::enable_deck $corner lode_pad_bidir c2p_en_pad 0.1 $load $netlist $level] [char::enable_figures]]
        }
    }
    set results [char::simulate $jobs 4]
    set differ {}
    foreach level {1 0} {
        set delays {}
        set slews {}
        set logs {}
        foreach load {5 30} {
            set values [dict get $results disable/load${load}_c2p$level]
            set on [dict get $values out_on]
            lappend delays [dict get $values disable_delay]
            lappend slews [dict get $values disable_slew]
            lappend logs [expr {$level ? log($on / (0.9 * $vddio)) : log(($vddio - $on) / (0.9 * $vddio))}]
        }
        set measured [expr {[lindex $delays 1] - [lindex $delays 0]}]
        set expected [expr {$char::test_ohm * 25e-12 * ([lindex $logs 0] + [lindex $logs 1]) / 2.0}]
        if {abs($measured - $expected) > 0.1 * $expected} {
            lappend differ "c2p $level delay: [format %.3g $measured] s against [format %.3g $expected] s"
        }
        set measured [expr {[lindex $slews 1] - [lindex $slews 0]}]
        set expected [expr {$char::test_ohm * 25e-12 * log(9.0)}]
        if {abs($measured - $expected) > 0.1 * $expected} {
            lappend differ "c2p $level slew: [format %.3g $measured] s against [format %.3g $expected] s"
        }
    }
    set differ
} -result {}

test char-10.11 {an input's capacitance is the greatest over every arc that it drives, in either order} -body {
    set found {}
    foreach {first second} {0.015 0.016 0.016 0.015} {
        set result [dict create cell lode_pad_bidir toggled {pu_en {capacitance_rise 0.012 capacitance_fall 0.011} pd_en {capacitance_rise 0.013 capacitance_fall 0.014}}]
        foreach arc {c2p_pad c2p_en_pad pad_p2c c2p_p2c} value [list $first 0.02 1.0 $second] {
            dict set result points $arc slew0.1_load15000 [dict create capacitance_rise $value capacitance_fall 0.001]
        }
        lappend found [dict get [char::pin_capacitances $result] c2p rise]
    }
    set found
} -result {0.016 0.016}

test char-11.1 {a named group is found once, and a missing or repeated one fails, named} -body {
    set statements [liberty::parse "cell (a) \{ pin (x) \{ \} \}\ncell (b) \{ \}\ncell (b) \{ \}"]
    list [lindex [liberty::group $statements cell a probe] 2] \
        [char_test::fails {liberty::group $statements cell nokit probe}] \
        [char_test::fails {liberty::group $statements cell b probe}] \
        [char_test::fails {liberty::group [lindex [liberty::group $statements cell a probe] 3] pin y "probe: a"}]
} -result {a {1 {probe has no cell nokit}} {1 {probe has 2 cells b}} {1 {probe: a has no pin y}}}

cleanupTests
