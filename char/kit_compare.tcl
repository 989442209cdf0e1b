package require csv

source [file join [file dirname [file normalize [info script]]] characterise.tcl]
source [file join $char::root char netlist.tcl]

namespace eval kit_compare {
    variable root $char::root
    variable ours lode_pad_bidir
    variable kit_pads {sg13g2_IOPadOut16mA sg13g2_IOPadOut30mA sg13g2_IOPadInOut16mA sg13g2_IOPadInOut30mA}
    variable kit_netlist [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_io spice sg13g2_io.spi]

    # a clean run takes about stop / step time points, since the bench's
    # step is also the largest one ngspice takes; half as many again are
    # allowed for the steps cut at the edges
    variable budget_share 1.5

    # our delays on the one-cycle deck must lie this close to those of the
    # bench's own run
    variable agreement_ps 2

    # figures and units, in the order of the table
    variable figures {
        tpd_rise_ns ns
        tpd_fall_ns ns
        mismatch_ns ns
        edge_ns ns
        swing_v V
        max_rate_mhz MHz
        ipeak_ma mA
        iol_ma mA
        ioh_ma mA
        leak_ua uA
        pull_up_ua uA
        pull_down_ua uA
    }

    # lines of an ngspice run that end it or lose a figure
    variable problem {(?i)\merror\M|failed!|timestep too small|singular matrix|condition met: stop|aborted|no convergence}
}

proc kit_compare::contents {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# a time of the bench in seconds, from a number with an optional suffix
proc kit_compare::seconds {text} {
    if {![regexp -nocase {^([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([fpnum]?)s?$} $text -> number suffix]} {
        error "'$text' is not a time"
    }
    return [expr {$number * [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3} [string tolower $suffix]]}]
}

proc kit_compare::ns {seconds} {
    return [format %g [expr {$seconds * 1e9}]]
}

# load, thresholds, data source and run of the transient bench; every pad is
# timed on the bench's own data cycle, so its source line and times are
# taken as they stand
proc kit_compare::tran_bench {path} {
    set text [contents $path]
    set bench [dict create]
    foreach line [regexp -all -inline -line {^\.param\s.*$} $text] {
        foreach {- name value} [regexp -all -inline {(\w+)=(\S+)} $line] {
            dict set bench $name $value
        }
    }
    foreach name {cpad lbond cload half} {
        if {![dict exists $bench $name] || ![regexp -nocase {^[0-9.]+(e[-+]?[0-9]+)?[a-z]*$} [dict get $bench $name]]} {
            error "$path: no .param $name with a value"
        }
    }
    if {[catch {seconds [dict get $bench half]} half]} {
        error "$path: .param half: $half"
    }
    if {![regexp -line {^\s*meas\s+tran\s+tpd_rise\s+trig\s+v\(c2p\)\s+val=(\S+)\s+rise=1\s+targ\s+v\(pad\)\s+val=(\S+)\s+rise=1\s*$} $text -> c2p pad]
            || ![string is double -strict $c2p] || ![string is double -strict $pad]} {
        error "$path: no tpd_rise measure from a c2p level to a pad level"
    }
    if {![regexp -line {^vdata\s+c2p\s+0\s+pulse\(\s*0\s+\S+\s+(\S+)\s+\S+\s+\S+\s+\{half-\S+\}\s+\{2\*half\}\s*\)\s*$} $text source delay]
            || [catch {seconds $delay} lead]} {
        error "$path: no vdata pulse on c2p with its delay and a half period of half"
    }
    if {![regexp -line {^\s*tran\s+(\S+)\s+(\S+)\s*$} $text -> step stop]
            || [catch {seconds $step} step] || [catch {seconds $stop} stop] || $step <= 0
            || $stop < ($lead + 2 * $half) * (1 - 1e-9)} {
        error "$path: no first tran with a step and a stop time at the end of one data cycle or later"
    }
    set times [dict create]
    foreach name {pad_high pad_low} {
        if {![regexp -line "^\\s*meas\\s+tran\\s+$name\\s+find\\s+v\\(pad\\)\\s+at=(\\S+)\\s*\$" $text -> at]
                || [catch {seconds $at} at] || $at > $stop} {
            error "$path: no $name measure of the pad at a time within the run"
        }
        dict set times $name [ns $at]
    }
    return [dict create cpad [dict get $bench cpad] lbond [dict get $bench lbond] cload [dict get $bench cload] \
        c2p_v $c2p pad_v $pad half [dict get $bench half] source [string trim $source] \
        lead_ns [ns $lead] half_ns [ns $half] step_ps [format %g [expr {$step * 1e12}]] stop_ns [ns $stop] \
        high_ns [dict get $times pad_high] low_ns [dict get $times pad_low]]
}

# pad voltages of the drive points of the dc bench
proc kit_compare::dc_bench {path} {
    set text [contents $path]
    if {![regexp -line {^vpad\s+pad\s+0\s+(\S+)\s*$} $text -> low] || ![string is double -strict $low]} {
        error "$path: no vpad with the pad level for iol"
    }
    if {![regexp -line {^\s*let\s+voh\s*=\s*vio\s*-\s*(\S+)\s*$} $text -> drop] || ![string is double -strict $drop]} {
        error "$path: no voh below vio for ioh"
    }
    return [dict create vol_v $low voh_drop_v $drop]
}

# name, nodes and master of an instance line; the master is its last word
# before the first parameter
proc kit_compare::parts {line} {
    set words {}
    foreach word [regexp -all -inline {\S+} $line] {
        if {[string match *=* $word]} break
        lappend words $word
    }
    return [list [lindex $words 0] [lrange $words 1 end-1] [lindex $words end]]
}

# first physical line number and text of each logical line, with its
# continuation lines joined
proc kit_compare::statements {text} {
    set statements {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set trimmed [string trim $line]
        if {[string index $trimmed 0] eq "+" && [llength $statements]} {
            lassign [lindex $statements end] first joined count
            lset statements end [list $first "$joined [string trim [string range $trimmed 1 end]]" [incr count]]
        } else {
            lappend statements [list $number $trimmed 1]
        }
    }
    return $statements
}

# the netlist without its dantenna instances, and for each one dropped its
# line number, subcircuit and text; every other line is kept as it was. A
# netlist without any fails, because the output would then describe a
# change that was not made.
proc kit_compare::drop_dantenna {text} {
    set lines [split $text \n]
    set kept {}
    set dropped {}
    set cell ""
    foreach statement [statements $text] {
        lassign $statement number joined count
        if {[regexp -nocase {^\.subckt\s+(\S+)} $joined -> name]} {
            set cell $name
        } elseif {[regexp -nocase {^\.ends\M} $joined]} {
            set cell ""
        } elseif {[string match -nocase x* $joined] && [string equal -nocase [lindex [parts $joined] 2] dantenna]} {
            lappend dropped [dict create line $number cell $cell text $joined]
            continue
        }
        lappend kept {*}[lrange $lines [expr {$number - 1}] [expr {$number + $count - 2}]]
    }
    if {![llength $dropped]} {
        error "the kit's netlist holds no dantenna instance, so the workaround for its diodes does not apply to it"
    }
    return [list [join $kept \n] $dropped]
}

# the kit's resistors take their body terminal on sub!, a node local to each
# subcircuit with no dc path, on which ngspice finds no operating point but
# by its transient op; the copy makes it global and ties it to ground
proc kit_compare::tie_substrate {text} {
    if {![regexp -line {^[xXrR]\S*\s.*\msub!} $text]} {
        error "the kit's netlist has no device on sub!, so the tie of its substrate node does not apply to it"
    }
    return "$text\n.global sub!\nvkit_substrate sub! 0 0\n"
}

# ports and instances (name, nodes, master) of every subcircuit
proc kit_compare::cells {text} {
    set cells [dict create]
    set cell ""
    foreach statement [statements $text] {
        set joined [lindex $statement 1]
        if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $joined -> name ports]} {
            set cell $name
            dict set cells $cell ports [lmap port [regexp -all -inline {\S+} $ports] {
                if {[string match *=* $port]} break
                set port
            }]
            dict set cells $cell instances {}
        } elseif {[regexp -nocase {^\.ends\M} $joined]} {
            set cell ""
        } elseif {$cell ne "" && [string match -nocase x* $joined]} {
            dict set cells $cell instances [linsert [dict get $cells $cell instances] end [parts $joined]]
        }
    }
    return $cells
}

# each device below a cell, as its path, the subcircuit that holds it, its
# master and the nets it reaches, named at the cell's ports where they are
# ports
proc kit_compare::devices {cells cell {path ""} {nets ""}} {
    if {$nets eq ""} {
        foreach port [dict get $cells $cell ports] {
            dict set nets $port $port
        }
    }
    set found {}
    foreach instance [dict get $cells $cell instances] {
        lassign $instance name nodes master
        set outer [lmap node $nodes {
            expr {[dict exists $nets $node] ? [dict get $nets $node] : "$path$node"}
        }]
        if {[dict exists $cells $master]} {
            set inner [dict create]
            foreach port [dict get $cells $master ports] net $outer {
                dict set inner $port $net
            }
            lappend found {*}[devices $cells $master "$path$name." $inner]
        } else {
            lappend found [list $path$name $cell $master $outer]
        }
    }
    return $found
}

# each dantenna instance inside a cell, as its path, its subcircuit and the
# nets its anode and cathode reach
proc kit_compare::diodes {cells cell} {
    set found {}
    foreach device [devices $cells $cell] {
        lassign $device path holder master nodes
        if {[string equal -nocase $master dantenna]} {
            lappend found [list $path $holder {*}$nodes]
        }
    }
    return $found
}

proc kit_compare::budget {bench} {
    variable budget_share
    return [expr {int(ceil($budget_share * [dict get $bench stop_ns] * 1000.0 / [dict get $bench step_ps]))}]
}

# supplies and one source for each input port the pad has
proc kit_compare::sources {corner ports levels} {
    set vdd [dict get $corner vdd]
    set lines [list "vdd vdd 0 $vdd" "vss vss 0 0" "vddio iovdd 0 [dict get $corner vddio]" "vssio iovss 0 0"]
    foreach {port line} $levels {
        if {$port in $ports} {
            lappend lines $line
        }
    }
    return $lines
}

proc kit_compare::instance {pad ports} {
    return "xdut [join $ports] $pad"
}

proc kit_compare::tran_deck {corner pad ports netlist bench} {
    set vdd [dict get $corner vdd]
    set vddio [dict get $corner vddio]
    set stop [dict get $bench stop_ns]
    set ten [format %g [expr {0.1 * $vddio}]]
    set ninety [format %g [expr {0.9 * $vddio}]]

    set title "$pad c2p to pad at [dict get $corner name], the first data cycle of benches/out_tran.sp"
    set lines [list [char::header $corner $title $netlist] ".param half=[dict get $bench half]" ""]
    lappend lines {*}[sources $corner $ports [list \
        c2p [dict get $bench source] \
        c2p_en "ven c2p_en 0 $vdd" pu_en "vpu pu_en 0 0" pd_en "vpd pd_en 0 0"]]
    lappend lines "" [instance $pad $ports]
    lappend lines "cpad pad 0 [dict get $bench cpad]" "lbond pad far [dict get $bench lbond]" "cload far 0 [dict get $bench cload]"
    lappend lines "" \
        "* trapezoidal integration rings on the bond wire and the driver's gate" \
        "* capacitance; gear does not" \
        ".option method=gear"

    # the run ends after a count of time points, never after a time
    lappend lines "" ".control" "set num_threads=1" "stop after [budget $bench]" "tran [dict get $bench step_ps]p ${stop}n"
    lappend lines "let sim_points = length(time)" "let sim_end = time\[length(time) - 1\]"
    lappend lines {echo "sim_points = $&sim_points"} {echo "sim_end = $&sim_end"}
    set c2p [dict get $bench c2p_v]
    set level [dict get $bench pad_v]
    lappend lines "meas tran tpd_rise trig v(c2p) val=$c2p rise=1 targ v(pad) val=$level rise=1"
    lappend lines "meas tran tpd_fall trig v(c2p) val=$c2p fall=1 targ v(pad) val=$level fall=1"
    lappend lines "meas tran edge_rise trig v(pad) val=$ten rise=1 targ v(pad) val=$ninety rise=1"
    lappend lines "meas tran edge_fall trig v(pad) val=$ninety fall=1 targ v(pad) val=$ten fall=1"
    lappend lines "meas tran pad_high find v(pad) at=[dict get $bench high_ns]n" "meas tran pad_low find v(pad) at=[dict get $bench low_ns]n"
    foreach net {iovdd iovss} source {vddio vssio} {
        lappend lines "meas tran ${net}_max max i($source) from=0 to=${stop}n"
        lappend lines "meas tran ${net}_min min i($source) from=0 to=${stop}n"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

proc kit_compare::tran_wanted {} {
    return {sim_points sim_end tpd_rise tpd_fall edge_rise edge_fall pad_high pad_low iovdd_max iovdd_min iovss_max iovss_min}
}

# the rate search of benches/out_tran.sp, run as the bench itself on our
# pad, and the delays that the bench prints before it
proc kit_compare::rate_wanted {} {
    return {max_rate_mhz tpd_rise_ns tpd_fall_ns mismatch_ns}
}

proc kit_compare::rate_figures {measures} {
    set rate [value $measures max_rate_mhz]
    if {$rate eq ""} {
        return [dict create max_rate_mhz [unmeasured [missing $measures max_rate_mhz]]]
    }
    if {$rate <= 0} {
        return [dict create max_rate_mhz [unmeasured "the rate search gave $rate MHz, not above zero"]]
    }
    return [dict create max_rate_mhz [measured $rate]]
}

# our delays and mismatch of the one-cycle deck against those that the
# bench's own run printed, as lines to print and problems that fail the run
proc kit_compare::agreement {corner figures measures} {
    variable agreement_ps
    set lines {}
    set problems {}
    foreach name {tpd_rise_ns tpd_fall_ns mismatch_ns} {
        set figure [dict get $figures $name]
        set own [value $measures $name]
        if {[dict get $figure state] ne "measured"} {
            lappend problems "$corner/$name of the one-cycle deck was not measured, so it cannot be held to benches/out_tran.sp"
        } elseif {$own eq ""} {
            lappend problems "$corner/$name: benches/out_tran.sp gave no value ([missing $measures $name])"
        } else {
            set apart [expr {abs([dict get $figure value] - $own) * 1000.0}]
            set line "$corner/$name: [format %.4f [dict get $figure value]] ns, benches/out_tran.sp [format %.4f $own] ns, [format %.2f $apart] ps apart"
            lappend lines $line
            if {$apart > $agreement_ps} {
                lappend problems "$line, more than $agreement_ps ps"
            }
        }
    }
    return [list $lines $problems]
}

# operating points of the dc bench that the pad's ports allow
proc kit_compare::dc_deck {corner pad ports netlist bench} {
    set vdd [dict get $corner vdd]
    set vddio [dict get $corner vddio]
    set title "$pad drive, leakage and pulls at [dict get $corner name], the points of benches/out_dc.sp"
    set lines [list [char::header $corner $title $netlist] ""]
    lappend lines {*}[sources $corner $ports [list \
        pad "vpad pad 0 [dict get $bench vol_v]" c2p "vc2p c2p 0 0" \
        c2p_en "ven c2p_en 0 $vdd" pu_en "vpu pu_en 0 0" pd_en "vpd pd_en 0 0"]]
    lappend lines "" [instance $pad $ports] ""

    set points [list "driver low, pad at [dict get $bench vol_v] V" {} {iol_ma {-i(vpad) * 1000}}]
    lappend points "driver high, pad at vddio - [dict get $bench voh_drop_v] V" \
        [list "alter vc2p dc = $vdd" "alter vpad dc = [expr {$vddio - [dict get $bench voh_drop_v]}]"] \
        {ioh_ma {i(vpad) * 1000}}
    if {"c2p_en" in $ports} {
        lappend points "driver and pulls off, pad at 0" {"alter ven dc = 0" "alter vpad dc = 0"} {leak_low_ua {abs(i(vpad)) * 1e6}}
        lappend points "driver and pulls off, pad at vddio" [list "alter vpad dc = $vddio"] {leak_high_ua {abs(i(vpad)) * 1e6}}
    }
    if {"pu_en" in $ports} {
        lappend points "pull-up alone, pad at 0" [list "alter vpu dc = $vdd" "alter vpad dc = 0"] {pull_up_ua {i(vpad) * 1e6}}
    }
    if {"pd_en" in $ports} {
        set changes [list "alter vpd dc = $vdd" "alter vpad dc = $vddio"]
        if {"pu_en" in $ports} {
            set changes [linsert $changes 0 "alter vpu dc = 0"]
        }
        lappend points "pull-down alone, pad at vddio" $changes {pull_down_ua {-i(vpad) * 1e6}}
    }

    # every point starts without the vectors of the one before, so a point
    # whose op fails prints no figure rather than the last one's
    lappend lines ".control" "set num_threads=1"
    foreach {label changes figure} $points {
        lassign $figure name expression
        lappend lines "" "* $label" {*}$changes "destroy all" "op" "let $name = $expression" "echo \"$name = \$&$name\""
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

proc kit_compare::dc_wanted {ports} {
    set names {iol_ma ioh_ma}
    if {"c2p_en" in $ports} {
        lappend names leak_low_ua leak_high_ua
    }
    if {"pu_en" in $ports} {
        lappend names pull_up_ua
    }
    if {"pd_en" in $ports} {
        lappend names pull_down_ua
    }
    return $names
}

# each wanted name with its value, or with a note that says why it is
# missing: ngspice's lines that name it, else char::parse's reason
proc kit_compare::measures {text wanted} {
    variable problem
    set clean {}
    set problems {}
    foreach line [split [string map {\r \n} $text] \n] {
        if {[regexp $problem $line]} {
            lappend problems [regsub -all {\s+} [string trim $line] " "]
        } else {
            lappend clean $line
        }
    }
    set clean [join $clean \n]
    set result [dict create problems $problems]
    foreach name $wanted {
        if {![catch {char::parse $clean [list $name]} values]} {
            dict set result $name [dict create value [dict get $values $name]]
            continue
        }
        set named [lsearch -all -inline -regexp $problems "(?i)\\m$name\\M"]
        set errors [lsearch -all -inline -regexp $named {(?i)\merror\M}]
        if {[llength $errors]} {
            set named $errors
        }
        if {[llength $named]} {
            set values [join $named "; "]
        } elseif {$values eq "$name: not measured"} {
            set values "ngspice printed no $name"
        }
        dict set result $name [dict create note $values]
    }
    return $result
}

proc kit_compare::value {measures name} {
    if {[dict exists $measures $name value]} {
        return [dict get $measures $name value]
    }
    return ""
}

proc kit_compare::missing {measures names} {
    set notes {}
    foreach name $names {
        if {[dict exists $measures $name note]} {
            lappend notes [dict get $measures $name note]
        }
    }
    return [join $notes "; "]
}

# why a transient ended before its stop time, or "" when it reached it
proc kit_compare::ending {measures stop} {
    set end [value $measures sim_end]
    set problems [dict get $measures problems]
    if {$end eq ""} {
        set reasons [lsearch -all -inline -regexp $problems {(?i)timestep too small|aborted|singular|no convergence}]
        return "run gave no transient data[expr {[llength $reasons] ? ": [join $reasons {; }]" : ""}]"
    }
    if {$end >= $stop * 1e-9 * (1 - 1e-6)} {
        return ""
    }
    set text "run ended at [format %.4g [expr {$end * 1e9}]] ns of $stop ns"
    set step [lsearch -inline -regexp $problems {(?i)timestep too small}]
    if {$step ne ""} {
        return "$text: $step"
    }
    set budget [lsearch -inline -regexp $problems {(?i)condition met: stop\s+after\s+\d+}]
    if {[regexp {(\d+)\s*$} $budget -> points]} {
        return "$text, at its budget of $points time points"
    }
    return $text
}

proc kit_compare::measured {value {note ""}} {
    return [dict create state measured value $value note $note]
}

proc kit_compare::unmeasured {note} {
    return [dict create state "not measured" note $note]
}

proc kit_compare::inapplicable {note} {
    return [dict create state "not applicable" note $note]
}

# the bench's transient figures; a delay counts only when the pad crosses
# before data switches again, and the peak current only over the whole run
proc kit_compare::tran_figures {measures bench} {
    set half_ns [dict get $bench half_ns]
    set ending [ending $measures [dict get $bench stop_ns]]
    set caveat [expr {$ending eq "" ? "" : "measured before the $ending"}]
    set figures [dict create]

    foreach edge {rise fall} {
        set delay [value $measures tpd_$edge]
        if {$delay eq ""} {
            set note [missing $measures tpd_$edge]
            dict set figures tpd_${edge}_ns [unmeasured [expr {$ending eq "" ? $note : "$ending; $note"}]]
        } elseif {$delay <= 0 || $delay * 1e9 >= $half_ns} {
            dict set figures tpd_${edge}_ns [unmeasured "pad crossed [dict get $bench pad_v] V [format %.4g [expr {$delay * 1e9}]] ns after c2p, not within the $half_ns ns before data switches again"]
        } else {
            dict set figures tpd_${edge}_ns [measured [expr {$delay * 1e9}] $caveat]
        }
    }

    set rise [dict get $figures tpd_rise_ns]
    set fall [dict get $figures tpd_fall_ns]
    if {[dict get $rise state] eq "measured" && [dict get $fall state] eq "measured"} {
        dict set figures mismatch_ns [measured [expr {abs([dict get $rise value] - [dict get $fall value])}] $caveat]
    } else {
        set names {}
        foreach edge {rise fall} {
            if {[dict get $figures tpd_${edge}_ns state] ne "measured"} {
                lappend names tpd_${edge}_ns
            }
        }
        dict set figures mismatch_ns [unmeasured "needs [join $names { and }], which [expr {[llength $names] > 1 ? "were" : "was"}] not measured"]
    }

    set rise [value $measures edge_rise]
    set fall [value $measures edge_fall]
    if {$rise eq "" || $fall eq ""} {
        set note [missing $measures {edge_rise edge_fall}]
        dict set figures edge_ns [unmeasured [expr {$ending eq "" ? $note : "$ending; $note"}]]
    } elseif {$rise <= 0 || $fall <= 0} {
        dict set figures edge_ns [unmeasured "edge of $rise s rising and $fall s falling is not above zero"]
    } else {
        dict set figures edge_ns [measured [expr {max($rise, $fall) * 1e9}] $caveat]
    }

    # the swing is the pad high just before data falls less the pad low at
    # the end of the run, so it needs the whole run
    set high [value $measures pad_high]
    set low [value $measures pad_low]
    if {$ending ne ""} {
        dict set figures swing_v [unmeasured "the swing needs the whole run, and the $ending"]
    } elseif {$high eq "" || $low eq ""} {
        dict set figures swing_v [unmeasured [missing $measures {pad_high pad_low}]]
    } else {
        dict set figures swing_v [measured [expr {$high - $low}]]
    }

    set names {iovdd_max iovdd_min iovss_max iovss_min}
    set currents [lmap name $names {value $measures $name}]
    if {$ending ne ""} {
        dict set figures ipeak_ma [unmeasured "the peak needs the whole run, and the $ending"]
    } elseif {"" in $currents} {
        dict set figures ipeak_ma [unmeasured [missing $measures $names]]
    } else {
        dict set figures ipeak_ma [measured [expr {1000.0 * max(abs([lindex $currents 0]), abs([lindex $currents 1]),
            abs([lindex $currents 2]), abs([lindex $currents 3]))}]]
    }
    return $figures
}

proc kit_compare::dc_figures {measures pad ports {caveat ""}} {
    set absent {}
    foreach port {c2p_en pu_en pd_en} {
        if {$port ni $ports} {
            lappend absent $port
        }
    }
    if {[llength $absent] > 1} {
        set absent "[join [lrange $absent 0 end-1] {, }] or [lindex $absent end]"
    }
    set reason "$pad has no $absent port (its ports are [join $ports])"

    set figures [dict create]
    foreach name {iol_ma ioh_ma pull_up_ua pull_down_ua} port {pad pad pu_en pd_en} {
        if {$port ni $ports} {
            dict set figures $name [inapplicable $reason]
        } elseif {[set level [value $measures $name]] eq ""} {
            dict set figures $name [unmeasured [missing $measures $name]]
        } else {
            dict set figures $name [measured $level]
        }
    }
    if {"c2p_en" ni $ports} {
        dict set figures leak_ua [inapplicable $reason]
    } else {
        set low [value $measures leak_low_ua]
        set high [value $measures leak_high_ua]
        if {$low eq "" || $high eq ""} {
            dict set figures leak_ua [unmeasured [missing $measures {leak_low_ua leak_high_ua}]]
        } else {
            set note "greater of the pad at 0 and at vddio"
            if {$caveat ne ""} {
                append note ", $caveat"
            }
            dict set figures leak_ua [measured [expr {max($low, $high)}] $note]
        }
    }
    return $figures
}

# a run that exited nonzero keeps what it measured, with the exit in every note
proc kit_compare::failed {figures failure} {
    return [dict map {name figure} $figures {
        if {[dict get $figure state] ne "not applicable"} {
            dict set figure note [string trimright "$failure; [dict get $figure note]" "; "]
        }
        set figure
    }]
}

proc kit_compare::cell {figure numbers} {
    set text [expr {[dict get $figure state] eq "measured" ? [char::figure [dict get $figure value]] : [dict get $figure state]}]
    if {[dict get $figure note] ne ""} {
        append text " \[[dict get $numbers [dict get $figure note]]\]"
    }
    return $text
}

# each distinct note of the figures, numbered from 1 in the order they come
proc kit_compare::note_numbers {figures} {
    set numbers [dict create]
    foreach figure $figures {
        set note [dict get $figure note]
        if {$note ne "" && ![dict exists $numbers $note]} {
            dict set numbers $note [expr {[dict size $numbers] + 1}]
        }
    }
    return $numbers
}

# one row per corner and figure with a column per pad, and the notes below
proc kit_compare::table {results corners pads} {
    variable figures
    set ordered {}
    foreach corner $corners {
        foreach {name unit} $figures {
            foreach pad $pads {
                lappend ordered [dict get $results $corner $pad $name]
            }
        }
    }
    set numbers [note_numbers $ordered]
    set rows [list [list corner figure unit {*}$pads]]
    foreach corner $corners {
        foreach {name unit} $figures {
            lappend rows [list $corner $name $unit {*}[lmap pad $pads {cell [dict get $results $corner $pad $name] $numbers}]]
        }
    }
    set widths [lrepeat [llength [lindex $rows 0]] 0]
    foreach row $rows {
        set index 0
        foreach text $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $text])}]
            incr index
        }
    }
    set lines {}
    foreach row $rows {
        set line {}
        foreach text $row width $widths {
            lappend line [format "%-*s" $width $text]
        }
        lappend lines [string trimright [join $line "  "]]
    }
    lappend lines ""
    dict for {note number} $numbers {
        lappend lines "\[$number\] $note"
    }
    return [join $lines \n]
}

proc kit_compare::report {results corners pads} {
    variable figures
    set lines [list [csv::join {corner figure pad value unit {note (generated by char/kit_compare.tcl in build/kit_compare)}}]]
    foreach corner $corners {
        foreach {name unit} $figures {
            foreach pad $pads {
                set figure [dict get $results $corner $pad $name]
                set value [expr {[dict get $figure state] eq "measured" ? [char::figure [dict get $figure value]] : [dict get $figure state]}]
                lappend lines [csv::join [list $corner $name $pad $value $unit [dict get $figure note]]]
            }
        }
    }
    return "[join $lines \n]\n"
}

proc kit_compare::usage {} {
    return "kit_compare: usage: tclsh char/kit_compare.tcl \[--out DIR\] \[--report FILE\] \[--corners LIST\] \[--jobs N\] \[--cdl FILE\] \[--netlist FILE\] \[--kit FILE\] \[--tran-bench FILE\] \[--dc-bench FILE\]"
}

# options, or an error that the caller answers with exit 2
proc kit_compare::options {arguments} {
    variable root
    variable kit_netlist
    set options [dict create \
        --out [file join $root build kit_compare] \
        --report [file join $root build reports kit_compare.csv] \
        --corners [dict keys [dict get $char::limits corners]] \
        --jobs [exec nproc] \
        --cdl [file join $root cells lode_pad_bidir lode_pad_bidir.cdl] \
        --netlist "" \
        --kit $kit_netlist \
        --tran-bench [file join $root benches out_tran.sp] \
        --dc-bench [file join $root benches out_dc.sp]]
    set options [char::options $options $arguments]
    set corners [dict get $options --corners]
    if {[catch {llength $corners}] || ![llength $corners]} {
        error "--corners must name at least one corner"
    }
    foreach name $corners {
        char::corner $name
    }
    return $options
}

proc kit_compare::run {options} {
    variable ours
    variable kit_pads
    set out [file normalize [dict get $options --out]]
    set corners [dict get $options --corners]
    set tran [tran_bench [dict get $options --tran-bench]]
    set dc [dc_bench [dict get $options --dc-bench]]

    # ours from its extracted netlist if one is given, else its schematic
    # through netlist::from_cdl; the kit's netlist as a copy
    set extracted [dict get $options --netlist]
    if {$extracted ne ""} {
        if {![file readable $extracted]} {
            error "no netlist $extracted; run signoff extract first"
        }
        set texts [dict create $ours [contents $extracted]]
    } else {
        set texts [dict create $ours [netlist::from_cdl [dict get $options --cdl]]]
    }
    set files [dict create $ours $ours.spice]
    set kit [dict get $options --kit]
    if {![file readable $kit]} {
        error "no kit netlist $kit"
    }
    set original [contents $kit]
    lassign [drop_dantenna $original] copy dropped
    set cells [cells $original]
    foreach pad $kit_pads {
        if {![dict exists $cells $pad]} {
            error "$kit has no subcircuit $pad"
        }
    }
    set copy [tie_substrate $copy]
    foreach pad $kit_pads {
        dict set texts $pad $copy
        dict set files $pad [file tail $kit]
    }
    dict set cells $ours ports [dict get [cells [dict get $texts $ours]] $ours ports]
    set pads [list $ours {*}$kit_pads]
    foreach pad $pads {
        set missing [lmap port {vss vdd iovss iovdd c2p pad} {
            if {$port in [dict get $cells $pad ports]} continue
            set port
        }]
        if {[llength $missing]} {
            error "$pad lacks the ports [join $missing]"
        }
    }

    set jobs {}
    foreach name $corners {
        set corner [char::corner $name]
        foreach pad $pads {
            set folder [file join $out $name $pad]
            file delete -force $folder
            file mkdir $folder
            set netlist [file join $folder [dict get $files $pad]]
            files::replace $netlist [dict get $texts $pad]
            set ports [dict get $cells $pad ports]
            lappend jobs [char::job $out $name $pad/tran [tran_deck $corner $pad $ports $netlist $tran] [tran_wanted]]
            lappend jobs [char::job $out $name $pad/dc [dc_deck $corner $pad $ports $netlist $dc] [dc_wanted $ports]]
            if {$pad eq $ours} {
                # the bench itself, under a title that names the pad first
                set deck [split [char::bench_deck $corner [dict get $options --tran-bench] $netlist] \n]
                set deck [join [lreplace $deck 0 0 "$pad rate search of [file tail [dict get $options --tran-bench]] at $name"] \n]
                lappend jobs [char::job $out $name $pad/rate $deck [rate_wanted]]
            }
        }
    }
    set status [jobs::run $jobs [dict get $options --jobs]]

    set results [dict create]
    set runs {}
    set broken {}
    set own [dict create]
    foreach job $jobs {
        lassign [split [dict get $job name] /] corner pad deck
        set ports [dict get $cells $pad ports]
        set log [dict get $job output]
        set failure [jobs::failure [dict get $status [dict get $job name]] 0 ngspice]
        if {[catch {contents $log} text]} {
            set failure [string trimleft "$failure, no output: $text" ", "]
            set text ""
        }
        if {$deck eq "tran"} {
            set measures [measures $text [tran_wanted]]
            set figures [tran_figures $measures $tran]
            set points [value $measures sim_points]
            set end [value $measures sim_end]
            if {$points eq "" || $end eq ""} {
                lappend runs "[dict get $job name]: no time points"
            } else {
                lappend runs "[dict get $job name]: [format %.0f $points] of [budget $tran] time points, to [format %.4g [expr {$end * 1e9}]] ns"
            }
        } elseif {$deck eq "rate"} {
            set measures [measures $text [rate_wanted]]
            dict set own $corner $measures
            set figures [rate_figures $measures]
        } elseif {$pad eq $ours} {
            set figures [dc_figures [measures $text [dc_wanted $ports]] $pad $ports]
        } else {
            set figures [dc_figures [measures $text [dc_wanted $ports]] $pad $ports \
                "without the reverse current of the dantenna diodes that the copy of the kit's netlist leaves out"]
        }
        if {$failure ne ""} {
            set figures [failed $figures "$failure (see $log)"]
            if {$pad eq $ours} {
                lappend broken "[dict get $job name]: $failure"
            }
        }
        dict for {name figure} $figures {
            dict set results $corner $pad $name $figure
        }
    }
    set agreed {}
    set disagreed {}
    foreach name $corners {
        foreach pad $kit_pads {
            dict set results $name $pad max_rate_mhz [inapplicable \
                "the rate search of benches/out_tran.sp runs many cycles, and ngspice stops on the kit's netlist within one"]
        }
        lassign [agreement $name [dict get $results $name $ours] [dict get $own $name]] lines problems
        lappend agreed {*}$lines
        lappend disagreed {*}$problems
    }
    return [dict create results $results pads $pads files $files dropped $dropped cells $cells runs $runs broken $broken \
        bench $tran agreed $agreed disagreed $disagreed]
}

proc kit_compare::main {arguments} {
    variable ours
    variable kit_pads
    variable figures
    variable agreement_ps
    if {[catch {options $arguments} options]} {
        puts stderr "kit_compare: $options"
        puts stderr [usage]
        return 2
    }
    if {[catch {run $options} outcome]} {
        puts stderr "kit_compare: $outcome"
        return 1
    }
    set out [file normalize [dict get $options --out]]
    set corners [dict get $options --corners]
    set pads [dict get $outcome pads]
    set files [dict get $outcome files]
    set kit [file normalize [dict get $options --kit]]

    puts "kit_compare: $ours against the kit's [join [lrange $kit_pads 0 end-1] {, }] and [lindex $kit_pads end] at [join $corners {, }]"
    puts ""
    puts "Netlists, one copy in each run folder $out/CORNER/PAD:"
    if {[dict get $options --netlist] ne ""} {
        puts "  $ours: [dict get $files $ours], a copy of [file normalize [dict get $options --netlist]]"
    } else {
        puts "  $ours: [dict get $files $ours], made from [file normalize [dict get $options --cdl]] by netlist::from_cdl (M and R lines made X lines)"
    }
    foreach pad $kit_pads {
        puts "  $pad: [dict get $files $pad], a copy of $kit"
    }
    puts ""
    puts "These dantenna instances are dropped from the copy of the kit's netlist, because ngspice stops"
    puts "with \"timestep too small\" on the internal nodes of these diodes. The kit's file is not changed."
    foreach item [dict get $outcome dropped] {
        puts "  line [dict get $item line] in [dict get $item cell]: [dict get $item text]"
    }
    foreach pad $kit_pads {
        puts "In $pad, the diodes left out are (anode to cathode):"
        foreach diode [diodes [dict get $outcome cells] $pad] {
            lassign $diode path cell anode cathode
            puts "  $path in $cell, $anode to $cathode"
        }
    }
    puts ""
    puts "The copy ends with .global sub! and vkit_substrate sub! 0 0, which tie the body terminal of the"
    puts "kit's resistors (the rppd of sg13g2_SecondaryProtection in the bidirectional pads) to ground, iovss"
    puts "in every bench, since ngspice finds their operating point only by its transient op with it floating."
    puts ""
    set bench [dict get $outcome bench]
    set lead [dict get $bench lead_ns]
    puts "Every pad runs the same decks. c2p takes the data source of benches/out_tran.sp, with half=[dict get $bench half]:"
    puts "  [dict get $bench source]"
    puts "so data rises at $lead ns and falls at [expr {$lead + [dict get $bench half_ns]}] ns. The transient runs to [dict get $bench stop_ns] ns in steps of"
    puts "at most [dict get $bench step_ps] ps, as the bench's first run does, and ngspice's stop after ends it at [budget $bench] time points"
    puts "if it has not got there by then. Operating points are bounded by ngspice's own iteration counts."
    puts ""
    puts [table [dict get $outcome results] $corners $pads]
    puts ""
    puts "runs"
    foreach line [dict get $outcome runs] {
        puts "  $line"
    }
    puts ""
    puts "$ours on the one-cycle deck against the bench's own run (at most $agreement_ps ps apart)"
    foreach line [dict get $outcome agreed] {
        puts "  $line"
    }

    set report [dict get $options --report]
    file mkdir [file dirname $report]
    files::replace $report [report [dict get $outcome results] $corners $pads]
    puts ""
    puts "kit_compare: report $report"

    set missing {}
    foreach corner $corners {
        foreach {name unit} $figures {
            set figure [dict get $outcome results $corner $ours $name]
            if {[dict get $figure state] ne "measured"} {
                lappend missing $corner/$name
            }
        }
    }
    foreach run [dict get $outcome broken] {
        puts "kit_compare: FAIL, a run of $ours failed, $run"
    }
    if {[llength $missing]} {
        puts "kit_compare: FAIL, $ours has no value for [join $missing {, }]"
    }
    foreach problem [dict get $outcome disagreed] {
        puts "kit_compare: FAIL, $problem"
    }
    if {[llength $missing] || [llength [dict get $outcome broken]] || [llength [dict get $outcome disagreed]]} {
        return 1
    }
    puts "kit_compare: every figure of $ours was measured, and its delays are those of the bench's own run"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [kit_compare::main $argv]
}
