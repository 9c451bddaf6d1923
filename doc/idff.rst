Error-detecting register and clock generator
=============================================

zr_idff_1 is the flip-flop of the iRazor paper (iRazor: Current-Based Error Detection and Correction Scheme for PVT Variation in 40-nm ARM Cortex-R4 Processor, Sections III and IV): a clocked CMOS latch whose input tristate and storage inverter pull down into a virtual ground, with a three-transistor current detector on that ground. zr_eclk_1 makes the three clocks that a cluster of up to eight registers and its OR trees share. This note gives the circuits as drawn, the sizes we chose, and the margins measured on the extracted netlists.

zr_idff_1
---------

The latch is transparent while CLK is high. The input tristate drives the storage node sn, the storage inverter drives Q from sn, and a clocked feedback stage holds sn while the latch is closed. The NMOS sources of the input tristate and of the storage inverter sit on the virtual ground vvss, which the footer grounds while CTL is high. While CTL is low, vvss floats, a data edge charges it, and the skewed inverter pulls errn low. One more inverter drives ERR high for the first tree level.

The local clock is a NAND of CLK and RESET_B followed by an inverter (ckn and ckp). RESET_B low therefore closes the input tristate, the clear PMOS pulls sn high, and an NMOS in the feedback stack cuts the feedback, so Q clears whatever CLK and D do and no static path remains. The plan's local inverter clocked the tristate on CLK alone, and with CLK and D high its 1.00 um NMOS stack held sn low against the 0.30 um clear PMOS (see the design review, I1).

.. list-table:: Devices of zr_idff_1 (W/L in um, schematics/zr_idff_1.spice)
   :header-rows: 1

   * - Stage
     - NMOS
     - PMOS
   * - local clock NAND (CLK, RESET_B)
     - 0.45/0.13, two in series
     - 0.30/0.13, two in parallel
   * - local clock inverter (ckn to ckp)
     - 0.30/0.13
     - 0.45/0.13
   * - input tristate (D, clocked)
     - 1.00/0.13, two in series on vvss
     - 0.70/0.13, two in series
   * - storage inverter (sn to Q)
     - 1.00/0.13 on vvss
     - 0.70/0.13, four fingers
   * - feedback (Q, clocked, RESET_B)
     - 0.15/0.13, three in series
     - 0.15/0.13, two in series
   * - clear
     - (in the feedback stack)
     - 0.30/0.13
   * - footer (CTL)
     - 1.00/0.13
     -
   * - skewed inverter (vvss to errn)
     - 1.00/0.13
     - 0.15/0.50
   * - error inverter (errn to ERR)
     - 0.45/0.13
     - 0.94/0.13

The storage PMOS is 2.80 um in four fingers. The plan's run used 2.82 um in three fingers of 0.94 um. Four fingers of 0.70 um leave free Activ below the fingers for the Metal1 that joins the two Q drains. The width is what matters, because a falling D inside the window is detected only through the charge that Q pushes into vvss (design review, M5), and the margin run below has no load on Q.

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
     - 29
     - 70.157
     - D, CLK, CTL, RESET_B, Q, ERR
   * - zr_eclk_1
     - 33
     - 79.834
     - CLK, CKL, CTL, PCK

Every N-P connection of the row crosses the two middle ring stripes on Metal1, and each of the six pins of zr_idff_1 takes two Metal2 tracks of the pin band, so the band and not the devices sets the width. zr_idff_1 carries five internal nets on Metal2 (ckn, ckp, RESET_B, sn and vvss), which its LEF gives as obstructions. zr_eclk_1 joins its three CLK legs by a GatPoly run in the gap between the middle stripes and needs no Metal2.

The sensitive nodes of zr_idff_1 are labelled on Metal1 in the top cell, for the hardening deck and the critical charge study: sn (the storage node), vvss and errn. Q, the other storage node, is a pin and carries its pin label.

Margins after extraction
------------------------

benches/margins.py simulates one cluster: zr_eclk_1 driving eight zr_idff_1 on CKL and CTL and three domino clock pins on PCK, each clock net with 50 um of Metal2 (4.651 fF, from the Metal2 width, area and edge capacitance of the kit's technology LEF). The domino pins are stand-in gate loads (a 2.00 um foot in two fingers and a 0.50 um precharge PMOS) until zr_dynor4_1 exists, and each ERR drives a 0.80 um NMOS gate. Q is unloaded. The clock is 5 ns with 50% duty. The in-window edges sit in the middle of the detection window at the D pin, halfway between the CTL fall and the latest edge that still raises a full flag.

The figures below are from benches/margins.txt, written by ``make`` (benches/margins.py on build/extracted) and compared with the rebuilt report by signoff's rebuilt check. The same script on the committed schematics (``python3 benches/margins.py schematics``) meets every margin as well, with T_FR of 421 ps at tt and 645 ps at ss, so extraction adds 27% and 31% to it.

.. list-table:: Clock delays after extraction (ps)
   :header-rows: 1

   * - Delay
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - T_FR, CLK rise to CTL fall
     - 534.0
     - 845.3
   * - T_BK, CLK fall to CKL fall
     - 518.0
     - 837.9
   * - T_PC, CLK fall to PCK fall
     - 668.8
     - 1083.9
   * - clock-to-Q from CKL, rising and falling Q
     - 267.6, 288.1
     - 440.6, 470.4
   * - t_det, D edge to errn, rising and falling D
     - 347.5, 480.5
     - 659.5, 816.4

.. list-table:: Margins after extraction
   :header-rows: 1

   * - Margin
     - Limit
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - vvss peak in the window above the skewed inverter threshold (DR3, M5)
     - at least 100 mV
     - 176.6 mV
     - 156.0 mV
   * - threshold below the vvss bump of a quiet clock edge (DR3)
     - at least 100 mV
     - 451.2 mV
     - 393.8 mV
   * - CTL fall after vvss is back under 50 mV (M7)
     - positive
     - 129.4 ps
     - 212.4 ps
   * - CKL fall after the latest flagged edge completes, plus setup (DR4)
     - positive
     - 556.7 ps
     - 906.1 ps
   * - PCK fall after ERR reaches 90%, plus two tree levels and the latch set (DR2)
     - positive
     - 432.2 ps
     - 665.0 ps
   * - ERR with CLK held high for 1 us and no data edge (DR7)
     - below 10% of VDD
     - 0.1 mV
     - 0.1 mV

Both in-window edges raise ERR past 90% of VDD at both corners. The skewed inverter threshold is 451.7 mV at tt and 403.6 mV at ss, and the vvss peaks are 720.3 and 628.2 mV (rising and falling D) at tt and 577.2 and 559.6 mV at ss. The tree budget of the DR2 margin (110 ps at tt, 190 ps at ss) is the design review's figure and stands in until the tree cells exist.

The clear is a bench of the sign-off run (benches/clear.sp): with D high, a register that holds a one is cleared with CLK high and with CLK low. Q falls below 10% of VDD and the supply current stays at leakage (under 10 nA at both corners), against the rows idff_clear_held, idff_clear_cleared and idff_clear_current of signoff/zurin.toml.

Still to come
-------------

- The window bench with its declared window and guard bands, and the Liberty view of zr_idff_1 (next issue).
- The tree bench, once zr_dynor4_1, zr_dynor4c_1 and zr_errlat_1 exist, which replaces the stand-in tree budget.
- OpenSTA on flagreg8 through the domino checks.
