package require csv

source [file join [file dirname [file normalize [info script]]] kit_compare.tcl]

namespace eval clamp_compare {
    variable root $char::root
    variable ours lode_pad_vddio
    variable kit_pad sg13g2_IOPadIOVdd
    variable pads {lode_pad_vddio sg13g2_IOPadIOVdd}

    # instances of our pad in each bench, and the inner nets it probes
    variable benches {
        clamp_dc {instances xdut probes {}}
        clamp_pulse {instances {xzap xstep} probes {xzap.ngate xstep.ngate xstep.rc}}
    }

    # our clamp gate and timer node, and the kit pad's nets of the same role
    variable kit_nets {ngate ngate rc res_cap}

    # figures in the order of the table, each with its unit, its bench and
    # the analysis that gives it
    variable figures {
        leak_ua uA clamp_dc op
        ramp_ma mA clamp_dc tran
        clamp_v V clamp_pulse tran
        plateau_v V clamp_pulse tran
        gate_v V clamp_pulse tran
        on_time_us us clamp_pulse tran
        trip_v V clamp_pulse tran
    }

    # lines of an ngspice run whose operating point did not converge
    variable unconverged {(?i)singular matrix|gmin stepping failed|source stepping failed}
}

proc clamp_compare::bench_path {bench} {
    variable root
    return [file join $root benches $bench.sp]
}

# a path under the project or the PDK as the reader would type it there
proc clamp_compare::shown {path} {
    variable root
    set path [file normalize $path]
    if {[string match $root/* $path]} {
        return [string range $path [string length $root/] end]
    }
    set pdk [file normalize $::env(PDK_ROOT)]
    if {[string match $pdk/* $path]} {
        return "\$PDK_ROOT/[string range $path [string length $pdk/] end]"
    }
    return $path
}

proc clamp_compare::quote {text} {
    return [regsub -all {[][{}()*+?.\\^$|]} $text {\\&}]
}

# nets that the devices and instances of a subcircuit connect
proc clamp_compare::nets {text cell} {
    set nets {}
    set inside 0
    foreach statement [kit_compare::statements $text] {
        set joined [lindex $statement 1]
        if {[regexp -nocase {^\.subckt\s+(\S+)} $joined -> name]} {
            set inside [string equal $name $cell]
        } elseif {[regexp -nocase {^\.ends\M} $joined]} {
            set inside 0
        } elseif {$inside && [regexp {^[A-Za-z]} $joined]} {
            lappend nets {*}[lindex [kit_compare::parts $joined] 1]
        }
    }
    return [lsort -unique $nets]
}

# ports of a pad in a netlist; the pad must hold every net that the
# benches probe, under the name it has in that netlist
proc clamp_compare::pad_ports {text cell path probed} {
    set cells [kit_compare::cells $text]
    if {![dict exists $cells $cell]} {
        error "$path has no subcircuit $cell"
    }
    set nets [nets $text $cell]
    foreach net $probed {
        if {$net ni $nets} {
            error "$path: $cell has no net $net, which the benches probe"
        }
    }
    return [dict get $cells $cell ports]
}

# the bench with every instance of our pad made one of the kit's pad, with
# its nodes in the kit's port order and its probed inner nets renamed, and
# each line changed as its number with the text before and after
proc clamp_compare::kit_bench {label text instances probes ports kit_ports} {
    variable ours
    variable kit_pad
    variable kit_nets

    # instance lines of our pad
    set found {}
    foreach statement [kit_compare::statements $text] {
        lassign $statement number joined count
        if {![string match -nocase x* $joined]} continue
        lassign [kit_compare::parts $joined] name nodes master
        if {![string equal -nocase $master $ours]} continue
        if {[llength $nodes] != [llength $ports]} {
            error "$label line $number: $name has [llength $nodes] nodes, and $ours has the ports [join $ports]"
        }
        set parameters [lsearch -all -inline [regexp -all -inline {\S+} $joined] *=*]
        lappend found [list $number $count $name $nodes $parameters $joined]
    }
    set names [lmap item $found {string tolower [lindex $item 2]}]
    foreach instance $instances {
        if {[string tolower $instance] ni $names} {
            error "$label has no instance line $instance of $ours"
        }
    }

    # probes of their inner nets
    set lines [split $text \n]
    set changes {}
    set seen {}
    if {[llength $names]} {
        set pattern "(?i)\\m([join [lmap name $names {quote $name}] |])\\.(\\w+)\\M"
        set index 0
        foreach line $lines {
            incr index
            if {[string index [string trimleft $line] 0] eq "*"} continue
            set changed ""
            set from 0
            foreach {probe instance net} [regexp -all -inline -indices $pattern $line] {
                set name [string tolower [string range $line {*}$net]]
                if {![dict exists $kit_nets $name]} {
                    error "$label line $index: [string range $line {*}$probe] probes $name, which has no counterpart in $kit_pad"
                }
                lappend seen [string tolower [string range $line {*}$instance]].$name
                append changed [string range $line $from [expr {[lindex $net 0] - 1}]] [dict get $kit_nets $name]
                set from [expr {[lindex $net 1] + 1}]
            }
            append changed [string range $line $from end]
            if {$changed ne $line} {
                lset lines [expr {$index - 1}] $changed
                lappend changes [list $index $line $changed]
            }
        }
    }
    foreach probe $probes {
        if {[string tolower $probe] ni $seen} {
            error "$label has no probe of $probe"
        }
    }

    # the instance lines, from the last so that earlier numbers hold
    foreach item [lreverse $found] {
        lassign $item number count name nodes parameters joined
        set node [dict create]
        foreach port $ports value $nodes {
            dict set node $port $value
        }
        set line [join [list $name {*}[lmap port $kit_ports {dict get $node $port}] $kit_pad {*}$parameters]]
        set lines [lreplace $lines [expr {$number - 1}] [expr {$number + $count - 2}] $line]
        lappend changes [list $number $joined $line]
    }
    return [list [join $lines \n] [lsort -integer -index 0 $changes]]
}

proc clamp_compare::wanted {bench} {
    variable figures
    set names {}
    foreach {name unit from analysis} $figures {
        if {$from eq $bench} {
            lappend names $name
        }
    }
    return $names
}

# figures of one bench run. An operating point that did not converge gives
# no leakage, even where ngspice's fallback printed one (-0 for the kit's
# pad), so an op figure of such a run is not measured and a transient figure
# of it carries the warnings.
proc clamp_compare::run_figures {bench text} {
    variable figures
    variable unconverged
    set measures [kit_compare::measures $text [wanted $bench]]
    set warnings [dict create]
    foreach line [split [string map {\r \n} $text] \n] {
        if {[regexp $unconverged $line]} {
            dict set warnings [regsub -all {\s+} [string trim $line] " "] {}
        }
    }
    set warnings [join [dict keys $warnings] "; "]

    # a figure that the bench echoes from a failed measure is named in
    # none of the error lines, which name the measure
    set errors [lsearch -all -inline -regexp [dict get $measures problems] {(?i)\merror\M|failed!}]

    set result [dict create]
    foreach {name unit from analysis} $figures {
        if {$from ne $bench} continue
        set value [kit_compare::value $measures $name]
        if {$value eq ""} {
            set note [kit_compare::missing $measures $name]
            if {$note eq "ngspice printed no $name" && [llength $errors]} {
                set note "ngspice printed no $name, and the run printed: [join $errors {; }]"
            }
            dict set result $name [kit_compare::unmeasured $note]
        } elseif {$warnings eq ""} {
            dict set result $name [kit_compare::measured $value]
        } elseif {$analysis eq "op"} {
            dict set result $name [kit_compare::unmeasured \
                "the operating point did not converge ($warnings), and the $value that ngspice printed after its fallback is not taken"]
        } else {
            dict set result $name [kit_compare::measured $value \
                "measured in a run whose operating point did not converge ($warnings)"]
        }
    }
    return $result
}

# figure rows of corner, name and unit with a figure per pad
proc clamp_compare::rows {results corners} {
    variable figures
    variable pads
    set rows {}
    foreach corner $corners {
        foreach {name unit bench analysis} $figures {
            lappend rows [list $corner $name $unit {*}[lmap pad $pads {dict get $results $corner $pad $name}]]
        }
    }
    return $rows
}

# the table as records: a header, a row per corner and figure, and the notes
# lines, first the changes to the kit's netlist and benches, then each
# figure's note under the number its cells give
proc clamp_compare::table {results corners changes} {
    variable pads
    set rows [rows $results $corners]
    set numbers [kit_compare::note_numbers [concat {*}[lmap row $rows {lrange $row 3 end}]]]
    set records [list [list corner figure unit {*}$pads]]
    foreach row $rows {
        lappend records [list {*}[lrange $row 0 2] {*}[lmap figure [lrange $row 3 end] {kit_compare::cell $figure $numbers}]]
    }
    foreach {key text} $changes {
        lappend records [list note $key $text]
    }
    dict for {note number} $numbers {
        lappend records [list note $number $note]
    }
    return $records
}

proc clamp_compare::report {records} {
    return "[join [lmap record $records {csv::join $record}] \n]\n"
}

# the changes to the kit's netlist and benches, as notes keyed by what they change
proc clamp_compare::changes {kit dropped cells bench_changes} {
    variable kit_pad
    variable kit_nets
    set notes [list "kit netlist" "$kit_pad runs on a copy of [shown $kit] without its dantenna instances, because ngspice stops on them; the kit's file is not changed"]
    foreach item $dropped {
        lappend notes "kit netlist" "dropped line [dict get $item line] in [dict get $item cell]: [dict get $item text]"
    }
    lappend notes "kit netlist" "the copy ends with .global sub! and vkit_substrate sub! 0 0, which tie the body terminal of the kit's resistors (sg13g2_RCClampResistor) to ground, iovss in both benches, since ngspice finds no operating point with it floating"
    foreach diode [kit_compare::diodes $cells $kit_pad] {
        lassign $diode path cell anode cathode
        lappend notes "kit netlist" "in $kit_pad this leaves out $path in $cell, $anode to $cathode"
    }
    set renamed [join [lmap {net theirs} $kit_nets {expr {$net eq $theirs ? "$net stays $theirs" : "$net becomes $theirs"}}] ", "]
    lappend notes "kit bench" "$kit_pad takes the place of every instance of ours with its own port order [join [dict get $cells $kit_pad ports]], and probed nets are renamed ($renamed)"
    dict for {bench items} $bench_changes {
        foreach item $items {
            lassign $item number before after
            lappend notes "kit bench" "$bench.sp line $number: $before became $after"
        }
    }
    return $notes
}

# the kit's resistors take their body terminal on sub!, a node local to each
# subcircuit with no dc path, on which ngspice finds no operating point; the
# copy makes it global and ties it to ground, which is iovss in both benches
proc clamp_compare::tie_substrate {text} {
    if {![regexp -line {^[xXrR]\S*\s.*\msub!} $text]} {
        error "the kit's netlist has no device on sub!, so the tie of its substrate node does not apply to it"
    }
    return "$text\n.global sub!\nvkit_substrate sub! 0 0\n"
}

proc clamp_compare::usage {} {
    return "clamp_compare: usage: tclsh char/clamp_compare.tcl \[--netlist FILE\] \[--report FILE\] \[--out DIR\] \[--jobs N\] \[--corners LIST\] \[--kit FILE\]"
}

# options, or an error that the caller answers with exit 2; the corners are
# checked as kit_compare checks its own
proc clamp_compare::options {arguments} {
    variable root
    variable ours
    set options [char::options [dict create \
        --netlist [file join $root build extracted $ours.spice] \
        --report [file join $root build reports clamp_compare.csv] \
        --out [file join $root build clamp_compare] \
        --jobs [exec nproc] \
        --corners [dict keys [dict get $char::limits corners]] \
        --kit $kit_compare::kit_netlist] $arguments]
    kit_compare::options [list --corners [dict get $options --corners]]
    return $options
}

proc clamp_compare::place {folder name text} {
    file mkdir $folder
    set path [file join $folder $name]
    files::replace $path $text
    return $path
}

# figures of a finished job, and how its run failed or ""
proc clamp_compare::collect {job code} {
    lassign [split [dict get $job name] /] corner pad bench
    set failure [jobs::failure $code 0 ngspice]
    set text ""
    if {[file readable [dict get $job output]]} {
        set text [kit_compare::contents [dict get $job output]]
    } else {
        set failure [string trimleft "$failure, no output" ", "]
    }
    set figures [run_figures $bench $text]
    if {$failure ne ""} {
        set figures [kit_compare::failed $figures "$failure (see $corner/$pad/$bench/run.log in the run folder)"]
    }
    return [list $figures $failure]
}

proc clamp_compare::run {options} {
    variable ours
    variable kit_pad
    variable pads
    variable benches
    variable kit_nets
    set out [file normalize [dict get $options --out]]
    set corners [dict get $options --corners]

    # both netlists checked before anything is written
    set netlist [dict get $options --netlist]
    if {![file readable $netlist]} {
        error "no netlist $netlist; run signoff extract first, or write the schematic's with netlist::from_cdl"
    }
    set texts [dict create $ours [kit_compare::contents $netlist]]
    set ports [pad_ports [dict get $texts $ours] $ours $netlist [dict keys $kit_nets]]
    if {$ports ne {iovdd iovss vdd vss}} {
        error "$netlist: $ours has the ports [join $ports], and the benches connect iovdd iovss vdd vss in that order"
    }
    set kit [dict get $options --kit]
    if {![file readable $kit]} {
        error "no kit netlist $kit"
    }
    set original [kit_compare::contents $kit]
    lassign [kit_compare::drop_dantenna $original] copy dropped
    dict set texts $kit_pad [tie_substrate $copy]
    set kit_ports [pad_ports $original $kit_pad $kit [dict values $kit_nets]]
    if {[lsort $kit_ports] ne [lsort $ports]} {
        error "$kit: $kit_pad has the ports [join $kit_ports], not those of $ours"
    }
    set files [dict create $ours [file tail $netlist] $kit_pad [file tail $kit]]

    # the kit's benches
    set kit_benches [dict create]
    set bench_changes [dict create]
    dict for {bench expected} $benches {
        set path [bench_path $bench]
        lassign [kit_bench [file tail $path] [kit_compare::contents $path] [dict get $expected instances] \
            [dict get $expected probes] $ports $kit_ports] text changes
        dict set kit_benches $bench $text
        dict set bench_changes $bench $changes
    }

    # every pad runs copies of the benches in its own folder, so that the
    # decks of the kit's pad can be read beside its netlist
    set decks [dict create $kit_pad $kit_benches]
    foreach bench [dict keys $benches] {
        dict set decks $ours $bench [kit_compare::contents [bench_path $bench]]
    }
    set jobs {}
    foreach name $corners {
        foreach pad $pads {
            set folder [file join $out $name $pad]
            file delete -force $folder
            set included [place $folder [dict get $files $pad] [dict get $texts $pad]]
            dict for {bench text} [dict get $decks $pad] {
                set path [place $folder $bench.sp $text]
                set deck [lreplace [split [char::bench_deck [char::corner $name] $path $included] \n] 0 0 "$pad $bench.sp at $name"]
                lappend jobs [char::job $out $name $pad/$bench [join $deck \n] [wanted $bench]]
            }
        }
    }
    set status [jobs::run $jobs [dict get $options --jobs]]

    set results [dict create]
    set broken {}
    foreach job $jobs {
        lassign [split [dict get $job name] /] corner pad
        lassign [collect $job [dict get $status [dict get $job name]]] figures failure
        if {$failure ne "" && $pad eq $ours} {
            lappend broken "[dict get $job name]: $failure"
        }
        dict for {figure value} $figures {
            dict set results $corner $pad $figure $value
        }
    }
    set changes [list "$ours netlist" [shown $netlist] {*}[changes $kit $dropped [kit_compare::cells $original] $bench_changes]]
    return [dict create results $results changes $changes broken $broken]
}

# figures of our pad that a corner lacks, as corner/figure
proc clamp_compare::lacking {results corners} {
    variable ours
    variable pads
    set column [expr {3 + [lsearch -exact $pads $ours]}]
    set lacking {}
    foreach row [rows $results $corners] {
        if {[dict get [lindex $row $column] state] ne "measured"} {
            lappend lacking [lindex $row 0]/[lindex $row 1]
        }
    }
    return $lacking
}

proc clamp_compare::main {arguments} {
    variable ours
    variable kit_pad
    if {[catch {options $arguments} options]} {
        puts stderr "clamp_compare: $options\n[usage]"
        return 2
    }
    if {[catch {run $options} outcome]} {
        puts stderr "clamp_compare: $outcome"
        return 1
    }
    set corners [dict get $options --corners]
    set results [dict get $outcome results]
    set records [table $results $corners [dict get $outcome changes]]

    puts "clamp_compare: $ours against the kit's $kit_pad on benches/clamp_dc.sp and benches/clamp_pulse.sp at [join $corners {, }]"
    puts "runs in [file normalize [dict get $options --out]]/CORNER/PAD/BENCH"
    puts ""
    foreach record $records {
        if {[lindex $record 0] eq "note"} {
            puts "\[[lindex $record 1]\] [lindex $record 2]"
        } else {
            puts [string trimright [format "%-6s %-11s %-5s %-22s %s" {*}$record]]
        }
    }

    set report [dict get $options --report]
    file mkdir [file dirname $report]
    files::replace $report [report $records]
    puts ""
    puts "clamp_compare: report $report"

    # the verdict rests on our pad alone
    set failures [lmap run [dict get $outcome broken] {string cat "a run of $ours failed, " $run}]
    set lacking [lacking $results $corners]
    if {[llength $lacking]} {
        lappend failures "$ours has no value for [join $lacking {, }]"
    }
    foreach failure $failures {
        puts "clamp_compare: FAIL, $failure"
    }
    if {[llength $failures]} {
        return 1
    }
    puts "clamp_compare: every figure of $ours was measured"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [clamp_compare::main $argv]
}
