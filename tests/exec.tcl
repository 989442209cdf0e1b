# exit status and output of a command run in folder; a command that cannot
# start is an error of the test, never an exit status
proc test_exec {folder args} {
    set here [pwd]
    cd $folder
    set status 0
    set failed [catch {exec {*}$args 2>@1} output options]
    cd $here
    if {$failed} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output]
}
