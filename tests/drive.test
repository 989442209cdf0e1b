package require tcltest
namespace import ::tcltest::*

namespace eval drive_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cdl [file join $root cells lode_pad_bidir lode_pad_bidir.cdl]
    close [file tempfile probe]
    file delete $probe
    variable scratch [::tcltest::makeDirectory lode_drive_[pid] [file dirname $probe]]

    # out_iol may differ from the hand figure by this share
    variable share 0.05
}

source [file join $drive_test::root char characterise.tcl]
source [file join $drive_test::root char netlist.tcl]
source [file join $drive_test::root tests figures.tcl]

# total width in um of the devices on a gate net, from the schematic
proc drive_test::width {cdl gate model} {
    set channel [open $cdl r]
    set total 0.0
    foreach line [split [read $channel] \n] {
        if {[regexp -nocase "^M\\S+\\s+\\S+\\s+$gate\\s+\\S+\\s+\\S+\\s+$model\\s+w=(\[0-9.\]+)u" $line -> w]} {
            set total [expr {$total + $w}]
        }
    }
    close $channel
    return $total
}

proc drive_test::fails {script} {
    list [catch {uplevel 1 $script} message] $message
}

test drive-1.1 {agreement just inside the share passes and just past it fails, above and below} -body {
    list [figure_within 10.49 10 0.05] [figure_within 10.51 10 0.05] \
        [figure_within 9.51 10 0.05] [figure_within 9.49 10 0.05]
} -result {1 0 1 0}

test drive-1.2 {a factor of 2 either way fails} -body {
    list [figure_within 20 10 0.05] [figure_within 5 10 0.05]
} -result {0 0}

test drive-1.3 {a missing or garbled figure fails} -body {
    list [drive_test::fails {figure_within "" 10 0.05}] [drive_test::fails {figure_within 10 1x0 0.05}]
} -result {{1 {not a figure: ''}} {1 {not a figure: '1x0'}}}

test drive-2.1 {the schematic's output NMOS is 200 um on ngate_n} -body {
    drive_test::width $drive_test::cdl ngate_n sg13_hv_nmos
} -result 200.0

# one 12.5 um finger of the output NMOS at VGS = VDDIO and VDS = 0.4 V gives
# the current per um; out_iol at tt must be that times the schematic's width
test drive-3.1 {out_iol at tt is the NMOS width times its current per um} -body {
    set corner [char::corner tt]
    set out [file join $drive_test::scratch iol]
    file mkdir $out
    set netlist [file join $out lode_pad_bidir.spice]
    set channel [open $netlist w]
    puts $channel [netlist::from_cdl $drive_test::cdl]
    close $channel

    set finger [join [list [char::header $corner "one output NMOS finger at tt" $netlist] \
        "vd d 0 0.4" "vg g 0 {vddio}" "xmn d g 0 0 sg13_hv_nmos w=12.5u l=0.6u ng=1" \
        ".control" "op" "let finger_ma = -i(vd) * 1000" {echo "finger_ma = $&finger_ma"} ".endc" ".end"] \n]
    set jobs [list [char::job $out tt finger $finger finger_ma] \
        [char::job $out tt out_dc [char::bench_deck $corner [file join $drive_test::root benches out_dc.sp] $netlist] iol_ma]]
    set results [char::simulate $jobs 2]

    set per_um [expr {[dict get $results tt/finger finger_ma] / 12.5}]
    set expected [expr {[drive_test::width $drive_test::cdl ngate_n sg13_hv_nmos] * $per_um}]
    set measured [dict get $results tt/out_dc iol_ma]
    puts [format "drive-3.1: %.4f mA per um times %g um gives %.2f mA; out_dc gives iol_ma %.2f mA" \
        $per_um [drive_test::width $drive_test::cdl ngate_n sg13_hv_nmos] $expected $measured]
    list [figure_within $measured $expected $drive_test::share] [expr {$measured >= 16}]
} -result {1 1}

cleanupTests
