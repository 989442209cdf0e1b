# lode-padcheck

lode-padcheck is a set of pad-specific QA decks for IHP SG13G2 and a small 3.3 V pad library that proves them. The cells are drawn by Magic Tcl generators with the kit's technology file, keep the height and rail bands of the kit's sg13g2_io cells so that both libraries can share a ring, and are signed off by the kit's DRC and by LVS, extraction, LEF and originality checks.

## Commands

| command | what it does |
|---|---|
| `make check` | builds every cell and its views, assembles lode_pad_in, lode_pad_bidir, lode_pad_vddio, lode_pad_vdd and lode_pad_vss with their bond pads, runs padcheck on each assembly (pad_opening, via_stack and pitch_rails alone on lode_pad_vss, the Makefile's DEVICELESS), pitch_rails on the corner, the fillers and the abutted pairs that padcheck/abut.rb assembles, and then padcheck on every cell of the kit's sg13g2_io |
| `make kit-lvs` | compares every cell of the Makefile's CELLS with its schematic in the kit's KLayout LVS (run_lvs.py) |
| `make lib verilog` | extracts the characterised cells with `signoff extract`, characterises them at tt and ss and writes the Liberty files, the datasheet figures and the Verilog model under build/ |
| `make power-on` | sweeps vdd through each level shifter of lode_pad_bidir's schematic and compares the flips and the release with the slow vdd ramp of benches/power_seq.sp, at tt and ss |
| `make kit-compare` | runs the reference bench and the DC points of lode_pad_bidir's extracted netlist beside the kit's sg13g2_IOPadOut16mA, sg13g2_IOPadOut30mA, sg13g2_IOPadInOut16mA and sg13g2_IOPadInOut30mA, and the bench's rate search on lode_pad_bidir, at tt and ss |
| `make supply-compare` | runs benches/clamp_dc.sp and benches/clamp_pulse.sp on lode_pad_vddio's extracted netlist beside the kit's sg13g2_IOPadIOVdd, benches/rail_dc.sp on lode_pad_vss's beside the kit's sg13g2_IOPadIOVss, and benches/clamp_dc_vdd.sp, benches/clamp_pulse_vdd.sp and benches/rail_dc.sp on lode_pad_vdd's beside the kit's sg13g2_IOPadVdd, at tt and ss |
| `make deck-time` | runs driver_gates and then tap_rings alone on lode_pad_bidir with its bond pad and on every pad of the kit, and pitch_rails alone on every cell of the library and on every cell of the kit, each run timed in the step lines |
| `make out-tran-time` | times one run of out_tran on lode_pad_bidir's extracted netlist at tt and one at ss (`signoff sim`), printed in the step lines |
| `make update` | copies the built LEF, Liberty, Verilog, datasheet figures, power-on figures and kit comparisons over the committed ones, after a change that moves them |
| `make test` | builds every cell, runs the tcltest suite (with the deck cases), `make kit-lvs`, `make check`, `make deck-time`, `make lib verilog`, `make power-on kit-compare supply-compare` and then `signoff run signoff/padlib.toml` whole, which plants the faults |

Only a last line of `SIGNOFF PASS` from `signoff` is a sign-off. While cells, benches and decks are still missing, the run ends in `SIGNOFF OPEN`, and every open item is a row of signoff/pending, which `make test` prints.

`bash .ci/run` is the CI job. It installs make, Tcl and tcllib with apt, stops with a message naming any of magic, klayout, ngspice, netgen or signoff that is missing (or a PYTHON_EXE that cannot import klayout), rebuilds from source with an empty HOME, calls `make test`, and prints the wall time of each step.

`make kit-lvs` runs padcheck/kit_lvs.tcl, which starts one run_lvs.py per cell in build/kit_lvs/CELL/, as many at once as there are cores. run_lvs.py exits 0 whether or not the netlists match, so the verdict is read from its summary log and from the deck's own log, and the two must agree. A cell passes only on a match. A mismatch, a nonzero exit, a time-out, a missing log or a summary row that cannot be read fails the target. It prints one line per cell with its verdict and the log it read.

## padcheck

    tclsh padcheck/padcheck.tcl --gds FILE --cdl FILE --lef FILE --oe PIN|none [--plan FILE] --out DIR
        [--findings judge|report] [--decks NAME,...]
    tclsh padcheck/padcheck.tcl --cell NAME [--plan FILE] [--findings judge|report] [--decks NAME,...]

`--oe` names the output enable of the cell's pin table, or none for a cell without one. `--cell NAME` checks build/padcheck/NAME_bonded.gds and .cdl, which `make assembly` builds from a cell of ours and lode_bondpad placed at (5, -70), where the kit's flow places its bond pad, with lef/lode_pads.lef and the `enable` pin of the cell in layout/pins.tcl, and writes build/padcheck/NAME_bonded. With no arguments it runs as `--cell lode_pad_in`. The harness reads the LEF for the pad pins (SIGNAL pins with a TopMetal2 port), the grounds and the powers, and runs each deck that padcheck.tcl lists, or those that `--decks` names, with `klayout -b -r` in its own folder under DIR, at most 600 s each. Every deck gets the same values: the pad pins, grounds, powers and output enable, the pad pin box, band rows, site, corner size and TopMetal2 edge stub width of spec/kit_geometry.tcl, and the via counts `via_count_min`, strap width `strap_min_width_um`, pitch `pitch_dbu` and driver width `driver_width_um` of spec/limits.tcl. The edge stub width is that of the supply pads' TopMetal2 shapes which touch one cell edge, and stubs of two widths stop the harness. Each deck writes DIR/DECK.rpt and the harness writes DIR/summary.rpt, whose last line is the verdict.

| deck | rules | invariant |
|---|---|---|
| decks/pad_opening.drc | pad_opening.inputs, .activ, .gate, .tap | no Activ, gate (GatPoly over Activ) or tap under Passiv, flat |
| decks/esd_chain.lvs | esd_chain.inputs, .order | every pad net that reaches a MOS gate passes, in this order, a primary GGNMOS on sg13_hv_nmos, an rppd and a secondary clamp, in the netlist that the kit's KLayout LVS rules extract |
| decks/driver_gates.lvs | driver_gates.inputs, .pmos, .nmos, .separate, .pull | the gates of the output PMOS and NMOS are driven from separate nets, each from a stage whose inputs hold the output enable or its complement, so the driver can go high-Z |
| decks/tap_rings.lvs | tap_rings.inputs, .nmos, .pmos | every output NMOS lies in a closed ptap ring and every output PMOS in a closed ntap ring, on the net of the device's own supply |
| decks/via_stack.drc | via_stack.inputs, .strap, .count | every supply pad's TopMetal2 strap is at least `strap_min_width_um` wide from the pad pin to its landing, and its own band stack under the landing holds at least `via_count_min` cuts of each via layer |
| decks/pitch_rails.drc | pitch_rails.inputs, .pitch, .bands, .seams | every cell is a whole number of pitches wide, its rail bands meet its edges at exactly the kit's offsets, and every band continues across every abutment |

pad_opening finds a bond pad as a TopMetal2 shape that holds a 40 um square. The three LVS decks share decks/kit_extract.rb, which checks the layout, the CDL's .SUBCKT of the top cell and the pad labels, and extracts the top cell with the kit's sg13g2.lvs rules, flat and without a comparison. esd_chain includes the kit's sg13g2.lvs for extraction only (flat, net_only) and walks from each pad net through resistors, never into a ground or power net and never through a MOS channel. A primary GGNMOS must have its gate and far channel terminal on a ground and its body on a ground or on a substrate net that a ptap1 ties to ground, because the kit extracts a tap under a sub! label as a device. Secondary clamps are gate-grounded sg13_hv_nmos to a ground or sg13_hv_pmos to a power. Antenna diodes do not count, because they are sized for plasma charge and clamp one polarity. A pad net that is also a supply (the kit's supply pads label their strap pad) is reported as info and not walked. A walk of more than 200000 steps is a not_run line.

Output devices, for driver_gates and tap_rings, are sg13_hv MOS with a channel terminal on a pad net (a net labelled with a pad pin, or one that it reaches through resistors), a gate on no ground or power, and a width above `driver_width_um`, 4 um. Parallel fingers with the same gate, channel nets and body count as one device, and either channel end may be the source. The threshold lies above the pulls of lode_pad_bidir (0.5 um) and below the narrowest output device of the kit's pads, the NMOS of sg13g2_IOPadOut4mA (2 x 4.4 um). The secondary clamps (20 um in lode_pad_in) are wider than the threshold and are left out by their grounded gates, not by their width. A narrower device is a pull, and driver_gates.pull gives it an info line.

driver_gates groups the MOS devices into stages, each the devices that share a channel net other than a supply. A stage's inputs are its gate nets that are neither supplies nor its own channel nets, so a Schmitt trigger's feedback is no input. Stages that feed one another, such as the two halves of a level shifter's latch, act as one stage with the inputs from outside them, and where all of those come from one net through single-input stages, that net is its one input. Each output gate is followed back through single-input stages until it reaches a stage with more than one input, a net that no stage drives, or a stage with no signal input.

| rule | error when |
|---|---|
| driver_gates.pmos, driver_gates.nmos | the trace of an output gate neither passes the output enable nor ends in a stage one of whose inputs traces back to it |
| driver_gates.separate | an output PMOS and an output NMOS have their gates on one net, or their traces share a net |
| driver_gates.pull | never: each pull is an info line |

The output enable comes from `--oe`, never from a net name inside the cell, and must be a port of the CDL and a net of the layout, else the inputs rule writes a not_run line. A cell without an output enable (`--oe none`) is not three-state, so its gates and pairs are info lines with their traces. A rule with no output device of its kind writes one info line saying so, which is the case of the PMOS rule and the pair on an open-drain stage. The open-drain pad's enable is c2p itself, which its NMOS trace passes.

tap_rings takes the tap regions as the kit's rules derive them: plain taps, which join the substrate or their well, and taps under a sub! or well text, which the kit extracts as tap devices (sg13g2_io draws its rings so, Magic never writes such texts). A ring is a merged tap polygon with a hole, so a ring broken by one database unit has none. Each gate shape of an output device must lie in a hole of a ring whose tap shapes, probed in the extracted netlist, are on the net of the device's own supply end, or on a ground (NMOS) or power (PMOS) where neither end is a supply. An error names the gate shapes outside every such ring and, where they sit in a ring on another net, that net.

via_stack works in the coordinates of the pad cell, which sits at the origin of its assembly. The strap is the merged TopMetal2 that touches the pad pin box, and in an assembly it includes the bond pad. It lands on the TopMetal1 band rows in which TopVia2 joins it to TopMetal1, and the nets of those rows must be one net, the pad's own. The strap's width on a horizontal line is the total length of its intersections with that line, and the least width between the top of the pad pin and the lowest y of the landing is judged against 12.5 um. For each via layer the cuts are counted that lie inside the pad's own metal above, its own metal below and a window. A pad's own metal on a layer is every merged polygon that overlaps a band row of its net on that layer, and on TopMetal2 it is the strap. The window is the landing's x span over the y span of the landed rows. The Metal3 and Metal4 rows of vdd and of vss do not overlap, so for the core supply pads the window also holds the band gap (y 155.8 to 162.2), where their own Metal3 and Metal4 are joined. A cut that joins the pad's own Metal4 to the Metal3 of another net is never counted. The least counts are 500 for Via3 and Via4, 143 for TopVia1 and 20 for TopVia2.

A strap that lands on no band belongs to a signal pad when a pad pin label lies on the pad pin, and both rules then write an info line saying that they do not apply. Without such a label a supply pad that has lost its strap cannot be told from a signal pad, so the inputs rule writes a not_run line. The kit's sg13g2_IOPadIOVss and sg13g2_IOPadVss carry their net from the pad pin on Metal2, have no TopMetal2 strap and label the pad pin with their net. A ground or power label on the pad pin therefore marks a supply pad without a strap, which both rules report as errors. Every figure that meets its limit is written as an info line. A missing or garbled value stops the deck with a nonzero exit and no report.

| rule | error when |
|---|---|
| via_stack.inputs | never: no TopMetal2 over the pad pin, a strap that lands on the rows of two nets or of a net other than the pad pin's label, a strap that lands nowhere under no label, and a via or band layer absent from a supply pad are not_run lines |
| via_stack.strap | the least width is below the limit, named with its y span, or a supply pad's strap lands on no band |
| via_stack.count | a via layer holds fewer cuts than its least count, named with the layer and its count |

pitch_rails judges the cells that hold a prBoundary (189/4): the top cell when it holds one, else each child instance that holds one. A child that is not 180 um high and has no metal below TopMetal2 carries no band, as lode_bondpad in an assembly, so the inputs rule names it in an info line and it is not judged. A cell 180 um high and not 180 um wide is a pad or filler, and a cell of 180 x 180 um is a corner. The boundary width is judged in database units against `pitch_dbu`, 1000.

In a pad or filler every band row from Metal3 to TopMetal1 must be covered from the left edge to the right edge, and every TopMetal2 row within 3.9 um of each edge (the kit's edge stub width), so a supply pad whose strap cuts its TopMetal2 bands to stubs passes. Where metal meets an edge it must span exactly the band's y range, as a strip one database unit deep inside the edge shows, so a band that is one unit low or one unit too tall is an error. A corner's band offsets are measured from its outer edges (x = 0 and y = 0 of its own frame). On every layer from Metal3 to TopMetal2 each band must meet the right edge at its y and the top edge at its x, and be one shape between them.

Two judged placements abut where edges of their boundaries lie on one line and overlap. A pad carries its bands on its left and right edges, a corner on its right and top edges. At a seam each band of either side must be covered one database unit into both cells, which makes it one shape across the seam, so a neighbour placed one unit off breaks every band. Each cell's width and bands and each clean seam are written as info lines. Details of the bands rule give coordinates in the cell's own frame, and those of the seams rule in the layout's.

| rule | error when |
|---|---|
| pitch_rails.inputs | never: no prBoundary, a boundary of another size, a band layer absent from the layout, a placement that is not turned by a multiple of 90 degrees at unit scale, and a database unit at which `pitch_dbu` is not the kit's site width are not_run lines |
| pitch_rails.pitch | a boundary width is not a whole multiple of the pitch, named in database units |
| pitch_rails.bands | a band is not covered where the rule asks, meets an edge elsewhere than at its offset, or in a corner is not one shape from the right edge to the top edge, named with its net, layer, offset and where |
| pitch_rails.seams | a band is broken across a seam, named with the seam's coordinates and the gap, two judged cells overlap, or one of several judged cells abuts none of the others |

`make check` runs pitch_rails alone on the corner and each filler, and on the abutted pairs that padcheck/abut.rb writes into build/abut (`make abut`). In a row each cell is placed at the right edge of the prBoundary before it.

| pair | cells |
|---|---|
| pair_in_filler2_in | lode_pad_in, lode_filler2, lode_pad_in |
| pair_vddio_filler5_vss | lode_pad_vddio, lode_filler5, lode_pad_vss |
| pair_vss_filler20_vdd | lode_pad_vss, lode_filler20, lode_pad_vdd |
| pair_corner_in | lode_corner at the origin, lode_pad_in at x 180 (R0), and lode_pad_in at y 180 mirrored about the diagonal (M45), so that the pad's (x, y) lands at (y, 180 + x) |
| pair_kit_in_filler2 | sg13g2_IOPadIn, lode_filler2, sg13g2_IOPadIn, the kit's pad read from its GDS at run time |

Each pair has a CDL with the cells' own schematics and the pair, its supplies shared, because padcheck asks for one, although pitch_rails reads none.

A report line has five tab-separated fields: rule, cell, box in um (x0 y0 x1 y1, three decimals), verdict (error, warning, info, not_run or ran) and detail. The cell is the child of the top cell that holds the finding. Every rule ends with one `ran` line that counts its findings.

Health and findings are judged apart. Health fails on a missing tool or input, a deck that exits nonzero or times out, a missing or empty report, a line that does not parse, a rule without its ran line or with a wrong count, and any not_run line, which a deck writes when its inputs are missing (Passiv absent over a bond pad or pad pin, a pad pin of the schematic that the layout lacks). Findings fail on any error. `--findings report` keeps health as the verdict and reports the errors without judging them, which the kit run uses.

### Ring plan check

    tclsh padcheck/ringplan.tcl --plan FILE [--report FILE]

A ring plan is a file holding a Tcl dict. Lines that begin with # are comments.

| key | meaning | unit |
|---|---|---|
| order | four lists of cell names, for the south, east, north and west sides | |
| outputs | output pads in the ring, at most the output cells of the order | |
| peak_ma | peak supply current of one switching output | mA |
| switching_pct | whole percentage of the outputs that switch together | % |
| edge_ns | output edge time (10 to 90 %) | ns |
| wire_nh | bond-wire inductance of one supply pad | nH |
| pad_pf | optional: capacitance on a signal pad's bond wire, for the resonance | pF |

The order may hold every cell of this library but the bond pad, and every cell of sg13g2_io. lode_pad_vddio and sg13g2_IOPadIOVdd count as VDDIO pads, lode_pad_vss and sg13g2_IOPadIOVss as VSS pads, and lode_pad_bidir, lode_pad_opendrain and the kit's Out, TriOut and InOut pads as output cells. The switching outputs are outputs times switching_pct over 100, rounded up in whole numbers, so 100 outputs at 7 % give 7. The peak current is the switching outputs times peak_ma, di/dt is the peak current over edge_ns (mA/ns equals A/us), and L di/dt is wire_nh times di/dt on one pair of supply pads. The figures are computed as exact fractions of the decimal inputs, so a plan exactly at a limit is never pushed past it by rounding. A ring needs at least one pad of each kind even with no output switching. L di/dt of exactly 200 mV on a pair meets the limit, as in the count of "Output driver design", worked example 2, where the pairs needed are at least the wire inductance over the largest inductance that keeps the limit.

| rule | error when |
|---|---|
| ringplan.inputs | never: a plan that is missing, is not a dict, lacks a key, has an unknown key or cell, or a value that is not a number or is not above 0 is a not_run line naming the key |
| ringplan.vddio | the VDDIO pads are fewer than the peak current over the 200 mA pad rating, rounded up |
| ringplan.vss | the VSS pads are fewer than the same count |
| ringplan.noise | the lesser of the VDDIO and VSS counts is below L di/dt over the 200 mV noise limit, rounded up; with pad_pf an info line gives the bond wire's resonance, 1/(2 pi sqrt(LC)) |

The rating and the noise limit are read from spec/limits.tcl. Each rule writes an info line with its figures when it passes. The report lines have the deck format with the plan's file name as the cell and a zero box. The command prints them and a last line `RINGPLAN PASS` or `RINGPLAN FAIL` with the reason, and exits 1 on an error or a not_run line. With `--plan`, padcheck runs the same check and writes DIR/ringplan.rpt, whose row in the summary is judged as a deck's.

`make check` also runs padcheck/kit_run.tcl. It assembles each sg13g2_IOPad* cell of the kit with the bondpad_70x70 of the flow's ihp-sg13g2 platform, read from $FLOW_HOME at run time, runs padcheck on each with `--findings report` and the output enable of the one pin of its pad pin's three_state function in the kit's typical Liberty (c2p_en on the InOut and TriOut pads, none on the others), and writes build/padcheck/kit/sg13g2_io.rpt. A pad that the Liberty lacks, or a three_state function of more than one pin, stops the run. `--decks` passes on to padcheck. When pitch_rails is among the decks, the run also writes each filler and the corner of the kit as the top cell of its own layout (padcheck/abut.rb), runs pitch_rails alone on each, and lists them after the pads. The kit's output-only pads (Out) have no three_state, so driver_gates gives each output gate and the pair as info lines whose traces end at c2p: such a pad is not meant to go high-Z. The analog pad's clamps have their gates behind rppd resistors that the kit's rules do not extract (no PolyRes marker, the design review's finding L3), so their gates float in the extraction, and they appear as output devices of a pad without enable, again as info lines. The committed copy in reports/ is compared with it by signoff's rebuilt check. Health must pass on every kit pad.

## Checks not run

| check | cell | reason | stands in |
|---|---|---|---|
| kit's KLayout LVS (`make kit-lvs`) | lode_bondpad | row padcheck:kit_lvs:lode_bondpad of signoff/pending | signoff's lvs, which matches its one port |
| kit's KLayout LVS (`make kit-lvs`) | lode_pad_vss | row padcheck:kit_lvs:lode_pad_vss of signoff/pending | signoff's lvs, which matches its four ports |
| kit's KLayout LVS (`make kit-lvs`) | lode_corner, lode_filler2, lode_filler5, lode_filler20 | rows padcheck:kit_lvs:CELL of signoff/pending | signoff's lvs, which matches their four ports |
| padcheck's esd_chain, driver_gates and tap_rings (`make check`) | lode_pad_vss | the cell has no device, so the kit's extraction gives these decks none and each writes a not_run line; the Makefile's DEVICELESS runs pad_opening, via_stack and pitch_rails alone on it | signoff's lvs, and pad_opening, via_stack and pitch_rails on its assembly |

kit_lvs.tcl takes the cells it does not run from the rows of signoff/pending whose key begins with `padcheck:kit_lvs:`, and prints each as `not run` with the row's reason. A row without a reason, two rows for one cell, or a row for a cell that is not in the Makefile's CELLS stops the run. A listed cell whose schematic gains a device line fails, and a cell without a row is run.

## Characterisation

    tclsh char/characterise.tcl [--cells LIST] [--extracted DIR] [--bench FILE] [--out DIR] [--lib DIR] [--reports DIR] [--corners LIST] [--compare FILE] [--jobs N]

The characteriser simulates each characterised cell (lode_pad_in and lode_pad_bidir, or those of --cells) on build/extracted/CELL.spice, the netlist that `signoff extract` writes and that signoff's models checks simulate again, at each corner of spec/limits.tcl with the kit's model sections of that corner (mos, res, cap, hbt, dio). Each cell's arcs come from one table, `char::cells` in char/characterise.tcl: the output pin, the related pin, the timing type, the levels held on the other inputs, the loads on the other outputs, the grid, the hold after each edge and the datasheet's point. One deck writer serves every combinational arc, with a rising and then a falling input edge, and one serves every three-state arc. Each deck runs in its own folder, build/char/CORNER/CELL/ARC/POINT, and up to one ngspice runs per core (`--jobs`, default the core count), each with `set num_threads=1`. Its own decks run with KLU, gear integration and reltol 1e-3, and bench decks with ngspice's defaults, as signoff runs them. An input is driven by a straight ramp over its whole swing (iovdd for the pad, vdd for the core pins) that takes the slew over 0.8. At the end the characteriser prints the core-minutes that its ngspice runs took, the sum of their wall times, which `make lib` prints before its step line.

| cell | arc | timing type | held | grid: index_1 (slew, ns) by index_2 (load, pF) | hold |
|---|---|---|---|---|---|
| lode_pad_in | pad to p2c | combinational | | 0.1, 0.5, 2.0 by 0.005, 0.02, 0.08 on p2c | 6 ns |
| lode_pad_bidir | c2p to pad | combinational | c2p_en 1, pulls off, 5 fF on p2c | 0.02, 0.1, 0.4 by 5, 15, 30 on the pad | 12 ns |
| lode_pad_bidir | c2p_en to pad | three_state_enable, three_state_disable | pulls off, 5 fF on p2c | 0.02, 0.1, 0.4 by 5, 15, 30 on the pad | 12 ns |
| lode_pad_bidir | pad to p2c | combinational | c2p_en 0, pulls off | 0.02, 0.1, 0.4 by 0.005, 0.02, 0.08 on p2c | 6 ns |
| lode_pad_bidir | c2p to p2c | combinational | c2p_en 1, pulls off, the pad loaded as p2c | 0.02, 0.1, 0.4 by 0.005, 0.02, 0.08 on p2c | 12 ns |

Delays run from the input at 50 % of its swing to the output at 50 % of its swing, slews from 10 to 90 %. The time step of lode_pad_in is held to 5 ps, because a longer one made a 60 ps output slew read 14 % long. lode_pad_bidir runs with a truncation error tolerance (trtol) of 1 and steps of at most 100 ps on its pad arcs. On the one-cycle deck of out_tran, trtol 1 gave the delays within 4 ps of a run held to 5 ps steps, in a third of the time. Its p2c arcs run with trtol 0.15, because at trtol 1 a 107 ps p2c slew read 7 % long at ss.

c2p to p2c is the loopback of the enabled pad. signoff's arcs check asks for it, since p2c follows the pad, and it loads every output of a cell with the load of the table, so the arc is characterised with the pad loaded as p2c. A pad on a board adds its load to c2p to pad, which its own arc holds.

The three-state arc runs two decks per point. c2p is held at 1 in one and at 0 in the other, and a 1 kohm resistor (`test_ohm`) holds the pad at the other rail while the driver is off. c2p_en rises, the pad follows the driver (three_state_enable, cell_rise with c2p at 1 and cell_fall with c2p at 0), and the driven pad must lie within 5 % of its rail. c2p_en then falls, and the pad relaxes towards the far rail through the resistor. The disable delay ends when the pad has moved 10 % of the swing from the rail it was driven to, and its transition is the pad's 10 to 90 % time on the way (three_state_disable, cell_rise from the low pad and cell_fall from the high pad). A capacitive load alone would leave the released pad where it was, so a disable needs such a pull, and its figures hold the pull's time constant: 1 kohm on the load and the pad's own 1.08 pF. Test char-10.10 checks the bench against a hand calculation at tt. Between 5 and 30 pF the turn-off time and the pad's own capacitance cancel, so the disable must grow by 25 ns times the logarithm of the pad's distance from the far rail over 90 % of the swing (2.36 ns from the high pad and 2.40 ns from the low one at tt), and the transition by 25 ns times ln 9 (54.9 ns), each within 10 %. In the run of `make lib` (build/char/tt/lode_pad_bidir/c2p_en_pad, slew 0.1 ns) the disable grew by 2.47 and 2.46 ns and the transition by 54.9 ns.

The pad capacitance of lode_pad_bidir is the charge into the pad over the swing on each edge of the pad to p2c arc, with the driver off, and the capacitance of each core input is its charge over the vdd swing, from its own arcs or, for pu_en and pd_en, from a deck that raises and lowers each in turn with c2p_en high and c2p low. Liberty gives the greatest of the grid. Energies are taken from iovdd and vdd over each edge, less their leakage over the window and, on the rise, the CV2 of every load that the rising outputs charge, from the supply of each output (iovdd for the pad, vdd for p2c). The three-state arc has no internal power table, since its test resistor carries current through the driver.

Leakage comes from operating points. lode_pad_in has two states, the pad at 0 and at iovdd. lode_pad_bidir has one for each of the 16 vectors of c2p, c2p_en, pu_en and pd_en with the pad left to the cell, as signoff's leakage check sets them, and Liberty gives each as a leakage_power group with its when and the mean of them without one. A state with both pulls on holds the pad near mid-rail, so the receiver draws about 1.2 mA from iovdd there. The energy windows of the pad to p2c arc take two more states with the pad driven. Every state in which the pad is driven, by its source or by the enabled driver, must hold the pad and p2c within 1 % of their rails. For lode_pad_in the same run takes the thresholds from benches/in_dc.sp and finds the highest pad toggle rate at which p2c still swings from 10 to 90 % of vdd by 10 bisection steps of the half period between 0.2 and 100 ns.

signoff's arcs check re-simulates the c2p to pad and c2p to p2c tables, the capacitance of c2p, pu_en and pd_en, the energies and the leakage states. Before the grids were written, signoff's logic, liberty and arcs checks were run on a draft Liberty of this cell with one value in each table, to see how they time three_state_disable. The arcs check listed the enable arc, the pad to p2c arc and the capacitance of c2p_en as not simulated, since no allowed input sequence shows them, and gave no item for the disable arc. The run of `make signoff` on the characterised Liberty gives the same note and names three_state_disable among the entry types that it does not simulate. tests/char.test holds the three-state bench to the hand calculation above, tests/bidir_checks.test compares the pad capacitance, the pull currents, the maximum rate and the three-state levels with second simulations, and tests/sta.test has OpenSTA time each edge of c2p_en through the pad and compares it with the table of its own arc. OpenSTA adds the pad pin's own capacitance to the load on the pad, although the tables already hold it, so it times the pad 1.08 pF heavier than the load it is given.

A run fails, naming the corner, cell, arc and point, when ngspice exits nonzero or prints an error, when a measurement is missing, repeated or not a number, when a delay or slew is not between 0 and the arc's hold (for a released pad, the hold and three time constants of the test resistor on the load and 2 pF), when an output has not settled within 1 % of its rail before the next edge, when an enabled pad is not within 5 % of its rail, or when an input charge has the wrong sign. An operating point whose first solve meets a singular matrix and that dynamic gmin stepping then completes is accepted, as ngspice prints for a floating pad. Nothing is written on a failure. It writes build/lib/lode_pads_typ_1p2V_3p3V_25C.lib, build/lib/lode_pads_slow_1p08V_3p0V_125C.lib and build/reports/datasheet_CORNER.csv, whose rows name their run folder. The datasheet also holds the figures of the kit's sg13g2_IOPadIn, sg13g2_IOPadInOut16mA and sg13g2_IOPadInOut30mA of the same corner, read from the kit's Liberty.

`tclsh char/write_verilog.tcl --lib FILE --out FILE` writes the Verilog model from the typical Liberty: ports in the order of each cell's CDL, directions from layout/pins.tcl, `assign` statements from the Liberty functions, a three-state `assign` where a pin has three_state, `buf` where a function is a single pin (so a floating pad reads x at p2c), the pulls of the model table in layout/pins.tcl as weak drivers outside synthesis, and specify delays from cell_rise and cell_fall at the middle entry of each table (0.5 ns and 20 fF for lode_pad_in, 0.1 ns and 15 pF or 20 fF for lode_pad_bidir). A three_state_enable and a three_state_disable from one pin make one path of six delays (01, 10, 0z, z1, 1z, z0): the enable's rise for 01 and z1, its fall for 10 and z0, the disable's cell_rise for 0z and its cell_fall for 1z. A function or three_state in the model table must agree with the Liberty's. It fails on anything it cannot translate, such as a sequential cell or a timing group with a when.

The committed Liberty files, Verilog and datasheet figures are compared with the built ones by signoff's rebuilt check. doc/datasheet.rst describes the figures.

### Benches

| bench | cell | prints | rows |
|---|---|---|---|
| benches/in_dc.sp | lode_pad_in | vt_rise_v and vt_fall_v, the pad voltage at which p2c crosses half of vdd in a dc sweep of the pad up and then down, and hysteresis_v, their difference | in_vt_rise, in_vt_fall, in_hysteresis |

| benches/out_dc.sp | lode_pad_bidir | iol_ma at 0.4 V and ioh_ma at VDDIO - 0.4 V with the driver enabled, leak_ua with the driver and pulls off (pad at 0 and at VDDIO), iovdd_quiet_ua in the same state with the pad at 0, pull_up_ua and pull_down_ua against the opposite rail | out_iol, out_ioh, out_leak |
| benches/out_tran.sp | lode_pad_bidir | tpd_rise_ns, tpd_fall_ns and mismatch_ns from c2p at 0.6 V to pad at 1.65 V on 3 pF, 0.5 nH and 15 pF, edge_ns, swing_v, ipeak_ma (peak iovdd or iovss current), and max_rate_mhz from 8 bisection steps of the half period between 0.5 and 20 ns | out_mismatch, out_mismatch_stretch |
| benches/power_seq.sp | lode_pad_bidir | ipeak_ma for each of four power sequences and each held pad level, the vdd at which each shifter leaves its wrong state, release_v and release_margin_v | power_seq, power_seq_release, power_seq_release_vdd |
| benches/clamp_dc.sp | lode_pad_vddio | leak_ua, the iovdd current at the corner's supplies, and ramp_ma, the peak iovdd current while iovdd ramps from 0 in 10 us | clamp_leak, clamp_ramp |
| benches/clamp_pulse.sp | lode_pad_vddio | clamp_v, the peak of iovdd under 1.33 A with 10 ns edges and a 100 ns top into an unpowered pad, plateau_v and gate_v at the end of the top, and on_time_us and trip_v of a second pad whose iovdd steps to the corner's supply in 10 ns | clamp_voltage |
| benches/clamp_dc_vdd.sp | lode_pad_vdd | leak_ua, the vdd current at the corner's supplies, and ramp_ma, the peak vdd current while vdd ramps from 0 in 10 us | clamp_vdd_leak, clamp_vdd_ramp |
| benches/clamp_pulse_vdd.sp | lode_pad_vdd | clamp_v, plateau_v, gate_v, on_time_us and trip_v as clamp_pulse prints them, with the pulse into vdd and the step on vdd | clamp_vdd_voltage |
| benches/rail_dc.sp | lode_pad_vss, lode_corner, lode_filler2, lode_filler5, lode_filler20, lode_pad_vdd | each rail's current at the corner's supplies, every cell on rails of its own (pad_vss_iovdd_na and so on); rail_na, the largest of each cell's but lode_pad_vdd's, also printed under the cell's tag (pad_vss_rail_na, corner_rail_na and so on), and pad_vdd_io_rail_na, the larger of lode_pad_vdd's iovdd and iovss currents, since its clamp joins its vdd and vss | rail_dc, rail_dc_vdd |

The last two rows of power_seq, the six clamp rows, rail_dc and rail_dc_vdd are the project's own, in signoff/padlib.toml. `signoff sim signoff/padlib.toml BENCH` runs a bench at both corners and prints its figures against the rows, and `--schematic` holds it to the schematic, as the ROW/schematic items of `signoff run` do while a cell has no layout (`layout = ""` in its [[cell]]). The transient benches run with gear integration, because trapezoidal integration rings on the bond wire and on the driver gates. Each dc sweep starts from the solution of the point before, which keeps the up and down sweeps of in_dc on their own branches.

## Tools

Magic, KLayout, ngspice, Netgen, OpenSTA (sta), OpenROAD (openroad, for tests/openroad_ring.test), tclsh with tcllib, and `signoff`. PDK_ROOT must hold ihp-sg13g2, PYTHON_EXE must name a Python with the klayout module for the kit's run_lvs.py, and FLOW_HOME must hold the flow's ihp-sg13g2 platform, whose bondpad_70x70 the kit run of padcheck places and whose tech LEF and pad commands the OpenROAD test reads.

## Where things live

| view | source | built or committed file |
|---|---|---|
| kit geometry | spec/read_kit_lef.tcl reads the kit's sg13g2_io LEF | spec/kit_geometry.tcl (generated, committed) |
| limits | spec/limits.tcl, signoff/padlib.limits.toml (locked copy) | |
| layout | cells/NAME/NAME.tcl with layout/padlib.tcl and layout/pins.tcl, finished by layout/finish.rb | build/gds/NAME.gds |
| schematic | cells/NAME/NAME.cdl, written by hand in the kit's CDL form (M lines with the kit's MOS models, R lines with sub node, model, w and l) | |
| kit LVS | padcheck/kit_lvs.tcl | build/kit_lvs/NAME/ |
| QA decks | decks/*.drc, decks/*.lvs with their report writer decks/report.rb and the LVS decks' extraction decks/kit_extract.rb, run by padcheck/padcheck.tcl | build/padcheck/RUN/DECK.rpt and summary.rpt |
| ring plan check | padcheck/ringplan.tcl | build/padcheck/RUN/ringplan.rpt with `--plan` |
| assembly of a pad and its bond pad | padcheck/assemble.rb | build/padcheck/NAME_bonded.gds and .cdl |
| padcheck on sg13g2_io | padcheck/kit_run.tcl | reports/sg13g2_io.rpt (generated, committed, compared with build/padcheck/kit) |
| deck cases | tests/cases/*.rb, written at test time, the LVS cases drawn by tests/cases/drawing.rb | |
| faults | tests/faults/*.patch, the [[fault]] entries of signoff/padlib.toml | |
| LEF | lef/write_lef.tcl | lef/lode_pads.lef (generated, committed, compared with build/lef) |
| extracted netlist | `signoff extract` | build/extracted/NAME.spice |
| Liberty | char/characterise.tcl | lib/*.lib (generated, committed, compared with build/lib) |
| datasheet | char/characterise.tcl, doc/datasheet.rst | reports/datasheet_CORNER.csv (generated, committed, compared with build/reports) |
| Verilog | char/write_verilog.tcl, with char/liberty.tcl | verilog/lode_pads.v (generated, committed, compared with build/verilog) |
| spec benches | benches/*.sp, judged by the rows of signoff/padlib.limits.toml and signoff/padlib.toml | |
| power-on figures | char/power_on.tcl | reports/power_on.csv (generated, committed, compared with build/reports) |
| kit output pad comparison | char/kit_compare.tcl | reports/kit_compare.csv (generated, committed, compared with build/reports) |
| kit supply pad comparisons | char/supply_compare.tcl | reports/supply_compare_CELL.csv (generated, committed, compared with build/reports) |
| sign-off | signoff/padlib.toml, signoff/pending | build/signoff/padlib/report.json |
| design review | doc/design_review.rst | |

Built files go to build/, which is never committed.

## Cells

| cell | size (um) | pins | state |
|---|---|---|---|
| lode_pad_in | 80 x 180 | pad p2c iovdd iovss vdd vss | drawn and characterised at tt and ss |
| lode_bondpad | 70 x 70 | pad | drawn |
| lode_pad_bidir | 80 x 180 | pad c2p c2p_en pu_en pd_en p2c iovdd iovss vdd vss | drawn; drc, lvs, kit LVS, out_dc, out_tran and power_seq met on the extracted netlist at tt and ss; every padcheck deck clean with its bond pad; characterised at tt and ss; signoff's liberty and arcs items pass, and its logic items but those of the pad (signoff/pending) |
| lode_pad_vddio | 80 x 180 | iovdd iovss vdd vss | drawn; drc, lvs, kit LVS, clamp_dc and clamp_pulse met on the extracted netlist at tt and ss; no logic, so no Liberty |
| lode_pad_vss | 80 x 180 | iovdd iovss vdd vss | drawn; drc, lvs and rail_dc met on the extracted netlist at tt and ss; not run in the kit's LVS (no device); no logic, so no Liberty |
| lode_pad_vdd | 80 x 180 | iovdd iovss vdd vss | drawn; drc, lvs, kit LVS, clamp_dc_vdd, clamp_pulse_vdd and rail_dc met on the extracted netlist at tt and ss; no logic, so no Liberty |
| lode_corner | 180 x 180 | iovdd iovss vdd vss | drawn; drc, lvs and rail_dc met at tt and ss; not run in the kit's LVS (no device); no logic, so no Liberty |
| lode_filler2, lode_filler5, lode_filler20 | 2, 5, 20 x 180 | iovdd iovss vdd vss | drawn; drc, lvs and rail_dc met at tt and ss; not run in the kit's LVS (no device); no logic, so no Liberty |

The other cells of the library are listed in signoff/padlib.toml and stand in signoff/pending until they are drawn.

### lode_pad_in

The pad pin (x 5 to 75, y 0 to 3, Metal2 to TopMetal2) feeds a primary GGNMOS (24 fingers of 12.5 um, L 0.6 um) in the lower iovss band and a primary GGPMOS (24 fingers of 12.5 um, L 0.5 um) in the first iovdd band. A 2 x 1.66 um rppd of about 250 ohm isolates pad_int, which carries 20 um secondary clamps of each kind and a 6-transistor Schmitt trigger on iovdd. An iovdd inverter restores the polarity (rx), a thick-oxide inverter on vdd and a thin-oxide inverter on vdd bring the signal down to p2c at the top edge (x 39.8 to 40.2 on Metal2). Only the iovss tap rings touch the substrate, so the thin-oxide NMOS have vss sources and iovss bodies.

| pin | direction | layer |
|---|---|---|
| pad | input | Metal2 to TopMetal2 |
| p2c | output | Metal2 |
| iovdd, iovss, vdd, vss | supply | the kit's bands, Metal3 to TopMetal2 |

### lode_pad_bidir

The schematic (cells/lode_pad_bidir/lode_pad_bidir.cdl) holds the input path of lode_pad_in, four level shifters from vdd to iovdd, the power-on control, the NAND and NOR decode with separate ngate_p and ngate_n, two-stage gate chains, an output NMOS of 200 um and an output PMOS of 550 um, 100 um of each primary clamp, and pulls of about 50 kohm. Its layout (cells/lode_pad_bidir/lode_pad_bidir.tcl) places each group of devices in its own tap ring and routes them with the channel router of layout/padlib.tcl. doc/lode_pad_bidir.rst gives its design, its layout, its figures on the extracted netlist and on the schematic, the power-on study and the comparison with the kit's output pads. Its Liberty and Verilog model come from its characterisation (Characterisation above), and the datasheet (doc/datasheet.rst) gives its figures beside the kit's bidirectional pads.

signoff's logic check judges a released pad by pulls of its own to each rail, which in the run of the check did not move the pad's 1.08 pF within a step, and it holds the pad to Liberty's function, which cannot hold a pull that an input enables. Its pad items of lode_pad_bidir stand in signoff/pending under rows that begin with 'tool:'. tests/bidir_checks.test stands in for them at DC on the extracted netlist: the driven pad with and without the opposing pull, the released pad under an outside 10 kohm to each rail, each pull alone, both pulls, and p2c in each case.

`tclsh char/power_on.tcl [--cdl FILE] [--bench FILE] [--out DIR] [--report FILE] [--corners LIST] [--jobs N]` writes one dc sweep deck per shifter and corner under build/power_on/CORNER/, runs benches/power_seq.sp on the same netlist, and fails when a flip or the release differs by more than 0.02 V between the sweep and the ramp, when a sweep never set its shifter wrong, or when a figure is missing.

`tclsh char/kit_compare.tcl [--corners LIST] [--jobs N] [--out DIR] [--report FILE] [--netlist FILE]` runs lode_pad_bidir from --netlist (the Makefile gives its extracted netlist), or else from its schematic, copies the kit's sg13g2_io SPICE netlist into each run folder, drops its dantenna instances there (ngspice stops with a time step too small on their internal nodes), ties the body node sub! of the kit's resistors to ground (with it floating, ngspice finds the operating point of the bidirectional pads only by its transient op), and prints both changes. The transient is the first data cycle of benches/out_tran.sp, with the bench's own data source, step, stop time and swing points read from it, bounded by `stop after` a count of time points, and a kit figure that cannot be measured is printed as not measured with the error. It exits 1 only when a figure of lode_pad_bidir is missing, or when its delays or mismatch on that deck differ by more than 2 ps from those that the bench's own run prints.

### lode_pad_vddio

The pad pin carries iovdd on two TopMetal2 strips of 28 um up to the iovdd bands, and the iovss TopMetal2 bands they cross are cut to 3.9 um stubs at both cell edges, as in the kit's sg13g2_IOPadIOVdd. Its rail clamp is an RC timer (rhigh and an sg13_hv_nmos gate capacitor), three sg13_hv inverters and a clamp sg13_hv_nmos of 44 fingers of 57 um, with 1200 um2 of sg13_hv_nmos decoupling between iovdd and iovss. The clamp is two arrays of 22 fingers with a ptap stripe between them, and tests/latchup.test holds each part of every cell's N+ Activ in PWell to the kit's rule LU.b with tests/latchup.rb, which takes the kit's layers, derivations and rule value. doc/lode_pad_vddio.rst gives its design, its layout and its figures beside the kit's pad. layout/finish.rb gives each rhigh the GatPoly and nSD that Magic leaves out, found by the text rhigh that padlib::resistor writes on its body.

`tclsh char/supply_compare.tcl [--cell CELL] [--netlist FILE] [--report FILE] [--out DIR] [--jobs N] [--corners LIST] [--kit FILE]` runs the benches of one of our supply pads, lode_pad_vddio (the default), lode_pad_vss or lode_pad_vdd, on its netlist and on the kit's pad of the same role, sg13g2_IOPadIOVdd, sg13g2_IOPadIOVss or sg13g2_IOPadVdd. The cell's entry in the script's table gives its benches, probed nets, figures and changes to the kit's netlist. --netlist, --report and --out default to build/extracted/CELL.spice, build/reports/supply_compare_CELL.csv and build/supply_compare/CELL. For sg13g2_IOPadIOVdd and sg13g2_IOPadVdd the copy of the kit's netlist loses its dantenna instances and ties the resistors' sub! node to ground, and for sg13g2_IOPadIOVss it is not changed. The kit's bench copies take its port order and net names. Another cell of ours in a bench, such as lode_pad_vdd beside lode_pad_vss in rail_dc, runs on its netlist from the folder of --netlist in both columns, and a run whose folder lacks it fails before anything runs. Every change is written in the report's notes. It exits 2 on an unknown cell and 1 when a figure of our pad is missing.

### lode_pad_vss

The pad pin carries iovss on two TopMetal2 strips of 28 um up to the two lower iovss bands, drawn by padlib::supply_topmetal2 as in lode_pad_vddio, with the same via counts under the landing. It crosses no band of another net, so every TopMetal2 band is whole, as in the kit's sg13g2_IOPadIOVss. A ptap1 ring under the lower iovss bands is its only device shape, and Metal2 risers at both edges join the band pieces of iovss and of iovdd. doc/lode_pad_vss.rst gives its layout, its rail currents and the kit's beside them.

### lode_pad_vdd

The pad pin carries vdd on two TopMetal2 strips of 28 um up to the vdd plate of the kit's sg13g2_IOPadVdd, and the iovss and iovdd TopMetal2 bands they cross are cut to 3.9 um stubs at both cell edges. Under the plate the vdd band is Metal4 over the vss Metal3 band, so the cell's own vdd Metal3 and Metal4 reach into the band gap (y 155.8 to 162.2) and overlap there with 675 Via3 (padlib::gap_stack, with the gap spans that padlib::bands takes). Its rail clamp is an RC timer (rhigh and an sg13_lv_nmos gate capacitor), three sg13_lv inverters and two stacked sg13_lv_nmos arrays of 98 fingers of 17 um between vdd and vss, whose middle stripes are joined, because a single thin-oxide clamp wide enough for the pulse leaks more than the 1 uA of its row at ss. doc/lode_pad_vdd.rst gives its design, its layout and its figures beside the kit's pad.

### lode_corner

Every rail band turns through 90 degrees about the die's corner, which is the cell's origin: a pad band at y0 to y1 from the die edge runs along the bottom edge at that y and up the left edge at that x (padlib::corner_bands), so that the pads of both sides meet it band to band. Its LEF names no site, because the copy of the kit's LEF in the flow's platform lacks sg13g2_cornerSite, and gives each band as two ports, one per leg. doc/lode_corner.rst gives its bands and the orientations in which OpenROAD places it.

### lode_filler2, lode_filler5, lode_filler20

Rails only, 2, 5 and 20 um wide, every band covered from edge to edge on sg13g2_ioSite. A 1 um filler would hold pieces of the TopMetal1 and TopMetal2 bands below their minimum widths, so the narrowest is 2 um. doc/lode_fillers.rst gives their bands.

### lode_bondpad

A TopMetal2 square of 70 um with a passivation opening 7 um inside its edge on every side. Placed at (5, -70) below a pad cell, its top edge abuts the pad pin.
