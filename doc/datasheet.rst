Datasheet
=========

lode_pad_in is a 3.3 V input pad of 80 x 180 um that abuts the kit's sg13g2_io cells. The pad is held by gate-grounded primary clamps (sg13_hv_nmos to iovss, sg13_hv_pmos to iovdd, 300 um each) and, behind a 250 ohm rppd, by secondary clamps of 20 um each. A Schmitt trigger on iovdd receives the pad, an iovdd inverter restores the polarity, and a thick-oxide inverter and a thin-oxide inverter on vdd bring the signal down to p2c.

.. list-table::
   :header-rows: 1
   :widths: 10 12 40

   * - pin
     - direction
     - function
   * - pad
     - input
     - bond pad side, 0 to iovdd
   * - p2c
     - output
     - pad, at the vdd level
   * - iovdd, iovss
     - supply
     - pad ring supply, 3.0 to 3.3 V
   * - vdd, vss
     - supply
     - core supply, 1.08 to 1.2 V

Operating corners
-----------------

.. list-table::
   :header-rows: 1

   * - corner
     - models
     - vdd
     - iovdd
     - temperature
     - Liberty
   * - tt
     - mos_tt, res_typ, cap_typ
     - 1.2 V
     - 3.3 V
     - 25 C
     - lib/lode_pads_typ_1p2V_3p3V_25C.lib
   * - ss
     - mos_ss, res_wcs, cap_wcs
     - 1.08 V
     - 3.0 V
     - 125 C
     - lib/lode_pads_slow_1p08V_3p0V_125C.lib

The cells are specified between the two corners: vdd from 1.08 to 1.2 V, iovdd from 3.0 to 3.3 V and 25 to 125 C. The Specification rows below take their levels from LVTTL, but the cells are not specified up to the 3.6 V supply that LVTTL allows. With vdd at 1.08 V the power-on release of lode_pad_bidir rises with iovdd and as the temperature falls, and with iovdd at 3.6 V at -40 C it lies above vdd, so the power-on control keeps the driver off and the pad fails to drive.

Every figure of lode_pad_in is simulated in ngspice on the netlist that `signoff extract` writes from the layout (build/extracted/lode_pad_in.spice, with its wiring capacitance), with the kit's models of the corner.

Figures
-------

The figures are written by char/characterise.tcl into reports/datasheet_tt.csv and reports/datasheet_ss.csv. Each row names the run that made it, as a folder under build/char (for example tt/lode_pad_in/pad_p2c/slew0.5_load20), which holds the deck and its ngspice log.

.. list-table::
   :header-rows: 1
   :widths: 18 60

   * - figure
     - definition
   * - p2c_v
     - p2c at the operating point with the pad held at 0 and at iovdd (the swing at p2c)
   * - iovdd_current_na, vdd_current_na
     - current drawn from the supply at the same operating points
   * - pad_current_na
     - current into the pad from its driver at the same operating points (input leakage)
   * - delay_rise_ns, delay_fall_ns
     - pad at 50 % of iovdd to p2c at 50 % of vdd, pad driven by a straight ramp over the whole swing
   * - slew_rise_ns, slew_fall_ns
     - p2c from 10 to 90 % of vdd
   * - pad_capacitance_pf
     - charge delivered into the pad over the iovdd swing, on each edge
   * - iovdd_energy_pj, vdd_energy_pj
     - energy from the supply over one rising and one falling edge of the pad, less leakage and, for vdd, the energy that charges the load
   * - vt_rise_v, vt_fall_v, hysteresis_v
     - pad voltage at which p2c crosses 50 % of vdd in a dc sweep of the pad up and then down (benches/in_dc.sp), and their difference
   * - max_rate_mhz
     - highest pad toggle rate at which p2c still swings from 10 % to 90 % of vdd over two cycles that follow at least two cycles and 10 ns of toggling
   * - area_um2
     - cell area
   * - kit_*
     - the same figure of the kit's sg13g2_IOPadIn, read from the kit's Liberty of the same corner; delays are interpolated in its tables at 0.5 ns and 20 fF (its loads start at 24 fF, so the load is extrapolated) and currents are its leakage per state over the supply

The input slew is the 10 to 90 % time of the pad ramp, so the ramp takes 1.25 times the slew from rail to rail. The grid of the Liberty tables is 0.1, 0.5 and 2.0 ns of input slew by 5, 20 and 80 fF on p2c, and the datasheet quotes the point at 0.5 ns and 20 fF and the greatest value of the grid.

.. csv-table:: Typical corner (tt)
   :file: ../reports/datasheet_tt.csv
   :header-rows: 1

.. csv-table:: Slow corner (ss)
   :file: ../reports/datasheet_ss.csv
   :header-rows: 1

Against the kit's sg13g2_IOPadIn at the same corner, lode_pad_in has the same area, a longer delay and a larger pad capacitance. The kit's pad passes through one thick-oxide inverter on vdd, while lode_pad_in adds the Schmitt trigger and an iovdd inverter before its level-down stage. Its primary clamps are MOS fingers 300 um wide whose drains sit on the pad, where the kit uses diodes, and the Schmitt input adds gate capacitance behind the rppd.

Specification
-------------

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - judged on
   * - in_vt_rise
     - vt_rise_v at most 2.0 V (LVTTL VIH)
     - benches/in_dc.sp at both corners, by `signoff run`
   * - in_vt_fall
     - vt_fall_v at least 0.8 V (LVTTL VIL)
     - the same
   * - in_hysteresis
     - hysteresis_v at least 0.2 V
     - the same

The thresholds of the dc sweep are compared with a 100 us transient ramp of the pad at tt in test char-6.1, and must agree within 10 mV.

The maximum input rate is bounded by the delays and slews of the same edge and load. A pulse at the pad reaches p2c narrowed by the difference of the fall and rise delays, and p2c must still get from 50 % to the far rail and back, which takes about the mean of the two slews. The rate therefore cannot exceed 1 / (2 (abs(delay_fall - delay_rise) + (slew_rise + slew_fall) / 2)). Test char-7.1 requires the measured rate at tt to lie between two thirds of this bound and the bound itself, with the delays and slews of the typical Liberty at 0.1 ns and 20 fF.

ESD
---

The clamps are sized for a 2 kV HBM target. The kit's models do not simulate snapback, so ESD robustness is a design target and is not measured.

Notes
-----

The pad threshold of the delays is 50 % of iovdd, so it lies at 1.65 V at tt and at 1.5 V at ss. The Schmitt trigger switches above it on the rise and below it on the fall, so the fall delay also holds the time the ramp takes from 50 % of iovdd down to vt_fall_v, which grows with the input slew.

One timing deck (slew 0.5 ns, load 20 fF, 14 ns of simulated time at a time step of at most 5 ps) took 2.25 to 2.27 s at tt and 2.20 to 2.49 s at ss in ngspice alone ("Total elapsed time" of three runs each of build/char/tt/slew0.5_load20/deck.sp and build/char/ss/slew0.5_load20/deck.sp, on an 8-core machine running nothing else). A whole characterisation of lode_pad_in alone at both corners (18 timing decks, 2 operating-point decks, 2 dc sweeps and 11 rounds of the rate search) took 54 s of wall time with 8 jobs (`make lib`, step char). With lode_pad_bidir beside it (48 more decks at each corner) the run of `make lib` took 110 s of wall time with 8 jobs, and its ngspice runs 9.0 core-minutes, which the characteriser prints before the step line. Those deck folders now lie under build/char/CORNER/lode_pad_in/pad_p2c.

lode_pad_bidir beside the kit's output pads
-------------------------------------------

reports/datasheet_tt.csv and reports/datasheet_ss.csv also hold rows named PAD/FIGURE for lode_pad_bidir, the kit's output pads sg13g2_IOPadOut16mA and sg13g2_IOPadOut30mA and its bidirectional pads sg13g2_IOPadInOut16mA and sg13g2_IOPadInOut30mA. char/characterise.tcl copies them from reports/kit_compare.csv, which ``make kit-compare`` (char/kit_compare.tcl) writes: every pad runs the circuit and the first data cycle of benches/out_tran.sp and the points of benches/out_dc.sp, lode_pad_bidir on its extracted netlist and the kit's pads on a copy of the kit's netlist without its dantenna instances and with the body node of its resistors tied to ground. The leakage of the kit's bidirectional pads therefore leaves out the reverse current of the dropped diodes, as its note says. Each row's run is a folder under build/kit_compare (for example tt/lode_pad_bidir/tran). doc/lode_pad_bidir.rst gives the table and what the kit's netlist could not run.

.. list-table::
   :header-rows: 1
   :widths: 18 60

   * - figure
     - definition
   * - swing_v
     - pad 1 ns before data falls, less the pad 1 ns before the cycle ends, as out_tran's swing_v
   * - iol_ma, ioh_ma
     - current at 0.4 V from iovss and from iovdd with the driver on
   * - leak_ua
     - pad current with the driver and pulls off, the greater of the pad at 0 and at iovdd
   * - pull_up_ua, pull_down_ua
     - pad current with one pull on, the pad at the other rail
   * - tpd_rise_ns, tpd_fall_ns, mismatch_ns
     - c2p at 0.6 V to the pad at 1.65 V on out_tran's load (3 pF, 0.5 nH, 15 pF), and their difference
   * - edge_ns
     - the slower of the pad's 10 to 90 % edges
   * - ipeak_ma
     - the peak current from iovdd or into iovss over the cycle
   * - max_rate_mhz
     - the highest toggle rate at which the pad swings from 10 to 90 % of iovdd on that load, from out_tran's rate search; lode_pad_bidir only

lode_pad_bidir
--------------

lode_pad_bidir (doc/lode_pad_bidir.rst) is characterised by the same run of char/characterise.tcl on its extracted netlist, build/extracted/lode_pad_bidir.spice. Its rows in reports/datasheet_tt.csv and reports/datasheet_ss.csv are named lode_pad_bidir/FIGURE, and each names its run folder under build/char (for example tt/lode_pad_bidir/c2p_pad/slew0.1_load15000). The Liberty grid is 0.02, 0.1 and 0.4 ns of input slew by 5, 15 and 30 pF on the pad for the arcs that end at the pad, and by 5, 20 and 80 fF on p2c for those that end at p2c. The datasheet quotes the point at 0.1 ns and 15 pF, or 0.1 ns and 20 fF, and the greatest delay of the c2p to pad grid. The reference bench's figures (swing, drive, leakage, pulls, delays on 3 pF, 0.5 nH and 15 pF, mismatch, edge, peak current and rate) are the rows of the section above.

.. list-table::
   :header-rows: 1
   :widths: 18 60

   * - figure
     - definition
   * - iovdd_current_na, vdd_current_na
     - supply current at the operating point of the state named, the pad left to the cell; the iovdd current is mostly the power-on control's
   * - delay_rise_ns, delay_fall_ns, slew_rise_ns, slew_fall_ns
     - for the arc that the condition names, the input at 50 % of its swing to the output at 50 % of its swing, and the output from 10 to 90 %; c2p to p2c is the loopback of the enabled pad, with the pad loaded as p2c
   * - enable_rise_ns, enable_fall_ns, enable_slew_rise_ns, enable_slew_fall_ns
     - c2p_en rising at 50 % of vdd to the pad at 50 % of iovdd, with c2p at 1 and at 0 and the pad starting at the other rail through 1 kohm
   * - disable_rise_ns, disable_fall_ns
     - c2p_en falling at 50 % of vdd until the pad, released to 1 kohm at the far rail, has moved 10 % of iovdd from the rail it was driven to, low and high
   * - pad_capacitance_pf
     - charge into the pad over the iovdd swing with the driver and pulls off, on each edge
   * - c2p_capacitance_pf, c2p_en_capacitance_pf, pu_en_capacitance_pf, pd_en_capacitance_pf
     - charge into the pin over the vdd swing, the greater of rise and fall
   * - iovdd_energy_pj, vdd_energy_pj
     - energy from the supply over one rising and one falling c2p edge, less leakage and the CV2 of the loads that the rising pad and p2c charge
   * - area_um2
     - cell area
   * - sg13g2_IOPadInOut16mA/*, sg13g2_IOPadInOut30mA/*
     - the same figure of the kit's bidirectional pads, read from the kit's Liberty of the same corner; delays are interpolated in its tables at the same point (its loads end at 10 pF, so 15 pF is extrapolated) and currents are its mean leakage over the supply

pu_en and pd_en appear in the Liberty as inputs with their capacitance and no arc to the pad, since Liberty cannot describe a pull that an input enables. Their currents are the pull_up_ua and pull_down_ua rows of the reference bench, and the Verilog model drives them as weak pulls.

The disable delay holds the pull's time constant. The kit's disable tables do not change with the load, so they give the turn-off of its driver alone, and its figures are not the same quantity as those of lode_pad_bidir. The disable of lode_pad_bidir at 5 pF, where the resistor and the load add least, is the nearer reading.

Three figures that signoff does not re-simulate are compared with a second simulation at tt in tests/bidir_checks.test. The pad capacitance of the Liberty must lie within 10 % of small-signal runs at five pad biases averaged over the swing (1.060 pF against 1.078 pF in the run of the test). The pull currents of the reference bench must lie within 15 % of the slope of a 100 pF pad that one pull charges (62.75 and 63.15 uA against 63.49 and 63.94 uA). The pad must swing from 10 to 90 % of iovdd at 0.85 times max_rate_mhz and must not at 1.25 times, on the circuit of benches/out_tran.sp.

lode_pad_vddio beside the kit's VDDIO pad
-----------------------------------------

reports/supply_compare_lode_pad_vddio.csv holds the rail clamp figures of lode_pad_vddio and the kit's sg13g2_IOPadIOVdd from one run of ``make supply-compare`` (char/supply_compare.tcl --cell lode_pad_vddio): benches/clamp_dc.sp and benches/clamp_pulse.sp on lode_pad_vddio's extracted netlist and on a copy of the kit's netlist, changed as its notes say. Each row's run is a folder under build/supply_compare/lode_pad_vddio (for example tt/sg13g2_IOPadIOVdd/clamp_pulse). doc/lode_pad_vddio.rst gives the design and its own rows.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
     - lode_pad_vddio tt
     - kit tt
     - lode_pad_vddio ss
     - kit ss
   * - leak_ua
     - iovdd current at the corner's supplies
     - 4.17e-5
     - 8.22e-5
     - 0.0092
     - 0.0077
   * - ramp_ma
     - peak iovdd current while iovdd ramps from 0 in 10 us, the fastest ramp that lode_pad_vddio allows (a ramp of 1 us turns its clamp on)
     - 0.0052
     - 0.0021
     - 0.0030
     - 0.0021
   * - clamp_v (V)
     - peak of iovdd under 1.33 A with 10 ns edges and a 100 ns top, unpowered
     - 3.65
     - 7.88
     - 4.59
     - 8.84
   * - on_time_us
     - from the midpoint of a 10 ns iovdd step until the clamp gate falls through VDDIO/2
     - 0.368
     - 0.367
     - 0.365
     - 0.416

The kit's clamp is 757 um (172 fingers of 4.4 um) behind one inverter, so under the same 1.33 A it holds iovdd near 7.9 V at tt, against the 2508 um of lode_pad_vddio. Both pads are 80 x 180 um.

lode_pad_vss beside the kit's IO ground pad
-------------------------------------------

reports/supply_compare_lode_pad_vss.csv holds the rail currents of lode_pad_vss and the kit's sg13g2_IOPadIOVss from one run of ``make supply-compare`` (char/supply_compare.tcl --cell lode_pad_vss): benches/rail_dc.sp on lode_pad_vss's extracted netlist and on an unchanged copy of the kit's netlist, whose bench copy only takes the kit pad's port order. Figures in nA, with every rail at the corner's supplies.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
     - lode_pad_vss tt
     - kit tt
     - lode_pad_vss ss
     - kit ss
   * - pad_vss_rail_na
     - the largest of the four rail currents
     - 0
     - 0.0198
     - 0
     - 0.0190
   * - pad_vss_iovdd_na, pad_vss_iovss_na
     - iovdd and iovss current
     - 0
     - 0.0198
     - 0
     - 0.0190
   * - pad_vss_vdd_na, pad_vss_vss_na
     - vdd and vss current
     - 0
     - 0
     - 0
     - 0

The kit's pad holds a P+ diode in an iovdd NWell (sg13g2_DCPDiode, two dpantenna of 27.78 x 1.26 um) from iovss to iovdd, whose reverse current is the figure above. lode_pad_vss has no device, so its extracted netlist holds only wiring capacitance and every current is zero.

lode_pad_vdd beside the kit's VDD pad
-------------------------------------

reports/supply_compare_lode_pad_vdd.csv holds the rail clamp figures and rail currents of lode_pad_vdd and the kit's sg13g2_IOPadVdd from one run of ``make supply-compare`` (char/supply_compare.tcl --cell lode_pad_vdd): benches/clamp_dc_vdd.sp, benches/clamp_pulse_vdd.sp and benches/rail_dc.sp on lode_pad_vdd's extracted netlist and on a copy of the kit's netlist, changed as its notes say. Each row's run is a folder under build/supply_compare/lode_pad_vdd (for example tt/sg13g2_IOPadVdd/clamp_pulse_vdd). doc/lode_pad_vdd.rst gives the design and its own rows.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
     - lode_pad_vdd tt
     - kit tt
     - lode_pad_vdd ss
     - kit ss
   * - leak_ua
     - vdd current at the corner's supplies
     - 0.077
     - 1.5e-5
     - 0.273
     - 0.0054
   * - ramp_ma
     - peak vdd current while vdd ramps from 0 in 10 us, the fastest ramp that lode_pad_vdd allows (a ramp of 1 us turns its clamp on)
     - 0.00096
     - 0.00071
     - 0.0032
     - 0.00062
   * - clamp_v (V)
     - peak of vdd under 1.33 A with 10 ns edges and a 100 ns top, unpowered
     - 1.95
     - 7.88
     - 2.37
     - 8.84
   * - on_time_us
     - from the midpoint of a 10 ns vdd step until the clamp gate falls through VDD/2
     - 0.312
     - 0.241
     - 0.296
     - 0.321
   * - pad_vdd_io_rail_na (nA)
     - the larger of the iovdd and iovss currents in rail_dc
     - 0.0057
     - 0.015
     - 0.82
     - 5.35

The kit's VDD pad holds the clamp of its VDDIO pad, thick-oxide and from vdd to iovss, so under the same 1.33 A it holds vdd near 7.9 V at tt, far above the 3.0 V that thin oxide is held to here, and leaks through iovss rather than vss. lode_pad_vdd leaks more than the kit's pad, because its thin-oxide clamp of 2 x 1666 um is wide enough to hold the pulse at 2.4 V at ss. Both pads are 80 x 180 um.
