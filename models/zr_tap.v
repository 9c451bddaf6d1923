// Well tap and row end cap.
`timescale 1ns/1ps
module zr_tap ();
endmodule
