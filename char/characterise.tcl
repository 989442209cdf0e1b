package require csv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root padcheck jobs.tcl]
source [file join $root spec limits.tcl]
source [file join $root layout pins.tcl]
source [file join $root char liberty.tcl]
source [file join $root char files.tcl]

namespace eval char {
    variable root $::root
    variable limits $::limits
    variable cell_pins $::cell_pins

    # table grid: input slew in ns (10 to 90 %), load in pF
    variable slews {0.1 0.5 2.0}
    variable loads {0.005 0.02 0.08}

    # datasheet point, and the rate search's edge and load
    variable reference {0.5 0.02}

    # each edge is followed by this long a hold, in ns, before the next one
    variable hold_ns 6
    variable lead_ns 0.5

    # a settled output lies within this share of its rail
    variable settle_share 0.01

    # rate search: half periods in ns, and bisection steps
    variable rate_span {0.2 100.0}
    variable rate_steps 10
    variable rate_cycles 4

    # toggling before the two judged cycles, so that the first edge's
    # delay never lands in them
    variable rate_settle_ns 10

    variable kit_libs [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_io lib]
    variable kit_cell sg13g2_IOPadIn
    variable models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    variable osdi [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
}

# corner of spec/limits.tcl with its model sections and Liberty name
proc char::corner {name} {
    variable limits
    if {![dict exists $limits corners $name]} {
        error "no corner $name in spec/limits.tcl"
    }
    set corner [dict merge {res typ cap typ hbt typ} [dict get $limits corners $name]]
    dict set corner name $name
    dict set corner process $name
    set kind [dict get {tt typ ss slow ff fast} $name]
    dict set corner library "lode_pads_${kind}_[volts [dict get $corner vdd]]V_[volts [dict get $corner vddio]]V_[degrees [dict get $corner temp]]C"
    return $corner
}

# 1.08 -> 1p08, 3 -> 3p0
proc char::volts {value} {
    set text [format %g $value]
    if {![string match *.* $text]} {
        append text .0
    }
    return [string map {. p} $text]
}

proc char::degrees {value} {
    return [string map {- m} [format %g $value]]
}

# title, the kit's model sections for the corner, supplies and the netlist
proc char::header {corner title netlist} {
    variable models
    set process [dict get $corner process]
    set lines [list $title]
    foreach {file section} [list \
            cornerMOSlv.lib mos_$process cornerMOShv.lib mos_$process \
            cornerRES.lib res_[dict get $corner res] cornerCAP.lib cap_[dict get $corner cap] \
            cornerHBT.lib hbt_[dict get $corner hbt] cornerDIO.lib dio_$process] {
        lappend lines ".lib [file join $models $file] $section"
    }
    lappend lines ".temp [dict get $corner temp]"
    lappend lines ".param vdd=[dict get $corner vdd] vddio=[dict get $corner vddio]"
    lappend lines ".include [file normalize $netlist]"
    return [join $lines \n]
}

# supplies and the options of the characteriser's own decks; a bench deck
# brings its own supplies and runs with ngspice's defaults, as signoff runs it
proc char::supplies {corner} {
    return [join [list ".option klu method=gear reltol=1e-3" "" "vvdd vdd 0 [dict get $corner vdd]" "vvss vss 0 0" \
        "viovdd iovdd 0 [dict get $corner vddio]" "viovss iovss 0 0"] \n]
}

proc char::spiceinit {} {
    variable osdi
    set lines {}
    foreach library {psp103 psp103_nqs r3_cmc mosvar} {
        lappend lines "osdi '[file join $osdi $library.osdi]'"
    }
    lappend lines "set num_threads=1"
    return [join $lines \n]
}

proc char::point_name {slew load} {
    return "slew[format %g $slew]_load[format %g [expr {$load * 1000}]]"
}

# a rising and then a falling pad edge, each a straight ramp over the whole
# swing that takes slew / 0.8, the library's 10 to 90 % slew
proc char::edges {slew} {
    variable hold_ns
    variable lead_ns
    set ramp [expr {$slew / 0.8}]
    set rise $lead_ns
    set fall [expr {$rise + $ramp + $hold_ns}]
    set stop [expr {$fall + $ramp + $hold_ns}]
    return [list $ramp $rise $fall $stop]
}

proc char::timing_deck {corner slew load netlist} {
    set vdd [dict get $corner vdd]
    set vddio [dict get $corner vddio]
    lassign [edges $slew] ramp rise fall stop
    set pad_mid [expr {$vddio / 2.0}]
    set mid [expr {$vdd / 2.0}]
    set low [expr {$vdd * 0.1}]
    set high [expr {$vdd * 0.9}]

    set title "lode_pad_in pad to p2c at [dict get $corner name], input slew $slew ns, load $load pF"
    set lines [list [header $corner $title $netlist] [supplies $corner]]
    lappend lines "vpad pad 0 pwl(0 0 ${rise}n 0 [expr {$rise + $ramp}]n $vddio ${fall}n $vddio [expr {$fall + $ramp}]n 0)"
    lappend lines "xdut pad p2c iovdd iovss vdd vss lode_pad_in"
    lappend lines "cload p2c 0 ${load}p"
    lappend lines ""
    lappend lines ".tran 1p [expr {$stop + 0.1}]n 0 5p"
    lappend lines ".measure tran delay_rise trig v(pad) val=$pad_mid rise=1 targ v(p2c) val=$mid rise=1"
    lappend lines ".measure tran slew_rise trig v(p2c) val=$low rise=1 targ v(p2c) val=$high rise=1"
    lappend lines ".measure tran delay_fall trig v(pad) val=$pad_mid fall=1 targ v(p2c) val=$mid fall=1"
    lappend lines ".measure tran slew_fall trig v(p2c) val=$high fall=1 targ v(p2c) val=$low fall=1"
    lappend lines ".measure tran p2c_high find v(p2c) at=${fall}n"
    lappend lines ".measure tran p2c_low find v(p2c) at=${stop}n"
    foreach source {vpad viovdd vvdd} {
        set net [string range $source 1 end]
        lappend lines ".measure tran ${net}_charge_rise integ i($source) from=${rise}n to=${fall}n"
        lappend lines ".measure tran ${net}_charge_fall integ i($source) from=${fall}n to=${stop}n"
    }
    lappend lines ".end"
    return [join $lines \n]
}

# operating points with the pad low and high
proc char::static_deck {corner netlist} {
    set vddio [dict get $corner vddio]
    set lines [list [header $corner "lode_pad_in supply and pad currents at [dict get $corner name]" $netlist] [supplies $corner]]
    lappend lines "vpad pad 0 0"
    lappend lines "xdut pad p2c iovdd iovss vdd vss lode_pad_in"
    lappend lines ""
    lappend lines ".control"
    foreach {state level} [list low 0 high $vddio] {
        lappend lines "alter vpad dc = $level"
        lappend lines "op"
        foreach {figure expression} {p2c v(p2c) iovdd i(viovdd) vdd i(vvdd) pad i(vpad)} {
            lappend lines "let ${figure}_$state = $expression"
            lappend lines "print ${figure}_$state"
        }
    }
    lappend lines ".endc"
    lappend lines ".end"
    return [join $lines \n]
}

# a signoff bench deck with the corner's header in place of its title line
proc char::bench_deck {corner bench netlist} {
    set channel [open $bench r]
    set lines [lrange [split [read $channel] \n] 1 end]
    close $channel
    set title "[file tail $bench] at [dict get $corner name]"
    return [join [list [header $corner $title $netlist] {*}$lines] \n]
}

# pad toggled with the fastest grid edge, half period in ns; p2c must swing
# from 10 % to 90 % of vdd over the last two cycles
proc char::rate_deck {corner half netlist} {
    variable slews
    variable reference
    variable rate_cycles
    variable rate_settle_ns
    set vdd [dict get $corner vdd]
    set vddio [dict get $corner vddio]
    set ramp [expr {[lindex $slews 0] / 0.8}]
    set period [expr {2.0 * $half}]
    set from [expr {1.0 + max(($rate_cycles - 2) * $period, $rate_settle_ns)}]
    set stop [expr {$from + 2.0 * $period}]
    set title "lode_pad_in toggled at [dict get $corner name], half period $half ns"
    set lines [list [header $corner $title $netlist] [supplies $corner]]
    lappend lines "vpad pad 0 pulse(0 $vddio 1n ${ramp}n ${ramp}n [expr {$half - $ramp}]n ${period}n)"
    lappend lines "xdut pad p2c iovdd iovss vdd vss lode_pad_in"
    lappend lines "cload p2c 0 [lindex $reference 1]p"
    lappend lines ""
    lappend lines ".tran 5p ${stop}n 0 [expr {min(0.02, $half / 20.0)}]n"
    lappend lines ".measure tran p2c_min min v(p2c) from=${from}n to=${stop}n"
    lappend lines ".measure tran p2c_max max v(p2c) from=${from}n to=${stop}n"
    lappend lines ".end"
    return [join $lines \n]
}

# name = number lines of an ngspice run; every name of wanted must appear
# once with a number, and a line that names an error fails the run
proc char::parse {text wanted} {
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error\b|\merror:|failed!|timestep too small|singular matrix} $line]} {
            error "ngspice: [string trim $line]"
        }
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)} $line -> name value]} continue
        if {$name ni $wanted} continue
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "$name: unreadable value '$value'"
        }
        if {[dict exists $values $name]} {
            error "$name: measured twice"
        }
        dict set values $name $value
    }
    foreach name $wanted {
        if {![dict exists $values $name]} {
            error "$name: not measured"
        }
    }
    return $values
}

proc char::timing_figures {} {
    set names {delay_rise slew_rise delay_fall slew_fall p2c_high p2c_low}
    foreach net {pad iovdd vdd} {
        lappend names ${net}_charge_rise ${net}_charge_fall
    }
    return $names
}

proc char::static_figures {} {
    set names {}
    foreach state {low high} {
        foreach figure {p2c iovdd vdd pad} {
            lappend names ${figure}_$state
        }
    }
    return $names
}

# delays and slews must be positive and shorter than the hold, and p2c must
# settle to each rail; returns the point's figures in ns, pF and pJ
proc char::timing_point {corner slew load values static} {
    variable hold_ns
    variable settle_share
    set vdd [dict get $corner vdd]
    set vddio [dict get $corner vddio]
    lassign [edges $slew] ramp rise fall stop

    set point [dict create]
    foreach name {delay_rise slew_rise delay_fall slew_fall} {
        set value [expr {[dict get $values $name] * 1e9}]
        if {$value <= 0 || $value >= $hold_ns} {
            error "$name of $value ns lies outside 0 to $hold_ns ns"
        }
        dict set point $name $value
    }
    if {abs([dict get $values p2c_high] - $vdd) > $settle_share * $vdd} {
        error "p2c reached only [dict get $values p2c_high] V before the falling edge"
    }
    if {abs([dict get $values p2c_low]) > $settle_share * $vdd} {
        error "p2c fell only to [dict get $values p2c_low] V by the end"
    }

    # pad charge over swing; the source delivers it, so its current is negative on the rise
    foreach edge {rise fall} sign {-1 1} {
        set capacitance [expr {$sign * [dict get $values pad_charge_$edge] / $vddio * 1e12}]
        if {$capacitance <= 0} {
            error "pad capacitance on the $edge is $capacitance pF"
        }
        dict set point capacitance_$edge $capacitance
    }

    # energy from each supply, less its leakage over the window and the load's CV2
    set window [dict create rise [expr {($fall - $rise) * 1e-9}] fall [expr {($stop - $fall) * 1e-9}]]
    set state [dict create rise high fall low]
    foreach net {iovdd vdd} level [list $vddio $vdd] {
        foreach edge {rise fall} {
            set energy [expr {-$level * [dict get $values ${net}_charge_$edge]}]
            set leakage [expr {-$level * [dict get $static ${net}_[dict get $state $edge]]}]
            set energy [expr {$energy - $leakage * [dict get $window $edge]}]
            if {$net eq "vdd" && $edge eq "rise"} {
                set energy [expr {$energy - $load * 1e-12 * $vdd * $vdd}]
            }
            dict set point energy_${net}_$edge [expr {$energy * 1e12}]
        }
    }
    return $point
}

# leakage in pW and currents in nA, per state
proc char::static_point {corner values} {
    variable settle_share
    set vdd [dict get $corner vdd]
    set point [dict create]
    foreach state {low high} rail [list 0 $vdd] {
        set level [dict get $values p2c_$state]
        if {abs($level - $rail) > $settle_share * $vdd} {
            error "p2c is $level V with the pad $state"
        }
        dict set point p2c_$state $level
        foreach net {iovdd vdd} supply [list [dict get $corner vddio] $vdd] {
            set current [dict get $values ${net}_$state]
            dict set point current_${net}_$state [expr {-$current * 1e9}]
            dict set point leakage_${net}_$state [expr {-$current * $supply * 1e12}]
        }
        dict set point current_pad_$state [expr {-[dict get $values pad_$state] * 1e9}]
    }
    return $point
}

# the greatest value of a list, with the index that holds it
proc char::greatest {values} {
    if {![llength $values]} {
        error "no value to choose from"
    }
    set best 0
    for {set index 1} {$index < [llength $values]} {incr index} {
        if {[lindex $values $index] > [lindex $values $best]} {
            set best $index
        }
    }
    return [list [lindex $values $best] $best]
}

# every job's output, read and parsed; a failed run names its deck
proc char::simulate {jobs limit} {
    set status [jobs::run $jobs $limit]
    set results [dict create]
    set problems {}
    foreach job $jobs {
        set name [dict get $job name]
        set failure [jobs::failure [dict get $status $name] 0 ngspice]
        if {$failure eq "" && [catch {
            set channel [open [dict get $job output] r]
            set text [read $channel]
            close $channel
            dict set results $name [parse $text [dict get $job wanted]]
        } message]} {
            set failure $message
        }
        if {$failure ne ""} {
            lappend problems "$name: $failure (see [dict get $job output])"
        }
    }
    if {[llength $problems]} {
        error [join $problems \n]
    }
    return $results
}

# a deck in out/corner/name, run as the job corner/name
proc char::job {out corner name deck wanted} {
    set run [file join $out $corner $name]
    file mkdir $run
    foreach {file text} [list deck.sp $deck .spiceinit [spiceinit]] {
        set channel [open [file join $run $file] w]
        puts $channel $text
        close $channel
    }
    return [dict create name $corner/$name folder $run output [file join $run run.log] \
        command {ngspice -b deck.sp} wanted $wanted]
}

proc char::run {corners netlist bench out limit} {
    variable slews
    variable loads
    if {![file readable $netlist]} {
        error "no netlist $netlist; run signoff extract first"
    }

    set jobs {}
    foreach name $corners {
        set corner [corner $name]
        file delete -force [file join $out $name]
        lappend jobs [job $out $name static [static_deck $corner $netlist] [static_figures]]
        lappend jobs [job $out $name in_dc [bench_deck $corner $bench $netlist] {vt_rise_v vt_fall_v hysteresis_v}]
        foreach slew $slews {
            foreach load $loads {
                lappend jobs [job $out $name [point_name $slew $load] [timing_deck $corner $slew $load $netlist] [timing_figures]]
            }
        }
    }
    set raw [simulate $jobs $limit]

    set results [dict create]
    foreach name $corners {
        set corner [corner $name]
        set static [dict get $raw $name/static]
        set result [dict create corner $corner static [static_point $corner $static] \
            thresholds [dict get $raw $name/in_dc]]
        foreach slew $slews {
            foreach load $loads {
                set point [point_name $slew $load]
                if {[catch {timing_point $corner $slew $load [dict get $raw $name/$point] $static} figures]} {
                    error "$name/$point: $figures"
                }
                dict set result points $point $figures
            }
        }
        dict set results $name $result
    }

    foreach {name rate} [max_rates $corners $netlist $out $limit] {
        dict set results $name rate $rate
    }
    return $results
}

# bisection of the half period, by count; the longest half period must swing
# and the shortest must not
proc char::max_rates {corners netlist out limit} {
    variable rate_span
    variable rate_steps
    set probe [dict create]
    set bounds [dict create]
    foreach name $corners {
        dict set probe $name $rate_span
        dict set bounds $name $rate_span
    }

    set swings [rate_round $probe $netlist $out $limit]
    foreach name $corners {
        lassign [dict get $swings $name] short long
        if {!$long} {
            error "$name: p2c does not swing rail to rail at a half period of [lindex $rate_span 1] ns"
        }
        if {$short} {
            error "$name: p2c still swings rail to rail at a half period of [lindex $rate_span 0] ns"
        }
    }

    for {set step 0} {$step < $rate_steps} {incr step} {
        set halves [dict create]
        dict for {name bound} $bounds {
            lassign $bound fail pass
            dict set halves $name [expr {sqrt($fail * $pass)}]
        }
        set swings [rate_round $halves $netlist $out $limit]
        dict for {name half} $halves {
            lassign [dict get $bounds $name] fail pass
            if {[lindex [dict get $swings $name] 0]} {
                set pass $half
            } else {
                set fail $half
            }
            dict set bounds $name [list $fail $pass]
        }
    }

    set rates [dict create]
    dict for {name bound} $bounds {
        set pass [lindex $bound 1]
        dict set rates $name [dict create half_ns $pass mhz [expr {1e3 / (2.0 * $pass)}] run $name/[rate_name $pass]]
    }
    return $rates
}

proc char::rate_name {half} {
    return rate_[format %.4g $half]ns
}

# halves maps each corner to its half periods; returns for each corner
# whether p2c swung rail to rail, one per half period
proc char::rate_round {halves netlist out limit} {
    set jobs {}
    dict for {name list} $halves {
        set corner [corner $name]
        foreach half $list {
            lappend jobs [job $out $name [rate_name $half] [rate_deck $corner $half $netlist] {p2c_min p2c_max}]
        }
    }
    set raw [simulate $jobs $limit]
    set swings [dict create]
    dict for {name list} $halves {
        set vdd [dict get [corner $name] vdd]
        set swung {}
        foreach half $list {
            set values [dict get $raw $name/[rate_name $half]]
            lappend swung [expr {[dict get $values p2c_min] <= 0.1 * $vdd && [dict get $values p2c_max] >= 0.9 * $vdd}]
        }
        dict set swings $name $swung
    }
    return $swings
}

# four significant digits, or a whole number as it is
proc char::figure {value} {
    if {[string is integer -strict $value] || ($value == round($value) && abs($value) >= 1000)} {
        return [format %.0f $value]
    }
    return [format %.4g $value]
}

proc char::number {value} {
    return [format %.5g $value]
}

proc char::table {indent name template field points} {
    variable slews
    variable loads
    set rows {}
    foreach slew $slews {
        set row {}
        foreach load $loads {
            lappend row [number [dict get $points [point_name $slew $load] $field]]
        }
        lappend rows "\"[join $row {, }]\""
    }
    set pad [string repeat " " $indent]
    set lines [list "$pad$name ($template) \{"]
    lappend lines "$pad  index_1 (\"[join [lmap value $slews {number $value}] {, }]\");"
    lappend lines "$pad  index_2 (\"[join [lmap value $loads {number $value}] {, }]\");"
    lappend lines "$pad  values ([join $rows ", \\\n$pad    "]);"
    lappend lines "$pad\}"
    return $lines
}

proc char::liberty {result} {
    variable slews
    variable loads
    variable cell_pins
    set corner [dict get $result corner]
    set name [dict get $corner library]
    set vdd [dict get $corner vdd]
    set vddio [dict get $corner vddio]
    set static [dict get $result static]
    set points [dict get $result points]
    lassign [dict get $cell_pins lode_pad_in size] width height

    set lines [list "/* generated by char/characterise.tcl from the extracted lode_pad_in; do not edit */"]
    lappend lines "library ($name) \{"
    foreach {key value} {
        delay_model table_lookup
        time_unit "\"1ns\""
        voltage_unit "\"1V\""
        current_unit "\"1uA\""
        leakage_power_unit "\"1pW\""
        pulling_resistance_unit "\"1kohm\""
        input_threshold_pct_rise 50
        input_threshold_pct_fall 50
        output_threshold_pct_rise 50
        output_threshold_pct_fall 50
        slew_lower_threshold_pct_rise 10
        slew_lower_threshold_pct_fall 10
        slew_upper_threshold_pct_rise 90
        slew_upper_threshold_pct_fall 90
        slew_derate_from_library 1
        default_max_transition 2
    } {
        lappend lines "  $key : $value;"
    }
    lappend lines "  capacitive_load_unit (1, pf);"
    lappend lines "  nom_process : 1;"
    lappend lines "  nom_temperature : [dict get $corner temp];"
    lappend lines "  nom_voltage : $vdd;"
    foreach {net level} [list vdd $vdd iovdd $vddio vss 0 iovss 0] {
        lappend lines "  voltage_map ($net, $level);"
    }
    lappend lines "  operating_conditions ($name) \{"
    lappend lines "    process : 1;"
    lappend lines "    temperature : [dict get $corner temp];"
    lappend lines "    voltage : $vdd;"
    lappend lines "  \}"
    lappend lines "  default_operating_conditions : $name;"
    lappend lines "  input_voltage (pad) \{"
    lappend lines "    vil : 0;" "    vih : $vddio;" "    vimin : 0;" "    vimax : $vddio;"
    lappend lines "  \}"
    lappend lines "  output_voltage (core) \{"
    lappend lines "    vol : 0;" "    voh : $vdd;" "    vomin : 0;" "    vomax : $vdd;"
    lappend lines "  \}"
    foreach {group template} {lu_table_template delay_3x3 power_lut_template energy_3x3} {
        lappend lines "  $group ($template) \{"
        lappend lines "    variable_1 : input_transition_time;"
        lappend lines "    variable_2 : total_output_net_capacitance;"
        lappend lines "    index_1 (\"[join [lmap value $slews {number $value}] {, }]\");"
        lappend lines "    index_2 (\"[join [lmap value $loads {number $value}] {, }]\");"
        lappend lines "  \}"
    }

    lappend lines "  cell (lode_pad_in) \{"
    lappend lines "    pad_cell : true;"
    lappend lines "    area : [number [expr {$width * $height}]];"
    lappend lines "    dont_touch : true;"
    lappend lines "    dont_use : true;"
    foreach {net type} {iovdd primary_power iovss primary_ground vdd primary_power vss primary_ground} {
        lappend lines "    pg_pin ($net) \{"
        lappend lines "      pg_type : $type;"
        lappend lines "      voltage_name : $net;"
        lappend lines "    \}"
    }
    foreach net {iovdd vdd} {
        foreach {state when} {low !pad high pad} {
            lappend lines "    leakage_power () \{"
            lappend lines "      when : \"$when\";"
            lappend lines "      related_pg_pin : $net;"
            lappend lines "      value : [number [dict get $static leakage_${net}_$state]];"
            lappend lines "    \}"
        }
        lappend lines "    leakage_power () \{"
        lappend lines "      related_pg_pin : $net;"
        lappend lines "      value : [number [expr {([dict get $static leakage_${net}_low] + [dict get $static leakage_${net}_high]) / 2.0}]];"
        lappend lines "    \}"
    }

    set rise [lindex [greatest [dict values [dict map {point figures} $points {dict get $figures capacitance_rise}]]] 0]
    set fall [lindex [greatest [dict values [dict map {point figures} $points {dict get $figures capacitance_fall}]]] 0]
    lappend lines "    pin (pad) \{"
    lappend lines "      direction : input;"
    lappend lines "      is_pad : true;"
    lappend lines "      input_voltage : pad;"
    lappend lines "      related_power_pin : iovdd;"
    lappend lines "      related_ground_pin : iovss;"
    lappend lines "      max_transition : [number [lindex $slews end]];"
    lappend lines "      capacitance : [number [lindex [greatest [list $rise $fall]] 0]];"
    lappend lines "      rise_capacitance : [number $rise];"
    lappend lines "      fall_capacitance : [number $fall];"
    lappend lines "    \}"

    lappend lines "    pin (p2c) \{"
    lappend lines "      direction : output;"
    lappend lines "      function : \"pad\";"
    lappend lines "      output_voltage : core;"
    lappend lines "      related_power_pin : vdd;"
    lappend lines "      related_ground_pin : vss;"
    lappend lines "      max_capacitance : [number [lindex $loads end]];"
    lappend lines "      timing () \{"
    lappend lines "        related_pin : \"pad\";"
    lappend lines "        timing_sense : positive_unate;"
    lappend lines "        timing_type : combinational;"
    foreach {table field} {cell_rise delay_rise rise_transition slew_rise cell_fall delay_fall fall_transition slew_fall} {
        lappend lines {*}[table 8 $table delay_3x3 $field $points]
    }
    lappend lines "      \}"
    foreach net {iovdd vdd} {
        lappend lines "      internal_power () \{"
        lappend lines "        related_pin : \"pad\";"
        lappend lines "        related_pg_pin : $net;"
        lappend lines {*}[table 8 rise_power energy_3x3 energy_${net}_rise $points]
        lappend lines {*}[table 8 fall_power energy_3x3 energy_${net}_fall $points]
        lappend lines "      \}"
    }
    lappend lines "    \}"
    lappend lines "  \}"
    lappend lines "\}"
    return [join $lines \n]
}

# figure, condition, value, unit and the run that made it
proc char::datasheet {result} {
    variable reference
    variable slews
    set corner [dict get $result corner]
    set name [dict get $corner name]
    set static [dict get $result static]
    set points [dict get $result points]
    set at [point_name {*}$reference]
    set figures [dict get $points $at]
    set names [dict keys $points]
    lassign $reference slew load
    set condition "slew $slew ns, load [format %g [expr {$load * 1000}]] fF"

    set rows {}
    foreach state {low high} {
        lappend rows [list p2c_v "pad $state" [dict get $static p2c_$state] V $name/static]
    }
    foreach net {iovdd vdd pad} {
        foreach state {low high} {
            lappend rows [list ${net}_current_na "pad $state" [dict get $static current_${net}_$state] nA $name/static]
        }
    }
    foreach field {delay_rise delay_fall slew_rise slew_fall} {
        lappend rows [list ${field}_ns $condition [dict get $figures $field] ns $name/$at]
    }
    foreach field {delay_rise delay_fall} {
        lassign [greatest [lmap point $names {dict get $points $point $field}]] worst index
        lappend rows [list ${field}_ns "greatest of the grid" $worst ns $name/[lindex $names $index]]
    }
    foreach edge {rise fall} {
        lassign [greatest [lmap point $names {dict get $points $point capacitance_$edge}]] worst index
        lappend rows [list pad_capacitance_pf "greatest of the grid, pad $edge" $worst pF $name/[lindex $names $index]]
    }
    foreach net {iovdd vdd} {
        set energy [expr {[dict get $figures energy_${net}_rise] + [dict get $figures energy_${net}_fall]}]
        lappend rows [list ${net}_energy_pj "one pad cycle, $condition" $energy pJ $name/$at]
    }
    foreach field {vt_rise_v vt_fall_v hysteresis_v} {
        lappend rows [list $field "dc sweep" [dict get $result thresholds $field] V $name/in_dc]
    }
    set rate [dict get $result rate]
    lappend rows [list max_rate_mhz "slew [lindex $slews 0] ns, load [format %g [expr {$load * 1000}]] fF" \
        [dict get $rate mhz] MHz [dict get $rate run]]

    lassign [dict get $char::cell_pins lode_pad_in size] width height
    lappend rows [list area_um2 "" [expr {$width * $height}] um2 layout/pins.tcl]
    lappend rows {*}[kit_figures $corner]
    lappend rows {*}[dict get $result compare]

    set lines [list [csv::join {figure condition value unit {run (generated by char/characterise.tcl in build/char)}}]]
    foreach row $rows {
        lassign $row figure condition value unit run
        if {[string is double -strict $value]} {
            set value [figure $value]
        }
        lappend lines [csv::join [list $figure $condition $value $unit $run]]
    }
    return [join $lines \n]
}

# rows of lode_pad_bidir's comparison with the kit's output pads at one
# corner, read from the report of char/kit_compare.tcl: each figure as
# PAD/FIGURE, a value or why there is none, and the run under
# build/kit_compare that made it
proc char::compare_rows {path corner} {
    if {![file readable $path]} {
        error "no comparison $path; run make kit-compare first"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {![string match "corner,figure,pad,value,unit,*" [lindex $lines 0]]} {
        error "$path: no header corner,figure,pad,value,unit"
    }
    set conditions {
        tran "benches/out_tran.sp, its first data cycle"
        dc "benches/out_dc.sp"
        rate "benches/out_tran.sp, its rate search"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [csv::split $line]
        if {[llength $fields] != 6} {
            error "$path:$number: [llength $fields] fields, not 6"
        }
        lassign $fields at figure pad value unit note
        if {$at ne $corner} continue
        switch -glob -- $figure {
            max_rate_mhz {set deck rate}
            iol_ma - ioh_ma - leak_ua - pull_*_ua {set deck dc}
            tpd_* - mismatch_ns - edge_ns - swing_v - ipeak_ma {set deck tran}
            default {error "$path:$number: unknown figure $figure"}
        }
        if {![string is double -strict $value] && $value ni {"not measured" "not applicable"}} {
            error "$path:$number: value $value is neither a number nor a reason"
        }
        set condition [dict get $conditions $deck]
        if {$note ne ""} {
            append condition ", $note"
        }
        set run "kit_compare $corner/$pad/$deck"
        if {$deck eq "rate" && $value eq "not applicable"} {
            set run "not run"
        }
        lappend rows [list $pad/$figure $condition $value $unit $run]
    }
    if {![llength $rows]} {
        error "$path has no row at $corner"
    }
    return $rows
}

# linear in each index between the two nearest entries, and past the ends
# along the outer two, as static timing tools read a table
proc char::interpolate {index_1 index_2 values x y} {
    lassign [bracket $index_1 $x] i x0 x1
    lassign [bracket $index_2 $y] j y0 y1
    set tx [expr {($x - $x0) / double($x1 - $x0)}]
    set ty [expr {($y - $y0) / double($y1 - $y0)}]
    set v00 [lindex $values $i $j]
    set v01 [lindex $values $i [expr {$j + 1}]]
    set v10 [lindex $values [expr {$i + 1}] $j]
    set v11 [lindex $values [expr {$i + 1}] [expr {$j + 1}]]
    return [expr {(1 - $tx) * ((1 - $ty) * $v00 + $ty * $v01) + $tx * ((1 - $ty) * $v10 + $ty * $v11)}]
}

# lower index of the pair around value, with the pair
proc char::bracket {index value} {
    if {[llength $index] < 2} {
        error "a table index needs two entries, not [llength $index]"
    }
    set lower 0
    while {$lower < [llength $index] - 2 && $value > [lindex $index [expr {$lower + 1}]]} {
        incr lower
    }
    return [list $lower [lindex $index $lower] [lindex $index [expr {$lower + 1}]]]
}

# index_1, index_2 and values of a timing table of an output pin
proc char::timing_table {pin group name} {
    foreach timing [liberty::find [lindex $pin 3] group timing] {
        foreach table [liberty::find [lindex $timing 3] group $name] {
            return [liberty::table [lindex $table 3] "$group $name"]
        }
    }
    error "$group has no $name table"
}

# the kit's input pad at the same corner, from its Liberty
proc char::kit_figures {corner} {
    variable kit_libs
    variable kit_cell
    variable reference
    set file sg13g2_io_[string range [dict get $corner library] [string length lode_pads_] end].lib
    set path [file join $kit_libs $file]
    set cells [liberty::find [lindex [liberty::read $path] 0 3] group cell]
    set cell [lsearch -inline -index 2 $cells $kit_cell]
    if {$cell eq ""} {
        error "$file has no cell $kit_cell"
    }
    set body [lindex $cell 3]
    set source "kit Liberty $file, $kit_cell"
    lassign $reference slew load
    set condition "slew $slew ns, load [format %g [expr {$load * 1000}]] fF"

    set rows {}
    lappend rows [list kit_area_um2 "" [lindex [liberty::find $body simple area] 0 2] um2 $source]
    set pins [liberty::find $body group pin]
    set output [lsearch -inline -index 2 $pins p2c]
    foreach {table figure} {cell_rise kit_delay_rise_ns cell_fall kit_delay_fall_ns} {
        lappend rows [list $figure "$condition, interpolated" \
            [interpolate {*}[timing_table $output $kit_cell $table] $slew $load] ns $source]
    }
    set pad [lsearch -inline -index 2 $pins pad]
    lappend rows [list kit_pad_capacitance_pf "" [lindex [liberty::find [lindex $pad 3] simple capacitance] 0 2] pF $source]
    foreach group [liberty::find $body group leakage_power] {
        set statements [lindex $group 3]
        set when [lindex [liberty::find $statements simple when] 0 2]
        set net [lindex [liberty::find $statements simple related_pg_pin] 0 2]
        if {$when eq "" || $net ni {iovdd vdd}} continue
        set state [dict get {!pad&!p2c low pad&p2c high} $when]
        set supply [dict get $corner [dict get {iovdd vddio vdd vdd} $net]]
        set current [expr {[lindex [liberty::find $statements simple value] 0 2] / $supply / 1000.0}]
        lappend rows [list kit_${net}_current_na "pad $state" $current nA $source]
    }
    return $rows
}

# a command line's options over their defaults; --jobs, where there is one,
# must be a whole number above 0
proc char::options {defaults arguments} {
    if {[llength $arguments] % 2} {
        error "an option lacks its value"
    }
    foreach {key value} $arguments {
        if {![dict exists $defaults $key]} {
            error "unknown option $key"
        }
        dict set defaults $key $value
    }
    if {[dict exists $defaults --jobs]} {
        set jobs [dict get $defaults --jobs]
        if {![string is integer -strict $jobs] || $jobs < 1} {
            error "--jobs must be a whole number above 0"
        }
    }
    return $defaults
}

proc char::usage {} {
    return "char: usage: tclsh char/characterise.tcl \[--netlist FILE\] \[--bench FILE\] \[--out DIR\] \[--lib DIR\] \[--reports DIR\] \[--corners LIST\] \[--compare FILE\] \[--jobs N\]"
}

proc char::main {arguments} {
    variable root
    set options [dict create \
        --netlist [file join $root build extracted lode_pad_in.spice] \
        --bench [file join $root benches in_dc.sp] \
        --out [file join $root build char] \
        --lib [file join $root build lib] \
        --reports [file join $root build reports] \
        --corners [dict keys [dict get $char::limits corners]] \
        --compare [file join $root build reports kit_compare.csv] \
        --jobs [exec nproc]]
    if {[catch {options $options $arguments} options]} {
        puts stderr "char: $options"
        puts stderr [usage]
        return 1
    }

    if {[catch {
        run [dict get $options --corners] [dict get $options --netlist] [dict get $options --bench] \
            [dict get $options --out] [dict get $options --jobs]
    } results]} {
        puts stderr "char: characterisation failed:\n$results"
        return 1
    }

    dict for {name result} $results {
        set corner [dict get $result corner]
        if {[catch {
            set library [liberty $result]
            dict set result compare [compare_rows [dict get $options --compare] $name]
            set sheet [datasheet $result]
        } message]} {
            puts stderr "char: $name: $message"
            return 1
        }
        file mkdir [dict get $options --lib] [dict get $options --reports]
        files::replace [file join [dict get $options --lib] [dict get $corner library].lib] "$library\n"
        files::replace [file join [dict get $options --reports] datasheet_$name.csv] "$sheet\n"
        set log [file join [dict get $options --out] $name [point_name {*}$char::reference] run.log]
        set channel [open $log r]
        regexp {Total elapsed time \(seconds\) = ([0-9.]+)} [read $channel] -> seconds
        close $channel
        puts "char: $name written; the deck at [point_name {*}$char::reference] took $seconds s in ngspice"
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [char::main $argv]
}
