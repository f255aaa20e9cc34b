// Yosys's simple gates onto the template B LPSR cells, so that the sleep domain holds LPSR cells
// only
module \$_NAND_ (input A, input B, output Y);
  georelax_b__lpsr_nand2_1 _TECHMAP_REPLACE_ (.A(A), .B(B), .Y(Y));
endmodule

module \$_NOR_ (input A, input B, output Y);
  georelax_b__lpsr_nor2_1 _TECHMAP_REPLACE_ (.A(A), .B(B), .Y(Y));
endmodule

module \$_NOT_ (input A, output Y);
  georelax_b__lpsr_inv_1 _TECHMAP_REPLACE_ (.A(A), .Y(Y));
endmodule
