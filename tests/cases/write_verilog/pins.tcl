# probe_in lists its pins in another order than its schematic, and the cells
# are not in name order
set cell_pins {
    probe_in {
        size {80 180}
        bands 1
        pins {
            pad {inout signal {TopMetal2} {5 0 75 3}}
            en {input signal {Metal2} {10 178 10.4 180}}
            p2c {output signal {Metal2} {39.8 178 40.2 180}}
            p2c_n {output signal {Metal2} {50 178 50.4 180}}
        }
    }
    probe_bond {
        size {70 70}
        bands 0
        pins {
            pad {inout signal {TopMetal2} {0 0 70 70}}
        }
    }
}

set band_pins {
    iovdd {inout power}
    iovss {inout ground}
    vdd {inout power}
    vss {inout ground}
}
