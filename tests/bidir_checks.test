package require tcltest
namespace import ::tcltest::*

namespace eval bidir_checks_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable netlist [file join $root build extracted lode_pad_bidir.spice]
    variable compare [file join $root reports kit_compare.csv]
    close [file tempfile probe]
    file delete $probe
    variable scratch [::tcltest::makeDirectory lode_bidir_checks_[pid] [file dirname $probe]]
    variable workers 2
    variable instance "xdut pad c2p c2p_en pu_en pd_en p2c iovdd iovss vdd vss lode_pad_bidir"

    # a level within this share of the swing from a rail reads as that rail
    variable rail_share 0.1

    variable pull_share 0.15
    variable capacitance_share 0.1

    # the pulls' outside capacitor in pF and the part of the swing timed in V
    variable pull_load 100
    variable pull_span 0.2

    variable ac_hz 1e6
    variable biases 5

    # rate points as shares of the reported rate. the pad must swing at the
    # first and must not at the second
    variable rate_factors {0.85 1.25}

    # c2p, c2p_en, pu_en, pd_en, the rail of an outside 10 kohm and the pad's
    # level by the model table of lode_pad_bidir in layout/pins.tcl, with a
    # released pad following the outside resistor. c2p opposes the level of
    # each released pad, so an enable that leaves the driver on will show
    variable cases {
        driven_low               0 1 0 0 none  0
        driven_high              1 1 0 0 none  1
        driven_low_pulled_up     0 1 1 0 none  0
        driven_high_pulled_down  1 1 0 1 none  1
        released_to_iovss        1 0 0 0 iovss 0
        released_to_iovdd        0 0 0 0 iovdd 1
        pulled_up                0 0 1 0 none  1
        pulled_down              1 0 0 1 none  0
        both_pulls               0 0 1 1 none  x
    }

    variable dc_results [dict create]
}

source [file join $bidir_checks_test::root char characterise.tcl]
source [file join $bidir_checks_test::root tests figures.tcl]
package require csv

proc bidir_checks_test::fails {script} {
    list [catch {uplevel 1 $script} message] $message
}

proc bidir_checks_test::netlist {} {
    variable netlist
    if {![file readable $netlist]} {
        error "no netlist $netlist; run make build/extracted/lode_pad_bidir.spice"
    }
    return $netlist
}

proc bidir_checks_test::number {name value} {
    if {![string is double -strict $value]} {
        error "$name: not a number: '$value'"
    }
    return $value
}

proc bidir_checks_test::measured {values name} {
    if {![dict exists $values $name]} {
        error "$name: not measured"
    }
    return [number $name [dict get $values $name]]
}

# title, models, supplies and options of every deck here
proc bidir_checks_test::top {corner title} {
    set lines [list [char::header $corner $title [netlist]] [char::supplies $corner]]

    # ngspice's first Newton attempt at an operating point of the extracted
    # netlist warns of a singular matrix before gmin stepping solves it.
    # noopiter starts with gmin stepping, and the dc and ac decks gave the
    # same figures with it as without it
    lappend lines ".option noopiter"
    return $lines
}

# 0 or 1 for a level within rail_share of the swing from the low or the
# high rail, and x between them. a level further outside the rails fails
proc bidir_checks_test::level {value swing} {
    variable rail_share
    number level $value
    if {![string is double -strict $swing] || $swing <= 0} {
        error "swing: not a positive number: '$swing'"
    }
    set margin [expr {$rail_share * $swing}]
    if {$value < -$margin || $value > $swing + $margin} {
        error "a level of $value V lies more than $margin V outside 0 to $swing V"
    }
    if {$value <= $margin} {
        return 0
    }
    if {$value >= $swing - $margin} {
        return 1
    }
    return x
}

proc bidir_checks_test::dc_deck {corner cases} {
    variable instance
    set vdd [dict get $corner vdd]
    set rails [dict create iovss 0 iovdd [dict get $corner vddio]]
    set lines [top $corner "lode_pad_bidir three-state levels at [dict get $corner name]"]
    lappend lines "vc2p c2p 0 0" "vc2p_en c2p_en 0 0" "vpu_en pu_en 0 0" "vpd_en pd_en 0 0"
    lappend lines "voutside outside 0 0" "routside pad outside 1e12" $instance
    lappend lines "" ".control"
    foreach {name c2p enable up down outside expected} $cases {
        foreach input [list $c2p $enable $up $down] {
            if {$input ni {0 1}} {
                error "$name: input $input is neither 0 nor 1"
            }
        }
        if {$expected ni {0 1 x}} {
            error "$name: expected level $expected is not 0, 1 or x"
        }
        foreach source {vc2p vc2p_en vpu_en vpd_en} input [list $c2p $enable $up $down] {
            lappend lines "alter $source dc = [expr {$input * $vdd}]"
        }

        # alter cannot remove the resistor, so 1 Tohm stands for none
        if {$outside eq "none"} {
            lappend lines "alter routside resistance = 1e12" "alter voutside dc = 0"
        } elseif {[dict exists $rails $outside]} {
            lappend lines "alter routside resistance = 1e4" "alter voutside dc = [dict get $rails $outside]"
        } else {
            error "$name: no rail $outside for the outside resistor"
        }
        lappend lines "op" "let pad_$name = v(pad)" "let p2c_$name = v(p2c)" "print pad_$name p2c_$name"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

proc bidir_checks_test::dc_figures {cases} {
    set names {}
    foreach {name c2p enable up down outside expected} $cases {
        lappend names pad_$name p2c_$name
    }
    return $names
}

# cases whose pad, or whose p2c where the pad is at a rail, reads other
# than expected
proc bidir_checks_test::dc_misses {corner cases values} {
    set misses {}
    foreach {name c2p enable up down outside expected} $cases {
        set pad [measured $values pad_$name]
        set read [level $pad [dict get $corner vddio]]
        if {$read ne $expected} {
            lappend misses "$name: pad at $pad V reads $read, not $expected"
            continue
        }
        if {$expected eq "x"} continue
        set p2c [measured $values p2c_$name]
        set read [level $p2c [dict get $corner vdd]]
        if {$read ne $expected} {
            lappend misses "$name: p2c at $p2c V reads $read, not $expected"
        }
    }
    return $misses
}

proc bidir_checks_test::dc_values {corner} {
    variable dc_results
    variable scratch
    variable cases
    set name [dict get $corner name]
    if {![dict exists $dc_results $name]} {
        set job [char::job $scratch $name three_state [dc_deck $corner $cases] [dc_figures $cases]]
        dict set dc_results $name [dict get [char::simulate [list $job] 1] $name/three_state]
    }
    return [dict get $dc_results $name]
}

# driver off, one pull on, and the pad on its outside capacitor held at the
# other rail until time 0
proc bidir_checks_test::pull_deck {corner pull} {
    variable instance
    variable pull_load
    variable pull_span
    set vdd [dict get $corner vdd]
    set vddio [dict get $corner vddio]
    switch -- $pull {
        up {lassign [list $vdd 0 0 $pull_span rise] up down start target edge}
        down {lassign [list 0 $vdd $vddio [format %g [expr {$vddio - $pull_span}]] fall] up down start target edge}
        default {error "no pull $pull"}
    }
    set lines [top $corner "lode_pad_bidir pull-$pull slope on ${pull_load} pF at [dict get $corner name]"]
    lappend lines "vc2p c2p 0 0" "vc2p_en c2p_en 0 0" "vpu_en pu_en 0 $up" "vpd_en pd_en 0 $down"
    lappend lines $instance "cpad pad 0 ${pull_load}p"
    lappend lines "" ".ic v(pad)=$start"

    # the pad moves about 0.6 V per us, so steps of up to 5 ns are used. with
    # 0.5 ns the crossing came out the same to five digits
    lappend lines ".tran 1n 2u 0 5n"
    lappend lines ".measure tran pull_${pull}_s trig at=0 targ v(pad) val=$target $edge=1"
    lappend lines ".end"
    return [join $lines \n]
}

# current in uA that charges the outside capacitor over pull_span in seconds
proc bidir_checks_test::pull_current {seconds} {
    variable pull_load
    variable pull_span
    number time $seconds
    if {$seconds <= 0} {
        error "time: $seconds s is not after the start"
    }
    return [expr {$pull_load * 1e-12 * $pull_span / $seconds * 1e6}]
}

proc bidir_checks_test::bias_levels {corner} {
    variable biases
    set levels {}
    for {set index 0} {$index < $biases} {incr index} {
        lappend levels [expr {[dict get $corner vddio] * $index / ($biases - 1.0)}]
    }
    return $levels
}

# driver and pulls off, the pad held by a source with an ac of 1 V at each
# bias. c_N is the capacitance in F at bias N, and the pad draws -i(vpad)
proc bidir_checks_test::ac_deck {corner} {
    variable instance
    variable ac_hz
    set lines [top $corner "lode_pad_bidir pad capacitance at [dict get $corner name], driver and pulls off"]
    lappend lines "vc2p c2p 0 0" "vc2p_en c2p_en 0 0" "vpu_en pu_en 0 0" "vpd_en pd_en 0 0"
    lappend lines "vpad pad 0 dc 0 ac 1" $instance
    lappend lines "" ".control"
    set index 0
    foreach bias [bias_levels $corner] {
        lappend lines "alter vpad dc = $bias" "ac lin 1 $ac_hz $ac_hz"
        lappend lines "let c_$index = -imag(i(vpad)) / (2 * pi * $ac_hz)" "print c_$index"
        incr index
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

proc bidir_checks_test::ac_figures {} {
    variable biases
    set names {}
    for {set index 0} {$index < $biases} {incr index} {
        lappend names c_$index
    }
    return $names
}

# capacitances in pF in bias order, each above zero
proc bidir_checks_test::capacitances {values} {
    set list {}
    foreach name [ac_figures] {
        set value [measured $values $name]
        if {$value <= 0} {
            error "$name: a capacitance of $value F is not above zero"
        }
        lappend list [expr {$value * 1e12}]
    }
    return $list
}

# mean over the span of equally spaced samples, by Simpson's rule
proc bidir_checks_test::simpson {samples} {
    set count [llength $samples]
    if {$count < 3 || $count % 2 == 0} {
        error "Simpson's rule needs an odd count of samples, at least 3, not $count"
    }
    set sum 0.0
    set index 0
    foreach sample $samples {
        number sample $sample
        if {$index == 0 || $index == $count - 1} {
            set weight 1
        } elseif {$index % 2} {
            set weight 4
        } else {
            set weight 2
        }
        set sum [expr {$sum + $weight * $sample}]
        incr index
    }
    return [expr {$sum / (3.0 * ($count - 1))}]
}

# capacitance in pF of one pin of one cell of a Liberty file
proc bidir_checks_test::pin_capacitance {path cell pin} {
    set libraries [liberty::find [liberty::read $path] group library]
    if {[llength $libraries] != 1} {
        error "$path holds [llength $libraries] library groups, not 1"
    }
    set body [lindex $libraries 0 3]
    set unit [lindex [liberty::find $body complex capacitive_load_unit] 0 2]
    if {[string tolower $unit] ne {1 pf}} {
        error "$path: capacitive_load_unit ([join $unit {, }]) is not (1, pf)"
    }
    set group [liberty::group $body cell $cell $path]
    set found [liberty::find [lindex [liberty::group [lindex $group 3] pin $pin "$path: cell $cell"] 3] simple capacitance]
    if {[llength $found] != 1} {
        error "$path: pin $pin of $cell has no capacitance of its own"
    }
    set value [number "$cell pin $pin capacitance" [lindex $found 0 2]]
    if {$value <= 0} {
        error "$path: pin $pin of $cell has a capacitance of $value pF"
    }
    return $value
}

# one pad's figure at one corner from the comparison with the kit's pads
proc bidir_checks_test::compared {path corner pad figure} {
    if {![file readable $path]} {
        error "no comparison $path; run make kit-compare first"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {![string match "corner,figure,pad,value,unit,*" [lindex $lines 0]]} {
        error "$path: no header corner,figure,pad,value,unit"
    }
    set found {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [csv::split $line]
        if {[llength $fields] != 6} {
            error "$path:$number: [llength $fields] fields, not 6"
        }
        lassign $fields at name cell value
        if {$at eq $corner && $name eq $figure && $cell eq $pad} {
            lappend found $value
        }
    }
    if {[llength $found] != 1} {
        error "$path has [llength $found] rows of $pad $figure at $corner, not 1"
    }
    return [number "$pad $figure" [lindex $found 0]]
}

# the circuit of benches/out_tran.sp with c2p toggling at half periods of
# half ns, the pad judged over the last two of four periods as in its rate
# search, and the bench's time step
proc bidir_checks_test::rate_deck {corner half} {
    variable instance
    number "half period" $half
    set vdd [dict get $corner vdd]
    set from [expr {10 + 4 * $half}]
    set stop [expr {10 + 8 * $half}]
    set lines [top $corner "lode_pad_bidir toggled at [dict get $corner name], half period [format %.4g $half] ns"]
    lappend lines "vc2p c2p 0 pulse(0 $vdd 10n 0.1n 0.1n [expr {$half - 0.1}]n [expr {2 * $half}]n)"
    lappend lines "vc2p_en c2p_en 0 $vdd" "vpu_en pu_en 0 0" "vpd_en pd_en 0 0" $instance
    lappend lines "cpad pad 0 3p" "lbond pad far 0.5n" "cload far 0 15p"
    lappend lines "" ".tran 20p ${stop}n"
    lappend lines ".measure tran pad_min min v(pad) from=${from}n to=${stop}n"
    lappend lines ".measure tran pad_max max v(pad) from=${from}n to=${stop}n"
    lappend lines ".end"
    return [join $lines \n]
}

# 1 when the pad reaches 10 % and 90 % of the swing, as the rate search asks
proc bidir_checks_test::swings {low high swing} {
    number "pad minimum" $low
    number "pad maximum" $high
    if {$low > $high} {
        error "pad minimum $low V lies above the maximum $high V"
    }
    return [expr {$low <= 0.1 * $swing && $high >= 0.9 * $swing}]
}

# three-state levels
test bidir_checks-1.1 {every case's pad, and p2c where the pad is at a rail, reads as the cell's model expects} -body {
    set corner [char::corner tt]
    set values [bidir_checks_test::dc_values $corner]
    foreach {name c2p enable up down outside expected} $bidir_checks_test::cases {
        puts [format "bidir_checks-1.1: %-24s pad %.4g V, p2c %.4g V, expected %s" \
            $name [dict get $values pad_$name] [dict get $values p2c_$name] $expected]
    }
    bidir_checks_test::dc_misses $corner $bidir_checks_test::cases $values
} -result {}

test bidir_checks-1.2 {the simulated levels fail the table with any one entry flipped, on that entry} -body {
    set corner [char::corner tt]
    set values [bidir_checks_test::dc_values $corner]
    set cases $bidir_checks_test::cases
    set passed {}
    for {set index 6} {$index < [llength $cases]} {incr index 7} {
        set name [lindex $cases [expr {$index - 6}]]
        set flipped [lreplace $cases $index $index [dict get {0 1 1 0 x 1} [lindex $cases $index]]]
        set misses [bidir_checks_test::dc_misses $corner $flipped $values]
        if {[llength $misses] != 1 || ![string match "$name: *" [lindex $misses 0]]} {
            lappend passed $name
        }
    }
    set passed
} -result {}

test bidir_checks-1.3 {a p2c that does not follow the pad is a miss, and a missing or garbled level fails} -body {
    set corner [char::corner tt]
    set cases {driven_high 1 1 0 0 none 1}
    list [bidir_checks_test::dc_misses $corner $cases {pad_driven_high 3.3 p2c_driven_high 0.2}] \
        [bidir_checks_test::fails {bidir_checks_test::dc_misses $corner $cases {pad_driven_high 3.3}}] \
        [bidir_checks_test::fails {bidir_checks_test::dc_misses $corner $cases {pad_driven_high 3.3x p2c_driven_high 1.2}}]
} -result {{{driven_high: p2c at 0.2 V reads x, not 1}} {1 {p2c_driven_high: not measured}} {1 {pad_driven_high: not a number: '3.3x'}}}

test bidir_checks-1.4 {a case table with an input, a level or a rail out of range fails} -body {
    set corner [char::corner tt]
    list [bidir_checks_test::fails {bidir_checks_test::dc_deck $corner {bad 2 1 0 0 none 1}}] \
        [bidir_checks_test::fails {bidir_checks_test::dc_deck $corner {bad 1 1 0 0 none z}}] \
        [bidir_checks_test::fails {bidir_checks_test::dc_deck $corner {bad 0 0 0 0 nokit 0}}]
} -result {{1 {bad: input 2 is neither 0 nor 1}} {1 {bad: expected level z is not 0, 1 or x}} {1 {bad: no rail nokit for the outside resistor}}}

# pull currents. the pad's own capacitance (about 1 pF in bidir_checks-3.1)
# is left out, because it adds about 1 % to the 100 pF
test bidir_checks-2.1 {each pull's current from its slope on 100 pF agrees with out_dc's within 15 %} -body {
    set corner [char::corner tt]
    set jobs {}
    foreach pull {up down} {
        lappend jobs [char::job $bidir_checks_test::scratch tt pull_$pull \
            [bidir_checks_test::pull_deck $corner $pull] pull_${pull}_s]
    }
    set results [char::simulate $jobs $bidir_checks_test::workers]
    set differ {}
    foreach pull {up down} {
        set seconds [dict get $results tt/pull_$pull pull_${pull}_s]
        set current [bidir_checks_test::pull_current $seconds]
        set reference [bidir_checks_test::compared $bidir_checks_test::compare tt lode_pad_bidir pull_${pull}_ua]
        puts [format "bidir_checks-2.1: pull_%s %.2f uA (%g V in %.4g ns on %g pF), out_dc %.2f uA" $pull $current \
            $bidir_checks_test::pull_span [expr {$seconds * 1e9}] $bidir_checks_test::pull_load $reference]
        if {![figure_within $current $reference $bidir_checks_test::pull_share]} {
            lappend differ "pull_$pull: $current uA from the slope against $reference uA"
        }
    }
    set differ
} -result {}

test bidir_checks-2.2 {the pull-up deck starts the pad at iovss and times its rise, the pull-down at iovdd and its fall} -body {
    set corner [char::corner tt]
    set up [bidir_checks_test::pull_deck $corner up]
    set down [bidir_checks_test::pull_deck $corner down]
    list [regexp {\nvpu_en pu_en 0 1.2\n} $up] [regexp {\nvpd_en pd_en 0 0\n} $up] [regexp {\n.ic v\(pad\)=0\n} $up] \
        [regexp {val=0.2 rise=1\n} $up] [regexp {\nvpu_en pu_en 0 0\n} $down] [regexp {\nvpd_en pd_en 0 1.2\n} $down] \
        [regexp {\n.ic v\(pad\)=3.3\n} $down] [regexp {val=3.1 fall=1\n} $down]
} -result {1 1 1 1 1 1 1 1}

# pad capacitance
test bidir_checks-3.1 {the pad capacitance over the swing agrees with the typical Liberty within 10 %} -body {
    set corner [char::corner tt]
    set job [char::job $bidir_checks_test::scratch tt pad_ac [bidir_checks_test::ac_deck $corner] [bidir_checks_test::ac_figures]]
    set values [dict get [char::simulate [list $job] 1] tt/pad_ac]
    set samples [bidir_checks_test::capacitances $values]
    set mean [bidir_checks_test::simpson $samples]
    puts [format "bidir_checks-3.1: pad capacitance %s pF at %s V, mean over the swing %.4f pF" \
        [join [lmap value $samples {format %.4f $value}] {, }] \
        [join [lmap value [bidir_checks_test::bias_levels $corner] {format %g $value}] {, }] $mean]
    set library [file join $bidir_checks_test::root lib [dict get $corner library].lib]
    set liberty [bidir_checks_test::pin_capacitance $library lode_pad_bidir pad]
    puts [format "bidir_checks-3.1: Liberty pad capacitance %g pF" $liberty]
    figure_within $mean $liberty $bidir_checks_test::capacitance_share
} -result 1

# maximum rate. a rate reported twice too high puts the first point at 1.7
# times the true rate, past the second, and one half too low puts the
# second at 0.625 times, below the first, so either fails
test bidir_checks-4.1 {the pad swings at 0.85 times out_tran's rate and does not at 1.25 times} -body {
    set corner [char::corner tt]
    set rate [bidir_checks_test::compared $bidir_checks_test::compare tt lode_pad_bidir max_rate_mhz]
    set jobs {}
    foreach factor $bidir_checks_test::rate_factors {
        set half [expr {1e3 / (2.0 * $rate * $factor)}]
        lappend jobs [char::job $bidir_checks_test::scratch tt rate_$factor \
            [bidir_checks_test::rate_deck $corner $half] {pad_min pad_max}]
    }
    set results [char::simulate $jobs $bidir_checks_test::workers]
    set swings {}
    foreach factor $bidir_checks_test::rate_factors {
        set low [dict get $results tt/rate_$factor pad_min]
        set high [dict get $results tt/rate_$factor pad_max]
        puts [format "bidir_checks-4.1: %.4g MHz (%g x %g MHz), pad from %.4g V to %.4g V" \
            [expr {$rate * $factor}] $factor $rate $low $high]
        lappend swings [bidir_checks_test::swings $low $high [dict get $corner vddio]]
    }
    set swings
} -result {1 0}

test bidir_checks-4.2 {the rate deck toggles c2p once per period of 1 / rate and judges the last two of four periods} -body {
    # a half period of 2.5 ns is 200 MHz
    set deck [bidir_checks_test::rate_deck [char::corner tt] 2.5]
    list [regexp {pulse\(0 1.2 10n 0.1n 0.1n 2.4n 5.0n\)} $deck] [regexp {from=20.0n to=30.0n} $deck] \
        [regexp {\ncpad pad 0 3p\nlbond pad far 0.5n\ncload far 0 15p\n} $deck]
} -result {1 1 1}

# decisions
test bidir_checks-5.1 {a level just inside 10 % of either rail reads as that rail and one just past reads x} -body {
    lmap value {0.3299 0.3301 2.9701 2.9699 -0.3299 3.6299} {bidir_checks_test::level $value 3.3}
} -result {0 x 1 x 0 1}

test bidir_checks-5.2 {a level past 10 % outside either rail, a missing or garbled level and a zero swing fail} -body {
    lmap {value swing} {-0.3301 3.3 3.6301 3.3 {} 3.3 1.2x 3.3 1.2 0} {
        lindex [bidir_checks_test::fails {bidir_checks_test::level $value $swing}] 0
    }
} -result {1 1 1 1 1}

test bidir_checks-5.3 {agreement just inside 15 % and 10 % passes and just past fails, above and below, and a factor of 2 fails} -body {
    list [lmap value {114.9 115.1 85.1 84.9 200 50} {figure_within $value 100 0.15}] \
        [lmap value {1.099 1.101 0.901 0.899 2 0.5} {figure_within $value 1 0.1}]
} -result {{1 0 1 0 0 0} {1 0 1 0 0 0}}

test bidir_checks-5.4 {a missing or garbled figure in an agreement fails} -body {
    list [lindex [bidir_checks_test::fails {figure_within {} 63.49 0.15}] 0] \
        [lindex [bidir_checks_test::fails {figure_within 62.7 6x3 0.15}] 0]
} -result {1 1}

test bidir_checks-5.5 {the pad swings when it reaches just past 10 % and 90 %, not when it stops just short of either} -body {
    list [bidir_checks_test::swings 0.3299 2.9701 3.3] [bidir_checks_test::swings 0.3301 2.9701 3.3] \
        [bidir_checks_test::swings 0.3299 2.9699 3.3]
} -result {1 0 0}

test bidir_checks-5.6 {a minimum above the maximum, or a missing or garbled one, fails} -body {
    list [bidir_checks_test::fails {bidir_checks_test::swings 2.9701 0.3299 3.3}] \
        [lindex [bidir_checks_test::fails {bidir_checks_test::swings {} 2.9701 3.3}] 0] \
        [lindex [bidir_checks_test::fails {bidir_checks_test::swings 0.1 3.2V 3.3}] 0]
} -result {{1 {pad minimum 2.9701 V lies above the maximum 0.3299 V}} 1 1}

test bidir_checks-5.7 {Simpson's mean is exact for a parabola and weighs both ends alike} -body {
    list [format %.6f [bidir_checks_test::simpson {0 1 4 9 16}]] [bidir_checks_test::simpson {1 0 0 0 0}] \
        [bidir_checks_test::simpson {0 0 0 0 1}] [bidir_checks_test::simpson {0 1 0 0 0}] [bidir_checks_test::simpson {0 0 0 1 0}]
} -result {5.333333 0.08333333333333333 0.08333333333333333 0.3333333333333333 0.3333333333333333}

test bidir_checks-5.8 {Simpson's rule fails on an even count of samples or a garbled one} -body {
    list [bidir_checks_test::fails {bidir_checks_test::simpson {1 1 1 1}}] \
        [bidir_checks_test::fails {bidir_checks_test::simpson {1 1 1x}}]
} -result {{1 {Simpson's rule needs an odd count of samples, at least 3, not 4}} {1 {sample: not a number: '1x'}}}

test bidir_checks-5.9 {a capacitance at or below zero, or one not measured, fails} -body {
    set values {c_0 1e-12 c_1 1e-12 c_2 1e-12 c_3 1e-12 c_4 1e-12}
    list [format %.4f [bidir_checks_test::simpson [bidir_checks_test::capacitances $values]]] \
        [bidir_checks_test::fails {bidir_checks_test::capacitances [dict replace $values c_2 -1e-12]}] \
        [bidir_checks_test::fails {bidir_checks_test::capacitances [dict remove $values c_4]}]
} -result {1.0000 {1 {c_2: a capacitance of -1e-12 F is not above zero}} {1 {c_4: not measured}}}

test bidir_checks-5.10 {the pull current is 100 pF times 0.2 V over the time, and a time at or before the start fails} -body {
    list [format %.2f [bidir_checks_test::pull_current 3.15e-7]] \
        [bidir_checks_test::fails {bidir_checks_test::pull_current 0}] \
        [bidir_checks_test::fails {bidir_checks_test::pull_current 3.1e-7s}]
} -result {63.49 {1 {time: 0 s is not after the start}} {1 {time: not a number: '3.1e-7s'}}}

proc bidir_checks_test::write {name text} {
    variable scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

proc bidir_checks_test::comparison {lines} {
    return [write comparison.csv [join [list "corner,figure,pad,value,unit,note (made up)" {*}$lines] \n]]
}

test bidir_checks-5.11 {a figure is read from its own pad and corner, and a reason, a missing or doubled row or file, a short line or no header fails} -body {
    set rows {
        {tt,pull_up_ua,lode_pad_bidir,63.49,uA,}
        {ss,pull_up_ua,lode_pad_bidir,35.5,uA,}
        {tt,pull_up_ua,sg13g2_IOPadOut16mA,not applicable,uA,"no pull"}
    }
    set path [bidir_checks_test::comparison $rows]
    set results [list [bidir_checks_test::compared $path ss lode_pad_bidir pull_up_ua]]
    foreach {pad figure lines} [list \
            sg13g2_IOPadOut16mA pull_up_ua $rows \
            lode_pad_bidir pull_down_ua $rows \
            lode_pad_bidir pull_up_ua [linsert $rows 0 {tt,pull_up_ua,lode_pad_bidir,60,uA,}] \
            lode_pad_bidir pull_up_ua [linsert $rows 0 {tt,pull_up_ua,lode_pad_bidir,60}]] {
        catch {bidir_checks_test::compared [bidir_checks_test::comparison $lines] tt $pad $figure} message
        lappend results [regsub {^.*/} $message {}]
    }
    lappend results [lindex [bidir_checks_test::fails {bidir_checks_test::compared [file join $bidir_checks_test::scratch absent.csv] tt lode_pad_bidir pull_up_ua}] 0]
    lappend results [lindex [bidir_checks_test::fails {bidir_checks_test::compared [bidir_checks_test::write headless.csv [lindex $rows 0]] tt lode_pad_bidir pull_up_ua}] 0]
} -result {35.5 {sg13g2_IOPadOut16mA pull_up_ua: not a number: 'not applicable'} {comparison.csv has 0 rows of lode_pad_bidir pull_down_ua at tt, not 1} {comparison.csv has 2 rows of lode_pad_bidir pull_up_ua at tt, not 1} {comparison.csv:2: 4 fields, not 6} 1 1}

# made-up Liberty with one cell, and the pad pin's statements
proc bidir_checks_test::liberty {unit cell statements} {
    return [write made_up.lib [join [list \
        "library (made_up) \{" "  capacitive_load_unit ($unit);" "  cell ($cell) \{" \
        "    pin (pad) \{" "      direction : inout;" {*}[lmap line $statements {string cat "      " $line}] "    \}" \
        "  \}" "\}"] \n]]
}

test bidir_checks-5.12 {the pad capacitance is read from its cell, and a missing cell, capacitance or unit, or a garbled value, fails} -body {
    set results [list [bidir_checks_test::pin_capacitance [bidir_checks_test::liberty {1, pf} lode_pad_bidir {{capacitance : 1.06;}}] lode_pad_bidir pad]]
    foreach {unit cell statements} {
        {1, pf} lode_pad_in {{capacitance : 1.06;}}
        {1, pf} lode_pad_bidir {{rise_capacitance : 1.06;}}
        {1, pf} lode_pad_bidir {{capacitance : 1.0.6;}}
        {1, ff} lode_pad_bidir {{capacitance : 1060;}}
    } {
        catch {bidir_checks_test::pin_capacitance [bidir_checks_test::liberty $unit $cell $statements] lode_pad_bidir pad} message
        lappend results [regsub {^.*/} $message {}]
    }
    set results
} -result {1.06 {made_up.lib has no cell lode_pad_bidir} {made_up.lib: pin pad of lode_pad_bidir has no capacitance of its own} {lode_pad_bidir pin pad capacitance: not a number: '1.0.6'} {made_up.lib: capacitive_load_unit (1, ff) is not (1, pf)}}

test bidir_checks-5.13 {a missing netlist fails, named} -body {
    set saved $bidir_checks_test::netlist
    set bidir_checks_test::netlist [file join $bidir_checks_test::scratch missing.spice]
    bidir_checks_test::fails {bidir_checks_test::rate_deck [char::corner tt] 2.5}
} -cleanup {
    set bidir_checks_test::netlist $saved
} -match glob -result {1 {no netlist */missing.spice; run make build/extracted/lode_pad_bidir.spice}}

cleanupTests
