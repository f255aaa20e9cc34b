// the NAND2s of a module that is built from sleepy-keeper gates
module \$_NAND_ (input A, input B, output Y);
  georelax_b__keeper_nand2_1 _TECHMAP_REPLACE_ (.A(A), .B(B), .Y(Y));
endmodule
