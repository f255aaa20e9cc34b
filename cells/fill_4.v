// filler: no logic
`timescale 1ns / 1ps
`celldefine
module fill_4 ();
endmodule
`endcelldefine
