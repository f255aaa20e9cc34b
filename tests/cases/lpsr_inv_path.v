module lpsr_inv_path (a, b, slp, slpb, y);
  input a, b, slp, slpb;
  output y;
  wire n;

  georelax_a__lpsr_nand2_1 gate (.A(a), .B(b), .SLP(slp), .SLPB(slpb), .Y(n));
  sky130_fd_sc_hd__inv_1 inverter (.A(n), .Y(y));
endmodule
