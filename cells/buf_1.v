// buffer
`timescale 1ns / 1ps
`celldefine
module buf_1 (X, A);
  output X;
  input A;

  assign X = A;
endmodule
`endcelldefine
