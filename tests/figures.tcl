# measured within share of expected, either side; both must be positive numbers
proc figure_within {measured expected share} {
    foreach value [list $measured $expected] {
        if {![string is double -strict $value] || $value <= 0} {
            error "not a figure: '$value'"
        }
    }
    return [expr {abs($measured - $expected) <= $share * $expected}]
}
