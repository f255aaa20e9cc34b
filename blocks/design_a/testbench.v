`timescale 1ns / 1ps
// Runs on the RTL and on the mapped netlist. The reference model registers the same operands on
// the same edges, so the block and the model must agree after every falling clock edge.
module testbench;
  // the block's own width
  parameter WIDTH = 4;
  parameter CYCLES = 4000;
  parameter PERIOD = 40;

  reg              clk = 0;
  reg  [2:0]       op = 0;
  reg  [WIDTH-1:0] a = 0, b = 0;
  reg              iso = 0;
  wire [WIDTH-1:0] result;
  wire             carry, lt, eq;

  reg  [WIDTH-1:0] model_a, model_b, model_result;
  reg  [2:0]       model_op;
  reg              model_carry, model_lt, model_eq;
  integer          cycle, errors, checked, seed;

  design_a dut (
    .clk(clk), .op(op), .a(a), .b(b), .result(result), .carry(carry), .lt(lt), .eq(eq),
    .ISO(iso), .SLP(1'b0), .SLPB(1'b1)
  );

  always #(PERIOD / 2) clk = ~clk;

  // reference model
  function [WIDTH+2:0] reference;
    input [WIDTH-1:0] x, y;
    input [2:0] code;
    reg [WIDTH:0] wide;
    reg [WIDTH-1:0] bits;
    begin
      wide = 0;
      case (code)
        0: wide = {1'b0, x} + {1'b0, y};
        1: wide = {1'b0, x} + {1'b0, ~y} + 1;
        2: bits = x & y;
        3: bits = x | y;
        4: bits = x ^ y;
        5: bits = ~(x & y);
        6: bits = ~(x | y);
        default: bits = ~(x ^ y);
      endcase
      if (code < 2)
        bits = wide[WIDTH-1:0];
      reference = {bits, wide[WIDTH] & (code < 2), x < y, x == y};
    end
  endfunction

  always @(posedge clk) begin
    model_a <= a;
    model_b <= b;
    model_op <= op;
    {model_result, model_carry, model_lt, model_eq} <= iso ? 0 : reference(model_a, model_b, model_op);
  end

  // edge values first, then random operands, equal in one cycle of five; one cycle in 16 isolated
  task stimulus;
    input integer index;
    begin
      op = index % 8;
      case (index / 8)
        0: begin a = 0; b = 0; end
        1: begin a = {WIDTH{1'b1}}; b = 1; end
        2: begin a = {WIDTH{1'b1}}; b = {WIDTH{1'b1}}; end
        3: begin a = 1; b = {WIDTH{1'b1}}; end
        4: begin a = 1 << (WIDTH - 1); b = 1 << (WIDTH - 1); end
        5: begin a = 1 << (WIDTH - 1); b = {WIDTH{1'b1}} >> 1; end
        default: begin
          a = $random(seed);
          b = index % 5 == 0 ? a : $random(seed);
          op = $random(seed);
        end
      endcase
      iso = index % 16 == 15;
    end
  endtask

  initial begin
    seed = 7;
    errors = 0;
    checked = 0;
    for (cycle = 0; cycle < CYCLES; cycle = cycle + 1) begin
      @(negedge clk);
      // the first two edges fill the operand and result registers
      if (cycle >= 2) begin
        if ({result, carry, lt, eq} !== {model_result, model_carry, model_lt, model_eq}) begin
          if (errors < 10)
            $display("WRONG cycle %0d: result %h carry %b lt %b eq %b, expected %h %b %b %b", cycle,
                     result, carry, lt, eq, model_result, model_carry, model_lt, model_eq);
          errors = errors + 1;
        end
        checked = checked + 1;
      end
      stimulus(cycle);
    end
    $display("CHECKED %0d cycles, %0d wrong", checked, errors);
    $finish;
  end
endmodule
