// LPSR NOR2 in its four modes; deep sleep (SLP=1, SLPB=0) gives x
`timescale 1ns / 1ps
`celldefine
module lpsr_nor2_1 (Y, A, B, SLP, SLPB);
  output Y;
  input A, B, SLP, SLPB;

  wire deep_sleep = SLP & !SLPB;
  assign Y = deep_sleep ? 1'bx : !(A | B);
endmodule
`endcelldefine
