// The operands arrive inverted from the port inverters, and the adder and comparator undo the
// inversion in their own logic, where synthesis folds it into the gates.
module dense_b_add (
  input  [15:0] a_n,
  input  [15:0] b_n,
  input         cin,
  output [15:0] sum,
  output        cout
);
  assign {cout, sum} = ~a_n + ~b_n + cin;
endmodule

// one slice of a cascadable comparator; the cascade inputs come from the slice below
module dense_b_compare (
  input  [15:0] a_n,
  input  [15:0] b_n,
  input         lt_in,
  input         eq_in,
  output        lt,
  output        eq
);
  assign eq = a_n == b_n && eq_in;
  assign lt = b_n < a_n || a_n == b_n && lt_in;
endmodule

// header switches in two groups, the second enabled through an inverter pair after the first, so
// that the groups switch one after the other; the enable comes in and the acknowledge goes out on
// always-on buffers in the switched region
module dense_b_switch (
  input  sleep,
  output sleep_ack
);
  wire kept, first, between, second;

  georelax_b__aobuf_1 enter (.A(sleep), .X(kept));
  georelax_b__buf_4 drive_first (.A(kept), .X(first));
  georelax_b__inv_1 delay (.A(first), .Y(between));
  georelax_b__inv_4 drive_second (.A(between), .Y(second));
  georelax_b__aobuf_1 leave (.A(second), .X(sleep_ack));

  // headers have no output, so synthesis must be told to keep them
  (* keep *) georelax_b__header_1 header_first_0 (.SLEEP(first));
  (* keep *) georelax_b__header_1 header_first_1 (.SLEEP(first));
  (* keep *) georelax_b__header_1 header_first_2 (.SLEEP(first));
  (* keep *) georelax_b__header_1 header_first_3 (.SLEEP(first));
  (* keep *) georelax_b__header_1 header_first_4 (.SLEEP(first));
  (* keep *) georelax_b__header_1 header_first_5 (.SLEEP(first));
  (* keep *) georelax_b__header_1 header_first_6 (.SLEEP(first));
  (* keep *) georelax_b__header_1 header_first_7 (.SLEEP(first));
  (* keep *) georelax_b__header_1 header_second_0 (.SLEEP(second));
  (* keep *) georelax_b__header_1 header_second_1 (.SLEEP(second));
  (* keep *) georelax_b__header_1 header_second_2 (.SLEEP(second));
  (* keep *) georelax_b__header_1 header_second_3 (.SLEEP(second));
  (* keep *) georelax_b__header_1 header_second_4 (.SLEEP(second));
  (* keep *) georelax_b__header_1 header_second_5 (.SLEEP(second));
  (* keep *) georelax_b__header_1 header_second_6 (.SLEEP(second));
  (* keep *) georelax_b__header_1 header_second_7 (.SLEEP(second));
endmodule

module dense_b (
  input  [15:0] a,
  input  [15:0] b,
  input         cin,
  output [15:0] sum,
  output        cout,
  output        lt,
  output        eq,
  input         SLEEP,
  output        SLEEP_ACK
);
  wire [15:0] a_n, b_n;
  wire        carry;

  // port buffers
  georelax_b__inv_2 operand_a [15:0] (.A(a), .Y(a_n));
  georelax_b__inv_2 operand_b [15:0] (.A(b), .Y(b_n));
  georelax_b__buf_1 carry_in (.A(cin), .X(carry));

  // sleep domain; the comparator is the lowest slice of a chain, so its cascade inputs are tied
  dense_b_add add (.a_n(a_n), .b_n(b_n), .cin(carry), .sum(sum), .cout(cout));
  dense_b_compare compare (.a_n(a_n), .b_n(b_n), .lt_in(1'b0), .eq_in(1'b1), .lt(lt), .eq(eq));

  dense_b_switch switch (.sleep(SLEEP), .sleep_ack(SLEEP_ACK));
endmodule
