// inverter
`timescale 1ns / 1ps
`celldefine
module inv_2 (Y, A);
  output Y;
  input A;

  assign Y = !A;
endmodule
`endcelldefine
