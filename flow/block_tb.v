// Exhaustive test of otadia_block (the routed netlist written by OpenROAD)
// with the cells' Verilog models (views/otadia.v): every input vector, after
// the specify delays settle, against the block's function written out here.
`timescale 1ns/1ps
module block_tb;
  reg a, b, c;
  wire y_chain, y_nand, y_and, y_buf, y_notc, y_one;
  integer i, errors;
  otadia_block dut (.a(a), .b(b), .c(c), .y_chain(y_chain), .y_nand(y_nand), .y_and(y_and),
                    .y_buf(y_buf), .y_notc(y_notc), .y_one(y_one));
  initial begin
    errors = 0;
    for (i = 0; i < 8; i = i + 1) begin
      {a, b, c} = i[2:0];
      #10;
      if ({y_chain, y_nand, y_and, y_buf, y_notc, y_one} !== {a, ~(a & b), a & b, c, ~c, 1'b1}) begin
        $display("WRONG a=%b b=%b c=%b: y_chain=%b y_nand=%b y_and=%b y_buf=%b y_notc=%b y_one=%b",
                 a, b, c, y_chain, y_nand, y_and, y_buf, y_notc, y_one);
        errors = errors + 1;
      end else
        $display("ok    a=%b b=%b c=%b", a, b, c);
    end
    if (errors) begin
      $display("block_tb: %0d of 8 vectors wrong", errors);
      $fatal(1);
    end
    $display("block_tb: all 8 vectors right");
    $finish;
  end
endmodule
