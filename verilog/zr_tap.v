// Written by zurin.verilog from models/zr_tap.v and the typical Liberty, zurin_typ_1p20V_25C.lib; do not edit.
// Well tap and row end cap.
`timescale 1ns/1ps
module zr_tap ();
endmodule
