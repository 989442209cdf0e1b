package require tcltest
namespace import ::tcltest::*

namespace eval spec_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable reader [file join $root spec read_kit_lef.tcl]
    variable committed [file join $root spec kit_geometry.tcl]
    variable limits_file [file join $root spec limits.tcl]
    variable kit_lef [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_io lef sg13g2_io.lef]

    # scratch folder outside the work tree
    close [file tempfile probe]
    file delete $probe
    variable scratch [::tcltest::makeDirectory lode_spec_[pid] [file dirname $probe]]
}

source $spec_test::reader

proc spec_test::run_reader {args} {
    variable reader
    set status 0
    if {[catch {exec [info nameofexecutable] $reader {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status [lindex $code 2]
    }
    return [list $status $output]
}

proc spec_test::bytes {path} {
    set channel [open $path rb]
    set content [read $channel]
    close $channel
    return $content
}

proc spec_test::kit_lines {} {
    variable kit_lef
    set channel [open $kit_lef r]
    set content [read $channel]
    close $channel
    return [split $content \n]
}

proc spec_test::write_fixture {name lines} {
    variable scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    fconfigure $channel -translation lf
    puts -nonewline $channel [join $lines \n]
    close $channel
    return $path
}

# index of the first RECT of PIN iovss in MACRO sg13g2_IOPadIn
proc spec_test::band_rect {lines} {
    set macro [lsearch -exact $lines "MACRO sg13g2_IOPadIn"]
    set pin [lsearch -start $macro -regexp $lines {^\s*PIN iovss\s*$}]
    set rect [lsearch -start $pin -regexp $lines {^\s*RECT }]
    if {$macro < 0 || $pin < 0 || $rect < 0} {
        return -code error "no iovss band RECT of sg13g2_IOPadIn in the kit LEF"
    }
    return $rect
}

# kit LEF with one word of the band RECT replaced or dropped
proc spec_test::broken_band {name word replacement} {
    set lines [kit_lines]
    set index [band_rect $lines]
    set text [lindex $lines $index]
    regexp {^\s*} $text indent
    set words [regexp -all -inline {\S+} $text]
    if {$replacement eq ""} {
        set words [lreplace $words $word $word]
    } else {
        set words [lreplace $words $word $word $replacement]
    }
    set lines [lreplace $lines $index $index "$indent[join $words " "]"]
    return [list [write_fixture $name $lines] [expr {$index + 1}]]
}

# exit status, expected text in the message, no output written
proc spec_test::refused {lef needles} {
    variable scratch
    set out [file join $scratch refused.tcl]
    file delete $out
    lassign [run_reader $lef $out] status output
    set named 1
    foreach needle $needles {
        if {[string first $needle $output] < 0} {
            set named 0
        }
    }
    set result [list nonzero [expr {$status != 0}] named $named written [file exists $out]]
    if {$result ne {nonzero 1 named 1 written 0}} {
        lappend result output $output
    }
    return $result
}

test spec-1.1 {committed kit geometry equals a fresh read of the kit LEF} -body {
    set fresh [file join $spec_test::scratch kit_geometry.tcl]
    lassign [spec_test::run_reader $spec_test::kit_lef $fresh] status output
    list $status [expr {[spec_test::bytes $fresh] eq [spec_test::bytes $spec_test::committed]}]
} -result {0 1}

test spec-1.2 {site and pad pin spot values} -body {
    set geometry [kit_lef::read $spec_test::kit_lef]
    list [dict get $geometry pitch] [dict get $geometry height] [dict get $geometry pad_pin]
} -result {1.000 180.000 {5.000 0.000 75.000 3.000}}

test spec-1.3 {band spot values} -body {
    set bands [dict get [kit_lef::read $spec_test::kit_lef] bands]
    lmap band {
        {iovss Metal3 7.000 32.500}
        {vdd Metal4 140.000 155.800}
        {vss Metal4 162.200 178.000}
    } {
        expr {$band in $bands}
    }
} -result {1 1 1}

test spec-1.4 {iovss TopMetal2 stub of sg13g2_IOPadIOVdd is 3.900 wide} -body {
    set rects [dict get [kit_lef::read $spec_test::kit_lef] supply_topmetal2 sg13g2_IOPadIOVdd]
    set stubs {}
    foreach rect $rects {
        lassign $rect net x0 y0 x1 y1
        if {$net eq "iovss" && ($x0 == 0 || $x1 == 80) && [format %.3f [expr {$x1 - $x0}]] eq "3.900"} {
            lappend stubs $rect
        }
    }
    expr {{iovss 0.000 8.500 3.900 31.000} in $stubs}
} -result 1

test spec-1.5 {vdd plate of sg13g2_IOPadVdd} -body {
    set rects [dict get [kit_lef::read $spec_test::kit_lef] supply_topmetal2 sg13g2_IOPadVdd]
    expr {{vdd 7.500 141.500 72.500 156.500} in $rects}
} -result 1

test spec-2.1 {missing LEF fails naming the file} -body {
    set lef [file join $spec_test::scratch missing.lef]
    spec_test::refused $lef [list $lef]
} -result {nonzero 1 named 1 written 0}

test spec-2.2 {band RECT with a number dropped fails naming the line} -body {
    lassign [spec_test::broken_band dropped.lef 4 ""] lef line
    spec_test::refused $lef [list $lef:$line: sg13g2_IOPadIn iovss]
} -result {nonzero 1 named 1 written 0}

test spec-2.3 {band RECT with a letter in a number fails naming the line} -body {
    lassign [spec_test::broken_band letter.lef 2 7.O00] lef line
    spec_test::refused $lef [list $lef:$line: sg13g2_IOPadIn iovss]
} -result {nonzero 1 named 1 written 0}

test spec-2.4 {band short of the cell edge fails} -body {
    lassign [spec_test::broken_band short.lef 3 79.999] lef line
    spec_test::refused $lef [list $lef:$line: sg13g2_IOPadIn iovss]
} -result {nonzero 1 named 1 written 0}

test spec-2.5 {LEF without SITE sg13g2_ioSite fails} -body {
    set lines [spec_test::kit_lines]
    set first [lsearch -exact $lines "SITE sg13g2_ioSite"]
    set last [lsearch -exact $lines "END sg13g2_ioSite"]
    set lef [spec_test::write_fixture nosite.lef [lreplace $lines $first $last]]
    list [expr {$first >= 0 && $last > $first}] {*}[spec_test::refused $lef [list $lef "SITE sg13g2_ioSite"]]
} -result {1 nonzero 1 named 1 written 0}

test spec-3.1 {limits source cleanly and hold every key} -setup {
    set child [interp create]
} -body {
    $child eval [list source $spec_test::limits_file]
    set limits [$child eval {set limits}]
    set missing {}
    foreach key {
        corners hv_nmos_lmin_um hv_pmos_lmin_um
        in_vt_rise_max_v in_vt_fall_min_v in_hysteresis_min_v
        out_iol_min_ma out_ioh_min_ma out_mismatch_max_ns out_mismatch_stretch_ns
        bus_spread_max_ns bus_spread_samples out_leak_max_ua power_seq_max_ma
        via_count_min strap_min_width_um pitch_dbu pad_rating_ma noise_max_mv
        delay_threshold_v
    } {
        if {![dict exists $limits $key]} {
            lappend missing $key
        }
    }
    foreach corner {tt ss} {
        foreach key {vdd vddio temp} {
            if {![dict exists $limits corners $corner $key]} {
                lappend missing corners.$corner.$key
            }
        }
    }
    foreach layer {Via3 Via4 TopVia1 TopVia2} {
        if {![dict exists $limits via_count_min $layer]} {
            lappend missing via_count_min.$layer
        }
    }
    list $missing [dict get $limits in_vt_rise_max_v] [dict get $limits via_count_min TopVia1]
} -cleanup {
    interp delete $child
} -result {{} 2.0 143}

cleanupTests
