package require tcltest
namespace import ::tcltest::*

namespace eval padlib_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $padlib_test::root layout padlib.tcl]

# record shapes in place of painting them, since magic is not loaded here
proc padlib::rect {type x0 y0 x1 y1} {
    variable painted
    lappend painted [list $type [snap $x0] [snap $y0] [snap $x1] [snap $y1]]
}

proc padlib_test::reset {} {
    set ::padlib::claims {}
    set ::padlib::spans {}
    set ::padlib::painted {}
}

proc padlib_test::painted {type} {
    return [lsearch -all -inline -index 0 $::padlib::painted $type]
}

test padlib-1.1 {stubs of two nets 0.31 apart are accepted, in both orders} -setup {
    padlib_test::reset
} -body {
    padlib::claim a 0 0 1 5
    padlib::claim b 1.31 0 2 5
    padlib_test::reset
    padlib::claim b 1.31 0 2 5
    padlib::claim a 0 0 1 5
    llength $::padlib::claims
} -result 2

test padlib-1.2 {stubs of two nets 0.29 apart are refused, in both orders} -setup {
    padlib_test::reset
} -body {
    padlib::claim a 0 0 1 5
    set first [catch {padlib::claim b 1.29 0 2 5} message]
    padlib_test::reset
    padlib::claim b 1.29 0 2 5
    set second [catch {padlib::claim a 0 0 1 5}]
    list $first $second [string match "stub of b at *meets a at*" $message]
} -result {1 1 1}

test padlib-1.3 {stubs of one net may overlap} -setup {
    padlib_test::reset
} -body {
    padlib::claim a 0 0 1 5
    padlib::claim a 0.5 4 1.5 8
    llength $::padlib::claims
} -result 2

test padlib-1.4 {ends 0.29 apart in y are refused} -setup {
    padlib_test::reset
} -body {
    padlib::claim a 0 0 1 5
    catch {padlib::claim b 0 5.29 1 8}
} -result 1

test padlib-2.1 {route joins stubs of one net on one track} -setup {
    padlib_test::reset
} -body {
    padlib::route {{sn 1 1.7 10} {sn 6 6.7 20}} {sn {track 14 14.5}}
    padlib::draw_tracks
    padlib_test::painted m1
} -result {{m1 1.000 14.000 1.700 14.500} {m1 6.000 14.000 6.700 14.500} {m1 1.000 14.000 6.700 14.500}}

test padlib-2.2 {route refuses a net with no track} -setup {
    padlib_test::reset
} -body {
    padlib::route {{rx 1 1.7 10}} {sn {track 14 14.5}}
} -returnCodes error -result {route: no track for rx}

test padlib-2.3 {route refuses an unknown target kind} -setup {
    padlib_test::reset
} -body {
    padlib::route {{rx 1 1.7 10}} {rx {via3 14 14.5}}
} -returnCodes error -result {route: unknown target via3 for rx}

test padlib-3.1 {ring via patches keep clear of a stub crossing the edge} -setup {
    padlib_test::reset
} -body {
    padlib::claim rx_n 18.15 120 18.85 140
    padlib::ring_to_m3 14.0 24.0 127.0 127.8
    lmap shape [padlib_test::painted via2] {lindex $shape 1}
} -result {14.550 16.550 20.550 22.550}

test padlib-4.1 {via stack refuses an area too small for its cut} -setup {
    padlib_test::reset
} -body {
    padlib::via_stack m5 m6 0 0 1 1
} -returnCodes error -match glob -result {via_stack: * too small for via5}

cleanupTests
