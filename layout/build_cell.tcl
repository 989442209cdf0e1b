# magic -dnull -noconsole -rcfile MAGICRC layout/build_cell.tcl with CELL and OUT set

if {[catch {
    set cell $env(CELL)
    set output $env(OUT)
    source layout/padlib.tcl
    source spec/kit_geometry.tcl
    source layout/pins.tcl
    drc off
    random seed 1
    load $cell -silent
    units microns
    source cells/$cell/$cell.tcl
    select top cell
    file mkdir [file dirname $output]
    gds write $output
} message]} {
    puts stderr "build_cell: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
