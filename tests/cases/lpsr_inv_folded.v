// LPSR inverter in its four modes; deep sleep (SLP=1, SLPB=0) gives x
`timescale 1ns / 1ps
`celldefine
module lpsr_inv_1 (Y, A, SLP, SLPB);
  output Y;
  input A, SLP, SLPB;

  wire deep_sleep = SLP & !SLPB;
  assign Y = deep_sleep ? 1'bx : !A;
endmodule
`endcelldefine
