package require tcltest
namespace import ::tcltest::*

namespace eval power_on_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    close [file tempfile probe]
    file delete $probe
    variable scratch [::tcltest::makeDirectory lode_power_on_[pid] [file dirname $probe]]
}

source [file join $power_on_test::root char power_on.tcl]
source [file join $power_on_test::root tests exec.tcl]

# sweep results of the four shifters, each the same unless named
proc power_on_test::sweeps {args} {
    set sweeps [dict create]
    foreach name {c2p oe pu pd} {
        dict set sweeps $name [dict create wrong_v 3.3 flip_v 0.8367 release_v 0.9892]
    }
    foreach {path value} $args {
        dict set sweeps {*}[split $path .] $value
    }
    return $sweeps
}

proc power_on_test::transient {args} {
    set values [dict create flip_c2p_v 0.8372 flip_oe_v 0.8372 flip_pu_v 0.8370 flip_pd_v 0.8370 release_v 0.9941]
    foreach {name value} $args {
        dict set values $name $value
    }
    return $values
}

proc power_on_test::problems {args} {
    lindex [power_on::compare tt [sweeps {*}[lrange $args 0 end-1]] [transient {*}[lindex $args end]] 3.3] 1
}

proc power_on_test::fails {script} {
    list [catch {uplevel 1 $script} message] $message
}

test power_on-1.1 {sweep and ramp that agree give no problem and five rows} -body {
    lassign [power_on::compare tt [power_on_test::sweeps] [power_on_test::transient] 3.3] rows problems
    list [llength $rows] $problems [lindex $rows end 1]
} -result {5 {} release_v}

test power_on-1.2 {a flip just inside the tolerance passes, just past it fails, above and below} -body {
    list [llength [power_on_test::problems {flip_oe_v 0.8566}]] \
        [llength [power_on_test::problems {flip_oe_v 0.8568}]] \
        [llength [power_on_test::problems {flip_oe_v 0.8168}]] \
        [llength [power_on_test::problems {flip_oe_v 0.8166}]]
} -result {0 1 0 1}

test power_on-1.3 {a release just past the tolerance fails, named} -body {
    power_on_test::problems {release_v 1.0093}
} -result {{tt release_v: the sweep gives 0.9892 V and the ramp 1.0093 V, 0.0201 V apart (tolerance 0.02 V)}}

test power_on-1.4 {a shifter the sweep never set wrong fails, just above half of vddio passes} -body {
    list [power_on_test::problems pu.wrong_v 1.65 {}] [llength [power_on_test::problems pu.wrong_v 1.651 {}]]
} -result {{{tt pu: the sweep left node a at 1.65 V, so the shifter was never wrong}} 0}

test power_on-1.5 {sweeps that disagree on the release fail, and the greater is compared} -body {
    set problems [power_on_test::problems pd.release_v 0.9600 {}]
    list [lindex $problems 0] [llength $problems]
} -result {{tt: the sweeps disagree on the release: 0.9600 0.9892} 1}

test power_on-1.6 {a flip swapped in sense is far from the sweep} -body {
    llength [power_on_test::problems {flip_c2p_v 0.3100}]
} -result 1

test power_on-2.1 {margins take the greatest flip, in either order} -body {
    set one [power_on::margins [power_on_test::transient flip_c2p_v 0.85 flip_pd_v 0.80] 1.08]
    set two [power_on::margins [power_on_test::transient flip_c2p_v 0.80 flip_pd_v 0.85] 1.08]
    list [dict get $one flip_v] [dict get $two flip_v] [format %.4f [dict get $one above_v]] [format %.4f [dict get $one below_v]]
} -result {0.85 0.85 0.1441 0.0859}

test power_on-3.1 {the ramp's output parses, and a missing release fails} -body {
    set text "flip_c2p_v = 8.372150e-01\nflip_oe_v = 8.371953e-01\nflip_pu_v = 8.369841e-01\nflip_pd_v = 8.370253e-01\n"
    foreach case {ramp1us ramp10us vddslow vddfirst vddfall} {
        append text "ipeak_low_${case}_ma = 0.001\nipeak_ma = 0.001\nipeak_high_${case}_ma = 0.002\nipeak_ma = 0.002\n"
    }
    set parsed [char::parse "${text}release_v = 9.94e-01 at= 1.1e-04" [power_on::transient_figures]]
    list [dict get $parsed release_v] [power_on_test::fails {char::parse $text [power_on::transient_figures]}]
} -result {9.94e-01 {1 {release_v: not measured}}}

test power_on-3.2 {a garbled sweep value fails, named} -body {
    power_on_test::fails {char::parse "wrong_v = 3.3\nflip_v = 0.8x\nrelease_v = 0.99" {wrong_v flip_v release_v}}
} -result {1 {flip_v: unreadable value '0.8x'}}

test power_on-4.1 {each sweep deck sets only its own shifter wrong} -body {
    set deck [power_on::sweep_deck [char::corner ss] oe netlist.spice]
    list [regexp -all -line {^b\S+ \S+ 0 v=v\(vdd\)\*\(v\(t\)<1\)$} $deck] [regexp -line {^bc2p_en c2p_en 0 v=v\(vdd\)} $deck] \
        [regexp -all -line {^b\S+ \S+ 0 v=0$} $deck] [regexp {xdut.oe_a\)=\$&vio/2 fall=1} $deck]
} -result {1 1 3 1}

test power_on-5.1 {M and R lines become X lines, other lines stay} -body {
    set cdl [file join $power_on_test::scratch one.cdl]
    set channel [open $cdl w]
    puts $channel ".SUBCKT one a b\n* note\nMn a b 0 0 sg13_hv_nmos w=1u l=0.6u ng=1\nRr a b 0 rppd w=2u l=1.66u\n.ENDS"
    close $channel
    netlist::from_cdl $cdl
} -result ".SUBCKT one a b\n* note\nXMn a b 0 0 sg13_hv_nmos w=1u l=0.6u ng=1\nXRr a b 0 rppd w=2u l=1.66u\n.ENDS\n"

test power_on-5.2 {a device the kit's CDL reader drops is refused} -body {
    set cdl [file join $power_on_test::scratch two.cdl]
    set channel [open $cdl w]
    puts $channel ".SUBCKT two a b\nXsub a b other\n.ENDS"
    close $channel
    power_on_test::fails {netlist::from_cdl $cdl}
} -result [list 1 "[file join $power_on_test::scratch two.cdl]:2: device 'X' is not an M or R line"]

test power_on-5.3 {a schematic with no subcircuit, or none at all, fails} -body {
    set cdl [file join $power_on_test::scratch three.cdl]
    set channel [open $cdl w]
    puts $channel "Mn a b 0 0 sg13_hv_nmos w=1u l=0.6u ng=1"
    close $channel
    list [power_on_test::fails {netlist::from_cdl $cdl}] [power_on_test::fails {netlist::from_cdl [file join $power_on_test::scratch none.cdl]}]
} -result [list [list 1 "[file join $power_on_test::scratch three.cdl] holds no .SUBCKT"] [list 1 "no schematic [file join $power_on_test::scratch none.cdl]"]]

test power_on-6.1 {an unknown option or corner, a zero job count or an option without its value exits 2} -body {
    list [lindex [test_exec $power_on_test::root [info nameofexecutable] char/power_on.tcl --fast 1] 0] \
        [lindex [test_exec $power_on_test::root [info nameofexecutable] char/power_on.tcl --jobs] 0] \
        [lindex [test_exec $power_on_test::root [info nameofexecutable] char/power_on.tcl --corners nokit] 0] \
        [lindex [test_exec $power_on_test::root [info nameofexecutable] char/power_on.tcl --jobs 0] 0]
} -result {2 2 2 2}

test power_on-6.2 {a missing schematic fails the run, named} -body {
    lassign [test_exec $power_on_test::root [info nameofexecutable] char/power_on.tcl \
        --cdl [file join $power_on_test::scratch none.cdl] --out [file join $power_on_test::scratch run] --corners tt] status output
    list $status [string match "*no schematic*none.cdl*" $output]
} -result {1 1}

cleanupTests
