Design review
=============

The plan was reviewed before any design work from the requirements and the plan alone, in three passes that each hunted one kind of failure with concrete cases. A second reading of the plan against the specification added the cases R2-1 to R2-4. Every finding was accepted. The table keeps the failing case, the fix, and the test or run that covers it. Where the covering part is not built yet, the part is named and the finding stands as a row ``plan:review:NAME`` in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - At the outer ring stripes of the first row template the gate end cap ends 0.03 um from the ring Activ (Gat.d needs 0.07), the ptap pSD lies 0.18 um from the NMOS gate (pSD.j needs 0.30), pSD.i conflicts with pSD.d1 under the VDD stripe, and a bottom stripe with pSD equal to Activ breaks pSD.c1.
     - critical
     - NMOS Activ 0.51 to 1.51 um, PMOS Activ 3.59 to 4.53 um, ptap pSD to plus or minus 0.21 um.
     - signoff drc and abutment on every cell, run by ``make test``. zr_fill_4 is the bare template.
   * - DR2
     - The detector needs 0.55 to 1.1 ns from the D edge to a switched errn, so late edges in the window are cut off when CTL rises, and a late flag misses the trees if they precharge at the CKL fall. One-period STA on ERR passes all of it.
     - critical
     - The window ends t_det before CTL rises. zr_eclk_1 gets PCK, falling T_PC after CLK falls. The domino Liberty checks a rising input against the falling CLK.
     - the tree margin of benches/margins.py on the extracted zr_idff_1 and zr_eclk_1 at both corners: the PCK fall comes 345 ps (tt) and 473 ps (ss) after ERR of the latest flagged edge reaches 90% plus the stand-in tree budget. The window bench flags an edge on the declared window end at both corners, in every one of 30 mismatch samples at tt, and in 30 samples at ss run as a study. Pending: the tree bench with edges at the declared window end at ss, and OpenSTA on flagreg8.
   * - DR3
     - A long-channel PMOS that puts the skewed inverter threshold just above Vtn gives no flag at tt, because the VVss peak lands level with the threshold.
     - critical
     - Size for 100 mV of margin both ways at tt and ss, PMOS length up to 0.5 um. The skew comes from the 0.30 um gate of the NMOS (W5). A flag counts at 90% of VDD, a false flag at 10%.
     - the detection and quiet margins of benches/margins.py after extraction: 287 and 215 mV above the threshold in the window, 328 and 276 mV below it on a quiet edge (tt, ss). The window bench of the sign-off run (rows window_*) at both corners, on slow silicon at 1.08 V and 25 C, and over 30 mismatch samples at tt: every window edge raises ERR past 90% of VDD and no edge outside the limits passes 10%.
   * - DR4
     - A rising D inside the window does not reach Q while CTL is low, so a latch model enabled by CLK alone fails the logic check on an in-window vector.
     - critical
     - An in-window edge reaches Q after CTL rises, and T_BK covers it plus setup at ss. Q is not judged while the window is open. The models enable the latch on CLK and CTL.
     - the back margin of benches/margins.py after extraction: the CKL fall comes 349 ps (tt) and 566 ps (ss) after the latest flagged edge has reached Q plus the latch setup. The row window_captured of the window bench: Q takes every on-time, borrowed, in-window and late edge of both polarities at both corners. signoff's logic check runs zr_idff_1 through the vectors of its [[cell]] entry, with D edges before, inside and after the window, at both corners. A falling D inside the window reaches Q at once, because sn charges through the tristate PMOS, so the model holds Q one step longer than the circuit and that one step is not judged. Every other step with CTL low is judged, since Q holds in both.
   * - DR5
     - A footless zr_dynor4c_1 has no legal state for its evaluate arc and draws over 100 uA with an input high in precharge.
     - major
     - zr_dynor4c_1 keeps the foot, with a stronger output stage and its own keeper size.
     - pending: signoff arcs on zr_dynor4c_1.
   * - DR6
     - ERR has no static state that sets it, and with the window held open leakage alone raises it, so a CTL-to-ERR arc cannot start from a held state.
     - major
     - ERR arcs are characterised from transients that start with the window closed, with a 'tool:' row and the window bench delays as stand-in where signoff cannot set them up.
     - the ERR arcs of the Liberty views, characterised from a closed window (Zurin cell library, Views of zr_idff_1), which signoff's arcs check re-simulates at both corners, so no 'tool:' row is needed. test_err_delays_agree_with_the_liberty_tables of tests/test_window_bench.py compares the D-to-ERR and CTL-to-ERR delays of the window bench at tt with the tables at the bench's slews and 6 fF: 530.9 against 542.0 ps for the slower D edge, and 564.5 and 557.4 against 558.6 ps.
   * - DR7
     - With the clock parked high, leakage raises ERR after 11.5 us at ss, and the set-dominant latch can then not be cleared.
     - major
     - The clock stops low, and its high phase never exceeds 1 us.
     - the long high phase of benches/margins.py after extraction: ERR stays at 0.1 mV at both corners with CLK high for 1 us, and the row window_long_high of the window bench (no register passes 10% of VDD at either corner).
   * - DR8
     - Releasing RESET_B while the window is open moves Q through a VVss device, which is flagged, so the tree bench reads cleared as 0.
     - major
     - RESET_B of zr_idff_1 and zr_errlat_1 changes only while CLK is low.
     - pending: the tree bench case that releases RESET_B inside the window and expects the flag.
   * - DR9
     - The ring width check of the hardening deck fails every clean cell checked alone, because the vertical ring segments are half stripes.
     - major
     - Ring width is checked at full width on each cell placed between two zr_tap and on the routed block.
     - pending: hardening deck on cells between taps, with a half-width case in tests/cases.
   * - DR10
     - The window bench cannot show zero misses and zero false flags right at the window boundaries.
     - major
     - The window is declared at the D pin with guard bands at both ends, where edges count neither as missed nor as false.
     - the window bench of the sign-off run (rows window_*), with an edge on each of the four declared limits in both polarities, judged with the window at the opening and the end and with the outside at the front and back limits. The limit cases of tests/test_window_bench.py.
   * - R2-1
     - A clear may span a high phase. With T = 5 ns and T_PC = 1 ns, RESET_B falls at 4.0 ns, an in-window edge sets the latch through S at 7.3 ns, S falls after PCK at 8.5 ns while RESET_B is still low, so Q clears and the error is lost. The cleared row only shows that a clear works.
     - major
     - The RESET_B pulse of zr_errlat_1 starts after S has fallen and ends before the next CLK rise, with Q read just before it (rule in the datasheet, Operating rules).
     - pending: zr_errlat_1, and a tree bench case with errors in the adjacent cycles.
   * - R2-2
     - PCK is CLK ORed with CLK delayed by T_PC. An 80% duty cycle at 5 ns leaves a 1.0 ns low phase, so PCK never precharges the trees. A 0.8 ns high phase lets PCK fall and rise again during evaluate. Only the longest high phase is limited, and both benches run at 50% duty.
     - major
     - Minimum CLK high and low phases from T_PC and the precharge time, as minimum pulse widths on zr_eclk_1 CLK (rule in the datasheet).
     - pending: zr_eclk_1 with those pulse widths, and the tree bench at both limits.
   * - R2-3
     - The guard bands are found by bisection on the flags of the circuit under test, so a mismatch sample whose window ends 300 ps early counts a late edge as outside and reports no miss.
     - major
     - Fixed window and guard band times per corner, published in the datasheet, with misses and false flags counted against them in every run and sample.
     - the declared times of benches/window.toml, published in the datasheet (Zurin cell library, Detection window), and the window bench of the sign-off run (rows window_*), which counts missed and false flags against them in every run and in each of the 30 mismatch samples.
   * - R2-4
     - The stated function Y = CLK & (A | B | C | D) drops Y when ERR falls during evaluate, but the circuit holds Y until precharge. A reset between the ERR fall and the PCK fall clears the flag in Verilog and not in silicon.
     - major
     - The domino models set Y on any high input while CLK is high and hold it until CLK falls (rule in the datasheet).
     - pending: the models of zr_dynor4_1 and zr_dynor4c_1, compared with the extracted netlist on an input that falls during evaluate.

The findings M1 to M10 came from measuring the first landing: the first four cells run in OpenROAD and compared with the kit inverter, schematic runs of zr_idff_1, zr_eclk_1 and zr_dynor4_1, and a critical charge run on zr_idff_1.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - OpenROAD puts the access points on A of zr_inv_2 off the Metal1 grid (the bar at 2.42 to 2.68 um lies between the 2.31 and 2.73 um tracks), and the gate strap at x = 0.48 um sits on a Metal2 half track. In a block of 150 inverters at 0.80 utilisation, 10 A pins were reached by an off-track Metal2 wire that blocks two tracks.
     - major
     - Every pin bar is centred on a Metal1 track and every vertical Metal1 leg of a pin net on a Metal2 track.
     - the access point report of the routed test block (in each row orientation, all 5 points of A and all 11 of Y on both grids) and its tests with a pin one point short of the limit. Pending: the pin access checker from GDS and LEF.
   * - M2
     - A routed row that does not end in zr_tap breaks NW.e, pSD.a and pSD.c1 at both ends, because the other cells stop their NWell and pSD at the cell edge. With tapcell -distance 20, two of five rows had no tap.
     - major
     - zr_tap caps both ends of every row and is placed every 20 um within the row (tapcell -distance 10). The site LEF is read before the cell LEFs.
     - signoff routed on the test block of block/, 8 rows with zr_tap at both ends and a tap every 20 um, clean in the kit DRC and LVS.
   * - M3
     - signoff/pending accepted a row for any failing check, so a cell with DRC errors could land green.
     - major
     - The pending list is locked. The drawn checks, rebuilt and lock can never be pending.
     - the lock check of signoff run, run by ``make test``.
   * - M4
     - The row limits a PMOS finger to 0.94 um, against 1.12 um in the kit inverter, so zr_inv_2 rises 9 to 17% slower than sg13g2_inv_2 at the same input capacitance.
     - minor
     - None. Wider PMOS fingers would cost the ntap middle stripe and more fingers cost width, so the kit comparison of each new cell reports the ratio.
     - pending: the kit comparison table.
   * - M5
     - A falling D inside the window is detected only through the charge on Q. With a single 0.94 um storage PMOS and no load on Q, VVss peaked at 0.38 V at ss in a schematic run, below the 0.40 V threshold, and the edge was missed.
     - critical
     - The storage inverter PMOS is wide (2.82 um in three fingers in the run), so the flag never depends on the load the user puts on Q.
     - the detection margin of benches/margins.py after extraction. A falling D is now detected through the charge of qi and its 1.00/0.35 um gate capacitor, whatever the load on Q: with 147.5 fF on every Q it lifts vvss to 742.8 mV (tt) and 612.3 mV (ss), 291 and 209 mV above the threshold, and ERR passes 90% of VDD (M11).
   * - M6
     - Over 30 mismatch samples at tt the back of the window moved by up to about 50 ps, and two samples missed an edge 50 ps inside the nominal back guard band. A window end declared at the nominal band limit fails window_missed_mismatch.
     - major
     - The declared window end sits inside the nominal back guard band limit by the measured mismatch spread.
     - the window bench of the sign-off run (rows window_*). Over 30 samples at tt the earliest 90% back edge moved from 2069.3 to 2013.1 ps, and the declared end sits at 1990 ps. At ss, in a study of 30 samples, it moved from 1714.4 to 1550.5 ps, and the declared end sits at 1530 ps. No sample missed an edge or raised a false flag at either corner.
   * - M7
     - In the schematic run at tt, VVss recovers below 50 mV only 40 ps before CTL falls. Extraction could push the recovery past T_FR, and on-time data would then be flagged.
     - major
     - T_FR is checked against clock-to-Q plus the footer recovery after extraction at both corners. The first delay stage is lengthened if needed, because the window has width to spare.
     - the front margin of benches/margins.py after extraction: CTL falls 129 ps (tt) and 212 ps (ss) after vvss is back under 50 mV.
   * - M8
     - Without a keeper the dynamic node of zr_dynor4_1 leaks far enough in 1 us of evaluate at fs (fast NMOS, slow PMOS, 1.08 V, 125 C) to flip Y in a schematic run. At tt and ss, the corners of the specification, the droop is only 42 mV, so no bench there shows why the keeper is needed.
     - major
     - The keeper study and the hold case of zr_dynor4_1 also run at fs.
     - pending: the keeper study at fs.
   * - M9
     - A strike on the storage node of a closed zr_idff_1 flips it at 5.9 fC (ss, schematic) and raises no flag, because the footer grounds VVss while CTL is high. A user who reads "radiation-aware" would expect upsets to be flagged.
     - major
     - The datasheet states that the flag covers timing errors and strikes inside the window only. The critical charge table lists the closed-latch nodes with their silent effect.
     - pending: the critical charge study and the datasheet.
   * - M10
     - errn and ERR raise a false flag at about 2 fC at ss, the lowest critical charge in the cell, because only the 0.15/0.50 um PMOS holds errn high.
     - minor
     - A false flag costs a replay and loses no data. The critical charge study reports these nodes, and the hardening work weighs a stronger errn pull-up against the detector margin of DR3.
     - pending: the critical charge study.

The first review found no fault in the middle of the row stack, the one-site horizontal budget, the Metal1 tracks in flipped rows, a pin bar reaching two Metal2 tracks in the middle band, the errn recovery time, the rule table precedence of the kit deck and the CI budget. In the row stack NW.e, NW.f and Cnt.e close exactly, and NW.c and Act.b hold with slack. NW.d is not in the rule table, so no test compares it with the kit deck. No review of the plan has looked at OpenROAD's pin access counts, power-up of the dynamic nodes, heavy-ion strikes or the tool-input tests.

The cases R2-1 to R2-4 were found by reading the plan and the specification. None was simulated, because none of the cells they concern is built yet.

Findings from probing the first four cells
------------------------------------------

Probes in copies of the project, with the four cells built and signed off on every drawn check, found the faults P1 to P6. Each was repaired at its cause. The covering tests are in tests/, and each was tried once against the fault put back in a copy of the project.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - ``nwell_bottom = true`` built zr_inv_2 with its NWell at 1.0 um and exited 0, and only the kit DRC caught it. A string value ended in a TypeError, and an off-grid value was reported without its key.
     - major
     - Every entry of the rule table is checked for its kind on load (a boolean is never a length, a string only for the site name), and every error names the section and the key.
     - the typed table cases of the rule table tests, and the build command on a table with a wrong entry
   * - P2
     - The inverter generator held the gate length and its device widths as constants in nm, gate positions were halved without regard to the grid, and the 5 nm grid and the 1 nm database unit were written in several modules. An NMOS width of 0.666 um reached the kit DRC as activ_drw_Offgrid.
     - major
     - The grid and the database unit are entries of the table and are compared with the kit, gate lengths come from Gat.a, device widths are given in um and converted through the grid check, and every rectangle a generator draws is refused off the grid with the cell named.
     - the grid and unit tests of the cell tests, and the kit comparison of the rule table tests
   * - P3
     - The build and LEF tools ended bad input in a traceback, and a missing GDS stopped the LEF writer after it had written the site LEF.
     - major
     - Each bad input ends in one line that names it and a non-zero exit. Both tools write through one helper that puts every output under a temporary name and moves the files into place only when all are ready.
     - the command line tests of both tools, and the tests of the shared output writer with a write that fails part way
   * - P4
     - Five tests could not fail on the fault they were written for: the pin landing count, the build determinism test, the kit checker's error exit, the antenna areas, and the failed runs of the rails bench.
     - major
     - Each test was rewritten to run the product path and to judge per pin, per file and per line.
     - the rewritten tests themselves, each tried against its fault in a copy
   * - P5
     - The cells were listed in three places, and a cell missing from signoff/zurin.toml was simply not checked.
     - major
     - The generator registry is the one list. The Makefile reads it, and a test compares the sign-off configuration with it.
     - the registry tests
   * - P6
     - A device line of a cell netlist that ngspice cannot read is dropped with a warning, so the rails bench reads 0 nA for that cell and meets its limit.
     - minor
     - None yet. The bench cannot tell an empty cell from one whose only device was dropped.
     - listed miss in the rails bench tests, and the row ``plan:miss:rails_garbled_netlist`` in signoff/pending

Findings from the first Liberty views and the routed block
----------------------------------------------------------

Building the characteriser, the Liberty and Verilog writers and the routed test block changed three parts of the plan. Each finding below was repaired at its cause.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - With a first table slew of 0.02 ns, zr_inv_2 driving one inverter in the routed block gives slews of 14 ps, so OpenSTA extrapolated below every table on the worst path.
     - major
     - The slew index starts at 0.008 ns, below the fastest edge that a zr_inv_2 output gives at 2 fF.
     - the block tests, which keep every slew and load of the worst path inside the table index at both corners
   * - L2
     - The router keeps one set of access points for each row orientation, and a count over the merged sets passes a pin that has one on-grid point in each orientation.
     - major
     - The flow writes the points of each placement pattern apart, and every pattern must give two points on both grids.
     - the access report tests, with a case of one on-grid point in each orientation
   * - L3
     - The Verilog views were hand-written in verilog/, so the generator of the specify blocks would overwrite the only copy of each model.
     - minor
     - Hand-written models without delays live in models/. zurin.verilog writes verilog/ from them and the typical Liberty, and signoff compares the committed views with the rebuilt ones.
     - signoff rebuilt, and the specify test of the Liberty tests

Findings from drawing zr_idff_1 and zr_eclk_1
---------------------------------------------

Drawing the two cells, extracting them and running them in the margin bench changed the plan in the places below. Each change was reviewed the same way: the failing case was run where it could be, and the fix is covered by a check that fails without it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - I1
     - With the plan's local clock inverter, the input tristate is clocked by CLK alone. With CLK and D high and RESET_B low, its 1.00 um NMOS stack holds sn low against the 0.30 um clear PMOS: on the schematic Q stays at VDD and 63 uA (tt) flows, so RESET_B does not clear as a Liberty clear says.
     - critical
     - The local clock is a NAND of CLK and RESET_B and an inverter, which closes the tristate during a clear, and an NMOS gated by RESET_B cuts the feedback stack.
     - the clear bench of the sign-off run (benches/clear.sp, rows idff_clear_held, idff_clear_cleared and idff_clear_current) on the extracted netlist at both corners
   * - I2
     - The delay line of zr_eclk_1 with 0.15/0.30 um inverters was 1.6 times slower after extraction than on its schematic, because each delay node carried 1.4 to 1.5 fF of wiring and d4 3.5 fF. T_FR at ss grew from 1028 ps to 1658 ps in a margin run on the first extracted layout, and an edge in the middle of the window could no longer raise a full flag before CTL rose.
     - critical
     - Delay inverters of 0.30/0.20 um. The margins are judged only on extracted netlists, with the in-window edge in the middle of the detection window at the D pin.
     - benches/margins.py on build/extracted, written by ``make`` and compared with the committed report by signoff rebuilt
   * - I3
     - CTL reached a 0.90 ns transition into 0.12 pF at ss, past the 0.8 ns max_transition of the library, and zurin.liberty refused the slow view.
     - major
     - Each NAND device of CTL is two fingers.
     - the limit check of zurin.liberty, and signoff liberty and arcs on zr_eclk_1
   * - I4
     - With CLK next to CTL in the NAND stack, the falling CLK left the inner node floating at -0.19 V, and a subthreshold current of 12 to 23 nA charged it back over more than 5 ns, so the characteriser's leakage sample was taken on a cell still settling.
     - minor
     - d4 next to CTL and CLK next to VSS. The characteriser refuses a table point whose supply current at the stop time is above ten times the current before the edge plus 1 nA, and a generator may ask for a longer settling time (zr_eclk_1: 2.5 ns).
     - the quiet-cell tests of the characteriser tests, and every characterisation run of ``make``
   * - I5
     - No internal net of zr_idff_1 can cross the middle ring stripes on GatPoly, and the pin band holds six pins of two tracks each, so a Metal1-only layout left no path for ckn, ckp, RESET_B, sn and vvss.
     - major
     - These five nets run on Metal2 inside the cell, away from the Metal2 above the pin bars, and the LEF gives that Metal2 and Via1 as obstructions. zr_eclk_1 joins its CLK legs by GatPoly in the gap between the middle stripes.
     - signoff lef and routed on the test block with eight zr_idff_1 and one zr_eclk_1 (0 routing violations), and the access report, where every pin of both cells offers at least two points on both grids in every placement pattern
   * - I6
     - The LEF writer counted only gates reached through a pin's own Metal1, so RESET_B of zr_idff_1 (through Metal2) and CLK of zr_eclk_1 (through GatPoly) reported too little gate area.
     - minor
     - The writer follows the net through Via1 and Metal2 and through contacts and GatPoly.
     - the antenna tests of the LEF tests, with a gate reached through Metal2 and one through GatPoly
   * - I7
     - zr_idff_1 takes 70.157 um2 inside its boundary against 52.6176 um2 for sg13g2_dfrbp_1, and the stretch row idff_area, which measures the bounding box, reads 79.0656 um2.
     - minor
     - None yet. The width is set by the pin band and the metal crossings of the middle stripes, not by the devices. A denser floorplan is left for later work.
     - the stretch row idff_area, printed by every sign-off run, and the row plan:stretch:idff_area in signoff/pending


Findings from isolating Q of zr_idff_1
--------------------------------------

Runs on the extracted cluster found M11 to M13 and M15, and one review of the change that they ask for found R3-1 to R3-5 before it was made. The change was then made and run: Q is driven by an output stage on VSS, the storage inverter drives an internal node qi with a gate capacitor on VSS, the input tristate PMOS and the local clock are wider, and the NAND of CLK and RESET_B stays in the register. The change itself was reviewed once more on its schematic (R4 rows), and a reading of the finished change found Q5-1 and Q5-2. Figures are from the reports that ``make`` writes on build/extracted and that signoff's rebuilt check compares with the committed copies.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M11
     - On-time data raised a false flag when Q carried an ordinary load. The storage inverter drove Q from vvss, so a falling Q still moving when CTL fell charged vvss: ERR peaked at 0.71 V (tt, 28 fF) and 0.84 V (ss, 30 fF).
     - critical
     - Q is driven by an output inverter on VSS from sn. The storage inverter drives qi, which carries a 1.00/0.35 um gate capacitor on VSS for the falling-D flag. The largest Q load comes from the Q transition at ss.
     - the q_load lines of benches/margins.txt: with on-time data in all eight registers and 0 to 200 fF on every Q, ERR stays at 1.3 mV or less at both corners
   * - M12
     - Clock-to-Q from the CLK input of zr_eclk_1 was 1.94 to 2.19 times that of sg13g2_dfrbp_1 at 4 fF.
     - major
     - Local clock NAND NMOS 0.70 um, local inverter 0.60/0.94 um, tristate PMOS 0.94 um. The goal of 1.5 is not reached.
     - benches/kit_compare.txt (benches/kit_compare.py): worst ratio 2.265 on the first drawn cell, 1.980 now, and the row plan:goal:idff_clock_to_q in signoff/pending
   * - M13
     - After extraction the back guard band of a rising D at ss was close to its 200 ps limit, and over 30 mismatch samples at tt edges near the nominal back band were missed or falsely flagged.
     - major
     - The change must not narrow the window or widen that band. The declared window end follows M6 in the window bench.
     - benches/window.txt (benches/window_edges.py), both with Q unloaded: common window 1606.5 to 1676.7 ps (tt) and 997.4 to 1122.0 ps (ss). The back band of a rising D at ss grew from 189.8 to 193.5 ps, which the fix did not achieve. With 147.5 fF on every Q and the error chain of W5, as the committed report runs now, it is 11.4 ps. The window bench over 30 samples at tt holds its declared end, 50 ps inside the nominal earliest 90% back edge. With 6 fF beside the domino input on every ERR, its back band over both polarities is 152.8 ps at ss nominal, and it reached 226.9 ps in one of 30 samples of the ss study.
   * - M15
     - The latch closes after CKL falls, T_BK after the CLK fall, so hold measured from the user's CLK rise is the high time plus that, and a short path into zr_idff_1 fails without added delay.
     - minor
     - The datasheet states the capture point against the CLK pin of zr_eclk_1 at both corners, with the consequence for short paths.
     - the capture lines of benches/window.txt and the datasheet in doc/idff.rst, and the setup and hold of D against the falling CLK in the Liberty views. Pending: OpenSTA on flagreg8, which times that hold against the user's clock through the CLK to CKL arc of zr_eclk_1 (plan:review:M15).
   * - R3-1
     - Clocks made from CLK alone in zr_eclk_1, with RESET_B low across a running high phase and D high: the tristate NMOS stack beats the 0.30 um clear PMOS, about 63 uA flows and the fight charges vvss and flags.
     - critical
     - The NAND of CLK and RESET_B stays in zr_idff_1, so the clear never depends on zr_eclk_1. No device went in series with the tristate NMOS.
     - benches/clear.sp, now also three running cycles with D high and the window opened (rows idff_clear_cleared, idff_clear_current and idff_clear_quiet), with 147.5 fF on each Q and 6 fF on each ERR: at most 8.8 nA (tt) and 14.6 nA (ss), ERR under 0.1% of VDD. The same deck on a schematic with the plan's local inverter reads Q at VDD, 62.7 uA and ERR at VDD.
   * - R3-2
     - The output stage loads the storage node, so a falling D in the window could be detected later, vvss could recover later after an on-time rising D, and during an in-window rising D the storage node rests at the vvss level and the new stage conducts through both devices.
     - major
     - Measured and stated. Q is valid only after CTL rises plus completion.
     - benches/margins.txt: t_det of a falling D 480.5 to 437.8 ps (tt) and 816.4 to 739.2 ps (ss) and front margin 129.4 to 118.4 ps and 212.4 to 198.3 ps, both with Q unloaded (commit 942321a), and the lines window_rise and output_stage (Q, supply current and input capacitance). With 147.5 fF on Q the front margin misses at tt (Q5-1).
   * - R3-3
     - Two clock nets per register, routed apart, would leave half the tristate open while their closing edges are skewed, and hold would depend on polarity and routing.
     - major
     - One clock pin and the local clock stay in the register.
     - the LEF and the routed block (one CLK pin per zr_idff_1)
   * - R3-4
     - Once Q is isolated, ERR no longer depends on the Q load, so a sweep judged on ERR finds no failing load.
     - major
     - ERR under 10% of VDD stays as the proof of isolation, and the largest Q load is the largest whose transition at ss stays within the library's max_transition, with the failing load just above it shown.
     - the q_load and q_load_max lines of benches/margins.txt: the largest Q load is 147.5 fF (Q falls in 799.0 ps at ss), and 150 fF gives 812.0 ps against the 0.8 ns max_transition
   * - R3-5
     - A strike on a clock net shared by eight registers opens all eight closed latches, and a new internal storage node has less capacitance than Q had.
     - major
     - qi is declared in SENSITIVE and labelled. The critical charge study strikes the clock outputs of zr_eclk_1 in the cluster netlist and qi in both states.
     - pending: the critical charge study (plan:review:R3-5)
   * - R4-1
     - On the schematic, rising clock-to-Q from CKL got slower at every Q load with the 1.40 um output PMOS in place of the 2.80 um storage PMOS: 186.1 against 169.7 ps at 4 fF and 452.6 against 307.8 ps at 120 fF (tt). Four output fingers bring rising Q back but slow falling Q, because the tristate PMOS pair must then drive a larger sn.
     - major
     - None in the size of the output stage. The local clock was made faster instead, which makes both edges faster than on the first drawn cell at the compared loads after extraction. Rising Q above about 25 fF stays slower, and the largest Q load follows from the Q transition.
     - benches/kit_compare.txt at 4 and 23.4 fF (rising Q 378.4 to 346.1 ps and 408.4 to 404.3 ps at tt), the q_load lines of benches/margins.txt, and the row plan:goal:idff_clock_to_q
   * - R4-2
     - For a late falling D the node that completes after CTL rises is now qi, not sn or Q. At the CTL rise qi is still at 0.888 V (tt) and 0.780 V (ss), while the back margin of benches/margins.py reads only sn and Q, so that margin grew from 399.3 to 623.1 ps (tt, schematic) with no real gain. No capture fails, because CKL falls 341 and 544 ps after the CTL rise.
     - minor
     - The back margin reads the last qi crossing of the latest flagged edge of both polarities, and qi must have crossed before CKL falls. qi gets no setup of its own, because near the capture limit it settles after the end of the setup run.
     - the back lines of benches/margins.txt: 351.9 ps (tt) and 573.5 ps (ss) with 147.5 fF on Q, set by qi after a rising D (qi_after_ctl_rise 117.8 and 195.2 ps); with Q unloaded the margin was 346.8 and 565.5 ps with qi and 563.1 and 945.7 ps without it. The qi case of the back tests.
   * - R4-3
     - A falling D that arrives as borrowed data well before CTL falls is flagged in full, because sn rises slowly through the tristate PMOS pair and qi empties into vvss after the footer has opened. On the schematic ERR reaches VDD for an edge 181 ps before the CTL fall at tt. The change moved the 10% onset about 20 ps earlier, and the rest was there before.
     - minor
     - The window opening is measured for each polarity, and the window bench must place its borrowed falling edges before that onset.
     - the front edges of benches/window.txt for each polarity (falling D: first 10% edge 315.0 ps after the CLK rise at tt, against the CTL fall at 534.1 ps). The window bench places its borrowed edges 50 ps after the CLK rise and on the front limit (285 ps at tt, 465 ps at ss), before the earliest 10% edge of a falling D over 30 samples (306.1 and 485.7 ps).
   * - Q5-1
     - The cluster benches ran with Q unloaded, which hid a miss. With 147.5 fF on every Q (the largest load of the Q load sweep), an on-time rising Q takes 578 ps from CKL at tt and is still rising when CTL falls 535 ps after the CLK rise. Through the gate-drain capacitance of the output stage and the open tristate it holds vvss at about 49 mV, so vvss is not back under the 50 mV recovery level when the window opens. ERR does not move, and the quiet margin is 402 mV.
     - major
     - Every Q of the cluster in benches/margins.py and benches/window_edges.py carries 147.5 fF, except in the Q load sweep, and a single-cycle run lasts 1.0 ns past the later clock fall so that Q settles under that load. The miss is listed. A lower largest Q load or a later T_FR would restore the margin.
     - the front line of benches/margins.txt (missed at tt, 214.2 ps at ss), and the row plan:margin:front in signoff/pending
   * - Q5-2
     - The search and window decks of benches/margins.py started from an operating point that leaves Q high whatever D is. Under load, a Q that fell at the first CKL rise was still falling inside the window, and the in-window record read Q at 0.41 V (ss) where the register holds 0.
     - minor
     - Those decks set sn for Q at the old level of D, as benches/window_edges.py already did.
     - the window_rise lines of benches/margins.txt (Q at 3.6 mV at tt and -0.5 mV at ss in the middle of the window)

Findings from probing the tools a second time
---------------------------------------------

M16 came from 27 bad inputs given to the project's tools and 12 faults planted one at a time in copies of the product code. The repairs were each tried against the fault that they guard, in a copy of the repaired tree.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M16
     - NaN and negative delays passed into the Liberty and Verilog views with exit 0, a transistor line without w and l passed the margin bench with every margin met, and 8 of 12 planted writer faults passed every unit test. With the back margin measured on the CKL rise, the margin hardly moved while its setup figure went to -3104.5 ps.
     - major
     - Every figure is checked for a finite value of its expected sign on its way into a view, and a text value stops the tool with the same kind of line. Every tool that simulates a cell reads its whole subcircuit first (ports in order, four nodes, a kit model and positive w and l on every transistor), and an ngspice failure repeats ngspice's first error line. An unwritable output folder stops each tool in one line before any run. The margin script places every measured edge between the edge that causes it and the next one. The writers are tested on a small characterisation with unequal values in every position, and tests that could not fail for a product fault were rewritten against the product or removed.
     - tests/test_liberty.py (bad figures, grids and specify entries), tests/test_writers.py (the seven writer faults), tests/test_netlist.py and the cut-line tests of tests/test_margins.py and tests/test_characterise.py, the event time tests of tests/test_margins.py with the CKL-rise setup run on the schematic cluster, the unwritable folder tests of each tool, and test_bad_report_ends_in_one_line of tests/test_access.py

Findings from the window bench and the kit comparison
-----------------------------------------------------

The window bench over mismatch at both corners, and the cross-check of the kit comparison against benches/window.txt, found W1 and W2, and a reading of the bench loads against the Liberty views found W3 and W4. The window bench on slow silicon at 25 C found W5, whose fix changes the detector sizes and the error output of the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - At ss the back of the window moves far more over mismatch than at tt. With 6 fF beside the domino input on every ERR, the earliest 90% back edge ranged from 1550.5 to 1864.9 ps over 30 samples, against 1714.4 ps nominal, while at tt it moved by 56 ps. A first declared slow window, with its limits 36 to 75 ps outside the nominal edges as the typical spread suggested, missed edges in 5 of 30 slow samples and gave a false flag in 4, in runs with ERR unloaded. The specification samples mismatch at the typical corner only, so no row sees it.
     - major
     - The slow limits of the declared window come from 30 samples at ss, run as a study with ``signoff sim``.
     - the ss study of the window bench (Zurin cell library, Detection window): no missed or false flag in any of the 30 samples with the declared limits. It is not part of CI.
   * - W2
     - The hold line of benches/window.txt took the earlier of the two capture points, a falling D, so it stated that next data may arrive 153 ps (tt) and 250 ps (ss) before a rising D would still be taken.
     - major
     - The hold is the later capture point of the two polarities, 3108.1 ps (tt) and 3490.1 ps (ss) after the CLK rise.
     - the hold lines of benches/window.txt, their test in tests/test_window_edges.py, and the window_check lines of benches/kit_compare.txt, which find the same capture points in a run of their own.
   * - W3
     - The first window runs loaded each ERR with one domino input alone, while the Liberty view of zr_idff_1 stated 60 fF as the max_capacitance of ERR. At ss the back guard band widens by about 10 ps for each fF on ERR: 195.4 ps with the domino input alone, 206.6 ps with 1 fF more, 233.6 ps with 4 fF, 276.3 ps with 10 fF, and with 20 fF an edge on the declared end was missed. ERR rises slowly through its 0.94 um PMOS, and near the window end the CTL rise cuts its pulse short.
     - major
     - The window bench puts 6 fF beside the domino input on every ERR, for the wire of a cluster, and the Liberty views state 6 fF as the max_capacitance of ERR, so STA flags a heavier ERR net. The error chain of W5 drives it with a sharp edge, and the band at ss is 152.8 ps.
     - the row window_guard_back of the window bench at both corners, test_err_load_is_the_max_capacitance_of_err of tests/test_window_bench.py, and the row plan:review:W3 in signoff/pending. benches/margins.py and benches/window_edges.py still load ERR with the domino input alone, so their flag, tree and window figures are those of a lighter ERR than the view allows, which the same row holds.
   * - W4
     - The window bench and the margin script load CKL, CTL and PCK of zr_eclk_1 with one cluster (about 25, 18 and 20 fF), while its Liberty view states 0.12 pF on each output, the edge of its tables. A design that hangs more on these nets than one cluster moves T_FR, T_BK and T_PC, and with them the window, and no bench shows by how much.
     - major
     - None yet. Either the view of zr_eclk_1 states the load of one cluster as its max_capacitance, or the benches run with each clock net at 0.12 pF.
     - the row plan:review:W4 in signoff/pending
   * - W5
     - Slow silicon at 1.08 V and 25 C missed five of six in-window edges, with the skewed inverter switching at 458 mV and vvss near 510 mV.
     - critical
     - Skewed NMOS gate 0.30 um (381 mV), three-inverter error chain.
     - rows window_*_slow_25C
   * - W6
     - The window was declared without edge rate or operating range. Slower edges move it, and slow silicon at -40 C misses flags.
     - major
     - The datasheet names 50 ps ramps and the claimed range.
     - rows plan:release:temperature_sweep and plan:window:edge_rate
