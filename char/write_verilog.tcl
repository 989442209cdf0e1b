namespace eval write_verilog {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable usage "usage: tclsh char/write_verilog.tcl --lib FILE.lib --out FILE.v \[--pins FILE\] \[--cdl DIR\]"
    variable tokens {}
    variable position 0
}

source [file join $write_verilog::root char liberty.tcl]
source [file join $write_verilog::root char files.tcl]

proc write_verilog::options {arguments} {
    variable root
    variable usage
    set options [dict create --pins [file join $root layout pins.tcl] --cdl [file join $root cells]]
    if {[llength $arguments] % 2} {
        error $usage
    }
    foreach {key value} $arguments {
        if {$key ni {--lib --out --pins --cdl}} {
            error $usage
        }
        dict set options $key $value
    }
    foreach key {--lib --out} {
        if {![dict exists $options $key]} {
            error $usage
        }
    }
    return $options
}

# cell_pins and band_pins of a pins file
proc write_verilog::pins {path} {
    set interp [interp create]
    try {
        $interp eval [list source $path]
        return [list [$interp eval {set cell_pins}] [$interp eval {set band_pins}]]
    } on error message {
        error "$path: $message"
    } finally {
        interp delete $interp
    }
}

# ports of the .SUBCKT line of the cell's schematic, continuation lines joined
proc write_verilog::cdl_ports {folder cell} {
    set path [file join $folder $cell $cell.cdl]
    if {![file exists $path]} {
        error "$cell: no schematic $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text " " text
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .subckt] && [lindex $words 1] eq $cell} {
            return [lrange $words 2 end]
        }
    }
    error "$cell: $path has no .SUBCKT $cell line"
}

# direction of every port, in the order of the ports
proc write_verilog::directions {cell table band_pins ports} {
    set known [dict create]
    dict for {pin spec} [dict get $table pins] {
        dict set known $pin [lindex $spec 0]
    }
    if {[dict get $table bands]} {
        dict for {pin spec} $band_pins {
            dict set known $pin inout
        }
    }

    set directions [dict create]
    foreach port $ports {
        if {![dict exists $known $port]} {
            error "$cell: CDL port $port names neither a signal pin nor a supply"
        }
        set direction [dict get $known $port]
        if {$direction ni {input output inout}} {
            error "$cell: pin $port has direction $direction"
        }
        dict set directions $port $direction
    }
    dict for {pin direction} $known {
        if {$pin ni $ports} {
            error "$cell: pin $pin is not a port of the CDL"
        }
    }
    return $directions
}

# Liberty function to a Verilog expression
proc write_verilog::expression {function} {
    return [verilog_of [parse_function $function]]
}

# operators bind as in the Liberty reference, tightest first: not (! and '),
# xor, and (& * and juxtaposition), or (| +). A node is {name N},
# {constant 0|1}, {not NODE} or {and|or|xor NODE NODE ...}.
proc write_verilog::parse_function {function} {
    variable tokens
    variable position
    set tokens {}
    foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[0-9]+|\S} $function] {
        if {[regexp {^[A-Za-z_]} $token]} {
            lappend tokens [list name $token]
        } elseif {$token in {0 1}} {
            lappend tokens [list constant $token]
        } elseif {$token in {! ' & * | + ^ ( )}} {
            lappend tokens [list $token $token]
        } else {
            error "function \"$function\" has $token, which is not supported"
        }
    }
    set position 0
    if {![llength $tokens]} {
        error "function is empty"
    }
    set node [or_term $function]
    if {$position < [llength $tokens]} {
        error "function \"$function\" has [lindex $tokens $position 1] where it should end"
    }
    return $node
}

proc write_verilog::peek {} {
    variable tokens
    variable position
    return [lindex $tokens $position 0]
}

proc write_verilog::or_term {function} {
    variable position
    set nodes [list [and_term $function]]
    while {[peek] in {| +}} {
        incr position
        lappend nodes [and_term $function]
    }
    return [join_nodes or $nodes]
}

proc write_verilog::and_term {function} {
    variable position
    lassign [xor_term $function] node bare
    set nodes [list $node]
    while 1 {
        if {[peek] in {& *}} {
            incr position
            lassign [xor_term $function] node bare
        } elseif {[peek] in {name constant ! (}} {
            # tools disagree on whether juxtaposition binds tighter than ^,
            # so the mix is refused rather than guessed
            set before $bare
            lassign [xor_term $function] node bare
            if {$before || $bare} {
                error "function \"$function\" mixes juxtaposition and ^; write & and parentheses"
            }
        } else {
            break
        }
        lappend nodes $node
    }
    return [join_nodes and $nodes]
}

# node and whether a ^ was read at this level
proc write_verilog::xor_term {function} {
    variable position
    set nodes [list [not_term $function]]
    while {[peek] eq "^"} {
        incr position
        lappend nodes [not_term $function]
    }
    return [list [join_nodes xor $nodes] [expr {[llength $nodes] > 1}]]
}

proc write_verilog::not_term {function} {
    variable tokens
    variable position
    lassign [lindex $tokens $position] type text
    incr position
    switch -- $type {
        ! {
            return [list not [not_term $function]]
        }
        name - constant {
            set node [list $type $text]
        }
        ( {
            set node [or_term $function]
            if {[peek] ne ")"} {
                error "function \"$function\" lacks a )"
            }
            incr position
        }
        "" {
            error "function \"$function\" ends where an operand should be"
        }
        default {
            error "function \"$function\" has $text where an operand should be"
        }
    }
    while {[peek] eq "'"} {
        incr position
        set node [list not $node]
    }
    return $node
}

proc write_verilog::join_nodes {operator nodes} {
    if {[llength $nodes] == 1} {
        return [lindex $nodes 0]
    }
    return [list $operator {*}$nodes]
}

# an operand that is a different operation goes in parentheses, because
# Verilog ranks & above ^ where Liberty ranks ^ above &
proc write_verilog::verilog_of {node {outer ""}} {
    set kind [lindex $node 0]
    switch -- $kind {
        name {
            return [lindex $node 1]
        }
        constant {
            return 1'b[lindex $node 1]
        }
        not {
            return ~[verilog_of [lindex $node 1] not]
        }
    }
    set operator [dict get {and & or | xor ^} $kind]
    set text [join [lmap operand [lrange $node 1 end] {verilog_of $operand $kind}] " $operator "]
    if {$outer ne "" && $outer ne $kind} {
        return ($text)
    }
    return $text
}

proc write_verilog::names_of {node} {
    switch -- [lindex $node 0] {
        name {
            return [list [lindex $node 1]]
        }
        constant {
            return {}
        }
    }
    set names {}
    foreach operand [lrange $node 1 end] {
        lappend names {*}[names_of $operand]
    }
    return $names
}

# value of the last simple attribute called name, or "" without one
proc write_verilog::attribute {statements name} {
    set found [liberty::find $statements simple $name]
    if {![llength $found]} {
        return ""
    }
    return [lindex $found end 2]
}

# entry of the table at the middle of its own index_1 and index_2, three decimals
proc write_verilog::middle {where timing table} {
    set found [liberty::find $timing group $table]
    if {[llength $found] != 1} {
        error "$where has [expr {[llength $found] ? "more than one" : "no"}] $table"
    }
    lassign [liberty::table [lindex $found 0 3] "$where: $table"] index_1 index_2 grid
    return [format %.3f [lindex $grid [expr {([llength $index_1] - 1) / 2}] [expr {([llength $index_2] - 1) / 2}]]]
}

# Verilog expression of a pin group's function or three_state, "" without one
proc write_verilog::pin_expression {where body key directions} {
    set text [attribute $body $key]
    if {$text eq ""} {
        return ""
    }
    if {[catch {parse_function $text} node]} {
        error "$where[expr {$key eq "function" ? "" : " $key"}]: $node"
    }
    foreach name [names_of $node] {
        if {![dict exists $directions $name]} {
            error "$where: $key names $name, which is not a port"
        }
    }
    return [verilog_of $node]
}

# a bare port name goes through a buf, so that a floating pad reads x at
# the output rather than z
proc write_verilog::drive_line {pin function three_state} {
    if {$three_state ne ""} {
        return "    assign $pin = ($three_state) ? 1'bz : ($function);"
    }
    if {[regexp {^[A-Za-z_][A-Za-z0-9_]*$} $function]} {
        return "    buf ($pin, $function);"
    }
    return "    assign $pin = $function;"
}

# drive line and specify lines of a pin with a function
proc write_verilog::output {cell pin body directions} {
    set where "$cell pin $pin"
    set function [pin_expression $where $body function $directions]
    if {$function eq ""} {
        error "$where has no function"
    }
    set three_state [pin_expression $where $body three_state $directions]

    set timings [liberty::find $body group timing]
    if {![llength $timings]} {
        error "$where has no timing group"
    }
    set arcs [dict create]
    foreach timing $timings {
        set timing [lindex $timing 3]
        set type [attribute $timing timing_type]
        if {$type eq ""} {
            set type combinational
        }
        if {$type ni {combinational three_state_enable three_state_disable}} {
            error "$where: timing_type $type is not supported"
        }
        if {$type ne "combinational" && $three_state eq ""} {
            error "$where: timing_type $type on a pin without three_state"
        }
        foreach condition {when sdf_cond} {
            if {[llength [liberty::find $timing simple $condition]]} {
                error "$where: a timing group with $condition is not supported"
            }
        }
        set related [regexp -all -inline {\S+} [attribute $timing related_pin]]
        if {![llength $related]} {
            error "$where: a timing group has no related_pin"
        }
        foreach from $related {
            if {![dict exists $directions $from]} {
                error "$where: related_pin $from is not a port"
            }
            if {[dict exists $arcs $from $type]} {
                if {$type eq "combinational"} {
                    error "$where has two timing groups from $from"
                }
                error "$where has two $type groups from $from"
            }
            if {[dict exists $arcs $from] && ($type eq "combinational" || [dict exists $arcs $from combinational])} {
                error "$where has combinational and three-state timing from $from"
            }
            set label [expr {$type eq "combinational" ? "timing" : $type}]
            dict set arcs $from $type [list \
                [middle "$where: $label from $from" $timing cell_rise] \
                [middle "$where: $label from $from" $timing cell_fall]]
        }
    }

    # an enable and its disable make one path, whose six delays are t01,
    # t10, t0z, tz1, t1z and tz0. A disable's cell_rise is the delay from
    # low to z and its cell_fall the delay from high to z.
    set paths {}
    dict for {from types} $arcs {
        if {[dict exists $types combinational]} {
            lappend paths "        ($from => $pin) = ([join [dict get $types combinational] {, }]);"
            continue
        }
        foreach {type other} {three_state_enable three_state_disable three_state_disable three_state_enable} {
            if {![dict exists $types $type]} {
                error "$where: $other from $from has no $type"
            }
        }
        lassign [dict get $types three_state_enable] rise fall
        lassign [dict get $types three_state_disable] low_to_z high_to_z
        lappend paths "        ($from => $pin) = ([join [list $rise $fall $low_to_z $rise $high_to_z $fall] {, }]);"
    }
    return [list [drive_line $pin $function $three_state] $paths]
}

# pin groups of a Liberty cell by pin name, each checked against the ports
proc write_verilog::pin_groups {cell body directions} {
    set pins [dict create]
    foreach statement $body {
        lassign $statement kind name arguments members
        if {$kind ne "group"} continue
        if {$name ni {pin pg_pin leakage_power}} {
            error "$cell: group $name ([join $arguments {, }]) is not supported"
        }
        if {$name ne "pin"} continue
        foreach pin $arguments {
            if {![dict exists $directions $pin]} {
                error "$cell: Liberty pin $pin is not a port"
            }
            foreach unsupported {x_function state_function internal_node} {
                if {[llength [liberty::find $members simple $unsupported]]} {
                    error "$cell pin $pin: $unsupported is not supported"
                }
            }
            if {[dict get $directions $pin] eq "input"} {
                foreach kind {simple simple group} what {function three_state timing} {
                    if {[llength [liberty::find $members $kind $what]]} {
                        error "$cell pin $pin: $what on an input pin is not supported"
                    }
                }
            }
            dict set pins $pin $members
        }
    }
    return $pins
}

# the opening lines of a cell's module, with its port declarations
proc write_verilog::opening {cell ports directions} {
    set lines [list "`timescale 1ns/1ps" "" "`celldefine" "module $cell ([join $ports {, }]);"]
    foreach port $ports {
        lappend lines "    [dict get $directions $port] $port;"
    }
    return $lines
}

# an entry of the model table of layout/pins.tcl, each of function,
# three_state, pull_up and pull_down a Liberty expression, as Verilog
# expressions by key
proc write_verilog::model_entry {cell pin entry directions} {
    set where "$cell model pin $pin"
    if {![dict exists $directions $pin] || [dict get $directions $pin] ni {output inout}} {
        error "$where: not an output or inout port"
    }
    if {[llength $entry] % 2} {
        error "$where: entry is not a list of keys and values"
    }
    dict for {key value} $entry {
        if {$key ni {function three_state pull_up pull_down}} {
            error "$where: unknown key $key"
        }
    }
    set nodes [dict create]
    foreach key {function three_state pull_up pull_down} {
        if {![dict exists $entry $key]} continue
        if {[catch {parse_function [dict get $entry $key]} node]} {
            error "$where $key: $node"
        }
        foreach name [names_of $node] {
            if {![dict exists $directions $name]} {
                error "$where $key names $name, which is not a port"
            }
        }
        dict set nodes $key [verilog_of $node]
    }
    return $nodes
}

# the pulls drive weakly while true, so the driver wins over them.
# Synthesis does not read drive strengths and sees the driver alone.
proc write_verilog::pull_lines {pin nodes} {
    if {![dict exists $nodes pull_up] && ![dict exists $nodes pull_down]} {
        return {}
    }
    set lines [list "`ifndef SYNTHESIS"]
    if {[dict exists $nodes pull_up]} {
        lappend lines "    bufif1 (weak1, weak0) ($pin, 1'b1, [dict get $nodes pull_up]);"
    }
    if {[dict exists $nodes pull_down]} {
        lappend lines "    bufif1 (weak1, weak0) ($pin, 1'b0, [dict get $nodes pull_down]);"
    }
    lappend lines "`endif"
    return $lines
}

# Liberty has no pull enabled by an input pin, so the pulls of a timed cell
# come from its model table. A function or three_state that the table also
# gives must equal the Liberty's.
proc write_verilog::module {cell ports directions pins model lib} {
    set lines [opening $cell $ports $directions]
    set entries [dict create]
    dict for {pin entry} $model {
        dict set entries $pin [model_entry $cell $pin $entry $directions]
    }

    set drivers {}
    set paths {}
    foreach port $ports {
        set direction [dict get $directions $port]
        if {$direction ni {output inout}} continue
        set body {}
        if {[dict exists $pins $port]} {
            set body [dict get $pins $port]
        } elseif {$direction eq "output"} {
            error "$cell pin $port: no pin group in $lib"
        }
        set entry {}
        if {[dict exists $entries $port]} {
            set entry [dict get $entries $port]
        }

        # model table against Liberty
        foreach key {function three_state} {
            if {![dict exists $entry $key]} continue
            set liberty [pin_expression "$cell pin $port" $body $key $directions]
            if {$liberty ne [dict get $entry $key]} {
                error "$cell pin $port: $key is [dict get $entry $key] in the model table but [expr {$liberty eq "" ? "absent" : $liberty}] in the Liberty"
            }
        }

        # an inout pin is driven only where its group says so
        set driven [expr {$direction eq "output"}]
        foreach {kind name} {simple function simple three_state group timing} {
            if {[llength [liberty::find $body $kind $name]]} {
                set driven 1
            }
        }
        if {$driven} {
            lassign [output $cell $port $body $directions] line arcs
            lappend drivers $line
            lappend paths {*}$arcs
        }
        lappend drivers {*}[pull_lines $port $entry]
    }
    if {[llength $drivers]} {
        lappend lines "" {*}$drivers
    }
    if {[llength $paths]} {
        lappend lines "" "    specify" {*}$paths "    endspecify"
    }
    lappend lines "endmodule" "`endcelldefine"
    return $lines
}

# a cell not characterised yet: its model table gives each driven pin a
# function, and there is no specify block, since no delay is known
proc write_verilog::untimed {cell ports directions model} {
    set lines [opening $cell $ports $directions]
    lappend lines "" "    // untimed: from the model table of layout/pins.tcl, until $cell has a Liberty"
    dict for {port direction} $directions {
        if {$direction eq "output" && ![dict exists $model $port]} {
            error "$cell: output $port has no entry in the model table"
        }
    }
    dict for {pin entry} $model {
        set nodes [model_entry $cell $pin $entry $directions]
        if {![dict exists $nodes function]} {
            error "$cell model pin $pin has no function"
        }
        set three_state [expr {[dict exists $nodes three_state] ? [dict get $nodes three_state] : ""}]
        lappend lines [drive_line $pin [dict get $nodes function] $three_state]
        lappend lines {*}[pull_lines $pin $nodes]
    }
    lappend lines "endmodule" "`endcelldefine"
    return $lines
}

proc write_verilog::model {options} {
    set lib [dict get $options --lib]
    lassign [pins [dict get $options --pins]] cell_pins band_pins

    # library and its cells
    set top [liberty::read $lib]
    set libraries [liberty::find $top group library]
    if {[llength $top] != 1 || [llength $libraries] != 1} {
        error "$lib: expected exactly one library group"
    }
    set library [lindex $libraries 0 3]
    if {![llength [liberty::find $library simple time_unit]]} {
        error "$lib has no time_unit"
    }
    set unit [attribute $library time_unit]
    if {$unit ne "1ns"} {
        error "$lib: time_unit is \"$unit\", not \"1ns\""
    }
    set cells [dict create]
    foreach group [liberty::find $library group cell] {
        set name [lindex $group 2 0]
        if {![dict exists $cell_pins $name]} {
            error "$lib: cell $name is not a cell of [dict get $options --pins]"
        }
        if {[dict exists $cells $name]} {
            error "$lib: cell $name is given twice"
        }
        dict set cells $name [lindex $group 3]
    }
    dict for {cell table} $cell_pins {
        if {[dict exists $cells $cell] || [dict exists $table model]} continue
        dict for {pin spec} [dict get $table pins] {
            if {[lindex $spec 0] eq "output"} {
                error "cell $cell has output $pin but no cell group in $lib"
            }
        }
    }

    # one module per cell
    set lines [list "// generated by char/write_verilog.tcl from [file tail $lib]; do not edit"]
    dict for {cell table} $cell_pins {
        set ports [cdl_ports [dict get $options --cdl] $cell]
        set directions [directions $cell $table $band_pins $ports]
        set pins {}
        if {[dict exists $cells $cell]} {
            set pins [pin_groups $cell [dict get $cells $cell] $directions]
        }
        if {[llength $lines] > 1} {
            lappend lines ""
        }
        if {![dict exists $cells $cell] && [dict exists $table model]} {
            lappend lines {*}[untimed $cell $ports $directions [dict get $table model]]
        } else {
            set model {}
            if {[dict exists $table model]} {
                set model [dict get $table model]
            }
            lappend lines {*}[module $cell $ports $directions $pins $model $lib]
        }
    }
    return [join $lines \n]\n
}

# written under a temporary name in the same folder, so a failed run leaves no output
proc write_verilog::main {arguments} {
    set options [options $arguments]
    files::replace [dict get $options --out] [model $options]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {write_verilog::main $argv} message]} {
        puts stderr "write_verilog: $message"
        exit 1
    }
}
