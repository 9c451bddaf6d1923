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
     - pending: window and tree benches with edges at the declared window end at ss, and OpenSTA on flagreg8.
   * - DR3
     - A long-channel PMOS that puts the skewed inverter threshold just above Vtn gives no flag at tt, because the VVss peak lands level with the threshold.
     - critical
     - Size for 100 mV of margin both ways at tt and ss, skew from a wide NMOS, PMOS length up to 0.5 um. A flag counts at 90% of VDD, a false flag at 10%.
     - pending: window bench at both corners and over 30 mismatch samples.
   * - DR4
     - A rising D inside the window does not reach Q while CTL is low, so a latch model enabled by CLK alone fails the logic check on an in-window vector.
     - critical
     - An in-window edge reaches Q after CTL rises, and T_BK covers it plus setup at ss. Q is not judged while the window is open. The models enable the latch on CLK and CTL.
     - pending: window bench row captured, and signoff logic on zr_idff_1 with in-window vectors not judged.
   * - DR5
     - A footless zr_dynor4c_1 has no legal state for its evaluate arc and draws over 100 uA with an input high in precharge.
     - major
     - zr_dynor4c_1 keeps the foot, with a stronger output stage and its own keeper size.
     - pending: signoff arcs on zr_dynor4c_1.
   * - DR6
     - ERR has no static state that sets it, and with the window held open leakage alone raises it, so a CTL-to-ERR arc cannot start from a held state.
     - major
     - ERR arcs are characterised from transients that start with the window closed, with a 'tool:' row and the window bench delays as stand-in where signoff cannot set them up.
     - pending: window bench delay figures against the Liberty tables at one point.
   * - DR7
     - With the clock parked high, leakage raises ERR after 11.5 us at ss, and the set-dominant latch can then not be cleared.
     - major
     - The clock stops low, and its high phase never exceeds 1 us.
     - pending: window bench row window_long_high.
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
     - pending: window bench with edges at the guard band limits.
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
     - pending: the window bench.
   * - R2-4
     - The stated function Y = CLK & (A | B | C | D) drops Y when ERR falls during evaluate, but the circuit holds Y until precharge. A reset between the ERR fall and the PCK fall clears the flag in Verilog and not in silicon.
     - major
     - The domino models set Y on any high input while CLK is high and hold it until CLK falls (rule in the datasheet).
     - pending: the models of zr_dynor4_1 and zr_dynor4c_1, compared with the extracted netlist on an input that falls during evaluate.

The first review found no fault in the middle of the row stack (NW.c, NW.d, NW.e, NW.f, Act.b and Cnt.e close exactly), the one-site horizontal budget, the Metal1 tracks in flipped rows, a pin bar reaching two Metal2 tracks in the middle band, the errn recovery time, the rule table precedence of the kit deck and the CI budget. No review has looked at OpenROAD's pin access counts, power-up of the dynamic nodes, heavy-ion strikes or the tool-input tests.

The cases R2-1 to R2-4 were found by reading the plan and the specification. None was simulated, because none of the cells they concern is built yet.
