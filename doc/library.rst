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
     - pin band, Metal1 pin bars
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

Pins are on Metal1. Every signal pin is a horizontal bar, 0.26 um high, in the band between the two middle ring stripes. Each bar takes a legal Via1 (0.19 um, with 0.01 um enclosure and a 0.05 um end cap) on at least two Metal2 tracks. Gate and drain connections cross the middle stripes on Metal1, because GatPoly over the ring Activ would form a transistor.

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

The areas are the figures ``CELL.area_um2`` of the sign-off run made by ``make test`` (signoff 1.6c, check lvs). zr_inv_2 takes 12.096 um2 against 7.2576 um2 for sg13g2_inv_2, 1.67 times as much. The difference comes from the guard rings and the taller row. The rings cost one site of width (two half stripes and their Activ spacing) and the row is 1.26 um taller than the kit's 3.78 um.

zr_tap carries a column of contacts on each tie with a Metal1 strap to its rail. Because it also ends a row, its NWell reaches 0.24 um and its ptap pSD 0.03 um past the cell boundary, which meets the kit's enclosure rules at the row end and overlaps the same layers of the neighbouring cell.

The LEF views give each input its gate area and each output its drain area (ANTENNAGATEAREA and ANTENNADIFFAREA), measured from the layout by the LEF writer.

Operating rules for the cells to come
-------------------------------------

The error-flagging cells are not built yet. These rules bind them when they are, and each has a row in signoff/pending until a bench shows it.

- The RESET_B pulse of zr_errlat_1 starts after S has fallen, that is, after PCK has fallen and the trees are precharged, and it ends before the next CLK rise. The system reads Q just before the pulse. Set dominance protects an error only while S is high, so a clear that outlasts S would otherwise drop an error that arrived during the clear.
- CLK has a minimum high phase of T_PC and a minimum low phase of T_PC plus the tree precharge time. A shorter low phase leaves PCK with no usable precharge, and a shorter high phase lets PCK fall and rise again in the middle of evaluate. Both minima go into the Liberty view of zr_eclk_1 as minimum pulse widths on CLK, and the tree bench runs at both limits.
- The detection window and its guard bands are fixed times for each corner, published in this datasheet. The window bench counts missed and false flags against these fixed times in every run and every mismatch sample, never against a window found from the flags of the circuit under test.
- The Verilog models of zr_dynor4_1 and zr_dynor4c_1 set Y when any input is high while CLK is high and hold it until CLK falls, as the circuit does. The model is compared with the extracted netlist on a sequence where an input falls during evaluate.
