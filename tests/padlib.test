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
    set ::padlib::reserved {}
    set ::padlib::spans {}
    set ::padlib::track_vias {}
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
} -result {{m1 1.000 14.000 6.700 14.500} {m1 1.000 14.000 1.700 14.500} {m1 6.000 14.000 6.700 14.500}}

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

# tracks of a channel 0 to 10 by net, as {kind y0}
proc padlib_test::tracks {targets} {
    set result {}
    dict for {net target} $targets {
        if {[lindex $target 0] eq "split"} {
            lappend result $net [list split [lrange [lindex $target 1] 0 1] [lrange [lindex $target 2] 0 1]]
        } else {
            lappend result $net [lrange $target 0 1]
        }
    }
    return [lsort -stride 2 $result]
}

test padlib-5.1 {nets whose stubs do not meet in x share the lowest track} -body {
    padlib_test::tracks [padlib::channel 0 10 {{a 1 1.4 0}} {{b 3 3.4 10}} {} 1.0]
} -result {a {track 0.6} b {track 0.6}}

test padlib-5.2 {a stub from below under one from above puts its net lower, in both orders} -body {
    list [padlib_test::tracks [padlib::channel 0 10 {{a 1 1.4 0}} {{b 1.2 1.6 10}} {} 1.0]] \
        [padlib_test::tracks [padlib::channel 0 10 {{b 1 1.4 0}} {{a 1.2 1.6 10}} {} 1.0]]
} -result {{a {track 0.6} b {track 1.6}} {a {track 1.6} b {track 0.6}}}

test padlib-5.3 {stubs 0.31 apart in x set no order, and the left edge goes first; 0.29 apart set one} -body {
    list [padlib_test::tracks [padlib::channel 0 10 {{a 5 5.4 0}} {{b 0 0.4 10} {b 5.71 6.1 10}} {} 1.0]] \
        [padlib_test::tracks [padlib::channel 0 10 {{a 5 5.4 0}} {{b 0 0.4 10} {b 5.69 6.1 10}} {} 1.0]]
} -result {{a {track 1.6} b {track 0.6}} {a {track 0.6} b {track 1.6}}}

test padlib-5.4 {stubs that cross in a cycle split one net onto two tracks} -body {
    padlib_test::tracks [padlib::channel 0 10 {{a 1 1.4 0} {b 5 5.4 0}} {{b 1 1.4 10} {a 5 5.4 10}} {} 1.0]
} -result {a {split {track 0.6} {track 2.6}} b {track 1.6}}

test padlib-5.5 {a channel one track short fails, naming what is left over} -body {
    padlib::channel 0 2.5 {{a 1 1.4 0} {b 3 3.4 0}} {{b 1 1.4 2.5} {c 3 3.4 2.5}} {} 1.0
} -returnCodes error -match glob -result {channel 0 2.5: needs more than 1 tracks; left over: *}

test padlib-5.6 {in a metal3 gap a second net at the same x takes the metal3 track of that level} -body {
    padlib_test::tracks [padlib::channel 0 10 {{a 1 1.4 0}} {{b 2 2.4 10}} {-1 11} 1.0]
} -result {a {track 0.6} b {track 0.6}}

test padlib-5.7 {in a metal3 gap, nets whose spans overlap share a level on both layers} -body {
    padlib_test::tracks [padlib::channel 0 10 {{a 1 1.4 0} {a 6 6.4 0}} {{b 3 3.4 10}} {-1 11} 1.0]
} -result {a {track 0.6} b {track3 0.6}}

test padlib-5.8 {without a gap those nets take two levels} -body {
    padlib_test::tracks [padlib::channel 0 10 {{a 1 1.4 0} {a 6 6.4 0}} {{b 3 3.4 10}} {} 1.0]
} -result {a {track 0.6} b {track 1.6}}

test padlib-6.1 {a column is the free one nearest to near, on either side of a claim} -setup {
    padlib_test::reset
} -body {
    padlib::claim a 5 0 6 10
    list [padlib::free_column b 0 10 0 20 0.4 5.2] [padlib::free_column b 0 10 0 20 0.4 5.8]
} -result {4.300 6.300}

test padlib-6.2 {a claim of the same net does not block its column} -setup {
    padlib_test::reset
} -body {
    padlib::claim a 5 0 6 10
    padlib::free_column a 0 10 0 20 0.4 5.2
} -result 5.200

test padlib-6.3 {a claim out of the span in y does not block, one 0.29 from it does} -setup {
    padlib_test::reset
} -body {
    padlib::claim a 5 11 6 20
    set first [padlib::free_column b 0 10.7 0 20 0.4 5.2]
    set second [padlib::free_column b 0 10.72 0 20 0.4 5.2]
    list $first $second
} -result {5.200 4.300}

test padlib-6.4 {no free column fails} -setup {
    padlib_test::reset
} -body {
    padlib::claim a 0 0 10 10
    padlib::free_column b 0 10 1 9 0.4
} -returnCodes error -result {free_column: no column for b from y 0 to 10 between x 1 and 9}

test padlib-7.1 {a riser's spans take columns and add stubs to the channels they join} -setup {
    padlib_test::reset
} -body {
    set extra [padlib::risers {low {0 5} high {20 25}} {{n {low high} 0 10 3}}]
    list [dict get $extra low above] [dict get $extra high below] [lindex $::padlib::claims 0]
} -result {{{n 3.000 3.4 5}} {{n 3.000 3.4 20}} {n 3.000 5 3.4 20}}

test padlib-7.2 {a riser that runs downwards fails} -setup {
    padlib_test::reset
} -body {
    padlib::risers {low {0 5} high {20 25}} {{n {high low} 0 10}}
} -returnCodes error -result {risers: n runs from high down to low}

test padlib-7.3 {a second riser keeps clear of the first one's ends in the channels} -setup {
    padlib_test::reset
} -body {
    padlib::risers {low {0 5} high {20 25}} {{n {low high} 0 10 3} {m {low high} 0 10 3}}
    lmap claim $::padlib::claims {lindex $claim 1}
} -result {3.000 2.300}

test padlib-8.1 {a split net's tracks are joined by a column within both tracks' spans} -setup {
    padlib_test::reset
} -body {
    set below {{a 1 1.4 0} {b 5 5.4 0}}
    set above {{b 1 1.4 10} {a 5 5.4 10}}
    set targets [padlib::channel 0 10 $below $above {} 1.0]
    padlib::route $below $targets below
    padlib::route $above $targets above
    padlib::join_splits $targets $below $above
    set join [lindex $::padlib::claims end]
    list [lindex $join 0] [expr {[lindex $join 1] >= 1 && [lindex $join 3] <= 5.4}]
} -result {a 1}

test padlib-9.1 {tracks of two nets at one height are drawn apart} -setup {
    padlib_test::reset
} -body {
    padlib::route {{a 1 1.4 0}} {a {track 2 2.5}}
    padlib::route {{b 3 3.4 0} {b 6 6.4 0}} {b {track 2 2.5}}
    padlib::draw_tracks
    lsort [lmap shape [padlib_test::painted m1] {expr {[lindex $shape 4] eq "2.500" ? [lrange $shape 1 3] : [continue]}}]
} -result {{1.000 2.000 1.400} {1.000 2.000 1.400} {3.000 2.000 3.400} {3.000 2.000 6.400} {6.000 2.000 6.400}}

test padlib-9.2 {via patches on one track 0.34 apart are drawn as one, 0.36 apart as two} -setup {
    padlib_test::reset
} -body {
    padlib::route {{a 1 1.4 0} {a 1.74 2.1 0} {a 4 4.4 0} {a 4.76 5.1 0}} {a {track 2 2.5}}
    padlib::draw_tracks
    lmap shape [padlib_test::painted via1] {lrange $shape 1 3}
} -result {{1.050 2.050 2.050} {4.050 2.050 4.350} {4.810 2.050 5.050}}

test padlib-9.3 {via patches of two nets on one track are never drawn as one} -setup {
    padlib_test::reset
} -body {
    padlib::track_via a via1 1 2 1.4 2.5
    padlib::track_via b via1 1.5 2 1.9 2.5
    padlib::draw_tracks
    lsort [lmap shape [padlib_test::painted via1] {lrange $shape 1 3}]
} -result {{1.050 2.050 1.350} {1.550 2.050 1.850}}

test padlib-10.1 {a device narrower than 0.8 um keeps its via patch clear of the far ring edge} -setup {
    padlib_test::reset
} -body {
    set group [padlib::group hvn 0 0 iovss {{name k flavour hvn nf 1 w 0.3 l 2 gate b side down nets {a iovss} sd 0.6 drain_sd 0.6}} 0.4 1.05]
    lassign [dict get $group box] - - - y1
    set top 0
    foreach shape [padlib_test::painted via1] {
        set top [expr {max($top, [lindex $shape 4])}]
    }
    list $y1 [expr {$top < $y1 - 0.8 - 0.18}]
} -result {4.2 1}

test padlib-10.2 {a contact on a 0.3 um stripe keeps the least enclosure and the least height} -setup {
    padlib_test::reset
} -body {
    padlib::fingers hvn 0 0 1 0.3 2 sd 0.6 drain_sd 0.6
    lmap shape [padlib_test::painted hvndc] {format %.2f [expr {[lindex $shape 4] - [lindex $shape 2]}]}
} -result {0.16 0.16}

test padlib-10.3 {a one-finger device gated by its ring's supply has its comb and tie over the contact} -setup {
    padlib_test::reset
} -body {
    padlib::device_row hvn 0 0 10 6 iovss {{name g x 1.05 flavour hvn nf 1 w 1 l 0.6 gate iovss side up nets {d iovss} sd 0.6 drain_sd 0.6}}
    set contact [lindex [padlib_test::painted pc] 0]
    set covered 0
    foreach type {poly m1} {
        foreach shape [padlib_test::painted $type] {
            lassign $shape - x0 y0 x1 y1
            if {$x0 <= [lindex $contact 1] && $x1 >= [lindex $contact 3] &&
                $y0 <= [lindex $contact 2] && $y1 >= [lindex $contact 4]} {
                incr covered
                break
            }
        }
    }
    set covered
} -result 2

test padlib-11.1 {device widths: stripes, gates and a gate contact unless the gate is the supply} -body {
    list [padlib::device_width {nf 2 w 5 l 0.6 gate x sd 0.6 drain_sd 0.6} iovss] \
        [padlib::device_width {nf 2 w 5 l 0.6 gate iovss sd 0.6 drain_sd 0.6} iovss]
} -result {4.05 3.0}

test padlib-11.2 {a group is as tall as its tallest device and its far margin} -setup {
    padlib_test::reset
} -body {
    set signal [padlib::group hvn 0 0 iovss {{name a flavour hvn nf 1 w 2 l 0.6 gate g side up nets {x iovss}}}]
    padlib_test::reset
    set supply [padlib::group hvn 0 0 iovss {{name b flavour hvn nf 2 w 2 l 0.6 gate iovss side up nets {x iovss x}}}]
    list [format %.2f [lindex [dict get $signal box] 3]] [format %.2f [lindex [dict get $supply box] 3]]
} -result {5.90 7.20}

cleanupTests
