package require tcltest
namespace import ::tcltest::*

namespace eval write_verilog_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable writer [file join $root char write_verilog.tcl]
    variable cases [file join $root tests cases write_verilog]
    variable kit_lib [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_io lib sg13g2_io_typ_1p2V_3p3V_25C.lib]
    close [file tempfile probe]
    file delete $probe
    variable scratch [::tcltest::makeDirectory lode_write_verilog_[pid] [file dirname $probe]]
}

source $write_verilog_test::writer
source [file join $write_verilog_test::root tests exec.tcl]

proc write_verilog_test::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_verilog_test::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# text with old replaced by new, where old must occur exactly once
proc write_verilog_test::replace {text old new} {
    set count [regexp -all -- [regsub -all {[][\\.*+?(){}^$|]} $old {\\&}] $text]
    if {$count != 1} {
        error "\"$old\" occurs $count times, not once"
    }
    set at [string first $old $text]
    return [string replace $text $at [expr {$at + [string length $old] - 1}] $new]
}

# first and last line of the only group that opens with head and a brace
# and, where inside is given, holds that text
proc write_verilog_test::group_lines {lines head {inside ""}} {
    set spans {}
    foreach start [lsearch -all -exact [lmap line $lines {string trim $line}] "$head \{"] {
        regexp {^ *} [lindex $lines $start] indent
        set end [lsearch -exact -start $start $lines "$indent\}"]
        if {$inside eq "" || [string first $inside [join [lrange $lines $start $end] \n]] >= 0} {
            lappend spans [list $start $end]
        }
    }
    if {[llength $spans] != 1} {
        error "\"$head\" heads [llength $spans] groups[expr {$inside eq "" ? "" : " holding \"$inside\""}], not one"
    }
    return [lindex $spans 0]
}

# text of a group of a fixture, as group_lines finds it
proc write_verilog_test::group_text {base head inside} {
    variable cases
    set lines [split [read_text [file join $cases $base]] \n]
    return [join [lrange $lines {*}[group_lines $lines $head $inside]] \n]
}

# a fixture, base.lib unless named, changed by edits and written to the
# scratch folder as NAME.lib; an edit is {replace OLD NEW}, {swap A B} or
# {drop HEAD ?INSIDE?}, the last removing the group that group_lines finds
proc write_verilog_test::variant {name edits {base base.lib}} {
    variable cases
    variable scratch
    set text [read_text [file join $cases $base]]
    foreach edit $edits {
        lassign $edit operation first second
        switch -- $operation {
            replace {
                set text [replace $text $first $second]
            }
            swap {
                set text [replace $text $first @swap@]
                set text [replace $text $second $first]
                set text [replace $text @swap@ $second]
            }
            drop {
                set lines [split $text \n]
                set text [join [lreplace $lines {*}[group_lines $lines $first $second]] \n]
            }
        }
    }
    write_text [file join $scratch $name.lib] $text
    return $name.lib
}

# number of the only line of a scratch file that holds needle
proc write_verilog_test::line_of {name needle} {
    variable scratch
    set numbers {}
    set number 0
    foreach line [split [read_text [file join $scratch $name]] \n] {
        incr number
        if {[string first $needle $line] >= 0} {
            lappend numbers $number
        }
    }
    if {[llength $numbers] != 1} {
        error "\"$needle\" is on [llength $numbers] lines of $name, not one"
    }
    return [lindex $numbers 0]
}

# exit status and output of the writer run in the scratch folder
proc write_verilog_test::run {args} {
    variable writer
    variable scratch
    return [test_exec $scratch [info nameofexecutable] $writer {*}$args]
}

# the writer on the probe cells, writing OUT in the scratch folder
proc write_verilog_test::probe {lib {out probe.v} args} {
    variable cases
    variable scratch
    file delete [file join $scratch $out]
    return [run --lib $lib --out $out --pins [file join $cases pins.tcl] --cdl [file join $cases cells] {*}$args]
}

proc write_verilog_test::specify_lines {path} {
    return [regexp -all -inline -line {^ +\(.*\);$} [read_text $path]]
}

proc write_verilog_test::kit_cell {name} {
    variable kit_lib
    set library [lindex [liberty::read $kit_lib] 0 3]
    foreach cell [liberty::find $library group cell] {
        if {[lindex $cell 2] eq $name} {
            return [lindex $cell 3]
        }
    }
    error "no cell $name in $kit_lib"
}

# liberty reader
test write_verilog-1.1 {attributes, groups, quotes, comments and continuations read into statements} -body {
    liberty::read [file join $write_verilog_test::cases reader.lib]
} -result {{group library probe {{simple time_unit 1ns {}} {simple area 14400 {}} {complex capacitive_load_unit {1 pf} {}} {group cell {{a b}} {{complex values {{0.1, 0.2} {0.3,        0.4}} {}} {group leakage_power {} {{simple when !pad&en {}} {simple value 2 {}}}}}}}}}

test write_verilog-1.2 {line numbers count the lines of comments, strings and continuations} -body {
    catch {liberty::parse [write_verilog_test::read_text [file join $write_verilog_test::cases reader_lines.lib]]} message
    set message
} -result {line 7: time_unit lacks its ;}

test write_verilog-1.3 {the kit's typical Liberty reads, with its fifteen cells and sg13g2_IOPadIn's tables} -body {
    set library [lindex [liberty::read $write_verilog_test::kit_lib] 0 3]
    set pin [lindex [liberty::find [write_verilog_test::kit_cell sg13g2_IOPadIn] group pin] 0 3]
    set fall [lindex [liberty::find [lindex [liberty::find $pin group timing] 0 3] group cell_fall] 0 3]
    set values [lindex [liberty::find $fall complex values] 0 2]
    list [llength [liberty::find $library group cell]] [llength $values] [lindex [split [lindex $values 0] ,] 0] \
        [llength [liberty::find [write_verilog_test::kit_cell sg13g2_IOPadIn] group leakage_power]]
} -result {15 7 0.449604 6}

test write_verilog-1.4 {a read failure names the file and the line} -body {
    set path [write_verilog_test::write_text [file join $write_verilog_test::scratch reader.lib] "library (x) \{\n  a : \"1;\n\}\n"]
    catch {liberty::read $path} message
    expr {$message eq "$path:2: unterminated string"}
} -result 1

# function translation
test write_verilog-2.1 {! and a postfix ' are both not} -body {
    list [write_verilog::expression !a] [write_verilog::expression a'] [write_verilog::expression (a&b)']
} -result {~a ~a {~(a & b)}}

test write_verilog-2.2 {and, or and xor keep their grouping} -body {
    list [write_verilog::expression (a&b)|!c] [write_verilog::expression a^b] [write_verilog::expression a*b+c] \
        [write_verilog::expression "a b"] [write_verilog::expression !(a|b)] [write_verilog::expression a|b|c]
} -result {{(a & b) | ~c} {a ^ b} {(a & b) | c} {a & b} {~(a | b)} {a | b | c}}

test write_verilog-2.3 {^ binds tighter than & in Liberty, in either order} -body {
    list [write_verilog::expression a&b^c] [write_verilog::expression a^b&c] [write_verilog::expression a|b&c]
} -result {{a & (b ^ c)} {(a ^ b) & c} {a | (b & c)}}

test write_verilog-2.4 {the constants 0 and 1} -body {
    list [write_verilog::expression 0] [write_verilog::expression 1] [write_verilog::expression !1]
} -result {1'b0 1'b1 ~1'b1}

test write_verilog-2.5 {juxtaposition next to ^ is refused on either side, and allowed with parentheses} -body {
    list [catch {write_verilog::expression "a b^c"}] [catch {write_verilog::expression "a^b c"}] \
        [write_verilog::expression "a (b^c)"]
} -result {1 1 {a & (b ^ c)}}

test write_verilog-2.6 {a garbled or unsupported function fails} -body {
    lmap function {a& (a a) a%b 2 {}} {
        catch {write_verilog::expression $function} message
        set message
    }
} -result {{function "a&" ends where an operand should be} {function "(a" lacks a )} {function "a)" has ) where it should end} {function "a%b" has %, which is not supported} {function "2" has 2, which is not supported} {function is empty}}

# output on the probe cells
test write_verilog-3.1 {the probe cells give exactly the expected Verilog} -body {
    lassign [write_verilog_test::probe [file join $write_verilog_test::cases base.lib]] status output
    list $status $output [expr {[write_verilog_test::read_text [file join $write_verilog_test::scratch probe.v]]
        eq [write_verilog_test::read_text [file join $write_verilog_test::cases expected.v]]}]
} -result {0 {} 1}

test write_verilog-3.2 {the first line names the generator and the Liberty file's base name} -body {
    file copy -force [file join $write_verilog_test::cases base.lib] [file join $write_verilog_test::scratch first_line.lib]
    write_verilog_test::probe [file join $write_verilog_test::scratch first_line.lib]
    lindex [split [write_verilog_test::read_text [file join $write_verilog_test::scratch probe.v]] \n] 0
} -result {// generated by char/write_verilog.tcl from first_line.lib; do not edit}

test write_verilog-3.3 {specify takes the middle rise then the middle fall of each table: 3 x 3, 3 x 5 and 4 x 2} -body {
    write_verilog_test::probe [file join $write_verilog_test::cases base.lib]
    write_verilog_test::specify_lines [file join $write_verilog_test::scratch probe.v]
} -result {{        (pad => p2c_n) = (5.100, 6.101);} {        (pad => p2c) = (1.110, 2.111);} {        (en => p2c) = (3.120, 4.121);}}

test write_verilog-3.4 {a fall slower or faster than the rise is written in its own place} -body {
    write_verilog_test::probe [write_verilog_test::variant swapped {{swap {cell_rise (delay_3x3)} {cell_fall (delay_3x3)}}}]
    lindex [write_verilog_test::specify_lines [file join $write_verilog_test::scratch probe.v]] 1
} -result {        (pad => p2c) = (2.111, 1.110);}

test write_verilog-3.5 {modules follow cell_pins and ports follow the CDL, whatever the pin order} -body {
    write_verilog_test::probe [file join $write_verilog_test::cases base.lib]
    regexp -all -inline -line {^module .*$} [write_verilog_test::read_text [file join $write_verilog_test::scratch probe.v]]
} -result {{module probe_in (p2c_n, pad, iovss, en, vdd, p2c, iovdd, vss);} {module probe_bond (pad);}}

test write_verilog-3.6 {a cell without an output pin gets ports, no assign and no specify} -body {
    write_verilog_test::probe [file join $write_verilog_test::cases base.lib]
    set text [write_verilog_test::read_text [file join $write_verilog_test::scratch probe.v]]
    regexp {module probe_bond .*?endmodule} $text body
    set body
} -result "module probe_bond (pad);\n    inout pad;\nendmodule"

test write_verilog-3.7 {a run replaces an existing output and leaves no temporary file} -body {
    set folder [file join $write_verilog_test::scratch replace]
    file mkdir $folder
    write_verilog_test::write_text [file join $folder probe.v] old
    write_verilog_test::probe [file join $write_verilog_test::cases base.lib] replace/probe.v
    list [string range [write_verilog_test::read_text [file join $folder probe.v]] 0 1] \
        [glob -nocomplain -tails -types f -directory $folder * .*]
} -result {// probe.v}

# options and inputs
test write_verilog-4.1 {a missing --lib or --out, an unknown option or an option without a value fails with the usage} -body {
    lmap arguments {{--out x.v} {--lib x.lib} {--lib x.lib --out x.v --corner typ} {--lib x.lib --out}} {
        write_verilog_test::run {*}$arguments
    }
} -result [lrepeat 4 {1 {write_verilog: usage: tclsh char/write_verilog.tcl --lib FILE.lib --out FILE.v [--pins FILE] [--cdl DIR]}}]

test write_verilog-4.2 {a missing Liberty file fails and writes nothing} -body {
    lassign [write_verilog_test::probe absent.lib missing.v] status output
    list $status [string match {write_verilog: couldn't open "absent.lib"*} $output] \
        [file exists [file join $write_verilog_test::scratch missing.v]]
} -result {1 1 0}

test write_verilog-4.3 {a failure leaves an existing output as it was, and no temporary file} -body {
    set folder [file join $write_verilog_test::scratch kept]
    file mkdir $folder
    write_verilog_test::write_text [file join $folder probe.v] old
    set lib [write_verilog_test::variant kept {{replace {time_unit : "1ns"} {time_unit : "1ps"}}}]
    set status [lindex [write_verilog_test::run --lib $lib --out kept/probe.v \
        --pins [file join $write_verilog_test::cases pins.tcl] --cdl [file join $write_verilog_test::cases cells]] 0]
    list $status [write_verilog_test::read_text [file join $folder probe.v]] \
        [glob -nocomplain -tails -types f -directory $folder * .*]
} -result {1 old probe.v}

test write_verilog-4.4 {an output folder that does not exist fails} -body {
    lindex [write_verilog_test::probe [file join $write_verilog_test::cases base.lib] absent/probe.v] 0
} -result 1

test write_verilog-4.5 {a CDL port that is neither a signal pin nor a supply fails, naming cell and port} -body {
    set folder [file join $write_verilog_test::scratch cdl_spare]
    file delete -force $folder
    file copy [file join $write_verilog_test::cases cells] $folder
    set path [file join $folder probe_in probe_in.cdl]
    write_verilog_test::write_text $path [write_verilog_test::replace [write_verilog_test::read_text $path] "vss\n" "vss spare\n"]
    write_verilog_test::probe [file join $write_verilog_test::cases base.lib] probe.v --cdl $folder
} -result {1 {write_verilog: probe_in: CDL port spare names neither a signal pin nor a supply}}

test write_verilog-4.6 {a signal pin that the CDL lacks fails} -body {
    set pins [write_verilog_test::read_text [file join $write_verilog_test::cases pins.tcl]]
    append pins "dict set cell_pins probe_in pins test_en {input signal {Metal2} {60 178 60.4 180}}\n"
    set path [write_verilog_test::write_text [file join $write_verilog_test::scratch pins_extra.tcl] $pins]
    write_verilog_test::probe [file join $write_verilog_test::cases base.lib] probe.v --pins $path
} -result {1 {write_verilog: probe_in: pin test_en is not a port of the CDL}}

test write_verilog-4.7 {a cell without a schematic fails} -body {
    set folder [file join $write_verilog_test::scratch no_cells]
    file mkdir $folder
    lassign [write_verilog_test::probe [file join $write_verilog_test::cases base.lib] probe.v --cdl $folder] status output
    list $status [string match {write_verilog: probe_in: no schematic *probe_in.cdl} $output]
} -result {1 1}

test write_verilog-4.8 {a supply port on a cell without bands fails} -body {
    set folder [file join $write_verilog_test::scratch cdl_supply]
    file delete -force $folder
    file copy [file join $write_verilog_test::cases cells] $folder
    write_verilog_test::write_text [file join $folder probe_bond probe_bond.cdl] ".SUBCKT probe_bond pad iovss\n.ENDS\n"
    write_verilog_test::probe [file join $write_verilog_test::cases base.lib] probe.v --cdl $folder
} -result {1 {write_verilog: probe_bond: CDL port iovss names neither a signal pin nor a supply}}

# garbled Liberty
test write_verilog-5.1 {a group that is not closed fails at its first line} -body {
    set lib [write_verilog_test::variant unclosed {{replace "  \}\n\}\n" "  \}\n"}}]
    list [write_verilog_test::probe $lib] [write_verilog_test::line_of $lib "library (probe_typ)"]
} -result {{1 {write_verilog: unclosed.lib:6: group library (probe_typ) is not closed}} 6}

test write_verilog-5.2 {a closing brace too many fails at its line} -body {
    set lib [write_verilog_test::variant extra_brace {}]
    set path [file join $write_verilog_test::scratch $lib]
    write_verilog_test::write_text $path "[write_verilog_test::read_text $path]\}\n"
    set line [llength [split [string trimright [write_verilog_test::read_text $path] \n] \n]]
    expr {[write_verilog_test::probe $lib] eq [list 1 "write_verilog: extra_brace.lib:$line: \} closes no group"]}
} -result 1

test write_verilog-5.3 {a simple attribute without its ; fails at its line} -body {
    set lib [write_verilog_test::variant no_semicolon {{replace {time_unit : "1ns";} {time_unit : "1ns"}}}]
    expr {[write_verilog_test::probe $lib] eq [list 1 "write_verilog: no_semicolon.lib:[write_verilog_test::line_of $lib time_unit]: time_unit lacks its ;"]}
} -result 1

test write_verilog-5.4 {a complex attribute without its ; fails at its line} -body {
    set lib [write_verilog_test::variant no_complex_semicolon {{replace {capacitive_load_unit (1, pf);} {capacitive_load_unit (1, pf)}}}]
    expr {[write_verilog_test::probe $lib] eq [list 1 "write_verilog: no_complex_semicolon.lib:[write_verilog_test::line_of $lib capacitive_load_unit]: capacitive_load_unit (...) lacks its ; or \{"]}
} -result 1

test write_verilog-5.5 {an unterminated string fails at its line} -body {
    set lib [write_verilog_test::variant open_string {{replace {function : "pad & en";} {function : "pad & en;}}}]
    expr {[write_verilog_test::probe $lib] eq [list 1 "write_verilog: open_string.lib:[write_verilog_test::line_of $lib {pad & en}]: unterminated string"]}
} -result 1

test write_verilog-5.6 {an unterminated comment fails at its line} -body {
    set lib [write_verilog_test::variant open_comment {{replace {row 1, column 0 */} {row 1, column 0}}}]
    expr {[write_verilog_test::probe $lib] eq [list 1 "write_verilog: open_comment.lib:[write_verilog_test::line_of $lib {column 0}]: unterminated comment"]}
} -result 1

# content that the writer cannot carry
test write_verilog-6.1 {a timing group without cell_fall fails, naming cell, pin and table} -body {
    write_verilog_test::probe [write_verilog_test::variant no_fall {{drop {cell_fall (delay_3x3)}}}]
} -result {1 {write_verilog: probe_in pin p2c: timing from pad has no cell_fall}}

test write_verilog-6.2 {a timing group without cell_rise fails the same way} -body {
    write_verilog_test::probe [write_verilog_test::variant no_rise {{drop {cell_rise (delay_3x5)}}}]
} -result {1 {write_verilog: probe_in pin p2c: timing from en has no cell_rise}}

test write_verilog-6.3 {a time_unit other than 1ns, or none, fails} -body {
    list [write_verilog_test::probe [write_verilog_test::variant ps {{replace {time_unit : "1ns"} {time_unit : "1ps"}}}]] \
        [write_verilog_test::probe [write_verilog_test::variant no_unit {{replace {time_unit : "1ns";} {}}}]]
} -result {{1 {write_verilog: ps.lib: time_unit is "1ps", not "1ns"}} {1 {write_verilog: no_unit.lib has no time_unit}}}

test write_verilog-6.4 {an output pin of cell_pins that the Liberty lacks fails} -body {
    write_verilog_test::probe [write_verilog_test::variant no_pin {{drop {pin (p2c_n)}}}]
} -result {1 {write_verilog: probe_in pin p2c_n: no pin group in no_pin.lib}}

test write_verilog-6.5 {a cell of cell_pins with an output pin but no Liberty cell fails} -body {
    write_verilog_test::probe [write_verilog_test::variant no_cell {{drop {cell (probe_in)}}}]
} -result {1 {write_verilog: cell probe_in has output p2c but no cell group in no_cell.lib}}

test write_verilog-6.6 {a Liberty cell that cell_pins lacks fails} -body {
    lassign [write_verilog_test::probe [write_verilog_test::variant spare_cell {{replace "library (probe_typ) \{\n" "library (probe_typ) \{\n  cell (probe_spare) \{\n    area : 1;\n  \}\n"}}]] status output
    list $status [string match {write_verilog: spare_cell.lib: cell probe_spare is not a cell of *pins.tcl} $output]
} -result {1 1}

test write_verilog-6.7 {three_state on an output gives a three-state assign, and on an input pin fails} -body {
    lassign [write_verilog_test::probe [write_verilog_test::variant three_state {{replace {function : "pad & en";} "function : \"pad & en\";\n      three_state : \"!en\";"}}]] status output
    list $status $output [regexp -all -inline -line {^ *assign p2c .*$} [write_verilog_test::read_text [file join $write_verilog_test::scratch probe.v]]] \
        [write_verilog_test::probe [write_verilog_test::variant input_three_state {{replace "capacitance : 0.002;" "capacitance : 0.002;\n      three_state : \"!pad\";"}}]]
} -result {0 {} {{    assign p2c = (~en) ? 1'bz : (pad & en);}} {1 {write_verilog: probe_in pin en: three_state on an input pin is not supported}}}

test write_verilog-6.8 {an ff or latch group fails, naming the cell} -body {
    lmap group {ff latch} {
        write_verilog_test::probe [write_verilog_test::variant $group [list [list replace "    pad_cell : true;\n" "    pad_cell : true;\n    $group (IQ, IQN) \{\n      next_state : \"pad\";\n    \}\n"]]]
    }
} -result {{1 {write_verilog: probe_in: group ff (IQ, IQN) is not supported}} {1 {write_verilog: probe_in: group latch (IQ, IQN) is not supported}}}

test write_verilog-6.9 {a timing_type other than combinational, or a conditional arc, fails} -body {
    list [write_verilog_test::probe [write_verilog_test::variant edge {{replace "related_pin : \"pad\";\n        timing_sense : positive_unate;\n        timing_type : combinational;" "related_pin : \"pad\";\n        timing_sense : positive_unate;\n        timing_type : rising_edge;"}}]] \
        [write_verilog_test::probe [write_verilog_test::variant when {{replace "related_pin : \"en\";" "related_pin : \"en\";\n        when : \"pad\";"}}]]
} -result {{1 {write_verilog: probe_in pin p2c: timing_type rising_edge is not supported}} {1 {write_verilog: probe_in pin p2c: a timing group with when is not supported}}}

test write_verilog-6.10 {a function on a port that is not an output, or naming what is not a port, fails} -body {
    list [write_verilog_test::probe [write_verilog_test::variant input_function {{replace "capacitance : 0.002;" "capacitance : 0.002;\n      function : \"pad\";"}}]] \
        [write_verilog_test::probe [write_verilog_test::variant stray_name {{replace {function : "pad & en";} {function : "pad & enable";}}}]]
} -result {{1 {write_verilog: probe_in pin en: function on an input pin is not supported}} {1 {write_verilog: probe_in pin p2c: function names enable, which is not a port}}}

test write_verilog-6.11 {a Liberty pin that is not a port fails} -body {
    write_verilog_test::probe [write_verilog_test::variant spare_pin {{replace "    pin (pad) \{\n" "    pin (spare) \{\n      direction : input;\n    \}\n    pin (pad) \{\n"}}]
} -result {1 {write_verilog: probe_in: Liberty pin spare is not a port}}

test write_verilog-6.12 {values that do not fill the indexes, or a table without an index of its own, fail} -body {
    list [write_verilog_test::probe [write_verilog_test::variant short_row {{replace {"1.2004, 1.2104, 1.2204"} {"1.2004, 1.2104"}}}]] \
        [write_verilog_test::probe [write_verilog_test::variant no_index {{replace "          index_2 (\"0.005, 0.01, 0.02, 0.04, 0.08\");\n" ""}}]]
} -result {{1 {write_verilog: probe_in pin p2c: timing from pad: cell_rise values are not 3 x 3 as its indexes are}} {1 {write_verilog: probe_in pin p2c: timing from en: cell_fall has no index_2 of its own}}}

# committed model
test write_verilog-7.1 {committed verilog/lode_pads.v equals a fresh run on the committed typical Liberty} -body {
    set lib [file join $write_verilog_test::root lib lode_pads_typ_1p2V_3p3V_25C.lib]
    set fresh [file join $write_verilog_test::scratch lode_pads.v]
    lassign [write_verilog_test::run --lib $lib --out $fresh] status output
    list $status $output [expr {[write_verilog_test::read_text $fresh]
        eq [write_verilog_test::read_text [file join $write_verilog_test::root verilog lode_pads.v]]}]
} -result {0 {} 1}

# a cell with a model table and no Liberty cell: probe_tri, written with
# its schematic into the scratch folder; entry replaces its model table
proc write_verilog_test::untimed {name model {extra_pins {}}} {
    variable cases
    variable scratch
    set folder [file join $scratch cells_$name]
    file delete -force $folder
    file copy [file join $cases cells] $folder
    file mkdir [file join $folder probe_tri]
    write_text [file join $folder probe_tri probe_tri.cdl] \
        ".SUBCKT probe_tri pad a en up down y iovdd iovss vdd vss\n.ENDS\n"
    set pins [read_text [file join $cases pins.tcl]]
    append pins [list dict set cell_pins probe_tri [dict create size {80 180} bands 1 pins [dict merge {
        pad {inout signal {TopMetal2} {5 0 75 3}}
        a {input signal {Metal2} {10 178 10.4 180}}
        en {input signal {Metal2} {12 178 12.4 180}}
        up {input signal {Metal2} {14 178 14.4 180}}
        down {input signal {Metal2} {16 178 16.4 180}}
        y {output signal {Metal2} {18 178 18.4 180}}
    } $extra_pins] model $model]] \n
    set path [write_text [file join $scratch pins_$name.tcl] $pins]
    return [probe [file join $cases base.lib] $name.v --pins $path --cdl $folder]
}

set write_verilog_test::tri_model {
    pad {function a three_state !en pull_up up pull_down down}
    y {function pad}
}

test write_verilog-8.1 {a cell with a model table and no Liberty cell gets an untimed three-state model with weak pulls} -body {
    lassign [write_verilog_test::untimed tri $write_verilog_test::tri_model] status output
    set text [write_verilog_test::read_text [file join $write_verilog_test::scratch tri.v]]
    regexp {module probe_tri .*?endmodule} $text module
    list $status $output [regexp -all -inline -line {^ *(?:assign|buf|bufif1|`).*$} $module] [string match *specify* $module]
} -result {0 {} {{    assign pad = (~en) ? 1'bz : (a);} {`ifndef SYNTHESIS} {    bufif1 (weak1, weak0) (pad, 1'b1, up);} {    bufif1 (weak1, weak0) (pad, 1'b0, down);} `endif {    buf (y, pad);}} 0}

test write_verilog-8.2 {a model entry without three_state or pulls is a buf of a single pin and a plain assign otherwise, as in a timed model} -body {
    write_verilog_test::untimed plain {pad {function a} y {function !pad}}
    set text [write_verilog_test::read_text [file join $write_verilog_test::scratch plain.v]]
    regexp {module probe_tri .*?endmodule} $text module
    regexp -all -inline -line {^ *(?:assign|buf|bufif1|`).*$} $module
} -result {{    buf (pad, a);} {    assign y = ~pad;}}

test write_verilog-8.3 {a model expression naming what is not a port fails, for each key} -body {
    list [write_verilog_test::untimed bad_function {pad {function b} y {function pad}}] \
        [write_verilog_test::untimed bad_pull {pad {function a pull_up upp} y {function pad}}]
} -result {{1 {write_verilog: probe_tri model pin pad function names b, which is not a port}} {1 {write_verilog: probe_tri model pin pad pull_up names upp, which is not a port}}}

test write_verilog-8.4 {a model entry without a function, or with an unknown key, fails} -body {
    list [write_verilog_test::untimed no_function {pad {three_state !en} y {function pad}}] \
        [write_verilog_test::untimed odd_key {pad {function a keeper up} y {function pad}}]
} -result {{1 {write_verilog: probe_tri model pin pad has no function}} {1 {write_verilog: probe_tri model pin pad: unknown key keeper}}}

test write_verilog-8.5 {an output pin missing from the model table fails} -body {
    write_verilog_test::untimed no_y {pad {function a}}
} -result {1 {write_verilog: probe_tri: output y has no entry in the model table}}

test write_verilog-8.6 {a model entry on an input pin fails} -body {
    write_verilog_test::untimed on_input {pad {function a} y {function pad} en {function a}}
} -result {1 {write_verilog: probe_tri model pin en: not an output or inout port}}

test write_verilog-8.7 {a garbled model expression fails, naming pin and key} -body {
    lassign [write_verilog_test::untimed garbled {pad {function a three_state {!(en}} y {function pad}}] status output
    list $status [string match {write_verilog: probe_tri model pin pad three_state: *} $output]
} -result {1 1}

# the writer on probe_tri, a cell with a Liberty cell and a model table,
# writing NAME.v with script, if given, appended to tri_pins.tcl
proc write_verilog_test::timed {name lib {script ""}} {
    variable cases
    variable scratch
    set pins [read_text [file join $cases tri_pins.tcl]]
    append pins $script \n
    set path [write_text [file join $scratch pins_timed_$name.tcl] $pins]
    file delete [file join $scratch $name.v]
    return [run --lib $lib --out $name.v --pins $path --cdl [file join $cases cells]]
}

proc write_verilog_test::module_of {name cell} {
    variable scratch
    if {![regexp "module $cell .*?endmodule" [read_text [file join $scratch $name]] module]} {
        error "$name has no module $cell"
    }
    return [split $module \n]
}

proc write_verilog_test::drivers {name} {
    return [lsearch -all -inline -regexp [module_of $name probe_tri] {^ *(?:assign|buf|bufif1|`)}]
}

set write_verilog_test::tri_lib [file join $write_verilog_test::cases tri.lib]
set write_verilog_test::tri_path {        (en => pad) = (3.110, 4.111, 5.110, 3.110, 6.111, 4.111);}

test write_verilog-9.1 {a three-state cell gets its drivers, the pulls of its model table and a path of six delays} -body {
    lassign [write_verilog_test::timed timed $write_verilog_test::tri_lib] status output
    list $status $output {*}[write_verilog_test::module_of timed.v probe_tri]
} -result [list 0 {} \
    {module probe_tri (pad, a, en, up, down, y, iovdd, iovss, vdd, vss);} \
    {    inout pad;} \
    {    input a;} \
    {    input en;} \
    {    input up;} \
    {    input down;} \
    {    output y;} \
    {    inout iovdd;} \
    {    inout iovss;} \
    {    inout vdd;} \
    {    inout vss;} \
    {} \
    {    assign pad = (~en) ? 1'bz : (a);} \
    {`ifndef SYNTHESIS} \
    {    bufif1 (weak1, weak0) (pad, 1'b1, up);} \
    {    bufif1 (weak1, weak0) (pad, 1'b0, down);} \
    {`endif} \
    {    buf (y, pad);} \
    {} \
    {    specify} \
    {        (a => pad) = (1.110, 2.111);} \
    $write_verilog_test::tri_path \
    {        (pad => y) = (7.110, 8.111);} \
    {        (a => y) = (9.110, 10.111);} \
    {    endspecify} \
    endmodule]

test write_verilog-9.2 {the six delays keep their places with the disable before the enable} -body {
    set enable [write_verilog_test::group_text tri.lib {timing ()} three_state_enable]
    set disable [write_verilog_test::group_text tri.lib {timing ()} three_state_disable]
    set lib [write_verilog_test::variant disable_first [list [list swap $enable $disable]] tri.lib]
    set text [write_verilog_test::read_text [file join $write_verilog_test::scratch $lib]]
    lassign [write_verilog_test::timed disable_first $lib] status output
    list $status $output [expr {[string first three_state_disable $text] < [string first three_state_enable $text]}] \
        [lsearch -all -inline -glob [write_verilog_test::specify_lines [file join $write_verilog_test::scratch disable_first.v]] {*(en => pad)*}]
} -result [list 0 {} 1 [list $write_verilog_test::tri_path]]

test write_verilog-9.3 {a rise and fall swapped in the enable or in the disable land in their own places} -body {
    lmap {name edit} {
        enable_swapped {swap {"3.1004, 3.1104, 3.1204"} {"4.1006, 4.1106, 4.1206"}}
        disable_swapped {swap {"5.1004, 5.1104, 5.1204"} {"6.1006, 6.1106, 6.1206"}}
    } {
        write_verilog_test::timed $name [write_verilog_test::variant $name [list $edit] tri.lib]
        lsearch -all -inline -glob [write_verilog_test::specify_lines [file join $write_verilog_test::scratch $name.v]] {*(en => pad)*}
    }
} -result {{{        (en => pad) = (4.111, 3.110, 5.110, 4.111, 6.111, 3.110);}} {{        (en => pad) = (3.110, 4.111, 6.111, 3.110, 5.110, 4.111);}}}

test write_verilog-9.4 {an enable without its disable, or a disable without its enable, fails} -body {
    list [write_verilog_test::timed no_disable [write_verilog_test::variant no_disable {{drop {timing ()} three_state_disable}} tri.lib]] \
        [write_verilog_test::timed no_enable [write_verilog_test::variant no_enable {{drop {timing ()} three_state_enable}} tri.lib]]
} -result {{1 {write_verilog: probe_tri pin pad: three_state_enable from en has no three_state_disable}} {1 {write_verilog: probe_tri pin pad: three_state_disable from en has no three_state_enable}}}

test write_verilog-9.5 {a disable with a garbled or missing cell_rise fails} -body {
    list [write_verilog_test::timed garbled_disable [write_verilog_test::variant garbled_disable {{replace 5.1104 5.11x4}} tri.lib]] \
        [write_verilog_test::timed no_disable_rise [write_verilog_test::variant no_disable_rise {{drop {cell_rise (delay_pad)} 5.1104}} tri.lib]]
} -result {{1 {write_verilog: probe_tri pin pad: three_state_disable from en: cell_rise values: "5.11x4" is not a number}} {1 {write_verilog: probe_tri pin pad: three_state_disable from en has no cell_rise}}}

test write_verilog-9.6 {a three-state arc on a pin without three_state fails} -body {
    write_verilog_test::timed no_three_state [write_verilog_test::variant no_three_state [list [list replace "      three_state : \"!en\";\n" ""]] tri.lib] \
        {dict set cell_pins probe_tri model {pad {pull_up up pull_down down}}}
} -result {1 {write_verilog: probe_tri pin pad: timing_type three_state_enable on a pin without three_state}}

test write_verilog-9.7 {two groups of one type from one pin, or combinational and three-state timing from one pin, fail} -body {
    set combinational [write_verilog_test::group_text tri.lib {timing ()} 1.1104]
    set from_en [list replace "related_pin : \"a\";\n        timing_sense : positive_unate;\n        timing_type : combinational;\n        cell_rise (delay_pad)" \
        "related_pin : \"en\";\n        timing_sense : positive_unate;\n        timing_type : combinational;\n        cell_rise (delay_pad)"]
    list [write_verilog_test::timed two_enables [write_verilog_test::variant two_enables {{replace {timing_type : three_state_disable;} {timing_type : three_state_enable;}}} tri.lib]] \
        [write_verilog_test::timed combinational_first [write_verilog_test::variant combinational_first [list $from_en] tri.lib]] \
        [write_verilog_test::timed combinational_last [write_verilog_test::variant combinational_last \
            [list [list swap $combinational [write_verilog_test::group_text tri.lib {timing ()} three_state_disable]] $from_en] tri.lib]]
} -result {{1 {write_verilog: probe_tri pin pad has two three_state_enable groups from en}} {1 {write_verilog: probe_tri pin pad has combinational and three-state timing from en}} {1 {write_verilog: probe_tri pin pad has combinational and three-state timing from en}}}

test write_verilog-9.8 {a model table that disagrees with the Liberty fails, naming cell and pin} -body {
    list [write_verilog_test::timed other_enable $write_verilog_test::tri_lib {dict set cell_pins probe_tri model pad {function a three_state en}}] \
        [write_verilog_test::timed other_function $write_verilog_test::tri_lib {dict set cell_pins probe_tri model y {function !pad}}] \
        [write_verilog_test::timed absent_three_state [write_verilog_test::variant absent_three_state [list [list replace "      three_state : \"!en\";\n" ""]] tri.lib]]
} -result {{1 {write_verilog: probe_tri pin pad: three_state is en in the model table but ~en in the Liberty}} {1 {write_verilog: probe_tri pin y: function is ~pad in the model table but pad in the Liberty}} {1 {write_verilog: probe_tri pin pad: three_state is ~en in the model table but absent in the Liberty}}}

test write_verilog-9.9 {a pulls-only model entry adds its pulls, and a cell without a model table has none} -body {
    list [write_verilog_test::timed pull_up $write_verilog_test::tri_lib {dict set cell_pins probe_tri model {pad {pull_up up}}}] \
        [write_verilog_test::drivers pull_up.v] \
        [write_verilog_test::timed no_model $write_verilog_test::tri_lib {dict unset cell_pins probe_tri model}] \
        [write_verilog_test::drivers no_model.v]
} -result {{0 {}} {{    assign pad = (~en) ? 1'bz : (a);} {`ifndef SYNTHESIS} {    bufif1 (weak1, weak0) (pad, 1'b1, up);} `endif {    buf (y, pad);}} {0 {}} {{    assign pad = (~en) ? 1'bz : (a);} {    buf (y, pad);}}}

test write_verilog-9.10 {an output whose function is a bare port name is a buf, and any other function an assign} -body {
    lmap function {pad (en) !pad 1} {
        write_verilog_test::probe [write_verilog_test::variant bare [list [list replace {function : "pad & en";} "function : \"$function\";"]]]
        regexp -all -inline -line {^ *(?:assign p2c |buf \(p2c,).*$} [write_verilog_test::read_text [file join $write_verilog_test::scratch probe.v]]
    }
} -result {{{    buf (p2c, pad);}} {{    buf (p2c, en);}} {{    assign p2c = ~pad;}} {{    assign p2c = 1'b1;}}}

test write_verilog-9.11 {a garbled three_state, one naming what is not a port, or a three_state without a function fails} -body {
    set pulls {dict set cell_pins probe_tri model {pad {pull_up up pull_down down}}}
    list [write_verilog_test::timed open_three_state [write_verilog_test::variant open_three_state {{replace {three_state : "!en";} {three_state : "!(en";}}} tri.lib] $pulls] \
        [write_verilog_test::timed stray_three_state [write_verilog_test::variant stray_three_state {{replace {three_state : "!en";} {three_state : "!enable";}}} tri.lib] $pulls] \
        [write_verilog_test::timed no_pad_function [write_verilog_test::variant no_pad_function [list [list replace "      function : \"a\";\n" ""]] tri.lib] $pulls]
} -result {{1 {write_verilog: probe_tri pin pad three_state: function "!(en" lacks a )}} {1 {write_verilog: probe_tri pin pad: three_state names enable, which is not a port}} {1 {write_verilog: probe_tri pin pad has no function}}}

cleanupTests
