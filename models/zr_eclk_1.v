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
endmodule
