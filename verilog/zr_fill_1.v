// Written by zurin.verilog from models/zr_fill_1.v and the typical Liberty, zurin_typ_1p20V_25C.lib; do not edit.
// Filler, one site.
`timescale 1ns/1ps
module zr_fill_1 ();
endmodule
