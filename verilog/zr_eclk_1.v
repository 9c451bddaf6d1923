// Written by zurin.verilog from models/zr_eclk_1.v and the typical Liberty, zurin_typ_1p20V_25C.lib; do not edit.
// Each specify delay is the cell_rise and cell_fall entry at input slew 0.03 ns and load 0.008 pF, or at the last load of an output whose tables stop below it.
// Local clock generator of an error-flagging cluster.
`timescale 1ns/1ps
module zr_eclk_1 (CLK, CKL, CTL, PCK);
  input CLK;
  output CKL;
  output CTL;
  output PCK;

  buf (CKL, CLK);
  not (CTL, CLK);
  buf (PCK, CLK);

  specify
    (CLK => CKL) = (0.076, 0.493);
    (CLK => CTL) = (0.042, 0.496);
    (CLK => PCK) = (0.074, 0.643);
  endspecify
endmodule
