// header switch: VIRTPWR follows VPWR while SLEEP is low; no logic output
`timescale 1ns / 1ps
`celldefine
module header_1 (SLEEP);
  input SLEEP;
endmodule
`endcelldefine
