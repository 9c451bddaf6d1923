// Filler, one site.
`timescale 1ns/1ps
module zr_fill_1 ();
endmodule
