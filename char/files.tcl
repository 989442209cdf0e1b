namespace eval files {}

# writes text to path through a temporary file in the same folder, so that a
# failed write never leaves a part of a view behind
proc files::replace {path text} {
    set temporary [file join [file dirname $path] .[file tail $path].[pid]]
    try {
        set channel [open $temporary w]
        fconfigure $channel -translation lf
        puts -nonewline $channel $text
        close $channel
        file rename -force $temporary $path
    } on error message {
        catch {close $channel}
        file delete $temporary
        error $message
    }
}
