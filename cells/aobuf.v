// always-on buffer, powered from KAPWR
`timescale 1ns / 1ps
`celldefine
module aobuf_1 (X, A);
  output X;
  input A;

  assign X = A;
endmodule
`endcelldefine
