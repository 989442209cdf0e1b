# schematic copies of lode_pad_in, each with one fault that the kit's KLayout
# LVS must report against the clean layout

namespace eval kit_lvs_cases {
    variable source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] cells lode_pad_in lode_pad_in.cdl]

    # name, what kit-lvs must say, line pattern, replacement (empty drops the line)
    variable cases {
        lode_pad_in_no_secondary_nmos mismatch {^Mcn2 .*$} {}
        lode_pad_in_rppd_to_sn mismatch {^(Riso pad) pad_int (iovss rppd .*)$} {\1 sn \2}
        lode_pad_in_rppd_body_iovdd mismatch {^(Riso pad pad_int) iovss (rppd .*)$} {\1 iovdd \2}
        lode_pad_in_x_lines mismatch {^([MR])} {X\1}
    }
}

# writes FOLDER/NAME.cdl for every case and returns {name must path ...}
proc kit_lvs_cases::write {folder} {
    variable source
    variable cases
    set channel [open $source r]
    set lines [split [read $channel] \n]
    close $channel

    set written {}
    foreach {name must pattern replacement} $cases {
        set edited 0
        set copy {}
        foreach line $lines {
            if {[regexp $pattern $line]} {
                incr edited
                if {$replacement eq ""} continue
                set line [regsub $pattern $line $replacement]
            }
            lappend copy $line
        }
        if {$edited == 0} {
            return -code error "case $name changes nothing in $source"
        }
        set path [file join $folder $name.cdl]
        set channel [open $path w]
        puts -nonewline $channel [join $copy \n]
        close $channel
        lappend written $name $must $path
    }
    return $written
}
