// Written by zurin.verilog from models/zr_fill_4.v and the typical Liberty, zurin_typ_1p20V_25C.lib; do not edit.
// Filler, four sites.
`timescale 1ns/1ps
module zr_fill_4 ();
endmodule
