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
     - 34
     - 82.253
     - 27, described in doc/idff.rst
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

The areas are the figures ``CELL.area_um2`` of the sign-off run made by ``make test`` (signoff 1.6c, check lvs). zr_inv_2 takes 12.096 um2 against 7.2576 um2 for sg13g2_inv_2, 1.67 times as much. zr_idff_1 takes 82.253 um2 against 52.6176 um2 for sg13g2_dfrbp_1, 1.56 times as much. Each register also needs its share of the cluster's zr_eclk_1 (79.834 um2 for eight registers, 9.979 um2 each), which brings it to 92.232 um2, 1.75 times the kit flip-flop. The stretch row idff_area of the specification measures the bounding box of the layout, with the rails and the NWell past the boundary, and is not met (row plan:stretch:idff_area in signoff/pending). Its width is set by the pin band, where each of six pins takes two Metal2 tracks, by the metal crossings of the middle stripes, and by the output stage and the charge gate on qi, which were added at the end of the row (five sites). The difference comes from the guard rings and the taller row. The rings cost one site of width (two half stripes and their Activ spacing) and the row is 1.26 um taller than the kit's 3.78 um.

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

Inputs are straight ramps. Delays are taken at 50% of VDD and slews between 20% and 80%, as in the kit Liberty, so a table slew of 0.03 ns is a full ramp of 0.05 ns. Every arc has a 5 by 5 table over input slews of 0.008, 0.03, 0.1, 0.3 and 0.8 ns and loads of 0.002, 0.008, 0.02, 0.05 and 0.12 pF. All 25 points of an arc run in one ngspice process, one thread each, with one process per arc and side state on as many workers as ``nproc`` gives. Where a side input can hold either level, each table point keeps the slowest side state, with the slew and energy of that state.

- max_transition is 0.8 ns on every input and max_capacitance 0.12 pF on every output, the edges of the tables. zurin.liberty refuses a view where a limit lies past its table edge or where any table slew exceeds 0.8 ns. The largest load on Q of zr_idff_1 comes from its own bench instead, 147.5 fF at ss (doc/idff.rst), and its Liberty view is still to come.
- Each transient runs 1.5 ns past the input ramp plus 40 ns for each pF of load, or longer where a cell asks for it (zr_eclk_1, whose delay line switches for about 2 ns after a fast CLK rise at ss, takes 2.5 ns). The characteriser refuses a table point whose supply current at the stop time is more than ten times the current before the edge plus 1 nA, because the leakage taken there would be that of a cell still switching.
- Internal energy is the energy drawn from VDD over the transition, less the leakage of the start and end states, and less C VDD\ :sup:`2` of the load when the output rises. Where one input edge moves several outputs (CLK of zr_eclk_1 moves all three), the energy is split evenly between their arcs, so a power report that adds the arcs counts it once. At 1 pF the supply gives 1.448 pJ on a rising output of zr_inv_2 at typ_1p20V_25C, against 1.44 pJ for C VDD\ :sup:`2` (tests/test_characterise.py).
- Leakage is the static power from all sources in each input state, and cell_leakage_power is the mean over the states.
- Pin capacitance is the charge drawn through the input over the swing, at 0.1 ns and 0.02 pF, the larger of all side states.
- Before any run, the characteriser reads the whole subcircuit of each cell. Its ports must be the cell's pins and supplies in order, every transistor needs four nodes, a kit model and a positive w and l, and every capacitor a positive value. When ngspice fails, the error repeats its first error line.
- Every figure handed on to a view must be a finite number. Delays, slews, capacitances and leakage must be positive, and only the internal energy may be negative (a falling output returns charge to the supply). zurin.characterise checks this before it writes its results, and zurin.liberty again on reading them, and either stops at the first bad figure with the cell, corner, arc, table point and figure. zurin.verilog refuses a specify entry that is not a positive delay.

The Verilog models in verilog/ are written by zurin.verilog from the hand-written models in models/ and the typical Liberty. Each specify delay is the cell_rise and cell_fall entry at an input slew of 0.03 ns and a load of 0.008 pF, about one inverter input and its wire.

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

Operating rules of the error-flagging cells
--------------------------------------------

zr_idff_1 and zr_eclk_1 are built (doc/idff.rst). The OR trees and the error latch are not. These rules bind the cluster, and each has a row in signoff/pending until a bench shows it.

- The clock stops low, and its high phase never exceeds 1 us.
- RESET_B of zr_idff_1 and zr_errlat_1 changes only while CLK is low, because a Q transition inside the window is flagged like a data edge.

- The RESET_B pulse of zr_errlat_1 starts after S has fallen, that is, after PCK has fallen and the trees are precharged, and it ends before the next CLK rise. The system reads Q just before the pulse. Set dominance protects an error only while S is high, so a clear that outlasts S would otherwise drop an error that arrived during the clear.
- CLK has a minimum high phase of T_PC and a minimum low phase of T_PC plus the tree precharge time. A shorter low phase leaves PCK with no usable precharge, and a shorter high phase lets PCK fall and rise again in the middle of evaluate. Both minima go into the Liberty view of zr_eclk_1 as minimum pulse widths on CLK, and the tree bench runs at both limits.
- The detection window and its guard bands are fixed times for each corner, published in this datasheet. The window bench counts missed and false flags against these fixed times in every run and every mismatch sample, never against a window found from the flags of the circuit under test.
- The Verilog models of zr_dynor4_1 and zr_dynor4c_1 set Y when any input is high while CLK is high and hold it until CLK falls, as the circuit does. The model is compared with the extracted netlist on a sequence where an input falls during evaluate.
