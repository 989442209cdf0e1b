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
    variable reserved {}
    variable track_vias {}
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

# tap rectangles, each {x0 y0 x1 y1}, with metal1 over them and contacts
# 0.1 um inside each, painted after all the taps
proc padlib::taps {flavour boxes} {
    variable flavours
    set tap [dict get $flavours $flavour tap]
    set tapc [dict get $flavours $flavour tapc]
    foreach box $boxes {
        rect $tap {*}$box
        rect m1 {*}$box
    }
    set inset 0.1
    foreach box $boxes {
        lassign $box a b c d
        rect $tapc [expr {$a + $inset}] [expr {$b + $inset}] \
            [expr {$c - $inset}] [expr {$d - $inset}]
    }
}

# closed tap ring, outer edge x0 y0 x1 y1, diffusion width w, metal1 over it
proc padlib::tap_ring {flavour x0 y0 x1 y1 {w 0.8}} {
    taps $flavour [list \
        [list $x0 $y0 $x1 [expr {$y0 + $w}]] \
        [list $x0 [expr {$y1 - $w}] $x1 $y1] \
        [list $x0 $y0 [expr {$x0 + $w}] $y1] \
        [list [expr {$x1 - $w}] $y0 $x1 $y1]]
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
        # the contact keeps 0.1 um inside the stripe's ends, or on a
        # stripe too narrow for that the kit's least enclosure
        set end [expr {min(0.1, ($w - 0.16) / 2.0)}]
        rect $diff $x $y0 [expr {$x + $width}] $y1
        rect $contact [expr {$x + 0.2}] [expr {$y0 + $end}] \
            [expr {$x + $width - 0.2}] [expr {$y1 - $end}]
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

# rppd or rhigh standing upright: head contact at the bottom, body of w by
# l above it
#   magic writes both alike, so an rhigh body carries the text rhigh, from
#   which layout/finish.rb adds its nSD and which it then removes
#   returns the metal1 terminals {bottom top}
proc padlib::resistor {type x0 y0 w l} {
    set head 0.43
    set body_y0 [expr {$y0 + $head}]
    set body_y1 [expr {$body_y0 + $l}]
    set x1 [expr {$x0 + $w}]
    rect poly $x0 $y0 $x1 $body_y0
    rect poly $x0 $body_y1 $x1 [expr {$body_y1 + $head}]
    rect $type $x0 $body_y0 $x1 $body_y1
    if {$type eq "rhigh"} {
        box values [snap $x0]um [snap $body_y0]um [snap $x1]um [snap $body_y1]um
        label rhigh c xres
    }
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
#   gap: net to {x0 x1}, the span of the band gap where the net's metal4
#   reaches over its own metal3 band, by default vdd on the left half and
#   vss on the right half; a span under 1 um, as in a 2 um filler, is left
#   out
proc padlib::bands {geometry width {topmetal2 {}} {gap {}}} {
    set bands [dict get $geometry bands]
    set half [expr {$width / 2.0}]
    if {$gap eq ""} {
        set gap [dict create vdd [list 0.5 [expr {$half - 0.5}]] vss [list [expr {$half + 0.5}] [expr {$width - 0.5}]]]
    }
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
    # reaches into the gap over its own metal3 band
    dict for {net span} $gap {
        lassign $span x0 x1
        if {$x1 - $x0 < 1.0} continue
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
                        set cy0 [expr {max($y0, $sy0)}]
                        set cy1 [expr {min($y1, $sy1)}]
                        if {$snet eq $net && $cy1 > $cy0} {
                            band_cuts $lower $upper $sx0 $cy0 $sx1 $cy1
                        }
                    }
                } else {
                    band_cuts $lower $upper 0 $y0 $width $y1
                }
            }
        }
    }
}

# rail bands of a corner, each turned through 90 degrees: the band of a pad
# at y0 to y1 from the die edge runs along the corner's bottom edge at that y
# and up its left edge at that x, so that the pads of both sides meet it band
# to band, joined layer to layer where one net's bands overlap
proc padlib::corner_bands {geometry size} {
    set bands [dict get $geometry bands]
    foreach band $bands {
        lassign $band net layer y0 y1
        set type [magic_layer $layer]
        rect $type $y0 $y0 $size $y1
        rect $type $y0 $y0 $y1 $size
    }
    set order {Metal3 Metal4 Metal5 TopMetal1 TopMetal2}
    foreach lower [lrange $order 0 end-1] upper [lrange $order 1 end] {
        foreach a [lsearch -all -inline -index 1 $bands $lower] {
            lassign $a net - ay0 ay1
            foreach b [lsearch -all -inline -index 1 $bands $upper] {
                lassign $b bnet - by0 by1
                if {$bnet ne $net} continue
                set y0 [expr {max($ay0, $by0)}]
                set y1 [expr {min($ay1, $by1)}]
                if {$y1 - $y0 < 1.0} continue
                band_cuts $lower $upper $y0 $y0 $size $y1
                band_cuts $lower $upper $y0 $y1 $y1 $size
            }
        }
    }
}

# supply pins on every band of every layer, each band a piece of its own
# that the pads on either side join; for a corner, on the leg along its
# bottom edge
proc padlib::piece_pins {geometry width pins {corner 0}} {
    foreach band [dict get $geometry bands] {
        lassign $band net layer y0 y1
        set x0 [expr {$corner ? $y1 : 0}]
        pin $net $layer $x0 $y0 $width $y1 {*}[dict get $pins $net]
    }
}

# TopMetal2 of a supply pad: the kit cell's bands and edge stubs above the
# pad pin, and a strap of strips {x0 x1} from the pad pin up to top wherever
# the pad's own bands leave a strip uncovered
#   a strip must cross no band of another net, so the kit cell's stubs decide
#   where strips may run
proc padlib::supply_topmetal2 {geometry kit_cell net straps top} {
    set pad_top [lindex [dict get $geometry pad_pin] 3]
    set pieces {}
    foreach piece [dict get $geometry supply_topmetal2 $kit_cell] {
        if {[lindex $piece 4] <= $pad_top} continue
        lappend pieces $piece
    }
    set strips {}
    foreach strap $straps {
        lassign $strap x0 x1
        set covered {}
        foreach piece $pieces {
            lassign $piece other px0 py0 px1 py1
            if {$px1 <= $x0 || $px0 >= $x1 || $py0 >= $top} continue
            if {$other ne $net} {
                error "supply_topmetal2: the strip at x $x0 to $x1 crosses $other TopMetal2 at y $py0 to $py1 of $kit_cell"
            }
            lappend covered [list $py0 $py1]
        }
        set y 0
        foreach span [lsort -real -index 0 $covered] {
            lassign $span y0 y1
            if {$y0 > $y} {
                lappend strips [list $net $x0 $y $x1 $y0]
            }
            set y [expr {max($y, $y1)}]
        }
        if {$y < $top} {
            lappend strips [list $net $x0 $y $x1 $top]
        }
    }
    return [concat $pieces $strips]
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

# a core supply pad's own metal3 reaches into the band gap beside its
# metal4, which bands has brought there, so that the overlap holds rows of
# via3 in place of the one row that joins the band elsewhere
proc padlib::gap_stack {geometry net x0 x1} {
    set bands [dict get $geometry bands]
    set m3 [lsearch -inline -index 0 [lsearch -all -inline -index 1 $bands Metal3] $net]
    set m4 [lsearch -inline -index 0 [lsearch -all -inline -index 1 $bands Metal4] $net]
    lassign $m3 - - m3y0 m3y1
    lassign $m4 - - m4y0 m4y1
    if {$m4y1 <= $m3y0} {
        set y0 [expr {[band_edge $bands Metal3 $m3y0 below] + 0.65}]
        set y1 [expr {[band_edge $bands Metal4 $m4y1 above] - 0.65}]
        rect m3 $x0 $y0 $x1 $m3y0
    } else {
        set y0 [expr {[band_edge $bands Metal4 $m4y0 below] + 0.65}]
        set y1 [expr {[band_edge $bands Metal3 $m3y1 above] - 0.65}]
        rect m3 $x0 $m3y1 $x1 $y1
    }
    band_cuts Metal3 Metal4 $x0 $y0 $x1 $y1
}

# cut strips across one overlap, clear of the cell edges
#   an overlap too small to hold one cut gets none
proc padlib::band_cuts {lower upper x0 y0 x1 y1} {
    variable metals
    variable cuts
    variable cut_min
    set cut [lindex $cuts [lsearch $metals [magic_layer $lower]]]
    set inset [expr {[cut_inset $cut] + 0.3}]
    if {$x1 - $x0 - 2 * $inset < [dict get $cut_min $cut] || $y1 - $y0 - 2 * $inset < [dict get $cut_min $cut]} {
        return
    }
    box values [snap [expr {$x0 + $inset}]]um [snap [expr {$y0 + $inset}]]um \
        [snap [expr {$x1 - $inset}]]um [snap [expr {$y1 - $inset}]]um
    paint $cut
}

# stripe nets of an array whose drains are at both ends
proc padlib::alternate {drain source nf} {
    set nets {}
    for {set stripe 0} {$stripe <= $nf} {incr stripe} {
        lappend nets [expr {$stripe % 2 ? $source : $drain}]
    }
    return $nets
}

# a small logic device for padlib::group: nf fingers of w by l, stripes on
# the given nets
proc padlib::device {name flavour nf w l gate side nets args} {
    return [dict merge [dict create name $name flavour $flavour nf $nf w $w l $l gate $gate \
        side $side nets $nets sd 0.6 drain_sd 0.6] $args]
}

# the band pieces of one net joined by a metal2 riser from x0 to x1, with
# via2 on each piece's metal3
proc padlib::join_pieces {geometry net x0 x1} {
    set metal3 [lsearch -all -inline -index 1 [dict get $geometry bands] Metal3]
    set pieces [lsearch -all -inline -index 0 $metal3 $net]
    set y0 [tcl::mathfunc::min {*}[lmap band $pieces {lindex $band 2}]]
    set y1 [tcl::mathfunc::max {*}[lmap band $pieces {lindex $band 3}]]
    riser $net $x0 $x1 [expr {$y0 + 0.5}] [expr {$y1 - 0.5}]
    foreach band $pieces {
        lassign $band - - by0 by1
        via2 $x0 [expr {$by0 + 0.5}] $x1 [expr {$by1 - 0.5}]
    }
}

# pad pin: metal2 to topmetal2 over one rectangle, stacked
proc padlib::pad_pin {name x0 y0 x1 y1} {
    via_stack m2 m7 $x0 $y0 $x1 $y1
    pin $name m2 $x0 $y0 $x1 $y1
}

# supply pins on the lowest metal3 band of each net
proc padlib::band_pins {geometry width pins} {
    set metal3 [lsearch -all -inline -index 1 [dict get $geometry bands] Metal3]
    dict for {net spec} $pins {
        lassign [lsearch -inline -index 0 $metal3 $net] - - y0 y1
        pin $net m3 0 $y0 $width $y1 {*}$spec
    }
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
#   to right) gate side (up or down, where its signal stubs leave the ring),
#   and optionally gate_side, where the gate stub leaves if not on side
#   a device whose gate is the supply has its comb on the far side of the
#   ring and tied to the ring; supply stripes run on metal1 to the far side
#   returns the stubs still to be routed, each {net x0 x1 y}, where y is the
#   stub's end at the ring edge on its side
proc padlib::device_row {ring_flavour x0 y0 x1 y1 supply devices} {
    tap_ring $ring_flavour $x0 $y0 $x1 $y1
    set margin 2.6
    set stubs {}
    foreach device $devices {
        set gate_side ""
        dict with device {}
        if {$gate_side eq ""} {
            set gate_side $side
        }
        set far [expr {$side eq "up" ? "down" : "up"}]
        if {$side eq "down"} {
            set array_y0 [expr {$y0 + $margin}]
        } else {
            set array_y0 [expr {$y1 - $margin - $w}]
        }
        set comb_side [expr {$gate eq $supply ? $far : $gate_side}]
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
                # the comb and its tie reach over an end stripe's contact too
                set cx0 [expr {min($cx0, $mid - 0.3)}]
                set cx1 [expr {max($cx1, $mid + 0.3)}]
                rect poly $cx0 $cy0 $cx1 $cy1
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
            set gate_edge [expr {$gate_side eq "up" ? $y1 : $y0}]
            set stub_y [expr {$gate_side eq "up" ? $cy1 + 0.05 : $cy0 - 0.05}]
            set sy0 [expr {min($stub_y, $gate_edge)}]
            set sy1 [expr {max($stub_y, $gate_edge)}]
            claim $gate $px0 [expr {min($sy0, $cy0 - 0.05)}] $px1 [expr {max($sy1, $cy1 + 0.05)}]
            rect m2 $px0 $sy0 $px1 $sy1
            lappend stubs [list $gate $px0 $px1 $gate_edge]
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
            # the via patch is 0.7 um tall inside the stripe, or on a stripe
            # narrower than 0.8 um reaches out of it on the stub's side,
            # clear of the ring on the far side
            set reach [expr {max(0.0, 0.8 - $w)}]
            if {$side eq "up"} {
                set v0 [expr {$array_y1 - 0.8 + $reach}]
                set v1 [expr {$array_y1 - 0.1 + $reach}]
                via1 $sx0 $v0 $sx1 $v1
                rect m2 $sx0 $v0 $sx1 $ring_edge
                claim $net $sx0 $v0 $sx1 $ring_edge
            } else {
                set v0 [expr {$array_y0 + 0.1 - $reach}]
                set v1 [expr {$array_y0 + 0.8 - $reach}]
                via1 $sx0 $v0 $sx1 $v1
                rect m2 $sx0 $ring_edge $sx1 $v1
                claim $net $sx0 $ring_edge $sx1 $v1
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
    set space [expr {$space - 1e-6}]
    return [expr {$x0 < $ox1 + $space && $ox0 < $x1 + $space &&
        $y0 < $oy1 + $space && $oy0 < $y1 + $space}]
}

# stubs to metal1 tracks {track y0 y1}, or to a ring edge or a band
# {via1 y0 y1} or {via2 y0 y1}; tracks are drawn once every stub is in
proc padlib::route {stubs targets {side below}} {
    foreach stub $stubs {
        lassign $stub net x0 x1 y
        if {![dict exists $targets $net]} {
            error "route: no track for $net"
        }
        set target [dict get $targets $net]
        if {[lindex $target 0] eq "split"} {
            set target [lindex $target [expr {$side eq "below" ? 1 : 2}]]
        }
        lassign $target kind ty0 ty1
        set y0 [expr {min($y, $ty0)}]
        set y1 [expr {max($y, $ty1)}]
        claim $net $x0 $y0 $x1 $y1
        rect m2 $x0 $y0 $x1 $y1
        switch -- $kind {
            via2 {via2 $x0 $ty0 $x1 $ty1}
            via1 {via1 $x0 $ty0 $x1 $ty1}
            track {
                track_via $net via1 $x0 $ty0 $x1 $ty1
                track_span [list $ty0 $ty1 m1 $net] $x0 $x1
            }
            track3 {
                track_via $net via2 $x0 $ty0 $x1 $ty1
                track_span [list $ty0 $ty1 m3 $net] $x0 $x1
            }
            default {error "route: unknown target $kind for $net"}
        }
    }
}

# a via patch where a stub meets its track, drawn by padlib::draw_tracks:
# patches of one net on one track closer than the cuts' spacing are drawn
# as one, so that their cuts keep that spacing
proc padlib::track_via {net kind x0 y0 x1 y1} {
    variable track_vias
    lappend track_vias [list $kind $y0 $y1 $x0 $x1 $net]
}

# a track is {y0 y1 layer net}; the spans of one track are drawn as one
# rectangle from the least x to the greatest
proc padlib::track_span {track args} {
    variable spans
    dict lappend spans $track {*}$args
}

proc padlib::draw_tracks {} {
    variable spans
    dict for {track xs} $spans {
        lassign $track y0 y1 layer
        if {$layer eq ""} {
            error "draw_tracks: track $track names no layer"
        }
        rect $layer [tcl::mathfunc::min {*}$xs] $y0 [tcl::mathfunc::max {*}$xs] $y1
    }
    set spans {}
    variable track_vias
    set last {}
    foreach patch [lsort -index 5 [lsort -index 0 [lsort -real -index 1 [lsort -real -index 3 $track_vias]]]] {
        lassign $patch kind y0 y1 x0 x1 net
        lassign $last lkind ly0 ly1 lx0 lx1 lnet
        if {$last ne "" && $net eq $lnet && $kind eq $lkind && $y0 == $ly0 && $y1 == $ly1 && $x0 < $lx1 + 0.35} {
            set last [list $kind $y0 $y1 $lx0 [expr {max($lx1, $x1)}] $net]
            continue
        }
        if {$last ne ""} {
            [lindex $last 0] [lindex $last 3] [lindex $last 1] [lindex $last 4] [lindex $last 2]
        }
        set last $patch
    }
    if {$last ne ""} {
        [lindex $last 0] [lindex $last 3] [lindex $last 1] [lindex $last 4] [lindex $last 2]
    }
    set track_vias {}
}

# the stubs of one channel routed to its tracks, and every track drawn
proc padlib::route_channel {y0 y1 below above} {
    set targets [channel $y0 $y1 $below $above]
    route $below $targets below
    route $above $targets above
    draw_tracks
    close_gaps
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

# width of one device's drawing from its x: stripes, gates and, for a gate
# that is not the ring's supply, the poly contact right of the array
proc padlib::device_width {device supply} {
    set options [dict merge {sd 1.0 drain_sd 1.0} $device]
    dict with options {}
    set width [expr {$nf * $l}]
    for {set stripe 0} {$stripe <= $nf} {incr stripe} {
        set width [expr {$width + ($stripe % 2 == 0 ? $drain_sd : $sd)}]
    }
    if {$gate ne $supply} {
        set width [expr {$width + 1.05}]
    }
    return $width
}

# one group of devices in its own tap ring, placed left to right
#   the ring's outer box starts at x0 y0; its height is the widest device's
#   w plus the row margins, and its width follows from the devices, each
#   gap apart; returns a dict of the ring box, the stubs of device_row and
#   the devices as placed
#   a device {spacer W} leaves W um free, where a riser crosses the ring,
#   and a device with its own x is placed there, or after the device before
#   it where that would overlap, the next ones after it;
#   the side away from a device's stubs needs the full margin only for a comb
proc padlib::group {flavour x0 y0 supply devices {gap 0.6} {edge 1.6} {min_height 0}} {
    set x [expr {$x0 + $edge}]
    set placed {}
    set height 0
    foreach device $devices {
        if {[lindex $device 0] eq "spacer"} {
            set x [expr {$x + [lindex $device 1]}]
            continue
        }
        if {[dict exists $device x]} {
            set x [expr {max($x, [dict get $device x])}]
        }
        dict set device x $x
        lappend placed $device
        set x [expr {$x + [device_width $device $supply] + $gap}]
        set far 1.3
        if {[dict get $device gate] eq $supply ||
            ([dict exists $device gate_side] && [dict get $device gate_side] ne [dict get $device side])} {
            set far 2.6
        }
        set height [expr {max($height, [dict get $device w] + 2.6 + $far)}]
    }
    set x1 [expr {$x - $gap + $edge}]
    set y1 [expr {$y0 + max($height, $min_height)}]
    set stubs [device_row $flavour $x0 $y0 $x1 $y1 $supply $placed]
    return [dict create box [list $x0 $y0 $x1 $y1] stubs $stubs devices $placed]
}

# tracks of one channel between two rows of rings
#   below: stubs ending at y0 (the top edges of the rings under the channel),
#   above: stubs ending at y1; each net gets one metal1 track, filled from
#   the bottom by the left edge of its stubs, and a net whose stub from below
#   meets a stub of another net from above in x lies on a lower track than
#   that net
#   returns the targets; the stubs are routed to them with padlib::route
#   gap: a y range free of metal3 bands, where each track also has a metal3
#   layer, reached by via2 from the stubs
#   where stubs cross in a cycle, a net of the cycle is split into the part
#   its stubs from below reach and the part its stubs from above reach, each
#   on a track of its own, which padlib::join_splits joins; its target is
#   then {split LOWER UPPER}
proc padlib::channel {y0 y1 below above {gap {}} {pitch 1.2} {height 0.5} {margin 0.6}} {
    set split {}
    while {1} {
        if {![catch {assign_tracks $y0 $y1 $below $above $gap $pitch $height $margin $split} result options]} {
            break
        }
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CYCLE"} {
            return -options $options $result
        }
        # the net of the cycle with stubs on both sides and the most
        # constraints, split
        set best ""
        set most -1
        foreach item [lindex $code 1] {
            lassign $item net count
            if {$net in $split} continue
            if {[lsearch -index 0 $below $net] < 0 || [lsearch -index 0 $above $net] < 0} continue
            if {$count > $most} {
                set best $net
                set most $count
            }
        }
        if {$best eq ""} {
            error $result
        }
        lappend split $best
    }
    set targets $result
    foreach net $split {
        dict set targets $net [list split [dict get $targets $net/lo] [dict get $targets $net/hi]]
        dict unset targets $net/lo
        dict unset targets $net/hi
    }
    return $targets
}

proc padlib::assign_tracks {y0 y1 below above gap pitch height margin split} {
    variable stub_space
    set spans [dict create]
    set preds [dict create]
    set sided {}
    foreach side {below above} part {lo hi} {
        foreach stub [set $side] {
            lassign $stub net a b
            if {$net in $split} {
                set net $net/$part
            }
            lappend sided [list $side $net $a $b]
        }
    }
    foreach stub $sided {
        lassign $stub side net a b
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] lo hi
            dict set spans $net [list [expr {min($lo, $a)}] [expr {max($hi, $b)}]]
        } else {
            dict set spans $net [list $a $b]
            dict set preds $net {}
        }
    }
    foreach low $sided {
        lassign $low lside lnet la lb
        if {$lside ne "below"} continue
        foreach high $sided {
            lassign $high hside hnet ha hb
            if {$hside ne "above"} continue
            if {[string map {/lo {} /hi {}} $hnet] eq [string map {/lo {} /hi {}} $lnet]} continue
            if {$la < $hb + $stub_space && $ha < $lb + $stub_space} {
                dict lappend preds $hnet $lnet
            }
        }
    }
    set targets {}
    set done {}
    set track 0
    while {[dict size $spans] > [llength $done]} {
        set ready {}
        dict for {net span} $spans {
            if {$net in $done} continue
            set wait 0
            foreach pred [dict get $preds $net] {
                if {$pred ni $done} {set wait 1}
            }
            if {!$wait} {lappend ready [list $net {*}$span]}
        }
        if {$ready eq ""} {
            set waits {}
            set counts {}
            dict for {net span} $spans {
                if {$net in $done} continue
                set open [lsort -unique [lmap p [dict get $preds $net] {expr {$p in $done ? [continue] : $p}}]]
                lappend waits "$net after $open"
                set base [string map {/lo {} /hi {}} $net]
                dict incr counts $base [llength $open]
                foreach p $open {
                    dict incr counts [string map {/lo {} /hi {}} $p]
                }
            }
            return -code error -errorcode [list CYCLE [lmap {n c} $counts {list $n $c}]] \
                "channel $y0 $y1: stubs from below and above cross in a cycle: [join $waits {; }]"
        }
        set ty0 [expr {$y0 + $margin + $track * $pitch}]
        set ty1 [expr {$ty0 + $height}]
        if {$ty1 + $margin > $y1} {
            set left [lmap {net span} $spans {expr {$net in $done ? [continue] : "$net [lmap v $span {format %.1f $v}]"}}]
            error "channel $y0 $y1: needs more than $track tracks; left over: [join $left {, }]"
        }
        set kinds track
        if {$gap ne "" && $ty0 >= [lindex $gap 0] + 0.65 && $ty1 <= [lindex $gap 1] - 0.65} {
            lappend kinds track3
        }
        set placed {}
        foreach kind $kinds {
            set last ""
            foreach item [lsort -real -index 1 $ready] {
                lassign $item net a b
                if {$net in $placed} continue
                if {$last ne "" && $a < $last + $stub_space + 0.2} continue
                dict set targets $net [list $kind $ty0 $ty1 $a $b]
                lappend placed $net
                set last $b
            }
        }
        lappend done {*}$placed
        incr track
    }
    return $targets
}

# the two tracks of each split net of a channel joined by a metal2 column
# clear of every other net; the column lies where both tracks already run,
# or where one track's extension to it passes no other net's track on its
# layer and level
proc padlib::join_splits {targets below above {w 0.4}} {
    variable stub_space
    dict for {net target} $targets {
        if {[lindex $target 0] ne "split"} continue
        lassign $target - lower upper
        lassign $lower lkind ly0 ly1 la lb
        lassign $upper ukind uy0 uy1 ua ub
        set jy0 [expr {min($ly0, $uy0)}]
        set jy1 [expr {max($ly1, $uy1)}]
        # x ranges a track of this net may extend over: its level minus
        # the other nets' spans there
        set ranges {}
        foreach part [list $lower $upper] {
            lassign $part kind ty0 - a b
            set lo -1e9
            set hi 1e9
            dict for {other t} $targets {
                if {$other eq $net} continue
                foreach piece [expr {[lindex $t 0] eq "split" ? [lrange $t 1 2] : [list $t]}] {
                    lassign $piece okind oty0 - oa ob
                    if {$okind ne $kind || $oty0 != $ty0} continue
                    if {$ob <= $a} {set lo [expr {max($lo, $ob + $stub_space + 0.2)}]}
                    if {$oa >= $b} {set hi [expr {min($hi, $oa - $stub_space - 0.2)}]}
                }
            }
            lappend ranges [list [expr {max($lo, $a - 30)}] [expr {min($hi, $b + 30)}]]
        }
        lassign $ranges lrange urange
        # both tracks reach the column: each within its own free range
        set x0 [expr {max([lindex $lrange 0], [lindex $urange 0])}]
        set x1 [expr {min([lindex $lrange 1], [lindex $urange 1])}]
        set near [expr {(max($la, $ua) + min($lb, $ub)) / 2.0}]
        if {[catch {free_column $net $jy0 $jy1 $x0 $x1 $w $near} x]} {
            error "join_splits: no column joins the two tracks of $net: $x"
        }
        set xr [expr {$x + $w}]
        claim $net $x $jy0 $xr $jy1
        rect m2 $x $jy0 $xr $jy1
        foreach part [list $lower $upper] {
            lassign $part kind ty0 ty1
            if {$kind eq "track3"} {
                track_via $net via2 $x $ty0 $xr $ty1
                track_span [list $ty0 $ty1 m3 $net] $x $xr
            } else {
                track_via $net via1 $x $ty0 $xr $ty1
                track_span [list $ty0 $ty1 m1 $net] $x $xr
            }
        }
    }
}

# metal2 riser of one net from y0 to y1, claimed so that no stub meets it
proc padlib::riser {net x0 x1 y0 y1} {
    claim $net $x0 $y0 $x1 $y1
    rect m2 $x0 $y0 $x1 $y1
}

# nwell over a p ring, outset as the kit's ntap1 needs
proc padlib::nwell {box {outset 0.7}} {
    lassign $box x0 y0 x1 y1
    rect nwell [expr {$x0 - $outset}] [expr {$y0 - $outset}] [expr {$x1 + $outset}] [expr {$y1 + $outset}]
}

# x ranges {a b} where a riser w wide from y0 to y1, its left edge in the
# open range, comes near a claimed or reserved shape of another net
proc padlib::blocked {net y0 y1 w} {
    variable claims
    variable reserved
    variable stub_space
    set space [expr {$stub_space - 1e-6}]
    set ranges {}
    foreach other [concat $claims $reserved] {
        lassign $other other_net ox0 oy0 ox1 oy1
        if {$other_net eq $net || !($y0 < $oy1 + $space && $oy0 < $y1 + $space)} continue
        lappend ranges [list [expr {$ox0 - $w - $space}] [expr {$ox1 + $space}]]
    }
    return $ranges
}

# the x between x0 and x1 - w nearest to near, on the grid, where a riser w
# wide is clear of the blocked ranges; "" where there is none
proc padlib::nearest_free {ranges x0 x1 w near} {
    variable grid
    set best ""
    set candidates [list $x0 [expr {$x1 - $w}] $near]
    foreach range $ranges {
        lappend candidates {*}$range
    }
    foreach x $candidates {
        foreach x [list [expr {ceil($x / $grid - 1e-6) * $grid}] [expr {floor($x / $grid + 1e-6) * $grid}]] {
            if {$x < $x0 - 1e-9 || $x + $w > $x1 + 1e-9} continue
            set clear 1
            foreach range $ranges {
                lassign $range a b
                if {$x > $a + 1e-9 && $x < $b - 1e-9} {
                    set clear 0
                    break
                }
            }
            if {$clear && ($best eq "" || abs($x - $near) < abs($best - $near) ||
                    (abs($x - $near) == abs($best - $near) && $x < $best))} {
                set best $x
            }
        }
    }
    return $best
}

# first x from x0 on where a riser w wide runs from y0 to y1 clear of every
# claimed shape of another net
proc padlib::free_column {net y0 y1 x0 x1 {w 0.4} {near ""}} {
    if {$near eq ""} {
        set near $x0
    }
    set x [nearest_free [blocked $net $y0 $y1 $w] $x0 $x1 $w $near]
    if {$x eq ""} {
        error "free_column: no column for $net from y $y0 to $y1 between x $x0 and $x1"
    }
    return [snap $x]
}


# metal2 of one net closer than its spacing to itself, closed with metal2 so
# that no notch is left between them
proc padlib::close_gaps {} {
    variable claims
    set count [llength $claims]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $claims $i] net ax0 ay0 ax1 ay1
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $claims $j] other bx0 by0 bx1 by1
            if {$other ne $net} continue
            set y0 [expr {max($ay0, $by0)}]
            set y1 [expr {min($ay1, $by1)}]
            set x0 [expr {max($ax0, $bx0)}]
            set x1 [expr {min($ax1, $bx1)}]
            if {$y1 > $y0 && $x0 > $x1 && $x0 - $x1 < 0.21} {
                rect m2 $x1 $y0 $x0 $y1
            }
            if {$x1 > $x0 && $y0 > $y1 && $y0 - $y1 < 0.21} {
                rect m2 $x0 $y1 $x1 $y0
            }
        }
    }
}

# risers between channels
#   channels: dict of name to {y0 y1}; each spec is {net stops x0 x1} where
#   stops, bottom to top, are channel names or, for an end outside every
#   channel, a y, and near, if given, the x where the first span's column is
#   sought. Each span between two stops takes the free column between x0
#   and x1 nearest to the one before and is claimed there, so a net may jog
#   along a track
#   of a channel on its way; the stubs the spans add to each channel are
#   returned as a dict of name to {below STUBS above STUBS}
proc padlib::risers {channels specs {w 0.4}} {
    set extra [dict create]
    dict for {name span} $channels {
        dict set extra $name [dict create below {} above {}]
    }
    foreach spec $specs {
        lassign $spec net stops x0 x1 near
        if {$near eq ""} {
            set near $x0
        }
        foreach from [lrange $stops 0 end-1] to [lrange $stops 1 end] {
            if {[dict exists $channels $from]} {
                lassign [dict get $channels $from] span_y0 y0
            } else {
                set span_y0 $from
                set y0 $from
            }
            if {[dict exists $channels $to]} {
                lassign [dict get $channels $to] y1 span_y1
            } else {
                set y1 $to
                set span_y1 $to
            }
            if {$y0 > $y1} {
                error "risers: $net runs from $from down to $to"
            }
            set x [riser_column $net $y0 $y1 $span_y0 $span_y1 $x0 $x1 $w $near]
            set near $x
            set xr [expr {$x + $w}]
            # a riser's end in a channel keeps other risers' ends clear of
            # it, so that no two of them need tracks in opposite orders
            variable reserved
            if {[dict exists $channels $from]} {
                dict with extra $from {lappend above [list $net $x $xr $y0]}
                lappend reserved [list $net $x $span_y0 $xr $y0]
            }
            if {[dict exists $channels $to]} {
                dict with extra $to {lappend below [list $net $x $xr $y1]}
                lappend reserved [list $net $x $y1 $xr $span_y1]
            }
            riser $net $x $xr $y0 $y1
        }
    }
    return $extra
}


# a supply stub from a channel to a ring edge of that supply (edge_y0 to
# edge_y1, via1) or to a metal3 band over it (via2), at the first free x
# from x0 on where the channel y0 y1 with the stubs below and above still
# has tracks for every net; y is the stub's end at the channel, on side;
# returns the stub
proc padlib::tie_routable {net x0 x1 y edge_y0 edge_y1 side y0 y1 below above {w 0.6} {kind via1}} {
    set x $x0
    set first ""
    while {1} {
        if {[catch {free_column $net [expr {min($y, $edge_y0)}] [expr {max($y, $edge_y1)}] $x $x1 $w} x]} {
            error "tie_routable: no x for $net from $x0 to $x1 leaves the channel routable: $first"
        }
        set stub [list $net $x [expr {$x + $w}] $y]
        lappend $side $stub
        if {![catch {channel $y0 $y1 $below $above {} 1.0} message]} {
            $kind $x $edge_y0 [expr {$x + $w}] $edge_y1
            claim $net $x $edge_y0 [expr {$x + $w}] $edge_y1
            return $stub
        }
        if {$first eq ""} {set first $message}
        set $side [lrange [set $side] 0 end-1]
        set x [expr {$x + 0.05}]
    }
}

# a column for one span of a riser: free from y0 to y1, and clear in x of
# the stubs that meet the far edges of its end channels, span_y0 and
# span_y1, so that the riser's ends and those stubs never need tracks in a
# given order; the one nearest to near is taken, and where no column is
# clear of those stubs, the nearest free one
proc padlib::riser_column {net y0 y1 span_y0 span_y1 x0 x1 w near} {
    set ranges [concat [blocked $net $y0 $y1 $w] \
        [blocked $net [expr {$span_y0 - 0.05}] $span_y0 $w] \
        [blocked $net $span_y1 [expr {$span_y1 + 0.05}] $w]]
    set x [nearest_free $ranges $x0 $x1 $w $near]
    if {$x eq ""} {
        return [free_column $net $y0 $y1 $x0 $x1 $w $near]
    }
    return [snap $x]
}

# a supply strap on metal2 from y0 to y1 in the first free column from x0
# on, w wide, with a via patch {kind py0 py1} at each place it meets its net;
# the column is kept clear over check_y0 to check_y1 where given, which for
# a strap straight through a channel placed before its tracks takes in the
# stubs of the rows on either side
proc padlib::strap {net y0 y1 x0 x1 w patches {check_y0 ""} {check_y1 ""}} {
    if {$check_y0 eq ""} {
        set check_y0 $y0
    }
    if {$check_y1 eq ""} {
        set check_y1 $y1
    }
    set x [free_column $net $check_y0 $check_y1 $x0 $x1 $w]
    set xr [expr {$x + $w}]
    riser $net $x $xr $y0 $y1
    foreach patch $patches {
        lassign $patch kind py0 py1
        $kind $x $py0 $xr $py1
    }
    return $x
}
