Zurin cell library
==================

Zurin cells sit on our own row for IHP SG13G2. The row is 5.04 um high, twelve Metal1 tracks of 0.42 um, on a 0.48 um site named ZurinSite. Every NMOS lies inside a ptap guard ring and every PMOS inside an ntap guard ring. The NWell and pSD edges sit at fixed heights, so any two cells abut and rows flip as usual, sharing the VSS and VDD edges with the neighbouring row. Every height and track below comes from the rule table tech/rules.toml, as an entry of its own or from a kit rule in the table. Device sizes are set in each cell generator. Every rectangle that a generator draws is checked against the 5 nm manufacturing grid of the table, and the build stops on one that is off the grid.

Row
---

The vertical ring segments are half stripes (0.18 um) at each cell edge, so two abutted cells complete each other's rings. A one-site cell cannot hold two half stripes and the Activ spacing between them, so zr_tap and zr_fill_1 are solid tap Activ across their width. Each row ends in zr_tap.

.. list-table:: Heights in the row (um, from the cell origin)
   :header-rows: 1

   * - y
     - Content
   * - -0.22 to 0.22
     - VSS rail, Metal1
   * - -0.18 to 0.18
     - ptap ring bottom stripe, contacted under the rail, pSD to plus or minus 0.21
   * - 0.51 to 1.51
     - NMOS Activ, width up to 1.00
   * - 1.51 to 1.95
     - NMOS gate contacts on GatPoly
   * - 1.95 to 2.31
     - ptap ring middle stripe, pSD 0.03 beyond it
   * - 2.31 to 2.79
     - pin band, holding the Metal1 track at 2.73 on which every pin bar is centred
   * - 2.55
     - NWell lower edge
   * - 2.79 to 3.15
     - ntap ring middle stripe
   * - 3.15 to 3.59
     - PMOS gate contacts on GatPoly
   * - 3.59 to 4.53
     - PMOS Activ, width up to 0.94, pSD from 3.29 to 4.83
   * - 4.86 to 5.22
     - ntap ring top stripe, contacted under the rail
   * - 4.82 to 5.26
     - VDD rail, Metal1
   * - 5.46
     - NWell upper edge

Tracks
------

Metal1 tracks run horizontally at an offset of 0.21 um and a pitch of 0.42 um, twelve per row, of which the outer two lie under the rails. Metal2 tracks run vertically at an offset of 0.24 um and a pitch of 0.48 um, on the site centres.

Pins are on Metal1. Every signal pin is a horizontal bar, 0.26 um high, centred on the Metal1 track at 2.73 um, the one track inside the band between the two middle ring stripes. In a flipped row the bar lands on the 2.31 um track. Each bar takes a legal Via1 (0.19 um, with 0.01 um enclosure and a 0.05 um end cap) on at least two Metal2 tracks. Every vertical Metal1 leg of a pin net is centred on a Metal2 track, so the router's access points lie on both grids. Gate and drain connections cross the middle stripes on Metal1, because GatPoly over the ring Activ would form a transistor. GatPoly may run along the gap between the two middle stripes, under the pin bars. Where a cell needs more than the band allows, internal nets run on Metal2 away from the tracks above the pin bars, and the LEF gives that Metal2 and its Via1 as obstructions.

Transistors are drawn by one primitive, a row of fingers on one Activ in the NMOS or PMOS band with its diffusion contacts and gate contacts. A finger narrower than 0.30 um cannot enclose a contact, so it gets a square of Activ around each contact, and its gates keep Gat.d (0.07 um) from that square.

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Function
     - Sites
     - Area (um2)
     - Devices
   * - zr_inv_2
     - Y = !A
     - 5
     - 12.096
     - two NMOS fingers of 0.74/0.13 and two PMOS fingers of 0.94/0.13
   * - zr_idff_1
     - latch open while CLK and CTL are high, clear on RESET_B low, error detector on ERR
     - 37
     - 89.510
     - 31, described in doc/idff.rst
   * - zr_eclk_1
     - CKL = CLK, CTL = !CLK, PCK = CLK, with shaped edges
     - 33
     - 79.834
     - 36, described in doc/idff.rst
   * - zr_tap
     - well ties, row end cap
     - 1
     - 2.4192
     - none
   * - zr_fill_1
     - filler
     - 1
     - 2.4192
     - none
   * - zr_fill_4
     - filler, the bare template
     - 4
     - 9.6768
     - none

The areas are the figures ``CELL.area_um2`` of the sign-off run made by ``make test`` (signoff 1.6c, check lvs). zr_inv_2 takes 12.096 um2 against 7.2576 um2 for sg13g2_inv_2, 1.67 times as much. zr_idff_1 takes 89.510 um2 against 52.6176 um2 for sg13g2_dfrbp_1, 1.70 times as much. Each register also needs its share of the cluster's zr_eclk_1 (79.834 um2 for eight registers, 9.979 um2 each), which brings it to 99.490 um2, 1.89 times the kit flip-flop. benches/kit_compare.txt gives these ratios from the LEF views, beside the timing, energy and leakage of both cells (Error-detecting register and clock generator, Beside sg13g2_dfrbp_1). The stretch row idff_area of the specification measures the bounding box of the layout, with the rails and the NWell past the boundary, and is not met (row plan:stretch:idff_area in signoff/pending). The width of zr_idff_1 is set by the pin band, where each of six pins takes two Metal2 tracks, by the metal crossings of the middle stripes, and by the output stage, the charge gate on qi and the three-inverter error chain at the end of the row. The difference comes from the guard rings and the taller row. The rings cost one site of width (two half stripes and their Activ spacing) and the row is 1.26 um taller than the kit's 3.78 um.

zr_tap carries a column of contacts on each tie with a Metal1 strap to its rail. Because it also ends a row, its NWell reaches 0.24 um and its ptap pSD 0.03 um past the cell boundary, which meets the kit's enclosure rules at the row end and overlaps the same layers of the neighbouring cell.

The LEF views give each input its gate area and each output its drain area (ANTENNAGATEAREA and ANTENNADIFFAREA), measured from the layout by the LEF writer.

Timing and power views
----------------------

The Liberty views lib/zurin_typ_1p20V_25C.lib and lib/zurin_slow_1p08V_125C.lib are written by zurin.liberty from our own ngspice characterisation (zurin.characterise) of the extracted netlists in build/extracted, the netlists that ``signoff extract`` writes. CI characterises afresh on every run, and signoff compares the committed views with the rebuilt ones.

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - Transistors
     - Diodes
     - Resistors, capacitors, HBT
     - VDD
     - Temperature
   * - typ_1p20V_25C
     - mos_tt
     - dio_tt
     - typical
     - 1.20 V
     - 25 C
   * - slow_1p08V_125C
     - mos_ss
     - dio_ss
     - typical
     - 1.08 V
     - 125 C

The error flag is claimed on typical and slow silicon from 1.08 to 1.20 V and from 25 to 125 C. Below 25 C and on fast silicon it is not, although the kit's own standard-cell views run from -40 to 125 C and from 1.08 to 1.32 V. At -40 C on slow silicon at 1.08 V, some edges in the window raise no flag. Both D edges on the window end stay quiet there, and a rising D in the middle of the window lifts ERR to only 0.29 of VDD, so three of the six in-window edges of ``signoff sim signoff/zurin.toml window --corner slow_1p08V_125C --at temp=-40 --samples 0`` (signoff 1.6c) are missed. They were read from the fixed edges in its run.log. The post of the bench stops without figures, because a rising D 1.1 ns after the CLK rise, the end of its front search range, lifts ERR to only 0.88 of VDD. On fast silicon at 1.32 V and 125 C, a 1 us high phase with no data edge raises a false flag, with ERR at VDD for both levels of D, in a run of the extracted cluster on the kit's mos_ff models that the project does not keep.

Inputs are straight ramps. Delays are taken at 50% of VDD and slews between 20% and 80%, as in the kit Liberty, so a table slew of 0.03 ns is a full ramp of 0.05 ns. Every arc has a 5 by 5 table over input slews of 0.008, 0.03, 0.1, 0.3 and 0.8 ns and loads of 0.002, 0.008, 0.02, 0.05 and 0.12 pF. All 25 points of an arc run in one ngspice process, one thread each, with one process per arc and side state on as many workers as ``nproc`` gives. Where a side input can hold either level, each table point keeps the slowest side state, with the slew and energy of that state.

- max_transition is 0.8 ns on every input and max_capacitance 0.12 pF on every output, the edges of the tables, except on the outputs of zr_idff_1 (below). zurin.liberty refuses a view where a limit lies past its table edge or where any table slew exceeds 0.8 ns.
- Each transient runs 1.5 ns past the input ramp plus 40 ns for each pF of load, or longer where a cell asks for it (zr_eclk_1, whose delay line switches for about 2 ns after a fast CLK rise at ss, takes 2.5 ns). The characteriser refuses a table point whose supply current at the stop time is more than ten times the current before the edge plus 1 nA, because the leakage taken there would be that of a cell still switching.
- Internal energy is the energy drawn from VDD over the transition, less the leakage of the start and end states, and less C VDD\ :sup:`2` of the load when the output rises. Where one input edge moves several outputs (CLK of zr_eclk_1 moves all three), the energy is split evenly between their arcs, so a power report that adds the arcs counts it once. At 1 pF the supply gives 1.448 pJ on a rising output of zr_inv_2 at typ_1p20V_25C, against 1.44 pJ for C VDD\ :sup:`2` (tests/test_characterise.py).
- Leakage is the static power from all sources in each input state, and cell_leakage_power is the mean over the states.
- Pin capacitance is the charge drawn through the input over the swing, at 0.1 ns and 0.02 pF, the larger of all side states.
- Before any run, the characteriser reads the whole subcircuit of each cell. Its ports must be the cell's pins and supplies in order, every transistor needs four nodes, a kit model and a positive w and l, and every capacitor a positive value. When ngspice fails, the error repeats its first error line.
- Every figure handed on to a view must be a finite number. Delays, slews, capacitances and leakage must be positive, and only the internal energy may be negative (a falling output returns charge to the supply). zurin.characterise checks this before it writes its results, and zurin.liberty again on reading them, and either stops at the first bad figure with the cell, corner, arc, table point and figure. zurin.verilog refuses a specify entry that is not a positive delay.

The Verilog models in verilog/ are written by zurin.verilog from the hand-written models in models/ and the typical Liberty. Each specify delay is the cell_rise and cell_fall entry at an input slew of 0.03 ns and a load of 0.008 pF, about one inverter input and its wire, or at the last load of an output whose tables stop below that (6 fF on ERR of zr_idff_1).

.. list-table:: zr_inv_2, from the Liberty views in lib/, written by ``make``
   :header-rows: 1

   * - Figure
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - A capacitance (fF)
     - 6.08
     - 5.86
   * - rise and fall delay at 0.03 ns, 0.008 pF (ps)
     - 35, 29
     - 49, 40
   * - rise and fall delay at 0.8 ns, 0.12 pF (ps)
     - 542, 468
     - 691, 605
   * - largest output slew (ps)
     - 393
     - 501
   * - leakage with A low and A high (pW)
     - 68.5, 142.7
     - 261.7, 800.2

In the sign-off run of ``make test`` (signoff 1.6c, check arcs), every re-simulated delay of zr_inv_2, at one grid point and three bends of each table, lies within 0.4% of the table and every slew within 0.9%. The rise plus fall energy at 0.008 ns and 0.002 pF lies within 0.1% at both corners. For zr_eclk_1 the falling CKL and PCK arcs at their re-simulated points lie 1.3% to 2.0% below ngspice, and every other delay and slew within 0.5%.

Views of zr_idff_1
------------------

The Liberty views model zr_idff_1 as a latch with enable CLK&CTL, data D and clear !RESET_B, and Q as its stored value. The latch of the circuit is open while CLK is high, and CTL only floats the virtual ground. While CTL is low a falling D still reaches Q, whereas a rising D waits on vvss until CTL rises, so the model makes no claim on Q while CTL is low. ERR has no Boolean function. Its arcs come from transients that start with the window closed, because vvss charges from leakage while the window is held open, so no held input state sets ERR.

.. list-table:: Arcs of zr_idff_1
   :header-rows: 1

   * - Arc
     - Liberty timing type
     - Run
   * - CLK to Q, rising and falling
     - rising_edge
     - CLK falls at 0.2 ns on the old D, D moves at 0.6 ns, CLK rises at 1.0 ns, CTL and RESET_B high
   * - D to Q, rising and falling
     - combinational, when CLK&CTL&RESET_B
     - D moves with CLK, CTL and RESET_B high
   * - RESET_B to Q, falling
     - clear, when !CLK
     - Q high and CLK low, as RESET_B moves only while CLK is low
   * - D to ERR, rising
     - combinational, when CLK&!CTL&RESET_B
     - CTL falls with CLK high, D moves 0.5 ns after the end of that ramp, the slower of both D edges kept
   * - CTL to ERR, falling
     - combinational
     - in the same run, CTL rises 2.5 ns after the D edge plus 40 ns for each pF on ERR

Both outputs have load grids of their own. Q reaches 0.1475 pF, the largest load of the Q load sweep (Error-detecting register and clock generator, Margins after extraction), which is its max_capacitance (0.002, 0.008, 0.02, 0.05 and 0.1475 pF). ERR drives one input of the first tree level and its wire, and its grid stops at 6 fF (1, 2, 3, 4.5 and 6 fF). That is its max_capacitance and the load that the window bench puts on every ERR beside the domino input. A heavier ERR rises more slowly, and near the window end the CTL rise can cut its pulse short, which widens the back guard band.

Setup and hold of D and recovery and removal of RESET_B are taken against the falling CLK, with CTL high and 8 fF on Q, as 3 by 3 tables over constrained and related slews of 0.008, 0.1 and 0.8 ns. Each entry is a bisection of 10 steps between 1 ns before and 1 ns after the CLK edge (1.95 ps), in one ngspice process that first runs both ends of the range and stops with an error unless they fall on different sides. An edge before the clock (setup, recovery) counts as taken when Q ends within 10% of VDD of the new rail and crosses half VDD within 1.1 times the delay that the same edge gives 1 ns before the clock. An edge after the clock (hold, removal) is harmless when Q stays within 10% of VDD of its old rail. signoff does not simulate constraints of a cell that has its own vectors, so tests/test_latch.py checks each published constraint at the 0.1 ns point of the typical view in a deck of its own, 6 ps on either side of the limit.

- Leakage is taken in ten states, all with CTL high, as the clock stops low. Where the latch is closed, the state names the stored Q and a nodeset on sn places it. Each state is an operating point of its own, because ngspice falls back to gmin stepping with several copies of the cell in one deck and then drops the nodesets.
- Pin capacitance comes from a run of its own for each input, which moves the pin away from its resting level and back at 0.1 ns with 0.02 pF on Q and ERR, and keeps the larger charge over the states of the other inputs, CTL high unless it is the pin itself.
- A run of zr_idff_1 ends when its supply current is below 1% of its mean over the run. The library's rule against the current before the edge does not suit it, because the stack nodes between the tristate and feedback devices creep to their levels by subthreshold current for tens of ns (about 10 nA 2 ns after a D edge at tt, 2 nA after 11 ns), with no energy worth counting.
- The transients of zr_idff_1 take a largest step of 5 ps, and its constraint searches 10 ps, against 2 ps for the other cells. On the CLK to Q and D to ERR tables at tt the 5 ps step moved no delay by more than 0.2% and no slew by more than 1.5%, and on one setup search the 10 ps step gave the same bisection steps as 5 ps. Both halve the run time of the cell, whose window transients are several ns long.
- The energy of D to ERR runs from the D edge to the CTL rise, so it holds the few microamperes that the cell draws while vvss is raised and depends on that time.
- The Verilog model carries the delay arcs as specify paths, a single delay where an arc has one output edge. The constraints stay in the Liberty view.

signoff's logic check runs zr_idff_1 through the vectors of its [[cell]] entry in signoff/zurin.toml, which follow the order of the pins in a cluster. D moves with the latch closed, while it is open before the window, and inside the window with both polarities. The step in which D falls inside the window is not judged, because Q follows that edge in the circuit and holds in the model until CTL rises. The other steps with CTL low are judged, since Q holds in both there, and the check needs ERR seen high. signoff reads no latch function from the view, because ERR has none, so it compares the circuit with the Verilog model only and leaves the senses and the completeness of the arcs unchecked.

.. list-table:: zr_idff_1, from the Liberty views in lib/, at an input slew of 0.1 ns and 8 fF on Q and 6 fF on ERR (constraints at 0.1 ns on both pins)
   :header-rows: 1

   * - Figure
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - CLK to Q, rising and falling Q (ps)
     - 260.6, 282.9
     - 403.6, 438.6
   * - D to Q with the latch open, rising and falling (ps)
     - 167.4, 237.6
     - 255.8, 366.2
   * - RESET_B to Q (ps)
     - 305.3
     - 478.3
   * - D to ERR, the slower D edge (ps)
     - 564.5
     - 921.2
   * - CTL to ERR (ps)
     - 567.2
     - 997.8
   * - setup of D to the CLK fall, rising and falling D (ps)
     - -46.9, 111.3
     - -64.5, 179.7
   * - hold of D, rising and falling D (ps)
     - 76.2, -70.3
     - 115.2, -111.3
   * - recovery and removal of RESET_B (ps)
     - 148.4, -138.7
     - 203.1, -191.4
   * - capacitance of D, CLK, CTL and RESET_B (fF)
     - 3.28, 2.50, 1.66, 6.77
     - 3.15, 2.43, 1.59, 6.66
   * - leakage, mean of the ten states (pW)
     - 672.8
     - 4171

The constraints are taken at the CLK pin of the register, which is CKL of zr_eclk_1 in a cluster. The setup and hold against the user's clock are given in Error-detecting register and clock generator, Setup and hold against the user's clock. At this point, setup and hold of one D edge add up to 29 to 68 ps, the aperture left by the push-out and the 10% criteria.

In the sign-off run (signoff 1.6c, checks liberty, arcs and logic), every re-simulated delay and slew of zr_idff_1 lies within 1% of its table at both corners, D to ERR and CTL to ERR included, and the leakage states, pin capacitances and the energy of Q pass. signoff leaves out the energy of ERR, which it finds in no input sequence of the vectors.

Operating rules of the error-flagging cells
--------------------------------------------

zr_idff_1 and zr_eclk_1 are built (doc/idff.rst). The OR trees and the error latch are not. These rules bind the cluster, and each has a row in signoff/pending until a bench shows it.

- The cluster runs on typical or slow silicon from 1.08 to 1.20 V and from 25 to 125 C, the range over which the error flag is claimed (Timing and power views).
- The clock stops low, and its high phase never exceeds 1 us.
- RESET_B of zr_idff_1 and zr_errlat_1 changes only while CLK is low, because a Q transition inside the window is flagged like a data edge.

- The RESET_B pulse of zr_errlat_1 starts after S has fallen, that is, after PCK has fallen and the trees are precharged, and it ends before the next CLK rise. The system reads Q just before the pulse. Set dominance protects an error only while S is high, so a clear that outlasts S would otherwise drop an error that arrived during the clear.
- CLK has a minimum high phase of T_PC and a minimum low phase of T_PC plus the tree precharge time. A shorter low phase leaves PCK with no usable precharge, and a shorter high phase lets PCK fall and rise again in the middle of evaluate. Both minima go into the Liberty view of zr_eclk_1 as minimum pulse widths on CLK, and the tree bench runs at both limits.
- The detection window and its guard bands are fixed times for each corner, published in this datasheet. The window bench counts missed and false flags against these fixed times in every run and every mismatch sample, never against a window found from the flags of the circuit under test.
- The Verilog models of zr_dynor4_1 and zr_dynor4c_1 set Y when any input is high while CLK is high and hold it until CLK falls, as the circuit does. The model is compared with the extracted netlist on a sequence where an input falls during evaluate.

Detection window
----------------

zr_idff_1 flags a data edge that reaches D inside its detection window and captures it like any other. The window is declared at the D pin for a 5 ns clock with 50% duty, in ps after the 50% point of the CLK rise at the pin of zr_eclk_1, and its limits are fixed for each corner. Every edge from the opening to the end, both included, lifts ERR past 90% of VDD. No edge at or before the front limit, or at or after the back limit, lifts it past 10%. The guard bands between a limit and the window may do either. benches/window.toml holds the times, and the window bench reads them from there. The declared window, its guard bands and the capture limits hold for the 50 ps ramps (0 to 100% of VDD) of the window bench on CLK and D. Slower edges move the window, because the detector acts where D and CLK cross the thresholds of its gates rather than at their 50% points, so an edge at a declared limit can then be missed or flagged wrongly. The Liberty views accept slews up to 0.8 ns on both pins, so STA does not hold a design to these ramps (row plan:window:edge_rate in signoff/pending).

.. list-table:: Declared window (ps after the CLK rise at zr_eclk_1)
   :header-rows: 1

   * - Corner
     - Front limit
     - Opening
     - End
     - Back limit
     - Window
   * - typ_1p20V_25C
     - 265
     - 445
     - 2140
     - 2345
     - 1695
   * - slow_1p08V_125C
     - 410
     - 695
     - 1565
     - 2200
     - 870

The typical window holds for typical silicon at 1.20 V and 25 C, and the slow window for slow silicon at 1.08 V at 25 C and 125 C. At the other crossings of silicon, supply and temperature an edge in the middle of the window raises a full flag, but the window moves, so an edge on a declared limit can be missed or flagged wrongly there (row plan:window:crossings in signoff/pending).

A design must deliver its data before the window end at its margined corner. Data that arrives between the CLK rise and the front limit is borrowed without a flag, and data after the back limit is captured without a flag up to the hold limit of the register (Error-detecting register and clock generator, Setup and hold against the user's clock).

Each limit lies 20 ps or more outside the extreme guard band edge of 30 mismatch samples at its corner, rounded outwards to 5 ps. The slow window holds for slow silicon at 1.08 V at both 125 C and 25 C, so its limits come from the samples at both temperatures. Its end lies 25 ps earlier than that rule gives, because in one sample at 25 C the register that takes the edge on the end raised ERR to only 85% of VDD there. The searches run on other registers of the cluster, each with its own mismatch. The specification samples mismatch at the typical corner only, so the slow samples are a study of ours, run as ``signoff sim signoff/zurin.toml window --corner slow_1p08V_125C --samples 30``, with ``--at temp=25`` for 25 C (signoff 1.6c, seeds 1 to 30). Mismatch moves the back of the window much more than its front, and most on cold slow silicon.

.. list-table:: Guard band edges over both D edges (ps after the CLK rise), nominal and over 30 mismatch samples
   :header-rows: 1

   * - Edge
     - typ_1p20V_25C
     - samples
     - slow_1p08V_125C
     - samples
     - slow silicon, 1.08 V, 25 C
     - samples
   * - earliest 10% edge at the front
     - 309.0
     - 289.4
     - 492.6
     - 457.4
     - 469.1
     - 432.0
   * - latest 90% edge at the front
     - 406.7
     - 420.3
     - 646.9
     - 670.3
     - 648.9
     - 672.3
   * - earliest 90% edge at the back
     - 2189.5
     - 2162.5
     - 1982.8
     - 1931.2
     - 1742.5
     - 1614.5
   * - latest 10% edge at the back
     - 2304.0
     - 2324.2
     - 2135.5
     - 2178.2
     - 1780.6
     - 1886.2

The window bench of the sign-off run (benches/window.sp, written by benches/window_bench.py) runs zr_eclk_1 with eight zr_idff_1 on the extracted netlists, with the cluster loads of the margin script (147.5 fF on every Q, 50 um of Metal2 on each clock net and three domino clock pins on PCK) and one domino input and 6 fF on every ERR and 50 ps ramps on CLK and D. The domino inputs and clock pins are kit transistors of the sizes of the plan, which stand in for zr_dynor4_1 and zr_dynor4c_1 until those cells exist, and signoff notes them as kit devices that are in no layout. One ngspice process runs three parts, and signoff hands its log to benches/window_bench.py, which prints the figures.

- Fixed edges. Each register takes one kind of edge, rising in one cycle and falling in the next (or the reverse). The kinds are on-time data 500 ps before the CLK rise, borrowed data 50 ps after it, an edge on each of the four limits, one in the middle of the window, and one 100 ps past the back limit. In a third cycle two registers take an edge in the middle of the front and the back guard band, which must be captured and may flag or not, and the other six stay quiet.
- Guard band searches. Each register runs one search (rising or falling D, front or back of the window, 10% or 90% of VDD), a bisection of nine steps after a run at each end of its range (100 to 1100 ps at the front, 1300 to 2450 ps at the back), whose ends must fall on different sides. The steps are 2.0 and 2.2 ps.
- A high phase of 1 us with D steady, half of the registers high.

captured is 1 when Q lies within 10% of VDD of the level of D 0.6 ns before the next CLK rise, in every cycle of every register. missed counts the edges inside the window whose ERR peak is not above 90% of VDD, and false_flags the edges on or outside the limits, and the quiet registers of the third cycle, whose ERR peak is above 10%. The guard bands and the width are taken over both D edges, each at the end of its bisection bracket that widens the bands. The front band runs from the earliest 10% edge to the latest 90% edge, the back band from the earliest 90% edge to the latest 10% edge, and the width from the latest 90% front edge to the earliest 90% back edge. false_flags_long counts the registers whose ERR passes 10% in the long high phase.

.. list-table:: Window bench (rows window_* of the sign-off run made by ``make test``, signoff 1.6c)
   :header-rows: 1

   * - Figure
     - Limit
     - typ_1p20V_25C
     - slow_1p08V_125C
     - slow silicon, 1.08 V, 25 C
   * - captured
     - 1
     - 1
     - 1
     - 1
   * - missed, false_flags
     - 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - guard_front_ps
     - at most 200
     - 97.7
     - 154.3
     - 179.7 (no row)
   * - guard_back_ps
     - at most 200
     - 114.6
     - 152.8
     - 38.2 (no row)
   * - width_ps
     - at least 500
     - 1782.8
     - 1335.9
     - 1093.7 (no row)
   * - false_flags_long
     - 0
     - 0
     - 0
     - 0 (no row)
   * - missed and false_flags, 30 samples
     - 0
     - 0 in every sample
     - 0 in every sample (study)
     - 0 in every sample (study)

The rows at 25 C (window_captured_slow_25C, window_missed_slow_25C and window_false_flags_slow_25C) run the same deck on slow silicon at 1.08 V with the slow window. The other figures of that run are printed but judged by no row. The rows window_guard_front, window_guard_back and window_width are judged on the nominal runs only. Over the 30 samples the back band ranged from 83.1 to 150.5 ps at the typical corner and from 92.1 to 226.9 ps at the slow corner, and the width from 1759.3 and 1292.8 ps upwards. At 25 C on slow silicon the width of the samples was 971.5 ps or more. One of those samples put the latest 10% back edge of a rising D 63 ps before its earliest 90% edge, so that its back band reads -42.7 ps. In that sample ERR does not fall steadily with later edges near the window end, and the searches, which assume one crossing, find two different ones. With the declared limits every fixed edge holds in every sample at both corners and on slow silicon at 25 C.

The error chain of zr_idff_1 gives ERR a sharp edge, so the back guard band holds with 6 fF beside the domino input on every ERR, for the wire of a cluster, which the Liberty views state as the max_capacitance of ERR. The samples are in build/signoff/zurin/spec/values.csv after a sign-off run, and in build/signoff/zurin.sim.window/spec/values.csv after ``signoff sim``.

zr_idff_1 beside sg13g2_dfrbp_1
-------------------------------

benches/kit_compare.py runs the extracted zr_idff_1 and the kit's sg13g2_dfrbp_1, extracted by ``signoff extract`` in the same way, in one run with 96.6 ps ramps on CLK and D and 4 fF on Q. zr_idff_1 is run alone from its own CLK pin, and in the cluster from the CLK pin of zr_eclk_1, which is the clock that a user's timing sees. The table gives the cluster figures with an eighth of zr_eclk_1 where the clock generator adds to them. For each polarity of D, the script finds the latest edge that Q still takes, against the clock edge that closes the register (the CLK rise of the kit flip-flop, the CLK fall of zr_idff_1 alone, and the CLK fall at zr_eclk_1 in the cluster). The setup is that time before the clock edge for the earlier of the two polarities, and the hold is that time after the clock edge for the later one, so the two differ only by the spread between the polarities, and a negative setup lies after the clock edge. The figures are those of benches/kit_compare.txt, which ``make`` writes and signoff's rebuilt check compares with the committed copy. Error-detecting register and clock generator, section Beside sg13g2_dfrbp_1, has the other loads and the method.

.. list-table:: zr_idff_1 against sg13g2_dfrbp_1, 4 fF on Q
   :header-rows: 1

   * - Figure
     - Corner
     - sg13g2_dfrbp_1
     - zr_idff_1 alone
     - zr_idff_1 in the cluster
   * - area (um2)
     -
     - 52.618
     - 89.510 (1.70)
     - 99.490 (1.89)
   * - clock-to-Q, rising and falling Q (ps)
     - typ_1p20V_25C
     - 187.8, 185.9
     - 229.2, 245.2
     - 347.0, 363.6
   * -
     - slow_1p08V_125C
     - 286.6, 288.8
     - 363.1, 387.0
     - 549.9, 574.5
   * - setup, hold (ps)
     - typ_1p20V_25C
     - 119.5, -116.4
     - 92.2, 50.8
     - -451.6, 604.7
   * -
     - slow_1p08V_125C
     - 194.5, -193.8
     - 143.0, 80.5
     - -739.1, 982.8
   * - CLK pin capacitance (fF)
     - typ_1p20V_25C
     - 3.318
     - 2.501
     - 1.931 (an eighth of zr_eclk_1)
   * -
     - slow_1p08V_125C
     - 3.199
     - 2.433
     - 1.881
   * - energy per cycle, D toggling and D held low (fJ)
     - typ_1p20V_25C
     - 55.82, 21.53
     - 44.66, 22.25
     - 67.31, 44.91
   * -
     - slow_1p08V_125C
     - 45.21, 17.51
     - 36.24, 18.15
     - 54.25, 36.16
   * - leakage, mean over the states (pW)
     - typ_1p20V_25C
     - 545.6
     - 717.8
     - 799.3
   * -
     - slow_1p08V_125C
     - 2782.6
     - 4144.1
     - 4525.5

The iRazor paper reports 4.3% more area and 11% more clock-to-Q than the flip-flop of its own library. These figures are context only. The clock-to-Q goal of 1.5 times the kit flip-flop, judged on the cluster figure, is not met (row plan:goal:idff_clock_to_q in signoff/pending).
