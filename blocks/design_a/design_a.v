// ALU of the sleep domain: every gate is an LPSR cell after mapping
module design_a_alu #(
  parameter WIDTH = 4
) (
  input      [WIDTH-1:0] a,
  input      [WIDTH-1:0] b,
  input      [2:0]       op,
  output reg [WIDTH-1:0] result,
  output reg             carry,
  output                 lt,
  output                 eq
);
  wire             subtract = op == 3'd1;
  wire [WIDTH:0]   sum = a + (b ^ {WIDTH{subtract}}) + subtract;

  always @(*) begin
    carry = 1'b0;
    case (op)
      3'd0, 3'd1: {carry, result} = sum;
      3'd2: result = a & b;
      3'd3: result = a | b;
      3'd4: result = a ^ b;
      3'd5: result = ~(a & b);
      3'd6: result = ~(a | b);
      default: result = ~(a ^ b);
    endcase
  end

  assign lt = a < b;
  assign eq = a == b;
endmodule

// Operands and results are held in kit flip-flops on VPWR, which stay outside the sleep domain.
// Every domain output passes a kit input-isolation cell before it reaches a flip-flop, because a
// plain gate on a sleeping LPSR output draws nanoamperes. SLP and SLPB are not read here: the
// join after synthesis ties every LPSR cell to them.
// Four bits keep the block within its share of CI: detailed routing of the 8-bit block (339
// cells) took 10 to 13 minutes on 2 cores.
module design_a #(
  parameter WIDTH = 4
) (
  input                  clk,
  input      [2:0]       op,
  input      [WIDTH-1:0] a,
  input      [WIDTH-1:0] b,
  output reg [WIDTH-1:0] result,
  output reg             carry,
  output reg             lt,
  output reg             eq,
  input                  ISO,
  input                  SLP,
  input                  SLPB
);
  reg  [WIDTH-1:0] a_held, b_held;
  reg  [2:0]       op_held;
  wire [WIDTH-1:0] alu_result;
  wire             alu_carry, alu_lt, alu_eq;
  wire [WIDTH+2:0] isolated;

  // operand registers
  always @(posedge clk) begin
    a_held <= a;
    b_held <= b;
    op_held <= op;
  end

  // sleep domain
  design_a_alu #(.WIDTH(WIDTH)) alu (
    .a(a_held), .b(b_held), .op(op_held),
    .result(alu_result), .carry(alu_carry), .lt(alu_lt), .eq(alu_eq)
  );

  // isolation, X = A while ISO is low and 0 while it is high
  sky130_fd_sc_hd__lpflow_inputiso0p_1 isolate [WIDTH+2:0] (
    .A({alu_eq, alu_lt, alu_carry, alu_result}), .SLEEP(ISO), .X(isolated)
  );

  // result registers
  always @(posedge clk)
    {eq, lt, carry, result} <= isolated;
endmodule
