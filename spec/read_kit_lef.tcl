namespace eval kit_lef {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    variable pad_macro sg13g2_IOPadIn
    variable band_pins {iovss iovdd vdd vss}
    variable band_layers {Metal3 Metal4 Metal5 TopMetal1 TopMetal2}
    variable supply_macros {sg13g2_IOPadIOVdd sg13g2_IOPadIOVss sg13g2_IOPadVdd sg13g2_IOPadVss}
    variable keys {pitch height corner pad_width pad_pin pad_pin_layers bands supply_topmetal2}

    variable number_pattern {^[-+]?([0-9]+(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc kit_lef::fail {path line message} {
    if {$line eq ""} {
        return -code error -errorcode {KIT_LEF} "$path: $message"
    }
    return -code error -errorcode {KIT_LEF} "$path:$line: $message"
}

proc kit_lef::number {value} {
    return [::format %.3f $value]
}

proc kit_lef::dbu {value} {
    return [expr {round($value * 1000)}]
}

proc kit_lef::where {stack} {
    set parts {}
    foreach block $stack {
        lassign $block kind name
        switch -- $kind {
            site {lappend parts "SITE $name"}
            macro {lappend parts "MACRO $name"}
            pin {lappend parts "PIN $name"}
            port {lappend parts PORT}
            obs {lappend parts OBS}
            default {lappend parts $name}
        }
    }
    return [join $parts " "]
}

proc kit_lef::numbers {path line stack words count} {
    variable number_pattern
    set keyword [lindex $words 0]
    if {[lindex $words end] ne ";"} {
        fail $path $line "$keyword in [where $stack] does not end with ;"
    }
    set values [lrange $words 1 end-1]
    set bad [expr {[llength $values] != $count}]
    foreach value $values {
        if {![regexp $number_pattern $value]} {
            set bad 1
        }
    }
    if {$bad} {
        fail $path $line "$keyword in [where $stack] needs exactly $count numbers, found \"[join $values " "]\""
    }
    return $values
}

proc kit_lef::parse {path} {
    if {![file exists $path]} {
        fail $path "" "kit LEF not found"
    }
    if {[catch {open $path r} channel]} {
        fail $path "" "cannot open kit LEF ($channel)"
    }
    if {[catch {::read $channel} content]} {
        close $channel
        fail $path "" "cannot read kit LEF ($content)"
    }
    close $channel

    set sites [dict create]
    set macros [dict create]
    set stack {}
    set layer ""
    set line 0

    foreach text [split $content \n] {
        incr line
        set hash [string first # $text]
        if {$hash >= 0} {
            set text [string range $text 0 $hash-1]
        }
        set words [regexp -all -inline {\S+} $text]
        if {![llength $words]} {
            continue
        }

        # split a trailing ;
        set last [lindex $words end]
        if {$last ne ";" && [string index $last end] eq ";"} {
            set words [lreplace $words end end [string range $last 0 end-1] ";"]
        }
        set keyword [lindex $words 0]
        set statement [expr {[lindex $words end] eq ";"}]
        set block [lindex $stack end]
        lassign $block kind name

        switch -- $kind {
            "" {
                if {$keyword eq "END"} {
                    if {[lindex $words 1] eq "LIBRARY"} {
                        break
                    }
                    fail $path $line "END [lindex $words 1] without an open block"
                } elseif {$statement} {
                    continue
                } elseif {$keyword in {SITE MACRO} && [llength $words] == 2} {
                    set name [lindex $words 1]
                    set table [expr {$keyword eq "SITE" ? $sites : $macros}]
                    if {[dict exists $table $name]} {
                        fail $path $line "$keyword $name is defined twice"
                    }
                    set kind [string tolower $keyword]
                    lappend stack [list $kind $name $line]
                    if {$kind eq "site"} {
                        dict set sites $name line $line
                    } else {
                        dict set macros $name [dict create line $line pins {}]
                    }
                } else {
                    # other top-level blocks run to END of their name
                    lappend stack [list block [lindex $words end] $line]
                }
            }
            block {
                if {$keyword eq "END" && [lindex $words 1] eq $name} {
                    set stack [lrange $stack 0 end-1]
                }
            }
            site - macro {
                if {$keyword eq "END"} {
                    if {[lindex $words 1] ne $name || [llength $words] != 2} {
                        fail $path $line "[where $stack] is closed by \"[join $words " "]\""
                    }
                    set stack [lrange $stack 0 end-1]
                } elseif {$keyword eq "SIZE"} {
                    if {[llength $words] != 5 || [lindex $words 2] ne "BY"} {
                        fail $path $line "SIZE in [where $stack] is not \"SIZE width BY height ;\""
                    }
                    lassign [numbers $path $line $stack [lreplace $words 2 2] 2] width height
                    set size [list $width $height $line]
                    if {$kind eq "site"} {
                        dict set sites $name size $size
                    } else {
                        dict set macros $name size $size
                    }
                } elseif {$statement} {
                    continue
                } elseif {$kind eq "macro" && $keyword eq "PIN" && [llength $words] == 2} {
                    set pin [lindex $words 1]
                    if {[dict exists $macros $name pins $pin]} {
                        fail $path $line "PIN $pin of MACRO $name is defined twice"
                    }
                    dict set macros $name pins $pin [dict create line $line shapes {} unsupported {}]
                    lappend stack [list pin $pin $line]
                    set port 0
                } elseif {$kind eq "macro" && $words eq "OBS"} {
                    lappend stack [list obs "" $line]
                } else {
                    fail $path $line "unexpected \"[join $words " "]\" in [where $stack]"
                }
            }
            pin {
                if {$keyword eq "END"} {
                    if {[lindex $words 1] ne $name || [llength $words] != 2} {
                        fail $path $line "[where $stack] is closed by \"[join $words " "]\""
                    }
                    set stack [lrange $stack 0 end-1]
                } elseif {$keyword eq "USE" && [llength $words] == 3} {
                    lassign [lindex $stack end-1] - macro
                    dict set macros $macro pins $name use [lindex $words 1]
                } elseif {$statement} {
                    continue
                } elseif {$words eq "PORT"} {
                    incr port
                    lappend stack [list port $port $line]
                    set layer ""
                } else {
                    fail $path $line "unexpected \"[join $words " "]\" in [where $stack]"
                }
            }
            port - obs {
                if {$words eq "END"} {
                    set stack [lrange $stack 0 end-1]
                    set layer ""
                } elseif {$keyword eq "LAYER"} {
                    if {!$statement || [llength $words] < 3} {
                        fail $path $line "LAYER in [where $stack] is not \"LAYER name ;\""
                    }
                    set layer [lindex $words 1]
                } elseif {$keyword eq "RECT"} {
                    if {$layer eq ""} {
                        fail $path $line "RECT in [where $stack] comes before any LAYER"
                    }
                    lassign [numbers $path $line $stack $words 4] x0 y0 x1 y1
                    if {$kind eq "port"} {
                        lassign [lindex $stack end-2] - macro
                        lassign [lindex $stack end-1] - pin
                        set shape [list $port $layer \
                            [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] \
                            [expr {max($x0, $x1)}] [expr {max($y0, $y1)}] $line]
                        set shapes [dict get $macros $macro pins $pin shapes]
                        lappend shapes $shape
                        dict set macros $macro pins $pin shapes $shapes
                    }
                } elseif {$keyword in {POLYGON VIA}} {
                    if {$kind eq "port"} {
                        lassign [lindex $stack end-2] - macro
                        lassign [lindex $stack end-1] - pin
                        set unsupported [dict get $macros $macro pins $pin unsupported]
                        lappend unsupported [list $keyword $layer $line]
                        dict set macros $macro pins $pin unsupported $unsupported
                    }
                } elseif {!$statement} {
                    fail $path $line "unexpected \"[join $words " "]\" in [where $stack]"
                }
            }
        }
    }

    if {[llength $stack]} {
        set block [lindex $stack end]
        fail $path [lindex $block 2] "[where $stack] is never closed"
    }
    return [dict create sites $sites macros $macros]
}

proc kit_lef::site_size {lef path name} {
    if {![dict exists $lef sites $name]} {
        fail $path "" "SITE $name not found"
    }
    if {![dict exists $lef sites $name size]} {
        fail $path [dict get $lef sites $name line] "SITE $name has no SIZE"
    }
    return [lrange [dict get $lef sites $name size] 0 1]
}

proc kit_lef::macro_size {lef path name} {
    if {![dict exists $lef macros $name]} {
        fail $path "" "MACRO $name not found"
    }
    if {![dict exists $lef macros $name size]} {
        fail $path [dict get $lef macros $name line] "MACRO $name has no SIZE"
    }
    return [lrange [dict get $lef macros $name size] 0 1]
}

proc kit_lef::pins {lef path macro} {
    if {![dict exists $lef macros $macro]} {
        fail $path "" "MACRO $macro not found"
    }
    return [dict get $lef macros $macro pins]
}

# shapes of one pin on the given layers
proc kit_lef::shapes {lef path macro pin layers} {
    if {![dict exists $lef macros $macro pins $pin]} {
        fail $path [dict get $lef macros $macro line] "MACRO $macro has no PIN $pin"
    }
    set record [dict get $lef macros $macro pins $pin]
    foreach item [dict get $record unsupported] {
        lassign $item keyword layer line
        if {$layer in $layers} {
            fail $path $line "$keyword in MACRO $macro PIN $pin is not supported by this reader"
        }
    }
    set result {}
    foreach shape [dict get $record shapes] {
        if {[lindex $shape 1] in $layers} {
            lappend result $shape
        }
    }
    return $result
}

proc kit_lef::read {path} {
    variable pad_macro
    variable band_pins
    variable band_layers
    variable supply_macros

    set lef [parse $path]

    # sites
    lassign [site_size $lef $path sg13g2_ioSite] pitch height
    set corner [site_size $lef $path sg13g2_cornerSite]

    # pad pin
    lassign [macro_size $lef $path $pad_macro] width
    set pad_shapes [shapes $lef $path $pad_macro pad {Metal1 Metal2 Metal3 Metal4 Metal5 TopMetal1 TopMetal2}]
    if {![llength $pad_shapes]} {
        fail $path "" "MACRO $pad_macro PIN pad has no rectangle"
    }
    set pad_pin ""
    set pad_pin_layers {}
    foreach shape $pad_shapes {
        lassign $shape - layer x0 y0 x1 y1 line
        set rect [list [dbu $x0] [dbu $y0] [dbu $x1] [dbu $y1]]
        if {$pad_pin eq ""} {
            set pad_pin $rect
            set pad_pin_line $line
        } elseif {$rect ne $pad_pin} {
            fail $path $line "MACRO $pad_macro PIN pad rectangle on $layer differs from the one at line $pad_pin_line"
        }
        if {$layer ni $pad_pin_layers} {
            lappend pad_pin_layers $layer
        }
    }
    set pad_pin [lmap value [lrange [lindex $pad_shapes 0] 2 5] {number $value}]

    # bands across the pad
    set bands {}
    foreach pin $band_pins {
        set pin_shapes [shapes $lef $path $pad_macro $pin $band_layers]
        if {![llength $pin_shapes]} {
            fail $path "" "MACRO $pad_macro PIN $pin has no band on [join $band_layers {, }]"
        }
        foreach shape $pin_shapes {
            lassign $shape - layer x0 y0 x1 y1 line
            if {[dbu $x0] != 0 || [dbu $x1] != [dbu $width]} {
                fail $path $line "MACRO $pad_macro PIN $pin band on $layer runs from x [number $x0] to [number $x1], not across the cell width 0.000 to [number $width]"
            }
            lappend bands [list [lsearch -exact $band_layers $layer] $y0 [list $pin $layer [number $y0] [number $y1]]]
        }
    }
    set bands [lsort -index 0 -integer [lsort -index 1 -real [lsort -index {2 0} $bands]]]
    set bands [lmap band $bands {lindex $band 2}]

    # supply pad TopMetal2
    set supply [dict create]
    foreach macro [lsort $supply_macros] {
        set rects {}
        foreach pin [dict keys [pins $lef $path $macro]] {
            foreach shape [shapes $lef $path $macro $pin TopMetal2] {
                lassign $shape - - x0 y0 x1 y1
                lappend rects [list $pin $x0 $y0 $x1 $y1]
            }
        }
        if {![llength $rects]} {
            fail $path [dict get $lef macros $macro line] "MACRO $macro has no TopMetal2 pin rectangle"
        }
        set rects [lsort -index 0 [lsort -index 2 -real [lsort -index 1 -real $rects]]]
        dict set supply $macro [lmap rect $rects {
            list [lindex $rect 0] {*}[lmap value [lrange $rect 1 4] {number $value}]
        }]
    }

    return [dict create \
        pitch [number $pitch] \
        height [number $height] \
        corner [lmap value $corner {number $value}] \
        pad_width [number $width] \
        pad_pin $pad_pin \
        pad_pin_layers $pad_pin_layers \
        bands $bands \
        supply_topmetal2 $supply]
}

proc kit_lef::format {geometry} {
    variable keys
    foreach key [dict keys $geometry] {
        if {$key ni $keys} {
            return -code error "kit geometry key $key is not known to the writer"
        }
    }

    set lines [list \
        "# generated by spec/read_kit_lef.tcl from the kit's sg13g2_io LEF, do not edit by hand" \
        "set kit_geometry \{"]
    foreach key {pitch height pad_width} {
        set value($key) [number [dict get $geometry $key]]
    }
    lappend lines "    pitch $value(pitch)"
    lappend lines "    height $value(height)"
    lappend lines "    corner [list [lmap item [dict get $geometry corner] {number $item}]]"
    lappend lines "    pad_width $value(pad_width)"
    lappend lines "    pad_pin [list [lmap item [dict get $geometry pad_pin] {number $item}]]"
    lappend lines "    pad_pin_layers [list [dict get $geometry pad_pin_layers]]"

    lappend lines "    bands \{"
    foreach band [dict get $geometry bands] {
        lassign $band net layer y0 y1
        lappend lines "        [list [list $net $layer [number $y0] [number $y1]]]"
    }
    lappend lines "    \}"

    lappend lines "    supply_topmetal2 \{"
    dict for {macro rects} [dict get $geometry supply_topmetal2] {
        lappend lines "        $macro \{"
        foreach rect $rects {
            set values [lmap item [lrange $rect 1 4] {number $item}]
            lappend lines "            [list [list [lindex $rect 0] {*}$values]]"
        }
        lappend lines "        \}"
    }
    lappend lines "    \}"
    lappend lines "\}"
    return "[join $lines \n]\n"
}

proc kit_lef::main {arguments} {
    variable root
    if {[llength $arguments] > 2} {
        return -code error "usage: tclsh spec/read_kit_lef.tcl ?LEF? ?OUT?"
    }
    if {[llength $arguments] >= 1} {
        set path [lindex $arguments 0]
    } elseif {[info exists ::env(PDK_ROOT)]} {
        set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_io lef sg13g2_io.lef]
    } else {
        return -code error "PDK_ROOT is not set and no LEF was given"
    }
    if {[llength $arguments] == 2} {
        set out [lindex $arguments 1]
    } else {
        set out [file join $root spec kit_geometry.tcl]
    }

    # write only after a complete read
    set text [format [read $path]]
    set channel [open $out w]
    fconfigure $channel -translation lf -encoding utf-8
    puts -nonewline $channel $text
    close $channel
}

if {[info exists argv0] && [info script] eq $argv0} {
    if {[catch {kit_lef::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
