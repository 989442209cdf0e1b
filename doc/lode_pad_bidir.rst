lode_pad_bidir
==============

lode_pad_bidir is the 3.3 V bidirectional pad of the library, 80 x 180 um when drawn. Its schematic, cells/lode_pad_bidir/lode_pad_bidir.cdl, is written in the kit's CDL form and is sized and held to the benches out_dc, out_tran and power_seq at tt and ss before any layout. The cell is not drawn yet, so every figure below is simulated on the schematic, without wiring.

.. list-table::
   :header-rows: 1
   :widths: 10 12 40

   * - pin
     - direction
     - function
   * - pad
     - inout
     - bond pad side, 0 to iovdd
   * - c2p
     - input
     - data to the pad, at the vdd level
   * - c2p_en
     - input
     - driver enable, high to drive
   * - pu_en, pd_en
     - input
     - pull-up and pull-down enables
   * - p2c
     - output
     - pad, at the vdd level
   * - iovdd, iovss
     - supply
     - pad ring supply, 3.3 V
   * - vdd, vss
     - supply
     - core supply, 1.2 V

Circuit
-------

The receiver is the input path of lode_pad_in: a 250 ohm rppd to pad_int with 20 um secondary clamps of each kind, the Schmitt trigger on iovdd and the two inverters down to p2c. The pad itself carries the output devices and the primary clamps.

.. list-table::
   :header-rows: 1

   * - device
     - model
     - W (um)
     - L (um)
     - gate
   * - output NMOS, 16 fingers of 12.5 um
     - sg13_hv_nmos
     - 200
     - 0.6
     - ngate_n
   * - output PMOS, 44 fingers of 12.5 um
     - sg13_hv_pmos
     - 550
     - 0.5
     - ngate_p
   * - GGNMOS, 8 fingers
     - sg13_hv_nmos
     - 100
     - 0.6
     - iovss
   * - GGPMOS, 8 fingers
     - sg13_hv_pmos
     - 100
     - 0.5
     - iovdd
   * - pull-up on pad_int
     - sg13_hv_pmos
     - 0.5
     - 0.8
     - pu_g
   * - pull-down on pad_int
     - sg13_hv_nmos
     - 0.5
     - 2.6
     - pd_g

Each of c2p, c2p_en, pu_en and pd_en passes two sg13_lv inverters on vdd, whose outputs drive the 20 um sg13_hv_nmos pull-downs of a latch on iovdd. The latch holds its nodes with cross-coupled sg13_hv_pmos of 0.7 um and sg13_hv_nmos keepers of 0.3 / 2 um. Node a follows the input. Without the keepers a node whose pull-down is off floats while vdd is at 0, so the latch state would follow leakage, and a dc sweep and a slow ramp would disagree on the flip.

The PMOS chain starts from dec_p = NAND(por, oe_a, c2p_a) and the NMOS chain from dec_n = NOR(por_b, oe_an, c2p_bn), each followed by two inverters to ngate_p and ngate_n. Each output device is turned off from the latch node that falls, which its pull-down drives, and turned on from the node that rises through a latch PMOS, so the device being turned off always switches first. The width of the NOR's PMOS stack (4 um) balances the fall delay against the rise delay at both corners.

The power-on control senses vdd with a sg13_hv_nmos of 0.3 / 2 um against a sg13_hv_pmos of 0.3 / 20 um whose gate is on iovss. Below the release voltage por_s stays high, so por is low and por_b high, the decode holds both output devices off and both pulls are disabled. A 4 / 4 um sg13_hv_pmos couples por_s to iovdd and a 4 / 4 um sg13_hv_nmos holds por at iovss, because the weak pull-up alone cannot raise por_s as fast as a 1 us iovdd ramp, and por would then release the driver part way up the ramp. With vdd up the control draws most of the cell's quiet iovdd current (iovdd_quiet_ua of out_dc).

Figures on the schematic
------------------------

The figures were printed by ``signoff sim signoff/padlib.toml out_dc --schematic`` and ``signoff sim signoff/padlib.toml out_tran --schematic``, whose decks and logs are under build/signoff/padlib.sim.BENCH/spec. The same decks are the ROW/schematic items of ``signoff run``.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - row
   * - iol_ma at 0.4 V
     - 38.78
     - 23.67
     - out_iol, at least 16
   * - ioh_ma at VDDIO - 0.4 V
     - 33.74
     - 21.18
     - out_ioh, at least 16
   * - leak_ua, greater of pad at 0 and at VDDIO
     - 0.000135
     - 0.0103
     - out_leak, at most 1
   * - pull_up_ua, pad at 0
     - 63.5
     - 35.5
     -
   * - pull_down_ua, pad at VDDIO
     - 63.9
     - 32.9
     -
   * - iovdd_quiet_ua, driver and pulls off, pad at 0
     - 1.51
     - 0.85
     -
   * - tpd_rise_ns
     - 2.645
     - 4.229
     -
   * - tpd_fall_ns
     - 2.714
     - 4.267
     -
   * - mismatch_ns
     - 0.069
     - 0.038
     - out_mismatch, at most 0.2 (stretch 0.1)
   * - edge_ns, slower of the 10 to 90 % edges
     - 0.800
     - 1.129
     -
   * - ipeak_ma, peak iovdd or iovss current
     - 91.2
     - 53.3
     -
   * - max_rate_mhz
     - 285
     - 177
     -

The per-um figures at ss (0.118 mA per um of sg13_hv_nmos and 0.0386 mA per um of sg13_hv_pmos, 0.4 V across the device) give 23.6 mA for 200 um and 21.2 mA for 550 um, which the schematic meets. The margins above 16 mA are 48 % and 32 %, and the wiring of the layout must not take more.

The delays are measured to 1.65 V, which is 55 % of VDDIO at ss, so the rising pad crosses a longer part of its swing there. The delays at ss were balanced against that threshold.

Power-on control
----------------

The study was run by ``make power-on`` (char/power_on.tcl), which writes reports/power_on.csv and keeps its decks and logs in build/power_on/CORNER/. For each shifter and corner one dc sweep brings vdd down to 0 with that shifter's input high and then up with it low (sweep_SHIFTER), and benches/power_seq.sp runs on the same netlist (power_seq), where the shifters are set wrong by the inputs with both supplies up and vdd then ramps up over 100 us with the inputs inverted. The flip is the vdd at which node a crosses VDDIO / 2.

.. list-table::
   :header-rows: 1

   * - shifter
     - tt sweep (V)
     - tt ramp (V)
     - ss sweep (V)
     - ss ramp (V)
   * - c2p
     - 0.8367
     - 0.8372
     - 0.7833
     - 0.7848
   * - c2p_en (oe)
     - 0.8367
     - 0.8372
     - 0.7833
     - 0.7848
   * - pu_en (pu)
     - 0.8367
     - 0.8370
     - 0.7833
     - 0.7846
   * - pd_en (pd)
     - 0.8367
     - 0.8370
     - 0.7833
     - 0.7846
   * - release (por at VDDIO / 2)
     - 0.9892
     - 0.9941
     - 0.9076
     - 0.9140

The release was placed between the greatest flip of each corner and 1.08 V, the slow corner's vdd. On the ramp it stands 0.157 V above the greatest flip and 0.086 V below 1.08 V at tt, and 0.129 V above and 0.166 V below at ss. The rows power_seq_release (release less the greatest flip, at least 0) and power_seq_release_vdd (at most 1.08 V) hold the schematic to this.

The peak pad current of each case was printed by the power_seq run of ``make power-on``. One pad is held at 0 and one at iovdd on the same supplies. Each figure is judged by the row power_seq (at most 1 mA), except those of vdd falling.

.. list-table::
   :header-rows: 1

   * - case
     - tt, pad at 0 (mA)
     - tt, pad at VDDIO (mA)
     - ss, pad at 0 (mA)
     - ss, pad at VDDIO (mA)
   * - iovdd ramped from 0 in 1 us, vdd at 0
     - 0.0038
     - 0.0044
     - 0.0021
     - 0.0022
   * - iovdd ramped from 0 in 10 us, vdd at 0
     - 0.00016
     - 0.00011
     - 0.00014
     - 0.000094
   * - vdd ramped in 100 us with iovdd up, shifters set wrong
     - 0.000058
     - 0.0000056
     - 0.000024
     - 0.0000031
   * - vdd removed first, then iovdd ramped down in 10 us
     - 0.00013
     - 0.000094
     - 0.00013
     - 0.000086
   * - vdd falling, driver enabled (not judged)
     - 0.55
     - 4.3
     - 2.1
     - 2.6

While vdd falls, the control turns the enabled driver off, and the edge on ngate_p or ngate_n couples into the held pad through the output devices' gate to drain capacitance for about a nanosecond. vdd is still above the release voltage there, so the row does not judge it, and the bench prints it as ipeak_low_vddfall_ma and ipeak_high_vddfall_ma.

The fault power_on_removed (tests/faults/power_on_removed.patch) ties por to iovdd. signoff's faults check plants it and the item power_seq/schematic fails with 100.5 mA at tt. The shifters then wake with iovdd in a state that enables the driver high, against the pad held at 0, and while vdd ramps up from the wrong state the driver drives against both pads until the shifters flip.

Kit output pads on the same bench
---------------------------------

``make kit-compare`` (char/kit_compare.tcl) runs the circuit of out_tran and the DC points of out_dc on lode_pad_bidir and on the kit's sg13g2_IOPadOut16mA and sg13g2_IOPadOut30mA, and writes reports/kit_compare.csv. The transient is one data cycle, with c2p rising at 1 ns and falling at 11 ns, so its delays differ slightly from out_tran's. In its copy of the kit's netlist the script drops every dantenna instance, including the two that form sg13g2_DCNDiode between iovss and pad, because ngspice stops on their internal nodes with a time step too small, and it prints the list. With that copy both kit pads ran to the end of the cycle at tt and at ss.

.. list-table::
   :header-rows: 1

   * - figure
     - lode_pad_bidir tt
     - IOPadOut16mA tt
     - IOPadOut30mA tt
     - lode_pad_bidir ss
     - IOPadOut16mA ss
     - IOPadOut30mA ss
   * - tpd_rise_ns
     - 2.645
     - 3.281
     - 2.855
     - 4.229
     - 5.599
     - 4.736
   * - tpd_fall_ns
     - 2.714
     - 2.885
     - 2.429
     - 4.267
     - 4.524
     - 4.054
   * - mismatch_ns
     - 0.069
     - 0.396
     - 0.426
     - 0.038
     - 1.075
     - 0.682
   * - edge_ns
     - 0.800
     - 4.128
     - 2.440
     - 1.129
     - 6.375
     - 3.725
   * - ipeak_ma
     - 91.2
     - 15.6
     - 27.9
     - 53.3
     - 9.2
     - 16.3
   * - iol_ma at 0.4 V
     - 38.8
     - 6.7
     - 12.6
     - 23.7
     - 4.1
     - 7.6
   * - ioh_ma at VDDIO - 0.4 V
     - 33.7
     - 5.5
     - 10.4
     - 21.2
     - 3.5
     - 6.6

The kit names its output pads by their current with the pad at full VDDIO at tt, so IOPadOut16mA gives 6.7 mA at 0.4 V there. lode_pad_bidir meets 16 mA at 0.4 V at ss, and its edges are correspondingly faster and its peak supply current higher, which the ring plan must take from out_tran's ipeak_ma and edge_ns.

Checks of the figures
---------------------

- Test drive-3.1 (tests/drive.test) simulates one 12.5 um finger of the output NMOS at tt with 3.3 V on its gate and 0.4 V on its drain, 0.1939 mA per um, and requires out_iol at tt to be 200 um times that within 5 %. The bench gives 38.78 mA against 38.78 mA.
- Tests kit_compare-8.1 to 8.4 hold the kit's figures of reports/kit_compare.csv at tt to its Liberty (delays at 0.1 ns and 15 pF within 10 %, where swapped edges miss, and the rising edge taken on to 18 pF), to the mean charging current of each edge (every pad's peak supply current lies between one and two times it), and to the sink currents of the design review of the first plan.
- ``make power-on`` fails when a flip or the release differs by more than 0.02 V between the sweep and the ramp. The largest difference is 0.0064 V, on the release at ss.
