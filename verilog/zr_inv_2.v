// Written by zurin.verilog from models/zr_inv_2.v and the typical Liberty, zurin_typ_1p20V_25C.lib; do not edit.
// Each specify delay is the cell_rise and cell_fall entry at input slew 0.03 ns and load 0.008 pF, or at the last load of an output whose tables stop below it.
// Inverter, two fingers each side.
`timescale 1ns/1ps
module zr_inv_2 (A, Y);
  input A;
  output Y;

  not (Y, A);

  specify
    (A => Y) = (0.035, 0.029);
  endspecify
endmodule
