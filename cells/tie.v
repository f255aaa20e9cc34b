// tie cell: constant outputs, each from a device of its own
`timescale 1ns / 1ps
`celldefine
module tie_1 (HI, LO);
  output HI, LO;

  assign HI = 1'b1;
  assign LO = 1'b0;
endmodule
`endcelldefine
