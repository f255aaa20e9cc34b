// KAPWR tap: no logic
`timescale 1ns / 1ps
`celldefine
module tapkapwr_1 ();
endmodule
`endcelldefine
