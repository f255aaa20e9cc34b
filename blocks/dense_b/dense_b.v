module dense_b_add (
  input  [15:0] a,
  input  [15:0] b,
  input         cin,
  output [15:0] sum,
  output        cout
);
  assign {cout, sum} = a + b + cin;
endmodule

module dense_b_compare (
  input  [15:0] a,
  input  [15:0] b,
  output        lt,
  output        eq
);
  assign lt = a < b;
  assign eq = a == b;
endmodule

module dense_b (
  input  [15:0] a,
  input  [15:0] b,
  input         cin,
  output [15:0] sum,
  output        cout,
  output        lt,
  output        eq
);
  dense_b_add add (.a(a), .b(b), .cin(cin), .sum(sum), .cout(cout));
  dense_b_compare compare (.a(a), .b(b), .lt(lt), .eq(eq));
endmodule
