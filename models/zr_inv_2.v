// Inverter, two fingers each side.
`timescale 1ns/1ps
module zr_inv_2 (A, Y);
  input A;
  output Y;

  not (Y, A);
endmodule
