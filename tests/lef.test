package require tcltest
namespace import ::tcltest::*

namespace eval lef_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable writer [file join $root lef write_lef.tcl]
    close [file tempfile probe]
    file delete $probe
    variable scratch [::tcltest::makeDirectory lode_lef_[pid] [file dirname $probe]]
    source [file join $root spec kit_geometry.tcl]
}

proc lef_test::write {args} {
    variable writer
    set status [catch {exec [info nameofexecutable] $writer {*}$args 2>@1} output]
    return [list $status [lindex [split $output \n] 0]]
}

proc lef_test::macro {path name} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp "MACRO $name\n(.*?)\nEND $name\n" $text -> body]} {
        error "no MACRO $name in $path"
    }
    return $body
}

test lef-1.1 {committed LEF equals a fresh one} -body {
    set fresh [file join $lef_test::scratch fresh.lef]
    lef_test::write $fresh
    set channel [open $fresh r]; set a [read $channel]; close $channel
    set channel [open [file join $lef_test::root lef lode_pads.lef] r]; set b [read $channel]; close $channel
    expr {$a eq $b}
} -result 1

test lef-1.2 {lode_pad_in has one port per kit band, and the pad pin on six layers} -body {
    set fresh [file join $lef_test::scratch bands.lef]
    lef_test::write $fresh
    set body [lef_test::macro $fresh lode_pad_in]
    set pads [regexp -inline {PIN pad\n.*?END pad} $body]
    list [expr {[regexp -all {PORT} $body] - 2 == [llength [dict get $lef_test::kit_geometry bands]]}] \
        [regexp -all {LAYER} [lindex $pads 0]] [regexp -all {SITE sg13g2_ioSite} $body]
} -result {1 6 1}

test lef-2.1 {no output path fails with its usage} -body {
    lef_test::write
} -result {1 {write_lef: usage: tclsh lef/write_lef.tcl OUT.lef}}

test lef-2.2 {an output folder that does not exist fails} -body {
    lindex [lef_test::write [file join $lef_test::scratch missing out.lef]] 0
} -result 1

cleanupTests
