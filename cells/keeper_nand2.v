// sleepy-keeper NAND2: only the active mode (SLP=0, SLPB=1) has a function; its own bench
// judges state retention in sleep
`timescale 1ns / 1ps
`celldefine
module keeper_nand2_1 (Y, A, B, SLP, SLPB);
  output Y;
  input A, B, SLP, SLPB;

  wire active = !SLP & SLPB;
  assign Y = active ? !(A & B) : 1'bx;
endmodule
`endcelldefine
