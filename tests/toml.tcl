# the [[KIND]] tables of a TOML file as a list of dicts, values with their
# quotes trimmed; enough for the locked limits, which hold no nested table
proc toml_tables {path kind} {
    set channel [open $path r]
    set tables {}
    set inside 0
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {[regexp {^\[\[(\w+)\]\]$} $line -> name]} {
            if {$inside} {lappend tables $current}
            set inside [expr {$name eq $kind}]
            set current [dict create]
        } elseif {$inside && [regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            dict set current $key [string trim $value \"]
        }
    }
    if {$inside} {lappend tables $current}
    close $channel
    return $tables
}

# the [[KIND]] table of a TOML file whose name is name
proc toml_table {path kind name} {
    foreach table [toml_tables $path $kind] {
        if {[dict get $table name] eq $name} {
            return $table
        }
    }
    error "no $kind row $name in $path"
}
