# lode_pad_vddio: VDDIO supply pad with an RC-triggered rail clamp
#   the pad pin carries iovdd up a TopMetal2 strap to the iovdd bands; the
#   clamp NMOS straddles the gap between the lower iovss and iovdd bands, so
#   each source stripe reaches the iovss band and each drain stripe the
#   iovdd band straight above it; the inverters and the timer sit under the
#   iovdd and upper iovss bands, and the decoupling under the lowest band
lassign [dict get $cell_pins lode_pad_vddio size] width height
lassign [dict get $cell_pins lode_pad_vddio supply] supply kit_cell

# TopMetal2: the kit cell's bands and edge stubs, and the strap from the pad
# pin to the iovdd bands and across the gap between them, in two strips
# since TopMetal2 wider than 30 um needs slits
set topmetal2 [padlib::supply_topmetal2 $kit_geometry $kit_cell $supply {{8.0 36.0} {44.0 72.0}} 95.0]

padlib::boundary $width $height
padlib::bands $kit_geometry $width $topmetal2
padlib::via_stack m2 m7 {*}[dict get $kit_geometry pad_pin]

# decoupling under the lowest iovss band, its gate comb down to the pad pin
set decap [padlib::group hvn 2.0 4.4 iovss [list \
    [padlib::device decap hvn 6 20 10 iovdd down [padlib::alternate iovss iovss 6]]] 0.4 1.6]
foreach stub [dict get $decap stubs] {
    lassign $stub net x0 x1 y
    padlib::rect m2 $x0 2.5 $x1 $y
}
lassign [dict get $decap box] - - decap_x1 decap_y1
padlib::ring_to_m3 2.0 $decap_x1 [expr {$decap_y1 - 0.8}] $decap_y1

# clamp NMOS in two arrays of half its fingers, drains at both ends of each,
# gate combs on top; a tap stripe between the arrays, joined to the ring at
# the bottom, keeps every part of the N+ Activ within 20 um of a ptap (the
# kit's rule LU.b)
set clamp_y0 35.0
set clamp_y1 92.0
set clamp_nf 44
set clamp_gap 0.4
set stripe_gap 0.3
set stripe_w 0.6
padlib::tap_ring hvn 2.0 33.1 78.0 94.6
set x [expr {2.8 + $clamp_gap}]
set arrays {}
foreach half {left right} {
    set array [padlib::fingers hvn $x $clamp_y0 [expr {$clamp_nf / 2}] [expr {$clamp_y1 - $clamp_y0}] 0.6 comb top]
    lappend arrays $array
    set x [expr {[dict get $array x1] + 2 * $stripe_gap + $stripe_w}]
}
set clamp_x1 [dict get [lindex $arrays 1] x1]
if {$clamp_x1 + $clamp_gap > 77.2 + 1e-6} {
    error "lode_pad_vddio: the clamp's right array ends at $clamp_x1, less than $clamp_gap um from the ring"
}
set stripe_x0 [expr {[dict get [lindex $arrays 0] x1] + $stripe_gap}]
padlib::taps hvn [list [list $stripe_x0 33.1 [expr {$stripe_x0 + $stripe_w}] $clamp_y1]]
foreach array $arrays {
    foreach stripe [padlib::stripes $array] net [padlib::alternate iovdd iovss [expr {$clamp_nf / 2}]] {
        lassign $stripe a b
        set x0 [expr {$a + 0.15}]
        set x1 [expr {$b - 0.15}]
        padlib::via1 $x0 $clamp_y0 $x1 $clamp_y1
        if {$net eq "iovdd"} {
            padlib::via2 $x0 66.5 $x1 91.0
        } else {
            padlib::via2 $x0 35.0 $x1 59.5
        }
        padlib::claim $net $x0 $clamp_y0 $x1 $clamp_y1
    }
}

# the combs strapped as one on metal1, with a contact over every gate
lassign [dict get [lindex $arrays 0] comb] comb_x0 comb_y0
lassign [dict get [lindex $arrays 1] comb] - - comb_x1 comb_y1
foreach array $arrays {
    foreach gate [dict get $array gates] {
        set mid [expr {([lindex $gate 0] + [lindex $gate 1]) / 2.0}]
        padlib::rect pc [expr {$mid - 0.2}] [expr {$comb_y0 + 0.1}] [expr {$mid + 0.2}] [expr {$comb_y1 - 0.1}]
    }
}
padlib::rect m1 $comb_x0 [expr {$comb_y0 - 0.05}] $comb_x1 [expr {$comb_y1 + 0.05}]

# ring joined to the iovss band on both sides, and to the decoupling's ring
# below it
foreach {x0 x1} {2.0 2.8 77.2 78.0} {
    padlib::via1 $x0 35.0 $x1 59.5
    padlib::via2 $x0 35.0 $x1 59.5
}
padlib::rect m1 2.0 $decap_y1 $decap_x1 33.1

# the iovss bands are pieces of their own in every layer, and a ptap ring
# ties them only through the substrate, so metal2 joins the clamp's band to
# the upper one over the ring's right edge
padlib::riser iovss 77.2 78.0 35.0 133.5
padlib::via2 77.2 126.5 78.0 133.5

# inverter PMOS under the iovdd band, room on the left for the clamp gate
set ring_y0 96.4
set ring_y1 113.8
set row_p [padlib::group hvp 2.0 $ring_y0 iovdd [list \
    {spacer 2.4} \
    [padlib::device p3 hvp 16 12.5 0.5 n2 up [padlib::alternate ngate iovdd 16]] \
    [padlib::device p2 hvp 1 10 0.5 n1 up {n2 iovdd}] \
    [padlib::device p1 hvp 2 10 0.5 rc up {n1 iovdd n1}]] 0.4 1.05 [expr {$ring_y1 - $ring_y0}]]
padlib::nwell [dict get $row_p box]
lassign [dict get $row_p box] - - row_p_x1

# timer resistor: eight rhigh segments in a ptap ring, joined alternately
# at their bottom and top heads, iovdd at the first top head and rc at the last
set segment_l 12.5
set segments 8
set pitch 1.5
set rh_x0 [expr {$row_p_x1 + 2.2}]
set rh_x1 [expr {$rh_x0 + 1.6 + 2.4 + ($segments - 1) * $pitch + 0.5}]
padlib::tap_ring hvn $rh_x0 $ring_y0 $rh_x1 $ring_y1

# the ring's only iovss is the clamp's ring below it
padlib::rect m1 $rh_x0 94.6 $rh_x1 $ring_y0

set heads {}
for {set segment 0} {$segment < $segments} {incr segment} {
    set x [expr {$rh_x0 + 0.8 + 1.2 + $segment * $pitch}]
    lappend heads [padlib::resistor rhigh $x [expr {$ring_y0 + 0.8 + 1.2}] 0.5 $segment_l]
}
for {set segment 0} {$segment < $segments - 1} {incr segment} {
    set end [expr {$segment % 2 ? 1 : 0}]
    lassign [lindex $heads $segment $end] x0 y0
    lassign [lindex $heads [expr {$segment + 1}] $end] - - x1 y1
    padlib::rect m1 $x0 $y0 $x1 $y1
}
foreach segment [list 0 [expr {$segments - 1}]] {
    lassign [lindex $heads $segment 1] x0 y0 x1
    set patch [list [expr {$x0 - 0.07}] $y0 [expr {$x0 + 0.53}] [expr {$y0 + 0.6}]]
    padlib::via1 {*}$patch
    if {$segment == 0} {
        padlib::via2 {*}$patch
    } else {
        lassign $patch px0 py0 px1
        padlib::riser rc $px0 $px1 $py0 $ring_y1
        set rc_stub [list rc $px0 $px1 $ring_y1]
    }
}

# inverter NMOS and the timer capacitor under the upper iovss band
set channel_y0 $ring_y1
set channel_y1 [expr {$channel_y0 + 6.0}]
set row_n [padlib::group hvn 2.0 $channel_y1 iovss [list \
    [padlib::device n3 hvn 4 10 0.6 n2 down [padlib::alternate ngate iovss 4]] \
    [padlib::device n2 hvn 4 10 0.6 n1 down [padlib::alternate n2 iovss 4]] \
    [padlib::device n1 hvn 1 4 0.6 rc down {n1 iovss}] \
    [padlib::device timer hvn 4 10 9.5 rc down [padlib::alternate iovss iovss 4]]] 0.4 1.05]
lassign [dict get $row_n box] - - row_n_x1 row_n_y1
padlib::ring_to_m3 2.0 $row_n_x1 [expr {$row_n_y1 - 0.8}] $row_n_y1

# clamp gate up from the comb into the channel, beside the PMOS
set channels [dict create c1 [list $channel_y0 $channel_y1]]
set extra [padlib::risers $channels [list [list ngate [list $comb_y0 c1] $comb_x0 12.0]] 1.0]
lassign [lindex [dict get $extra c1 below] 0] - gate_x0 gate_x1
padlib::via1 $gate_x0 [expr {$comb_y0 - 0.05}] $gate_x1 [expr {$comb_y1 + 0.05}]
padlib::ring_to_m3 2.0 $row_p_x1 $ring_y0 [expr {$ring_y0 + 0.8}]

# channel between the rows
set below [concat [dict get $row_p stubs] [list $rc_stub] [dict get $extra c1 below]]
set above [dict get $row_n stubs]
padlib::route_channel $channel_y0 $channel_y1 $below $above

padlib::band_pins $kit_geometry $width $band_pins
