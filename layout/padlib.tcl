namespace eval padlib {
    variable grid 0.005

    # magic types per device flavour
    variable flavours {
        hvn {gate hvnmos diff hvndiff contact hvndc tap hvptap tapc hvptapc}
        hvp {gate hvpmos diff hvpdiff contact hvpdc tap hvntap tapc hvntapc}
        lvn {gate nmos diff ndiff contact ndc tap ptap tapc ptapc}
        lvp {gate pmos diff pdiff contact pdc tap ntap tapc ntapc}
    }

    # metal and cut names, lowest first
    variable metals {m1 m2 m3 m4 m5 m6 m7}
    variable cuts {via1 via2 via3 via4 via5 via6}
    variable layer_names {Metal1 m1 Metal2 m2 Metal3 m3 Metal4 m4 Metal5 m5 TopMetal1 m6 TopMetal2 m7}

    # least cut area that magic fills with one cut at least
    variable cut_min {via1 0.29 via2 0.29 via3 0.29 via4 0.29 via5 0.62 via6 1.2}

    # routing state of the cell being drawn
    variable claims {}
    variable spans {}
    variable stub_space 0.3
}

proc padlib::snap {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc padlib::rect {type x0 y0 x1 y1} {
    box values [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    paint $type
}

proc padlib::magic_layer {name} {
    variable layer_names
    if {[dict exists $layer_names $name]} {
        return [dict get $layer_names $name]
    }
    return $name
}

proc padlib::pin {name type x0 y0 x1 y1 {direction inout} {use signal}} {
    box values [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    label $name c [magic_layer $type]
    port make
    port $name class $direction
    port $name use $use
}

# via stack between two metals over one rectangle; each metal in between covers it
proc padlib::via_stack {from to x0 y0 x1 y1} {
    variable metals
    variable cuts
    variable cut_min
    set low [lsearch $metals [magic_layer $from]]
    set high [lsearch $metals [magic_layer $to]]
    for {set level $low} {$level <= $high} {incr level} {
        rect [lindex $metals $level] $x0 $y0 $x1 $y1
    }
    for {set level $low} {$level < $high} {incr level} {
        set cut [lindex $cuts $level]
        set inset [cut_inset $cut]
        if {$x1 - $x0 - 2 * $inset < [dict get $cut_min $cut] ||
            $y1 - $y0 - 2 * $inset < [dict get $cut_min $cut]} {
            error "via_stack: $x0 $y0 $x1 $y1 too small for $cut"
        }
        rect $cut [expr {$x0 + $inset}] [expr {$y0 + $inset}] \
            [expr {$x1 - $inset}] [expr {$y1 - $inset}]
    }
}

# cut areas sit inside both metals so their enclosure rules hold at any size
proc padlib::cut_inset {cut} {
    return [dict get {via1 0.05 via2 0.05 via3 0.05 via4 0.05 via5 0.4 via6 0.5} $cut]
}

# closed tap ring, outer edge x0 y0 x1 y1, diffusion width w, metal1 over it
proc padlib::tap_ring {flavour x0 y0 x1 y1 {w 0.8}} {
    variable flavours
    set tap [dict get $flavours $flavour tap]
    set tapc [dict get $flavours $flavour tapc]
    foreach {a b c d} [list \
            $x0 $y0 $x1 [expr {$y0 + $w}] \
            $x0 [expr {$y1 - $w}] $x1 $y1 \
            $x0 $y0 [expr {$x0 + $w}] $y1 \
            [expr {$x1 - $w}] $y0 $x1 $y1] {
        rect $tap $a $b $c $d
        rect m1 $a $b $c $d
    }
    set inset 0.1
    foreach {a b c d} [list \
            $x0 $y0 $x1 [expr {$y0 + $w}] \
            $x0 [expr {$y1 - $w}] $x1 $y1 \
            $x0 $y0 [expr {$x0 + $w}] $y1 \
            [expr {$x1 - $w}] $y0 $x1 $y1] {
        rect $tapc [expr {$a + $inset}] [expr {$b + $inset}] \
            [expr {$c - $inset}] [expr {$d - $inset}]
    }
}

# a row of vertical gate fingers with shared source and drain stripes
#   stripes run left to right: drain, source, drain, ... so both ends are drains
#   returns a dict with the x ranges of drain and source stripes and the gate comb
proc padlib::fingers {flavour x0 y0 nf w l args} {
    variable flavours
    set options [dict merge {sd 1.0 drain_sd 1.0 comb top comb_gap 0.5 comb_h 0.6} $args]
    dict with options {}
    set gate [dict get $flavours $flavour gate]
    set diff [dict get $flavours $flavour diff]
    set contact [dict get $flavours $flavour contact]
    set y1 [expr {$y0 + $w}]

    set x $x0
    set drains {}
    set sources {}
    set gates {}
    for {set finger 0} {$finger <= $nf} {incr finger} {
        set width [expr {$finger % 2 == 0 ? $drain_sd : $sd}]
        set stripe [list $x [expr {$x + $width}]]
        if {$finger % 2 == 0} {
            lappend drains $stripe
        } else {
            lappend sources $stripe
        }
        rect $diff $x $y0 [expr {$x + $width}] $y1
        rect $contact [expr {$x + 0.2}] [expr {$y0 + 0.1}] \
            [expr {$x + $width - 0.2}] [expr {$y1 - 0.1}]
        rect m1 [expr {$x + 0.1}] $y0 [expr {$x + $width - 0.1}] $y1
        set x [expr {$x + $width}]
        if {$finger < $nf} {
            lappend gates [list $x [expr {$x + $l}]]
            rect $gate $x $y0 [expr {$x + $l}] $y1
            set x [expr {$x + $l}]
        }
    }
    set x1 $x

    # gate ends and comb
    set ext 0.3
    if {$comb eq "top"} {
        set comb_y0 [expr {$y1 + $comb_gap}]
    } else {
        set comb_y0 [expr {$y0 - $comb_gap - $comb_h}]
    }
    set comb_y1 [expr {$comb_y0 + $comb_h}]
    foreach g $gates {
        lassign $g a b
        if {$comb eq "top"} {
            rect poly $a $y1 $b $comb_y0
            rect poly $a [expr {$y0 - $ext}] $b $y0
        } else {
            rect poly $a $comb_y1 $b $y0
            rect poly $a $y1 $b [expr {$y1 + $ext}]
        }
    }
    rect poly [lindex $gates 0 0] $comb_y0 [lindex $gates end 1] $comb_y1

    return [dict create x0 $x0 x1 $x1 y0 $y0 y1 $y1 drains $drains sources $sources \
        gates $gates comb [list [lindex $gates 0 0] $comb_y0 [lindex $gates end 1] $comb_y1]]
}

# rppd standing upright: head contact at the bottom, body of w by l above it
#   returns the metal1 terminals {bottom top}
proc padlib::rppd {x0 y0 w l} {
    set head 0.43
    set body_y0 [expr {$y0 + $head}]
    set body_y1 [expr {$body_y0 + $l}]
    set x1 [expr {$x0 + $w}]
    rect poly $x0 $y0 $x1 $body_y0
    rect poly $x0 $body_y1 $x1 [expr {$body_y1 + $head}]
    rect rppd $x0 $body_y0 $x1 $body_y1
    set terminals {}
    foreach cy [list [expr {$y0 + 0.07}] [expr {$body_y1 + 0.2}]] {
        rect pc [expr {$x0 + 0.07}] $cy [expr {$x1 - 0.07}] [expr {$cy + 0.16}]
        set m [list [expr {$x0 + 0.02}] [expr {$cy - 0.04}] [expr {$x1 - 0.02}] [expr {$cy + 0.2}]]
        rect m1 {*}$m
        lappend terminals $m
    }
    return $terminals
}

# rail bands of the kit across a cell of the given width, joined layer to layer
#   stubs: {net x0 y0 x1 y1} topmetal2 rectangles that replace the whole bands of that net
proc padlib::bands {geometry width {topmetal2 {}}} {
    set bands [dict get $geometry bands]
    foreach band $bands {
        lassign $band net layer y0 y1
        if {$layer eq "TopMetal2" && $topmetal2 ne ""} continue
        rect [magic_layer $layer] 0 $y0 $width $y1
    }
    foreach stub $topmetal2 {
        lassign $stub net x0 y0 x1 y1
        rect m7 $x0 $y0 $x1 $y1
    }

    # vdd and vss change places between metal3 and metal4, so each metal4 band
    # reaches into the gap over its own metal3 band, vdd on the left half and
    # vss on the right half
    set half [expr {$width / 2.0}]
    foreach net {vdd vss} x0 [list 0.5 [expr {$half + 0.5}]] x1 [list [expr {$half - 0.5}] [expr {$width - 0.5}]] {
        set m3 [lsearch -inline -index 0 [lsearch -all -inline -index 1 $bands Metal3] $net]
        set m4 [lsearch -inline -index 0 [lsearch -all -inline -index 1 $bands Metal4] $net]
        lassign $m3 - - m3y0 m3y1
        lassign $m4 - - m4y0 m4y1
        if {$m4y0 < $m3y1 && $m4y1 > $m3y0} continue
        if {$m4y1 <= $m3y0} {
            set top [expr {[band_edge $bands Metal4 $m4y1 above] - 0.65}]
            rect m4 $x0 $m4y1 $x1 $top
            band_cuts Metal3 Metal4 $x0 $m3y0 $x1 $top
        } else {
            set bottom [expr {[band_edge $bands Metal4 $m4y0 below] + 0.65}]
            rect m4 $x0 $bottom $x1 $m4y0
            band_cuts Metal3 Metal4 $x0 $bottom $x1 $m3y1
        }
    }

    # cuts wherever one net's bands overlap on neighbouring layers
    set order {Metal3 Metal4 Metal5 TopMetal1 TopMetal2}
    foreach lower [lrange $order 0 end-1] upper [lrange $order 1 end] {
        foreach a $bands {
            lassign $a net layer ay0 ay1
            if {$layer ne $lower} continue
            foreach b $bands {
                lassign $b bnet blayer by0 by1
                if {$blayer ne $upper || $bnet ne $net} continue
                set y0 [expr {max($ay0, $by0)}]
                set y1 [expr {min($ay1, $by1)}]
                if {$y1 - $y0 < 1.0} continue
                if {$upper eq "TopMetal2" && $topmetal2 ne ""} {
                    foreach stub $topmetal2 {
                        lassign $stub snet sx0 sy0 sx1 sy1
                        if {$snet eq $net && $sy0 < $y1 && $sy1 > $y0} {
                            band_cuts $lower $upper $sx0 [expr {max($y0, $sy0)}] $sx1 [expr {min($y1, $sy1)}]
                        }
                    }
                } else {
                    band_cuts $lower $upper 0 $y0 $width $y1
                }
            }
        }
    }
}

# nearest band edge on one layer above or below y
proc padlib::band_edge {bands layer y side} {
    set best ""
    foreach band $bands {
        lassign $band - blayer y0 y1
        if {$blayer ne $layer} continue
        if {$side eq "above" && $y0 > $y && ($best eq "" || $y0 < $best)} {set best $y0}
        if {$side eq "below" && $y1 < $y && ($best eq "" || $y1 > $best)} {set best $y1}
    }
    if {$best eq ""} {
        error "band_edge: no $layer band $side $y"
    }
    return $best
}

# cut strips across one overlap, clear of the cell edges
proc padlib::band_cuts {lower upper x0 y0 x1 y1} {
    variable metals
    variable cuts
    set cut [lindex $cuts [lsearch $metals [magic_layer $lower]]]
    set inset [expr {[cut_inset $cut] + 0.3}]
    box values [snap [expr {$x0 + $inset}]]um [snap [expr {$y0 + $inset}]]um \
        [snap [expr {$x1 - $inset}]]um [snap [expr {$y1 - $inset}]]um
    paint $cut
}

# pad pin: metal2 to topmetal2 over one rectangle, stacked
proc padlib::pad_pin {name x0 y0 x1 y1} {
    via_stack m2 m7 $x0 $y0 $x1 $y1
    pin $name m2 $x0 $y0 $x1 $y1
}

# cell boundary, which magic writes as prBoundary only for a fixed bounding box
#   the property is read in the current units, here microns
proc padlib::boundary {x1 y1} {
    property FIXED_BBOX [list 0 0 [snap $x1] [snap $y1]]
}

# metal1 to metal2 contact patch
proc padlib::via1 {x0 y0 x1 y1} {
    rect m1 $x0 $y0 $x1 $y1
    rect m2 $x0 $y0 $x1 $y1
    rect via1 [expr {$x0 + 0.05}] [expr {$y0 + 0.05}] [expr {$x1 - 0.05}] [expr {$y1 - 0.05}]
}

# metal2 to metal3 contact patch
proc padlib::via2 {x0 y0 x1 y1} {
    rect m2 $x0 $y0 $x1 $y1
    rect m3 $x0 $y0 $x1 $y1
    rect via2 [expr {$x0 + 0.05}] [expr {$y0 + 0.05}] [expr {$x1 - 0.05}] [expr {$y1 - 0.05}]
}

# stripes of a finger array in x order, each {x0 x1}
proc padlib::stripes {array} {
    return [lsort -real -index 0 [concat [dict get $array drains] [dict get $array sources]]]
}

# a row of devices inside one tap ring
#   ring: flavour and outer box of the tap ring, whose net is supply
#   each device is a dict: name x flavour nf w l nets (one per stripe, left
#   to right) gate side (up or down, where its signal stubs leave the ring)
#   a device whose gate is the supply has its comb on the far side of the
#   ring and tied to the ring; supply stripes run on metal1 to the far side
#   returns the stubs still to be routed, each {net x0 x1 y}, where y is the
#   stub's end at the ring edge on its side
proc padlib::device_row {ring_flavour x0 y0 x1 y1 supply devices} {
    tap_ring $ring_flavour $x0 $y0 $x1 $y1
    set margin 2.6
    set stubs {}
    foreach device $devices {
        dict with device {}
        set far [expr {$side eq "up" ? "down" : "up"}]
        if {$side eq "down"} {
            set array_y0 [expr {$y0 + $margin}]
        } else {
            set array_y0 [expr {$y1 - $margin - $w}]
        }
        set comb_side [expr {$gate eq $supply ? $far : $side}]
        set comb [expr {$comb_side eq "up" ? "top" : "bottom"}]
        set options [dict filter $device key sd drain_sd]
        set array [fingers $flavour $x $array_y0 $nf $w $l {*}$options comb $comb]
        set stripes [stripes $array]
        if {[llength $stripes] != [llength $nets]} {
            error "device_row: $name has [llength $stripes] stripes and [llength $nets] nets"
        }
        set array_y1 [expr {$array_y0 + $w}]
        set ring_inner [expr {$far eq "up" ? $y1 - 0.8 : $y0 + 0.8}]
        set ring_edge [expr {$side eq "up" ? $y1 : $y0}]
        lassign [dict get $array comb] cx0 cy0 cx1 cy1

        # gate
        if {$gate eq $supply} {
            foreach s $stripes net $nets {
                lassign $s a b
                if {$net ne $supply} continue
                set mid [expr {($a + $b) / 2.0}]
                rect pc [expr {$mid - 0.2}] [expr {$cy0 + 0.1}] [expr {$mid + 0.2}] [expr {$cy1 - 0.1}]
            }
            if {$far eq "up"} {
                rect m1 $cx0 $cy0 $cx1 $ring_inner
            } else {
                rect m1 $cx0 $ring_inner $cx1 $cy1
            }
        } else {
            set px0 [expr {[dict get $array x1] + 0.35}]
            set px1 [expr {$px0 + 0.7}]
            rect poly $cx1 $cy0 $px1 $cy1
            rect pc [expr {$px0 + 0.15}] [expr {$cy0 + 0.1}] [expr {$px1 - 0.15}] [expr {$cy1 - 0.1}]
            via1 $px0 [expr {$cy0 - 0.05}] $px1 [expr {$cy1 + 0.05}]
            set stub_y [expr {$side eq "up" ? $cy1 + 0.05 : $cy0 - 0.05}]
            rect m2 $px0 [expr {min($stub_y, $ring_edge)}] $px1 [expr {max($stub_y, $ring_edge)}]
            lappend stubs [list $gate $px0 $px1 $ring_edge]
        }

        # stripes
        foreach s $stripes net $nets {
            lassign $s a b
            if {$net eq $supply} {
                if {$far eq "up"} {
                    rect m1 [expr {$a + 0.1}] $array_y1 [expr {$b - 0.1}] $ring_inner
                } else {
                    rect m1 [expr {$a + 0.1}] $ring_inner [expr {$b - 0.1}] $array_y0
                }
                continue
            }
            set sx0 [expr {$a + 0.15}]
            set sx1 [expr {$b - 0.15}]
            if {$side eq "up"} {
                via1 $sx0 [expr {$array_y1 - 0.8}] $sx1 [expr {$array_y1 - 0.1}]
                rect m2 $sx0 [expr {$array_y1 - 0.8}] $sx1 $ring_edge
            } else {
                via1 $sx0 [expr {$array_y0 + 0.1}] $sx1 [expr {$array_y0 + 0.8}]
                rect m2 $sx0 $ring_edge $sx1 [expr {$array_y0 + 0.8}]
            }
            lappend stubs [list $net $sx0 $sx1 $ring_edge]
        }
    }
    return $stubs
}

# metal2 stubs of different nets keep their spacing; a stub that would meet
# another net is an error, since magic would merge the two silently
proc padlib::claim {net x0 y0 x1 y1} {
    variable claims
    variable stub_space
    foreach other $claims {
        lassign $other other_net ox0 oy0 ox1 oy1
        if {$other_net ne $net && [near $x0 $y0 $x1 $y1 $ox0 $oy0 $ox1 $oy1 $stub_space]} {
            error "stub of $net at $x0 $y0 $x1 $y1 meets $other_net at $ox0 $oy0 $ox1 $oy1"
        }
    }
    lappend claims [list $net $x0 $y0 $x1 $y1]
}

proc padlib::near {x0 y0 x1 y1 ox0 oy0 ox1 oy1 space} {
    return [expr {$x0 < $ox1 + $space && $ox0 < $x1 + $space &&
        $y0 < $oy1 + $space && $oy0 < $y1 + $space}]
}

# stubs to metal1 tracks {track y0 y1}, or to a ring edge or a band
# {via1 y0 y1} or {via2 y0 y1}; tracks are drawn once every stub is in
proc padlib::route {stubs targets} {
    foreach stub $stubs {
        lassign $stub net x0 x1 y
        if {![dict exists $targets $net]} {
            error "route: no track for $net"
        }
        lassign [dict get $targets $net] kind ty0 ty1
        set y0 [expr {min($y, $ty0)}]
        set y1 [expr {max($y, $ty1)}]
        claim $net $x0 $y0 $x1 $y1
        rect m2 $x0 $y0 $x1 $y1
        switch -- $kind {
            via2 {via2 $x0 $ty0 $x1 $ty1}
            via1 {via1 $x0 $ty0 $x1 $ty1}
            track {
                via1 $x0 $ty0 $x1 $ty1
                track_span [list $ty0 $ty1] $x0 $x1
            }
            default {error "route: unknown target $kind for $net"}
        }
    }
}

proc padlib::track_span {track args} {
    variable spans
    dict lappend spans $track {*}$args
}

proc padlib::draw_tracks {} {
    variable spans
    dict for {track xs} $spans {
        lassign $track y0 y1
        rect m1 [tcl::mathfunc::min {*}$xs] $y0 [tcl::mathfunc::max {*}$xs] $y1
    }
    set spans {}
}

# via1 and via2 patches along a ring edge under a metal3 band, clear of
# every claimed stub
proc padlib::ring_to_m3 {x0 x1 y0 y1} {
    variable claims
    variable stub_space
    for {set x [expr {$x0 + 0.5}]} {$x + 1.0 <= $x1 - 0.5} {set x [expr {$x + 2.0}]} {
        set clear 1
        foreach other $claims {
            if {[near $x $y0 [expr {$x + 1.0}] $y1 {*}[lrange $other 1 4] $stub_space]} {
                set clear 0
                break
            }
        }
        if {$clear} {
            via1 $x $y0 [expr {$x + 1.0}] $y1
            via2 $x $y0 [expr {$x + 1.0}] $y1
        }
    }
}
