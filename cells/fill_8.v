// filler: no logic
`timescale 1ns / 1ps
`celldefine
module fill_8 ();
endmodule
`endcelldefine
