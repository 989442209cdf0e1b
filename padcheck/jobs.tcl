# jobs::run JOBS LIMIT
#   JOBS is a list of dicts with name, command, folder (the command's working directory)
#   and output (file for its stdout and stderr); returns a dict of name to exit status,
#   or to the message of a command that could not start; jobs::seconds holds the
#   wall time of each job that ran, by name

namespace eval jobs {}

proc jobs::run {list limit} {
    variable queue $list
    variable running [dict create]
    variable status [dict create]
    variable seconds [dict create]
    variable done 0
    variable most $limit
    launch
    if {!$done} {
        vwait jobs::done
    }
    return $status
}

proc jobs::launch {} {
    variable queue
    variable running
    variable most
    variable done
    while {[dict size $running] < $most && [llength $queue]} {
        set queue [lassign $queue job]
        start $job
    }
    if {[dict size $running] == 0 && ![llength $queue]} {
        set done 1
    }
}

proc jobs::start {job} {
    variable running
    variable status
    file mkdir [dict get $job folder]
    set log [open [dict get $job output] w]

    # the child takes its working directory from ours when it starts
    set here [pwd]
    cd [dict get $job folder]
    set failed [catch {open |[list {*}[dict get $job command] < /dev/null 2>@1] r} channel]
    cd $here
    if {$failed} {
        close $log
        dict set status [dict get $job name] "could not start: $channel"
        return
    }
    chan configure $channel -blocking 0
    chan event $channel readable [list jobs::collect $channel]
    dict set running $channel [dict merge $job [dict create log $log started [clock milliseconds]]]
}

proc jobs::collect {channel} {
    variable running
    variable status
    variable seconds
    set job [dict get $running $channel]
    puts -nonewline [dict get $job log] [read $channel]
    if {![eof $channel]} return
    chan event $channel readable {}
    chan configure $channel -blocking 1
    close [dict get $job log]
    dict unset running $channel
    set code 0
    if {[catch {close $channel} message options]} {
        set error [dict get $options -errorcode]
        set code [expr {[lindex $error 0] eq "CHILDSTATUS" ? [lindex $error 2] : "($message)"}]
    }
    dict set status [dict get $job name] $code
    dict set seconds [dict get $job name] [expr {([clock milliseconds] - [dict get $job started]) / 1000.0}]
    launch
}

# what an exit status says went wrong, or "" for a clean exit
#   124 and 137 are the statuses of timeout(1) when it stops or kills the command
proc jobs::failure {code timeout program} {
    if {$code eq "0"} {
        return ""
    }
    if {$code in {124 137}} {
        return "time-out after $timeout s"
    }
    if {[string is integer -strict $code]} {
        return "$program exited $code"
    }
    return "$program $code"
}
