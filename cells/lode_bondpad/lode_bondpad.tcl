# the opening sits 7 um inside the metal on every side, which is the exit
# length that the kit's pad rules ask for wherever metal leaves the opening
padlib::rect m7 0 0 70 70
padlib::rect glass 7 7 63 63
padlib::pin pad m7 {*}[lindex [dict get $cell_pins lode_bondpad pins pad] 3]
padlib::boundary 70 70
