// Yosys's simple gates onto the template B logic cells. B has no inverter yet, so an inverter is
// an LPSR NAND2 with both inputs joined.
module \$_NAND_ (input A, input B, output Y);
  georelax_b__lpsr_nand2_1 _TECHMAP_REPLACE_ (.A(A), .B(B), .Y(Y));
endmodule

module \$_NOR_ (input A, input B, output Y);
  georelax_b__lpsr_nor2_1 _TECHMAP_REPLACE_ (.A(A), .B(B), .Y(Y));
endmodule

module \$_NOT_ (input A, output Y);
  georelax_b__lpsr_nand2_1 _TECHMAP_REPLACE_ (.A(A), .B(A), .Y(Y));
endmodule
