namespace eval netlist {}

# a cell's CDL as ngspice reads it. The kit's MOS models and rppd are
# subcircuits, so every M and R line becomes an X line; any other device
# letter is refused, since the kit's KLayout LVS would not read it either.
proc netlist::from_cdl {cdl} {
    if {![file readable $cdl]} {
        error "no schematic $cdl"
    }
    set channel [open $cdl r]
    set text [read $channel]
    close $channel

    set lines {}
    set cells 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set first [string toupper [string index [string trimleft $line] 0]]
        switch -- $first {
            M - R {
                lappend lines "X[string trimleft $line]"
            }
            "" - * - + {
                lappend lines $line
            }
            . {
                if {[regexp -nocase {^\s*\.subckt\s} $line]} {
                    incr cells
                }
                lappend lines $line
            }
            default {
                error "$cdl:$number: device '$first' is not an M or R line"
            }
        }
    }
    if {$cells == 0} {
        error "$cdl holds no .SUBCKT"
    }
    return [join $lines \n]
}
