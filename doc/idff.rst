Error-detecting register and clock generator
=============================================

zr_idff_1 is the flip-flop of the iRazor paper (iRazor: Current-Based Error Detection and Correction Scheme for PVT Variation in 40-nm ARM Cortex-R4 Processor, Sections III and IV): a clocked CMOS latch whose input tristate and storage inverter pull down into a virtual ground, with a three-transistor current detector on that ground. zr_eclk_1 makes the three clocks that a cluster of up to eight registers and its OR trees share. This note gives the circuits as drawn, the sizes we chose, and the margins measured on the extracted netlists.

zr_idff_1
---------

The latch is transparent while CLK is high. The input tristate drives the storage node sn, the storage inverter drives the internal node qi from sn, and a clocked feedback stage driven by qi holds sn while the latch is closed. The NMOS sources of the input tristate and of the storage inverter sit on the virtual ground vvss, which the footer grounds while CTL is high. While CTL is low, vvss floats, a data edge charges it, and the skewed inverter pulls errn low. A chain of three inverters turns errn into ERR for the first tree level. The first of them has a weak NMOS and switches high, so a slowly falling errn still gives a full ERR pulse, and the last one drives the wire to the tree.

The skewed inverter NMOS has a 0.30 um gate. The kit's lv NMOS has its highest threshold at the shortest gate, and on ss models at 25 C a 1.00/0.30 um device carries 5.5 times the current of a 1.00/0.13 um one at 0.47 V on its gate, for 2.3 times the gate area on vvss. Its switching point against the 0.15/0.50 um PMOS is 381 mV on slow silicon at 1.08 V and 25 C, where the 0.13 um gate gave 458 mV, and 322 mV at 125 C (404 mV before). The in-window vvss level on cold slow silicon is about 480 mV, so the short gate left too little margin for a flag before CTL rose. Three 1.00/0.13 um fingers lowered the switching point less and loaded vvss more, and flagged fewer edges there. These figures are from DC sweeps of the two devices alone and from runs of the extracted cluster that are not kept in the repository.

Q has an output inverter of its own, on VSS, with its input on sn. No charge from the load on Q can reach vvss, so the flag does not depend on what the user connects to Q. The first drawn cell drove Q from the storage inverter, and a falling Q that was still moving when CTL fell emptied its load into vvss: on the extracted cluster with on-time data, ERR reached 0.71 V at tt with 28 fF on Q (design review, M11).

A falling D inside the window is detected through the charge that qi pushes into vvss through the storage NMOS. qi carries a fixed gate capacitor for that (an NMOS of 1.00/0.35 um with source, drain and body on VSS), because the same charge from a wide storage PMOS would load sn and slow the latch. With the capacitor, the storage PMOS is a single 0.70 um finger.

The local clock is a NAND of CLK and RESET_B followed by an inverter (ckn and ckp). RESET_B low therefore closes the input tristate, the clear PMOS pulls sn high, and an NMOS in the feedback stack cuts the feedback, so Q clears whatever CLK and D do and no static path remains. The plan's local inverter clocked the tristate on CLK alone, and with CLK and D high its 1.00 um NMOS stack held sn low against the 0.30 um clear PMOS (see the design review, I1).

.. list-table:: Devices of zr_idff_1 (W/L in um, schematics/zr_idff_1.spice)
   :header-rows: 1

   * - Stage
     - NMOS
     - PMOS
   * - local clock NAND (CLK, RESET_B)
     - 0.70/0.13, two in series
     - 0.30/0.13, two in parallel
   * - local clock inverter (ckn to ckp)
     - 0.60/0.13
     - 0.94/0.13
   * - input tristate (D, clocked)
     - 1.00/0.13, two in series on vvss
     - 0.94/0.13, two in series
   * - storage inverter (sn to qi)
     - 1.00/0.13 on vvss
     - 0.70/0.13
   * - charge on qi
     - 1.00/0.35, gate capacitor on VSS
     -
   * - output stage (sn to Q)
     - 0.70/0.13 on VSS
     - 0.70/0.13, two fingers
   * - feedback (qi, clocked, RESET_B)
     - 0.15/0.13, three in series
     - 0.15/0.13, two in series
   * - clear
     - (in the feedback stack)
     - 0.30/0.13
   * - footer (CTL)
     - 1.00/0.13
     -
   * - skewed inverter (vvss to errn)
     - 1.00/0.30
     - 0.15/0.50
   * - first error inverter (errn to e1)
     - 0.15/0.13
     - 0.50/0.13
   * - second error inverter (e1 to e2)
     - 0.30/0.13
     - 0.50/0.13
   * - output error inverter (e2 to ERR)
     - 0.45/0.13
     - 0.94/0.13

The first drawn cell had 25 devices, with a storage PMOS of 2.80 um in four fingers driving Q. The sizes above came from sizing runs of the schematic cluster, whose decks are not kept in the repository. In those runs a storage PMOS of two 0.70 um fingers without the capacitor left 75 mV of falling-D margin at ss (vvss 0.479 V against the 0.404 V threshold) and ERR reached only 0.64 V, so that edge was not flagged. The capacitor restores the margin with less load on sn than the wide PMOS had. The tristate PMOS grew from 0.70 to 0.94 um, and the local clock from a 0.45 um NAND stack and a 0.30/0.45 um inverter to the sizes above, after the clock-to-Q comparison below showed where the time went.

zr_eclk_1
---------

A delay line of six inverters (d1 to d6, 0.30/0.20 um for both devices) delays CLK. CTL is the NAND of CLK and d4, so it falls T_FR after CLK rises and rises as soon as CLK falls. CKL is CLK ORed with d4 (a NOR and an inverter), so it rises with CLK and falls T_BK after CLK falls. PCK is CLK ORed with d6, falling T_PC after CLK falls. Each NAND device is two fingers, 2 x 0.94 um PMOS per input and 2 x 1.00 um NMOS at each series position, with d4 next to CTL and CLK next to VSS, so that CTL stays under 0.5 ns of transition into 0.12 pF at the slow corner and no node is left floating when CLK falls. The output inverters of CKL and PCK are 2 x 0.94 um PMOS over 2 x 0.50 um NMOS.

The first delay line was 0.15/0.30 um. In a margin run on its first extracted layout each delay node carried 1.4 to 1.5 fF of wiring and d4 3.5 fF, and T_FR at the slow corner was 1658 ps against 1028 ps on the schematic. That closed the window at ss, so the delay devices are now twice as wide and shorter (design review, I2).

Layout
------

Both cells are drawn on the row template with the transistor primitive of zurin/draw.py. Narrow fingers (under 0.30 um) get a square of Activ around each contact, and their gates keep Gat.d from it.

.. list-table::
   :header-rows: 1

   * - Cell
     - Sites
     - Area (um2)
     - Pins
   * - zr_idff_1
     - 37
     - 89.510
     - D, CLK, CTL, RESET_B, Q, ERR
   * - zr_eclk_1
     - 33
     - 79.834
     - CLK, CKL, CTL, PCK

Every N-P connection of the row crosses the two middle ring stripes on Metal1, and each of the six pins of zr_idff_1 takes two Metal2 tracks of the pin band. The output stage and the charge gate on qi sit at the right end of the row, after the error chain. sn reaches the output stage on its Metal2 lane (3.7 to 16.0 um) and qi reaches the charge gate on a lane of its own under the pin bars. zr_idff_1 carries six internal nets on Metal2 (ckn, ckp, RESET_B, sn, qi and vvss), which its LEF gives as obstructions. zr_eclk_1 joins its three CLK legs by a GatPoly run in the gap between the middle stripes and needs no Metal2.

The sensitive nodes of zr_idff_1 are labelled on Metal1 in the top cell, for the hardening deck and the critical charge study: sn and qi (the two storage nodes), vvss and errn.

Margins after extraction
------------------------

benches/margins.py simulates one cluster: zr_eclk_1 driving eight zr_idff_1 on CKL and CTL and three domino clock pins on PCK, each clock net with 50 um of Metal2 (4.651 fF, from the Metal2 width, area and edge capacitance of the kit's technology LEF). The domino pins are stand-in gate loads (a 2.00 um foot in two fingers and a 0.50 um precharge PMOS) until zr_dynor4_1 exists, and each ERR drives a 0.80 um NMOS gate. Every Q carries 147.5 fF, the largest load that the Q load sweep below allows, except in the sweep itself, which sets its own loads. The clock is 5 ns with 50% duty. The in-window edges sit in the middle of the detection window at the D pin, halfway between the CTL fall and the latest edge that still raises a full flag.

The figures below are from benches/margins.txt, written by ``make`` (benches/margins.py on build/extracted) and compared with the rebuilt report by signoff's rebuilt check. The same script on the committed schematics (``python3 benches/margins.py schematics``) meets every margin as well, with T_FR of 421 ps at tt and 645 ps at ss, so extraction adds 27% and 31% to it.

The script reads both netlists whole before any run, as the characteriser does (doc/library.rst). It also places every measured edge before it judges: each CLK edge within a ramp of where the source puts it, each edge of CKL, CTL, PCK and Q after the CLK edge that drives it and before the next one, each crossing that a D edge causes after that edge and before the end of the run, and each Q transition of the load sweep positive and shorter than a half period. A figure outside its range stops the script with the run and the edge, because a measure taken on the wrong edge can leave a margin almost unchanged while its parts are a phase off.

.. list-table:: Clock delays after extraction (ps)
   :header-rows: 1

   * - Delay
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - T_FR, CLK rise to CTL fall
     - 534.8
     - 846.6
   * - T_BK, CLK fall to CKL fall
     - 523.4
     - 846.3
   * - T_PC, CLK fall to PCK fall
     - 668.9
     - 1083.9
   * - clock-to-Q from CKL, rising and falling Q
     - 579.7, 646.4 (147.5 fF on Q)
     - 923.8, 1057.6 (147.5 fF on Q)
   * - t_det, D edge to errn, rising and falling D
     - 236.1, 352.1
     - 408.0, 569.5

.. list-table:: Margins after extraction
   :header-rows: 1

   * - Margin
     - Limit
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - vvss peak in the window above the skewed inverter threshold (DR3, M5)
     - at least 100 mV
     - 287.4 mV
     - 214.8 mV
   * - threshold below the vvss bump of a quiet clock edge (DR3)
     - at least 100 mV
     - 327.5 mV
     - 276.1 mV
   * - CTL fall after vvss is back under 50 mV (M7)
     - positive
     - missed (vvss at 49 mV, see below)
     - 207.5 ps
   * - CKL fall after the latest flagged edge completes, plus setup (DR4, R4-2)
     - positive
     - 348.8 ps
     - 565.8 ps
   * - PCK fall after ERR reaches 90%, plus two tree levels and the latch set (DR2)
     - positive
     - 345.4 ps
     - 472.5 ps
   * - ERR with CLK held high for 1 us and no data edge (DR7)
     - below 10% of VDD
     - 0.5 mV
     - 0.5 mV

Both in-window edges raise ERR past 90% of VDD at both corners. The skewed inverter threshold is 376.3 mV at tt and 322.4 mV at ss, and the vvss peaks are 663.8 and 682.9 mV (rising and falling D) at tt and 537.2 and 567.0 mV at ss. The peak is read from the CTL fall to the CLK fall, because the rising CTL couples into vvss through the footer and would add a bump that the skewed inverter does not see for long. A rising D now sets the detection margin at both corners, because the charge gate on qi gives a falling D more charge than Q did. The back margin takes the sn and Q crossings of the latest flagged edge, each with its setup to the CKL fall, and the last qi crossing, which has no setup credit. qi settles last for both polarities, 122 ps (tt) and 203 ps (ss) after CTL rises for a rising D, because it is charged through the single 0.70 um storage PMOS into the charge gate.

The front margin is missed at tt with 147.5 fF on Q. Q then takes 580 ps from CKL to rise, so it is still rising when CTL falls 535 ps after the CLK rise, and through the gate-drain capacitance of the output stage it holds sn, and through the open tristate vvss, at about 49 mV. vvss therefore does not drop back under the 50 mV recovery level before the window opens, although it stays 328 mV below the skewed inverter threshold (the quiet margin) and ERR does not move. With Q unloaded the same margin was 118.4 ps at tt and 198.3 ps at ss. The row plan:margin:front in signoff/pending holds the miss. A lower largest Q load, or a later T_FR, would restore the margin. The tree budget of the DR2 margin (110 ps at tt, 190 ps at ss) is the design review's figure and stands in until the tree cells exist.

The Q load sweep puts the same capacitor on the Q of all eight registers, gives every register on-time data of both polarities, and steps the load from 0 to 120 fF at both corners and on to 200 fF at ss. ERR stays at 1.6 mV or less at every load and corner, so no load on Q reaches the detector. The largest load is therefore set by the Q transition against the library's max_transition of 0.8 ns at ss.

.. list-table:: Q load (benches/margins.txt, lines q_load, q_load_max, window_rise and output_stage)
   :header-rows: 1

   * - Figure
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - Q rise and fall (20 to 80%) at 120 fF
     - 389.4, 398.0 ps
     - 604.5, 657.8 ps
   * - largest Q load, falling Q within 0.8 ns at ss
     -
     - 147.5 fF (799.2 ps)
   * - the next load of the search
     -
     - 150 fF (812.1 ps, past the limit)
   * - sn gate charge of the output stage over the swing
     - 2.933 fF
     - 2.800 fF
   * - qi gate charge of its capacitor over the swing
     - 3.273 fF
     - 3.042 fF
   * - wiring capacitance on sn, qi and Q in the extracted netlist
     - 5.429, 3.157, 0.641 fF
     - same
   * - rising D 200 ps into the window: sn, and Q in the middle of the window
     - 719.2 mV, 9.5 mV
     - 710.0 mV, -0.2 mV
   * - supply current of that register while the window is open
     - 10.9 uA
     - 6.8 uA

The gate charges are measured on the extracted devices alone, each gate ramped from 0 to VDD, so they leave out the drains and the feedback gates on the same nets. At tt, qi thus carries about 6.4 fF from its wiring and its capacitor alone, a fixed load that no load on Q can change. The maximum capacitance of Q is 147.5 fF, which the Liberty view of zr_idff_1 states as the last load of its Q tables. During an in-window rising D, sn rests about a threshold above vvss (0.72 V), so Q keeps its old value until CTL rises and the latch completes. Q is valid only after that, and the register draws the supply current in the table while vvss is raised and qi sits between the rails.

The clear is a bench of the sign-off run (benches/clear.sp): with D high, a register that holds a one is cleared with CLK high, with CLK low, and over three running clock cycles with the window opened in each. Q falls below 10% of VDD, the supply current stays at leakage (8.8 nA at tt and 14.6 nA at ss, the largest of the three cases, with 147.5 fF on each Q and 6 fF on each ERR) and ERR stays under 0.1% of VDD, against the rows idff_clear_held, idff_clear_cleared, idff_clear_quiet and idff_clear_current of signoff/zurin.toml (``signoff sim signoff/zurin.toml clear`` on the extracted netlist). The local NAND of CLK and RESET_B stays in the register for this reason. With the plan's local inverter in its place, the same deck on the schematic reads Q at VDD, 62.7 uA of supply current and ERR at VDD over the running cycles (design review, R3-1).

Detection window
----------------

benches/window_edges.py finds, on the same extracted cluster, the D edge times at which ERR first and last reaches 10% and 90% of VDD, by bisection with a fixed number of steps (1.0 ps at the front, 0.3 to 0.4 ps at the back). ``make`` writes the report, and signoff's rebuilt check compares it with benches/window.txt. The guard bands are the specification's window_guard_front and window_guard_back rows (at most 200 ps each). Every Q carries 147.5 fF. The window bench of the sign-off run takes the declared window from these edges and their spread over mismatch, and judges every flag against it (Zurin cell library, Detection window).

.. list-table:: Window between the 90% edges, common to both polarities, and the widest guard band
   :header-rows: 1

   * - Figure
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - window opening, latest 90% front edge after the CLK rise
     - 404.8 ps
     - 642.0 ps
   * - window end, earliest 90% back edge
     - 2191.9 ps
     - 1986.2 ps
   * - common window
     - 1787.1 ps (71.5% of the half period)
     - 1344.2 ps (53.8%)
   * - back guard band, rising D
     - 5.9 ps
     - 11.4 ps

The change of Q and of the local clock moved these figures as follows. Both columns have Q unloaded, as the first drawn cell was run: the earlier values are benches/margins.py and benches/window_edges.py run on the layout of the first drawn cell, extracted the same way, and the later ones are the committed reports of commit 942321a, before the benches put 147.5 fF on every Q.

.. list-table:: First drawn cell against the present one, extracted
   :header-rows: 1

   * - Figure
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - detection margin (mV)
     - 176.6 to 260.9
     - 156.0 to 169.0
   * - t_det of a falling D (ps)
     - 480.5 to 437.8
     - 816.4 to 739.2
   * - front margin, CTL fall after vvss recovery (ps)
     - 129.4 to 118.4
     - 212.4 to 198.3
   * - common window (ps)
     - 1606.5 to 1676.7
     - 997.4 to 1122.0
   * - back guard band, rising D (ps)
     - 91.7 to 92.5
     - 189.8 to 193.5

The window is wider at both corners. The front margin fell by 11 and 14 ps, because qi now carries more charge into vvss after an on-time falling D, and it stays positive. The back guard band of a rising D at ss grew by 3.7 ps and stays 6.5 ps inside its limit. That is against the aim of the change, which was to leave the band as it was. Runs of the same script on copies of the extracted netlist with one device or load changed at a time gave 193.2 ps with the storage PMOS doubled, 193.5 ps with the tristate PMOS back at 0.70 um, 193.5 ps with the wiring on sn cut by 45%, and 192.2 ps with the capacitor on qi narrowed to 0.60 um. The capacitor takes charge from vvss through the storage NMOS while qi is still low after a rising D, which explains about a third of the growth. We have not found the cause of the rest, and a narrower capacitor would cost falling-D margin and window width. It is the figure to watch in the window bench over mismatch. The window common to both polarities of the first drawn cell had been put at 1634 ps (tt) and 1055 ps (ss) in the design review (M13). That figure took the window opening at the vvss recovery time, where an edge does not yet raise a full flag, and benches/window_edges.py opens it at the first edge that does.

Setup and hold against the user's clock
---------------------------------------

The user clocks the cluster at the CLK pin of zr_eclk_1. The latch of zr_idff_1 is open from the CLK rise until its local clock closes, after CKL falls T_BK after the CLK fall, so the register takes data much later than a flip-flop would and must hold it just as long. The capture lines of benches/window.txt give the latest D edge that Q still takes at the end of the cycle, found by bisection (resolution 3.3 to 3.9 ps), with 147.5 fF on Q. The times below are measured from the CLK rise at the pin of zr_eclk_1, 5 ns clock with 50% duty.

.. list-table:: D against the CLK pin of zr_eclk_1 (ps after the CLK rise)
   :header-rows: 1

   * - Limit
     - D
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - captured without a flag (before the first 10% edge of the window)
     - rising, falling
     - 404.8, 309.1
     - 641.0, 489.6
   * - captured and flagged (inside the 90% edges)
     - rising, falling
     - 404.8 to 2296.7, 309.1 to 2191.9
     - 642.0 to 2123.4, 489.6 to 1986.2
   * - latest edge still captured
     - rising, falling
     - 3104.9, 2953.9
     - 3486.3, 3236.5
   * - hold: the next data must not reach D before
     - both
     - 3104.9
     - 3486.3

These limits hold for the 50 ps ramps on CLK and D with which benches/window_edges.py finds them. Slower edges move them, as they move the window (Zurin cell library, Detection window).

Data that arrives before the window opening is captured with no flag, so a path may borrow time past the CLK rise up to the first 10% edge of its polarity. Note that a falling D is flagged from 225 ps (tt) and 356 ps (ss) before the CTL fall, because qi empties into vvss after the footer has opened (design review, R4-3). An edge between the window end and the latest captured edge is captured without a flag, so a design using Zurin must make its data arrive before the window end at its margined corner.

The hold limit is the later of the two capture points, that of a rising D, 605 ps (tt) and 986 ps (ss) after the CLK fall. Next data of either polarity that arrives before it can still be taken: a rising D at 3.0 ns (tt) is captured although the falling one is not. A path launched by the same CLK rise must therefore take longer than 3.10 ns (tt) and 3.49 ns (ss) with a 5 ns clock, or the next data overwrites the captured value. Short paths into zr_idff_1 need delay cells, and the hold figure grows with the high time of the clock. Earlier versions of benches/window.txt gave the earlier capture point as the hold, 153 ps (tt) and 250 ps (ss) too early.

Beside sg13g2_dfrbp_1
---------------------

benches/kit_compare.py runs zr_idff_1 and the kit's sg13g2_dfrbp_1 in one run at both corners, each extracted by ``signoff extract`` (Magic, so both carry the same kind of parasitics), with the same ramps and loads. CLK and D ramps are 96.6 ps from 0 to 100% of VDD (58 ps between 20 and 80%), the clock is 5 ns with 50% duty, D is set up 0.5 ns before the CLK rise, and every Q carries the load. RESET_B is held high, and CTL of zr_idff_1 alone is held high. ``make`` writes the report and signoff's rebuilt check compares it with benches/kit_compare.txt.

The script runs three benches:

- sg13g2_dfrbp_1 alone, clocked at its CLK pin;
- zr_idff_1 alone, clocked at its own CLK pin like the kit flip-flop;
- zr_idff_1 in the cluster of the margin script, clocked at the CLK pin of zr_eclk_1, which is the clock that a user's timing sees. zr_eclk_1 has a supply of its own there, so that its energy can be shared out over the eight registers.

.. list-table:: Summary at typ_1p20V_25C, 4 fF on Q (benches/kit_compare.txt)
   :header-rows: 1

   * - Figure
     - sg13g2_dfrbp_1
     - zr_idff_1 alone
     - zr_idff_1 in the cluster, with an eighth of zr_eclk_1
   * - area (um2)
     - 52.618
     - 89.510 (1.70)
     - 99.490 (1.89)
   * - clock-to-Q, rising and falling Q (ps)
     - 187.8, 185.9
     - 229.2, 245.2
     - 347.0, 363.6
   * - setup and hold (ps)
     - 119.5, -116.4
     - 92.2, 50.8
     - -451.6, 604.7
   * - CLK pin capacitance (fF)
     - 3.318
     - 2.501
     - 1.931 (zr_eclk_1's CLK pin over eight)
   * - energy per cycle, D toggling and D held low (fJ)
     - 55.82, 21.53
     - 44.66, 22.25
     - 67.31, 44.91
   * - leakage, mean over the states (pW)
     - 545.6
     - 717.8
     - 799.3

With its share of zr_eclk_1 the register takes 1.89 times the area of the kit flip-flop, 1.67 to 1.99 times its clock-to-Q and 1.2 times its energy on a toggling D. Alone it comes within 1.42 times the clock-to-Q and spends a fifth less energy on a toggling D, so the shared clock generator and the path through CKL cost most of the difference in time and energy.

Area
~~~~

The areas are the SIZE of each LEF view: 17.76 by 5.04 um for zr_idff_1, 15.84 by 5.04 um for zr_eclk_1 and 13.92 by 3.78 um for sg13g2_dfrbp_1. They are the figures of the cells table in the Zurin cell library. The iRazor paper reports 4.3% of area over the flip-flop of its own library, which is context only and no goal here.

Clock-to-Q
~~~~~~~~~~

Clock-to-Q is given twice: from the CLK pin of zr_idff_1 alone, and from the CLK pin of zr_eclk_1 in the cluster, through CKL with a full cluster on it. The library's goal on the way to 1.11 is at most 1.5 times the kit flip-flop, judged on the cluster figure.

.. list-table:: Clock-to-Q in ps, ratio to sg13g2_dfrbp_1 in parentheses
   :header-rows: 1

   * - Corner, load
     - sg13g2_dfrbp_1, rising and falling Q
     - zr_idff_1 in the cluster, rising and falling Q
     - zr_idff_1 alone, rising and falling Q
   * - typ_1p20V_25C, 4 fF
     - 187.8, 185.9
     - 347.0 (1.85), 363.6 (1.96)
     - 229.2 (1.22), 245.2 (1.32)
   * - typ_1p20V_25C, 23.4 fF
     - 242.6, 230.9
     - 405.5 (1.67), 443.7 (1.92)
     - 287.7 (1.19), 325.4 (1.41)
   * - slow_1p08V_125C, 4 fF
     - 286.6, 288.8
     - 549.9 (1.92), 574.5 (1.99)
     - 363.1 (1.27), 387.0 (1.34)
   * - slow_1p08V_125C, 23.4 fF
     - 372.3, 363.2
     - 642.3 (1.73), 703.5 (1.94)
     - 455.8 (1.22), 516.1 (1.42)

.. list-table:: Where the time goes in the cluster at typ_1p20V_25C, 4 fF (ps)
   :header-rows: 1

   * - Part
     - Rising Q
     - Falling Q
   * - CLK to CKL in zr_eclk_1
     - 105.5
     - 105.5
   * - CKL to the local clock edge that opens the tristate (ckp rising, ckn falling)
     - 121.0
     - 66.5
   * - local clock edge to Q
     - 120.5
     - 191.6

The goal is not met, and the row plan:goal:idff_clock_to_q in signoff/pending holds the figure. Alone, zr_idff_1 stays within 1.42 of the kit flip-flop at every corner and load. The iRazor paper reports 11% of clock-to-Q over its library's flip-flop, again as context. The same script on the layout of the first drawn cell gave 378.4 and 411.1 ps at tt and 4 fF and a worst ratio of 2.265 (slow corner, falling Q), so the change gained 8 to 12%. Three parts would close the rest:

- The falling Q path charges sn through two 0.94 um PMOS in series, and sn carries 5.4 fF of wiring, most of it on its Metal2 lane beside the RESET_B lane and out to the output stage at the end of the row. benches/kit_compare.py on a copy of the extracted netlist with 45% less wiring on sn gave a worst ratio of 1.83, so a denser floorplan with less sn wiring is the largest single step.
- The local clock (a NAND and an inverter) takes 121 ps to ckp on the extracted cell against 92 ps on the schematic, because ckn and ckp run on Metal2 lanes across half the cell.
- CKL takes 105 ps from CLK because the shared inverter of zr_eclk_1 drives eight CLK pins and 50 um of wire.

Moving the local inverter into zr_eclk_1 would save a stage but needs a second clock net to every register, whose skew leaves half the tristate open at the close (design review, R3-3), so it is not done.

Setup and hold
~~~~~~~~~~~~~~

Both cells are judged by one criterion. A single D edge of one polarity is placed around the reference edge, and the step holds when Q has taken the new level half a period after that edge. A bisection of 10 steps between fixed ends finds the latest D edge that Q still takes, for each polarity, and both ends are run first and must fall on different sides. The setup is the earlier of the two latest edges before the reference edge, and the hold the later of the two after it. The reference edge is the CLK rise of sg13g2_dfrbp_1, the CLK fall of zr_idff_1 alone (the latch closing), and the CLK fall at the pin of zr_eclk_1 for the cluster. Every Q carries 4 fF.

.. list-table:: Latest D edge that Q takes, ps after the reference edge, and the setup and hold that follow
   :header-rows: 1

   * - Cell and reference edge
     - Span and resolution
     - typ_1p20V_25C, rising and falling D
     - typ_1p20V_25C, setup and hold
     - slow_1p08V_125C, rising and falling D
     - slow_1p08V_125C, setup and hold
   * - sg13g2_dfrbp_1, CLK rise
     - -400 to 400 ps, 0.8 ps
     - -116.4, -119.5
     - 119.5, -116.4
     - -194.5, -193.8
     - 194.5, -193.8
   * - zr_idff_1 alone, CLK fall
     - -400 to 400 ps, 0.8 ps
     - 50.8, -92.2
     - 92.2, 50.8
     - 80.5, -143.0
     - 143.0, 80.5
   * - zr_idff_1 in the cluster, CLK fall at zr_eclk_1
     - 0 to 1600 ps, 1.6 ps
     - 604.7, 451.6
     - -451.6, 604.7
     - 982.8, 739.1
     - -739.1, 982.8

With this criterion a single edge has no aperture, so the setup and hold of one polarity add up to zero and those of the cell to the spread between the polarities. The kit flip-flop has 3 ps of it at tt. zr_idff_1 takes a rising D 143 ps (tt) after the last falling D, because a falling D must charge sn through the two series PMOS of the tristate. The kit's typical Liberty allows for a push-out of clock-to-Q and gives 119.3 and 119.1 ps of setup and -62.5 and -36.3 ps of hold at this slew. The setup agrees with the extracted kit flip-flop within 3 ps, and on the kit's schematic netlist the latest edges of the bench lie between minus the setup and the hold of those tables (tests/test_kit_compare.py). The setup and recovery of the Liberty view of zr_idff_1 allow a push-out of clock-to-Q as well, while its hold and removal keep Q within 10% of its old rail (Zurin cell library, Views of zr_idff_1), so its constraints differ from these figures.

The cluster searches keep the options and time steps of the window edge script, which take a fifth of the time and move a capture by up to 5 ps against the options of the other runs. With the ramps and Q load of that script (50 ps and 147.5 fF) the same search takes D until 606.3 and 453.1 ps (tt) and 987.5 and 739.1 ps (ss) after the CLK fall, rising and falling. Each lies within the bisection interval of the capture lines of benches/window.txt, and the script stops if one does not (the window_check lines). With the kit's ramps and 4 fF the rising D is taken 1.6 ps (tt) and 4.7 ps (ss) earlier.

Clock pin capacitance
~~~~~~~~~~~~~~~~~~~~~

The CLK pin capacitance is the charge drawn through the pin over 1 ns from the start of each CLK ramp, divided by VDD, the larger over the rising and falling edge and over a cycle that raises Q and one that lowers it.

.. list-table:: CLK pin capacitance (fF)
   :header-rows: 1

   * - Cell
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - sg13g2_dfrbp_1
     - 3.318
     - 3.199
   * - zr_idff_1
     - 2.501
     - 2.433
   * - zr_eclk_1, and over eight registers
     - 15.448, 1.931
     - 15.048, 1.881

The CLK pin of zr_idff_1 drives the local NAND (0.70 um NMOS and 0.30 um PMOS), 2.09 fF of W L Cox from the oxide thickness of the kit's model cards, and its extracted wiring adds 0.68 fF, so the bench reads 0.90 of the hand figure. On the schematics, without wiring, the bench reads 0.93 (kit flip-flop) and 1.02 (zr_idff_1) of W L Cox. The user's clock tree charges the CLK pins, so this energy is not in the energy figures below. In the cluster the pins of zr_idff_1 are charged by zr_eclk_1 and are in its share.

Energy per cycle
~~~~~~~~~~~~~~~~

The energy is that drawn from the cell's supply over whole cycles: two cycles in which D toggles (Q rises in one and falls in the other), halved, and one cycle with D held low. The window starts 0.6 ns before the CLK rise of the first cycle, just before its D edge, with every node settled. The share of zr_eclk_1 is an eighth of the energy of its own supply in the cluster run, which drives CKL and CTL into eight registers and PCK into three domino pins, each with its 50 um of wire.

.. list-table:: Energy per cycle in fJ, ratio to sg13g2_dfrbp_1 in parentheses
   :header-rows: 1

   * - Corner, load, activity
     - sg13g2_dfrbp_1
     - zr_idff_1 alone
     - share of zr_eclk_1
     - zr_idff_1 with the share
   * - typ_1p20V_25C, 4 fF, D toggling
     - 55.82
     - 44.66 (0.80)
     - 22.65
     - 67.31 (1.21)
   * - typ_1p20V_25C, 4 fF, D held low
     - 21.53
     - 22.25 (1.03)
     - 22.66
     - 44.91 (2.09)
   * - typ_1p20V_25C, 23.4 fF, D toggling
     - 70.04
     - 58.81 (0.84)
     - 22.65
     - 81.46 (1.16)
   * - slow_1p08V_125C, 4 fF, D toggling
     - 45.21
     - 36.24 (0.80)
     - 18.01
     - 54.25 (1.20)
   * - slow_1p08V_125C, 4 fF, D held low
     - 17.51
     - 18.15 (1.04)
     - 18.02
     - 36.16 (2.07)
   * - slow_1p08V_125C, 23.4 fF, D toggling
     - 56.70
     - 47.71 (0.84)
     - 18.01
     - 65.72 (1.16)

Q rises once in two toggling cycles, so 19.4 fF more on Q must add C VDD\ :sup:`2` / 2 per cycle, 13.97 fJ at tt and 11.31 fJ at ss. The runs add 14.21 and 14.15 fJ at tt (kit flip-flop and zr_idff_1) and 11.49 and 11.47 fJ at ss, within 1.8%, and the script stops when the step is more than 10% off (the energy_check lines). With a quiet D the register and the kit flip-flop spend about the same, and the clock generator doubles it.

Leakage
~~~~~~~

Leakage is the static power from every source in each stable state with RESET_B high. Each state is an operating point of its own, in which a nodeset on the storage nodes places the stored Q, and the script reads Q back. The states of sg13g2_dfrbp_1 are every combination of CLK, D and Q. zr_idff_1 has CTL high and Q equal to D while CLK is high, so it has six states, and zr_eclk_1 has two.

.. list-table:: Leakage in pW, mean over the states
   :header-rows: 1

   * - Cell
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - sg13g2_dfrbp_1, 8 states
     - 545.6 (462.2 to 592.3)
     - 2782.6 (2262.3 to 3137.2)
   * - zr_idff_1, 6 states
     - 717.8 (612.8 to 832.0)
     - 4144.1 (3968.7 to 4350.5)
   * - zr_eclk_1, CLK low and high
     - 651.7
     - 3051.3
   * - zr_idff_1 with an eighth of zr_eclk_1
     - 799.3
     - 4525.5

Much of the leakage of zr_idff_1 is that of the skewed inverter NMOS, whose 0.30 um gate has the lower threshold that the detector needs. Alone, with its drain at VDD and gate and source at VSS, it leaks 166 pW at tt and 2070 pW at ss, against 29 and 191 pW for a 1.00/0.13 um device (operating points of the device alone on the kit's models).

benches/kit_compare.txt names each state. On the kit's schematic netlist every state of sg13g2_dfrbp_1 lies 9 to 11% below the leakage of the kit's typical Liberty, with the same lowest and highest state (tests/test_kit_compare.py).

Still to come
-------------

- The tree bench, once zr_dynor4_1, zr_dynor4c_1 and zr_errlat_1 exist, which replaces the stand-in tree budget.
- OpenSTA on flagreg8 through the domino checks.
- A denser floorplan of zr_idff_1 with the output stage beside the tristate, toward the clock-to-Q goal.
- The critical charge study, which strikes qi in both states and the clock outputs of zr_eclk_1 in the cluster.
