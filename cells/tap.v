// well tap: no logic
`timescale 1ns / 1ps
`celldefine
module tap_1 ();
endmodule
`endcelldefine
