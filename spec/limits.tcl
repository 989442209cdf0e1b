set limits [dict create]

# supplies in V, temp in C
dict set limits corners tt {vdd 1.2 vddio 3.3 temp 25}
dict set limits corners ss {vdd 1.08 vddio 3.0 temp 125 res wcs cap wcs}

# thick-oxide gate length at VGS 3.3 V
dict set limits hv_nmos_lmin_um 0.6
dict set limits hv_pmos_lmin_um 0.5

# schmitt input
dict set limits in_vt_rise_max_v 2.0
dict set limits in_vt_fall_min_v 0.8
dict set limits in_hysteresis_min_v 0.2

# at VOL 0.4 V and VOH VDDIO-0.4 V
dict set limits out_iol_min_ma 16
dict set limits out_ioh_min_ma 16

# rise-fall delay mismatch, reference bench
dict set limits out_mismatch_max_ns 0.20
dict set limits out_mismatch_stretch_ns 0.10

# 8-pad bus, mismatch samples at tt
dict set limits bus_spread_max_ns 0.10
dict set limits bus_spread_samples 10

# a MOS on a pad net wider than this is judged as an output device by the
# driver_gates and tap_rings decks; it lies above the pulls of lode_pad_bidir
# (0.5 um) and below the narrowest output device of the kit's pads, the NMOS
# of sg13g2_IOPadOut4mA (two fingers of 4.4 um)
dict set limits driver_width_um 4

# driver off, pulls off
dict set limits out_leak_max_ua 1

# vdd at 0 while iovdd ramps, vdd removed first; a 1 us ramp alone
# drives about 2 uA through the pad's junction capacitance
dict set limits power_seq_max_ma 1

# rail clamps: leakage at the corner's supplies, supply current while the
# rail ramps from 0 in 10 us, and the clamp voltage under a 1.33 A pulse with
# 10 ns rise, about 1.5 times the domain's supply on thick oxide and 2.5 times
# on thin oxide
dict set limits clamp_leak_max_ua 1
dict set limits clamp_ramp_max_ma 1
dict set limits clamp_ramp_us 10
dict set limits clamp_pulse_a 1.33
dict set limits clamp_pulse_rise_ns 10
dict set limits clamp_iovdd_max_v 5.0
dict set limits clamp_vdd_max_v 3.0

# current of any rail of lode_pad_vss, lode_pad_corevss, a filler or the
# corner at the corner's supplies
dict set limits rail_max_na 10

# per via layer in a supply pad's own band stack
dict set limits via_count_min {Via3 500 Via4 500 TopVia1 143 TopVia2 20}

# supply strap on TopMetal2
dict set limits strap_min_width_um 12.5

# cell width a whole multiple of this
dict set limits pitch_dbu 1000

# peak per VDDIO or VSS pad
dict set limits pad_rating_ma 200

# L di/dt
dict set limits noise_max_mv 200

# pad delay threshold
dict set limits delay_threshold_v 1.65
