// Exhaustive test of otadia_mult4_kit (flow/mult4_kit.v, or its routed
// netlist) with the kit's Verilog models: flow/mult4_tb.v's protocol (all 256
// operand pairs, a full clk pulse per vector, q against a * b, $fatal on a
// mismatch) for the CMOS block, which has no switch controls.
`timescale 1ns/1ps
module mult4_kit_tb;
  reg [3:0] a, b;
  reg clk;
  wire [7:0] q;
  integer i, errors;
  otadia_mult4_kit dut (.a(a), .b(b), .clk(clk), .q(q));
  initial begin
    errors = 0;
    clk = 0;
    for (i = 0; i < 256; i = i + 1) begin
      {a, b} = i[7:0];
      #20 clk = 1;
      #20 clk = 0;
      #20;
      if (q !== a * b) begin
        $display("WRONG a=%0d b=%0d: q=%b, a*b=%0d", a, b, q, a * b);
        errors = errors + 1;
      end
    end
    if (errors) begin
      $display("mult4_kit_tb: %0d of 256 products wrong", errors);
      $fatal(1);
    end
    $display("mult4_kit_tb: all 256 products right");
    $finish;
  end
endmodule
