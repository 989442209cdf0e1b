# probe_tri is a bidirectional pad with pulls, and its model table agrees
# with tri.lib
set cell_pins {
    probe_tri {
        size {80 180}
        bands 1
        pins {
            pad {inout signal {TopMetal2} {5 0 75 3}}
            a {input signal {Metal2} {10 178 10.4 180}}
            en {input signal {Metal2} {12 178 12.4 180}}
            up {input signal {Metal2} {14 178 14.4 180}}
            down {input signal {Metal2} {16 178 16.4 180}}
            y {output signal {Metal2} {18 178 18.4 180}}
        }
        model {
            pad {function a three_state !en pull_up up pull_down down}
            y {function pad}
        }
    }
}

set band_pins {
    iovdd {inout power}
    iovss {inout ground}
    vdd {inout power}
    vss {inout ground}
}
