// Filler, four sites.
`timescale 1ns/1ps
module zr_fill_4 ();
endmodule
