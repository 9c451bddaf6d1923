Routed test block
=================

The block ``chains`` holds eight chains of sixteen zr_inv_2, each from an input ``a[i]`` to an output ``y[i]``, and one cluster of zr_eclk_1 driving the CLK and CTL pins of eight zr_idff_1 (``register0`` to ``register7``) from the ports ``clk``, ``reset_b`` and ``d[7:0]``, with Q, ERR and PCK on ports. It is the block that we place and route with our own row cells, and it will grow into flagreg8 as the tree cells are built. ``signoff run signoff/zurin.toml`` checks its GDS against the kit DRC and LVS in the routed check.

``make`` builds the block after the cells, and every output goes to build/block/. The two short reports access.txt and timing.txt are committed in block/, and signoff compares them with the rebuilt ones.

.. list-table::
   :header-rows: 1

   * - Step
     - Tool
     - Writes
   * - block/flow.tcl
     - OpenROAD
     - chains.odb, chains.def, chains.v (taps and fillers left out), chains.spef, chains.access
   * - block/merge.py
     - KLayout
     - chains.gds
   * - zurin.access
     - Python
     - access.txt
   * - block/sta.tcl
     - OpenSTA
     - timing.txt

Floorplan and routing
---------------------

The core has 8 rows, each as long as the cell area needs at 60% utilisation before taps (189 ZurinSite sites with today's netlist), with a margin of 10 sites at the sides and one row height at the top and bottom. The site LEF is read before the cell LEFs, because the cells otherwise lose their site (ODB-0186). Metal1 and Metal2 tracks are made from the template entries of tech/rules.toml and counted from the core origin, so every placed cell sees its pins on the same tracks as in its own frame. The upper layers keep the pitches of the kit's technology LEF.

zr_tap is placed at both ends of every row and as a tap every 20 um along each row (``tapcell -distance 10``, a checkerboard spacing). It must stay at the row ends, because the other cells stop their NWell and pSD at their edges and an open row end breaks NW.e, pSD.a and pSD.c1.

VDD and VSS run on the Metal1 rails and are tied to vertical Metal4 straps (0.96 um wide, 20.16 um pitch), which are also the supply pins of the block. Signal pins are on Metal2 and Metal3 at the die edge. Gaps are filled with zr_fill_4 and zr_fill_1, so the block uses every row cell. Signals are routed on Metal2 to Metal5 with two threads (one on a single core) and the fixed seed 17, and the flow stops if the detailed router leaves any violation. Parasitics are extracted by OpenROAD with the RC rules of the IHP platform of the flow scripts (rcx_patterns.rules).

Access points
-------------

The router keeps one set of access points for each placement pattern of a master, here one for each row orientation (R0 and MX). After every other output is written, the flow finds each pattern's set by clearing the patterns one at a time, because the database interface gives all points as one list, and writes every point as an offset from the placed cell's origin in its placed orientation. zurin.access counts, for each signal pin in the cell LEFs and each pattern, the distinct points and those with x on a Metal2 track and y on a Metal1 track. It fails when a pin has fewer than two such points in any pattern, when a pin has no point at all, and when the file is missing or holds a line that it cannot read.

Timing
------

Nothing in the block is a timed register yet, so block/chains.sdc times it port to port against a virtual clock of 4 ns, with 0.4 ns of input and output delay, zr_inv_2 as the input driver and 10 fF on each output. The chains and the path from clk to pck through zr_eclk_1 are separate path groups. sta.tcl reads the Liberty views of both corners from build/lib, the routed netlist and the extracted parasitics, and stops if any signal net lacks parasitics. The report gives the worst path of each group at each corner, followed by the full paths with their slews and loads.

zr_idff_1 now has its Liberty view, so OpenSTA times CLK through CTL of zr_eclk_1 to ERR of each register, which forms a third path group. The SDC defines no clock at CKL, so the latches are not clocked and no path into D or out of Q is timed. Those wait for the SDC of flagreg8, which clocks the registers and holds their data to the window end. sta.tcl stops on a black box, and timing.txt lists the ports and pins that start or end no timed path (reset_b, q and the D pins of the registers). Each ERR drives its port through about 6 fF of wire into the 10 fF of set_load, 16 fF in all, past the 6 fF max_capacitance of ERR, so OpenSTA extrapolates its tables on these paths and nothing in this test block bounds them. In flagreg8 ERR drives a tree input next to the register (design review, W3).

Results
-------

The figures below come from ``make`` on this machine (OpenROAD 26Q2, two threads).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Instances
     - 128 zr_inv_2, 8 zr_idff_1, 1 zr_eclk_1, 63 zr_tap (16 at row ends), 110 zr_fill_4, 144 zr_fill_1
   * - Utilisation
     - 64% (as OpenROAD reports it after placement)
   * - Die
     - 100.32 by 50.40 um
   * - Detailed routing violations
     - 0
   * - Access points on both grids, in each placed orientation
     - zr_inv_2 A 5 of 5 and Y 11 of 11 and zr_idff_1 2 on D and CTL and 3 to 11 on its other pins, in R0 and MX. zr_eclk_1 has 5 to 10 on each pin in R0, the orientation of its one instance, and was not placed in MX (block/access.txt).
   * - Worst slack of the chains, typ_1p20V_25C and slow_1p08V_125C
     - 2.746 ns and 2.472 ns, both on a[2] to y[2]
   * - Slack from clk to pck, typ_1p20V_25C and slow_1p08V_125C
     - 2.514 ns and 2.072 ns
   * - Slack from clk to ERR of a register, typ_1p20V_25C and slow_1p08V_125C
     - 2.497 ns and 1.970 ns, on err[5]

A hand lookup of the typical and slow Liberty tables at the slew and load of the third stage of the worst path gives the stage delay that OpenSTA reports within 1% (tests/test_block.py).
