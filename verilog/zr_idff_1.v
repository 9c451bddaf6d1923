// Written by zurin.verilog from models/zr_idff_1.v and the typical Liberty, zurin_typ_1p20V_25C.lib; do not edit.
// Each specify delay is the cell_rise and cell_fall entry at input slew 0.03 ns and load 0.008 pF, or at the last load of an output whose tables stop below it.
// Error-flagging latch with clear, transparent while CLK and CTL are high.
`timescale 1ns/1ps
module zr_idff_1 (D, CLK, CTL, RESET_B, Q, ERR);
  input D;
  input CLK;
  input CTL;
  input RESET_B;
  output reg Q;
  output ERR;

  reg held;  // a flagged edge waits on the virtual ground

  // LATCH
  always @(D or CLK or CTL or RESET_B)
    if (!RESET_B)
      Q = 1'b0;
    else if (CLK && CTL)
      Q = D;

  // DETECTION WINDOW
  // The footer grounds the virtual ground while CTL is high, so ERR is low then.
  assign ERR = held && !CTL;

  always @(D)
    if (CLK && !CTL && RESET_B)
      held = 1'b1;

  // ZERO-DELAY EDGES
  // CKL and CTL switch in the same time step as CLK in a zero-delay simulation, so the latch is never
  // seen open. The rising CLK therefore loads D, as the open phase before CTL falls does in silicon,
  // and the rising CTL completes a flagged edge, as it does while CKL is still high.
  always @(posedge CLK)
    if (RESET_B)
      Q = D;

  always @(CTL) begin
    if (CTL && held && RESET_B)
      Q = D;
    held = 1'b0;
  end

  specify
    (CLK => Q) = (0.233, 0.255);
    (D => Q) = (0.144, 0.216);
    (RESET_B => Q) = 0.275;
    (D => ERR) = 0.542;
    (CTL => ERR) = 0.553;
  endspecify
endmodule
