# size, whether the kit's rail bands run across, and signal pins with their
# LEF layers and rectangle; read by the generators and by lef/write_lef.tcl
set cell_pins {
    lode_pad_in {
        size {80 180}
        bands 1
        pins {
            pad {input signal {Metal2 Metal3 Metal4 Metal5 TopMetal1 TopMetal2} {5 0 75 3}}
            p2c {output signal {Metal2} {39.8 178 40.2 180}}
        }
    }
    lode_bondpad {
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
